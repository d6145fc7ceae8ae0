* GTRIM sweep of the IF loads and followers, small signal at the IF
.param aif=0.5m

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ibias vcc ibias 100u
rbias vcc ibias 1meg
xbias vcc 0 ibias vbn vrf vlo vtop vfloor vcasp zq_bias

* trim gates, set below VCC by the sweep
* The sources stand in for the level shifters at their two levels (VCC - 0.48 V off,
* VCC - 2.1 V on), because the shifters' latches make a code-by-code operating point
* fragile. The after-trim chain run confirms the chosen codes through the real shifters.
vgi0 vcc gi0 dc 0.48
vgi1 vcc gi1 dc 0.48
vgi2 vcc gi2 dc 0.48
vgi3 vcc gi3 dc 0.48
vgq0 vcc gq0 dc 0.48
vgq1 vcc gq1 dc 0.48
vgq2 vcc gq2 dc 0.48
vgq3 vcc gq3 dc 0.48
vgif vcc gif dc 2.1
vgqf vcc gqf dc 0.48

* one conducting quad half per output, driven alike in both channels
vbhi bhi 0 dc {vdd-0.55}
vsp sp bhi dc 0 ac {aif}
vsn sn bhi dc 0 ac {aif} 180
rsp sp bp 50
rsn sn bn 50
xqi1 iip bp ei 0 npn13G2 Nx=1 selft=0
xqi2 iin bn ei 0 npn13G2 Nx=1 selft=0
xti ei vbn 0 0 sg13_hv_nmos w=320u l=0.5u ng=64
xqq1 iqp bp eq 0 npn13G2 Nx=1 selft=0
xqq2 iqn bn eq 0 npn13G2 Nx=1 selft=0
xtq eq vbn 0 0 sg13_hv_nmos w=320u l=0.5u ng=64

xloadi vcc 0 iip iin gi0 gi1 gi2 gi3 gif zq_ifload
xloadq vcc 0 iqp iqn gq0 gq1 gq2 gq3 gqf zq_ifload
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
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let word = $code
  let weight = 8
  let bit = 3
  while bit ge 0
    let set = floor(word/weight)
    let word = word - set*weight
    let qlevel = 0.48 + 1.62*set
    let ilevel = 2.1 - 1.62*set
    alter vgq$&bit dc = $&qlevel
    alter vgi$&bit dc = $&ilevel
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
