Zarquad gain trim level shifters into both IF loads, block testbench
.include benches/blocks/tt.inc
.include cells/zq_bias.spice
.include cells/zq_ls.spice
.include cells/zq_ifload.spice

* GTRIM word, held from t = 0, stepped at tstep and back at tback
.param code=7 next=8
.param tstep=20n tback=620n
.func bit(word, k) {floor(word/pow(2, k)) - 2*floor(word/pow(2, k + 1))}

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* bias from a 100 uA source with 1 Mohm output resistance
iref vcc ibias 100u
rref vcc ibias 1meg
irf vrf 0 4u
ilo vlo 0 4u
xbias vcc 0 ibias vbn vrf vlo vtop vfloor vcasp zq_bias

* trim register outputs, 100 ps edges through 500 ohm
vw0 w0 0 dc {vddl*bit(code, 0)} pwl(0 {vddl*bit(code, 0)} {tstep} {vddl*bit(code, 0)}
+ {tstep + 100p} {vddl*bit(next, 0)} {tback} {vddl*bit(next, 0)} {tback + 100p} {vddl*bit(code, 0)})
vw1 w1 0 dc {vddl*bit(code, 1)} pwl(0 {vddl*bit(code, 1)} {tstep} {vddl*bit(code, 1)}
+ {tstep + 100p} {vddl*bit(next, 1)} {tback} {vddl*bit(next, 1)} {tback + 100p} {vddl*bit(code, 1)})
vw2 w2 0 dc {vddl*bit(code, 2)} pwl(0 {vddl*bit(code, 2)} {tstep} {vddl*bit(code, 2)}
+ {tstep + 100p} {vddl*bit(next, 2)} {tback} {vddl*bit(next, 2)} {tback + 100p} {vddl*bit(code, 2)})
vw3 w3 0 dc {vddl*bit(code, 3)} pwl(0 {vddl*bit(code, 3)} {tstep} {vddl*bit(code, 3)}
+ {tstep + 100p} {vddl*bit(next, 3)} {tback} {vddl*bit(next, 3)} {tback + 100p} {vddl*bit(code, 3)})
rw0 w0 gt0 500
rw1 w1 gt1 500
rw2 w2 gt2 500
rw3 w3 gt3 500

* shifters, each with its own current probes on vtop and VDDL
vst0 vtop st0 0
vst1 vtop st1 0
vst2 vtop st2 0
vst3 vtop st3 0
vst4 vtop st4 0
vsd0 vddl sd0 0
vsd1 vddl sd1 0
vsd2 vddl sd2 0
vsd3 vddl sd3 0
vsd4 vddl sd4 0
vtie sd4 gt4 0
xls0 sd0 0 st0 vfloor vcasp gt0 gh0 gl0 zq_ls
xls1 sd1 0 st1 vfloor vcasp gt1 gh1 gl1 zq_ls
xls2 sd2 0 st2 vfloor vcasp gt2 gh2 gl2 zq_ls
xls3 sd3 0 st3 vfloor vcasp gt3 gh3 gl3 zq_ls
xls4 sd4 0 st4 vfloor vcasp gt4 gh4 gl4 zq_ls

* IF loads as in the macro, quad collectors as 0.8 mA sinks
xloadi vcc 0 iip iin gh0 gh1 gh2 gh3 gl4 zq_ifload
xloadq vcc 0 iqp iqn gl0 gl1 gl2 gl3 gh4 zq_ifload
iqip iip 0 0.8m
iqin iin 0 0.8m
iqqp iqp 0 0.8m
iqqn iqn 0 0.8m

.control
set noaskquit
option method=gear reltol=1e-3
define maxv(ka, kb) (ka + kb + abs(ka - kb))/2
define minv(ka, kb) (ka + kb - abs(ka - kb))/2
define spread(ka, kb, kc, kd) maxv(maxv(ka, kb), maxv(kc, kd)) - minv(minv(ka, kb), minv(kc, kd))

* output levels for each input state
* A level is printed as its drop below VCC. The margin is the trim switch's overdrive
* past its own threshold (on) or that threshold less its Vsg (off), the smaller of the
* mp and mn sides. Shifter 4 is the fixed unit, whose outputs go to the other bank.
let off_margin_min = 10
let on_margin_min = 10
let high_drop_min = 10
let high_drop_max = 0
let low_drop_min = 10
let low_drop_max = 0
let current_max = 0
foreach word 0 15
  alterparam code = $word
  alterparam next = $word
  reset
  op
  foreach s 0 1 2 3 4
    if $s eq 4
      set pbank = xloadq
      set nbank = xloadi
      set unit = f
      set name = lsf
      let state = 1
    else
      set pbank = xloadi
      set nbank = xloadq
      set unit = $s
      set name = ls{$s}
      let state = $word/15
    end
    let drop_p = v(vcc) - v(gh$s)
    let drop_n = v(vcc) - v(gl$s)
    let vsg_p_low = minv(v({$pbank}.mp), v({$pbank}.mn)) - v(gh$s)
    let vsg_p_high = maxv(v({$pbank}.mp), v({$pbank}.mn)) - v(gh$s)
    let vsg_n_low = minv(v({$nbank}.mp), v({$nbank}.mn)) - v(gl$s)
    let vsg_n_high = maxv(v({$nbank}.mp), v({$nbank}.mn)) - v(gl$s)
    let vth_p = @n.{$pbank}.xsp{$unit}.nsg13_hv_pmos[vth]
    let vth_n = @n.{$nbank}.xsp{$unit}.nsg13_hv_pmos[vth]
    if state eq 1
      let margin_p = vth_p - vsg_p_high
      let margin_n = vsg_n_low - vth_n
      let high_drop = drop_p
      let low_drop = drop_n
      let off_margin_min = minv(off_margin_min, margin_p)
      let on_margin_min = minv(on_margin_min, margin_n)
    else
      let margin_p = vsg_p_low - vth_p
      let margin_n = vth_n - vsg_n_high
      let high_drop = drop_n
      let low_drop = drop_p
      let on_margin_min = minv(on_margin_min, margin_p)
      let off_margin_min = minv(off_margin_min, margin_n)
    end
    let high_drop_min = minv(high_drop_min, high_drop)
    let high_drop_max = maxv(high_drop_max, high_drop)
    let low_drop_min = minv(low_drop_min, low_drop)
    let low_drop_max = maxv(low_drop_max, low_drop)
    let current = (i(vst$s) + i(vsd$s))*1e6
    let current_max = maxv(current_max, current)
    let index = state
    echo "{$name}_in{$&index}_outp_drop = $&drop_p"
    echo "{$name}_in{$&index}_outn_drop = $&drop_n"
    echo "{$name}_in{$&index}_outp_margin = $&margin_p"
    echo "{$name}_in{$&index}_outn_margin = $&margin_n"
    echo "{$name}_in{$&index}_current_ua = $&current"
  end
  let rail_top = v(vcc) - v(vtop)
  let rail_floor = v(vcc) - v(vfloor)
  let rail_clamp = v(vcc) - v(xbias.vclamp)
  let rail_casp = v(vcasp)
  echo "word{$word}_vtop_drop = $&rail_top"
  echo "word{$word}_vfloor_drop = $&rail_floor"
  echo "word{$word}_vclamp_drop = $&rail_clamp"
  echo "word{$word}_vcasp = $&rail_casp"
end
echo "high_drop_min = $&high_drop_min"
echo "high_drop_max = $&high_drop_max"
echo "low_drop_min = $&low_drop_min"
echo "low_drop_max = $&low_drop_max"
echo "off_margin_min = $&off_margin_min"
echo "on_margin_min = $&on_margin_min"
echo "current_per_bit_max_ua = $&current_max"

* code change, 7 to 8 and back
alterparam code = 7
alterparam next = 8
reset
tran 50p 1220n

* settling to 10 mV on every output and 2 mV on every rail
let settle_output_max = 0
let settle_rail_max = 0
foreach edge 1 2
  if $edge eq 1
    let start = 20n
    let finish = 620n
  else
    let start = 620n
    let finish = 1220n
  end
  let window = (time gt start)*(time lt finish)
  let at = finish - 1n
  foreach node gh0 gl0 gh1 gl1 gh2 gl2 gh3 gl3 gh4 gl4
    meas tran final find v($node) at=$&at
    let late = (abs(v($node) - final) gt 10m)*window*time
    let settle_output_max = maxv(settle_output_max, vecmax(late) - start)
  end
  foreach node vtop vfloor vcasp xbias.vclamp
    meas tran final find v($node) at=$&at
    let late = (abs(v($node) - final) gt 2m)*window*time
    let settle_rail_max = maxv(settle_rail_max, vecmax(late) - start)
  end
end
let settle_output_ns = settle_output_max*1e9
let settle_rail_ns = settle_rail_max*1e9
echo "settle_output_ns = $&settle_output_ns"
echo "settle_rail_ns = $&settle_rail_ns"

* largest voltage across any two terminals, over the whole record
let zero = 0*time
let hv_max = vecmax(spread(v(xbias.vclamp), v(vcasp), v(vcasp), zero))
let lv_max = 0
foreach s 0 1 2 3 4
  if $s eq 4
    set pbank = xloadq
    set nbank = xloadi
    set unit = f
  else
    set pbank = xloadi
    set nbank = xloadq
    set unit = $s
  end
  let hv_max = maxv(hv_max, vecmax(spread(v(xls{$s}.xp), v(xls{$s}.inb), zero, zero)))
  let hv_max = maxv(hv_max, vecmax(spread(v(xls{$s}.xn), v(gt$s), zero, zero)))
  let hv_max = maxv(hv_max, vecmax(spread(v(xls{$s}.xp), v(vcasp), v(gh$s), v(gh$s))))
  let hv_max = maxv(hv_max, vecmax(spread(v(xls{$s}.xn), v(vcasp), v(gl$s), v(gl$s))))
  let hv_max = maxv(hv_max, vecmax(spread(v(gh$s), v(vfloor), v(st$s), v(st$s))))
  let hv_max = maxv(hv_max, vecmax(spread(v(gl$s), v(vfloor), v(st$s), v(st$s))))
  let hv_max = maxv(hv_max, vecmax(spread(v({$pbank}.ap{$unit}), v(gh$s), v({$pbank}.mp), v(vcc))))
  let hv_max = maxv(hv_max, vecmax(spread(v({$pbank}.an{$unit}), v(gh$s), v({$pbank}.mn), v(vcc))))
  let hv_max = maxv(hv_max, vecmax(spread(v({$nbank}.ap{$unit}), v(gl$s), v({$nbank}.mp), v(vcc))))
  let hv_max = maxv(hv_max, vecmax(spread(v({$nbank}.an{$unit}), v(gl$s), v({$nbank}.mn), v(vcc))))
  let lv_max = maxv(lv_max, vecmax(spread(v(xls{$s}.inb), v(gt$s), v(sd$s), zero)))
end
echo "hv_stress_max_v = $&hv_max"
echo "lv_stress_max_v = $&lv_max"
.endc
.end
