* Zarquad quadrature mixer macro
.subckt zq_mixer vcc vddl gnd lop lon rfp rfn ibias ifip ifin ifqp ifqn
+ ptrim0 ptrim1 ptrim2 ptrim3 gtrim0 gtrim1 gtrim2 gtrim3

* bias
xbias vcc gnd ibias vbn vrf vlo vtop vfloor vcasp zq_bias

* LO core
xlo vcc vddl gnd lop lon ptrim0 ptrim1 ptrim2 ptrim3 vbn vlo loip loin loqp loqn zq_lo_core

* RF input and transconductors
xrfin rfp rfn vrf bp bn gnd zq_rfin
xgmi bp bn cip cin vbn gnd zq_gm
xgmq bp bn cqp cqn vbn gnd zq_gm

* quads
xquadi cip cin loip loin iip iin gnd zq_quad
xquadq cqp cqn loqp loqn iqp iqn gnd zq_quad

* gain trim shifters, plus one held high for the fixed unit
xls0 vddl gnd vtop vfloor vcasp gtrim0 gh0 gl0 zq_ls
xls1 vddl gnd vtop vfloor vcasp gtrim1 gh1 gl1 zq_ls
xls2 vddl gnd vtop vfloor vcasp gtrim2 gh2 gl2 zq_ls
xls3 vddl gnd vtop vfloor vcasp gtrim3 gh3 gl3 zq_ls
xlsf vddl gnd vtop vfloor vcasp vddl ghf glf zq_ls

* IF loads
* A PMOS unit is on while its gate is low, so Q takes GTRIM from the low-going outputs
* and I takes 16 - GTRIM from the high-going outputs plus the fixed unit.
xloadi vcc gnd iip iin gh0 gh1 gh2 gh3 glf zq_ifload
xloadq vcc gnd iqp iqn gl0 gl1 gl2 gl3 ghf zq_ifload

* output followers
xsfip vcc gnd iip ifip vbn zq_sf
xsfin vcc gnd iin ifin vbn zq_sf
xsfqp vcc gnd iqp ifqp vbn zq_sf
xsfqn vcc gnd iqn ifqn vbn zq_sf

* wire estimates, quad collectors to loads
xwip iip gnd cparasitic c=10f
xwin iin gnd cparasitic c=10f
xwqp iqp gnd cparasitic c=10f
xwqn iqn gnd cparasitic c=10f
.ends zq_mixer
