.. ============================================================================
.. failures.rst  design failures met on the way, with cause and fix
.. ============================================================================

Design failures
===============

Each entry gives what was seen, its cause and the fix that is now in the design.

1. Phase generator too costly to simulate
-----------------------------------------

The first phase generator used one delay chain of five cells on both edges of each phase, and took about
1,800 transient points a clock. The cost of a transient is set by how long some cell is switching after a clock
edge, not by the number of cells. The gap delay now acts on the rising edge of the early phase alone (an AND of
the latch output with its delayed copy) and the lead delay on the falling edge of the late phase alone (an OR),
so that each clock edge runs through one chain of each kind.

2. Non-overlap short at ff, -40 C
---------------------------------

Three sg13g2_dlygate4sd3_1 cells gave a gap of 0.96 ns at ff, 1.32 V, -40 C against the 1 ns that the timing
budget needs. A fourth, short sg13g2_dlygate4sd1_1 cell brings it to 1.04 ns, with 2.1 ns at ss, -40 C.

3. Output clamp dragged VCMO
----------------------------

The first integrator reset clamped each OTA output to VCMO through a transmission gate. VCMO comes from a
resistor string of 600 kOhm taps, so the OTA's common-mode current pulled the line to 0.86 V and the
common-mode feedback, which sensed VCMO on both sides, saw no error. The reset now shorts the two outputs
together and leaves the common mode to the OTA's own feedback, with the summing nodes held at VCMI.

4. References powered the chip through junctions
-------------------------------------------------

With VDD ramping from zero and the references at their final values, VREFP forward-biased the drain junctions of
the reference switches' pMOS devices and drew 1 mA at the start of the whole-circuit bench. Every bench source
now ramps with VDD.
