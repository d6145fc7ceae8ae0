Zarquad chain: conversion gain, sideband and power at mid trim codes
.include cells/zq_mixer.spice
.include benches/harness.inc
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(vcc) v(vddl) i(vvcc) i(vvddl)

.control
tran 1p 13n 0 2p
let supply = -(i(vvcc)*v(vcc) + i(vvddl)*v(vddl))*1e3
meas tran pavg avg supply from=8n to=13n
let power_mw = pavg
echo "power_mw = $&power_mw"

let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
set wr_singlescale
set wr_vecnames
wrdata chain.dat vi vq vrf
.endc
.end
