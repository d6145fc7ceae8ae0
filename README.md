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

The figures below come from one clean-clone run of `.ci/run` (`signoff run signoff/zarquad.toml`, 2026-12-20), on the schematic with estimated wire loads, since the LO core is not drawn yet. Each row holds at every corner named, and the worst figure is shown with its corner. That run ended in SIGNOFF FAIL on one stale pending row (irr_trimmed, which it met), and the row was then removed with no other change to what runs. Every other miss of a specification row is a row that is not built yet, so the verdict is SIGNOFF OPEN.

| Row | Limit | Worst figure (corner) | tt | Status |
|---|---|---|---|---|
| conv_gain_i, conv_gain_q | at least 8 dB | 12.86 / 12.87 dB (ff_hot) | 13.28 / 13.37 dB | met |
| function_tt, function (sideband of I + jQ) | at least 20 dB | 28.3 dB (ss_cold) | 45.0 dB | met |
| power | at most 50 mW at tt | 48.4 mW (tt) | 48.4 mW | met |
| irr_trimmed | at least 30 dB | 33.0 dB (ss_cold) | 52.4 dB | met |
| irr_trimmed_mismatch, 8 samples at tt | at least 30 dB | 40.5 dB (sample 2) | | met |
| phase_error | at most 3 deg | 0.17 deg (tt) | 0.17 deg | met |
| p1db | at least -18 dBm | -11.7 dBm (ss_cold) | -10.6 dBm | met |
| psrr, 8 samples at tt | at least 40 dB | 49.8 dB (sample 5) | | met |
| vce_max | at most 1.5 V | 1.357 V (ss_cold) | | met |
| vbc_max | at most 0.4 V | 0.369 V (ff_hot) | | met |
| mos_hv_stress (project row) | at most 3.3 V | 3.19 V (ff_hot) | | met |
| mos_lv_stress (project row) | at most 1.5 V | 1.38 V (ff_hot) | | met |
| irr_untrimmed (stretch) | at least 25 dB | 28.6 dB (ss_cold), 24.3 dB in sample 2 | 46.8 dB | printed only |
| nf_dsb (stretch, an estimate from .noise with frozen quads) | at most 12 dB | 13.7 dB (ss_cold) | 13.4 dB | missed, printed only |
| model_gain | within 1 dB | | | not built yet |
| trimreg rows (5) | | | | not built yet |

Across the corners and samples of that run the trim bench reported a phase trim span of at least -6.4/+5.7 deg with steps of at most 0.93 deg, and a gain trim span of at least -0.86/+0.99 dB with steps of at most 0.14 dB, which falls short of the plan's +/-1 dB on both sides.

`signoff/pending` lists what is open: the Verilog-A model, the trim register and its flow, the layout and extraction of the LO core, the planted faults, a level-shifter weakness at ss_cold, the gain trim span, a short stress peak when PTRIM changes while the LO runs, and the CI time.

![Trim codes](doc/trim_codes.png)

The plots are drawn by `doc/plots.py` from the tt trim run of the same CI run: the PTRIM and GTRIM tables on transistors, and an I/Q record at codes 8.

### Run time

The first whole-chain run (25 ns of transient, 5 ns settling and a 20 ns record) took 2 min 17 s on one core at tt. With reltol 1e-3, as sign-off now runs it, the same run took 2 min 19 s while other simulations shared the machine. A trim run is four such runs plus a PTRIM sweep of the LO core (about 1 min) and a GTRIM sweep of the IF loads (seconds), so about 10 to 15 minutes for each corner and sample. The clean-clone CI run took 42 minutes on 8 cores, over the 30-minute aim, and is listed as open.

## Getting started

The project needs a machine with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pip, GNU make and `signoff`, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is signed off. Until then `signoff run` ends in SIGNOFF OPEN, and every item that is not met or not built yet stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole chain at the typical corner, and prints the conversion gain of each channel, the sideband selection and the power:

    make chain

The second installs the Python packages, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints the open items:

    make test

Other targets: `make bench BENCH=p1db CORNER=ss_cold` runs one bench at one corner, `make tables` sweeps the sizing tables into `doc/tables.md`, `make nodeset` rewrites the typical operating point that every harness bench starts from, and `make blocks` runs the block testbenches under `benches/blocks` (`BLOCK_CORNER=ss_cold` for another corner).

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

Every block is one SPICE subcircuit in `cells/`, and the sizes are taken from the ngspice sweeps in `doc/tables.md`. The benches in `benches/` are plain ngspice decks, except the trim bench, which runs the trim procedure on transistors. Each bench drives the macro through `benches/harness.inc`: LO and RF from 100 ohm differential sources, IBIAS from a current source with 1 Mohm behind it, trim words from VDDL logic with 50 ps edges, and 1 pF with 10 kohm on every IF pin.

| Bench | What it measures |
|---|---|
| chain | conversion gain of each channel, sideband selection of I + jQ, supply power |
| p1db | conversion gain from -40 to -6 dBm available, input 1 dB compression of the worse channel |
| psrr | a gain run and a 10 mV, 100 MHz VCC ripple run, supply rejection of the worse channel |
| headroom | HBT Vce and forward Vbc, largest sg13_hv and sg13_lv terminal voltages, limiter input and quad drive amplitudes, at PTRIM and GTRIM 0, 8 and 15 (generated by `benches/make_headroom.py` from the cells) |
| noise | double-sideband noise figure, an estimate from `.noise` with the quads frozen |
| trim | image rejection and phase error before trim, per-code tables of PTRIM and GTRIM on transistors, the code search, and the same figures after trim |

The image-rejection, phase and gain code is in `zarquad/iq.py`, and the code search of the trim procedure in `zarquad/trim.py`. Records are CSV files of time and the two differential IF voltages. A record that is short, unevenly sampled, not coherent with the IF or garbled is refused with an error, and never gives a figure.

The design review is kept in `doc/design_review.rst`, the failures met on the way in `doc/failures.rst`, and the trim register's serial frame in `doc/trim_register.rst`.

## Packages

The scripts use numpy and the tests pytest. The specification also names scipy and scikit-rf; neither is used yet, because no fit here needs more than a DFT bin and nothing reads or writes network parameters.
