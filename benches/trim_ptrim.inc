* PTRIM sweep of the LO core into two quads, one transient for each code

.param ptrim=8 flo=24e9 alo='sqrt(8*100*1e-3)/2'
.param b0='ptrim-2*floor(ptrim/2)' b1='floor(ptrim/2)-2*floor(ptrim/4)'
.param b2='floor(ptrim/4)-2*floor(ptrim/8)' b3='floor(ptrim/8)'

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ibias vcc ibias 100u
rbias vcc ibias 1meg
xbias vcc 0 ibias vbn vrf vlo vtop vfloor vcasp zq_bias

vsp sp 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vsn sn 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rsp sp lop 50
rsn sn lon 50

* trim word, static from t = 0 so the operating point holds it
vp0 ptrim0 0 dc {b0*vddl}
vp1 ptrim1 0 dc {b1*vddl}
vp2 ptrim2 0 dc {b2*vddl}
vp3 ptrim3 0 dc {b3*vddl}

xlo vcc vddl 0 lop lon ptrim0 ptrim1 ptrim2 ptrim3 vbn vlo loip loin loqp loqn zq_lo_core

* quads as in the macro, with their transconductor tails and IF loads
xgmi bp bn cip cin vbn 0 zq_gm
xgmq bp bn cqp cqn vbn 0 zq_gm
vrf vrfs 0 dc 0
xrfin vrfs vrfs vrf bp bn 0 zq_rfin
xquadi cip cin loip loin iip iin 0 zq_quad
xquadq cqp cqn loqp loqn iqp iqn 0 zq_quad
xloadi vcc 0 iip iin vtop vtop vtop vtop vcasp zq_ifload
xloadq vcc 0 iqp iqn vtop vtop vtop vtop vcc zq_ifload

.save v(loip) v(loin) v(loqp) v(loqn)

.control
* 12 LO periods to settle, then two halves of four periods that must agree
let period = 1/24e9
let nstep = 32
let nhalf = 4
let tstep = period/nstep
let tstop = (12 + 2*nhalf)*period
let w = 2*pi*24e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam ptrim = $code
  reset
  tran $&tstep $&tstop 0 $&tstep
  linearize
  let vi = v(loip) - v(loin)
  let vq = v(loqp) - v(loqn)
  let npts = length(time)
  let first = npts - 1 - 2*nhalf*nstep
  let middle = first + nhalf*nstep
  let last = npts - 2
  let t = time[first,middle-1]
  let ref = cos(w*t) - j(sin(w*t))
  let zi1 = mean(vi[first,middle-1]*ref)
  let zq1 = mean(vq[first,middle-1]*ref)
  let t = time[middle,last]
  let ref = cos(w*t) - j(sin(w*t))
  let zi2 = mean(vi[middle,last]*ref)
  let zq2 = mean(vq[middle,last]*ref)
  let moved = abs(cph(zq2/zi2) - cph(zq1/zi1))*180/pi
  let ratio_moved = abs(db(mag(zq2/zi2)) - db(mag(zq1/zi1)))
  if moved > 0.2
    echo "ptrim $code: record not settled, the drive phase moved $&moved deg between halves"
    quit 1
  end
  if ratio_moved > 0.05
    echo "ptrim $code: record not settled, the drive ratio moved $&ratio_moved dB between halves"
    quit 1
  end
  let lead = cph((zq1 + zq2)/(zi1 + zi2))*180/pi
  let ratio = db(mag((zq1 + zq2)/(zi1 + zi2)))
  echo "ptrim $code lead_deg = $&lead"
  echo "ptrim $code ratio_db = $&ratio"
  destroy all
end
.endc
