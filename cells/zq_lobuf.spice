* LO limiter, three emitter-coupled stages
.subckt zq_lobuf vcc gnd inp inn outp outn vbn

* Each stage has its tail split in two, one half under each emitter, and a resistor between the
* emitters that holds the stage's DC gain near 1. A cmim across that resistor restores the full
* gain at 24 GHz. With one common tail the chain had a DC gain near 70, so a few mV of input
* offset steered stages 2 and 3 hard to one side before the LO started, one HBT of each pair
* ran hot and the other cold, and the Vbe drift after LO start took 10 to 20 ns to settle.

* Self-heating is left on in every npn13G2 (kit default), as in the extracted netlist.

* Every HBT is a single Nx=1 instance. The chain's delay at 24 GHz moves with each device's
* own capacitance, and one instance draws 10 % area sigma whatever its size, so Nx=2 (or two
* Nx=1 in parallel) gave more I/Q phase spread than one Nx=1. The low stage 1 and 2 loads
* keep that delay short for the same reason, and their small swing leaves room in the Vce
* window at ss_cold.

* Tail widths are set for 1.2 mA a stage at each stage's own emitter level. The reference diode
* sits near 0.8 V, and a plain copy would run 6 to 18 % high from channel-length modulation.
* Five wide fingers a half tail, because the extracted core simulates every finger as a device
* of its own. A wide finger carries about a fifth less current per um than a 4.6 um one, so the
* widths were set for these fingers (operating point at tt).

* The emitter resistors carry only the imbalance current, so at balance every collector and
* emitter sits where it did with a common tail.

* The split tails left a common-mode loop through the tails and vbn that oscillated near 8.5 GHz
* with the LO off. A cmim from each common resistor node to ground removes it, because the
* common-mode load at that frequency drops to the stage's own load resistor.

* stage 1
* At 1.2 mA: 1/gm 62 ohm, fT 305 GHz (tables)
* The common resistors set the collector levels so every stage holds Vce in 0.6 to 1.3 V.
xr1c vcc t1 gnd rppd w=2u l=7.96u
* 0.49 pF, 38 ohm at 8.5 GHz
xc1t t1 gnd cap_cmim w=18u l=18u
xr1p t1 s1p gnd rppd w=2u l=0.92u
xr1n t1 s1n gnd rppd w=2u l=0.92u
xq1a s1n inp e1a gnd npn13G2 Nx=1
xq1b s1p inn e1b gnd npn13G2 Nx=1
* 294 ohm, DC gain 0.8
xr1e e1a e1b gnd rppd w=2u l=2u
* 6.8 ohm a side at 24 GHz against 43 ohm 1/gm
* Each bypass is two anti-parallel halves, so both emitters see one top and one bottom plate and
* carry the same plate capacitance to the substrate.
xc1e e1a e1b cap_cmim w=12.725u l=12.725u
xc1f e1b e1a cap_cmim w=12.725u l=12.725u
xm1a e1a vbn gnd gnd sg13_hv_nmos w=139.2u l=0.5u ng=5
xm1b e1b vbn gnd gnd sg13_hv_nmos w=139.2u l=0.5u ng=5

* stage 2
xr2c vcc t2 gnd rppd w=2u l=5.575u
xc2t t2 gnd cap_cmim w=18u l=18u
xr2p t2 s2p gnd rppd w=2u l=0.85u
xr2n t2 s2n gnd rppd w=2u l=0.85u
xq2a s2n s1p e2a gnd npn13G2 Nx=1
xq2b s2p s1n e2b gnd npn13G2 Nx=1
* 294 ohm, DC gain 0.8
xr2e e2a e2b gnd rppd w=2u l=2u
xc2e e2a e2b cap_cmim w=12.725u l=12.725u
xc2f e2b e2a cap_cmim w=12.725u l=12.725u
xm2a e2a vbn gnd gnd sg13_hv_nmos w=126u l=0.5u ng=5
xm2b e2b vbn gnd gnd sg13_hv_nmos w=126u l=0.5u ng=5

* stage 3
xr3c vcc t3 gnd rppd w=2u l=2.975u
xc3t t3 gnd cap_cmim w=18u l=18u
xr3p t3 outp gnd rppd w=2u l=3.385u
xr3n t3 outn gnd rppd w=2u l=3.385u
xq3a outn s2p e3a gnd npn13G2 Nx=1
xq3b outp s2n e3b gnd npn13G2 Nx=1
* 903 ohm, DC gain 0.95
xr3e e3a e3b gnd rppd w=2u l=6.7u
xc3e e3a e3b cap_cmim w=12.725u l=12.725u
xc3f e3b e3a cap_cmim w=12.725u l=12.725u
xm3a e3a vbn gnd gnd sg13_hv_nmos w=119.2u l=0.5u ng=5
xm3b e3b vbn gnd gnd sg13_hv_nmos w=119.2u l=0.5u ng=5
.ends zq_lobuf
