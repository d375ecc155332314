.. ============================================================================
.. failures.rst  design failures met on the way, with cause and fix
.. ============================================================================

Design failures
===============

Each entry gives what was seen, its cause and the fix that is now in the design. Figures are from schematic
runs at tt unless a corner is named.

1. First OTA
------------

1.1 VBNC too low
    A replica cascode over a triode device gave VBNC 0.33 V, folding nodes at 0.07 V and 39 dB of gain. In weak
    inversion the bias needs a density step of about 16, so VBNC and VBPC now come from long single diodes.

1.2 Gain stuck at 66 dB
    The kit's low-voltage nMOS has an Early voltage of only 2 to 4 V even at L = 16 um. The sinks now have
    70 mV of rppd degeneration, L = 16 um, and the nMOS cascodes L = 6 um.

1.3 Phase margin too low
    Cascodes of L = 8 um put the folding-node pole near 6 MHz and gave 61 deg with the 55 kOhm reference switch.
    L = 6 um gives 68 to 79 deg.

1.4 Misleading UGF and phase margin
    Measured through Ci1, the loop picked up Ci1's feedforward path, and voltage injection at the summing node
    failed against the reference switch. The loop is broken at the OTA inputs instead, with a replica OTA's
    inputs loading the summing side.

1.5 AC source in phase
    ``ac -0.5`` on the negative input was applied in phase, as common mode. The negative side is now written
    ``ac 0.5 180``.

1.6 Slow common-mode feedback
    With 16 pF of sink gates on CMC the SC-CMFB needed about 30 clocks to settle. The sinks are split (27 units
    on VBN, 16 on CMC) and the capacitors raised to 0.2 pF and 0.3 pF, which gives about 12 clocks.

1.7 Common mode set by the DAC current
    With a shared degeneration resistor the trimmed sinks absorbed twice any common-mode imbalance, and an
    8-unit trim put the output 70 mV low without the DAC. A 16-unit trim sized for the DAC's current gives
    +6 mV and -24 mV.

1.8 Bias start-up stall
    A source-follower start-up left the bias stalled for about 45 us. A detector on VBNC with pull-downs on VBP
    and VBPC brings the bias up about 8 us after the supply ramp.

1.9 Servo divergence
    A servo gain of 1e12 drove a DC sweep to kilovolt inputs. The DC servos of the benches now have gains near
    1e4.

2. Comparator
-------------

2.1 Decision memory
    With the NAND latch wired straight to the StrongARM outputs the comparator showed 0.3 mV of hysteresis,
    because a NAND input loads the latch differently in each stored state. Two inverters on each side now
    start from reset every cycle, and the nominal offset is 2 uV.

2.2 Offset resolution
    A two-ramp offset search gave the same value for two seeds that fell in one 0.125 mV bin. A third, finer
    ramp gives 15.6 uV.

2.3 Timestep too small at a clock edge
    A maximum step of 200 ns stopped a 20-instance run at a clock edge. Every transient now uses at most
    100 ns.

2.4 Step capped by the print step
    A print step of 0.1 ns capped every time step and took seven minutes for six clocks. The decks print at
    1 ns or more.

3. Calibration DAC
------------------

3.1 Diode collectors
    A pMOS diode left the tops of the ladder about 0.25 V below where the least significant branch needs them,
    so that branch would have conducted backwards. Each collector is now a flipped voltage follower held near
    VDD - 0.1 V.

3.2 IREF straight into the ladder
    The pin would have sat at 0.08 V at ss, 85 C. A pMOS diode now takes the 0.2 uA at IREF and an nMOS mirror
    feeds the ladder.

3.3 Short mirror
    An nMOS mirror of L = 4 um gave 25 % more ladder current through DIBL. It is now L = 16 um with its finger
    count set on the simulated ratio.

3.4 Follower slewing
    A code step collapsed the collector to 0.80 V with a 20 us tail, because 25 nA slewed a gate of a few pF.
    The output devices are smaller, and 1 pF from each collector to its mirror gate carries the step.

3.5 Switches built from ladder units
    Their gate charge kicked the collector 0.25 V above VDD and the radix came out at 1.88. Small separate
    switches bring it to 1.843 to 1.873 (573 smallest steps).

4. Phase generator
------------------

4.1 Too costly to simulate
    The first phase generator used one chain of five sg13g2_dlygate4sd3_1 cells on both edges of each phase
    and took about 1,800 transient points a clock. The cost is set by how long some stage is switching after a
    clock edge. The gap now acts on the rising edge of the early phase alone and the early-phase lead on the falling edge
    of the late phase alone, both taken from one chain of MIM-loaded kit inverters, and the comparator fires
    as phase 2 opens so that its regeneration overlaps the chain.

4.2 Non-overlap short at ff, -40 C
    Three delay cells gave a gap of 0.96 ns at ff, 1.32 V, -40 C against the 1 ns of the timing budget. The
    loaded inverters give 1.11 ns there and 3.3 ns at ss, -40 C.

5. Integrators and bias
-----------------------

5.1 Output clamp dragged VCMO
    The first integrator reset clamped each OTA output to VCMO through a transmission gate. The OTA's
    common-mode current pulled the high-impedance VCMO line to 0.86 V, and the common-mode feedback, which
    sensed VCMO on both sides, saw no error. The reset now shorts the two outputs together and leaves their
    common mode to the OTA's own feedback, with the summing nodes held at VCMI.

5.2 References powered the chip through junctions
    With VDD ramping from zero and the references at their final values, VREFP forward-biased the drain
    junctions of the pMOS reference switches and drew 1 mA. Every bench source now ramps with VDD.

5.3 Common-mode lines trapped at power-up
    While the OTA outputs were still at a rail after power-up, the sampling capacitors and the CMFB refresh
    pumped charge into VCMO and VCMI. With 600 kOhm taps both lines stayed high (VCMI reached 0.69 V), the
    second OTA never found its common mode and ngspice stopped with a time step too small four clocks after
    the supply came up. The string now runs at 5 uA (60 kOhm taps), and the whole circuit powers up.

5.4 DAC reference current
    The bias mirror was first sized for 0.8 uA into the DAC, whose ladder needs 0.2 uA for a smallest step
    under 60 uV at 85 C. The sink is now 1.6 units by width.

5.5 Output common mode set by the DAC current
    With the DAC's 0.52 uA a side the first OTA's output common mode sat 14.5 mV above VCMO in the start-up
    bench, because its SC-CMFB is proportional and the trimmed sinks needed a higher gate. One more unit on
    VBN in each fixed sink now carries the DAC's common-mode current.

5.6 Slow and ringing output common mode
    Once the start-up transient ran to its end, the first OTA's output common mode took 109 us to come within
    10 mV of VCMO at tt and rang on the way. The fixed sinks left CMC about 25 mV from VBN, so the SC-CMFB
    had to pump its sense capacitors a long way, and its 2 pF refresh against 0.6 pF of sense made each clock's
    correction overshoot. The fixed sinks are now sized so that CMC sits at VBN at tt (0.4 mV from it, -3.4 mV
    at ss, 85 C, 5.1 mV at ff, -40 C), with 1 pF refresh and 0.6 pF sense capacitors, and the quarter OTA's
    sinks the same way. The start-up bench settles in 50.6 us at tt and 62.3 us at worst.

5.7 OTA1 loaded by Ci1 during the trim
    With the summing-node clamp on through the trim and the references still switching, each output of the
    first OTA carried Ci1 to ground, and the decision gain in front of the comparator was about 104 instead of
    1,500. The clamp now releases once the integrator has taken its charge, and the summing-node and
    reference switches of Cs1 stay open through the decisions, so the OTA drives only the mux, the equaliser
    and its own CMFB capacitors.

5.8 OTA1 out of headroom at the x1 peak
    At ss, 1.08 V, 85 C the first OTA kept 48.6 dB of gain at +-0.24 V a side, because the cascodes' Vdsat
    there is about 0.15 V and the sinks' degeneration takes 70 mV. x1 is halved instead (Ci1 of 16 units, Cs2a
    of 4), which keeps x2 and the loop and leaves +-0.12 V a side at the 0.7 FS peak.

6. Simulation
-------------

6.1 Time step too small at a clock edge
    The whole-circuit and start-up transients stop with ngspice's time step too small at some clock edge during
    power-up, at every corner. A supply resistance of 1 ohm (with or without decoupling), reltol 3e-3 and above,
    and the default gmin of 1e-12 made it come earlier; 10 mOhm, reltol 2e-3 and gmin 1e-11 move it later but do
    not remove it, nor do trapezoidal integration, a sine clock, a stiffer common-mode string or removing the
    comparator, the mux or the second integrator one at a time. A tracer of the OSDI evaluations showed why:
    ngspice stepped 2 to 10 ns across a clock edge, Newton's first iterates swung the kit cells' inner nodes
    by hundreds of volts (PSP103 has no limiting) and the NaNs that followed poisoned every retry. A source
    that drives only its own resistor now puts breakpoints over each clock ramp and in the 32 ns after it
    (benches/step_cap.inc, typed out by tools/step_cap.py), and the supply ramp gets its own grid.

6.2 Trim search on a false operating point
    An integrating CMC servo in the trim search let some seeds settle on an operating point with 30 dB of
    gain, and a proportional gain of 500 left two seeds with none. The servo is proportional with a gain of 20,
    which leaves the output common mode about 6 mV from VCMO, and every operating point starts from nodesets
    at the typical values.

6.3 Breakpoints lost on the clock's own corners
    The first step cap put its breakpoints on the clock's corners, exactly where the PULSE source has its
    own. Rounding merged the two, and ngspice still stepped 10 ns into a rising edge. The cap's grid now
    starts half a nanosecond before each ramp, so that no breakpoint falls on a corner of the clock.

6.4 Supply ramp without breakpoints
    With the cap only on the clock, the start-up transient at ss, -40 C stopped during the supply ramp, where
    the kit cells switch as VDD passes their threshold and no clock edge is near. A second source puts a
    breakpoint every 10 ns through the first 12 us, where a latch in the kit cells resolves on its own as VDD
    rises (benches/ramp_cap.inc).

6.5 Repeated time points in the co-simulated record
    The co-simulated controller writes equal consecutive time points (event iterations of its bridges), and
    the record reader rejected them as time not increasing. It now keeps the last value at a repeated instant
    and still fails on time going back.

6.6 track too long for CI
    track ran its 588 clocks as one transient of about 83 CPU-minutes a corner, which CI stopped at 30 minutes.
    Neither trtol (7 or 12), itl4 (10 to 100), abstol (1e-11) nor vntol (1e-5) changed its time points or
    iterations at tt, and a sparser step cap took out 10 % of the points but none of the CPU time, because
    PSP103's evaluations take 80 % of it and fall in the clock edges' transitions. The DC steps were then split
    into two transients side by side, each after its own trim, but with four corners that put twelve ngspice
    runs on CI's eight cores: whole and track slowed from 28 to 35 and from 6.8 to 9 s of CPU a clock, the small
    benches waited behind them, and the CI run was on course for about 111 minutes when it was stopped. track is
    one transient again, with a time-out of 110 minutes; it takes the model bench's fit at its corner when both
    ran on the same cells, and the model bench's charge-transfer transient runs with track's options, which cut
    it from 8 to 4.6 CPU-minutes at tt with the fitted gains within 0.003 %.

6.7 Default charge tolerance in whole
    whole with the default chgtol and trtol 7, which track uses, ran to its end at tt at 19 s of CPU a clock,
    but stopped at ff_cold with the time step too small 3 ns into the rising CLK edge of the 44th clock, inside
    the capped window. whole keeps chgtol 1e-15 and trtol 4.

6.8 No operating point at the fast crossings
    At ff, 1.08 V, 85 C and with ff MOS and wcs passives, the bias and loop1 decks found no operating point:
    gmin and source stepping failed with the default solver. With KLU the bias deck converges at both to the
    same point within microvolts; loop1 still fails with KLU, rshunt 1e13 or 200 stepping steps. Its starting
    values lie between tt and ss at -40 C, far from the fast corner's VBN of 0.24 V.

7. Layout
---------

7.1 Contacts at the ends of tap rows
    The first tap rows of the OTA and DAC scripts broke the contact rules Cnt.c and Cnt.g2 at their ends. The
    row script now places each row's end contacts inside those rules.

7.2 N-well enclosure of the n-taps
    The n-taps of the pMOS guard ring sat closer to the well edge than NW.e allows. The well is now drawn
    around the ring with the rule's enclosure.

7.3 Metal area of via stacks
    The via stacks onto the MIM plates and the ports left M3 and M4 pieces, and the inverters' pin stacks left
    M2 pieces, under the minimum areas of M3.d, M4.d and M2.d. Each stack now draws its pads large enough.

7.4 Resistors without their recognition layer
    Magic writes the rppd resistors without the EXTBlock layer that the kit's decks need to see a resistor. A
    short script (layout/extblock.py) adds it to the GDS over each resistor body.

7.5 Integer division in Tcl
    A coordinate came out truncated because Tcl divided two integers. The scripts compute sizes as floating
    point.

7.6 LVS broken by a change of the schematic
    After the CMFB sinks were resized in the cell, the drawn OTA no longer matched its schematic. The scripts
    now read every size from the cell's netlist, so that the layout follows the schematic.

7.7 Extracted bench without its neighbours
    The extracted OTA bench needs the bias mirror and the DAC that load the OTA, and without starting values
    its operating point failed at tt and at ff, 1.32 V, -40 C. The neighbours are read from their schematic
    netlists with their estimated wire loads, and the bench starts from the shared starting values.

8. Trim search and offset bench
-------------------------------

8.1 Decision transient stalled at the ss corners
    The comparator's tail floats while its clock is low, and PSP103 ignores gmin, so Newton took 27
    iterations a point at ss, 85 C and two seed runs had not ended after 10 minutes. The decision and
    comparator-offset decks now set rshunt to 1e12 ohm (1 pA at 1 V), which brought a decision deck to about
    15 s.

8.2 Re-search at 27 C from one code's operating point
    Starting values taken from the operating point at one trim code made every other code's operating point
    need gmin stepping (13,700 Newton iterations against 130). The nodes that follow the code (its drivers,
    the DAC's bit complements and mirror gates, the servo's nodes) are now left out.

8.3 Decision deck without its cells
    The decision deck instantiates sc_int1 and cmp_mux, which the offset bench did not list, so ngspice
    stopped on an unknown subcircuit at every seed. The bench now lists both.

8.4 Servo check lost after .ac
    A vector made after the operating point no longer exists once .ac has run, so the ota1 deck's check of its
    servos read nothing. The value is kept in a shell variable.

8.5 Comparator offset and the ramp slope
    Under the long benches' step settings the comparator offset moved by 0.5 mV with the slope of its input
    ramp (-4.24 against -3.74 mV at tt, seed 1); strict settings put both within 0.25 mV. The effect is
    numerical and about 1 uV at OTA1's input, so the settings are kept.

8.6 Decision gain read at the wrong edge
    OTA1's output falls in every phase 1, when the CMFB refresh capacitors switch onto it, so the gain read at
    a falling edge was 25 % low. It is read at the comparator's rising edge, which the controller samples.

9. Model and fits
-----------------

9.1 Comparator staircase stopped at a clock edge
    With its own step cap and the default chgtol and trtol 7, the comparator's transient stopped at 73.27 us,
    2.5 ns into a falling CLK edge, in the clock buffer. It now includes step_cap.inc and takes its options.

9.2 Charge-transfer run without an operating point
    The clocked run of the core from DC supplies found no operating point at t = 0 (singular matrix at sc_int2's
    reference node), even with starting values for every phase-generator and switch node. It now starts from a
    supply ramp, as the whole-circuit benches do, and begins its sequence 20 clocks after the clock starts.

9.3 Control edges without a step cap
    The copy with one Cs2a unit short stopped 12 ns after a falling control edge, where step_cap.inc's grid has
    spread out. A second cap source puts corners every 0.25 ns through each control edge and every 0.5 ns for
    the 15 ns after it, 0.125 ns off step_cap.inc's corners.

9.4 Gain curve wrong in the middle
    A fifth-order curve fitted out to 0.6 V put OTA1's gain at 0.24 V 8 % high and OTA2's 18 % high. The fit
    now fixes its linear term at 1/gain from .ac and reaches only 1.5 times x1's 0.7 FS peak, and x2's peak;
    both then agree within 0.3 %.

10. Inversion factors
---------------------

10.1 Sweep that never reached weak inversion
    Long sg13_lv nMOS carry about IC 0.01 at VGS = 0, so a gate sweep from 0 V never reached weak inversion and
    gave no slope factor. The sweep starts at -0.4 V.

10.2 gm read as a constant
    Saving @n...[gm] across a DC sweep loop with alterparam and reset returned one value throughout. gm is
    taken from the derivative of the drain current instead.

10.3 Ladder units read against their comments
    The trim DAC's ladder comments give the forward inversion factor of units that run in triode, which the
    table's ID / (I0 W/L) reads 3 to 5 times low. The table lists them beyond a factor of 3; their forward
    factor, taken from gm + gds + gmb, agrees with the comments within 0.8 to 1.2, so the sizes stand.

11. Drawn schematics
--------------------

11.1 Nets named by xschem
    A wire's own label does not name its net in the netlist, so an unlabelled inner net came out as netN and
    broke the benches and starting values that address internal nodes by name (xdac.sump). Every inner net
    carries a net label.

11.2 Device order and the mismatch draw
    xschem writes the devices in the order of the file, and the mismatch samples are drawn in netlist order,
    so a redrawn cell would have changed every seed's draw. The device lines keep the order of the netlists
    they replace, which gives the same netlists device for device.

11.3 Capacitor labels
    With sizes written as 26u, the kit's cap_cmim symbol could not evaluate its capacitance and printed its
    whole formula across the neighbouring parts. Sizes are written as 26e-6.

11.4 Inversion factor over the lower pin
    The info text of the project's MOS symbols sat under each device and crossed the wire leaving its lower
    pin. It now sits beside the device, under the model name.

