* passives_wcs crossing: resistors and capacitors wcs, MOS and HBT fast, 3.3 V, 27 C
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp 27
.param vdd=3.3 vddl=1.2
