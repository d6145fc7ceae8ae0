Zarquad stability: quad bases after a 50 mV step on VCC, LO and RF off
.include cells/zq_mixer.spice
.include benches/harness.inc
.save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(vcc)
.csparam vdd={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LO and RF off, their 100 ohm sources still on the pins
alterparam plo_dbm = -300
alterparam rf_on = 0
reset

* A failed operating point would quietly turn into a transient one, so we ask for it on its own
* first, where a failure stops the run.
op
print v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)

* supply step at 1 ns, 20 ps edge
let vcc_low = vdd
let vcc_high = vdd + 50m
alter @vvcc[pulse] = [ $&vcc_low $&vcc_high 1n 20p 20p 1 2 ]

* 2 ps ceiling, about 60 points a period at 8.5 GHz
tran 1p 11n 0 2p
let loip = v(xdut.loip)
let loin = v(xdut.loin)
let loqp = v(xdut.loqp)
let loqn = v(xdut.loqn)
let supply = v(vcc)
wrdata stability.dat loip loin loqp loqn supply
.endc
.end
