Verilog-A model
===============

``model/zq_mixer.va`` is a behavioural model of the whole macro in continuous-time Verilog-A, compiled by OpenVAF. It has the ports of ``zq_mixer``, so a deck can take either. The trim procedure loads a part's measured imbalance into it and searches the 256 code pairs on it, and the ``model`` bench checks it against transistors at every corner (row ``model_gain``, at most 1 dB).

We keep the model to what the trim needs: conversion gain, the I/Q phase and gain at the IF, the per-code steps of both trim words and the IF poles. It has no noise, no supply rejection and no supply current, and it compresses only in the transconductor. OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives wrong results with them, so the model uses none of them.

Equations
---------

Each trim bit is read from its pin against half of VDDL, and a 16-entry table is interpolated linearly in each bit, so a word on exact levels picks its own entry::

    b_k = (1 + tanh((V(trim_k) - V(vddl)/2) / v_edge)) / 2

The Q phase of the LO is made from the derivative of the LO at the pins and rotated by the PTRIM step and the part's own phase error. Both phases are then limited::

    v_lo = V(lop, lon)
    q_lo = d(v_lo)/dt / (2 pi f_lo)
    phi  = phase_error_deg + ptrim_deg[PTRIM]
    s_i  = tanh(lo_gain * v_lo)
    s_q  = tanh(lo_gain * (q_lo cos(phi) - v_lo sin(phi)))

The RF current compresses as tanh and is multiplied by each limited LO. The Q channel carries the gain error and the gain steps of both words::

    i_rf = i_sat tanh(gm V(rfp, rfn) / i_sat)
    g_q  = 10^((gain_error_db + ptrim_db[PTRIM] + gtrim_db[GTRIM]) / 20)
    i_i  = i_rf s_i
    i_q  = g_q i_rf s_q

Each channel has one IF pole on an internal node. The I pole is ``f_if`` and the Q pole moves with GTRIM::

    v_i + dv_i/dt / (2 pi f_if)               = -r_if i_i
    v_q + dv_q/dt / (2 pi gtrim_pole[GTRIM])  = -r_if i_q

Every IF pin is driven through ``r_out`` from ``v_out ± v/2``, so the 1 pF in parallel with 10 kohm on each pin adds the second pole that the source followers see on the macro. LOP, LON, RFP and RFN are each terminated in 50 ohm to GND, and IBIAS in 9 kohm, which puts it near its 0.9 V. VCC is not used.

For a small RF tone the conversion gain of the I channel is ``gm · F(lo_gain · 0.447 V) / 2 · |Z|``, where ``F(x)`` is the fundamental of ``tanh(x cos t)`` (x for small x, 4/pi for large x), 0.447 V is the differential LO amplitude at the model's pins for 0 dBm available, and ``Z`` is the pole and the output divider at 200 MHz.

Parameters
----------

The bench fits every parameter afresh at its own corner from three block runs, and writes them to ``model_parameters.spice`` and ``model_parameters.json`` in its run folder. No result is shared between benches or runs.

.. list-table::
   :header-rows: 1
   :widths: 18 8 44 30

   * - Parameter
     - Unit
     - Meaning
     - Block run
   * - gm
     - S
     - differential collector current over differential RF pin voltage, small signal, 24.2 GHz
     - gm run, -40 dBm
   * - i_sat
     - A
     - current at which the tanh of the transconductor saturates
     - gm run, -40 to -6 dBm
   * - lo_gain
     - 1/V
     - argument of the LO tanh per volt at the pins, set so that the limited LO's fundamental gives the quads' own conversion (IF current over RF current)
     - quad run at PTRIM 8, with the gm at 27 GHz from the gm run
   * - r_if, f_if
     - ohm, Hz
     - I channel at GTRIM 8: open-circuit transimpedance from the quad current to the pins, and its pole
     - IF run, I channel at code 8
   * - r_out
     - ohm
     - output resistance of each pin, the real part of the follower's output impedance at 200 MHz
     - IF run, differential probe at the pins
   * - v_out
     - V
     - open-circuit output common mode
     - IF run, pin level at code 8 with the 10 kohm loads
   * - phase_error_deg
     - deg
     - Q lead of the LO beyond 90 deg at codes 8, the part's own
     - quad run at PTRIM 8
   * - gain_error_db
     - dB
     - Q over I gain at codes 8, before the IF poles
     - quad run and IF run at code 8
   * - ptrim_deg_0 to _15
     - deg
     - added lag of Q behind I at the IF for each PTRIM code, 0 at code 8
     - quad run, each code
   * - ptrim_db_0 to _15
     - dB
     - added Q over I gain for each PTRIM code, 0 at code 8
     - quad run, each code
   * - gtrim_db_0 to _15
     - dB
     - added Q over I gain for each GTRIM code, 0 at code 8
     - IF run, each code
   * - gtrim_pole_0 to _15
     - Hz
     - Q channel pole at each GTRIM code
     - IF run, each code
   * - f_lo, r_lo, r_rf, r_bias, v_edge
     - Hz, ohm, ohm, ohm, V
     - LO frequency and pin terminations, fixed at 24 GHz, 50 ohm, 50 ohm, 9 kohm and 20 mV
     - none

The three block runs use the cells that the bench lists and ``zq_bias`` for every bias level. None of them contains the whole chain.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Run
     - Blocks
     - What is read
   * - gm (``benches/model_gm.inc``)
     - zq_rfin and both zq_gm, collectors held at the quad emitter level (VCC - 1.42 V)
     - fundamental of the differential collector current against the RF pin amplitude at six powers at 24.2 GHz, and at -40 dBm at 27 GHz
   * - quad (``benches/model_quad.inc``)
     - extracted zq_lo_core into both zq_quad, fed by zq_rfin and zq_gm, quad outputs held at the IF node level (VCC - 0.6 V)
     - quad output currents of both channels at a 3 GHz IF (RF 27 GHz) for each PTRIM code, as in the trim bench's PTRIM table, and the drive amplitude at the quad bases
   * - IF (``benches/model_if.inc``)
     - zq_rfin, zq_gm and both zq_quad held in one switch state, zq_ifload through five zq_ls, four zq_sf into the pin loads, the macro's wire estimates
     - AC transimpedance at 200 MHz from the quad emitter currents to each channel's pins for each GTRIM code, the differential output impedance, and the pin level

The quad run's records hold two IF periods after 12 LO periods, and each sample is the mean over one LO period, which takes a 3 GHz tone down by 0.22 dB. The bench divides that out of the conversion. A record of either block run that moves between its halves is refused by the record check, as every chain record is. The gm sweep stops at -6 dBm, because at -3 dBm the collector current still drifts after 2 ns at ss_cold.

The GTRIM steps are the Q over I ratio of the IF run laid on the Q channel, while the I channel keeps its response at code 8. The ratio is what the trim needs, but on the macro the I bank takes 16 - GTRIM, so away from code 8 the gain of each channel on its own is off by up to 0.6 dB (at GTRIM 0 and 15 at tt).

Running the model for one code pair
-----------------------------------

From Python, with the parameters of the part's corner (for example ``model_parameters.json`` of a model bench run)::

    from zarquad import model

    nominal = model.Parameters.load("model_parameters.json")
    part = nominal.loaded(phase_error_deg=2.4, gain_error_db=-0.5)
    model.compile_model("build/trim/model")
    capture = model.capture("build/trim/model", part, ptrim=5, gtrim=12, vdd=3.3, vddl=1.2)
    print(capture.phase_error_deg, capture.gain_error_db, capture.rejection_db)

``loaded`` sets the part's own imbalance so that the model at codes 8 shows exactly the phase and gain error measured on the tester at the IF. ``capture`` runs a wanted (24.2 GHz) and an image (23.8 GHz) transient of the model in the harness of ``benches/harness.inc`` and returns the trim procedure's ``Capture``. One transient is 13 ns (3 ns of settling and two IF periods) at 48 steps an LO period and takes about 0.5 s of ngspice. ``model.run`` gives the IF record of one transient, and ``Parameters.imbalance`` gives the same phase and gain errors from the equations without a simulation.

Figures
-------

The clean-clone CI run of commit 4ded097, after the trim keepers became 0.6/0.13 um and the phase step grew, gave these figures:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - conversion gain I / Q, transistors (dB)
     - 13.07 / 13.07
     - 13.47 / 13.47
     - 12.65 / 12.65
   * - conversion gain I / Q, model (dB)
     - 12.92 / 12.93
     - 13.28 / 13.28
     - 12.63 / 12.63
   * - ``cg_error_db``, worse channel (row ``model_gain``, at most 1 dB)
     - 0.152
     - 0.189
     - 0.020
   * - phase error at codes 8, transistors / model (deg)
     - 0.145 / 0.204
     - 0.075 / 0.142
     - -0.051 / -0.027
   * - image rejection at PTRIM 12, GTRIM 4, transistors / model (dB)
     - 22.96 / 22.76
     - 23.59 / 23.54
     - 23.61 / 23.47
   * - phase error there, transistors / model (deg)
     - 6.32 / 6.45
     - 5.71 / 5.82
     - 5.58 / 5.64
   * - gain error there, transistors / model (dB)
     - 0.623 / 0.648
     - 0.622 / 0.607
     - 0.611 / 0.636

The earlier runs below, with 0.15/1 um keepers, show the same agreement at a smaller phase step.

The figures below are from ``signoff sim signoff/zarquad.toml model --corner CORNER`` on commit f926878, one corner a run, with the LO core extracted and the other blocks schematic. Off nominal is PTRIM 12 and GTRIM 4. Image rejection there depends on the size of the phase and gain errors and hardly on their signs (from the equations with the parameters of these runs, a PTRIM table of the wrong sign would move it by only 0.6 to 1.1 dB), so the bench prints the signed errors at that pair beside it, and a table of the wrong sign shows there at once.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - conversion gain I / Q, transistors (dB)
     - 13.08 / 13.08
     - 13.47 / 13.47
     - 12.65 / 12.65
   * - conversion gain I / Q, model (dB)
     - 12.91 / 12.91
     - 13.28 / 13.28
     - 12.62 / 12.63
   * - ``cg_error_db``, worse channel (row ``model_gain``, at most 1 dB)
     - 0.166
     - 0.188
     - 0.029
   * - phase error at codes 8, transistors / model (deg)
     - 0.135 / 0.188
     - 0.070 / 0.146
     - -0.055 / -0.032
   * - gain error at codes 8, transistors / model (dB)
     - -0.002 / 0.002
     - -0.004 / -0.002
     - 0.000 / 0.005
   * - image rejection at PTRIM 12, GTRIM 4, transistors / model (dB)
     - 26.22 / 26.04
     - 26.80 / 26.76
     - 26.71 / 26.57
   * - phase error there, transistors / model (deg)
     - 3.03 / 3.17
     - 2.55 / 2.72
     - 2.55 / 2.60
   * - gain error there, transistors / model (dB)
     - 0.631 / 0.637
     - 0.628 / 0.613
     - 0.620 / 0.634
   * - wall time of the run (s)
     - 159
     - 268
     - 164

The fitted parameters of the same runs:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - gm (mS), i_sat (mA)
     - 11.88, 2.40
     - 11.55, 2.19
     - 12.24, 2.55
   * - LO swing, lo_gain times 0.447 V
     - 2.74
     - 2.57
     - 3.37
   * - drive at the quad bases, I channel (V peak differential)
     - 0.371
     - 0.317
     - 0.418
   * - r_if (ohm), f_if (GHz)
     - 658.5, 1.218
     - 715.2, 1.104
     - 602.8, 1.347
   * - r_out (ohm), v_out (V)
     - 157.3, 1.656
     - 150.8, 1.334
     - 162.5, 1.996
   * - phase_error_deg, gain_error_db
     - 0.077, 0.003
     - 0.016, -0.001
     - -0.140, 0.007
   * - PTRIM span (deg)
     - -6.94 / +5.99
     - -6.04 / +5.21
     - -6.34 / +5.46
   * - GTRIM span (dB)
     - -1.08 / +1.24
     - -1.08 / +1.24
     - -1.06 / +1.21
   * - Q pole over GTRIM (GHz)
     - 1.127 to 1.328
     - 1.032 to 1.188
     - 1.227 to 1.499

Every record behind these figures was settled by the record check, and we looked at each in sliding windows of one IF period: from 3 ns on, the tone of every chain and model record stayed within 0.009 dB and 0.02 deg of its last window. The model sits 0.03 to 0.19 dB under the transistors, and its phase error at PTRIM 12 and GTRIM 4 is 0.05 to 0.18 deg larger. The PTRIM span read from the quad currents at tt (-6.9/+6.0 deg) is wider than the trim bench's (-6.6/+5.7 deg), which reads the IF load nodes, and we have not yet found why.
