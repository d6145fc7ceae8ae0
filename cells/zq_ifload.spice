* IF load with 4-bit conductance trim, one per channel
.subckt zq_ifload vcc gnd outp outn g0 g1 g2 g3 gfix

* split loads, 807 ohm, 750 ohm with eight units on
* The trim legs shunt only the 400 ohm lower part. A leg from VCC would need 92 kohm,
* whose own capacitance gives a degree of IF phase per unit at 200 MHz.
xrap vcc mp gnd rppd w=4u l=6.01u
xrbp mp outp gnd rppd w=4u l=5.9u
xran vcc mn gnd rppd w=4u l=6.01u
xrbn mn outn gnd rppd w=4u l=5.9u

* trim legs, binary, a unit is about 17 kohm of which a fifth is switch at Vgs = -1.8 V
* Switches 1.5 times the first cut's and legs 10 % longer reach -1.0/+1.2 dB at ss_cold in
* steps of 0.15 dB (trim bench GTRIM sweep). Wider switches would buy span at the cost of
* on-leg capacitance and IF phase step. They sit on the m side, which swings half as much.
xsp0 ap0 g0 mp vcc sg13_hv_pmos w=3u l=0.45u ng=2
xrp0 ap0 outp gnd rppd w=0.5u l=26.09u
xsp1 ap1 g1 mp vcc sg13_hv_pmos w=6u l=0.45u ng=3
xrp1 ap1 outp gnd rppd w=0.5u l=12.94u
xsp2 ap2 g2 mp vcc sg13_hv_pmos w=12u l=0.45u ng=6
xrp2 ap2 outp gnd rppd w=0.5u l=6.34u
xsp3 ap3 g3 mp vcc sg13_hv_pmos w=24u l=0.45u ng=12
xrp3 ap3 outp gnd rppd w=0.5u l=3.04u
xspf apf gfix mp vcc sg13_hv_pmos w=3u l=0.45u ng=2
xrpf apf outp gnd rppd w=0.5u l=26.09u

xsn0 an0 g0 mn vcc sg13_hv_pmos w=3u l=0.45u ng=2
xrn0 an0 outn gnd rppd w=0.5u l=26.09u
xsn1 an1 g1 mn vcc sg13_hv_pmos w=6u l=0.45u ng=3
xrn1 an1 outn gnd rppd w=0.5u l=12.94u
xsn2 an2 g2 mn vcc sg13_hv_pmos w=12u l=0.45u ng=6
xrn2 an2 outn gnd rppd w=0.5u l=6.34u
xsn3 an3 g3 mn vcc sg13_hv_pmos w=24u l=0.45u ng=12
xrn3 an3 outn gnd rppd w=0.5u l=3.04u
xsnf anf gfix mn vcc sg13_hv_pmos w=3u l=0.45u ng=2
xrnf anf outn gnd rppd w=0.5u l=26.09u

* wire load estimates
xwp outp gnd cparasitic c=15f
xwn outn gnd cparasitic c=15f
.ends zq_ifload
