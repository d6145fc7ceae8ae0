Zarquad RF input, transconductors and quads, block testbench
.include benches/blocks/tt.inc
.include cells/zq_rfin.spice
.include cells/zq_gm.spice
.include cells/zq_quad.spice

* RF level in dBm available, LO in V peak differential at the quad bases
.param prf=-40 alo=0.4
.param arf={sqrt(800*1e-3*10**(prf/10))/2}
.param vlocm={vdd-0.55-alo/2}

vcc vcc 0 {vdd}

* tail bias reference
iref vcc vbn 100u
rref vcc vbn 1meg
xmref vbn vbn 0 0 sg13_hv_nmos w=20u l=0.5u ng=4

* RF bias level
vrfs vrfs 0 {vdd-1.45}
rrfs vrfs vrf 200

* RF source, 100 ohm differential
vsp sp 0 dc 0 sin(0 {arf} 24.2g 0 0 0)
vsn sn 0 dc 0 sin(0 {arf} 24.2g 0 0 180)
rsp sp rfp 50
rsn sn rfn 50

* LO stand-in for the limiter outputs, Q leads I by 90 degrees
* The open-circuit swing is 3 % above alo to make up for the quad base load on 100 ohm.
vlip lip 0 dc {vlocm} sin({vlocm} {1.03*alo/2} 24g 0 0 0)
vlin lin 0 dc {vlocm} sin({vlocm} {1.03*alo/2} 24g 0 0 180)
vlqp lqp 0 dc {vlocm} sin({vlocm} {1.03*alo/2} 24g 0 0 90)
vlqn lqn 0 dc {vlocm} sin({vlocm} {1.03*alo/2} 24g 0 0 270)
rlip lip loip 100
rlin lin loin 100
rlqp lqp loqp 100
rlqn lqn loqn 100

* device under test
xrfin rfp rfn vrf bp bn 0 zq_rfin
xgmi bp bn cpi cni vbn 0 zq_gm
xgmq bp bn cpq cnq vbn 0 zq_gm
xquadi cpi cni loip loin ifip ifin 0 zq_quad
xquadq cpq cnq loqp loqn ifqp ifqn 0 zq_quad

* IF loads, five 150 ohm rppd units each, and the follower gate with wiring
.subckt ifload if vcc
xr1 vcc n1 0 rppd w=2u l=0.89u
xr2 n1 n2 0 rppd w=2u l=0.89u
xr3 n2 n3 0 rppd w=2u l=0.89u
xr4 n3 n4 0 rppd w=2u l=0.89u
xr5 n4 if 0 rppd w=2u l=0.89u
xc if 0 cparasitic c=150f
.ends ifload
xlip ifip vcc ifload
xlin ifin vcc ifload
xlqp ifqp vcc ifload
xlqn ifqn vcc ifload

.options noinit

.control
set noaskquit
save v(bn) v(bp) v(cni) v(cnq) v(cpi) v(cpq) v(ifin) v(ifip) v(ifqn) v(ifqp) v(loin) v(loip) v(loqn) v(loqp) v(rfn) v(rfp) v(xgmi.e1) v(xgmi.e2) v(xgmq.e1) v(xgmq.e2)
set failed = 0

* small-signal gain, 5 ns settling and two IF periods
tran 1p 15n 5n 1p
rusage trantime
linearize
if vecmax(time) < 14.99e-9
  set failed = 1
end
let m = time lt 14.9995e-9
let w = 2*pi*200e6*time
let wl = 2*pi*24e9*time
let wr = 2*pi*24.2e9*time
let vi = v(ifip)-v(ifin)
let vq = v(ifqp)-v(ifqn)
let vr = v(rfp)-v(rfn)
let vl = v(loip)-v(loin)
let ai = 2*sqrt(mean(vi*cos(w)*m)^2 + mean(vi*sin(w)*m)^2)/mean(m)
let aq = 2*sqrt(mean(vq*cos(w)*m)^2 + mean(vq*sin(w)*m)^2)/mean(m)
let ar = 2*sqrt(mean(vr*cos(wr)*m)^2 + mean(vr*sin(wr)*m)^2)/mean(m)
let lo_amp_v = 2*sqrt(mean(vl*cos(wl)*m)^2 + mean(vl*sin(wl)*m)^2)/mean(m)
let cg_i_db = 20*log10(ai/ar)
let cg_q_db = 20*log10(aq/ar)
let if_dc_v = mean((v(ifip)+v(ifin))*m)/mean(m)/2
let rf_amp_v = ar
print rf_amp_v lo_amp_v
print cg_i_db cg_q_db if_dc_v
set g0i = "$&cg_i_db"
set g0q = "$&cg_q_db"

* compression, one IF period after settling at each level
set pprev = -40
set dprev = 0
set p1db = 0
foreach prf -24 -20 -16 -13 -10 -7 -4 -1
  destroy all
  alterparam prf = $prf
  reset
  tran 1p 10n 5n 1p
  linearize
  if vecmax(time) < 9.99e-9
    set failed = 1
    break
  end
  let m = time lt 9.9995e-9
  let w = 2*pi*200e6*time
  let wr = 2*pi*24.2e9*time
  let vi = v(ifip)-v(ifin)
  let vq = v(ifqp)-v(ifqn)
  let vr = v(rfp)-v(rfn)
  let ai = 2*sqrt(mean(vi*cos(w)*m)^2 + mean(vi*sin(w)*m)^2)/mean(m)
  let aq = 2*sqrt(mean(vq*cos(w)*m)^2 + mean(vq*sin(w)*m)^2)/mean(m)
  let ar = 2*sqrt(mean(vr*cos(wr)*m)^2 + mean(vr*sin(wr)*m)^2)/mean(m)
  let drop = $g0i - 20*log10(ai/ar)
  let dropq = $g0q - 20*log10(aq/ar)
  if dropq > drop
    let drop = dropq
  end
  echo "prf_dbm = $prf  gain_drop_db = $&drop"
  if drop >= 1
    let cross = $pprev + (1 - $dprev)*($prf - $pprev)/(drop - $dprev)
    set p1db = "$&cross"
    break
  end
  set pprev = $prf
  set dprev = "$&drop"
end
if $p1db = 0
  echo "p1db_dbm not reached below -1 dBm"
else
  echo "p1db_dbm = $p1db"
end

* headroom, RF at -18 dBm and LO at 0.5 V peak differential
destroy all
alterparam prf = -18
alterparam alo = 0.5
reset
tran 1p 15n 5n 1p
rusage trantime
if vecmax(time) < 14.99e-9
  set failed = 1
end
set hbt = ( xgmi.xq1 xgmi.xq2 xgmq.xq1 xgmq.xq2 xquadi.xq1 xquadi.xq2 xquadi.xq3 xquadi.xq4 xquadq.xq1 xquadq.xq2 xquadq.xq3 xquadq.xq4 )
set hc = ( cpi cni cpq cnq ifip ifin ifin ifip ifqp ifqn ifqn ifqp )
set hb = ( bp bn bp bn loip loin loip loin loqp loqn loqp loqn )
set he = ( xgmi.e1 xgmi.e2 xgmq.e1 xgmq.e2 cpi cpi cni cni cpq cpq cnq cnq )
let vce_max_v = -10
let vbc_max_v = -10
let k = 1
while k <= 12
  set c = $hc[$&k]
  set b = $hb[$&k]
  set e = $he[$&k]
  let vce = vecmax(v($c)-v($e))
  let vbc = vecmax(v($b)-v($c))
  echo "$hbt[$&k] vce $&vce vbc $&vbc"
  if vce > vce_max_v
    let vce_max_v = vce
  end
  if vbc > vbc_max_v
    let vbc_max_v = vbc
  end
  let k = k + 1
end
print vce_max_v vbc_max_v
linearize v(loip) v(loin)
let m = time lt 14.9995e-9
let wl = 2*pi*24e9*time
let vl = v(loip)-v(loin)
let lo_amp_v = 2*sqrt(mean(vl*cos(wl)*m)^2 + mean(vl*sin(wl)*m)^2)/mean(m)
print lo_amp_v

if $failed = 1
  echo "error: a transient run failed, figures above are not valid"
end
.endc
.end
