LO core bench, zq_lo_core into two Gilbert quads
.include benches/blocks/tt.inc
.include cells/zq_ppf.spice
.include cells/zq_ptrim.spice
.include cells/zq_lobuf.spice
.include cells/zq_lo_core.spice

.param ptrim=8
.param flo=24g vlopk=0.894
.param b0={ptrim-2*floor(ptrim/2)} b1={floor(ptrim/2)-2*floor(ptrim/4)}
.param b2={floor(ptrim/4)-2*floor(ptrim/8)} b3={floor(ptrim/8)}

* supplies, the quads and the bias reference on their own sources
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vccq vccq 0 {vdd}
vref vccr 0 {vdd}

* bias reference and vlo
ibias vccr vbn 100u
rbias vccr vbn 1meg
xmb vbn vbn 0 0 sg13_hv_nmos w=20u l=0.5u ng=4
vlo vlos 0 {vdd-1.6}
rlo vlos vlo 200

* LO source, 100 ohm differential
vsp sp 0 dc 0 sin(0 {vlopk/2} {flo} 0 0 0)
vsn sn 0 dc 0 sin(0 {vlopk/2} {flo} 0 0 180)
rsp sp lop 50
rsn sn lon 50

* trim word, static from t = 0 so the operating point holds it
vp0 ptrim0 0 dc {b0*vddl}
vp1 ptrim1 0 dc {b1*vddl}
vp2 ptrim2 0 dc {b2*vddl}
vp3 ptrim3 0 dc {b3*vddl}

xlo vcc vddl 0 lop lon ptrim0 ptrim1 ptrim2 ptrim3 vbn vlo loip loin loqp loqn zq_lo_core

* I quad
xwip loip 0 cparasitic c=10f
xwin loin 0 cparasitic c=10f
xqi1 ifip loip eia 0 npn13G2 Nx=1 selft=0
xqi2 ifin loin eia 0 npn13G2 Nx=1 selft=0
xqi3 ifin loip eib 0 npn13G2 Nx=1 selft=0
xqi4 ifip loin eib 0 npn13G2 Nx=1 selft=0
xmia eia vbn 0 0 sg13_hv_nmos w=160u l=0.5u ng=32
xmib eib vbn 0 0 sg13_hv_nmos w=160u l=0.5u ng=32
xrip vccq ifip 0 rppd w=2u l=5.5u
xrin vccq ifin 0 rppd w=2u l=5.5u

* Q quad
xwqp loqp 0 cparasitic c=10f
xwqn loqn 0 cparasitic c=10f
xqq1 ifqp loqp eqa 0 npn13G2 Nx=1 selft=0
xqq2 ifqn loqn eqa 0 npn13G2 Nx=1 selft=0
xqq3 ifqn loqp eqb 0 npn13G2 Nx=1 selft=0
xqq4 ifqp loqn eqb 0 npn13G2 Nx=1 selft=0
xmqa eqa vbn 0 0 sg13_hv_nmos w=160u l=0.5u ng=32
xmqb eqb vbn 0 0 sg13_hv_nmos w=160u l=0.5u ng=32
xrqp vccq ifqp 0 rppd w=2u l=5.5u
xrqn vccq ifqn 0 rppd w=2u l=5.5u

.options method=gear reltol=1e-4
.control
let tper = 1/24g
let nsettle = 8
let nrec = 2
let tstop = (nsettle+nrec)*tper
let tstep = tper/100
save time v(loip) v(loin) v(loqp) v(loqn) v(xlo.fip) v(xlo.fin) v(xlo.fqp) v(xlo.fqn) i(vcc) i(vddl)
+ v(xlo.xbufi.s1p) v(xlo.xbufi.s1n) v(xlo.xbufi.s2p) v(xlo.xbufi.s2n) v(xlo.xbufi.e1a) v(xlo.xbufi.e1b) v(xlo.xbufi.e2a) v(xlo.xbufi.e2b) v(xlo.xbufi.e3a) v(xlo.xbufi.e3b)
+ v(xlo.xbufq.s1p) v(xlo.xbufq.s1n) v(xlo.xbufq.s2p) v(xlo.xbufq.s2n) v(xlo.xbufq.e1a) v(xlo.xbufq.e1b) v(xlo.xbufq.e2a) v(xlo.xbufq.e2b) v(xlo.xbufq.e3a) v(xlo.xbufq.e3b)
tran $&tstep $&tstop
linearize
let n = length(time)
let n1 = n - 1 - nrec*100
let n2 = n - 2
let t = time[n1,n2]
let w = 2*pi*24g
let ref = cos(w*t) - j(sin(w*t))

* fundamentals over the record
let vi = v(loip)[n1,n2] - v(loin)[n1,n2]
let vq = v(loqp)[n1,n2] - v(loqn)[n1,n2]
let zi = 2*mean(vi*ref)
let zq = 2*mean(vq*ref)
let phase_deg = cph(zq/zi)*180/pi
let amp_i_fund_v = mag(zi)
let amp_q_fund_v = mag(zq)
let amp_i_v = vecmax(abs(vi))
let amp_q_v = vecmax(abs(vq))
let ini = v(xlo.fip)[n1,n2] - v(xlo.fin)[n1,n2]
let inq = v(xlo.fqp)[n1,n2] - v(xlo.fqn)[n1,n2]
let lim_in_i_v = mag(2*mean(ini*ref))
let lim_in_q_v = mag(2*mean(inq*ref))
let lim_in_phase_deg = cph(mean(inq*ref)/mean(ini*ref))*180/pi

* quad-base level
let top_i = vecmax(v(loip)[n1,n2]) + vecmax(v(loin)[n1,n2]) + abs(vecmax(v(loip)[n1,n2]) - vecmax(v(loin)[n1,n2]))
let top_q = vecmax(v(loqp)[n1,n2]) + vecmax(v(loqn)[n1,n2]) + abs(vecmax(v(loqp)[n1,n2]) - vecmax(v(loqn)[n1,n2]))
let quad_base_max_v = (top_i + top_q + abs(top_i - top_q))/4

* limiter Vce over all twelve devices
let vce_max_v = -10
let vce_min_v = 10
let k = 0
while k < 12
 if k = 0
  let ce = v(xlo.xbufi.s1n) - v(xlo.xbufi.e1a)
 end
 if k = 1
  let ce = v(xlo.xbufi.s1p) - v(xlo.xbufi.e1b)
 end
 if k = 2
  let ce = v(xlo.xbufi.s2n) - v(xlo.xbufi.e2a)
 end
 if k = 3
  let ce = v(xlo.xbufi.s2p) - v(xlo.xbufi.e2b)
 end
 if k = 4
  let ce = v(loin) - v(xlo.xbufi.e3a)
 end
 if k = 5
  let ce = v(loip) - v(xlo.xbufi.e3b)
 end
 if k = 6
  let ce = v(xlo.xbufq.s1n) - v(xlo.xbufq.e1a)
 end
 if k = 7
  let ce = v(xlo.xbufq.s1p) - v(xlo.xbufq.e1b)
 end
 if k = 8
  let ce = v(xlo.xbufq.s2n) - v(xlo.xbufq.e2a)
 end
 if k = 9
  let ce = v(xlo.xbufq.s2p) - v(xlo.xbufq.e2b)
 end
 if k = 10
  let ce = v(loqn) - v(xlo.xbufq.e3a)
 end
 if k = 11
  let ce = v(loqp) - v(xlo.xbufq.e3b)
 end
 let hi = vecmax(ce[n1,n2])
 let lo = vecmin(ce[n1,n2])
 let vce_max_v = (vce_max_v + hi + abs(vce_max_v - hi))/2
 let vce_min_v = (vce_min_v + lo - abs(vce_min_v - lo))/2
 let k = k + 1
end

* supply currents
let icc_ma = -1000*mean(i(vcc)[n1,n2])
let iddl_ua = -1e6*mean(i(vddl)[n1,n2])

print phase_deg amp_i_v amp_q_v amp_i_fund_v amp_q_fund_v lim_in_i_v lim_in_q_v lim_in_phase_deg quad_base_max_v vce_max_v vce_min_v icc_ma iddl_ua
.endc
.end
