* IF loads through the level shifters, and the output followers: transimpedance for each GTRIM code

* Each quad is held in one switch state by static LO levels, 0.4 V apart about the quad base
* level, so its collectors load the IF nodes as in the macro. The quad emitter currents, read by
* the zero-volt sources, carry the RF drive's AC current into the loads.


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

* RF drive, AC only
vrp rp 0 dc 0 ac 1
vrn rn 0 dc 0 ac 1 180
rrp rp rfp 50
rrn rn rfn 50
xrfin rfp rfn vrf bp bn 0 zq_rfin
xgmi bp bn cip cin vbn 0 zq_gm
xgmq bp bn cqp cqn vbn 0 zq_gm

* quads in one switch state
vlh lh 0 dc {vdd-0.55}
vll ll 0 dc {vdd-0.95}
veip cip eip dc 0
vein cin ein dc 0
veqp cqp eqp dc 0
veqn cqn eqn dc 0
xquadi eip ein lh ll iip iin 0 zq_quad
xquadq eqp eqn lh ll iqp iqn 0 zq_quad

* loads and followers as in the macro, with its wire estimates
xloadi vcc 0 iip iin gh0 gh1 gh2 gh3 glf zq_ifload
xloadq vcc 0 iqp iqn gl0 gl1 gl2 gl3 ghf zq_ifload
xsfip vcc 0 iip ifip vbn zq_sf
xsfin vcc 0 iin ifin vbn zq_sf
xsfqp vcc 0 iqp ifqp vbn zq_sf
xsfqn vcc 0 iqn ifqn vbn zq_sf
xwip iip 0 cparasitic c=10f
xwin iin 0 cparasitic c=10f
xwqp iqp 0 cparasitic c=10f
xwqn iqn 0 cparasitic c=10f

* pin loads, and probes for the output resistance
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p
rifip ifip 0 10k
rifin ifin 0 10k
rifqp ifqp 0 10k
rifqn ifqn 0 10k
iprobp 0 ifip dc 0 ac 0
iprobn ifin 0 dc 0 ac 0
.include benches/nodeset_model_if.inc

.control
op
let high = v(vddl)
set high = "$&high"

* differential output impedance at GTRIM 8, with the RF drive off and 1 A through the I pins
alter vgt3 dc = $high
op
alter @vrp[acmag] = 0
alter @vrn[acmag] = 0
alter @iprobp[acmag] = 1
alter @iprobn[acmag] = 1
ac lin 1 200e6 200e6
let zout = v(ifip) - v(ifin)
let zout_re = real(zout)
let zout_im = imag(zout)
echo "probe zout_re = $&zout_re"
echo "probe zout_im = $&zout_im"
alter @vrp[acmag] = 1
alter @vrn[acmag] = 1
alter @iprobp[acmag] = 0
alter @iprobn[acmag] = 0

* GTRIM sweep
* Each ac finds its own operating point, so an op runs only where the pin level is read.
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
  if $code = 8
    op
    let pin_dc = (v(ifip) + v(ifin) + v(ifqp) + v(ifqn))/4
    echo "if $code pin_dc_v = $&pin_dc"
  end
  ac lin 1 200e6 200e6
  let zi = (v(ifip) - v(ifin))/(i(veip) - i(vein))
  let zq = (v(ifqp) - v(ifqn))/(i(veqp) - i(veqn))
  let zi_re = real(zi)
  let zi_im = imag(zi)
  let zq_re = real(zq)
  let zq_im = imag(zq)
  echo "if $code zi_re = $&zi_re"
  echo "if $code zi_im = $&zi_im"
  echo "if $code zq_re = $&zq_re"
  echo "if $code zq_im = $&zq_im"
end
.endc
