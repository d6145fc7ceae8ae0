* GTRIM sweep of the IF loads and followers through the level shifters, small signal at the IF
.param aif=0.5m

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ibias vcc ibias 100u
rbias vcc ibias 1meg
xbias vcc 0 ibias vbn vrf vlo vtop vfloor vcasp zq_bias

* GTRIM inputs at VDDL levels, set by the sweep
vgt0 gt0 0 dc 0
vgt1 gt1 0 dc 0
vgt2 gt2 0 dc 0
vgt3 gt3 0 dc 0

* level shifters, plus one held high for the fixed unit
xls0 vddl 0 vtop vfloor vcasp gt0 gh0 gl0 zq_ls
xls1 vddl 0 vtop vfloor vcasp gt1 gh1 gl1 zq_ls
xls2 vddl 0 vtop vfloor vcasp gt2 gh2 gl2 zq_ls
xls3 vddl 0 vtop vfloor vcasp gt3 gh3 gl3 zq_ls
xlsf vddl 0 vtop vfloor vcasp vddl ghf glf zq_ls

* one conducting quad half per output, driven alike in both channels
vbhi bhi 0 dc {vdd-0.55}
vsp sp bhi dc 0 ac {aif}
vsn sn bhi dc 0 ac {aif} 180
rsp sp bp 50
rsn sn bn 50
xqi1 iip bp ei 0 npn13G2 Nx=1 selft=0
xqi2 iin bn ei 0 npn13G2 Nx=1 selft=0
xti ei vbn 0 0 sg13_hv_nmos w=310u l=0.5u ng=62
xqq1 iqp bp eq 0 npn13G2 Nx=1 selft=0
xqq2 iqn bn eq 0 npn13G2 Nx=1 selft=0
xtq eq vbn 0 0 sg13_hv_nmos w=310u l=0.5u ng=62

xloadi vcc 0 iip iin gh0 gh1 gh2 gh3 glf zq_ifload
xloadq vcc 0 iqp iqn gl0 gl1 gl2 gl3 ghf zq_ifload
xsfip vcc 0 iip ifip vbn zq_sf
xsfin vcc 0 iin ifin vbn zq_sf
xsfqp vcc 0 iqp ifqp vbn zq_sf
xsfqn vcc 0 iqn ifqn vbn zq_sf
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p
rifip ifip 0 10k
rifin ifin 0 10k
rifqp ifqp 0 10k
rifqn ifqn 0 10k

.control
op
let high = v(vddl)
set high = "$&high"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let word = $code
  let weight = 8
  let bit = 3
  while bit ge 0
    let set = floor(word/weight)
    let word = word - set*weight
    let level = $high*set
    alter vgt$&bit dc = $&level
    let weight = weight/2
    let bit = bit - 1
  end
  op
  ac lin 1 200e6 200e6
  let ratio = (v(ifqp) - v(ifqn))/(v(ifip) - v(ifin))
  let gain = db(ratio)
  let lag = -cph(ratio)*180/pi
  echo "gtrim $code gain_db = $&gain"
  echo "gtrim $code lag_deg = $&lag"
end
.endc
