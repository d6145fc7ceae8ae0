* LO limiter, three emitter-coupled stages
.subckt zq_lobuf vcc gnd inp inn outp outn vbn

* Self-heating is off in every npn13G2: the kit's thermal network gives NaN at the first
* operating-point iteration, and the op then fails at some corners and mismatch samples.
* stage 1
* Nx=1 keeps the input light for the filter. At 1.2 mA: 1/gm 62 ohm, fT 305 GHz (tables).
* The common resistors set the collector levels so every stage holds Vce in 0.6 to 1.3 V.
xr1c vcc t1 gnd rppd w=2u l=7.06u
xr1p t1 s1p gnd rppd w=2u l=1.89u
xr1n t1 s1n gnd rppd w=2u l=1.89u
xq1a s1n inp e1 gnd npn13G2 Nx=1 selft=0
xq1b s1p inn e1 gnd npn13G2 Nx=1 selft=0
* tail 1.2 mA at 5 uA/um
xm1 e1 vbn gnd gnd sg13_hv_nmos w=240u l=0.5u ng=48

* stage 2
* Nx=2 drops Vbe by about 30 mV at 1.2 mA (0.85 V against 0.88 V, tables), which the Vce window needs
xr2c vcc t2 gnd rppd w=2u l=4.86u
xr2p t2 s2p gnd rppd w=2u l=1.74u
xr2n t2 s2n gnd rppd w=2u l=1.74u
xq2a s2n s1p e2 gnd npn13G2 Nx=2 selft=0
xq2b s2p s1n e2 gnd npn13G2 Nx=2 selft=0
xm2 e2 vbn gnd gnd sg13_hv_nmos w=240u l=0.5u ng=48

* stage 3
xr3c vcc t3 gnd rppd w=2u l=2.39u
xr3p t3 outp gnd rppd w=2u l=2.82u
xr3n t3 outn gnd rppd w=2u l=2.82u
xq3a outn s2p e3 gnd npn13G2 Nx=2 selft=0
xq3b outp s2n e3 gnd npn13G2 Nx=2 selft=0
xm3 e3 vbn gnd gnd sg13_hv_nmos w=240u l=0.5u ng=48

* wire estimates
xw1p s1p gnd cparasitic c=3f
xw1n s1n gnd cparasitic c=3f
xw2p s2p gnd cparasitic c=3f
xw2n s2n gnd cparasitic c=3f
xw3p outp gnd cparasitic c=3f
xw3n outn gnd cparasitic c=3f
.ends zq_lobuf
