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

A part whose records at codes 8 give 3.0 deg of phase error and 0.5 dB of gain error (28.2 dB of image rejection) is trimmed like this::

    python3 -m zarquad.trim search tt/model_parameters.json wanted_8_8.csv image_8_8.csv --out part.json
    PTRIM = 4
    GTRIM = 5
    frame = 0100 0101
    irr_before_db = 28.20
    irr_predicted_db = 52.10

    python3 -m zarquad.trim report part.json wanted_4_5.csv image_4_5.csv
    PTRIM = 4
    GTRIM = 5
    irr_before_db = 28.20
    irr_after_db = 49.80
    phase_err_before_deg = 3.000
    phase_err_after_deg = 0.210

The figures after trim in this example are illustrative of the format; measured ones are in the next sections. A bad input file ends the call with a message that starts with ``trim:`` and a non-zero exit code, and writes no codes.

On transistors
--------------

The ``trim`` bench runs the same steps on the transistor netlist at every corner and on eight mismatch parts at tt: it captures the two records on transistors, fits the model from the part's own block runs (transconductors, the LO core into its quads, the IF loads through the real level shifters), searches on the model, and records again at the chosen codes. When the model keeps codes 8, the records at codes 8 are the confirmation. Rows ``irr_trimmed``, ``irr_trimmed_mismatch`` and ``phase_error`` are judged on the records after trim.

The search takes about 50 s on three simulators (256 transients of 13 ns, about 0.45 s each), and a whole trim run at tt about 5.5 minutes.

Model choice against transistors
--------------------------------

``make trim-compare`` runs the search on two mismatch parts at tt and then records the wanted tone on transistors at every code pair within two codes of the model's choice (25 pairs), and the image tone at the model's choice and at the best of those pairs.
