Zarquad psrr: conversion gain run and supply ripple run, LO running
.include cells/zq_mixer.spice
.include benches/harness.inc
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(vcc)

.control
set wr_singlescale
set wr_vecnames

* A 2.5 ps step ceiling moves a channel's gain by up to 0.05 dB against 0.5 ps, far inside the
* margin of this figure, where the I/Q balance needs 2 ps.

* gain run: RF at -40 dBm, clean supply
tran 1p 13n 0 2.5p
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
wrdata psrr_gain.dat vi vq vrf
destroy all

* ripple run: RF off, 10 mV peak at 100 MHz on VCC, two ripple periods recorded
alterparam rf_on = 0
alterparam ripple = 10m
reset
tran 1p 30n 0 2.5p
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let vrf = v(vcc)
wrdata psrr_ripple.dat vi vq vrf
.endc
.end
