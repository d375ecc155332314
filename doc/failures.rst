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
    VBN in each fixed sink now carries the DAC's common-mode current. The start-up bench has not run to its end
    since (section 6).

6. Simulation
-------------

6.1 Time step too small at a clock edge
    The whole-circuit and start-up transients stop with ngspice's time step too small at some clock edge during
    power-up, at every corner. A supply resistance of 1 ohm (with or without decoupling), reltol 3e-3 and above,
    and the default gmin of 1e-12 made it come earlier; 10 mOhm, reltol 2e-3 and gmin 1e-11 move it later but do
    not remove it, nor do trapezoidal integration, a sine clock, a stiffer common-mode string or removing the
    comparator, the mux or the second integrator one at a time. Not mended yet.

6.2 Trim search on a false operating point
    An integrating CMC servo in the trim search let some seeds settle on an operating point with 30 dB of
    gain, and a proportional gain of 500 left two seeds with none. The servo is proportional with a gain of 20,
    which leaves the output common mode about 6 mV from VCMO, and every operating point starts from nodesets
    at the typical values.
