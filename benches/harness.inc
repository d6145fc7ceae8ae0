* Zarquad bench harness: sources, loads and the macro

.param flo=24e9 plo_dbm=0 frf=24.2e9 prf_dbm=-40 rf_on=1
.param ripple=0 fripple=100e6 ptrim=8 gtrim=8
.param alo='sqrt(8*100*1e-3*pwr(10, plo_dbm/10))/2'
.param arf='rf_on*sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2'

* supplies, with optional ripple on VCC
vvcc vcc 0 dc {vdd} sin({vdd} {ripple} {fripple} 0 0 0)
vvddl vddl 0 dc {vddl}

* LO and RF, 100 ohm differential, half amplitude a side
vlop lo_sp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon lo_sn 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop lo_sp lop 50
rlon lo_sn lon 50
vrfp rf_sp 0 dc 0 sin(0 {arf} {frf} 0 0 0)
vrfn rf_sn 0 dc 0 sin(0 {arf} {frf} 0 0 180)
rrfp rf_sp rfp 50
rrfn rf_sn rfn 50

* bias reference, a current source with 1 Mohm behind it
iibias vcc ibias dc 100u
ribias vcc ibias 1meg

* trim words, static from t = 0 so the operating point holds them
.param pb0='ptrim-2*floor(ptrim/2)' pb1='floor(ptrim/2)-2*floor(ptrim/4)'
.param pb2='floor(ptrim/4)-2*floor(ptrim/8)' pb3='floor(ptrim/8)'
.param gb0='gtrim-2*floor(gtrim/2)' gb1='floor(gtrim/2)-2*floor(gtrim/4)'
.param gb2='floor(gtrim/4)-2*floor(gtrim/8)' gb3='floor(gtrim/8)'
vpt0 pt0 0 dc {vddl*pb0}
vpt1 pt1 0 dc {vddl*pb1}
vpt2 pt2 0 dc {vddl*pb2}
vpt3 pt3 0 dc {vddl*pb3}
vgt0 gt0 0 dc {vddl*gb0}
vgt1 gt1 0 dc {vddl*gb1}
vgt2 gt2 0 dc {vddl*gb2}
vgt3 gt3 0 dc {vddl*gb3}
rpt0 pt0 ptrim0 200
rpt1 pt1 ptrim1 200
rpt2 pt2 ptrim2 200
rpt3 pt3 ptrim3 200
rgt0 gt0 gtrim0 200
rgt1 gt1 gtrim1 200
rgt2 gt2 gtrim2 200
rgt3 gt3 gtrim3 200

* IF loads, 1 pF || 10 kohm a pin
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p
rifip ifip 0 10k
rifin ifin 0 10k
rifqp ifqp 0 10k
rifqn ifqn 0 10k

xdut vcc vddl 0 lop lon rfp rfn ibias ifip ifin ifqp ifqn
+ ptrim0 ptrim1 ptrim2 ptrim3 gtrim0 gtrim1 gtrim2 gtrim3 zq_mixer
.include benches/nodeset_chain.inc
