Trim register
=============

zq_trim_reg holds PTRIM and GTRIM for the macro. It is a serial shift register with a parallel latch, clocked from the tester or the transceiver's controller, and both words reset to 8. It is built from ``rtl/zq_trim_reg.sv`` on the kit's sg13g2 standard cells, as the last section describes. Its serial frame is fixed here so that the tester, the trim procedure and the register's testbench read it the same way.

Pins
----

.. list-table::
   :header-rows: 1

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
     - asynchronous reset, active low, loads 8 into both latched words and clears the shift register
   * - SDO
     - output
     - last bit of the shift register, changes on the falling edge of SCLK
   * - PTRIM[3:0], GTRIM[3:0]
     - output
     - latched words to the macro

Frame
-----

A frame is 8 bits, PTRIM first and each word most significant bit first::

    SDI:  P3 P2 P1 P0 G3 G2 G1 G0

After eight rising edges of SCLK the shift register holds the frame, and the latched words follow it while SLE is high. SLE must rise at least 20 ns after the last rising SCLK edge and stay high for at least 20 ns, and SCLK must stay low while SLE is high. Shifting never disturbs the latched words.

For example, the tester that wants PTRIM = 3 and GTRIM = 12 sends ``0011 1100``. A register that loaded PTRIM = 12 and GTRIM = 3 from this frame has its word order swapped, and one that loaded PTRIM = 12 and GTRIM = 3 from ``1100 0011`` has its bit order reversed. The testbench therefore loads unequal words whose bit patterns are not palindromes, such as 3 and 12 and then 1 and 14, and reads them back through SDO.

Build and checks
----------------

``rtl/zq_trim_reg.sv`` holds eight flip-flops that shift on the rising SCLK edge, one flip-flop on the falling edge that drives SDO from the last of them, and eight latches open while SLE is high. RSTN clears the flip-flops and loads 8 into the latches through their own reset pins (sg13g2_dlhrq_1, the two bits that reset to 1 stored inverted), so SLE alone opens the latches and the release of RSTN does not race their data.

``make trimreg`` runs both benches below through ``signoff sim``, which closes the five trimreg rows of the specification.

The bench ``trimreg`` (``benches/trimreg.py``) compiles two benches in Icarus (``iverilog -g2012``) and runs them in ``vvp``. ``benches/trimreg/zq_trim_reg_tb.sv`` resets the register, checks 8 and 8 and a cleared shift register, then sends frames at 10 MHz: 3 and 12, 1 and 14, and PTRIM = k with GTRIM = 15 - k for k = 0 to 15, so that every code of each word is loaded once. While each frame is shifted in, it reads the previous frame back through SDO, sampled before each rising edge, checks that SDO does not move on a rising edge and that the latched words do not move, and after SLE it checks the new words. It prints ``failures = N``. ``benches/trimreg/zq_trim_reg_reset_tb.sv`` asserts RSTN from power-up with SLE low, again with SLE high, while SCLK toggles with SDI unknown, and after a loaded frame, and counts every unknown (x or z) output bit at 19 instants during and after the resets as ``reset_unknowns = N``. The script exits non-zero when Icarus is missing, a compile or a run fails, or a run ends without its figure.

The bench ``trimreg_flow`` (``benches/trimreg_flow.py``) runs the kit's stock OpenROAD flow under ``$FLOW_HOME`` with ``flow/trimreg/config.mk`` on two cores, then the flow's KLayout DRC (``make drc``, the sg13g2_minimal deck), then ``flow/trimreg/sta.tcl``, which times the routed block from its extracted wiring at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners at once. The flow's own ``make lvs`` fails as installed and is not run, so the routed layout is not compared with its netlist here. Flow settings: CORNERS slow and fast, HOLD_SLACK_MARGIN 0.1 ns, CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100 for Liberty's fanout limit of 8, tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 with a global routing layer adjustment of 0.3, fillers without decap cells, and a 100 um square core in a 135 um die, since the stock grid's TopMetal straps do not fit a core 52 um wide (PDN-0185). The constraints (``flow/trimreg/constraint.sdc``) time SCLK at 20 MHz, twice its limit, and SLE as a clock that is high while SCLK is low, rising 25 ns after the rising SCLK edge and falling at the next one, so that the latches' hold check covers the shift register moving at the edge where they close. SDI and RSTN change 5 to 15 ns after SCLK falls, SDO has 10 ns of setup at the receiver's rising edge, the latched words reach the pins within an SLE period, the clock uncertainty is 0.25 ns, and every delay is derated by 5 % (late 1.05, early 0.95). ``violations`` adds the detailed router's DRC errors, KLayout DRC markers, antenna violations, slew, capacitance and fanout violations at either corner, and every line that ``check_setup -verbose`` prints (unclocked registers, unconstrained endpoints, ports without a budget). KLayout's global density and coverage rules (15 markers on this block) are printed apart as ``klayout_density_markers`` and not counted, because they are judged over the whole chip with its fill.

Figures of ``signoff sim signoff/zarquad.toml trimreg`` and ``signoff sim signoff/zarquad.toml trimreg_flow`` at commit 1348b18:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failures
     - 0, in 496 checks
     - at most 0
   * - reset_unknowns
     - 0, in 19 samples of the 9 output bits
     - at most 0
   * - violations
     - 0 (router DRC 0, KLayout DRC 0, antenna 0, slew, capacitance and fanout 0, check_setup 0); 15 density markers apart
     - at most 0
   * - setup_slack_ns
     - 9.20 ns at slow (9.55 ns at fast): RSTN's recovery at the shift register
     - at least 0
   * - hold_slack_ns
     - 0.107 ns at fast (0.606 ns at slow): shift register flip-flop to flip-flop, repaired to the 0.1 ns margin; 0.134 ns at a latch
     - at least 0
   * - cells
     - 58 standard cells, 1145 um2: 9 flip-flops, 8 latches, 5 inverters, 6 clock buffers and a dummy clock load, 16 hold delay cells, 11 port buffers and 2 buffers that split the fanout of RSTN
     -
   * - wall time
     - 1.7 s for trimreg, 113 s for trimreg_flow (40 s in the flow's steps)
     -

The planted fault ``tests/faults/trimreg_words_swapped.patch`` makes the latches take PTRIM from the last four bits of the frame and GTRIM from the first four. The bench then reads 12 and 3 for the frame of 3 and 12, and ``signoff run --only faults`` on a scratch configuration holding only this bench and this fault reported it caught by trimreg_failures with 307 failures.

In the macro
------------

The bench ``trimreg_mixed`` (``benches/trimreg_mixed.sp``) runs the register inside the macro's own transient, with ngspice's d_cosim model hosting the Icarus simulation, and checks that the latched codes reach the trim switches. The deck compiles ``rtl/zq_trim_reg.sv`` with the wrapper ``benches/trimreg/zq_trim_reg_cosim.sv`` in its run folder, so every run simulates the RTL as it stands. The wrapper gives d_cosim one input vector (SCLK, SDI, SLE, RSTN), one output vector (SDO, PTRIM, GTRIM) and the timescale it needs. ngspice maps the nodes of each vector most significant bit first.

The serial lines come from sources with 1 ns edges through 50 ohm and 1 pF, and enter the register through an ADC bridge with a single threshold at VDDL/2. We do not give the bridge two thresholds, because a level between them reaches Icarus as x, and Icarus takes 0 to x and then x to 1 as two rising SCLK edges. The register's outputs leave through a DAC bridge that swings from 0 V to VDDL in 300 ps, with 500 ohm for each output driver, into the macro's PTRIM and GTRIM pins. VDDL is the corner's ``vddl`` throughout. Supplies, IBIAS and the IF loads are those of ``benches/harness.inc``, whose fixed trim sources the deck leaves out, and the LO and RF sources stay at 0 V.

The deck resets the register from power-up, releases RSTN at 100 ns and sends two frames at 10 MHz. The first holds PTRIM = 3 and GTRIM = 13 (``0011 1101``). A register with its words swapped would load 13 and 3, one with each word's bits reversed 12 and 11, and one that shifts the frame in backwards 11 and 12. The second frame holds the complements, 12 and 2, so every gate is seen at both of its levels. SDI moves 10 ns after each falling SCLK edge, and SLE is high for 100 ns from 100 ns after each frame's last rising edge. The 16 trim gates are read at 990 ns against 8 and 8, at 1990 ns against the first frame's codes and at 2990 ns against the second's. The first two readings are the last instants before an SLE pulse, at the end of a frame being shifted in, so they also show that shifting leaves the latched words alone. ``wrong_levels`` counts the gates away from their wanted level over the three readings, 48 in all.

.. list-table::
   :header-rows: 1

   * - Gates
     - Bit set
     - Bit clear
     - Margin
   * - ``xdut.xlo.pgate0`` to ``pgate3`` (I bank)
     - VDDL
     - GND
     - 0.1 V
   * - ``xdut.xlo.pbar0`` to ``pbar3`` (Q bank)
     - GND
     - VDDL
     - 0.1 V
   * - ``xdut.gh0`` to ``gh3`` (I load)
     - vtop (switch off)
     - ``xbias.vclamp`` (switch on)
     - 0.2 V
   * - ``xdut.gl0`` to ``gl3`` (Q load)
     - ``xbias.vclamp`` (switch on)
     - vtop (switch off)
     - 0.2 V

The shifter levels are those of ``zq_ls``. An output whose pull-down is off returns to vtop, and a pulled output stops on the clamp, near VCC - 2.1 V, which ``zq_bias`` copies on ``vclamp``. At ss_cold the pulled output sits 0.12 V above ``vclamp``, because ``vcasp`` reaches GND there. The 0.2 V margin is less than half the smallest switch margin that ``benches/blocks/ls_tb.sp`` reports at the crossings (0.45 V off).

Note that the operating point sees every register output low, since d_cosim's outputs start at 0 before Icarus runs. The reset code reaches the pins about 1 ns into the transient, long before the first reading.

Figures of ``signoff sim signoff/zarquad.toml trimreg_mixed`` at commit 3823eee, one corner at a time:

.. list-table::
   :header-rows: 1

   * - Corner
     - wrong_levels
     - Largest PTRIM gate error
     - Largest shifter error
     - Wall time
   * - tt
     - 0
     - 9 uV
     - 38 mV
     - 27 s
   * - ss_cold
     - 0
     - 6 uV
     - 117 mV
     - 25 s
   * - ff_hot
     - 0
     - 42 uV
     - 13 mV
     - 34 s

In the waveforms of these runs SDI was steady from 39.5 ns before to 60.5 ns after each rising SCLK edge, and SDO gave back the first frame while the second was shifted in. The trim pins moved 2.3 to 2.5 ns after SLE rose, and ``pgate0`` and ``pbar0`` switched in 0.25 to 0.43 ns (10 to 90 %). Every gate was within 10 mV of its final level 97 ns after SLE rose. The slowest are the shifter outputs returning to vtop on their small load currents.

To see that the count catches a broken register, we ran the ff_hot deck of that commit by hand with altered copies. The words swapped as in ``tests/faults/trimreg_words_swapped.patch`` gave 24, a frame shifted in backwards 8, each word's bits reversed in the wrapper 32, an ADC bridge whose threshold the lines never reach 16, and a DAC bridge held at 0 V 20. Without the compiled register ngspice printed "Unable to open input file", which voids the run.
