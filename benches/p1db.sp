Zarquad p1db: conversion gain against available RF power
.include cells/zq_mixer.spice
.include benches/harness.inc
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)

.control
set wr_singlescale
set wr_vecnames
* A 2.5 ps step ceiling moves a channel's gain by up to 0.05 dB against 0.5 ps at -40 dBm. The
* figure is a ratio of one channel's own gains, so an error common to every power drops out.
foreach power -40 -12 -9 -6
  alterparam prf_dbm = $power
  reset
  tran 1p 13n 0 2.5p
  let vi = v(ifip) - v(ifin)
  let vq = v(ifqp) - v(ifqn)
  let vrf = v(rfp) - v(rfn)
  wrdata p1db_$power vi vq vrf
  destroy all
end
.endc
.end
