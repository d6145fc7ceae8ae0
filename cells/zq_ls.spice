* VDDL to VCC level shifter for one gain trim bit
.subckt zq_ls vddl gnd vtop vfloor vcasp in outp outn

* input inverter, small as it drives one pull-down gate
xmip inb in vddl vddl sg13_lv_pmos w=1u l=0.13u
xmin inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* pull-downs, outp falls with in low and outn with in high
* Each sinks ten times the load current at ss_cold with VDDL at 1.08 V. An idle
* drain sits at vtop, 3.1 V from its gate and bulk at ff_hot.
xmdp xp inb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmdn xn in gnd gnd sg13_hv_nmos w=1u l=0.45u

* clamps, a pulled output stops one Vsg above vcasp
* zq_bias sets vcasp with a copy of this device, so the low output lands near VCC - 2.1 V.
* Each clamp has its own well tied to its output to keep the body effect out of the level.
* 2 um keeps them near threshold at the load current, as in the copy.
xmkp xp vcasp outp outp sg13_hv_pmos w=2u l=0.45u
xmkn xn vcasp outn outn sg13_hv_pmos w=2u l=0.45u

* loads, 2.4 to 4.5 uA from vtop at Vsg = vtop - vfloor (1.3 V)
* The long, narrow channel sets that current and keeps the output node small.
* An output whose pull-down is off returns to vtop and then draws nothing.
xmlp outp vfloor vtop vtop sg13_hv_pmos w=0.3u l=1u
xmln outn vfloor vtop vtop sg13_hv_pmos w=0.3u l=1u

* wire load estimates
xwp outp gnd cparasitic c=10f
xwn outn gnd cparasitic c=10f
.ends zq_ls
