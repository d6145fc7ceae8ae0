Design review
=============

The plan was reviewed twice before circuit work. Each finding below was shown with a worked case, and each has a test or run that covers it. Severity is that of the review. R1 to R6 come from the first review of the plan; S1 to S3 come from a second reading of the plan and the specification, which simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Phase trim range. With only the I bank moving and Q held at 8, extra shunt capacitance makes the step compressive, so a sample that needs +6 to +7.5 degrees ends between 35 and 30 dB of image rejection.
     - medium
     - The Q bank takes 16 - PTRIM through inverters in the LO core and one fixed unit, so both phases carry 8 units at code 8 and the steps are alike. The trim procedure flags a chosen code of 0 or 15 as range-limited.
     - The trim bench runs a PTRIM sweep of the LO core into its quads, read at the IF, at every corner and sample and prints ``ptrim_span_low_deg``, ``ptrim_span_high_deg`` and ``ptrim_step_max_deg``.
   * - R2
     - LO drive. The limiter input loads each filter output with 16 to 20 fF, so the filter costs 12 to 15 dB and two limiter stages leave no margin at the quads.
     - medium
     - Three limiter stages in 3.6 mA a channel, paid for by 1.6 mA transconductors and 0.5 mA followers.
     - The headroom bench prints ``lim_in_min_v`` and ``lo_drive_min_v``/``lo_drive_max_v`` at codes 0, 8 and 15 of both words.
   * - R3
     - Gain trim. A binary bank about code 8 has seven steps on one side, so its largest step reaches 0.15 to 0.17 dB, and GTRIM moves the Q channel's IF pole, which a model with one shared pole cannot see.
     - medium
     - The I load takes 16 - GTRIM from the shifters' other outputs plus a fixed unit, so the steps are alike. The trim tables carry the IF phase for each GTRIM code.
     - The trim bench runs a GTRIM sweep of the IF loads at every corner and sample, with the trim gates driven at the level shifters' two output levels, and prints ``gtrim_span_low_db``, ``gtrim_span_high_db`` and ``gtrim_step_max_db``. The model's own check comes with the model.
   * - R4
     - Largest forward Vbc. The quad emitters dip at each LO crossing, which pushes the transconductor toward saturation, and the Q quad at the high-gain end of GTRIM goes further. A bench at code 8 alone misses both.
     - medium
     - The quad drive is held to 0.5 V peak differential and the RF bases sit at VCC - 1.45 V.
     - The headroom bench (``vce_max``, ``vbc_max``) at PTRIM and GTRIM 0, 8 and 15.
   * - R5
     - MOS stress at 3.6 V. A plain level shifter's off pull-down sees 3.6 V, and a gain-trim PMOS that is on sees 3.6 V from gate to source.
     - medium
     - zq_ls pulls each output down through a PMOS clamp to about VCC - 2.1 V and lets it return to vtop (VCC - 0.5 V), so an on trim switch sees about 1.8 V from gate to source and an idle pull-down drain about 3.15 V at ff_hot.
     - Project rows ``mos_hv_stress`` (3.3 V) and ``mos_lv_stress`` (1.5 V) on the headroom bench, every device and instant.
   * - R6
     - Simulation time. The 40 s estimate for a whole-chain run was scaled from 36 devices, while the macro has about 180.
     - low
     - The first whole-chain run was timed and the CI budget redone with it (see the README).
     - The CI log prints its wall time.
   * - S1
     - Follower and shifter NMOS see 3.6 V from drain to bulk: the follower's drain sits on VCC, and a shifter output that rests at VCC puts it across the pull-down's upper device. No row checked MOS stress.
     - medium
     - Each follower drops about 0.56 V in an rppd in its drain. The shifter's loads run from a rail about 0.5 V below VCC (vtop), so an output at rest never reaches VCC, and a pulled output stops on its clamp at about VCC - 2.1 V. The MOS stress rows of R5 hold it.
     - ``mos_hv_stress`` and ``mos_lv_stress`` on the headroom bench.
   * - S2
     - Nothing brings the extracted LO core into the benches that judge the specification rows, so unequal layout capacitance on the I and Q filter outputs never reaches them.
     - medium
     - zq_lo_core is drawn (layout/zq_lo_core.py) and listed with its layout in both configurations, so sign-off extracts it and every whole-circuit bench simulates the extracted netlist. No bench includes the core's schematic, and a missing or broken layout fails the extraction and with it every row.
     - Every row of signoff/zarquad.toml, on the extracted core; DRC, LVS and the lo_core row in signoff/zq_lo_core.toml.
   * - S3
     - The trim register's serial format is undefined, so a tester that sends PTRIM first into a register that expects GTRIM first loads 12 and 3 in place of 3 and 12.
     - medium
     - Not built yet. The frame is fixed now in doc/trim_register.rst, and the register's bench will load unequal, asymmetric words.
     - Listed in signoff/pending as ``zq_trim_reg``.

Review of the first cut
-----------------------

The first cut was read back window by window, and its figures were found to rest on unsettled records and on a phase spread far above the plan's. V1 to V8 are that review's findings and W1 to W5 those of the review of the changed plan. Figures named here come from the runs given in doc/corners.rst and the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - Unsettled records. The trim words were ramped after the operating point, the GTRIM shifters flipped during the record and their rails recovered over tens of ns, so a 0.66 dB gain error at ss_cold was mostly transient and the trim chose a code for it.
     - high
     - Trim words are DC from t = 0 in every whole-circuit bench. ``zarquad.iq`` refuses a record whose tone moves between its halves by more than 0.05 dB or 0.2 degree, fitting each tone jointly with an offset and a linear drift, and the trim procedure refuses such a capture too. On the extracted core a third of the mismatch samples still drifted for 10 to 20 ns. The cause was the limiters' self-heating: with a DC gain near 70 the chain sat steered to one side before the LO started, and the HBTs' temperatures moved once it ran. Each limiter stage now has split tails with a bypassed emitter resistor, which holds its DC gain near 1 (doc/failures.rst). Records now run 3 ns of settling and two IF periods, and the PTRIM sweep's records two IF periods of a 3 GHz IF after 12 LO periods.
     - ``tests/test_iq.py`` and ``tests/test_trim.py`` (a record settling with a 5 ns time constant, a 0.6 degree phase drift and an odd record are refused, a settled two-period record and a drifting offset pass). Every chain, p1db, psrr and trim figure goes through the check.
   * - V2
     - Level shifter latch. At ss_cold the pull-downs barely overpowered the cross-coupled PMOS, so a shifter's state depended on Newton's start.
     - high
     - zq_ls has no feedback: hv NMOS pull-downs work through PMOS clamps into 3 uA current-source loads from vtop, one operating point for each input. The clamp level comes from a threshold-cancelling copy in zq_bias (vclamp). The GTRIM sweep of the trim bench drives the real shifters.
     - ``benches/blocks/ls_tb.sp`` at tt, ss_cold, ff_hot, the crossings and 30 mismatch samples at ss_cold (both levels with at least 0.45 V of margin to the switch threshold, 2.4 to 4.5 uA a bit, outputs settled within 96 ns of a code change); the trim bench's ``gtrim_span`` figures at every corner and sample.
   * - V3
     - Phase mismatch. About 3.5 degrees sigma before trim against the plan's 0.5, and a trim reaching only -7.0/+6.2 degrees.
     - high
     - The stage 2 and 3 limiter HBTs dominated the LO core's spread (Nx=2 devices, one area draw each), then the transconductor HBTs. Every limiter HBT is a single Nx=1 with lower early loads, each transconductor half is two Nx=1, and the split limiter stages cut one limiter's delay spread from 1.15 to 0.99 degree at tt. The phase trim unit is 7.9 fF with a 3.8 um switch. The quads, which are not fully switched, move the IF phase about twice as far as the drive phase, so the chain's spread at the IF stays near 1.9 degrees sigma, and the trim's table is now measured at the IF. Short trim keepers (0.6/0.13 um) then widened the span at the IF to -12.5/+10.8 deg at ss_cold and -13.7/+11.8 deg at tt in steps of at most 1.8 deg, which covers the offset plus four sigma (7.6 deg at ss_cold, 30 samples at commit 3d95fc0) at every corner.
     - ``make mismatch`` (30 samples at tt and ss_cold, recorded in doc/corners.rst); the trim bench's ``ptrim_span_low_deg``, ``ptrim_span_high_deg`` and ``ptrim_step_max_deg`` at every corner and sample.
   * - V4
     - Power. Every tail copied the reference at a higher drain voltage, 48.4 mW at tt.
     - medium
     - Each tail's width is set for its own drain voltage (transconductor, limiter stages, follower sinks).
     - The ``power`` row.
   * - V5
     - CI time of 27 to 42 minutes before extraction, faults and the model.
     - medium
     - Records of 13 ns (3 ns of settling and two IF periods) in place of 25, four p1db powers, a 2.5 ps step ceiling in the p1db and psrr benches, the psrr ripple record from 10 ns, trapezoidal integration and the KLU solver, limiter tails in wide fingers so the extracted core runs near the schematic's speed, and per-bench wall times in the CI log.
     - The CI log (``make test`` prints every run folder's wall time and each configuration's).
   * - V6
     - Clean machine. pip into a Debian system Python is refused.
     - low
     - The Python packages go into a virtual environment under build/, and .ci/run installs python3-venv and patch when they are missing.
     - A clean-clone ``.ci/run`` with an empty HOME and a PATH of /usr/local/bin, /usr/bin and /bin.
   * - V7
     - Operating points. The nodeset file repeated the supply between every entry, and the noise bench fell back to a transient operating point at one corner.
     - low
     - The generator writes one scale column and refuses a name twice. The noise bench starts from its own typical nodeset (benches/nodeset_noise.inc), and with the latch gone its operating point converges at tt, ss_cold and ff_hot with no fallback.
     - The noise bench's logs at every corner.
   * - V8
     - Noise. The DSB estimate is 13.2 to 13.7 dB against the stretch 12 dB.
     - stretch
     - Open. It waits until the binding rows stand, and no attempt to lower it has been made.
     - The noise bench (``nf_dsb``, printed as a missed stretch).
   * - W1
     - Trim span against its step. Four sigma of a 3.5 to 4.4 degree spread is 14 to 17.6 degrees, which 1 degree steps cannot reach.
     - high
     - The spread was brought to 1.7 to 1.9 degrees sigma first (V3), then the span widened by short keepers, so that the worse corner's offset plus four sigma (7.6 deg) lies inside the span at every corner with steps of at most 1.8 deg.
     - The trim bench's span and step figures; ``make mismatch``.
   * - W2
     - Faults that cannot be caught in a drawn block's schematic.
     - high
     - The circuit fault swaps the Q quad's LO pins in zq_mixer, which stays schematic, and fails ``function`` at every corner. The layout fault puts the bit 0 trim switches on the bit 1 line in the layout script and fails LVS. The fault that moves a model figure strings the five degeneration units of each zq_gm side in series, which cuts the transconductance that the model is fitted to and fails ``conv_gain_i`` (-6.3 dB at tt on the patched copy).
     - The [[fault]] entries of both configurations.
   * - W3
     - The model met by construction.
     - medium
     - The model takes its parameters from three block runs at the bench's own corner, none of them the whole chain, and is compared with one whole-chain run (doc/model.rst).
     - The ``model_gain`` row of the model bench.
   * - W4
     - The drawn core in the configuration: subcircuits only from listed cells, wire estimates refused by LVS, flat extracted names, the trim bench's cell list.
     - medium
     - zq_lo_core is one [[cell]] whose schematic lists its three children's files, the four files carry no wire estimates, the headroom probes and the nodeset use the flat names (xdut.xlo.xbufi_s1n), and the trim bench lists zq_lo_core.
     - LVS in signoff/zq_lo_core.toml; the headroom rows on the extracted core.
   * - W5
     - Settled records against record length and CI time.
     - medium
     - A half may be one IF period, so every IF record is two periods after 3 ns of settling. The ripple record is two ripple periods after 10 ns.
     - ``tests/test_iq.py``; the CI log's per-bench times.

Review of the built macro
-------------------------

The macro as it stood at commit 846ce48 was reviewed from its files, its GDS and the dumps of a clean-clone CI run, and the changed plan was read once more afterwards. X1 to X9 are the findings of the first reading and Y1 to Y5 those of the second. The supply and layout findings (X5 to X8, Y1) are fixed in the drawn core and its benches. The trim findings (X1 to X4, X9, Y2 to Y5) are open and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - The trim search ranks code pairs by the image rejection that the wanted record predicts. A phase error after the mixer reaches the wanted tone as the sum of the LO and IF parts and the image as their difference, so a part with Q 1 degree late after the mixer goes from 41.2 to 35.2 dB after trim.
     - high
     - Open. The imbalance is to be split into its LO and IF parts from both records and the pairs ranked by the image tone's own rejection.
     - Listed in signoff/pending as ``trim_image_ranking``.
   * - X2
     - The trim bench fits the model from the part's own block runs and trims again at every corner, which no tester can do.
     - high
     - Open. The search is to use the typical model shipped with the macro, capture at 27 C and 3.3 V once, and judge the rows at the corner with those codes.
     - Listed in signoff/pending as ``trim_at_test``.
   * - X3
     - Records are 10 ns and noiseless, and the 0.2 degree settle bound refuses nearly every real capture at the mixer's noise.
     - high
     - Open. The capture is to be stated with the accuracy it gives, and the settle check is to weigh drift against its own standard error.
     - Listed in signoff/pending as ``trim_captures``.
   * - X4
     - psrr refused in four samples on a small deterministic movement of the extracted core's ripple response.
     - medium
     - Open, with the bound kept.
     - The ``psrr`` row, listed in signoff/pending.
   * - X5
     - Supply and ground of the drawn core. Each limiter ran on 0.3 um Metal3 spines fed through single vias, six to nine times the kit's rated current, and an extraction with resistance gave the Q limiter's tails 260 to 310 mV of ground rise, which vbn, carrying no current, cannot follow.
     - high
     - The core is redrawn around two 8 um TopMetal2 bands, VCC along the top with an 18 um strap down to each limiter stage and GND under the whole core, and the I and Q limiters are mirror images fed from pins at the centre. Every stage takes VCC and GND through a via stack with an array at each level, and the tail sources reach the ground bar along every source strip. Each limiter has about 1 pF of its own from vbn to ground beside its tails.
     - ``make layout`` prints every supply segment's current against half the kit's rule and the static drop to each stage, and stops above 0.5 or 5 mV (worst 0.40, drops 2.1 to 2.2 mV). ``make rc-check`` runs the core extracted with resistance at tt and ss_cold (doc/corners.rst).
   * - X6
     - Signal paths of the drawn core: middle-node paths of 83 to 144 um, single vias on every head and plate, no dummies, d and a never neighbours, the emitter bypass balance resting on shields sized to the extractor, and ground strips removed that the failure notes still credited.
     - medium
     - Every filter R and C is split in two halves in mirrored half-rows, so the four phases share one centroid, with dummy units at both ends of each half-row and beside the centre gap and dummy columns at the ends of both trim banks. The four middle-node buses are 80 um each, in the pairs (m0, m2) and (m1, m3) with ground between. Heads, plates and trim stacks carry via arrays, and the four filter outputs run on TopMetal1 and TopMetal2 lanes of under 1 ohm, because the extraction with resistance showed 7 to 42 ohm of Metal2 bus undoing most of the phase trim. Each emitter bypass cap is two anti-parallel halves, and the TopMetal1 ground strips are back between the banks and under their n strips.
     - ``make rc-check``: quad_err_deg, PTRIM span and largest step with resistance against capacitance only (doc/corners.rst); the lo_core row at every corner.
   * - X7
     - Stability with the LO off. The limiters' common-mode loop once oscillated near 8.5 GHz with the LO off, and every bench ran with the LO on.
     - medium
     - A stability bench with the LO and RF off steps VCC by 50 mV in 20 ps and reads the ring at the quad bases once the settle is fitted out. The loop turned out stable in the macro even without the common-load caps, because vbn carries several pF there, so the planted fault that leaves the caps out is caught by the Q row and not by the ring row.
     - ``stability_lo_off`` and ``stability_q`` at every corner and once at the crossings; the fault ``limiter_cm_caps_left_out`` (Q of 2.34 to 2.35 at the three corners in the clean-clone CI run of commit 46e7ac2).
   * - X8
     - The layout script was 892 lines that parsed the cell files and inferred placement and lanes from instance names.
     - low
     - layout/zq_lo_core.py draws from typed tables of sizes and places (665 lines), reads no cell file, and places the limiter and the trim bank once each as a cell, the I side reflected.
     - LVS in signoff/zq_lo_core.toml, which ties the drawing to the schematic, and the layout fault ``trim_bit0_on_bit1``, which must fail it.
   * - X9
     - Records carry no header, so an image capture taken 6 dB low turns 28.2 dB into 34.2 dB, and ``report`` exits 0 for a part under 30 dB.
     - medium
     - Open. Records are to carry their tone, power and codes, the two main responses are to be compared, and ``report`` is to fail a failing part.
     - Listed in signoff/pending as ``trim_captures``.
   * - Y1
     - The stability figure as first written could not tell ringing from settling, because vbn settles over several ns, and a bound 5 to 10 ns after the step sees only a loop that already oscillates.
     - high
     - ``zarquad.stability`` subtracts a fitted exponential-plus-linear settle before it reads the ring, and a project row bounds the Q of the least damped mode above 1 GHz in the first 2 ns after the step.
     - ``tests/test_stability.py`` (a pure settle reads under 0.1 uV, a damped 8.5 GHz sine reads back its size within 3 % and its Q within 10 %); ``stability_lo_off`` and ``stability_q`` at every corner.
   * - Y2 to Y5
     - A noise-aware settle check must not close psrr by calling a deterministic movement noise, must be tested with a drift it can actually refuse, must not fail good parts as worse, and must compare the two main responses whatever the headers say.
     - medium to high
     - Open, with X3, X4 and X9.
     - Listed in signoff/pending with those items.
