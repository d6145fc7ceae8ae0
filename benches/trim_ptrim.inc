* PTRIM sweep of the LO core into two quads, one transient for each code
.include cells/zq_lo_core.spice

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

vp0 p0 0 pwl(0 0 10p 0 60p {b0*vddl})
vp1 p1 0 pwl(0 0 10p 0 60p {b1*vddl})
vp2 p2 0 pwl(0 0 10p 0 60p {b2*vddl})
vp3 p3 0 pwl(0 0 10p 0 60p {b3*vddl})
rp0 p0 ptrim0 200
rp1 p1 ptrim1 200
rp2 p2 ptrim2 200
rp3 p3 ptrim3 200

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
let period = 1/24e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam ptrim = $code
  reset
  tran 0.25p 0.5n 0 1p
  linearize
  let n = length(time)
  let first = n - 1 - 2*floor(period/0.25p + 0.5)
  let last = n - 2
  let t = time[first,last]
  let rotation = cos(2*pi*24e9*t) - j(sin(2*pi*24e9*t))
  let zi = mean((v(loip)[first,last] - v(loin)[first,last])*rotation)
  let zq = mean((v(loqp)[first,last] - v(loqn)[first,last])*rotation)
  let lead = cph(zq/zi)*180/pi
  let ratio = db(mag(zq)/mag(zi))
  echo "ptrim $code lead_deg = $&lead"
  echo "ptrim $code ratio_db = $&ratio"
  destroy all
end
.endc
