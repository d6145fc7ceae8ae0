Zarquad trim register into the macro: two frames through d_cosim, trim gate levels with the LO off
.include cells/zq_mixer.spice

* codes of the first frame, the second frame sends their complements
.param ptrim_a=3 gtrim_a=13
.csparam ptrim_a={ptrim_a}
.csparam gtrim_a={gtrim_a}
.param frame_a={16*ptrim_a + gtrim_a} frame_b={255 - frame_a}
.func frame_bit(frame, k) {vddl*(floor(frame/pow(2, 7 - k)) - 2*floor(frame/pow(2, 8 - k)))}

* supplies
vvcc vcc 0 dc {vdd}
vvddl vddl 0 dc {vddl}

* LO and RF off, 100 ohm differential
vlop lo_sp 0 dc 0
vlon lo_sn 0 dc 0
rlop lo_sp lop 50
rlon lo_sn lon 50
vrfp rf_sp 0 dc 0
vrfn rf_sn 0 dc 0
rrfp rf_sp rfp 50
rrfn rf_sn rfn 50

* bias reference, a current source with 1 Mohm behind it
iibias vcc ibias dc 100u
ribias vcc ibias 1meg

* serial lines from the controller, 1 ns edges
* SCLK at 10 MHz, rising at 200 to 900 ns and 1200 to 1900 ns. SDI moves 10 ns after SCLK falls,
* SLE is high for 100 ns from 100 ns after each last rising edge, and RSTN is released at 100 ns.
vsclk_a sclk_a 0 pulse(0 {vddl} 199.5n 1n 1n 49n 100n 8)
vsclk_b sclk_drive sclk_a pulse(0 {vddl} 1199.5n 1n 1n 49n 100n 8)
vsle sle_drive 0 pulse(0 {vddl} 999.5n 1n 1n 99n 1000n 2)
vrstn rstn_drive 0 pwl(0 0 99.5n 0 100.5n {vddl})
vsdi sdi_drive 0 pwl(0 0
+ 160n 0 161n {frame_bit(frame_a, 0)} 260n {frame_bit(frame_a, 0)} 261n {frame_bit(frame_a, 1)}
+ 360n {frame_bit(frame_a, 1)} 361n {frame_bit(frame_a, 2)} 460n {frame_bit(frame_a, 2)} 461n {frame_bit(frame_a, 3)}
+ 560n {frame_bit(frame_a, 3)} 561n {frame_bit(frame_a, 4)} 660n {frame_bit(frame_a, 4)} 661n {frame_bit(frame_a, 5)}
+ 760n {frame_bit(frame_a, 5)} 761n {frame_bit(frame_a, 6)} 860n {frame_bit(frame_a, 6)} 861n {frame_bit(frame_a, 7)}
+ 1160n {frame_bit(frame_a, 7)} 1161n {frame_bit(frame_b, 0)} 1260n {frame_bit(frame_b, 0)} 1261n {frame_bit(frame_b, 1)}
+ 1360n {frame_bit(frame_b, 1)} 1361n {frame_bit(frame_b, 2)} 1460n {frame_bit(frame_b, 2)} 1461n {frame_bit(frame_b, 3)}
+ 1560n {frame_bit(frame_b, 3)} 1561n {frame_bit(frame_b, 4)} 1660n {frame_bit(frame_b, 4)} 1661n {frame_bit(frame_b, 5)}
+ 1760n {frame_bit(frame_b, 5)} 1761n {frame_bit(frame_b, 6)} 1860n {frame_bit(frame_b, 6)} 1861n {frame_bit(frame_b, 7)})
rsclk sclk_drive sclk 50
rsdi sdi_drive sdi 50
rsle sle_drive sle 50
rrstn rstn_drive rstn 50
csclk sclk 0 1p
csdi sdi 0 1p
csle sle 0 1p
crstn rstn 0 1p

* trim register, compiled from rtl/zq_trim_reg.sv by the control section below
* One threshold at VDDL/2. Between two thresholds the bridge would pass x, and Icarus takes
* 0 to x and then x to 1 as two rising SCLK edges.
ain [sclk sdi sle rstn] [sclk_d sdi_d sle_d rstn_d] to_logic
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2}
areg [sclk_d sdi_d sle_d rstn_d] [sdo_d p3_d p2_d p1_d p0_d g3_d g2_d g1_d g0_d] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["zq_trim_reg_cosim.vvp"]
aout [sdo_d p3_d p2_d p1_d p0_d g3_d g2_d g1_d g0_d] [sdo_q p3_q p2_q p1_q p0_q g3_q g2_q g1_q g0_q] to_pins
.model to_pins dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=300p t_fall=300p

* output drivers, 500 ohm each
rsdo sdo_q sdo 500
rp0 p0_q ptrim0 500
rp1 p1_q ptrim1 500
rp2 p2_q ptrim2 500
rp3 p3_q ptrim3 500
rg0 g0_q gtrim0 500
rg1 g1_q gtrim1 500
rg2 g2_q gtrim2 500
rg3 g3_q gtrim3 500
csdo sdo 0 2p

* IF loads, 1 pF || 10 kohm a pin
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p
rifip ifip 0 10k
rifin ifin 0 10k
rifqp ifqp 0 10k
rifqn ifqn 0 10k

xdut vcc vddl 0 lop lon rfp rfn ibias ifip ifin ifqp ifqn
+ ptrim0 ptrim1 ptrim2 ptrim3 gtrim0 gtrim1 gtrim2 gtrim3 zq_mixer

.save v(vcc) v(vddl) v(sclk) v(sdi) v(sle) v(rstn) v(sdo)
.save v(ptrim0) v(ptrim1) v(ptrim2) v(ptrim3) v(gtrim0) v(gtrim1) v(gtrim2) v(gtrim3)
.save v(xdut.xlo.pgate0) v(xdut.xlo.pgate1) v(xdut.xlo.pgate2) v(xdut.xlo.pgate3)
.save v(xdut.xlo.pbar0) v(xdut.xlo.pbar1) v(xdut.xlo.pbar2) v(xdut.xlo.pbar3)
.save v(xdut.gh0) v(xdut.gh1) v(xdut.gh2) v(xdut.gh3) v(xdut.gl0) v(xdut.gl1) v(xdut.gl2) v(xdut.gl3)
.save v(xdut.vtop) v(xdut.xbias.vclamp)

.control
set num_threads=1
define maxv(ka, kb) (ka + kb + abs(ka - kb))/2

* Compile the register in the run's folder, so each run simulates the RTL as it stands. Without
* the compiled file d_cosim reports "Unable to open input file", an error that voids the run.
shell iverilog -g2012 -o zq_trim_reg_cosim.vvp $ROOT/benches/trimreg/zq_trim_reg_cosim.sv $ROOT/rtl/zq_trim_reg.sv

* the LO is off, so a 2 ns step ceiling serves
tran 1n 3u 0 2n

* trim gate levels after the reset and after each frame
* The first two instants are the last before an SLE pulse, so they also show that shifting leaves
* the latched words alone. A PTRIM gate must lie within 0.1 V of VDDL or GND. A shifter output
* must lie within 0.2 V of vtop when its switch is off and of the bias clamp level
* (xbias.vclamp, about VCC - 2.1 V) when it is on.
let wrong_levels = 0
let ptrim_error_max_v = 0
let shifter_error_max_v = 0
foreach check 1 2 3
  if $check eq 1
    set name = reset
    let ptrim = 8
    let gtrim = 8
    let at = 990e-9
  end
  if $check eq 2
    set name = frame_a
    let ptrim = ptrim_a
    let gtrim = gtrim_a
    let at = 1990e-9
  end
  if $check eq 3
    set name = frame_b
    let ptrim = 15 - ptrim_a
    let gtrim = 15 - gtrim_a
    let at = 2990e-9
  end
  meas tran rail find v(vddl) at=$&at
  meas tran off_level find v(xdut.vtop) at=$&at
  meas tran on_level find v(xdut.xbias.vclamp) at=$&at
  foreach k 0 1 2 3
    let bit = floor(ptrim/2^$k) % 2
    meas tran gate find v(xdut.xlo.pgate$k) at=$&at
    meas tran gate_bar find v(xdut.xlo.pbar$k) at=$&at
    let error = abs(gate - bit*rail)
    let error_bar = abs(gate_bar - (1 - bit)*rail)
    let wrong_levels = wrong_levels + (error gt 0.1) + (error_bar gt 0.1)
    let ptrim_error_max_v = maxv(ptrim_error_max_v, maxv(error, error_bar))
    echo "$name PTRIM bit $k is $&bit: pgate$k at $&gate V, pbar$k at $&gate_bar V"

    let bit = floor(gtrim/2^$k) % 2
    meas tran high_side find v(xdut.gh$k) at=$&at
    meas tran low_side find v(xdut.gl$k) at=$&at
    let error = abs(high_side - bit*off_level - (1 - bit)*on_level)
    let error_bar = abs(low_side - bit*on_level - (1 - bit)*off_level)
    let wrong_levels = wrong_levels + (error gt 0.2) + (error_bar gt 0.2)
    let shifter_error_max_v = maxv(shifter_error_max_v, maxv(error, error_bar))
    echo "$name GTRIM bit $k is $&bit: gh$k at $&high_side V, gl$k at $&low_side V"
  end
  echo "$name levels: vtop at $&off_level V, clamp at $&on_level V"
end
echo "ptrim_error_max_v = $&ptrim_error_max_v"
echo "shifter_error_max_v = $&shifter_error_max_v"
echo "wrong_levels = $&wrong_levels"

set wr_singlescale
set wr_vecnames
wrdata trimreg_mixed.dat v(sclk) v(sdi) v(sle) v(rstn) v(sdo) v(ptrim0) v(ptrim1) v(ptrim2) v(ptrim3)
+ v(gtrim0) v(gtrim1) v(gtrim2) v(gtrim3) v(xdut.xlo.pgate0) v(xdut.xlo.pgate1) v(xdut.xlo.pgate2)
+ v(xdut.xlo.pgate3) v(xdut.xlo.pbar0) v(xdut.xlo.pbar1) v(xdut.xlo.pbar2) v(xdut.xlo.pbar3)
+ v(xdut.gh0) v(xdut.gh1) v(xdut.gh2) v(xdut.gh3) v(xdut.gl0) v(xdut.gl1) v(xdut.gl2) v(xdut.gl3)
+ v(xdut.vtop) v(xdut.xbias.vclamp) v(vcc) v(vddl)
.endc
.end
