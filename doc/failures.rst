Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from the block testbenches under benches/blocks at tt unless an entry says otherwise.

LO path
-------

Uneven phase-trim steps
   The first bank scaled its keepers and multi-finger switches with the bit weight, and the steps came out between 0.53 and 0.81 degrees. The devices did not scale linearly with width. Every bit is now built from identical unit cells, one floating switch and two keepers each.

Code 8 off quadrature
   Code 8 sat at 90.2 degrees because the I bank had one unit fewer than the Q bank, so the two phases were loaded unequally. The I bank now carries one dummy unit that is always off, and both banks hold 8 units on and 8 off at code 8.

Larger trim caps did not widen the span
   The standing load of the bank dominated the filter output, so larger units moved the phase less than expected. The unit and switch were resized together instead (next entry).

Phase span collapsed at ss_cold
   At ss_cold with VDDL at 1.08 V the switches were too resistive, and the span fell to -4.4/+3.9 degrees. The switches were widened from 0.9 to 1.4 um and the unit capacitor trimmed to 1.5 um square, which restored -6.1/+5.4 degrees at ss_cold.

Limiter Vce above 1.3 V at ss_cold
   With Nx=1 in every limiter stage the collector-emitter voltage reached 1.36 V at ss_cold, because the stages are DC coupled from the LO common mode up to the quad base level. Stages 2 and 3 now use Nx=2, the quad-base high level sits at VCC - 0.59 V, and stages 1 and 2 swing less. The worst case is now 1.307 V at ss_cold and PTRIM 15, which is still 7 mV over the plan's limiter window and is listed.

Phase spread of the limiters
   Over 30 mismatch samples at tt the LO core alone gave 2.05 degrees sigma of I/Q drive phase, against 0.5 degree planned. Giving mismatch to one device group at a time (LO core bench, fixed seeds 1 to 30) showed the stage 2 HBTs at 2.18 degrees and stage 3 at 1.32, because the chain's delay at 24 GHz moves with each device's own capacitance and one npn13G2 instance draws 10 % area sigma whatever its Nx. Every limiter HBT is now a single Nx=1 with lower stage 1 and 2 loads, which gave 0.96 degree at tt and 1.00 at ss_cold.

Splitting the limiter HBTs
   Two Nx=1 in parallel in place of each Nx=2 gave 2.19 degrees against 2.05, because the extra capacitance lengthened the delay as much as the averaging shrank each draw. A single Nx=1 with lower loads was kept.

Limiter Vce checked on a stand-in bias
   The LO core block bench set vlo from its own source at VCC - 1.6 V, while zq_bias gives VCC - 1.63 V at ss_cold and VCC - 1.54 V at ff_hot, so a design inside the Vce window there read 1.34 V with the real bias and quads. Vce is now read only with zq_bias and the real quads, and vlo was raised by 30 mV.

Phase trim span short of four sigma
   The whole chain spreads more than the LO core (1.53 degrees sigma at tt and 1.85 at ss_cold over 30 samples), so the 4.1 fF unit's -6.4/+5.5 degrees at ss_cold fell short of four sigma. Larger units alone barely helped, since the switch's on-resistance at ss_cold limits them, and the unit became 7.9 fF with a 3.8 um switch (-7.9/+6.7 degrees at ss_cold). The transconductor was found to carry about 1 degree of the spread (next section).

Phase trim span held back by its keepers
   Four attempts on the units and the wiring left the span at the IF at -5.6/+4.8 deg at ss_cold against four sigma of 7.8 deg: 4.1 fF units, 7.9 fF units with 3.8 um switches, a floorplan that cut the wiring on each filter output from 35 to 26 fF, and 10.9 fF units with 4.5 um switches (-6.8/+5.9 deg at ss_cold, not adopted). A larger bank buys little, because each unit moves the phase less the more the bank holds. The lever turned out to be the keepers. A 0.15/1 um keeper leaves the bottom plate of an off unit nearly floating (about 20 kohm), so an off unit is a small series capacitance. With a short keeper the off unit is a MIM into about 1.5 kohm, a lossy branch whose loading differs from the on unit's far more, at no cost in drive. On the schematic core at ss_cold the drive phase span went from -6.6/+5.6 deg with 0.15/1 um keepers to -12.4/+10.6 deg at 0.15/0.13 um and -15.6/+13.5 deg at 0.6/0.13 um, while the limiter input at code 8 fell by 5 % (LO core block testbench). On the extracted core the span at the IF is now -12.5/+10.8 deg at ss_cold and -13.7/+11.8 deg at tt, in steps of at most 1.8 deg (trim bench, commit 3d95fc0), against four sigma plus the offset of 8.1 deg at ss_cold. Wider caps did not serve: 2.5 um units gave 2 % more span for 8 % less limiter input.

Limiter offset drifting after the LO starts
   On the extracted core about a third of the mismatch samples gave records that drifted past the settling bound, with a time constant near 10 ns. A probe of sample 5 at tt found the cause. The extracted HBTs carry the kit's self-heating (rth times cth is about 5 ns for Nx=1), which the schematic had switched off, and the DC-coupled limiter had a DC gain near 70. Before the LO started, a few mV of offset steered stages 2 and 3 to one side, so one HBT of a pair ran hot and the other cold, and once the LO evened out the power the Vbe moved the Q drive's average by 12 mV over 25 ns. With self-heating off the same netlist settled within 5 ns but still carried a 113 mV average offset on the Q drive. Each stage now has its tail split under the two emitters with a resistor between them, bypassed at 24 GHz by a MIM cap, which holds the DC gain per stage near 1. Over 30 samples at tt (one limiter, schematic, self-heating on) the offset before the LO starts fell from 190 to 9.4 mV sigma, the drift between 5-10 and 10-15 ns from 4.0 to 0.03 mV worst, and the phase spread from 1.15 to 0.99 degrees. Self-heating is on in every limiter HBT, as in the extracted netlist.

Common-mode oscillation of the split stages
   The split tails left a common-mode loop through the tails and vbn that oscillated near 8.5 GHz with the LO off. The first cut's limiter shows the same loop at 8.8 GHz once vbn has no decoupling. A MIM cap from each stage's common load node to ground drops the common-mode load at that frequency to the stage's own load resistor and removes it. In the whole macro, where vbn carries the cap of zq_bias and every tail gate, the loop no longer oscillates without the caps, but it still rings. On the schematic core without them the quad bases ring in common mode after the stability bench's VCC step, at 4.0 GHz with a Q of 4.4 at tt (4.7 at ss_cold, 3.6 at ff_hot), and the ring is gone long before 5 ns, so the stability_lo_off row alone would not see it. The stability_q row does. The limiter alone on a bare reference diode, with the LO off and the same step, still oscillates at 8.6 GHz without the caps, and with 6 pF on vbn it only rings, with a Q of 2.7 at 7.4 GHz. vbn is part of the loop. With the caps out, feeding the limiters' vbn from an ideal source brings the Q from 4.4 to 1.0, and 100 ohm between vbn and the limiters makes the macro oscillate. The redrawn core gives each limiter about 1 pF of its own on vbn, and without the caps the extracted core now rings with a Q of 2.34 to 2.35 at every corner (the fault's own run in the clean-clone CI run of commit 46e7ac2), still not long enough for the ring row. The planted fault ``limiter_cm_caps_left_out`` therefore aims at stability_q. Four single slips were tried on the schematic core at tt (stability bench at commit 5edd4e9, before the core's own vbn caps) in search of one that the ring row would catch: the caps' lower plates on vbn, one cap left out, a bypass cap's plate on ground, and a stage 3 base on the wrong collector. None oscillated after the step except the last, which oscillates from the start and leaves no settled record before the step. Only two slips together (the caps left out and the stage 3 bypass cap's plate on vbn) made the schematic core oscillate after the step, at 8 to 12 GHz with about 1.8 V peak-to-peak at every corner. That is not planted, since a fault is one slip.

PTRIM table read at the quad bases
   The trim bench took each PTRIM code's phase step from the LO drive at the quad bases, and in mismatch samples 1 and 5 at tt the first search overshot by a factor of two (2.72 deg before trim, -2.64 deg after). The quads are not fully switched, so a code that moves the drive amplitude also moves their switching instant, and at the IF each code moved the I/Q phase 1.9 times the drive phase (sample 1, 0.85 deg a code against 0.45). PTRIM barely moves the IF gain (0.003 dB over the word). The sweep now drives an RF tone at 27 GHz, which puts the IF at 3 GHz, and fits the IF of each code over two IF periods with the record check, so the table holds what the code does at the IF.

Stress when PTRIM changes with the LO running
   With every PTRIM bit stepped in 50 ps at ff_hot on the extracted core, an sg13_lv device saw 1.63 V (15 to 0) and 1.54 V (0 to 15) for a moment, against 1.35 V at static codes. A falling switch gate puts its channel charge on the units' bottom plates, and the 1 um keepers (about 20 kohm) let a plate sit up to 0.3 V under ground, so a keeper saw VDDL plus that dip from gate to source. Slower edges at the pins alone did not serve, because the Q bank's inverters sharpen them again (1.45 V with 3 ns input edges). The keepers are now 0.6/0.13 um (about 1.5 kohm at ss_cold), and a 3.2 kohm rppd in each PTRIM line slows the I bank's gate lines and the inverters' inputs. The largest sg13_lv terminal voltage during the steps is now 1.40 V at ff_hot, 1.30 V at tt and 1.21 V at ss_cold (``make trim-step``, commit 3d95fc0), the same within 5 mV as with 0.15/0.13 um keepers at commit 7e4e792. The short keepers also widened the phase span (Phase trim span held back by its keepers, above).

RF path
-------

RE as one short resistor
   A 30 ohm rppd came out 0.19 um long, because the contact resistance alone is 17.5 ohm at 4 um width, and contact resistance has a different temperature coefficient from the body, so RE would not track the IF load. RE is now five 150 ohm units in parallel, the unit that the load strings in series.

LO amplitude low at the quad bases
   In the RF testbench the base load on the 100 ohm LO stand-in took 3 % of the swing. The stand-in source is 3 % high, and the testbench prints the amplitude it gets.

A figure silently missing
   After ``linearize`` a new plot is current, so printing a figure from the old plot gave nothing and no error. Figures are now printed before ``linearize``.

Transconductor delay in the I/Q phase
   One Nx=2 transconductor HBT with 10 % more area moved the chain's I/Q phase by 0.51 degree and its gain by 0.09 dB (chain deck at tt, one device changed), against 0.20 degree for one quad HBT. With four such devices the transconductors gave about 1 degree of the chain's 1.53 degrees sigma. Each half of the pair is now two Nx=1 instances, which draw apart.

IF load, level shifters and bias
--------------------------------

Trim legs from VCC
   Trim legs from VCC to the IF node needed about 92 kohm each, and the rppd's own capacitance gave steps that alternated between 0.06 and 0.20 dB and 2.5 degrees of IF phase over the word. Each 750 ohm load is now split into 407 ohm from VCC and 400 ohm to the IF node, and the legs shunt only the lower part, which needs 16 to 24 um of rppd.

Trim switches too large
   Switches of 4 um per unit moved the IF phase by 1 degree over the word. At 2 um per unit it is 0.4 degree.

Level shifter hung with both outputs low
   vtop, then fed through 18 kohm with 1 pF, drooped by 0.6 V while a shifter switched, and both outputs stayed low. vtop now carries 40 uA and a 5.4 pF decoupling capacitor, and the latch is stronger. The rail still droops by about 0.3 V for tens of ns after a code change.

Level shifter clamp out of headroom at ss_cold
   The first latch-free shifter hung its clamp-gate reference under the whole rail string, and at 3.0 V the string's mirror left saturation with vcasp at 0.17 V, so a low output stopped at VCC - 1.97 V and the gain trim span at ss_cold fell to +0.77/-0.68 dB. The reference now hangs from vclamp with its own 2 uA sink, so vcasp can reach GND, and the low output sits at VCC - 2.07 V.

Gain trim span limited by the switches
   Shortening the trim legs alone raised the gain span at ss_cold only from -0.86 to -0.93 dB, because a quarter of each leg is the PMOS switch, whose on-resistance grows at ss_cold. Switches 1.5 times as wide with legs 10 % longer reach -1.01/+1.17 dB at ss_cold with steps of at most 0.15 dB (GTRIM sweep deck with the trim bench's header).

Whole circuit
-------------

Tail currents above design
   Every tail copies the 100 uA reference at 5 uA/um, but the reference diode sits at a drain voltage of about 0.8 V while the tails sit at 0.85 to 1.4 V, and channel-length modulation lifts the tails by 6 to 18 %. The first whole-chain run drew 48.7 mW at tt against 43.9 mW planned.

Operating point lost under mismatch
   The whole-chain operating point failed in one of two mismatch samples at tt ("Transient op failed, timestep too small"), and again at ff_hot with both trim words at 15. Every failing run started with NaN from the npn13G2 self-heating network at the first Newton iteration, and gmin and source stepping could not recover from it. Self-heating is now switched off (selft=0) in every npn13G2 of the macro. At tt the chain moved by 0.05 dB in gain and under 0.01 degree in phase between the two settings (chain deck, reltol 1e-3, with and without self-heating). The sign-off options also carry rshunt=1e10, 100 Gohm from every node to ground, which let the first whole-chain operating point converge when the level shifters' internal nodes had no other DC path.

Level shifter low output drifting to ground
   The first shifter held a low output only by leakage, so it drifted toward GND and would have put the whole supply across the gain-trim switch gates. Each output now has a weak floor device from a rail about VCC - 2.3 V.

Phase figure moved with the time step
   The chain's phase error read 0.62 degree with a 2 ps step limit at reltol 1e-4, but 0.23 degree with 1 ps and 0.21 degree with 4 ps. reltol 1e-3 with a 2 ps limit gave 0.25 degree, within 0.02 degree of the 1 ps run, and ran 25 % faster, so the sign-off options use reltol 1e-3.

Operating point lost in mismatch samples
   With self-heating off, the whole-chain operating point still failed in six of eight mismatch samples at tt, with NaN spreading from the start. Swapping the sg13_lv mismatch models for typical ones let it converge, but so did several unrelated small changes, so the Newton start was the weak point rather than one device. Every bench that uses the harness now starts from the typical operating point through benches/nodeset_chain.inc, and all six failing samples converged. The nodesets are written by benches/make_nodeset.py (``make nodeset``).

GTRIM level shifters at ss_cold
   The trim bench's GTRIM sweep at ss_cold read codes 0 to 2 and 14 to 15 out of order, because at VDDL 1.08 V and -40 C the shifters' pull-downs no longer overpower the latch, so a shifter keeps its previous state. This is open and listed with the trim row it affects.

GTRIM sweep lost its operating point
   The code-by-code GTRIM sweep changed the shifter inputs between operating points, and with latches in the circuit the operating point failed at ff_hot and in every mismatch sample. The sweep now drives the trim gates from sources at the shifters' two output levels, so it has no latch, and the after-trim chain run still sets the chosen codes through the real shifters.

Bias string moved with its mirror
   Cutting the vrf/vlo string's mirror (xmrf in zq_bias) by 15 % for channel-length modulation raised vrf and vlo by about 130 mV at tt, because the string's resistors drop a voltage set by that current and the RF base level then sat at VCC - 1.32 V instead of VCC - 1.45 V, eroding the transconductor's Vbc margin. The mirror was put back to 40 um and the power saving taken from the tails alone.

Unsettled records
   Every harness bench ramped the trim words from 0 to their codes at 20 to 70 ps, so the GTRIM shifters flipped after the operating point and their rails recovered over tens of ns. At ss_cold the Q amplitude fell from 25.1 to 22.1 mV across a record, and the whole-record figures were read as if settled. Trim words are now DC from t = 0, and the record code refuses a record whose tone moves between its two halves by more than 0.05 dB or 0.2 degree.

Supply ripple record too small to judge
   The 100 MHz ripple reaches the differential IF at only 8 to 30 uV under mismatch, and the mismatched output offset drifts by a few uV over tens of ns as the bias rails settle, which leaked into the ripple bin and moved it by 2 dB between halves. The tone fits now take out an offset and a linear drift jointly with the tone, and the ripple record starts at 15 ns. Its phase is left unchecked, because the figure uses the amplitude alone and the smaller channel's phase still wanders by a degree at that level.

Extracted core 2.5 times slower
   The extracted LO core simulates every MOS finger as a device of its own, and the 288 fingers of the six limiter tails made a whole-chain run take 4 min 7 s against 1 min 37 s on the schematic (chain at tt). With the fingers merged by hand the same netlist ran in 1 min 41 s. The tails are now eight fingers each.

Layout of the LO core
---------------------

Devices placed from one polygon
   A device's size was read from its first Activ polygon, but the PCells draw several pieces, so devices landed in the wrong places and LVS showed sg13_hv_nmos at w = 0.87 um. The script now takes the union box of all shapes on the layer.

Vias off the grid
   Via centres off the 5 nm grid rounded each side differently, which gave 0.185 um vias and a 5 nm TopMetal1 sliver (V2.a to TV1.a, MIM.e, TM1.b). Centres are snapped before the half-width is added.

Switch gate pad on the active
   The trim switch's poly pad touched the active (Cnt.f, Gat.d). It now starts 0.18 um below the active.

npn13G2 pitch
   The kit's npn13G2 cells at 7.0 um pitch left 0.30 um between pSD regions (pSD.b). The pitch is 7.2 um.

Substrate ties too far
   Ties at the array ends only were more than 20 um from some N+ active (LU.b). Each trim switch has a tie beside it.

Filter outputs out of quadrature
   The first pass ran the four output buses side by side in the order oip, oqp, oin, oqn, and the unequal neighbour coupling put the extracted core 1.5 degrees out of quadrature at PTRIM 8, about two trim steps. The redraw first ran each output on its own Metal2 bus between two ground lines, which held the error under 0.1 degree, until the extraction with resistance showed those buses spoiling the phase trim (see Output buses spoiled the phase trim). The outputs now run on TopMetal1 and TopMetal2 lanes that never overlap, and the TopMetal1 ground strips lie between the banks and under their n strips (there is no room above the p strips). The lanes differ in length (48 to 77 um), and the n outputs carry more wiring than the p outputs (29 to 38 fF against the 5 fF the schematic had estimated), so the error with capacitance only is now 0.15 to 0.35 degree over the corners (lo_core row), well inside its 5 degree limit.

Output buses spoiled the phase trim
   An extraction with resistance showed the output wiring undoing most of the phase trim. The two halves of each output were joined by a 72 um Metal2 bus 0.3 um wide, and the pieces between stage 2, the trim strips and the limiter inputs came to 7 to 42 ohm, against about 133 ohm a phase in stage 2. At tt the drive phase spanned 86.4 to 88.9 degrees over PTRIM with resistance and 79.9 to 98.9 degrees with capacitance only. The outputs now run on thick-metal lanes between the p strips and stage 2, under 1 ohm end to end. Each stage 2 half comes down on Metal5 to a TopVia1 row, the p outputs reach their strips on TopMetal1, and the n outputs go down the bank's lane on Metal4 as before. We first put all four lanes side by side on TopMetal1, which added 4 to 13 fF to each output, took the quad drive at ss_cold from 0.3035 V to 0.298 V (headroom bench) and left 1.5 degrees of quadrature error with capacitance only. The lanes now alternate between TopMetal1 and TopMetal2 so that no two overlap, and the quad drive at ss_cold is 0.3004 V. With resistance the phase at tt spans 82.6 to 96.9 degrees and the quadrature error at PTRIM 8 is 0.26 degree, against 80.3 to 98.8 degrees and 0.24 degree with capacitance only (rc_check bench). Note that the quad drive now clears 0.30 V by only 0.4 mV, so any further fF on an output must be paid for elsewhere.

Floating shield passed LVS
   A sign error put two TopMetal1 shields inside the banks, unconnected, and one output picked up 4.5 fF to a floating net while LVS still matched. Large couplings to unnamed nets in the extracted netlist are now looked for after each change.

Magic hung writing a netlist
   ext2spice looped for over ten minutes on an infinite coupling capacitance between two trim lines whose pads nearly touched. The geometry that caused it was moved apart (trim bit lines now start 1.1 um below the switch).

Trim units merged through their cap plates
   With the keepers shortened to 0.13 um the column pitch followed the keeper width down to 3.05 um, and the Metal5 bottom plates of neighbouring units' caps, which reach 0.6 um past the MIM, touched. LVS saw every bottom plate of a bank on one net and VDDL shorted to ground. The pitch now has a floor of the cap's Metal5 plate plus a lane for an output drop's via pad, the keeper gate pads sit off the plate lines, and the bank's supply rails join the spines at the bank's own edge rather than at a distance from its first cap. The narrower columns also put each substrate tie's pSD 0.175 um from its switch's active (0.18 um needed) and left the new gate pads at 0.075 um2 of Metal1 (0.09 needed), so the tie moves with the switch and the pads are 0.36 um wide.

Supply drop under the limiter tails
   In the first drawing each limiter's VCC, GND and vbn ran on 0.3 um Metal3 spines fed from 1 um Metal4 straps through single vias, so a 3.6 mA limiter pushed each spine and via past its current rule. An extraction with resistance gave the Q limiter, 174 um further from the pins, 249 to 292 mV of VCC drop and 260 to 310 mV of ground rise under its tails, and since vbn carries no current every tail lost that rise in Vgs. The core is now redrawn around two TopMetal2 bands, VCC along the top with an 18 um strap down to each stage and GND under the whole core, and the I and Q limiters are mirror images fed from pins at the centre. Each stage takes VCC and GND through one via stack with an array at every level, and the tail sources reach the ground bar through Via1 along every source strip. ``make layout`` prints each supply segment with its current against the kit's rule and the static drop from the pins to every tail and common load, and stops if a segment exceeds half its rule or a drop reaches 5 mV. The worst segment is the Metal1 head of each common load at 0.40 of its rule, and the drops are 2.1 to 2.2 mV. The extraction with resistance (``make rc-check`` on the drawing of commit 7f3beff) reads 4.0 to 4.8 mV at the loads and 1.7 to 2.1 mV at the tails, because it also counts the resistor heads' contacts and the thin metal inside each stage, and both limiters draw within 2.5 % of their current without resistance, against 60 % (I) and 40 % (Q) on the first drawing (``make rc-check`` at commit 8cbfc78).

Filter no longer common-centroid
   The first cut of the redraw placed each phase's R and C once, in half-rows of a dummy, two units and a dummy mirrored about the centre, so each phase sat at a place of its own and a gradient across the row would have moved the phases against each other. Every filter R and C is now split into two halves again, each half-row holds one half of every phase between dummies, and the four phases share one centroid in both stages. Putting the stage 2 output partners side by side brought the quad error at tt from 0.17 to 0.03 degree (five orders tried, lo_core bench).

Quad drive lost on the stage 3 collectors
   The first cut of the redraw gave 0.318 V of quad drive at ss_cold and code 8 against 0.325 V before (lo_core bench), although each filter output carried 8 fF less wiring. The drive rides above the pole of the stage 3 load and the quad bases, and 1 fF added to each stage 3 collector cut it by 3.2 %, against 0.5 % for 1 fF on each stage 2 collector and 0.15 % for 1 fF on each filter output (lo_core bench at ss_cold with the capacitors added to the extracted netlist). The first cut carried 2.0 fF on each stage 3 collector against 1.35 fF before, and 1.27 fF between the two link tracks of each stage. The collector loads now sit just above their HBTs on 0.6 um lines 3.5 um long, the emitter vias keep to the base side of the emitter pad, and the link tracks are 2 um apart. Each stage 3 collector carries 1.46 fF and the drive is 0.327 V at ss_cold.

Metal5 too close beside wide plates
   The drawing held Metal5 to its plain 0.21 um space (M5.b) beside the caps' plates, which reach 0.6 um past each MIM. The n output's Metal5 landing, 1.46 um wide for two TopVia1, sat 0.22 um from the trim caps' plates on both sides, and in each limiter stage the two emitter bypass caps' plates sat 0.56 um apart and the upper one 0.39 um below the common-mode cap's plate. The kit requires 0.24 um beside Metal5 wider than 0.39 um over a run of more than 1 um (M5.e) and 0.6 um beside Metal5 wider than 10 um over a run of more than 10 um (M5.f). The kit's KLayout deck that sign-off runs gave no marker for these spaces, and neither did its metaln table run alone through the kit's run_drc.py, in deep or flat mode. The lane before trim column 3 is now 1.65 um wide, which leaves 0.245 um each side of the landing, and the upper bypass cap and the common-mode cap moved up by 0.045 and 0.26 um, which leaves 0.605 um between plates. A KLayout space check with a projection limit on merged Metal1 to Metal5, run once outside the project's scripts on the new drawing, found no space under either rule, and the lo_core row at tt reads 0.24 deg on the new drawing (``signoff sim`` at tt on the drawing of commit 895e6df) as on the old one (clean-clone CI run of commit fce5d68).

Benches
-------

These failures were in the benches, not the circuit, and each made a run give no figure.

Post scripts read the wrong folder
   A post script starts in the project's root, not in the run folder, so the chain post found no dump. Dumps are now read from ``$SIGNOFF_DIR``.

Dump name taken as a variable
   ``wrdata p1db_$power.dat`` made ngspice look up a variable named ``power.dat``, so the p1db bench wrote nothing for 17 minutes of simulation. The dumps are now named ``p1db_$power``.

Noise plot name
   ``setplot noise1`` failed under sign-off, where the spectrum plot had another number. The bench now reads the spectrum from the plot that ``noise`` leaves current.

Nodeset written twice over
   ``wrdata`` without ``wr_singlescale`` writes the plot's scale before every vector, so benches/nodeset_chain.inc carried ``.nodeset v(vcc)=3.3`` between every pair of entries (2212 lines for 436 nodes). The generator now sets ``wr_singlescale``, drops the scale column and refuses a dump with a name twice.

Headroom probes on unnamed nets
   The extracted netlist carries the schematic's names only where the extraction could name a net, and the bottom plates of the trim units and the nets of their switches come out as net_* names. The headroom bench probed them by their schematic names, and ngspice refused every expression in it (clean-clone CI run of commit e12d042, four rows with no value). The generator now reads the extracted netlist, probes only named nets, and withholds a figure whose devices it cannot all probe, which leaves mos_lv_stress open until the layout labels those nets.

Two control-language traps
   In the shifter bench a ``define`` argument named ``c`` read as the speed of light, so a stress figure printed 2.998e8 V, and ``if $s eq f`` was never true. The arguments were renamed and the shifters indexed by number. In the LO core deck ``linearize`` with a step value failed with "no such vector", and a bare ``linearize`` is used.

Stale open-items row
   The second clean-clone run met image rejection after trim at every corner (33.0 dB worst, ss_cold), so the pending row written after the first run covered nothing, and sign-off failed on it. The row was removed and the ss_cold shifter weakness it described is kept as a project row.

Integration error in the whole-chain records
   Gear integration with a 2 ps step ceiling damps the limiters' edges, and the IF tones came out wrong by more than the trim can resolve. On the wanted record of mismatch sample 5 at tt (extracted core), gear at 2 ps gave a gain error of -0.984 dB and a phase error of 0.178 deg, against -0.836 dB and 0.142 deg from gear at 0.5 ps, and the I tone's phase was 2.7 deg off. Trapezoidal integration at 2 ps gave -0.856 dB and 0.104 deg, and at 1 ps -0.835 dB and 0.139 deg, in about the time gear took at 2 ps. Every configuration now integrates with the trapezoidal rule, and the KLU solver, which gave the same tones to six digits, cuts a chain record from 134 to 112 s.

Recovered operating points taken for failures
   With self-heating on in the limiters, the kit's HBT thermal network gives NaN at the first Newton step of some operating points, and ngspice recovers through gmin stepping. The trim bench took the singular-matrix warning printed on the way, and at ss_hot_low a dynamic gmin stepping that handed over to true gmin stepping, for failures, and at ss_cold the models' own messages landed in the middle of the warning's line. The bench now fails on a stepping that ends the search (source stepping), a failed operating point, an interrupted or aborted run or a singular matrix outside a warning, and still refuses any code whose dump is missing.

Noise analysis under KLU
   With the KLU solver in every configuration the noise bench stopped with "Noise simulation is not (yet) supported with 'option KLU'", and the clean-clone CI run of commit 4e9bd4b printed the stretch noise row as not measured. The noise deck takes the sparse solver back.

IF load runs of the model without a start
   The model's IF load deck (shifters, transconductors, quads held in one state, loads and followers) found its operating point at tt only through source stepping, and in both mismatch samples of the first ``make trim-compare`` run it failed ("Transient op failed, timestep too small"), so the trim bench could not have fitted the model on a mismatch part. The deck now starts from a nodeset of its own typical operating point, written by ``make nodeset`` like those of the chain and noise benches, and both samples converge.

Model and trim benches importing each other
   Once the trim bench fitted the model with the model bench's block runs, each file imported the other at the top, and the model bench stopped at its start with "partially initialized module 'trim' has no attribute 'BenchError'" (``signoff sim`` at ss_cold, commit 6814d6c). The trim bench now imports the model bench inside its functions.

Fault patch out of step with the layout script
   A planted fault's patch carries the lines around its change as context. Moving the common-mode cap changed those lines of the layout script, ``patch`` refused the hunk of ``limiter_cm_caps_left_out``, and the faults check failed in the clean-clone CI run of commit 895e6df. The hunk now removes the cap at its new place, and the run of commit 46e7ac2 caught the fault.

Limits not yet met
------------------

These stand in signoff/pending with their attempts.

Supply rejection records in two samples
   In mismatch samples 2 and 8 at tt the record check refuses the ripple record, because the weaker channel's ripple tone (7 to 8 uV, 12 to 15 dB under the other channel's) moves by about 1 % between the record's halves, while the channel that sets the figure is settled. The six other samples give 57.3 to 74.3 dB against 40 dB (commit f5807cc). Three attempts: the ripple record moved from 15-35 ns to 10-30 ns once the limiters' self-heating drift was gone, the same two samples rerun with a 2 ps step ceiling in place of 2.5 ps, and both samples run on the schematic core, where they settle.

Gain trim steps at two crossings
   Four sigma of the gain spread plus its offset (0.87 dB at ss_cold, commit 3d95fc0) lies inside the span at every corner and crossing, but the largest step is 0.167 dB at ff_cold_high and 0.172 dB at passives_wcs (``make crossings`` at commit 0415d10), and 0.161 to 0.164 dB in three mismatch samples at tt (CI run of 4ded097), over the plan's 0.16 dB. Three attempts: the first cut's legs (-0.86/+0.99 dB), switches 1.5 times as wide with legs 10 % longer (-1.01/+1.17 dB at ss_cold), and legs re-sized for +/-1.12 dB at every corner, which gave steps of 0.16 to 0.19 dB and was not adopted. With seven codes below code 8 a span of 1.12 dB needs every low step at exactly 0.16 dB, and the step follows the resistor corner through the switch's gate drive.

CI run time
   The clean-clone ``.ci/run`` took 1947 s at commit 4ded097 and 2229 s at commit 0415d10 against 30 minutes, with the same figures, once the model bench, the trim on the model, the register's flow and the faults had joined it. The trim bench takes most of it (469 to 715 s on a mismatch sample), since each run fits the model from its own block runs and searches 256 code pairs. One attempt so far: the model's IF load run finds one operating point in place of seventeen (31 s in place of 72 s alone), which the slower second run hid.

Noise figure (stretch)
   The frozen-quad estimate reads 13.2 to 13.7 dB against 12 dB. No attempt to lower it has been made.
