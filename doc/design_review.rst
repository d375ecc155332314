.. ============================================================================
.. design_review.rst  findings against the plan and what covers each
.. ============================================================================

Design review
=============

The plan was read against the specification by reviewers who had no part in it, in two rounds. Each finding
below names its failing case, its severity, the fix now in the design (or why there is none) and the test or run
that covers it, with its result. Results name the run that made them.

1. First round
--------------

The findings of the first round are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR-1
     - Second-integrator gains read the wrong way round give 71 dB and clip the first integrator.
     - high
     - The loop is stated as two difference equations; sc_int2 has Cs2a of 2 units and Cs2b of 1 unit on a
       Ci2 of 4.
     - tests/test_loop.py: ideal loop 84.7 dB, x1 peak 0.68 VREF; swapped gains 71.2 dB. Passes. The fit of the
       gains from sc_int2's measured charge is part of the model, not built yet (listed as pending).
   * - DR-2
     - The SC common-mode feedback node has no DC path, so .op, .ac and .noise fall back to a transient
       operating point.
     - high
     - CMC is a port, held in single-block decks by a DC-only servo; the decks disable ngspice's transient
       fallback, so a failed operating point fails the run.
     - ota1, loop1, loop2 and offset hold CMC and print cm_error_mv, each with its own row. ota1 0.04 mV,
       loop1 0.0015 mV, loop2 0.0005 mV at tt; offset 5.9 to 6.5 mV (its proportional servo, open). At ss,
       -40 C the operating points of the DC benches do not converge and fail, which is open.
   * - DR-3
     - A trim found at 27 C drifts by about 0.2 of the untrimmed offset at 85 C and -40 C.
     - medium
     - None in this design; the drift is reported. A gm-tracking DAC reference is the remedy once the
       specification is built.
     - benches/offset.py prints residual_drift_uv for every seed. Rows with samples run at tt alone, where the
       drift equals the residual (up to 36.7 uV); the other corners were not run.
   * - DR-4
     - At +0.7 FS with D = -1, OTA1 with 8 uA could not both slew 1.53 pC a side and settle.
     - high
     - OTA1 at 10 uA (5 uA pair, 2.5 uA a folded branch).
     - benches/slew.sp: summing-node error at the end of phase 2 after the largest step, own row at tt and
       ss_cold. 0.90 mV at tt (limit 1 mV); at ss_cold the power-up transient stops with a time step too small,
       which is open.
   * - DR-5
     - The whole circuit with the controller as transistors cannot run in CI's time.
     - high
     - Two whole-circuit benches (whole on transistors, track with the controller co-simulated); at most 24 cell
       stages from a CLK edge; gap and lead delays each act on one edge only.
     - Both benches print seconds_per_clock. Neither run has finished: about 1,000 points a clock at 40 ms
       (whole) and 12 ms (track) a point, about three times the budgets, and the power-up transient stops with a
       time step too small at a clock edge. Open, recorded in the README.
   * - DR-6
     - A short triangular tracking window errs by up to 1 % of FS on the ideal loop.
     - high
     - sinc3 windows: conversion clocks 21 to 200 of the first step, the last 118 clocks of the others.
     - tests/test_measure.py: windows on the ideal loop with 70 dB of gain err by at most 0.15 %; a swapped sign,
       a halved input and an offset of 0.5 % are seen. Passes.
   * - DR-7
     - Agreement of plain means over 180 clocks is a match of trajectories, not of averages.
     - high
     - The model will start from the transistors' reset state and take its coefficients from measured charge
       transfer.
     - Not built yet: the model and agree_error_pct are pending.
   * - DR-8
     - The OTA noise line left out flicker integration from 4 Hz.
     - medium
     - The input pair is sized for 100 nV/rtHz at 1 kHz.
     - benches/ota1.sp prints noise_1k_nv from .noise. The model's use of the whole spectrum is pending.

2. Second round
---------------

The cases of the second round were found by reading the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 8 28 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 2.1
     - A short across Ci puts the OTA inputs at VCMO, starves the pair at ss_cold and leaves Ci1 without its
       common-mode charge.
     - high
     - No switch across Ci1 or Ci2. int_rst holds the summing nodes and OTA inputs at VCMI and shorts the two
       outputs, whose common mode the OTA's own feedback sets at VCMO; it is retimed to the rising CLK edge, so it
       is released before the first integrating phase.
     - benches/slew.sp starts from that reset and integrates 0.2536 V of x1 in the first phase 2 after it
       (0.255 V ideal) at tt. Fixed.
   * - 2.2
     - No configuration of kind analog covers the drawn OTA1 and DAC, so DRC, LVS and the extracted netlist are
       never judged.
     - high
     - The layouts and their configurations come with the layouts of OTA1 and cal_dac.
     - Not built yet: listed in signoff/pending as layout_ota_fc and layout_cal_dac.
