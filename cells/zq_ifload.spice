* IF load with 4-bit conductance trim, one per channel
.subckt zq_ifload vcc gnd outp outn g0 g1 g2 g3 gfix

* split loads, 807 ohm, 750 ohm with eight units on
* The trim legs shunt only the 400 ohm lower part. A leg from VCC would need 92 kohm,
* whose own capacitance gives a degree of IF phase per unit at 200 MHz.
xrap vcc mp gnd rppd w=4u l=6.01u
xrbp mp outp gnd rppd w=4u l=5.9u
xran vcc mn gnd rppd w=4u l=6.01u
xrbn mn outn gnd rppd w=4u l=5.9u

* trim legs, binary, a unit is about 16 kohm of which a quarter is switch at Vgs = -1.8 V
* Lengths were set by the GTRIM sweep in if_tb at 200 MHz. Small switches keep the
* on-leg capacitance, and so the IF phase step, low. They sit on the m side, which swings half as much.
xsp0 ap0 g0 mp vcc sg13_hv_pmos w=2u l=0.45u ng=1
xrp0 ap0 outp gnd rppd w=0.5u l=23.72u
xsp1 ap1 g1 mp vcc sg13_hv_pmos w=4u l=0.45u ng=2
xrp1 ap1 outp gnd rppd w=0.5u l=11.76u
xsp2 ap2 g2 mp vcc sg13_hv_pmos w=8u l=0.45u ng=4
xrp2 ap2 outp gnd rppd w=0.5u l=5.76u
xsp3 ap3 g3 mp vcc sg13_hv_pmos w=16u l=0.45u ng=8
xrp3 ap3 outp gnd rppd w=0.5u l=2.76u
xspf apf gfix mp vcc sg13_hv_pmos w=2u l=0.45u ng=1
xrpf apf outp gnd rppd w=0.5u l=23.72u

xsn0 an0 g0 mn vcc sg13_hv_pmos w=2u l=0.45u ng=1
xrn0 an0 outn gnd rppd w=0.5u l=23.72u
xsn1 an1 g1 mn vcc sg13_hv_pmos w=4u l=0.45u ng=2
xrn1 an1 outn gnd rppd w=0.5u l=11.76u
xsn2 an2 g2 mn vcc sg13_hv_pmos w=8u l=0.45u ng=4
xrn2 an2 outn gnd rppd w=0.5u l=5.76u
xsn3 an3 g3 mn vcc sg13_hv_pmos w=16u l=0.45u ng=8
xrn3 an3 outn gnd rppd w=0.5u l=2.76u
xsnf anf gfix mn vcc sg13_hv_pmos w=2u l=0.45u ng=1
xrnf anf outn gnd rppd w=0.5u l=23.72u

* wire load estimates
xwp outp gnd cparasitic c=15f
xwn outn gnd cparasitic c=15f
.ends zq_ifload
