Production trim
===============

Every part is trimmed once, at test, and the two codes are then loaded into the trim register at power-up. The tester drives the RF input with one tone at 24.2 GHz (the wanted tone, LO plus 200 MHz) and then one at 23.8 GHz (the image, LO minus 200 MHz), both at -40 dBm available, with the LO at 24.0 GHz and 0 dBm and both trim words at 8. It captures I and Q of each tone at the IF pins, so the procedure gets four waveforms in two records. A record is a CSV file of time and the two differential IF voltages, two IF periods long after the part has settled.

The procedure is product code in ``zarquad/trim.py``, with a command-line entry for the test floor.

Steps
-----

1. The two records at codes 8 are read and checked. A record that is short, unevenly sampled, garbled, not coherent with the 200 MHz IF or not settled is refused, and so is a pair in the wrong order: the wanted tone must come out on the upper side of I + jQ and the image tone on the lower side, which catches I and Q swapped as well as the two records swapped.
2. The phase error (lag of Q behind I, less 90 deg) and the gain error (Q over I) of the wanted record, and the image rejection of the pair, are the part's imbalance before trim.
3. The imbalance is loaded into the Verilog-A model (``doc/model.rst``) of the part's corner, in place of the model's own imbalance at codes 8.
4. The model is run at all 256 code pairs, one short transient of the wanted tone each. Both tones land on the same IF, so the image rejection of a pair follows from its phase and gain error. The pair with the highest image rejection wins, and among equal pairs the one nearest codes 8.
5. The chosen codes and the register frame (PTRIM first, each word MSB first) are written out.
6. The tester loads the frame, captures the two records again at the chosen codes, and a second call reports image rejection and phase error before and after trim. A code at 0 or 15 is reported as range-limited, because the part may have wanted more.

Example
-------

Mismatch sample 2 at tt from the ``make trim-compare`` run at commit 9ffaf28 shows 2.17 deg of phase error and -0.03 dB of gain error at codes 8, which is 35.0 dB of image rejection. Its records and model parameters are in ``build/trim_compare/spec/trim_compare/tt_sample_2``, and the two calls were run by hand on copies of them::

    $ python3 -m zarquad.trim search model_parameters.json wanted_before.csv image_before.csv --work model --out part.json
    PTRIM = 7
    GTRIM = 8
    frame = 0111 1000
    irr_before_db = 34.98
    irr_predicted_db = 46.16

    $ python3 -m zarquad.trim report part.json wanted_p7_g8.csv image_model.csv
    PTRIM = 7
    GTRIM = 8
    irr_before_db = 34.98
    irr_after_db = 48.62
    phase_err_before_deg = 2.174
    phase_err_after_deg = 0.527

The search took 39 s on three simulators. One PTRIM step (1.65 deg at tt) takes most of the phase error out, and the remaining 0.5 deg is less than half a step, so no pair does better. With the two records given the other way round, the search stops with ``trim: the wanted record's tone is on the lower side of I + jQ: I and Q swapped, or the image record given as the wanted one`` and exit code 1, and writes no codes.

On transistors
--------------

The ``trim`` bench runs the same steps on the transistor netlist at every corner and on eight mismatch parts at tt: it captures the two records on transistors, fits the model from the part's own block runs (transconductors, the LO core into its quads, the IF loads through the real level shifters), searches on the model, and records again at the chosen codes. When the model keeps codes 8, the records at codes 8 are the confirmation. Rows ``irr_trimmed``, ``irr_trimmed_mismatch`` and ``phase_error`` are judged on the records after trim.

The search takes about 40 to 50 s on three simulators (256 transients of 13 ns, about 0.45 s each), and a whole trim run at tt about 5.5 minutes (``signoff sim`` at commit 085feef).

Model choice against transistors
--------------------------------

``make trim-compare`` runs the search on two mismatch parts at tt and then records the wanted tone on transistors at every code pair within two codes of the model's choice (25 pairs), and the image tone at the model's choice and at the best of those pairs.

.. list-table::
   :header-rows: 1

   * - Part (tt, commit 9ffaf28)
     - Before trim
     - Model's choice, predicted
     - Best pair on transistors
     - Image rejection at the model's choice
     - Shortfall
   * - mismatch sample 1
     - 42.6 dB (-0.11 deg, +0.11 dB)
     - PTRIM 8, GTRIM 9, 51.8 dB
     - PTRIM 8, GTRIM 9
     - 45.7 dB
     - 0 dB
   * - mismatch sample 2
     - 35.0 dB (+2.17 deg, -0.03 dB)
     - PTRIM 7, GTRIM 8, 46.2 dB
     - PTRIM 7, GTRIM 8
     - 48.6 dB
     - 0 dB

In both parts the model picked the best of the 25 transistor pairs, so the search on the model loses nothing against an exhaustive search on transistors there. The best pair was ranked by the image rejection that the wanted record's imbalance predicts, and the two ends were confirmed with the image record. The model's prediction at its own choice sits 2 to 6 dB off the transistors' figure, because at 45 to 50 dB a few hundredths of a dB and tenths of a degree decide the figure, and these are below what the model's fits resolve. Two parts are a small draw, and the run took about 35 minutes on three simulators, so it stays outside CI.
