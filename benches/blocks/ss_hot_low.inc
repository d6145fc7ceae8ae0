* ss_hot_low crossing: slow, 3.0 V, 85 C, VDDL 1.08 V
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp 85
.param vdd=3.0 vddl=1.08
