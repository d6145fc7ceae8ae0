* RF input and transconductors: collector current against RF level and frequency

* The gm collectors sit on the quad emitter level, VCC - 1.42 V, and the currents into those
* sources are the transconductors' output.
.param frf=24.2e9 prf_dbm=-40 arf='sqrt(8*100*1e-3*pwr(10, prf_dbm/10))/2'

vcc vcc 0 {vdd}
ibias vcc ibias 100u
rbias vcc ibias 1meg
xbias vcc 0 ibias vbn vrf vlo vtop vfloor vcasp zq_bias

* RF, 100 ohm differential
vrp rp 0 dc 0 sin(0 {arf} {frf} 0 0 0)
vrn rn 0 dc 0 sin(0 {arf} {frf} 0 0 180)
rrp rp rfp 50
rrn rn rfn 50

xrfin rfp rfn vrf bp bn 0 zq_rfin
xgmi bp bn cip cin vbn 0 zq_gm
xgmq bp bn cqp cqn vbn 0 zq_gm
vcip cip 0 dc {vdd-1.42}
vcin cin 0 dc {vdd-1.42}
vcqp cqp 0 dc {vdd-1.42}
vcqn cqn 0 dc {vdd-1.42}

.save i(vcip) i(vcin) i(vcqp) i(vcqn) v(rfp) v(rfn)

.control
* 36 RF periods to settle, then 24 in the record, 32 steps a period
* The sweep stops at -6 dBm, 2 dB into compression, because at -3 dBm the current still drifts by
* 0.006 dB every 0.12 ns after 2 ns at ss_cold.
set wr_singlescale
set wr_vecnames
foreach power -40 -20 -15 -12 -9 -6
  alterparam prf_dbm = $power
  reset
  let tstep = 1/24.2e9/32
  let tstop = 60/24.2e9
  tran $&tstep $&tstop 0 $&tstep
  let ii = i(vcip) - i(vcin)
  let iq = i(vcqp) - i(vcqn)
  let vrf = v(rfp) - v(rfn)
  wrdata gm_24g2_$power ii iq vrf
  destroy all
end

* the quad bench's RF
alterparam prf_dbm = -40
alterparam frf = 27e9
reset
let tstep = 1/27e9/32
let tstop = 60/27e9
tran $&tstep $&tstop 0 $&tstep
let ii = i(vcip) - i(vcin)
let iq = i(vcqp) - i(vcqn)
let vrf = v(rfp) - v(rfn)
wrdata gm_27g_-40 ii iq vrf
.endc
