* RF input coupling and 100 ohm differential termination
.subckt zq_rfin rfp rfn vrf bp bn gnd

* coupling, 6.5 ohm at 24 GHz against the 50 ohm termination
xcp rfp bp cap_cmim w=26u l=26u
xcn rfn bn cap_cmim w=26u l=26u

* termination to the RF bias level, 50 ohm each side
xrp bp vrf gnd rppd w=4u l=0.5u
xrn bn vrf gnd rppd w=4u l=0.5u

* wire estimates
xwrp rfp gnd cparasitic c=15f
xwrn rfn gnd cparasitic c=15f
xwbp bp gnd cparasitic c=10f
xwbn bn gnd cparasitic c=10f
.ends zq_rfin
