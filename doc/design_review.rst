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
     - The trim bench runs a PTRIM sweep of the LO core at every corner and sample and prints ``ptrim_span_low_deg``, ``ptrim_span_high_deg`` and ``ptrim_step_max_deg``.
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
     - zq_ls is cascoded and its outputs swing from VCC - 0.48 V to about VCC - 2.1 V, so an on trim switch sees about 2.1 V from gate to source.
     - Project rows ``mos_hv_stress`` (3.3 V) and ``mos_lv_stress`` (1.5 V) on the headroom bench, every device and instant.
   * - R6
     - Simulation time. The 40 s estimate for a whole-chain run was scaled from 36 devices, while the macro has about 180.
     - low
     - The first whole-chain run was timed and the CI budget redone with it (see the README).
     - The CI log prints its wall time.
   * - S1
     - Follower and shifter NMOS see 3.6 V from drain to bulk: the follower's drain sits on VCC, and a shifter output that rests at VCC puts it across the pull-down's upper device. No row checked MOS stress.
     - medium
     - Each follower drops about 0.56 V in an rppd in its drain. A PMOS clamp under each shifter output cannot keep the cascode drain off VCC while that output is high, so the shifter's latch runs from a rail about 0.48 V below VCC (vtop) and a weak NMOS floor from a rail near VCC - 1.4 V holds the low output, which would otherwise drift toward GND on leakage. The outputs swing from VCC - 0.48 V to about VCC - 2.1 V. The MOS stress rows of R5 hold it.
     - ``mos_hv_stress`` and ``mos_lv_stress`` on the headroom bench.
   * - S2
     - Nothing brings the extracted LO core into the benches that judge the specification rows, so unequal layout capacitance on the I and Q filter outputs never reaches them.
     - medium
     - Not built yet, because the LO core has no layout. When it is drawn, extraction becomes a build step ahead of the models configuration, every whole-circuit deck includes the extracted core in place of cells/zq_lo_core.spice, and a deck fails if that netlist is missing or older than the layout.
     - Listed in signoff/pending as ``zq_lo_core_extracted``.
   * - S3
     - The trim register's serial format is undefined, so a tester that sends PTRIM first into a register that expects GTRIM first loads 12 and 3 in place of 3 and 12.
     - medium
     - Not built yet. The frame is fixed now in doc/trim_register.rst, and the register's bench will load unequal, asymmetric words.
     - Listed in signoff/pending as ``zq_trim_reg``.
