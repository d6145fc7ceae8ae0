Corners, mismatch and crossings
===============================

Every row of the specification is judged at three corners, and the rows with mismatch at the typical corner over eight fixed seeds. Since the LO core is drawn, every whole-circuit bench runs on its extracted netlist with the other blocks schematic. The runs below that are not part of CI are made by make targets, and each table names the command and the commit it ran on.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process (MOS)
     - Resistors, capacitors, HBTs
     - VCC
     - VDDL
     - Temperature
   * - tt
     - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - -40 C
   * - ff_hot
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 85 C

Mismatch spread before trim
---------------------------

The phase and gain error of the whole chain at codes 8 set the spans that both trim words need. ``make mismatch`` runs the chain over 30 samples (seeds 1 to 30) at tt and at ss_cold through ``benches/mismatch.toml``.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Samples with a figure
     - Phase error sigma (range)
     - Gain error sigma (range)
   * - ``make mismatch JOBS=5``, commit 91a3503, schematic core with estimated wire loads, each transconductor half one Nx=2
     - tt
     - 30 of 30
     - 1.53 deg (-3.96 to +2.04)
     - 0.236 dB (-0.66 to +0.47)
   * - same run
     - ss_cold
     - 30 of 30
     - 1.85 deg (-4.95 to +2.84)
     - 0.271 dB (-0.73 to +0.49)
   * - ``make mismatch JOBS=4``, commit 9e6881f, extracted core, first-cut limiter
     - tt
     - 21 of 30
     - 1.62 deg (-2.61 to +3.37)
     - 0.394 dB (-0.85 to +0.80)
   * - ``make mismatch JOBS=7``, commit f5807cc, extracted core, split limiter stages
     - tt
     - 30 of 30
     - 1.86 deg (-4.04 to +2.72)
     - 0.154 dB (-0.46 to +0.26)
   * - same run
     - ss_cold
     - 30 of 30
     - 1.95 deg (-4.52 to +2.61)
     - 0.175 dB (-0.49 to +0.27)
   * - ``make mismatch JOBS=4``, commit 7e4e792, trim keepers 0.15/0.13 um and series resistors in the PTRIM lines
     - tt
     - 30 of 30
     - 1.84 deg (-3.89 to +4.90)
     - 0.181 dB (-0.37 to +0.34)
   * - same run
     - ss_cold
     - 30 of 30
     - 1.95 deg (-4.22 to +5.21)
     - 0.205 dB (-0.46 to +0.33)
   * - ``make mismatch JOBS=4``, commit 3d95fc0, trim keepers 0.6/0.13 um
     - tt
     - 30 of 30
     - 1.72 deg (-4.31 to +3.55), mean +0.10
     - 0.182 dB (-0.37 to +0.34), mean -0.035
   * - same run
     - ss_cold
     - 30 of 30
     - 1.90 deg (-4.68 to +4.03), mean -0.01
     - 0.207 dB (-0.45 to +0.33), mean -0.044

In the run at commit 9e6881f the record check refused 9 of the 30 samples, because the limiters' self-heating moved their offset for 10 to 20 ns after the LO started (doc/failures.rst), so its figures are no full sigma. With split limiter stages every record settles. The gain spread fell to less than half, because the quads no longer see a drive offset that drifts. The phase spread at the IF did not fall, although one limiter's own delay spread fell from 1.15 to 0.99 degree: the quads are not fully switched, and they turn each degree of drive phase into about two degrees at the IF (next section).

Where the spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The LO core was run alone into its quads (benches/blocks/lo_core_tb.sp, 30 seeds at tt) with mismatch on one device group at a time. The sigma of the I/Q drive phase error was:

.. list-table::
   :header-rows: 1

   * - Device group
     - First cut
     - Nx=1 limiters, common tails
   * - filter resistors, filter capacitors, trim units
     - 0.09, 0.02, 0.02 deg
     - 0.09, 0.02, 0.02 deg
   * - limiter HBTs, stages 1, 2 and 3
     - 0.21, 2.18, 1.32 deg
     - 0.21, 1.02, 0.39 deg
   * - limiter loads, limiter tails
     - 0.29, 0.16 deg
     - 0.19, 0.13 deg
   * - quad HBTs
     - 0.46 deg
     - 0.47 deg
   * - all at once
     - 2.05 deg
     - 0.96 deg (1.00 at ss_cold)

The whole chain spreads further, because the transconductor HBTs carry their own delay at 24 GHz. With one device made 10 % larger at tt (chain deck, all else nominal), a transconductor HBT moved the I/Q phase by 0.51 deg and the gain by 0.09 dB, and a quad HBT moved the phase by 0.20 deg. Four transconductor devices of one area draw each account for about 1 deg of the chain's 1.53 deg, so each transconductor half is now two Nx=1 instances. The 30-sample run was not repeated on the schematic after that change, and this breakdown was not repeated after the limiter stages were split. One split limiter alone, driven as from the filter (30 seeds at tt, schematic), spread 0.99 deg against 1.15 deg for one limiter with common tails.

Trim spans against the spread
-----------------------------

The phase trim must reach the worst corner's offset plus four sigma on both sides, 7.6 deg with the 1.90 deg measured at ss_cold with the present keepers (commit 3d95fc0), and the gain trim 0.87 dB with 0.207 dB. Both now cover it at every corner. The phase trim's span grew with the short keepers (doc/failures.rst), and its largest step, 1.8 deg at tt, stays under the 2.5 deg at which half a step still leaves about 39 dB.

.. list-table::
   :header-rows: 1

   * - Word, run
     - tt
     - ss_cold
     - ff_hot
   * - PTRIM, drive phase at the quad bases, extracted core with the first-cut limiter (clean-clone CI run of commit e12d042)
     - -4.3/+3.8 deg
     - -3.3/+2.9 deg
     - -4.4/+3.8 deg
   * - PTRIM, read at the IF, extracted core with split limiter stages (clean-clone CI run of commit 4e9bd4b)
     - -6.6/+5.7 deg, steps of at most 0.88 deg
     - -5.6/+4.8 deg, steps of at most 0.75 deg
     - -6.3/+5.4 deg, steps of at most 0.83 deg
   * - GTRIM, through the real shifters (same run)
     - -1.05/+1.20 dB, steps of at most 0.153 dB
     - -1.01/+1.17 dB, steps of at most 0.151 dB
     - -1.03/+1.19 dB, steps of at most 0.150 dB
   * - PTRIM, from the model's fit (quad currents at a 3 GHz IF), keepers 0.6/0.13 um (trim bench, ``signoff sim``, commit 3d95fc0)
     - -13.65/+11.83 deg, steps of at most 1.78 deg
     - -12.53/+10.84 deg, steps of at most 1.64 deg
     - -12.38/+10.79 deg, steps of at most 1.60 deg
   * - GTRIM, from the model's IF load run through the real shifters (same run)
     - -1.08/+1.24 dB, steps of at most 0.158 dB
     - -1.08/+1.24 dB, steps of at most 0.158 dB
     - -1.06/+1.21 dB, steps of at most 0.155 dB

The two PTRIM rows measure different things. The quads are not fully switched, so a code that changes the drive amplitude also moves their switching instant, and at the IF each code moves the I/Q phase about 1.9 times as far as at the quad bases. The IF is what image rejection sees, so the trim bench now reads its table there. The same factor doubles the limiters' own delay spread at the IF, which is why the chain's phase spread stays near 1.9 deg sigma. The drawn filter outputs carry about 26 fF of wiring each, and the span on the extracted core is about 60 % of the schematic's (next sections).

PTRIM changes with the LO running
---------------------------------

Trim words are static in use, but a register load with the LO running must not overstress the trim devices. ``make trim-step`` runs the headroom probes (``benches/trim_step.sp``, generated with the headroom deck) while every PTRIM bit steps in 50 ps, 15 to 0 and 0 to 15, at each corner.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt
     - ss_cold
     - ff_hot
   * - largest sg13_lv terminal voltage (1.5 V)
     - 1.30 V
     - 1.21 V
     - 1.40 V
   * - largest sg13_hv terminal voltage (3.3 V)
     - 2.95 V
     - 2.67 V
     - 3.24 V
   * - largest HBT Vce (1.5 V)
     - 1.325 V
     - 1.355 V
     - 1.322 V
   * - largest forward HBT Vbc (0.4 V)
     - 0.219 V
     - 0.233 V
     - 0.233 V

These are from ``make trim-step`` at commit 3d95fc0. Before the keepers were shortened and the PTRIM lines given their series resistors, the same steps put 1.63 V on an sg13_lv device at ff_hot (doc/failures.rst).

Crossings
---------

``make crossings JOBS=6`` was run at commit 0415d10, with the 0.6/0.13 um trim keepers and the trim procedure searching on the model: the block benches (``make blocks``) at each crossing, and ``signoff sim benches/crossings.toml chain trim`` on the extracted core (``build/crossings``). Supply and temperature corners use the process corner of the MOS devices named, and the passives crossings put the resistors and capacitors at the opposite extreme from the transistors. The spans are those of the model's fits in each trim run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settings
     - Gain I/Q
     - Sideband
     - Power
     - Image rejection before/after trim
     - PTRIM span
     - GTRIM span
   * - ss_hot_low
     - ss, wcs passives and HBTs, 3.0 V, 85 C
     - 11.65/11.63 dB
     - 59.2 dB
     - 38.0 mW
     - 54.3/54.3 dB
     - -10.86/+9.48 deg, steps of at most 1.44 deg
     - -1.04/+1.20 dB, steps of at most 0.154 dB
   * - ff_hot_low
     - ff, bcs, 3.0 V, 85 C
     - 12.14/12.14 dB
     - 65.6 dB
     - 40.7 mW
     - 52.9/52.9 dB
     - -10.93/+9.50 deg, steps of at most 1.42 deg
     - -1.02/+1.17 dB, steps of at most 0.149 dB
   * - ff_cold_high
     - ff, bcs, 3.6 V, -40 C
     - 14.32/14.33 dB
     - 62.7 dB
     - 51.0 mW
     - 51.9/51.9 dB
     - -11.69/+9.90 deg, steps of at most 1.66 deg
     - -1.13/+1.29 dB, a step of 0.167 dB
   * - passives_wcs
     - MOS ff, HBT bcs, passives wcs, 3.3 V, 27 C
     - 14.20/14.19 dB
     - 61.5 dB
     - 44.3 mW
     - 56.3/56.3 dB
     - -13.68/+11.77 deg, steps of at most 1.83 deg
     - -1.17/+1.35 dB, a step of 0.172 dB
   * - passives_bcs
     - MOS ss, HBT wcs, passives bcs, 3.3 V, 27 C
     - 11.71/11.71 dB
     - 64.5 dB
     - 44.2 mW
     - 52.9/52.9 dB
     - -11.99/+10.46 deg, steps of at most 1.55 deg
     - -0.96/+1.10 dB, steps of at most 0.140 dB

Every row holds at the crossings and every record was settled, except the power row, which is specified at tt and which signoff sim also applies at the crossings: at ff_cold_high the macro draws 51.0 mW. The trim kept codes 8 at every crossing, where image rejection before trim is already over 50 dB. The PTRIM span covers the 7.6 deg of offset plus four sigma at every crossing. The LO core's block bench (schematic, code 8) reads 0.274 V of quad drive at ss_hot_low, under the plan's 0.3 V, while the chain and trim hold there. Two findings are kept open:

- At ff_cold_high and passives_wcs the largest GTRIM step is 0.167 and 0.172 dB, over the plan's 0.16 dB, and at passives_bcs the gain trim reaches -0.96 dB. That still covers four sigma of the gain spread plus its offset (0.87 dB at ss_cold).
- The first crossings run, at commit f5807cc with 0.15/1 um keepers and the trim on per-code tables, gave the same picture with PTRIM spans of -4.7/+4.2 deg (ss_hot_low) to -6.0/+5.2 deg (passives_bcs) and GTRIM steps of 0.161 dB (ff_cold_high) and 0.172 dB (passives_wcs).

Extracted against schematic
---------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic (no wire loads in the core)
     - Extracted
   * - quad_err_deg, drive I/Q (lo_core)
     - tt
     - 0.012 deg, 0.429/0.430 V
     - 0.102 deg, 0.380/0.382 V
   * - quad_err_deg, drive I/Q (lo_core)
     - ss_cold
     - 0.025 deg, 0.371/0.371 V
     - 0.007 deg, 0.329/0.328 V
   * - conversion gain I/Q, sideband (chain)
     - tt
     - 13.09/13.09 dB, 55.6 dB
     - 13.08/13.07 dB, 58.8 dB
   * - conversion gain I/Q, sideband (chain)
     - ss_cold
     - 13.47/13.46 dB, 62.9 dB
     - 13.47/13.47 dB, 63.6 dB
   * - PTRIM span at the IF (the trim bench's sweep)
     - tt
     - -10.5/+8.9 deg
     - -6.6/+5.7 deg
   * - PTRIM span at the IF (the trim bench's sweep)
     - ss_cold
     - -9.4/+7.8 deg
     - -5.6/+4.8 deg

Every figure comes from ``signoff sim`` runs with and without ``--schematic`` at commits ce4be6c to a1cda3a, which hold the same circuit (the chain and lo_core benches, and the trim bench's PTRIM sweep run alone with the nominal corner's header). The layout costs 11 % of quad drive, which the limiter's own nodes set (cutting 10 fF from each filter output left the drive where it was, and redrawing the limiter raised it from 0.34 to 0.38 V at tt), and about 40 % of the phase trim span, because each filter output carries about 26 fF of wiring that the schematic lacks.

Stability with the LO off
-------------------------

The stability bench turns the LO and RF off and steps VCC by 50 mV in 20 ps at 1 ns. Its ring row reads the peak-to-peak left at the quad bases 5 to 10 ns after the step once an exponential-plus-linear settle is fitted and taken off, and its Q row reads the least damped mode above 1 GHz that a matrix pencil finds in the first 2 ns. When the step moves the bases but the fit finds no mode above 1 GHz, every pole it excited is real and the Q row reads 0.5.

On the redrawn core, where each limiter also has about 1 pF of its own on vbn:

.. list-table::
   :header-rows: 1

   * - Core
     - tt: ring, Q
     - ss_cold: ring, Q
     - ff_hot: ring, Q
   * - extracted
     - 0.00010 mV, 0.66 (12.5 GHz)
     - 0.00005 mV, 0.66 (12.0 GHz)
     - 0.00009 mV, 0.68 (13.8 GHz)
   * - extracted, planted fault (common-load caps left out)
     - 0.00025 mV, 2.35 (6.4 GHz)
     - 0.00024 mV, 2.34 (2.9 GHz)
     - 0.00008 mV, 2.34 (7.7 GHz)

The extracted figures come from the clean-clone CI run of commit 46e7ac2, 23 to 24 s a corner on one core. The planted fault's figures come from its own run in the same CI run. It clears the Q row's bound of 2 by only 0.34 to 0.35 at every corner (on the drawing of commit d0eb753, before the output lanes, it read 2.33 to 2.65). The crossings (``signoff sim benches/crossings.toml stability`` at commit 3ae1054) give 0.00005 to 0.00010 mV and a Q of 0.65 to 0.70 at ss_hot_low, ff_hot_low, ff_cold_high, passives_wcs and passives_bcs.

Before the redraw, with vbn decoupled only in the bias block:

.. list-table::
   :header-rows: 1

   * - Core
     - tt: ring, Q
     - ss_cold: ring, Q
     - ff_hot: ring, Q
   * - extracted
     - 0.00013 mV, 0.76 (17.3 GHz)
     - 0.00011 mV, 0.65 (13.7 GHz)
     - 0.00012 mV, 0.67 (15.7 GHz)
   * - schematic
     - 0.00007 mV, 0.54 (5.0 GHz)
     - 0.00007 mV, 0.52 (3.5 GHz)
     - 0.00004 mV, no mode above 1 GHz
   * - schematic without the three caps
     - 0.00015 mV, 4.41 (4.0 GHz)
     - 0.00074 mV, 4.72 (3.6 GHz)
     - 0.00003 mV, 3.55 (4.5 GHz)

These come from ``signoff sim signoff/zarquad.toml stability`` at commit e29676d, one run taking about a minute on one core, and the runs without the caps from a copy of the tree with xc1t, xc2t and xc3t deleted from the limiter, on the schematic core, because the layout still drew them. At that commit the Q row read infinity where the fit found no mode, which is now the real-pole bound of 0.5. With the caps in, the step response at the quad bases is overdamped, and the modes that the pencil returns above 1 GHz are its way of fitting a smooth response, with a Q under 0.8. Without the caps every corner rings in common mode (each quad base swings by 220 to 250 mV peak-to-peak after the step, the differential drives by less than 0.0001 mV), and the ring has died out before the 5 ns window, which is why the Q row exists beside the ring row. Without the caps the Q was 3.6 to 4.7 on the schematic core before the redraw and is 2.3 to 2.7 on the extracted core since, which carries its own vbn caps.

Extracted with resistance
-------------------------

Sign-off extracts the core with capacitance only, so no bench sees the drop along the supply and ground wiring of the limiters. ``make rc-check`` runs one bench (``benches/rc_check.py`` through ``benches/rc_check.toml``) on the core extracted by signoff with ``parasitics = "rc"``, which runs Magic's extresist on every net, and on the capacitance-only extraction, at tt and ss_cold. The bench is the lo_core bench with the PTRIM word as a parameter. It gives the quad drive and quad_err_deg at PTRIM 8 and the I/Q drive phase at each of the 16 codes, with the lo_core settle check at every code. At PTRIM 8 it also reads the HBT collector currents of every stage and the mean voltage over the record at each tail finger's source and at each stage's load resistor head, against the GND and VCC pins. Those nodes are found in the very netlist that the run simulates, because two extractions of the same layout name the pieces of a net differently.

On the redrawn core (``make rc-check`` on the drawing of commit 7f3beff; the current drawing differs from it only in that the lane before trim column 3 is 0.05 um wider, which moves the bank's later columns, its exits and the output landings by 0.05 um or less, and that each limiter stage's upper emitter bypass cap and common-mode cap sit 0.045 and 0.26 um higher, and it has not been extracted with resistance; both extractions run side by side on two cores each, about 14 minutes):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, RC
     - tt, C only
     - ss_cold, RC
     - ss_cold, C only
   * - VCC drop at the load heads, I and Q stages 1/2/3
     - 4.8/4.7/4.8 mV
     - 0
     - 4.0/4.1/4.1 mV
     - 0
   * - ground rise at the tail sources, I and Q stages 1/2/3
     - 2.1/2.1/2.1 mV
     - 0
     - 1.7/1.8/1.8 mV
     - 0
   * - I and Q limiter current (stages 1/2/3)
     - 3.46 mA (1.17/1.13/1.16)
     - 3.53 mA (1.20/1.15/1.18)
     - 2.93 mA (0.96/0.98/1.00)
     - 2.99 mA (0.98/0.99/1.02)
   * - quad drive I/Q at PTRIM 8
     - 0.351/0.351 V
     - 0.375/0.373 V
     - 0.307/0.303 V
     - 0.325/0.321 V
   * - quad_err_deg at PTRIM 8
     - 0.26 deg
     - 0.24 deg
     - 0.69 deg
     - 0.35 deg
   * - PTRIM span about code 8, largest step
     - -7.61/+6.60 deg, 1.03 deg
     - -9.91/+8.60 deg, 1.32 deg
     - -5.67/+4.92 deg, 0.80 deg
     - -8.37/+7.27 deg, 1.13 deg

The supply now holds. Every stage's load sits 4.0 to 4.8 mV under the VCC pin and every tail 1.7 to 2.1 mV over the GND pin, the I and Q limiters read the same to the last digit, and each draws within 2.5 % of its current without resistance. The layout script's own estimate of the drops (2.1 to 2.2 mV on both rails) leaves out the resistor heads' contacts and the thin metal inside each stage, which the extraction includes.

The phase trim holds only in part. With resistance the span is 77 % of its capacitance-only value at tt and 68 % at ss_cold, and the largest step 78 % and 71 %, against the 5 % that this run was to show. quad_err_deg at PTRIM 8 agrees within 0.02 deg at tt but not at ss_cold (0.69 against 0.35 deg, a 0.2 deg target). The drive phase is read at the quad bases, and the trim bench reads about 1.9 times that at the IF, so the ss_cold span with resistance comes to roughly -10.8/+9.3 deg at the IF against the 7.6 deg of offset plus four sigma that it must cover. This stays an open item in signoff/pending.

The first extraction of the redrawn core (``make rc-check`` at commit 3ae1054) had the filter outputs on 0.3 um Metal2 buses of 72 um between ground lines. There the span with resistance was -1.28/+1.24 deg at tt against -10.11/+8.86 deg, and +1.37/-1.02 deg at ss_cold, where the two ends of the word even swapped sides, and quad_err_deg at PTRIM 8 was 2.33 deg against 0.03 deg. To find the cause, the tt netlist with resistance was run at codes 0 and 15 with the extracted resistors of one group of nets set to 1 mohm at a time (ngspice on copies of the bench's deck). Shorting the four filter outputs (fip, fin, fqp, fqn) brought the span back to 80.5 to 98.4 deg against 79.9 to 98.9 deg with every resistor shorted, while the middle nodes, the inputs and vlo changed nothing and the trim units' own nodes little (85.7 to 89.4 deg). The output nets' pieces were joined by segments of 7 to 42 ohm against a stage 2 resistor of about 133 ohm a phase. The outputs were then moved onto thick-metal lanes, first all on TopMetal1 (commit d9ade50: -7.3/+6.2 deg at tt with resistance, but 1.5 deg of quadrature error with capacitance only and 0.298 V of quad drive at ss_cold), then alternately on TopMetal1 and TopMetal2 so that no two overlap, which is the table above. What remains is most likely the limiter side of each output (a single TopVia1 at the strip's exit and 0.5 um Metal3 to the limiter) and the trim units' own nodes. The earlier drawing shows the same loss of span with resistance (table below), so it was there before the redraw and only a capacitance-only extraction hid it.

Before the redraw (``make rc-check`` at commit 8cbfc78, on the drawing of commit 846ce48):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, RC
     - tt, C only
     - ss_cold, RC
     - ss_cold, C only
   * - VCC drop at the load heads, I stages 1/2/3
     - 108/103/87 mV
     - 0
     - 91/89/75 mV
     - 0
   * - ground rise at the tail sources, I stages 1/2/3
     - 55/53/53 mV
     - 0
     - 47/46/46 mV
     - 0
   * - VCC drop at the load heads, Q stages 1/2/3
     - 98/112/117 mV
     - 0
     - 83/97/101 mV
     - 0
   * - ground rise at the tail sources, Q stages 1/2/3
     - 88/89/89 mV
     - 0
     - 76/76/77 mV
     - 0
   * - I limiter current (stages 1/2/3)
     - 2.13 mA (0.67/0.73/0.73)
     - 3.53 mA (1.20/1.15/1.18)
     - 1.83 mA (0.55/0.64/0.64)
     - 2.99 mA (0.98/0.99/1.02)
   * - Q limiter current (stages 1/2/3)
     - 1.43 mA (0.44/0.50/0.48)
     - 3.53 mA (1.20/1.15/1.18)
     - 1.23 mA (0.36/0.44/0.42)
     - 2.99 mA (0.98/0.99/1.02)
   * - quad drive I/Q at PTRIM 8
     - 0.140/0.061 V
     - 0.375/0.377 V
     - 0.137/0.062 V
     - 0.325/0.324 V
   * - quad_err_deg at PTRIM 8
     - 4.14 deg
     - 0.10 deg
     - 2.80 deg
     - 0.01 deg
   * - PTRIM span about code 8, largest step
     - -2.96/+2.64 deg, 0.43 deg
     - -10.85/+9.43 deg, 1.42 deg
     - -0.35/+0.39 deg, 0.11 deg
     - -9.33/+8.08 deg, 1.24 deg

The figures come from ``make rc-check`` at commit 8cbfc78 (1114 s for the four runs on two cores), and an earlier run of the same bench gave the same figures within 0.01 deg. The drop is taken at the larger half tail, and each tail's five fingers agree within 0.4 mV. With resistance the tail sources sit 41 to 89 mV above the GND pin, while vbn comes from ``zq_bias``, whose reference sits on the pin, so each tail loses that much gate drive. The limiters then draw 60 % (I) and 40 % (Q) of the current they draw without resistance, and the drops are smaller than the wiring would give at the nominal currents for that reason. Scaled to 1.2 mA a stage with each stage's own current, the VCC drop comes to 142 to 193 mV in the I limiter and 264 to 291 mV in the Q limiter. The starved limiters leave 0.06 to 0.14 V of quad drive against the plan's 0.3 V, and most of the phase trim span is lost. quad_err_deg stays under its 5 deg limit at both corners. At tt it read between 4.14 and 4.23 deg over four extractions of the same layout (this bench and the lo_core bench). Two extractions that were compared hold the same resistor values under other piece names.
