* VDDL to VCC level shifter for one gain trim bit
.subckt zq_ls vddl gnd vtop vfloor vcasp in outp outn

* input inverter
xmip inb in vddl vddl sg13_lv_pmos w=2u l=0.13u
xmin inb in gnd gnd sg13_lv_nmos w=1u l=0.13u

* pull-downs
xmnp dp in gnd gnd sg13_lv_nmos w=4u l=0.13u
xmnn dn inb gnd gnd sg13_lv_nmos w=4u l=0.13u
* cascodes hold the thin-oxide drains near VDDL - Vt
xmcp xp vddl dp gnd sg13_hv_nmos w=8u l=0.45u
xmcn xn vddl dn gnd sg13_hv_nmos w=8u l=0.45u

* clamps stop the outputs near vcasp + Vt, about VCC - 2 V
xmkp outn vcasp xp outn sg13_hv_pmos w=8u l=0.45u
xmkn outp vcasp xn outp sg13_hv_pmos w=8u l=0.45u

* floors hold a low output above vfloor - Vt, about VCC - 2.3 V
* Without them the low output is held only by leakage and drifts toward GND, which would put
* the full supply across the trim switch gates.
xmfp vtop vfloor outp gnd sg13_hv_nmos w=1u l=0.45u
xmfn vtop vfloor outn gnd sg13_hv_nmos w=1u l=0.45u

* latch, kept weak so the pull-downs win
xmlp outp outn vtop vtop sg13_hv_pmos w=3u l=0.45u
xmln outn outp vtop vtop sg13_hv_pmos w=3u l=0.45u

* wire load estimates
xwp outp gnd cparasitic c=10f
xwn outn gnd cparasitic c=10f
.ends zq_ls
