LO limiter stage bench, one zq_lobuf into a Gilbert quad
.include benches/blocks/tt.inc
.include cells/zq_lobuf.spice
.param flo=24g ain=0.1 rsrc=150
.param vlo={vdd-1.6}

vcc vcc 0 {vdd}

* bias reference
ibias vcc vbn 100u
rbias vcc vbn 1meg
xmb vbn vbn 0 0 sg13_hv_nmos w=20u l=0.5u ng=4

* drive from the filter impedance
vinp sp 0 dc {vlo} sin({vlo} {ain/2} {flo} 0 0 0)
vinn sn 0 dc {vlo} sin({vlo} {ain/2} {flo} 0 0 180)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

xbuf vcc 0 inp inn lop lon vbn zq_lobuf

* quad load
xwp lop 0 cparasitic c=10f
xwn lon 0 cparasitic c=10f
xq1 ifp lop ea 0 npn13G2 Nx=1
xq2 ifn lon ea 0 npn13G2 Nx=1
xq3 ifn lop eb 0 npn13G2 Nx=1
xq4 ifp lon eb 0 npn13G2 Nx=1
xma ea vbn 0 0 sg13_hv_nmos w=160u l=0.5u ng=32
xmb2 eb vbn 0 0 sg13_hv_nmos w=160u l=0.5u ng=32
xrp vcc ifp 0 rppd w=2u l=5.5u
xrn vcc ifn 0 rppd w=2u l=5.5u

.options method=gear reltol=1e-4
.control
save v(inp) v(inn) v(lop) v(lon) v(xbuf.s1p) v(xbuf.s1n) v(xbuf.s2p) v(xbuf.s2n) v(xbuf.e1a) v(xbuf.e1b) v(xbuf.e2a) v(xbuf.e2b) v(xbuf.e3a) v(xbuf.e3b) v(xbuf.t1) v(xbuf.t2) v(xbuf.t3) i(vcc)
tran 0.5p 1.5n
let tstart = 1.5n - 10/24g
meas tran vin_pk max v(inp) from=$&tstart to=1.5n
meas tran out_hi max v(lop) from=$&tstart to=1.5n
meas tran out_lo min v(lop) from=$&tstart to=1.5n
let vo = v(lop)-v(lon)
meas tran out_pk max vo from=$&tstart to=1.5n
let vce1a = v(xbuf.s1n) - v(xbuf.e1a)
let vce1b = v(xbuf.s1p) - v(xbuf.e1b)
let vce2a = v(xbuf.s2n) - v(xbuf.e2a)
let vce2b = v(xbuf.s2p) - v(xbuf.e2b)
let vce3a = v(lon) - v(xbuf.e3a)
let vce3b = v(lop) - v(xbuf.e3b)
meas tran v1max max vce1a from=$&tstart to=1.5n
meas tran v1min min vce1a from=$&tstart to=1.5n
meas tran v2max max vce2a from=$&tstart to=1.5n
meas tran v2min min vce2a from=$&tstart to=1.5n
meas tran v3max max vce3a from=$&tstart to=1.5n
meas tran v3min min vce3a from=$&tstart to=1.5n
let v12 = v(xbuf.s1p)-v(xbuf.s1n)
let v23 = v(xbuf.s2p)-v(xbuf.s2n)
meas tran s1pk max v12 from=$&tstart to=1.5n
meas tran s2pk max v23 from=$&tstart to=1.5n
meas tran icc avg i(vcc) from=$&tstart to=1.5n
print mean(v(xbuf.s1p)) mean(v(xbuf.s2p)) mean(v(lop)) mean(v(xbuf.e1a)) mean(v(xbuf.e3a))
.endc
.end
