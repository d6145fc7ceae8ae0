* Gilbert switching quad
.subckt zq_quad ep en lop lon outp outn gnd

* Self-heating is off in every npn13G2: the kit's thermal network gives NaN at the first
* operating-point iteration, and the op then fails at some corners and mismatch samples.
* Nx=1 at 0.8 mA: Vbe 0.87 V, fT 290 GHz (tables), half the LO load of Nx=2
xq1 outp lop ep gnd npn13G2 Nx=1 selft=0
xq2 outn lon ep gnd npn13G2 Nx=1 selft=0
xq3 outn lop en gnd npn13G2 Nx=1 selft=0
xq4 outp lon en gnd npn13G2 Nx=1 selft=0

* wire estimates
xwep ep gnd cparasitic c=5f
xwen en gnd cparasitic c=5f
xwlp lop gnd cparasitic c=4f
xwln lon gnd cparasitic c=4f
xwop outp gnd cparasitic c=4f
xwon outn gnd cparasitic c=4f
.ends zq_quad
