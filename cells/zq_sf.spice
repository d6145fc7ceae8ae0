* sg13_hv source follower for one IF pin
.subckt zq_sf vcc gnd in out vbn

* drain resistor drops 0.5 V so the drain stays under 3.3 V to the substrate
xrd vcc dr gnd rppd w=4u l=11.2u
* 5.5 uA/um, gm/ID 9.5 (tables), gain 0.81 with 98 fF input (sweep3), wider buys little against body effect
xmf dr in out gnd sg13_hv_nmos w=120u l=0.45u ng=24
* 0.5 mA sink, 5 uA/um less 15 % for its 1.6 V drain against the reference's 0.82 V
xms out vbn gnd gnd sg13_hv_nmos w=85u l=0.5u ng=17

* wire load estimates
xwo out gnd cparasitic c=20f
.ends zq_sf
