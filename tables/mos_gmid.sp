sg13_hv and sg13_lv MOS drain current against gate voltage
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27

vdh dh 0 1.0
vgh gh 0 0
xnh dh gh 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
vdp dp 0 -1.0
vgp gp 0 0
xph dp gp 0 0 sg13_hv_pmos w=10u l=0.45u ng=2
vdl dl 0 0.6
vgl gl 0 0
xnl dl gl 0 0 sg13_lv_nmos w=10u l=0.13u ng=2

.control
set noaskquit
set wr_singlescale
dc vgh 0.2 1.6 0.01
wrdata mos_hv_nmos.dat -i(vdh)
dc vgp -0.2 -1.6 -0.01
wrdata mos_hv_pmos.dat i(vdp)
dc vgl 0.2 1.2 0.01
wrdata mos_lv_nmos.dat -i(vdl)
.endc
.end
