* Emitter-degenerated RF transconductor
.subckt zq_gm bp bn cp cn vbn gnd

* Self-heating is off in every npn13G2: the kit's thermal network gives NaN at the first
* operating-point iteration, and the op then fails at some corners and mismatch samples.
* pair, 0.8 mA each
* Two Nx=1 a side, as large as one Nx=2 (1/gm 53 ohm, fT 220 GHz from the tables, rE 14 ohm).
* One instance draws 10 % area sigma whatever its Nx, and 10 % on one Nx=2 device moved the
* I/Q phase by 0.5 degree through its own delay at 24 GHz, so each half draws apart.
xq1a cp bp e1 gnd npn13G2 Nx=1 selft=0
xq1b cp bp e1 gnd npn13G2 Nx=1 selft=0
xq2a cn bn e2 gnd npn13G2 Nx=1 selft=0
xq2b cn bn e2 gnd npn13G2 Nx=1 selft=0

* RE = 30 ohm on each side, five 150 ohm units in parallel
* The unit is the one the 750 ohm IF load strings five of, so the gain ratio tracks the rppd corners.
xre1a e1 tail gnd rppd w=2u l=0.89u
xre1b e1 tail gnd rppd w=2u l=0.89u
xre1c e1 tail gnd rppd w=2u l=0.89u
xre1d e1 tail gnd rppd w=2u l=0.89u
xre1e e1 tail gnd rppd w=2u l=0.89u
xre2a e2 tail gnd rppd w=2u l=0.89u
xre2b e2 tail gnd rppd w=2u l=0.89u
xre2c e2 tail gnd rppd w=2u l=0.89u
xre2d e2 tail gnd rppd w=2u l=0.89u
xre2e e2 tail gnd rppd w=2u l=0.89u

* tail, 1.6 mA from vbn
* Sized at 5 uA/um less 3.5 %, because it sits at 0.98 V against the reference's 0.82 V
* and channel-length modulation would lift it by that much.
xmt tail vbn gnd gnd sg13_hv_nmos w=310u l=0.5u ng=62

* wire estimates
xwe1 e1 gnd cparasitic c=3f
xwe2 e2 gnd cparasitic c=3f
xwt tail gnd cparasitic c=8f
.ends zq_gm
