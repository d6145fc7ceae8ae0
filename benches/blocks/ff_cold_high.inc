* ff_cold_high crossing: fast, 3.6 V, -40 C, VDDL 1.32 V
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp -40
.param vdd=3.6 vddl=1.32
