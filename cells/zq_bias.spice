* bias reference and VCC-referenced levels
.subckt zq_bias vcc gnd ibias vbn vrf vlo vtop vfloor vcasp

* reference mirror
* 750 ohm lifts the pin to about 0.9 V at 100 uA
xrin ibias vbn gnd rppd w=2u l=5.4u
* 5 uA/um, the tail density, Vgs 0.82 V at 100 uA (sweep1)
xmref vbn vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4
xcbn vbn gnd cap_cmim w=20u l=20u

* vrf and vlo string, 240 uA
xr1 vcc vrf gnd rppd w=2u l=45.2u
* vlo sits 0.12 V under vrf, which keeps the limiters' Vce under 1.3 V at ss_cold
xr2 vrf vlo gnd rppd w=2u l=3.6u
* 200 uA at 5 uA/um, 234 uA at its 1.7 V drain
xmrf vlo vbn gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8
xcrf vcc vrf cap_cmim w=30u l=30u
xclo vcc vlo cap_cmim w=30u l=30u

* level shifter rails, 42 uA
* vtop also carries the shifters' 12 to 22 uA and sits 0.5 V under VCC, so an idle
* pull-down drain stays under 3.3 V at ff_hot.
xra vcc vtop gnd rppd w=0.5u l=14.9u
xrb1 vtop vfloor gnd rppd w=0.5u l=55.8u
xrb2 vfloor vclamp gnd rppd w=0.5u l=11.6u
* 40 uA at 5 uA/um
xmls vclamp vbn gnd gnd sg13_hv_nmos w=8u l=0.5u ng=2

* clamp gate, a copy of one shifter clamp at 2 uA hung from vclamp
* A clamped shifter output then lands on vclamp, about VCC - 2.1 V, whatever the PMOS
* threshold. At 3.0 V and a slow corner vcasp reaches GND first and the output stops
* one Vsg above it, still VCC - 2.1 V or lower. The clamp gate gets its own small sink
* because a sink under the whole string would need more headroom than that leaves.
xmcd vclamp vcasp vcasp vclamp sg13_hv_pmos w=2u l=0.45u
xmcs vcasp vbn gnd gnd sg13_hv_nmos w=0.4u l=0.5u

* decoupling
xctop vcc vtop cap_cmim w=60u l=60u
xccp vcc vcasp cap_cmim w=35u l=35u
xcfl vcc vfloor cap_cmim w=20u l=20u

* wire load estimates
xwbn vbn gnd cparasitic c=60f
xwrf vrf gnd cparasitic c=20f
xwlo vlo gnd cparasitic c=20f
xwtop vtop gnd cparasitic c=20f
.ends zq_bias
