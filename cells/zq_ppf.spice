* Two-stage RC polyphase filter
.subckt zq_ppf ip qp in qn oip oqp oin oqn gnd

* stage 1, pole near 20 GHz
xr1a ip m0 gnd rppd w=4u l=2.04u
xr1b qp m1 gnd rppd w=4u l=2.04u
xr1c in m2 gnd rppd w=4u l=2.04u
xr1d qn m3 gnd rppd w=4u l=2.04u
xc1a qn m0 cap_cmim w=5.95u l=5.95u
xc1b ip m1 cap_cmim w=5.95u l=5.95u
xc1c qp m2 cap_cmim w=5.95u l=5.95u
xc1d in m3 cap_cmim w=5.95u l=5.95u

* stage 2, pole near 28.8 GHz
xr2a m0 oip gnd rppd w=4u l=2.04u
xr2b m1 oqp gnd rppd w=4u l=2.04u
xr2c m2 oin gnd rppd w=4u l=2.04u
xr2d m3 oqn gnd rppd w=4u l=2.04u
xc2a m3 oip cap_cmim w=4.96u l=4.96u
xc2b m0 oqp cap_cmim w=4.96u l=4.96u
xc2c m1 oin cap_cmim w=4.96u l=4.96u
xc2d m2 oqn cap_cmim w=4.96u l=4.96u
.ends zq_ppf
