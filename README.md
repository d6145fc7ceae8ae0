# Zarquad

Zarquad is a 24 GHz quadrature down-conversion mixer hard macro for IHP SG13G2, with its production trim procedure. It sits in the receive path of a low-power FMCW secondary-radar transceiver that ranges between wireless sensor nodes. A two-stage RC polyphase filter makes the I and Q LO drives from one differential LO, HBT limiters square them up, and npn13G2 Gilbert quads mix the RF down to a 200 MHz IF. A 4-bit capacitor bank on the filter trims the I/Q phase, and a 4-bit conductance bank in the Q-channel IF load trims the gain, so that image rejection after trim holds at 30 dB or more at every corner.

```
LOP/LON ─ zq_lo_core ───────────────────────────────── LO I ─┐      LO Q ─┐
           (AC coupling, zq_ppf, 2 × zq_ptrim, 2 × zq_lobuf)  │            │
             PTRIM[3:0] ┘                                     │            │
RFP/RFN ─ zq_rfin ─┬─ zq_gm ──────────────────────────── zq_quad I ─ zq_ifload I ─ zq_sf ─ IFIP/IFIN
                   └─ zq_gm ──────────────────────────── zq_quad Q ─ zq_ifload Q ─ zq_sf ─ IFQP/IFQN
                                                      GTRIM[3:0] ─ 5 × zq_ls ┘
IBIAS ─ zq_bias ─ tail currents and VCC-referenced bias levels to every block
```

## Results

The figures below come from the clean-clone run of `.ci/run` on commit 46e7ac2 (2026-12-24, an empty HOME and a PATH of /usr/local/bin, /usr/bin and /bin, nothing else run on the machine), with every whole-circuit bench on the extracted LO core as drawn now, with its TopMetal2 supply bands and its Metal5 spaces beside wide plates, and the other blocks schematic. Sign-off words these as "on the schematic", because some blocks are. It ended in SIGNOFF OPEN for the models configuration and SIGNOFF PASS for the core (DRC, LVS, extraction, its row and the layout fault), exit 0, in 1003 s. Every record behind a figure was settled by the record check, except two psrr ripple records, which were refused and are listed in `signoff/pending`. All five planted faults were caught. The trim bench's records of that run (the records at the chosen codes, at three corners and in eight samples) were also read in one-IF-period windows sliding by 1 ns from 3 to 13 ns: the image rejection moved by 0.08 dB in the worst sample (40.27 to 40.35 dB in sample 4), by 0.10 to 0.51 dB in the samples between 42 and 50 dB and by up to 1.8 dB above 55 dB, with no trend, and the phase error by 0.02 deg at most. The stability bench's records were read in windows in the clean-clone run of commit fce5d68 only, on the drawing before the Metal5 spaces were widened: the quad bases held still before the step and settled smoothly after it (their spread within each ns falling from 1.3 mV to 0.4 mV between 2 and 11 ns at tt). Commits after 46e7ac2 changed documents and `signoff/pending`, named the trim cap's centre in the layout script once for both output landings, which draws the same GDS (a KLayout XOR of every layer is empty), and moved the hunks of the two planted faults that patch it to the script's present line numbers.

| Row | Limit | Worst figure (corner) | tt | Source | Status |
|---|---|---|---|---|---|
| conv_gain_i, conv_gain_q | at least 8 dB | 12.65 / 12.64 dB (ff_hot) | 13.07 / 13.07 dB | extracted core | met |
| function_tt, function (sideband of I + jQ) | at least 20 dB | 51.4 dB (tt) | 51.4 dB | extracted core | met |
| power | at most 50 mW at tt | 44.3 mW (tt) | 44.3 mW | extracted core | met |
| irr_trimmed | at least 30 dB | 62.9 dB (tt) | 62.9 dB | extracted core | met |
| irr_trimmed_mismatch, 8 samples at tt | at least 30 dB | 40.3 dB (sample 4), 40.3 to 58.3 dB | | extracted core | met |
| phase_error | at most 3 deg | 0.31 deg (tt); 0.70 deg at most in the samples | 0.31 deg | extracted core | met |
| p1db | at least -18 dBm | -11.7 dBm (ss_cold) | -11.1 dBm | extracted core | met |
| psrr, 8 samples at tt | at least 40 dB | 57.3 dB (sample 2) in six samples; samples 1 and 5 refused | | extracted core | open |
| vce_max, vbc_max (RF -18 dBm, each trim word at 0, 8 and 15) | at most 1.5 V, 0.4 V | 1.354 V / 0.294 V (ss_cold) | 1.322 V / 0.272 V | extracted core | met |
| stability_lo_off (LO and RF off, 50 mV VCC step) | at most 1 mV | 0.00010 mV (tt) | 0.00010 mV | extracted core | met |
| model_gain (Verilog-A model against transistors, worse channel) | at most 1 dB | 0.19 dB (ss_cold) | 0.16 dB | model and extracted core | met |
| trimreg_failures, trimreg_reset_unknowns | at most 0 | 0, 0 | | RTL in Icarus | met |
| trimreg_violations | at most 0 | 0 | | stock OpenROAD flow | met |
| trimreg_setup_slack, trimreg_hold_slack | at least 0 ns | 9.20 / 0.107 ns | | stock OpenROAD flow, slow and fast with a 5 % derate | met |
| mos_hv_stress (project row, RF -18 dBm, each trim word at 0, 8 and 15) | at most 3.3 V | 3.24 V (ff_hot) | 2.96 V | extracted core | met |
| mos_lv_stress (project row, RF -18 dBm, each trim word at 0, 8 and 15) | at most 1.5 V | 1.35 V (ff_hot) | 1.23 V | extracted core | met |
| stability_q (project row, Q of the least damped mode above 1 GHz after the step) | at most 2 | 0.68 (ff_hot) | 0.66 | extracted core | met |
| trimreg_mixed_levels (project row) | at most 0 | 0 at every corner | 0 | RTL in Icarus through d_cosim, extracted core | met |
| lo_core_quadrature (zq_lo_core) | at most 5 deg | 0.35 deg (ss_cold) | 0.24 deg | extracted core | met |
| irr_untrimmed (stretch) | at least 25 dB | 62.9 dB (tt); 30.0 dB in sample 8 | 62.9 dB | extracted core | printed only |
| nf_dsb (stretch, an estimate from .noise with frozen quads) | at most 12 dB | 13.7 dB (ss_cold) | 13.3 dB | extracted core | missed, printed only |

On the mismatch samples the trim moved the codes in all eight parts (for example sample 8 from 30.0 dB at codes 8 to 49.0 dB at PTRIM 6 and GTRIM 9). The model's fits put the phase trim span at the IF at -11.3/+9.9 deg at ss_cold, -12.5/+10.9 deg at tt and -11.4/+9.9 deg at ff_hot, in steps of at most 1.7 deg, which covers the offset plus four sigma of the measured spread (7.6 deg at ss_cold) at every corner, and the gain trim span at -1.08/+1.24 dB at ss_cold in steps of at most 0.158 dB (0.164 dB at most in the samples). The quad drive read 0.300 to 0.319 V at ss_cold, 0.353 to 0.372 V at tt and 0.397 to 0.416 V at ff_hot over the trim codes (headroom bench), so at ss_cold it clears the plan's 0.3 V by less than a mV.

Capacitance-only extraction cannot show wire resistance, so the core was also extracted once with resistance (`make rc-check`, outside CI, on the drawing of commit 7f3beff; the current drawing differs from it only in that the lane before trim column 3 is 0.05 um wider, which moves the bank's later columns, its exits and the output landings by 0.05 um or less, and that each limiter stage's upper emitter bypass cap and common-mode cap sit 0.045 and 0.26 um higher, and it has not been extracted with resistance). Every limiter stage's load sits 4.0 to 4.8 mV under the VCC pin and every tail 1.7 to 2.1 mV over the GND pin, and both limiters draw within 2.5 % of their current without resistance. The phase trim keeps only 68 to 77 % of its span with resistance, which is open (`rc_trim_span`, `doc/corners.rst`).

### Run time

The whole `.ci/run` took 1003 s on 8 cores at commit 46e7ac2, inside the 30 minutes it aims at, but the clean-clone runs of commits fce5d68 and e408320, with the same benches, took 1939 and 2127 s, so the machine's own speed moves the figure by more than the aim's margin (open item `ci_time`). In the run of 46e7ac2 a trim run took 237 to 278 s at the corners and 264 to 372 s on a mismatch sample, a psrr run 126 to 166 s, a p1db run 201 to 276 s, a model run 134 to 159 s, a headroom run 148 to 189 s, a stability run 23 to 24 s and the register's flow run 100 s, and the four faults of the models configuration took 84 s after the rows. Every bench run's wall time is printed in the CI log.

`signoff/pending` lists what is open: the psrr records refused in two samples, the phase trim's span with wire resistance, the gain trim steps in three samples and at two crossings, the CI time, and three findings of the design review of the built macro on the trim procedure (ranking by the image's own rejection, a trim done once at test, and captures as a tester takes them).

| Drawn LO core | Image rejection over the trim codes, model |
|---|---|
| ![LO core layout](doc/zq_lo_core_layout.png) | ![Image rejection over the trim codes](doc/ds_image_rejection.png) |

The layout picture is written by `make layout`, beside the block diagram above. The trim plot and the other datasheet curves are drawn by `doc/plots.py` from the runs of `make datasheet`, and the datasheet itself is `doc/datasheet.rst`. The corners, the mismatch spread, the crossings and the comparison of the extracted core with its schematic are in `doc/corners.rst`.

## Getting started

The project needs a machine with ngspice 45, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic and Netgen, Icarus Verilog, Yosys, OpenROAD and the kit's stock OpenROAD flow under `$FLOW_HOME` (for the trim register), Python 3 with its venv module, GNU make and `signoff`, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is signed off. Until then `signoff run` ends in SIGNOFF OPEN, and every item that is not met or not built yet stands in `signoff/pending`. The Python packages (numpy, pytest, gdstk, klayout and matplotlib) are installed into a virtual environment under `build/`.

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole chain at the typical corner, and prints the conversion gain of each channel, the sideband selection and the power:

    make chain

Both draw the LO core first (`make layout`). The second installs the Python packages, runs the unit tests, runs `signoff run` on every configuration in `signoff/`, prints each bench run's wall time and the open items:

    make test

Other targets: `make bench BENCH=p1db CORNER=ss_cold` runs one bench at one corner, `make trimreg` runs the trim register's Icarus benches and its stock OpenROAD flow run, `make layout` draws the LO core into `build/layout` and its picture into `doc/`, `make tables` sweeps the sizing tables into `doc/tables.md`, `make nodeset` rewrites the typical operating points that the harness, noise and model benches start from, `make blocks` runs the block testbenches under `benches/blocks` (`BLOCK_CORNER=ss_cold` for another corner), and `make datasheet` runs the chain at tt over temperature at both supply ends, p1db and trim at tt into `build/datasheet` and draws the datasheet plots from them (16 to 19 minutes with two simulators). Longer runs stay outside CI and are recorded in `doc/corners.rst` and `doc/trim.rst`: `make mismatch` runs the chain over 30 mismatch samples at tt and ss_cold, `make crossings` runs the block benches and the chain, trim and stability benches at the crossings of the supply, temperature and process ranges (`SIM_FLAGS=--schematic` runs either on the schematic core), `make trim-step` steps PTRIM with the LO running at each corner, and `make trim-compare` compares the model's choice of codes with transistor runs around it. Sign-off extracts the LO core with capacitance only, so no bench sees supply drops. `make rc-check` runs the LO core bench on the core extracted with resistance and on the capacitance-only extraction at tt and ss_cold, and prints both side by side: the VCC drop at each limiter stage's load, the ground rise at its tail sources, the stage currents, the quad drive, the quadrature error at PTRIM 8 and the PTRIM span and largest step (`benches/rc_check.toml`, runs in `build/run_rc`).

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | trim switch gates, level shifter inputs |
| GND | ground | 0 V | substrate and return |
| LOP, LON | input | AC-coupled on chip | LO, 24.0 GHz, 0 dBm available from 100 ohm differential |
| RFP, RFN | input | AC-coupled, 100 ohm differential termination | RF, 24.2 GHz wanted, 23.8 GHz image |
| IBIAS | input | about 0.9 V | 100 uA reference current sunk by the macro |
| IFIP, IFIN, IFQP, IFQN | output | about 1.6 V DC | I and Q IF at 200 MHz, each pin into 1 pF in parallel with 10 kohm |
| PTRIM[3:0] | input | VDDL CMOS | phase trim word, 8 is nominal |
| GTRIM[3:0] | input | VDDL CMOS | Q-channel gain trim word, 8 is nominal |

## How it is checked

Every block is one SPICE subcircuit in `cells/`, and the sizes are taken from the ngspice sweeps in `doc/tables.md`. The LO core (`zq_lo_core` with `zq_ppf`, two `zq_ptrim` and two `zq_lobuf`) is drawn by `layout/zq_lo_core.py` from typed tables of sizes and places and passes the kit's KLayout DRC and LVS in `signoff/zq_lo_core.toml`. It keeps 0.24 um beside Metal5 wider than 0.39 um and 0.6 um beside Metal5 wider than 10 um (the kit's M5.e and M5.f), spaces that the kit's deck, as sign-off runs it, did not report on the earlier drawing, where they were 0.22, 0.56 and 0.39 um: the n output's landings sit 0.245 um from the trim caps' plates, and the limiters' MIM plates 0.605 um apart. VCC and GND reach every limiter stage on 8 um TopMetal2 bands with via arrays, and `make layout` prints each supply segment's current against the kit's rule and the static drop to every stage, and stops when a segment carries more than half its rule or a drop reaches 5 mV. Sign-off extracts the core with capacitance only, and every whole-circuit bench simulates that extracted netlist with the other blocks schematic. `make rc-check` extracts it once with resistance, outside CI (`doc/corners.rst`). The benches in `benches/` are plain ngspice decks, except the trim bench, which runs the trim procedure on transistors, and the model bench. Each bench drives the macro through `benches/harness.inc`: LO and RF from 100 ohm differential sources, IBIAS from a current source with 1 Mohm behind it, trim words as static VDDL levels applied from t = 0, and 1 pF with 10 kohm on every IF pin.

| Bench | What it measures |
|---|---|
| chain | conversion gain of each channel, sideband selection of I + jQ, supply power |
| p1db | conversion gain from -40 to -6 dBm available, input 1 dB compression of the worse channel |
| psrr | a gain run and a 10 mV, 100 MHz VCC ripple run, supply rejection of the worse channel |
| headroom | HBT Vce and forward Vbc, largest sg13_hv and sg13_lv terminal voltages, limiter input and quad drive amplitudes, at PTRIM and GTRIM 0, 8 and 15 (generated by `benches/make_headroom.py` from the cells) |
| noise | double-sideband noise figure, an estimate from `.noise` with the quads frozen |
| trim | the production trim on transistors: records at codes 8, the model fitted from the part's own block runs, the 256 code pairs searched on the model, records at the chosen codes, image rejection and phase error before and after trim, and the spans and steps of both words (`doc/trim.rst`) |
| trimreg | trim register `zq_trim_reg` in Icarus: frames loaded and read back through SDO, latched words held while shifting, unknown outputs after RSTN |
| trimreg_flow | trim register through the kit's stock OpenROAD flow: router and KLayout DRC, antennas, slew, capacitance and fanout, worst setup and hold slack at the slow and fast corners with a 5 % derate |
| trimreg_mixed | trim register in Icarus inside the macro's transient (ngspice d_cosim), LO and RF off: after reset and two frames at 10 MHz, the PTRIM switch gates in the LO core and the gain trim shifter outputs against the levels the latched codes ask for |
| model | the Verilog-A model against transistors: fits from three block runs (transconductors, the LO core into its quads, the IF loads with shifters and followers), the model compiled from `model/zq_mixer.va` by OpenVAF into the run folder, one whole-chain run at codes 8 and a wanted and an image run at PTRIM 12 and GTRIM 4, conversion gain error of the worse channel (`doc/model.rst`) |
| stability | LO and RF off, trim words 8, a 50 mV step with a 20 ps edge on VCC at 1 ns: the ring left at the quad bases 5 to 10 ns after the step once a fitted exponential-plus-linear settle is taken off, and the Q of the least damped mode above 1 GHz in the first 2 ns |
| lo_core (`signoff/zq_lo_core.toml`) | I/Q drive phase error at the quad bases and the drive amplitudes, extracted core into its two quads, PTRIM 8 |

The image-rejection, phase and gain code is in `zarquad/iq.py`, the production trim procedure with its command line (`python3 -m zarquad.trim`) in `zarquad/trim.py`, the model's fits and runs in `zarquad/model.py`, and the settle fits and mode fits of the stability bench in `zarquad/stability.py`. Records are CSV files of time and the two differential IF voltages. Every IF record is two IF periods (10 ns) after 3 ns of settling, and each IF sample is the mean over one LO period. A record that is short, unevenly sampled, not coherent with the IF, garbled or not settled is refused with an error, and never gives a figure. A record counts as settled when the tone of each channel, fitted jointly with an offset and a linear drift, agrees between the record's two halves within 0.05 dB and 0.2 deg.

Five planted faults check the checks: `tests/faults/q_quad_lo_swapped.patch` swaps the Q quad's LO pins in `zq_mixer` and must fail the `function` row, `tests/faults/gm_degeneration_in_series.patch` strings the five degeneration units of each `zq_gm` side in series and must fail `conv_gain_i`, `tests/faults/trim_bit0_on_bit1.patch` puts the bit 0 trim switches on the bit 1 line in the layout script and must fail LVS, `tests/faults/limiter_cm_caps_left_out.patch` leaves the caps on the limiters' common load nodes out of the layout script and the schematic alike and must fail `stability_q`, and `tests/faults/trimreg_words_swapped.patch` makes the trim register latch its two words swapped and must fail the `trimreg_failures` row.

The design review is kept in `doc/design_review.rst`, the failures met on the way in `doc/failures.rst`, the Verilog-A model and its fits in `doc/model.rst`, the trim procedure in `doc/trim.rst`, and the trim register's serial frame, build and checks in `doc/trim_register.rst`.

## Packages

The scripts use numpy, the tests pytest, the layout gdstk with the kit's PCells through the klayout package, and the datasheet plots matplotlib. The specification also names scipy and scikit-rf; neither is used yet, because no fit here needs more than a small least-squares solve and nothing reads or writes network parameters.
