Zarquad LO core into its two quads: I/Q drive phase error at PTRIM 8

* the blocks around the core stay schematic
.include cells/zq_bias.spice
.include cells/zq_rfin.spice
.include cells/zq_gm.spice
.include cells/zq_quad.spice
.include cells/zq_ifload.spice

* supplies and bias reference
vvcc vcc 0 dc {vdd}
vvddl vddl 0 dc {vddl}
iibias vcc ibias dc 100u
ribias vcc ibias 1meg
xbias vcc 0 ibias vbn vrf vlo vtop vfloor vcasp zq_bias

* LO, 0 dBm available from 100 ohm differential
.param alo='sqrt(8*100*1e-3)/2'
vlop lo_sp 0 dc 0 sin(0 {alo} 24e9 0 0 0)
vlon lo_sn 0 dc 0 sin(0 {alo} 24e9 0 0 180)
rlop lo_sp lop 50
rlon lo_sn lon 50

* PTRIM 8, static from t = 0
vpt0 ptrim0 0 dc 0
vpt1 ptrim1 0 dc 0
vpt2 ptrim2 0 dc 0
vpt3 ptrim3 0 dc {vddl}

xlo vcc vddl 0 lop lon ptrim0 ptrim1 ptrim2 ptrim3 vbn vlo loip loin loqp loqn zq_lo_core

* RF input terminated with no signal
rrfp rfp 0 50
rrfn rfn 0 50
xrfin rfp rfn vrf bp bn 0 zq_rfin
xgmi bp bn cip cin vbn 0 zq_gm
xgmq bp bn cqp cqn vbn 0 zq_gm

xquadi cip cin loip loin iip iin 0 zq_quad
xquadq cqp cqn loqp loqn iqp iqn 0 zq_quad

* IF loads at GTRIM 8
* The gates sit on the shifter rails of zq_bias, as the shifters would hold them at code 8:
* vfloor turns a unit on and vtop holds it off.
xloadi vcc 0 iip iin vfloor vfloor vfloor vtop vfloor zq_ifload
xloadq vcc 0 iqp iqn vtop vtop vtop vfloor vtop zq_ifload

.save v(loip) v(loin) v(loqp) v(loqn)

.control
* A record counts only if its two halves agree within 0.2 degree and 0.05 dB.
let period = 1/24e9
let nsettle = 24
let nhalf = 4
let nstep = 64
let tstep = period/nstep
let tstop = (nsettle + 2*nhalf)*period
tran $&tstep $&tstop 0 $&tstep
linearize

* fundamentals over each half of the last eight periods
let vi = v(loip) - v(loin)
let vq = v(loqp) - v(loqn)
let npts = length(time)
let nrec = 2*nhalf*nstep
let first = npts - 1 - nrec
let last = npts - 2
let middle = first + nhalf*nstep
let w = 2*pi*24e9

let t = time[first,middle-1]
let ref = cos(w*t) - j(sin(w*t))
let zi1 = 2*mean(vi[first,middle-1]*ref)
let zq1 = 2*mean(vq[first,middle-1]*ref)
let t = time[middle,last]
let ref = cos(w*t) - j(sin(w*t))
let zi2 = 2*mean(vi[middle,last]*ref)
let zq2 = 2*mean(vq[middle,last]*ref)

let err1 = cph(zq1/zi1)*180/pi - 90
let err2 = cph(zq2/zi2)*180/pi - 90
let derr = abs(err2 - err1)
let di_db = abs(20*log10(mag(zi2)/mag(zi1)))
let dq_db = abs(20*log10(mag(zq2)/mag(zq1)))
echo "settle: quad error $&err1 and $&err2 deg, drive change $&di_db and $&dq_db dB"
if derr > 0.2
  echo "lo_core: record not settled, quad error moved $&derr deg between halves"
  quit 1
end
if di_db > 0.05
  echo "lo_core: record not settled, I drive moved $&di_db dB between halves"
  quit 1
end
if dq_db > 0.05
  echo "lo_core: record not settled, Q drive moved $&dq_db dB between halves"
  quit 1
end

let quad_err_deg = abs(cph((zq1 + zq2)/(zi1 + zi2))*180/pi - 90)
let drive_i_v = vecmax(abs(vi[first,last]))
let drive_q_v = vecmax(abs(vq[first,last]))
echo "quad_err_deg = $&quad_err_deg"
echo "drive_i_v = $&drive_i_v"
echo "drive_q_v = $&drive_q_v"
.endc
.end
