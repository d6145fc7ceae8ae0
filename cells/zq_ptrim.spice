* Switched-capacitor phase trim bank
.subckt zq_ptrim ap an b0 b1 b2 b3 bf vddl gnd

* Every unit is its own 7.9 fF pair, floating switch and keepers, so the binary steps stay
* alike. A 3.8 um switch keeps the on-state loss low at ss_cold with VDDL at 1.08 V.
* The keepers are short on purpose. With the switch off they tie the bottom plates to GND
* through about 1.5 kohm, which makes the off unit a lossy branch. At 0.6/0.13 um the phase step
* is more than twice that of a 0.15/1 um keeper for 5 % less limiter input at ss_cold, and a plate
* that a falling switch gate kicks under GND is back within tens of ps.

* bit 0
xcp0_0 ap x0_0 cap_cmim w=2.3u l=2.3u
xcn0_0 an y0_0 cap_cmim w=2.3u l=2.3u
xs0_0 x0_0 b0 y0_0 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp0_0 x0_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn0_0 y0_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1

* bit 1
xcp1_0 ap x1_0 cap_cmim w=2.3u l=2.3u
xcn1_0 an y1_0 cap_cmim w=2.3u l=2.3u
xs1_0 x1_0 b1 y1_0 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp1_0 x1_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn1_0 y1_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp1_1 ap x1_1 cap_cmim w=2.3u l=2.3u
xcn1_1 an y1_1 cap_cmim w=2.3u l=2.3u
xs1_1 x1_1 b1 y1_1 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp1_1 x1_1 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn1_1 y1_1 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1

* bit 2
xcp2_0 ap x2_0 cap_cmim w=2.3u l=2.3u
xcn2_0 an y2_0 cap_cmim w=2.3u l=2.3u
xs2_0 x2_0 b2 y2_0 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp2_0 x2_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn2_0 y2_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp2_1 ap x2_1 cap_cmim w=2.3u l=2.3u
xcn2_1 an y2_1 cap_cmim w=2.3u l=2.3u
xs2_1 x2_1 b2 y2_1 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp2_1 x2_1 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn2_1 y2_1 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp2_2 ap x2_2 cap_cmim w=2.3u l=2.3u
xcn2_2 an y2_2 cap_cmim w=2.3u l=2.3u
xs2_2 x2_2 b2 y2_2 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp2_2 x2_2 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn2_2 y2_2 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp2_3 ap x2_3 cap_cmim w=2.3u l=2.3u
xcn2_3 an y2_3 cap_cmim w=2.3u l=2.3u
xs2_3 x2_3 b2 y2_3 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp2_3 x2_3 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn2_3 y2_3 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1

* bit 3
xcp3_0 ap x3_0 cap_cmim w=2.3u l=2.3u
xcn3_0 an y3_0 cap_cmim w=2.3u l=2.3u
xs3_0 x3_0 b3 y3_0 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp3_0 x3_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn3_0 y3_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp3_1 ap x3_1 cap_cmim w=2.3u l=2.3u
xcn3_1 an y3_1 cap_cmim w=2.3u l=2.3u
xs3_1 x3_1 b3 y3_1 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp3_1 x3_1 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn3_1 y3_1 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp3_2 ap x3_2 cap_cmim w=2.3u l=2.3u
xcn3_2 an y3_2 cap_cmim w=2.3u l=2.3u
xs3_2 x3_2 b3 y3_2 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp3_2 x3_2 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn3_2 y3_2 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp3_3 ap x3_3 cap_cmim w=2.3u l=2.3u
xcn3_3 an y3_3 cap_cmim w=2.3u l=2.3u
xs3_3 x3_3 b3 y3_3 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp3_3 x3_3 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn3_3 y3_3 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp3_4 ap x3_4 cap_cmim w=2.3u l=2.3u
xcn3_4 an y3_4 cap_cmim w=2.3u l=2.3u
xs3_4 x3_4 b3 y3_4 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp3_4 x3_4 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn3_4 y3_4 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp3_5 ap x3_5 cap_cmim w=2.3u l=2.3u
xcn3_5 an y3_5 cap_cmim w=2.3u l=2.3u
xs3_5 x3_5 b3 y3_5 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp3_5 x3_5 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn3_5 y3_5 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp3_6 ap x3_6 cap_cmim w=2.3u l=2.3u
xcn3_6 an y3_6 cap_cmim w=2.3u l=2.3u
xs3_6 x3_6 b3 y3_6 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp3_6 x3_6 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn3_6 y3_6 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xcp3_7 ap x3_7 cap_cmim w=2.3u l=2.3u
xcn3_7 an y3_7 cap_cmim w=2.3u l=2.3u
xs3_7 x3_7 b3 y3_7 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkp3_7 x3_7 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xkn3_7 y3_7 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1

* fixed unit
xcpf_0 ap xf_0 cap_cmim w=2.3u l=2.3u
xcnf_0 an yf_0 cap_cmim w=2.3u l=2.3u
xsf_0 xf_0 bf yf_0 gnd sg13_lv_nmos w=3.8u l=0.13u ng=1
xkpf_0 xf_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1
xknf_0 yf_0 vddl gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1

.ends zq_ptrim
