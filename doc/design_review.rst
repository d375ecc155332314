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
     - Both benches print seconds_per_clock. In CI (README, section 5) both run to their ends at all four
       corners: whole at 28.0 to 29.1 s of CPU a clock with the controller's kit cells, track at 6.5 to 7.0 s a
       clock over its 577 clocks. CI took 89 minutes, under its limit of 120 and three times its aim, which
       stays an open item.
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

3. Review of the first circuit
------------------------------

The first transistor-level circuit was read as netlists and benches and its single-block benches were rerun at
the four corners. The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 28 28 36

   * - Finding
     - Failing case
     - Fix
     - Test or run, result
   * - DR-9
     - OTA1 drove Ci1 through the trim, so the gain in front of the comparator was about 104, not 1,500.
     - The summing-node clamp (RSTS) holds through reset and settle and releases for the decisions; PH2E1 and
       REFP/REFN are gated by CALB, so Cs1's summing-node and reference switches stay open. The offset bench
       takes the decision gain from a clocked transient of the calibration configuration.
     - benches/offset.py prints decision_gain from offset_decision.sp, read at the comparator's firing edge 4.5
       clocks after the equaliser's release: 477 to 485 at tt, 358 to 364 at ss_hot, 569 to 580 at ss_cold and
       677 to 691 at ff_cold over 20 seeds (schematic). whole and track print x1's and the summing nodes' common
       mode at conversion clocks 1 and 21: at tt x1 sits 9.3 and 2.0 mV from VCMO and the summing nodes 0.06 and
       0.85 mV from VCMI in whole (extracted), 6.0 and 1.0 mV and 0.06 and 0.79 mV in track (schematic). whole's
       trim ended at code 537 (extracted) and 538 (schematic), and the model's search, fitted at tt, at 538.
   * - DR-10
     - Sampled rows ran at typical alone.
     - The locked offset rows list all four corners; offset_bias_point lists them too; the drift re-search
       at 27 C has its own starting values.
     - signoff sim of offset with 20 seeds at each corner (schematic): worst residual 52.0 uV at tt, 60.2 uV at
       ss_hot, 52.7 uV at ss_cold, 34.0 uV at ff_cold (limit 150, stretch 80); the 27 C re-search ran for all 80
       seeds.
   * - DR-11
     - The DAC's unit mismatch was never measured.
     - The DAC bench runs with 20 mismatch samples and prints the unit sigma and each sample's least redundancy.
     - dac_redundancy_mismatch, 20 samples at each corner (schematic): least redundancy 0.123, 0.143, 0.125 and
       0.094 smallest steps at tt, ss_hot, ss_cold and ff_cold. The largest unit sigma, 1.87 % at the weak end
       of the ladder (ff_cold), is 3.9 sigma inside the 7.3 % that the radix tolerates (section 4).
   * - DR-12
     - DC operating points failed at ss, 1.08 V, -40 C.
     - benches/nodesets.inc holds the starting values of the bias, the DAC ladder, the quarter OTA and the
       comparator latch for every DC deck.
     - ota1, bias, loop1 and loop2 converge from the shared starting values at all four corners with no
       transient fallback; at ss_cold gain 72.8 dB, noise 77.3 nV/rtHz, loop1 80.5 / 98.0 deg, loop2 92.4 /
       91.0 deg (schematic).
   * - DR-13
     - OTA1 kept 48.6 dB of gain at +-0.24 V a side at ss_hot.
     - x1 halved: Ci1 16 units (24 pF a side), Cs2a 4 units (1 pF).
     - tests/test_loop.py: ideal loop 84.7 dB with b1 = 1/8, x1 peak 0.34 VREF, swapped gains 64.4 dB. Passes.
       ota1_gain_swing: 70.4, 64.5, 72.6 and 72.8 dB at tt, ss_hot, ss_cold and ff_cold (limit 60,
       schematic).
   * - DR-14
     - No whole-circuit transient finished: Newton diverged in the kit cells at clock edges.
     - benches/step_cap.inc (from tools/step_cap.py) puts breakpoints on a 1 ns grid over each 5 ns clock ramp
       and at 0.5 to 31.5 ns after it, offset from the clock's own corners; benches/ramp_cap.inc holds a 10 ns
       grid through the supply ramp. Options: Gear, chgtol 1e-15, trtol 4, reltol 2e-3.
     - Runs outside CI, one thread each, all with the cap (README, section 4): whole at tt and ss_cold with the
       extracted OTA1 and DAC ran to their ends (72 clocks, codes 537 and 544, 26.3 uW at tt; 44.6 and 46.8 s of
       CPU a clock); whole at tt on the schematic with the default chgtol and trtol 7 also ran to its end
       (code 538, 26.2 uW, 19.1 s a clock); track on the schematic with those options ran each DC step to its end at
       all four corners (track_error_pct 0.053, 0.044, 0.028 and 0.044 at tt, ss_hot, ss_cold and ff_cold, 6.6 to
       8.4 s a clock); the startup deck ran to its end at tt under reltol 1e-3 with
       the same settling time (50.6 us). phase_gen prints the largest kit-cell delay error of the whole and track
       settings against the strict ones: 0.88 % for both at tt. In CI, whole, track and startup ran to their ends
       at all four corners (README, section 5). whole with track's options stopped 3 ns into a clock edge at
       ff_cold, so it keeps chgtol 1e-15 and trtol 4.
   * - DR-15
     - The bias source had no compliance, and the t = 0 operating point fell back to a transient one.
     - IBIAS comes from a bench kit pMOS mirror on its own supply, which ramps with VDD.
     - Every transient bench with the bias (startup, slew, whole, track) uses it, and the t = 0 operating points of whole and track converge with no fallback.
   * - DR-16
     - The record reader rejected repeated time points.
     - The reader keeps the last value at a repeated instant and fails on time going back.
     - tests/test_measure.py with tests/cases/repeated_instant.txt and time_back.txt. Passes.

4. Radix of the trim DAC
------------------------

The search converges while each bit's weight is at most the sum of the lower weights plus one smallest step.
With weights r^k the spare at bit k is (2 - r)/(r - 1) (1 - r^-k) of that bit's own weight, which is smallest at
bit 1, where it equals (2 - r)/r. The ladder's radix is r = 1 + R/5 = 1.863 with R = 1 + sqrt(11) = 4.317 units,
which gives 7.3 % at bit 1 and up to 15.8 % at the upper bits. The DAC bench with 20 mismatch samples at each
corner measured a unit sigma of at most 1.87 % (weak end of the ladder, ff_cold) and 0.41 % at the strong end,
so bit 1 holds about 3.9 sigma of margin. Taking one unit's error as a whole bit's error is conservative,
because a branch averages five units.

5. Corner crossings
-------------------

Each block's shortest bench ran once outside CI at the crossings that the ranges allow: ss at 1.32 V and
-40 C (wcs passives), ff at 1.08 V and 85 C (bcs passives), and at 1.2 V and 27 C ss MOS with bcs passives and
ff MOS with wcs passives. The runs were `signoff sim` of ota1, bias, loop1, loop2, comparator, cal_dac and
phase_gen on the schematic netlists, with the four crossings added as corners of a copy of the configuration,
and then of slew, the slewing deck of sc_int1. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - ss, 1.32 V, -40 C
     - ff, 1.08 V, 85 C
     - ss MOS, bcs
     - ff MOS, wcs
   * - OTA1 gain, at the x1 peak (dB)
     - 74.3, 74.1
     - 66.6, 65.3
     - 70.2, 70.1
     - 69.8, 69.5
   * - OTA1 noise at 1 kHz (nV/rtHz)
     - 79.0
     - 96.9
     - 92.6
     - 87.0
   * - Integrator 1 phase margin, differential / common mode (deg)
     - 80.0 / 97.4
     - no operating point
     - 79.8 / 95.0
     - no operating point
   * - Integrator 2 phase margin, differential / common mode (deg)
     - 86.8 / 90.0
     - 83.2 / 91.0
     - 86.6 / 89.6
     - 83.7 / 90.9
   * - Phase non-overlap / lead (ns)
     - 1.86 / 0.88
     - 1.63 / 0.91
     - 2.11 / 1.16
     - 1.48 / 0.74
   * - Comparator decision (ns), errors
     - 2.26, 0
     - 2.82, 0
     - 3.17, 0
     - 2.13, 0
   * - DAC least redundancy, no mismatch (steps)
     - 0.205
     - 0.104
     - 0.180
     - 0.121
   * - VCMO error of the bias (mV)
     - 0.0003
     - no operating point
     - 0.0002
     - no operating point
   * - Summing-node error after the largest charge step (mV)
     - 0.79
     - 0.64
     - 0.91
     - 0.68

Every figure that was measured meets its row. The bias and loop1 decks found no operating point with ff MOS at
1.08 V, 85 C and at 1.2 V, 27 C with wcs passives: Newton's first iterates threw the bias resistors past their
model's voltage range, which points to the starting values (written between tt and ss_cold) rather than the
circuit, since the same blocks converge inside the ota1 and loop2 decks there. With KLU in place of the default
solver, the bias deck converges at both to the same point within a microvolt, while loop1 still finds none
with KLU, a 1e13 ohm shunt on every node, 200 stepping steps or no starting values at all. Both cases stay
listed as open items.
