npn13G2 fT, gm and collector current against Vbe
.lib cornerHBT.lib hbt_typ
.param nx=1 vbe=0.85
.temp 27

vc c 0 1.0
vb b 0 dc {vbe} ac 1
xq c b 0 0 npn13G2 Nx={nx}

.control
set noaskquit
shell rm -f npn_ft.dat
foreach nx 1 2
  echo "# npn13G2 Nx=$nx, Vce=1.0 V, 27 C" >> npn_ft.dat
  let vv = 0.80
  while vv < 0.985
    alterparam nx = $nx
    alterparam vbe = $&vv
    reset
    op
    let icma = -i(vc)*1e3
    ac lin 1 1e8 1e8
    let gm = mag(i(vc))*1e3
    ac lin 1 5e9 5e9
    let ft = mag(i(vc)/i(vb))*5
    echo "$nx $&vv $&op1.icma $&ac1.gm $&ft" >> npn_ft.dat
    destroy all
    let vv = vv + 0.01
  end
end
.endc
.end
