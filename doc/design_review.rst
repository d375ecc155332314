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
     - benches/ota1.sp and benches/offset.sp hold CMC; ota1 prints cm_error_mv. Result in the datasheet.
   * - DR-3
     - A trim found at 27 C drifts by about 0.2 of the untrimmed offset at 85 C and -40 C.
     - medium
     - None in this design; the drift is reported. A gm-tracking DAC reference is the remedy once the
       specification is built.
     - benches/offset.py prints residual_drift_uv for every seed and corner.
   * - DR-4
     - At +0.7 FS with D = -1, OTA1 with 8 uA could not both slew 1.53 pC a side and settle.
     - high
     - OTA1 at 10 uA (5 uA pair, 2.5 uA a folded branch).
     - benches/slew.sp: summing-node error at the end of phase 2 after the largest step, own row at tt and
       ss_cold.
   * - DR-5
     - The whole circuit with the controller as transistors cannot run in CI's time.
     - high
     - Two whole-circuit benches (whole on transistors, track with the controller co-simulated); at most 24 cell
       stages from a CLK edge; gap and lead delays each act on one edge only.
     - Seconds per clock of whole and track, printed by each run and recorded in the README.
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
     - benches/slew.sp starts from that reset; whole and track run through it.
   * - 2.2
     - No configuration of kind analog covers the drawn OTA1 and DAC, so DRC, LVS and the extracted netlist are
       never judged.
     - high
     - The layouts and their configurations come with the layouts of OTA1 and cal_dac.
     - Not built yet: listed in signoff/pending as layout_ota_fc and layout_cal_dac.
