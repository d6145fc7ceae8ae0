* LO core into its quads: quad output currents for each PTRIM code at a 3 GHz IF

* As in the trim bench's PTRIM sweep, an RF tone at 27 GHz puts the IF at 3 GHz, one IF period
* in eight LO periods. The quad outputs sit on the IF node level, VCC - 0.6 V, and the currents
* into those sources are the quads' own output, free of the IF loads.
.param ptrim=8 flo=24e9 frf=27e9 alo='sqrt(8*100*1e-3)/2' arf='sqrt(8*100*1e-3*pwr(10, -40/10))/2'
.param b0='ptrim-2*floor(ptrim/2)' b1='floor(ptrim/2)-2*floor(ptrim/4)'
.param b2='floor(ptrim/4)-2*floor(ptrim/8)' b3='floor(ptrim/8)'

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ibias vcc ibias 100u
rbias vcc ibias 1meg
xbias vcc 0 ibias vbn vrf vlo vtop vfloor vcasp zq_bias

* LO and RF, 100 ohm differential
vsp sp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vsn sn 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rsp sp lop 50
rsn sn lon 50
vrp rp 0 dc 0 sin(0 {arf} {frf} 0 0 0)
vrn rn 0 dc 0 sin(0 {arf} {frf} 0 0 180)
rrp rp rfp 50
rrn rn rfn 50

* trim word, static from t = 0 so the operating point holds it
vp0 ptrim0 0 dc {b0*vddl}
vp1 ptrim1 0 dc {b1*vddl}
vp2 ptrim2 0 dc {b2*vddl}
vp3 ptrim3 0 dc {b3*vddl}

xlo vcc vddl 0 lop lon ptrim0 ptrim1 ptrim2 ptrim3 vbn vlo loip loin loqp loqn zq_lo_core

xrfin rfp rfn vrf bp bn 0 zq_rfin
xgmi bp bn cip cin vbn 0 zq_gm
xgmq bp bn cqp cqn vbn 0 zq_gm
xquadi cip cin loip loin iip iin 0 zq_quad
xquadq cqp cqn loqp loqn iqp iqn 0 zq_quad
viip iip 0 dc {vdd-0.6}
viin iin 0 dc {vdd-0.6}
viqp iqp 0 dc {vdd-0.6}
viqn iqn 0 dc {vdd-0.6}

.save i(viip) i(viin) i(viqp) i(viqn) v(loip) v(loin) v(loqp) v(loqn) v(rfp) v(rfn)

.control
* 12 LO periods to settle, then two IF periods of eight LO periods each
let period = 1/24e9
let nstep = 24
let tstep = period/nstep
let tstop = 28*period
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam ptrim = $code
  reset
  tran $&tstep $&tstop 0 $&tstep
  let ii = i(viip) - i(viin)
  let iq = i(viqp) - i(viqn)
  let vli = v(loip) - v(loin)
  let vlq = v(loqp) - v(loqn)
  let vrf = v(rfp) - v(rfn)
  wrdata quad_$code ii iq vli vlq vrf
  destroy all
end
.endc
