Zarquad datasheet
=================

Zarquad is a 24 GHz quadrature down-conversion mixer hard macro for IHP SG13G2. It takes one differential LO at 24.0 GHz and one differential RF input, and it gives I and Q at a 200 MHz IF on four source-follower pins. A two-stage RC polyphase filter makes the I and Q LO phases, three HBT limiter stages square them up, and two npn13G2 Gilbert quads mix the RF current of two transconductors down to the IF. Two 4-bit trim words correct what the layout and mismatch leave of the I/Q imbalance. PTRIM moves the phase of the LO with capacitor banks on the filter outputs, and GTRIM moves the gain of the Q channel against I with conductance banks in the IF loads. The part is trimmed once in production, and the codes are then held in the trim register ``zq_trim_reg`` beside the macro.

::

    LOP/LON ─ zq_lo_core ───────────────────────────────── LO I ─┐      LO Q ─┐
               (AC coupling, zq_ppf, 2 × zq_ptrim, 2 × zq_lobuf)  │            │
                 PTRIM[3:0] ┘                                     │            │
    RFP/RFN ─ zq_rfin ─┬─ zq_gm ──────────────────────────── zq_quad I ─ zq_ifload I ─ zq_sf ─ IFIP/IFIN
                       └─ zq_gm ──────────────────────────── zq_quad Q ─ zq_ifload Q ─ zq_sf ─ IFQP/IFQN
                                                          GTRIM[3:0] ─ 5 × zq_ls ┘
    IBIAS ─ zq_bias ─ tail currents and VCC-referenced bias levels to every block

The LO core (``zq_lo_core``) is drawn and its extracted netlist is what every whole-circuit testbench simulates. The other blocks are schematic for now.

Pins
----

The SPICE subcircuit is ``zq_mixer`` in ``cells/zq_mixer.spice``, with its pins in the order of the table.

.. list-table::
   :header-rows: 1
   :widths: 18 10 30 42

   * - Pin
     - Direction
     - Level
     - Function
   * - VCC
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - trim switch gates and level shifter inputs
   * - GND
     - ground
     - 0 V
     - substrate and return
   * - LOP, LON
     - input
     - AC-coupled on chip
     - LO, 24.0 GHz differential
   * - RFP, RFN
     - input
     - AC-coupled, 100 ohm differential termination
     - RF, 24.2 GHz wanted, 23.8 GHz image
   * - IBIAS
     - input
     - about 0.9 V
     - 100 uA reference current, sunk by the macro
   * - IFIP, IFIN
     - output
     - about VCC - 1.7 V DC
     - I channel IF, differential
   * - IFQP, IFQN
     - output
     - about VCC - 1.7 V DC
     - Q channel IF, differential
   * - PTRIM0 to PTRIM3
     - input
     - VDDL CMOS
     - phase trim word, PTRIM0 the least significant bit, 8 is nominal
   * - GTRIM0 to GTRIM3
     - input
     - VDDL CMOS
     - Q channel gain trim word, GTRIM0 the least significant bit, 8 is nominal

Operating conditions
--------------------

Every bench drives the macro within these conditions, most of them through the sources and loads of ``benches/harness.inc``, and nothing outside them has been simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VCC
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - LO frequency
     -
     - 24.0
     -
     - GHz
   * - LO power, available from a 100 ohm differential source
     -
     - 0
     -
     - dBm
   * - RF frequency, wanted tone (image at 23.8 GHz)
     -
     - 24.2
     -
     - GHz
   * - RF power, available from a 100 ohm differential source
     -
     - -40
     - -6
     - dBm
   * - IF load on each IF pin, to GND
     -
     - 1 pF in parallel with 10 kohm
     -
     -
   * - IBIAS current, into the pin
     -
     - 100
     -
     - uA

The specification rows are judged at three corners, which pair the process with the supply and temperature ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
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

The crossings of these ranges (for example ff at 3.6 V and -40 C) are run outside CI and recorded in ``doc/corners.rst``.

Using the macro
---------------

**Supplies.** VCC feeds every analog block, and VDDL only the trim switch gates and the inputs of the level shifters. The macro has no power-down. The supply power is specified at 3.3 V, 27 C and the tt process, and it rises with VCC (see the table under Main curves).

**LO.** Drive LOP and LON differentially at 24.0 GHz with 0 dBm available from 100 ohm. The pins are AC-coupled on chip, so no DC path is needed. Only 0 dBm has been simulated.

**RF.** RFP and RFN are AC-coupled and terminated in 100 ohm differential. The wanted tone lies 200 MHz above the LO and the image 200 MHz below it. Conversion gain is quoted as the differential IF voltage over the differential RF voltage at the pins. The headroom rows hold at -18 dBm. At -6 dBm, the top of the RF range, the output followers' sg13_hv terminals exceed 3.3 V at ff_hot, and the quads' forward Vbc exceeds 0.4 V at ss_cold without saturating them.

**IF.** Each IF pin is a source follower at about VCC - 1.7 V (1.40 V at 3.0 V, 1.63 V at 3.3 V and 1.87 V at 3.6 V in the tt runs of this datasheet). Every figure here was taken with 1 pF in parallel with 10 kohm from each IF pin to GND, and heavier loads cut the gain at 200 MHz through the followers' output resistance of about 150 ohm. The wanted tone comes out on the upper side of I + jQ, with Q lagging I by 90 degrees, and the image on the lower side. Image rejection is the ratio of the wanted tone's upper-side component to the image's, so the receiver that follows must form I + jQ with the same sign.

**IBIAS.** Sink 100 uA into IBIAS from a reference current source. The pin sits at 0.88 to 0.91 V at tt over temperature, and every bench feeds it from a 100 uA source from VCC with 1 Mohm in parallel. All tail currents and bias levels are copied from it in ``zq_bias``.

**Trim words.** PTRIM and GTRIM are static VDDL CMOS levels. Code 8 is the midpoint of each word, where the I and Q banks are equal, and it is the reset value of the trim register. A higher PTRIM adds Q lag behind I at the IF, and a higher GTRIM lowers the Q channel's gain against I. In the model's fits of the clean-clone CI run of commit 46e7ac2, PTRIM spans -12.5 to +10.9 degrees of Q lag at tt in steps of at most 1.7 degrees. In the tt trim run of commit 80d42aa, GTRIM spans +1.24 to -1.08 dB of Q over I gain in steps of at most 0.158 dB. PTRIM can be changed with the LO running without overstressing the trim switches (``make trim-step``, ``doc/failures.rst``), and the gain trim's level shifters settle within 112 ns of a code change.

**Trim register.** ``zq_trim_reg`` is a small standard-cell block (``rtl/zq_trim_reg.sv``) that holds both words and drives the macro's trim pins at VDDL levels. It is loaded through a serial frame of 8 bits, PTRIM first and each word most significant bit first, and its latched words follow the shift register while SLE is high.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Pin
     - Direction
     - Function
   * - SCLK
     - input
     - shift clock, 10 MHz at most
   * - SDI
     - input
     - serial data, sampled on the rising edge of SCLK
   * - SLE
     - input
     - latch enable, level sensitive
   * - RSTN
     - input
     - asynchronous reset, active low, loads 8 into both words and clears the shift register
   * - SDO
     - output
     - last bit of the shift register, changes on the falling edge of SCLK
   * - PTRIM[3:0], GTRIM[3:0]
     - output
     - latched words, to the macro's trim pins

To load PTRIM = 3 and GTRIM = 12, send ``0011 1100`` on SDI over eight rising SCLK edges, then raise SLE at least 20 ns after the last rising edge and hold it high for at least 20 ns with SCLK low. Shifting never disturbs the latched words, and the previous frame comes back on SDO while a new one is shifted in. The frame, the timing and the register's own checks are in ``doc/trim_register.rst``.

Specification
-------------

Every row of the specification is listed below with its limit. A row is judged at tt, ss_cold and ff_hot unless its corner is given as tt alone, and the rows with mismatch hold over eight fixed seeds at tt. The source says what was simulated. "Extracted core" means the drawn LO core from its extracted netlist (capacitance only) with every other block schematic. Stretch rows are printed and gate nothing. The worst figures and corners are those of the clean-clone CI run of commit 46e7ac2 (SIGNOFF OPEN for the models configuration with only the items of ``signoff/pending`` open, SIGNOFF PASS for the LO core).

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 10 28 10

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
     - CI run
   * - ``conv_gain_i``, conversion gain of the I channel
     - at least 8 dB
     - 12.65 dB
     - ff_hot
     - extracted core (chain)
     - 46e7ac2
   * - ``conv_gain_q``, conversion gain of the Q channel
     - at least 8 dB
     - 12.64 dB
     - ff_hot
     - extracted core (chain)
     - 46e7ac2
   * - ``function_tt``, sideband selection of I + jQ at tt
     - at least 20 dB
     - 51.4 dB
     - tt
     - extracted core (chain)
     - 46e7ac2
   * - ``function``, sideband selection of I + jQ, codes 8
     - at least 20 dB
     - 51.4 dB
     - tt
     - extracted core (chain)
     - 46e7ac2
   * - ``power``, supply power with the LO running
     - at most 50 mW
     - 44.3 mW
     - tt
     - extracted core (chain)
     - 46e7ac2
   * - ``irr_trimmed``, image rejection after trim
     - at least 30 dB
     - 62.9 dB
     - tt
     - extracted core, codes searched on the model (trim)
     - 46e7ac2
   * - ``irr_trimmed_mismatch``, image rejection after trim, 8 mismatch samples
     - at least 30 dB
     - 40.3 dB (sample 4)
     - tt
     - extracted core, codes searched on the model (trim)
     - 46e7ac2
   * - ``phase_error``, I/Q phase error after trim, magnitude
     - at most 3 deg
     - 0.31 deg
     - tt
     - extracted core (trim)
     - 46e7ac2
   * - ``irr_untrimmed``, image rejection before trim (stretch)
     - at least 25 dB
     - 62.9 dB; 30.0 dB in sample 8
     - tt
     - extracted core (trim)
     - 46e7ac2
   * - ``p1db``, input 1 dB compression, available power, worse channel
     - at least -18 dBm
     - -11.7 dBm
     - ss_cold
     - extracted core (p1db)
     - 46e7ac2
   * - ``psrr``, supply rejection, 10 mV at 100 MHz on VCC, 8 mismatch samples
     - at least 40 dB
     - open: 57.3 dB in six samples, samples 1 and 5 refused by the record check
     - tt
     - extracted core (psrr)
     - 46e7ac2
   * - ``vce_max``, largest HBT collector-emitter voltage, RF -18 dBm, each trim word at 0, 8 and 15
     - at most 1.5 V
     - 1.354 V
     - ss_cold
     - extracted core (headroom)
     - 46e7ac2
   * - ``vbc_max``, largest HBT forward base-collector voltage, RF -18 dBm, each trim word at 0, 8 and 15
     - at most 0.4 V
     - 0.294 V
     - ss_cold
     - extracted core (headroom)
     - 46e7ac2
   * - ``mos_hv_stress``, largest terminal voltage of any sg13_hv device, RF -18 dBm, each trim word at 0, 8 and 15 (project row)
     - at most 3.3 V
     - 3.24 V
     - ff_hot
     - extracted core (headroom)
     - 46e7ac2
   * - ``mos_lv_stress``, largest terminal voltage of any sg13_lv device, RF -18 dBm, each trim word at 0, 8 and 15 (project row)
     - at most 1.5 V
     - 1.35 V
     - ff_hot
     - extracted core (headroom)
     - 46e7ac2
   * - ``lo_core_quadrature``, I/Q drive phase error at the quad bases, PTRIM 8
     - at most 5 deg
     - 0.35 deg
     - ss_cold
     - extracted core into its quads (lo_core, ``signoff/zq_lo_core.toml``)
     - 46e7ac2
   * - ``stability_lo_off``, ring left at the quad bases 5 to 10 ns after a 50 mV VCC step, LO and RF off, settle fitted out
     - at most 1 mV
     - 0.00010 mV
     - tt
     - extracted core (stability)
     - 46e7ac2
   * - ``stability_q``, Q of the least damped mode above 1 GHz in the first 2 ns after the step (project row)
     - at most 2
     - 0.68
     - ff_hot
     - extracted core (stability)
     - 46e7ac2
   * - ``model_gain``, Verilog-A model conversion gain against transistors, worse channel
     - at most 1 dB
     - 0.19 dB
     - ss_cold
     - model against the extracted core (model)
     - 46e7ac2
   * - ``nf_dsb``, double-sideband noise figure (stretch)
     - at most 12 dB
     - 13.7 dB, missed (estimate)
     - ss_cold
     - schematic, LO core left out and quads frozen, an estimate (noise)
     - 46e7ac2
   * - ``trimreg_failures``, trim register self-checking bench failures
     - at most 0
     - 0
     - tt
     - RTL in Icarus (trimreg)
     - 46e7ac2
   * - ``trimreg_reset_unknowns``, trim register outputs unknown after reset
     - at most 0
     - 0
     - tt
     - RTL in Icarus (trimreg)
     - 46e7ac2
   * - ``trimreg_violations``, trim register routing and DRC violations
     - at most 0
     - 0
     - tt
     - routed block, stock OpenROAD flow (trimreg_flow)
     - 46e7ac2
   * - ``trimreg_setup_slack``, trim register worst setup slack, 5 % derate
     - at least 0 ns
     - 9.20 ns
     - tt
     - routed block at its slow and fast Liberty corners (trimreg_flow)
     - 46e7ac2
   * - ``trimreg_hold_slack``, trim register worst hold slack, 5 % derate
     - at least 0 ns
     - 0.107 ns
     - tt
     - routed block at its slow and fast Liberty corners (trimreg_flow)
     - 46e7ac2
   * - ``trimreg_mixed_levels``, trim gates off their wanted level after reset and two frames (project row)
     - at most 0
     - 0
     - every corner
     - RTL in Icarus inside the extracted core's transient (trimreg_mixed)
     - 46e7ac2

The trim register rows are logic simulation or the flow's own static timing, which no analog corner bears on, so they are judged once and their corner is given as tt.

Main curves
-----------

The curves below are drawn by ``doc/plots.py`` from the runs of ``make datasheet`` in ``build/datasheet``, each named under its plot. They are the typical process only, and the corner figures are those of the specification table.

The runs are those of ``make datasheet`` at commit 07dbcf9, on the extracted LO core with the other blocks schematic. The working tree then differed from that commit only in doc/trim.rst, which the plot captions show as 07dbcf9-dirty. The whole target took 13 minutes with other work on the machine.

.. list-table::
   :header-rows: 1
   :widths: 12 58 12 18

   * - Run
     - Command
     - Wall time
     - Plots
   * - chain
     - ``signoff sim signoff/zarquad.toml chain --corner tt --at temp=-40,27,85 --at vdd=3.0,3.6 --samples 0 -j 2``
     - 261 s
     - ``ds_temperature.png``
   * - p1db
     - ``signoff sim signoff/zarquad.toml p1db --corner tt --samples 0 -j 1``
     - 291 s
     - ``ds_compression.png``
   * - trim
     - ``ZARQUAD_SIMULATORS=2 signoff sim signoff/zarquad.toml trim --corner tt --samples 0 -j 1``
     - 223 s
     - ``ds_compression.png`` (model), ``ds_image_rejection.png``, ``ds_if_response.png``

We looked at every chain and p1db record and the trim run's four tester records in sliding windows of one IF period. From 3 ns on, the tone of each stayed within 0.015 dB and 0.015 deg of its last window.

.. figure:: ds_temperature.png
   :width: 600px

   Conversion gain and sideband selection at codes 8 over temperature, at both supply ends, tt process, -40 dBm RF (chain run). The Q channel lies on the I channel within 0.002 dB.

The gain falls by 1.6 to 1.7 dB from -40 to 85 C and rises by 0.4 to 0.5 dB from 3.0 to 3.6 V. The supply power of the same runs is given below. The ``power`` row is specified at 3.3 V only, and at 3.6 V the macro draws more than 50 mW from 27 C up.

.. list-table::
   :header-rows: 1

   * - VCC
     - Temperature
     - Gain I / Q
     - Sideband selection
     - Power
   * - 3.0 V
     - -40 C
     - 13.69 / 13.69 dB
     - 61.2 dB
     - 36.5 mW
   * - 3.0 V
     - 27 C
     - 12.82 / 12.82 dB
     - 58.3 dB
     - 38.2 mW
   * - 3.0 V
     - 85 C
     - 11.99 / 11.99 dB
     - 57.9 dB
     - 39.3 mW
   * - 3.6 V
     - -40 C
     - 14.12 / 14.12 dB
     - 61.1 dB
     - 49.1 mW
   * - 3.6 V
     - 27 C
     - 13.30 / 13.30 dB
     - 57.7 dB
     - 50.7 mW
   * - 3.6 V
     - 85 C
     - 12.52 / 12.52 dB
     - 57.2 dB
     - 51.8 mW

.. figure:: ds_compression.png
   :width: 600px

   Conversion gain against available RF power at tt, codes 8 (p1db run), and the model's compression from the parameters that the trim run fitted.

The bench runs four powers (-40, -12, -9 and -6 dBm) and interpolates the 1 dB point of the worse channel between them, -11.1 dBm here. The model compresses only in its transconductor tanh. It sits 0.12 dB under the transistors at -40 dBm, meets them at -12 dBm and stays above them beyond, by 0.5 dB at -6 dBm, so compression figures must come from transistors.

.. figure:: ds_image_rejection.png
   :width: 600px

   Image rejection that the model predicts at every code pair for the part of the tt trim run, from ``model_grid.json`` of the trim run.

This part is the nominal one, and its image rejection at codes 8 is already 62.2 dB, so the search kept codes 8. The map shows how fast rejection falls off the right codes. One step of either word from codes 8 costs 17 to 22 dB here (a PTRIM step is about 1.7 degree at tt), and rejection stays at 30 dB or more within PTRIM 6 to 10 at GTRIM 8 and GTRIM 5 to 11 at PTRIM 8. The model's figure at a pair comes from the phase and gain error of the wanted tone alone, so at codes 8 it reads 57.8 dB where the two records on transistors give 62.2 dB.

.. figure:: ds_if_response.png
   :width: 600px

   IF response of each channel from the poles and output resistance that the trim run fitted at tt, with the 1 pF in parallel with 10 kohm load on each pin (model).

The I channel is 3 dB down at about 0.7 GHz, because the 1.22 GHz pole of the IF load adds to the pole of the followers' 157 ohm into the 1 pF loads (about 1 GHz). GTRIM moves the Q pole from 1.33 GHz (code 0) to 1.13 GHz (code 15), which adds -0.76 to +0.74 degree of Q lag at 200 MHz on top of the gain step. The trim tables carry this, so the search sees it. The model lays each GTRIM step on the Q channel alone, while on the macro the I load takes 16 - GTRIM, so away from code 8 the gain of each channel on its own differs from the plot by up to 0.6 dB (``doc/model.rst``). Their ratio is right.

.. figure:: zq_lo_core_layout.png
   :width: 600px

   The drawn LO core (``zq_lo_core``, 374.0 x 107.2 um), written by ``make layout`` from ``layout/zq_lo_core.py``.

Trim procedure
--------------

Every part is trimmed once at test. The tester measures the part's I/Q imbalance at codes 8, the code pair is searched on the Verilog-A model of ``model/zq_mixer.va`` loaded with that imbalance, and the chosen codes are then confirmed on the part. The search needs the model's parameters for the part's corner (``model_parameters.json``, written by the ``model`` and ``trim`` benches), OpenVAF and ngspice on the tester's host, and the project's Python packages. Both steps are one command of ``zarquad/trim.py``, run with the project's root on the Python path.

#. Power the macro, reset the trim register (RSTN low, then high), so that both words are 8, and drive the LO at 0 dBm.
#. Apply the wanted tone (24.2 GHz) at -40 dBm available and record I and Q, then do the same with the image tone (23.8 GHz). A record is a CSV file of time, I and Q (differential volts) that holds a whole, even number of IF periods, two at least, after the IF has settled, sampled evenly with four or more samples a period. The benches record two periods from 3 ns after the RF starts, and each of their samples is the mean over one LO period.
#. Run the search on the two records. It refuses a record that is short, uneven, not coherent with the IF or not settled (a tone that moves by more than 0.05 dB or 0.2 deg between the record's halves), and a pair whose tones land on the wrong side of I + jQ, which means I and Q or the two records are swapped. It writes the chosen codes and the capture at codes 8 to a plan file.
#. Send the frame that the search prints to the trim register and pulse SLE.
#. Record the wanted and image tones again at the chosen codes.
#. Run the report on the plan and the new records. The specification asks for an image rejection after trim of at least 30 dB and a phase error after trim of at most 3 degrees. A code of 0 or 15 is reported as range-limited, since the part may need more than the word can give.

Example
~~~~~~~

Mismatch sample 2 at tt, from the ``make trim-compare`` run at commit 9ffaf28, shows 2.17 degrees of phase error and -0.03 dB of gain error at codes 8, which is 35.0 dB of image rejection. Its records and model parameters are in ``build/trim_compare/spec/trim_compare/tt_sample_2``, and we ran the two commands by hand on copies of them, with the project's root on PYTHONPATH. Each record holds 400 samples at 25 ps from 3 to 13 ns::

    # wanted_before: 24.2 GHz, PTRIM 8, GTRIM 8
    time_s,i_v,q_v
    3e-09,-0.0131676924769,-0.0210092846616

The search ran the model at all 256 code pairs in 39 s on three simulators::

    $ python3 -m zarquad.trim search model_parameters.json wanted_before.csv image_before.csv \
          --work model --out part.json
    PTRIM = 7
    GTRIM = 8
    frame = 0111 1000
    irr_before_db = 34.98
    irr_predicted_db = 46.16

The frame ``0111 1000`` is PTRIM and then GTRIM, most significant bit first. After it is loaded, the records at the chosen codes give::

    $ python3 -m zarquad.trim report part.json wanted_p7_g8.csv image_model.csv
    PTRIM = 7
    GTRIM = 8
    irr_before_db = 34.98
    irr_after_db = 48.62
    phase_err_before_deg = 2.174
    phase_err_after_deg = 0.527

One PTRIM step (about 1.7 degrees at tt) takes most of the phase error out. On transistors no pair within two codes of PTRIM 7 and GTRIM 8 does better (doc/trim.rst). The row ``irr_trimmed_mismatch`` judges the whole procedure over eight mismatch samples at tt.

Estimates and open items
------------------------

The noise figure is an estimate. ngspice has no periodic noise analysis, so the ``noise`` bench leaves the LO core out, holds each quad in one switch state with DC levels at its bases, and runs ``.noise`` on that frozen circuit. It takes the output noise at the IF over two sidebands of source noise carried by 2/pi of the frozen gain. The row ``nf_dsb`` is a stretch goal of at most 12 dB, and the estimate misses it (13.3 dB at tt and 13.7 dB at ss_cold in ``signoff sim`` runs at commit 8fb380c). No attempt to lower it has been made yet.

The curves of the image rejection map, the IF response and the model line of the compression plot come from the Verilog-A model. The model is checked against transistors only for its conversion gain (row ``model_gain``) and, in ``doc/model.rst``, for the phase and gain error at two code pairs.

``signoff/pending`` lists these open items, besides the CI run time.

- The ``psrr`` row is open, because in two of the eight mismatch samples (1 and 5) the record check refuses the ripple record: one channel's ripple tone moves by 0.052 to 0.088 dB or up to 0.26 degree between the record's halves. The six other samples give 57.3 to 67.0 dB against the 40 dB limit (clean-clone CI run of commit 46e7ac2). Supply rejection is therefore not signed off.
- Under ``gtrim_span``, the gain trim covers four sigma of the gain spread plus its offset at every corner (0.87 dB at ss_cold, ``make mismatch`` at commit 3d95fc0), but its largest step exceeds 0.16 dB at two crossings (0.167 dB at ff_cold_high and 0.172 dB at passives_wcs, ``make crossings`` at commit 0415d10) and in three of the eight mismatch samples (0.161 to 0.164 dB). The tt trim run of this datasheet reads -1.08/+1.24 dB in steps of at most 0.158 dB.

- Under ``rc_trim_span``, the LO core extracted with wire resistance (``make rc-check``, outside CI) keeps only 77 % of the phase trim's span at tt and 68 % at ss_cold, and its quadrature error at PTRIM 8 grows from 0.35 to 0.69 degree at ss_cold. The supply holds in the same run: no stage's load sits more than 4.8 mV under VCC, no tail more than 2.1 mV over ground, and both limiters draw within 2.5 % of their current without resistance (``doc/corners.rst``).
- Three findings of the design review of the built macro on the trim procedure are open: pairs are still ranked by the rejection that the wanted record predicts, the part is still trimmed again at every corner with a model fitted from its own block runs, and the records are still short, noiseless and without a header. Until they are closed, the image rejection after trim in this table is what the present procedure gives on transistors, not what a tester would get.

The other blocks of the macro are still schematic, and only the LO core is simulated from its extracted netlist. Every figure here holds for that netlist.
