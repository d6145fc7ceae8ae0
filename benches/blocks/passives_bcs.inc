* passives_bcs crossing: resistors and capacitors bcs, MOS and HBT slow, 3.3 V, 27 C
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.temp 27
.param vdd=3.3 vddl=1.2
