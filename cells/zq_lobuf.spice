* LO limiter, three emitter-coupled stages
.subckt zq_lobuf vcc gnd inp inn outp outn vbn

* Self-heating is off in every npn13G2: the kit's thermal network gives NaN at the first
* operating-point iteration, and the op then fails at some corners and mismatch samples.

* Every HBT is a single Nx=1 instance. The chain's delay at 24 GHz moves with each device's
* own capacitance, and one instance draws 10 % area sigma whatever its size, so Nx=2 (or two
* Nx=1 in parallel) gave more I/Q phase spread than one Nx=1. The low stage 1 and 2 loads
* keep that delay short for the same reason, and their small swing leaves room in the Vce
* window at ss_cold.

* Tail widths are set for 1.2 mA at each stage's own emitter level. The reference diode sits
* near 0.8 V, and a plain copy would run 6 to 18 % high from channel-length modulation.
* Ten wide fingers a tail, because the extracted core simulates every finger as a device of
* its own, and 48 fingers a tail made each whole-chain run 2.5 times slower. A wide finger
* carries about a fifth less current per um than a 4.6 um one, so the widths were set again
* for 1.2 mA with these fingers (operating point at tt).

* stage 1
* At 1.2 mA: 1/gm 62 ohm, fT 305 GHz (tables)
* The common resistors set the collector levels so every stage holds Vce in 0.6 to 1.3 V.
xr1c vcc t1 gnd rppd w=2u l=7.96u
xr1p t1 s1p gnd rppd w=2u l=0.92u
xr1n t1 s1n gnd rppd w=2u l=0.92u
xq1a s1n inp e1 gnd npn13G2 Nx=1 selft=0
xq1b s1p inn e1 gnd npn13G2 Nx=1 selft=0
xm1 e1 vbn gnd gnd sg13_hv_nmos w=278.4u l=0.5u ng=10

* stage 2
xr2c vcc t2 gnd rppd w=2u l=5.575u
xr2p t2 s2p gnd rppd w=2u l=0.85u
xr2n t2 s2n gnd rppd w=2u l=0.85u
xq2a s2n s1p e2 gnd npn13G2 Nx=1 selft=0
xq2b s2p s1n e2 gnd npn13G2 Nx=1 selft=0
xm2 e2 vbn gnd gnd sg13_hv_nmos w=252u l=0.5u ng=10

* stage 3
xr3c vcc t3 gnd rppd w=2u l=2.975u
xr3p t3 outp gnd rppd w=2u l=3.385u
xr3n t3 outn gnd rppd w=2u l=3.385u
xq3a outn s2p e3 gnd npn13G2 Nx=1 selft=0
xq3b outp s2n e3 gnd npn13G2 Nx=1 selft=0
xm3 e3 vbn gnd gnd sg13_hv_nmos w=238.4u l=0.5u ng=10
.ends zq_lobuf
