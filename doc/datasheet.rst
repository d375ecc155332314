.. ============================================================================
.. datasheet.rst  Brelta DC measurement modulator
.. ============================================================================

Brelta datasheet
================

1. Description
--------------

Brelta is the DC measurement modulator of an industrial sensor interface on IHP SG13G2. It is a second-order,
1-bit, fully differential switched-capacitor delta-sigma modulator clocked at 256 kHz with an oversampling ratio
of 128, which gives a 1 kHz band. The loop is of the Boser-Wooley type with two delaying integrators.

.. code-block:: text

            VREFP VREFN                          VREFP VREFN
                |   |                                |   |
    INP --[sc_int1: Cs1 3 pF, Ci1 24 pF]--+--[sc_int2: Cs2a, Cs2b, Ci2]--+
    INN --[  sampling, reference, reset ]  |  [ sampling, reference, reset]|
                |        ^ INJP/INJN       |                               |
             [ota_fc]----+            [ota_fc_quarter]                  [cmp_mux]--[comparator]--D
                ^  x1 ----------------------------------------------------^ (CAL)
             [cal_dac] <-- CODE9 ... CODE0
    IBIAS --[bias_mirror]--> VBP VBPC VBNC VBN IREF_DAC VCMO VCMI
    CLK ----[phase_gen]----> PH1 PH2 PH1E PH2E PH1S REFP REFN CKC CLKN, drivers of CAL EQ INTRST

The first integrator samples the input on Cs1 (3 pF a side) in phase 1 and integrates it with the reference on
Ci1 (24 pF a side) in phase 2, so both its input and reference gains are 0.125. The second integrator takes x1
through Cs2a (1 pF, gain 1) and the reference through Cs2b (0.25 pF, gain 0.25) onto Ci2 (1 pF). The
comparator fires at the start of phase 1 on x2, and its decision D selects VREFP or VREFN in the next phase 2.
The loop is given below, with v = sign(x2) in units of the reference.

.. code-block:: text

    x1(n+1) = x1(n) + 0.125 (u(n) - v(n)),    x2(n+1) = x2(n) + x1(n) - 0.25 v(n)

The first OTA (ota_fc) is a folded cascode with a pMOS input pair, 10 uA and switched-capacitor common-mode
feedback. The second (ota_fc_quarter) is the same circuit with widths and currents divided by four.

At power-up the modulator trims the input offset of its first integrator. OTA1 runs open loop with its inputs
at VCMI, the comparator reads the sign of its output through cmp_mux, and a successive-approximation controller
sets the 10-bit sub-binary trim DAC (cal_dac). The DAC is an M/2.5M pseudo-MOS R-2R ladder with its gates at VDD
and a radix near 1.86, and it injects current into the folding nodes of OTA1 (INJP, INJN). Its current is a
fixed copy of IBIAS.

The analog core (brelta_core) contains the nine leaf cells. The top level (brelta) adds the controller, which is
synthesised to sg13g2 standard cells and clocked on CLKN.

2. Pins
-------

The ports of the analog core are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - analog input
     - Differential input, +-0.7 FS, with its common mode within 50 mV of the reference's
   * - VREFP, VREFN
     - analog input
     - Reference, 0.6 V differential (1 FS) centred on VDD/2
   * - IBIAS
     - current input
     - Bias current, 1.0 uA into the pin
   * - CLK
     - digital input
     - Conversion clock, 256 kHz, 50 % duty. Phase 1 follows CLK high and phase 2 CLK low
   * - CLKN
     - digital output
     - Controller clock, rising when CLK falls
   * - D
     - digital output
     - Comparator decision, latched at the start of phase 1 and held until the next one
   * - CAL
     - digital input
     - Trim configuration when high (OTA1 open loop with its inputs at VCMI, x1 to the comparator, second
       integrator shorted)
   * - EQ
     - digital input
     - Equaliser of OTA1's outputs when high
   * - INTRST
     - digital input
     - Integrator reset, retimed to the next rising CLK edge. It clamps the first integrator's summing nodes
       to VCMI
   * - CODE9 to CODE0
     - digital input
     - Trim code of cal_dac, CODE9 first
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     -

The top level adds the controller and replaces D, CLKN, CAL, EQ and INTRST with the pins below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Pin
     - Direction
     - Function
   * - RST_N
     - digital input
     - Active-low reset. The trim starts when it is released
   * - BS
     - digital output
     - Bitstream, 1 when the loop feeds back +VREF. It changes after CLK falls
   * - CAL_DONE
     - digital output
     - Asserted once the trim code is held and conversion has started
   * - CAL_CODE9 to CAL_CODE0
     - digital output
     - Trim code

3. Operating conditions
-----------------------

The modulator is specified for a supply of 1.08 to 1.32 V and temperatures of -40 to 85 C, and it is verified
at the four corners below. The passives (resistors, MIM capacitors) take the kit's worst-case (wcs) or best-case
(bcs) models where listed. Power and the inversion factors are given at tt alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

The inputs that the modulator takes from its surroundings are listed below.

.. list-table::
   :header-rows: 1

   * - Input
     - Condition
   * - Clock
     - 256 kHz, 50 % duty, 5 ns edges
   * - Reference
     - VREFP - VREFN = 0.6 V, centred on VDD/2
   * - Full scale (FS)
     - Differential input equal to the reference, bitstream mean +1
   * - Input range
     - +-0.7 FS (+-0.42 V differential)
   * - Bias
     - IBIAS = 1.0 uA from a source with compliance, which cannot rise above its own supply
   * - Reset
     - RST_N released after the bias and both output common modes have settled, which takes up to 62.3 us from
       VDD at 90 % (the benches release it at 91 us, 80 us after VDD has settled)

4. Trim sequence
----------------

The controller runs the trim from the release of RST_N on falling CLK edges, as listed below. Through the
decisions the first integrator's summing nodes float, so that OTA1 drives only the mux, the equaliser and its own
common-mode feedback capacitors. A bit is cleared only when the comparator says that the correction is too large,
so the search ends with a residual of one sign, within one smallest step.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Step
     - Clocks
     - Action
   * - Reset
     - while RST_N is low
     - Code 0, CAL, EQ and INTRST high
   * - Synchroniser
     - 2
     - Release of RST_N taken on the second clock
   * - Settle
     - 8
     - Bias and common-mode feedback settle with the clock running
   * - Decision, each bit from CODE9
     - 6
     - Set the bit, EQ high for one clock, wait four, sample D and clear the bit if the correction is too large
   * - Release
     - 2
     - CAL low and INTRST high, then conversion starts and CAL_DONE rises
   * - Total
     - 72
     - Limit 128

5. Runs
-------

Every figure and plot below names the run that made it, from the list below. After a new CI run, its figures
are read from its report (build/signoff/brelta/report.json, with spec/values.csv beside it) and the plots are
redrawn with ``make plots``.

.. list-table::
   :header-rows: 1
   :widths: 14 56 16 14

   * - Run
     - What was run
     - Corners
     - Netlist
   * - CI
     - ``signoff run signoff/brelta.toml`` on a clean clone (README, section 5), with every bench of the
       specification
     - all four
     - schematic
   * - CI drawn
     - ``signoff run`` of signoff/ota_fc.toml and signoff/cal_dac.toml in the same CI run
     - all four
     - extracted
   * - Section 4
     - Whole-circuit runs outside CI (README, section 4). For the DC transfer plot, track ran each DC step in
       its own deck from power-up, with the windows of the track bench
     - all four
     - schematic
   * - power
     - ``make power``, the power bench from power-up through the trim and 20 conversion clocks at +0.5 FS,
       6.6 s of CPU a clock (13 minutes)
     - tt
     - schematic
   * - inversion
     - ``make inversion``, the DC operating point of the bias deck read by tools/inversion.py
     - tt
     - schematic

6. Results
----------

The results at each corner are listed below. A blank cell is a corner that the row does not hold (power, the
slewing case, the controller). The schematic netlists
carry estimated wire loads, and the extracted ones hold OTA1 and the trim DAC from their layouts (capacitance
only). Model figures come from the real-number model, fitted at each corner from block benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 10 24

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
     - Bench, run, netlist
   * - Trim time from the release of RST_N, clocks
     - 72
     - 72
     - 72
     - 72
     - 128
     - whole, CI, schematic
   * - Trim code (distance from its ends)
     - 538 (485)
     - 538 (485)
     - 544 (479)
     - 536 (487)
     - >= 1
     - whole, CI, schematic
   * - Power, every source, clock running
     - 26.3 uW
     -
     -
     -
     - 40 uW
     - whole, CI, schematic
   * - DC tracking error, sinc3 windows, % of FS
     - 0.025
     - 0.025
     - 0.031
     - 0.016
     - 0.5 (tt), 1.0
     - track, CI, schematic
   * - Model against transistors, plain means over conversion clocks 21 to 200 at +0.5 FS, % of FS
     - 1.11
     - 1.11
     - 1.11
     - 0
     - 2
     - track, CI, schematic and model
   * - Residual offset, worst of 20 seeds
     - 52.0 uV
     - 60.2 uV
     - 52.7 uV
     - 34.0 uV
     - 150 uV
     - offset, CI, schematic
   * - OTA1 DC gain
     - 70.5 dB
     - 67.4 dB
     - 72.8 dB
     - 73.1 dB
     - 60 dB
     - ota1, CI drawn, extracted
   * - OTA1 gain at the x1 peak of 0.7 FS (+-0.12 V a side)
     - 70.4 dB
     - 64.5 dB
     - 72.6 dB
     - 72.8 dB
     - 60 dB
     - ota1, CI, schematic
   * - OTA1 input noise at 1 kHz, an estimate from .noise
     - 90 nV/rtHz
     - 103 nV/rtHz
     - 77 nV/rtHz
     - 75 nV/rtHz
     - 150 nV/rtHz
     - ota1, CI, schematic
   * - Integrator 1 phase margin, differential / common mode
     - 80 / 95 deg
     - 81 / 94 deg
     - 80 / 98 deg
     - 78 / 96 deg
     - 60 / 45 deg
     - loop1, CI, schematic
   * - Integrator 2 phase margin, differential / common mode
     - 85 / 90 deg
     - 90 / 90 deg
     - 92 / 91 deg
     - 82 / 90 deg
     - 60 / 45 deg
     - loop2, CI, schematic
   * - Start-up, VDD at 90 % to bias and common modes settled
     - 50.6 us
     - 58.4 us
     - 54.5 us
     - 62.3 us
     - 100 us
     - startup, CI, schematic
   * - Phase non-overlap
     - 1.75 ns
     - 3.11 ns
     - 3.23 ns
     - 1.06 ns
     - 1 to 20 ns
     - phase_gen, CI, schematic
   * - Lead of the early phases
     - 0.93 ns
     - 1.51 ns
     - 1.51 ns
     - 0.59 ns
     - 0.5 ns
     - phase_gen, CI, schematic
   * - Largest charge step, summing-node error at the end of phase 2
     - 0.86 mV
     -
     - 0.74 mV
     -
     - 1 mV
     - slew, CI, schematic
   * - Least DAC redundancy, 20 mismatch samples
     - 0.123 steps
     - 0.143 steps
     - 0.125 steps
     - 0.094 steps
     - >= 0
     - cal_dac, CI, schematic
   * - Least DAC redundancy, no mismatch
     - 0.157 steps
     - 0.172 steps
     - 0.210 steps
     - 0.137 steps
     - >= 0
     - cal_dac, CI, schematic (CI drawn, extracted, within 0.001 steps)
   * - SNDR at -6 dBFS, worst of two noise seeds
     - 81.9 dB
     - 81.5 dB
     - 82.2 dB
     - 82.7 dB
     - 80 dB
     - model, CI, model
   * - Largest error of the fitted charge gains
     - 0.046 %
     - 0.050 %
     - 0.045 %
     - 0.042 %
     - 1 %
     - model, CI, schematic
   * - Comparator decision for 1 mV
     - 2.6 ns
     - 4.3 ns
     - 3.8 ns
     - 1.6 ns
     - 200 ns
     - comparator, CI, schematic
   * - Controller bench failures / unknown outputs after reset
     - 0 / 0
     -
     -
     -
     - 0 / 0
     - logic, CI, RTL and gate netlist
   * - Controller flow: violations, setup / hold slack
     - 0, 1752 / 0.091 ns
     -
     -
     -
     - 0, >= 0
     - flow, CI, slow and fast Liberty

The stretch rows of the specification are a residual offset of 80 uV, which every corner meets, and a model SNDR
of 86 dB, which no corner meets because the ideal loop with these coefficients reaches 84.7 dB.

7. Power by block
-----------------

The power bench runs the analog core and phase_gen on transistors with the controller co-simulated, as track
does, and converts +0.5 FS after its own trim (final code 538). Each block's VDD pin is fed through its own 0 V
source, and its power is the mean of VDD times that current over 20 conversion clocks after CAL_DONE, integrated
over every time point of the record. The supply power of each block at tt is listed below (run power, schematic).
The reference sources and IBIAS are given on their own lines. VREFN takes in charge from the sampling capacitors,
so its power is negative.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block or source
     - Power
     - Note
   * - bias_mirror
     - 6.77 uW
     - including the VCMO and VCMI string
   * - ota_fc
     - 12.15 uW
     - with its common-mode feedback
   * - ota_fc_quarter
     - 3.04 uW
     -
   * - cal_dac
     - 2.17 uW
     -
   * - comparator
     - 0.02 uW
     -
   * - phase_gen
     - 0.59 uW
     - phases, switch drivers and the two 430 fF gap capacitors
   * - sc_int1
     - < 0.001 uW
     - switches driven from phase_gen
   * - sc_int2
     - < 0.001 uW
     - switches driven from phase_gen
   * - cmp_mux
     - < 0.001 uW
     - switches driven from phase_gen
   * - VREFP
     - 0.17 uW
     -
   * - VREFN
     - -0.06 uW
     -
   * - IBIAS
     - 1.21 uW
     - at VDD
   * - Sum
     - 26.05 uW
     -

The controller's kit cells are not in this bench. The whole bench, with every source and the controller on
transistors, gives 26.3 uW (run CI), integrated over every time point as here, which leaves about 0.2 uW for the
controller and the bench's clock and reset drivers. In the power bench those drivers take 0.02 uW.

8. Offset and trim
------------------

The offset bench runs the trim search on DC operating points of OTA1 and the DAC, with the comparator's offset
from its own clocked transient referred to OTA1's input by the measured decision gain. It runs one mismatch seed a
sample, 20 seeds at each corner. Its figures are listed below (run CI, schematic). The untrimmed offset is the
mean of OTA1's input nulls at codes 0 and 1023. The last row holds each seed's code from a search at 27 C and reads
the residual at the corner's temperature.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Figure, 20 seeds
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Untrimmed offset
     - 40 to 768 uV
     - 64 to 856 uV
     - 4 to 661 uV
     - 2 to 662 uV
     -
   * - Residual offset after the trim
     - 1.4 to 52.0 uV
     - 2.3 to 60.2 uV
     - 0.1 to 52.7 uV
     - 0.1 to 34.0 uV
     - 150 uV
   * - Trim code
     - 513 to 556
     - 514 to 556
     - 512 to 564
     - 457 to 556
     - 1 to 1022
   * - Decision gain of the trim
     - 477 to 485
     - 358 to 364
     - 569 to 580
     - 677 to 691
     -
   * - Residual with the code found at 27 C
     - 1.4 to 52.0 uV
     - 13.5 to 102 uV
     - 13.6 to 120 uV
     - 31.3 to 179 uV
     -

The DAC's current is a fixed copy of IBIAS while OTA1's transconductance falls with temperature, so a code found at
27 C and held drifts. At ff_cold the drift reaches 179 uV, beyond the 150 uV that the trim at the corner itself
reaches. The trim is made at power-up at the temperature of use, so the drift is reported and not held by a row.

9. Area
-------

The drawn blocks and the controller are listed below. Neither analog layout has been optimised for area.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Block
     - Area
     - Size
     - Source
   * - OTA1 (ota_fc), drawn
     - 49,920 um^2
     - 145.1 x 344.2 um
     - ota_fc.area_um2, CI drawn
   * - Trim DAC (cal_dac), drawn
     - 76,365 um^2
     - 165.5 x 461.4 um
     - cal_dac.area_um2, CI drawn
   * - Controller, routed
     - 13,592 um^2
     - 191 cells, 2,740 um^2 of cells
     - flow, CI

The MIM capacitors (cap_cmim, 1.5 fF/um^2) of the blocks that have no layout yet are listed below as the sum of
their drawn plates, without spacing.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - Block
     - Capacitors
     - Capacitance
     - Plate area
   * - sc_int1
     - Cs1 and Ci1, 36 units of 1.5 pF
     - 54 pF
     - 35,950 um^2
   * - sc_int2
     - Cs2a, Cs2b and Ci2
     - 4.5 pF
     - 3,000 um^2
   * - bias_mirror
     - VCMO and VCMI decoupling
     - 6.0 pF
     - 4,000 um^2
   * - phase_gen
     - gap delays
     - 0.87 pF
     - 580 um^2
   * - ota_fc_quarter
     - common-mode feedback
     - 0.25 pF
     - 170 um^2
   * - Sum
     -
     - 66 pF
     - 43,700 um^2

10. Inversion factors
---------------------

Every transistor is sized by its EKV inversion factor (IF), which its drawn schematic shows beside it. tools/inversion.py
reads the DC operating point of the bias deck at tt (run inversion), in which bias_mirror, both OTAs and cal_dac
are held at their operating point with their real loads and the trim code at 512. The measured IF is ID over
I0 W/L, with I0 fitted to a gate sweep of each device type (823 nA for nMOS, 197 nA for pMOS, median over six
lengths). The forward IF is read from the source conductance, which holds in triode too.

Of the 143 devices compared, 10 are steering devices that the code turns off, and 49 lie beyond 3x of their
design IF. All 49 are ladder units of cal_dac in triode, whose forward IF is within 3x of the design value. A
device marked "not at this point" is a switch, a start-up device or a branch whose design IF holds at another
code. The tables are written by ``python3 tools/plots.py inversion-table bias_mirror ota_fc ota_fc_quarter
cal_dac`` from build/plots/inversion.csv.

The tables below give every device of the four biased cells.

.. table:: bias_mirror

   ======  ====  ==========  ========  ==================  ===========  ==========  =========================
   Device  Type  W / L (um)  ID (uA)   Design IF           Measured IF  Forward IF  Note
   ======  ====  ==========  ========  ==================  ===========  ==========  =========================
   XMnc0   nmos  7.5 / 6     1         1                   0.98         0.96        triode
   XMn0    nmos  20 / 16     1         1                   0.98         0.9
   XMn1    nmos  10 / 16     0.503     1                   0.98         0.9
   XMnc1   nmos  3.75 / 6    0.503     1                   0.98         0.88
   XMpc1   pmos  3.2 / 2     0.502     1.6                 1.6          1.6
   XMp1    pmos  15 / 12     0.502     2                   2            2
   XMp2    pmos  7.5 / 12    0.251     2                   2            2
   XMpc2   pmos  1.6 / 2     0.251     1.6                 1.6          1.6
   XMd2    nmos  0.3 / 21    0.251     21                  21           19
   XMn3    nmos  5 / 16      0.252     1                   0.98         0.9
   XMnc3   nmos  1.88 / 6    0.252     1                   0.98         0.89
   XMd3    pmos  0.3 / 4     0.252     17                  17           19
   XMn4    nmos  4 / 16      0.198     1                   0.96         0.89
   XMnc4   nmos  1.5 / 6     0.198     1                   0.96         0.87
   XMsp    pmos  0.3 / 40    0.0272    15                  18           21
   XMsd    nmos  0.3 / 60    0.0273    21 on               6.6          21          not at this point, triode
   XMs1    nmos  0.3 / 1     0.000298  110 on at power-up  0.0012       0.0012      not at this point
   XMs2    nmos  0.3 / 1     0.000275  110 on at power-up  0.0011       0.0011      not at this point
   ======  ====  ==========  ========  ==================  ===========  ==========  =========================

.. table:: ota_fc

   ======  ====  ==========  ========  =========  ===========  ==========  =========================
   Device  Type  W / L (um)  ID (uA)   Design IF  Measured IF  Forward IF  Note
   ======  ====  ==========  ========  =========  ===========  ==========  =========================
   XMtail  pmos  150 / 12    5.1       2          2.1          2
   XM1     pmos  216 / 1.2   2.52      0.07       0.071        0.07
   XM2     pmos  216 / 1.2   2.58      0.07       0.073        0.072
   XMtopP  pmos  75 / 12     2.51      2          2            2
   XMtopN  pmos  75 / 12     2.51      2          2            2
   XMcpP   pmos  16 / 2      2.51      1.6        1.6          1.6
   XMcpN   pmos  16 / 2      2.51      1.6        1.6          1.6
   XMcnP   nmos  18.75 / 6   2.51      1          0.98         0.89
   XMcnN   nmos  18.75 / 6   2.51      1          0.98         0.89
   XMsP    nmos  77.5 / 16   3.66      1          0.92         0.85
   XMsN    nmos  77.5 / 16   3.66      1          0.92         0.85
   XMtP    nmos  40 / 16     1.91      1          0.93         0.85
   XMtN    nmos  40 / 16     1.91      1          0.93         0.85
   XS1nP   nmos  0.5 / 0.13  6.06e-18  0.42 on    1.9e-18      3.8e-09     not at this point, triode
   XS1pP   pmos  1 / 0.13    4.7e-17   1.7 on     3.1e-17      2.1e-08     not at this point, triode
   XS2nP   nmos  0.5 / 0.13  1.64e-07  0.42 on    5.2e-08      0.42        not at this point, triode
   XS2pP   pmos  1 / 0.13    2.22e-07  1.7 on     1.5e-07      1.7         not at this point, triode
   XS3P    nmos  0.5 / 0.13  2.39e-12  9 on       7.6e-13      1.1e-09     not at this point, triode
   XS4P    nmos  0.5 / 0.13  8.3e-07   9 on       2.6e-07      9           not at this point, triode
   XS1nN   nmos  0.5 / 0.13  6.11e-18  0.42 on    1.9e-18      3.8e-09     not at this point, triode
   XS1pN   pmos  1 / 0.13    4.74e-17  1.7 on     3.1e-17      2.1e-08     not at this point, triode
   XS2nN   nmos  0.5 / 0.13  1.64e-07  0.42 on    5.2e-08      0.42        not at this point, triode
   XS2pN   pmos  1 / 0.13    2.22e-07  1.7 on     1.5e-07      1.7         not at this point, triode
   XS3N    nmos  0.5 / 0.13  2.39e-12  9 on       7.6e-13      1.1e-09     not at this point, triode
   XS4N    nmos  0.5 / 0.13  8.3e-07   9 on       2.6e-07      9           not at this point, triode
   ======  ====  ==========  ========  =========  ===========  ==========  =========================

.. table:: ota_fc_quarter

   ======  ====  ==========  ========  =========  ===========  ==========  =========================
   Device  Type  W / L (um)  ID (uA)   Design IF  Measured IF  Forward IF  Note
   ======  ====  ==========  ========  =========  ===========  ==========  =========================
   XMtail  pmos  37.5 / 12   1.28      2          2.1          2
   XM1     pmos  54 / 1.2    0.638     0.07       0.072        0.071
   XM2     pmos  54 / 1.2    0.638     0.07       0.072        0.071
   XMtopP  pmos  18.75 / 12  0.628     2          2            2
   XMtopN  pmos  18.75 / 12  0.628     2          2            2
   XMcpP   pmos  4 / 2       0.628     1.6        1.6          1.6
   XMcpN   pmos  4 / 2       0.628     1.6        1.6          1.6
   XMcnP   nmos  4.69 / 6    0.628     1          0.98         0.89
   XMcnN   nmos  4.69 / 6    0.628     1          0.98         0.89
   XMsP    nmos  20.48 / 16  1.02      1          0.97         0.9
   XMsN    nmos  20.48 / 16  1.02      1          0.97         0.9
   XMtP    nmos  5 / 16      0.241     1          0.94         0.86
   XMtN    nmos  5 / 16      0.241     1          0.94         0.86
   XS1nP   nmos  0.5 / 0.13  6.5e-19   0.42 on    2.1e-19      3.8e-09     not at this point, triode
   XS1pP   pmos  1 / 0.13    5.04e-18  1.7 on     3.3e-18      2.1e-08     not at this point, triode
   XS2nP   nmos  0.5 / 0.13  1.64e-07  0.42 on    5.2e-08      0.42        not at this point, triode
   XS2pP   pmos  1 / 0.13    2.22e-07  1.7 on     1.5e-07      1.7         not at this point, triode
   XS3P    nmos  0.5 / 0.13  9.38e-12  9 on       3e-12        1.1e-09     not at this point, triode
   XS4P    nmos  0.5 / 0.13  8.3e-07   9 on       2.6e-07      9           not at this point, triode
   XS1nN   nmos  0.5 / 0.13  6.5e-19   0.42 on    2.1e-19      3.8e-09     not at this point, triode
   XS1pN   pmos  1 / 0.13    5.04e-18  1.7 on     3.3e-18      2.1e-08     not at this point, triode
   XS2nN   nmos  0.5 / 0.13  1.64e-07  0.42 on    5.2e-08      0.42        not at this point, triode
   XS2pN   pmos  1 / 0.13    2.22e-07  1.7 on     1.5e-07      1.7         not at this point, triode
   XS3N    nmos  0.5 / 0.13  9.38e-12  9 on       3e-12        1.1e-09     not at this point, triode
   XS4N    nmos  0.5 / 0.13  8.3e-07   9 on       2.6e-07      9           not at this point, triode
   ======  ====  ==========  ========  =========  ===========  ==========  =========================

.. table:: cal_dac

   ======  ====  ==========  ========  =================  ===========  ==========  =======================================
   Device  Type  W / L (um)  ID (uA)   Design IF          Measured IF  Forward IF  Note
   ======  ====  ==========  ========  =================  ===========  ==========  =======================================
   XMR     pmos  4 / 4       0.198     1                  1            1
   XMRC    pmos  2 / 4       0.101     1                  1            1
   XMND    nmos  10 / 16     0.101     0.2                0.2          0.18
   XMNL    nmos  38 / 16     0.442     0.2                0.23         0.21
   XMCP    pmos  20 / 4      0.0263    0.03               0.027        0.026
   XMCN    pmos  20 / 4      0.0262    0.03               0.027        0.026
   XMBP    nmos  2 / 16      0.0263    0.2                0.26         0.24
   XMBN    nmos  2 / 16      0.0262    0.2                0.26         0.24
   XM1P    pmos  12 / 2      0.227     0.4 at full scale  0.19         0.19        not at this point
   XM1N    pmos  12 / 2      0.257     0.4 at full scale  0.22         0.22        not at this point
   XM2P    pmos  24 / 2      0.474     0.4 at full scale  0.2          0.2         not at this point
   XM2N    pmos  24 / 2      0.538     0.4 at full scale  0.23         0.23        not at this point
   XB9A    nmos  1.3 / 50    0.203     48                 9.5          39          beyond 3x, triode, forward IF within 3x
   XB9B    nmos  1.3 / 50    0.202     38                 9.4          32          beyond 3x, triode, forward IF within 3x
   XB9C    nmos  1.3 / 50    0.201     29                 9.4          25          beyond 3x, triode, forward IF within 3x
   XB9D    nmos  1.3 / 50    0.2       19                 9.4          17          triode
   XB9E    nmos  1.3 / 50    0.2       9.6                9.4          8.9         triode
   XP9     nmos  2 / 0.5     0.2       0.062              0.061        0.058
   XN9     nmos  2 / 0.5     6.62e-18  0.062              2e-18        8.5e-08     off at this point
   XS9A    nmos  1.3 / 50    0.238     48                 11           39          beyond 3x, triode, forward IF within 3x
   XS9B    nmos  1.3 / 50    0.237     37                 11           31          beyond 3x, triode, forward IF within 3x
   XB8A    nmos  1.3 / 50    0.108     26                 5.1          22          beyond 3x, triode, forward IF within 3x
   XB8B    nmos  1.3 / 50    0.108     21                 5            18          beyond 3x, triode, forward IF within 3x
   XB8C    nmos  1.3 / 50    0.108     15                 5            14          triode
   XB8D    nmos  1.3 / 50    0.107     10                 5            9.2         triode
   XB8E    nmos  1.3 / 50    0.107     5.2                5            4.9         triode
   XP8     nmos  2 / 0.5     3.47e-18  0.033              1.1e-18      8.5e-08     off at this point
   XN8     nmos  2 / 0.5     0.107     0.033              0.033        0.032
   XS8A    nmos  1.3 / 50    0.127     26                 6            22          beyond 3x, triode, forward IF within 3x
   XS8B    nmos  1.3 / 50    0.127     20                 5.9          17          beyond 3x, triode, forward IF within 3x
   XB7A    nmos  1.3 / 50    0.0581    14                 2.7          12          beyond 3x, triode, forward IF within 3x
   XB7B    nmos  1.3 / 50    0.0578    11                 2.7          9.7         beyond 3x, triode, forward IF within 3x
   XB7C    nmos  1.3 / 50    0.0577    8.3                2.7          7.4         beyond 3x, triode, forward IF within 3x
   XB7D    nmos  1.3 / 50    0.0575    5.5                2.7          5           triode
   XB7E    nmos  1.3 / 50    0.0575    2.8                2.7          2.7         triode
   XP7     nmos  2 / 0.5     1.85e-18  0.018              5.6e-19      8.5e-08     off at this point
   XN7     nmos  2 / 0.5     0.0575    0.018              0.017        0.017
   XS7A    nmos  1.3 / 50    0.0685    14                 3.2          12          beyond 3x, triode, forward IF within 3x
   XS7B    nmos  1.3 / 50    0.0683    11                 3.2          9.3         beyond 3x, triode, forward IF within 3x
   XB6A    nmos  1.3 / 50    0.0312    7.4                1.5          6.5         beyond 3x, triode, forward IF within 3x
   XB6B    nmos  1.3 / 50    0.0311    5.9                1.5          5.3         beyond 3x, triode, forward IF within 3x
   XB6C    nmos  1.3 / 50    0.031     4.5                1.4          4           beyond 3x, triode, forward IF within 3x
   XB6D    nmos  1.3 / 50    0.0309    3                  1.4          2.8         triode
   XB6E    nmos  1.3 / 50    0.0309    1.5                1.4          1.5         triode
   XP6     nmos  2 / 0.5     1e-18     0.0096             3e-19        8.5e-08     off at this point
   XN6     nmos  2 / 0.5     0.0309    0.0096             0.0094       0.0092
   XS6A    nmos  1.3 / 50    0.0369    7.4                1.7          6.5         beyond 3x, triode, forward IF within 3x
   XS6B    nmos  1.3 / 50    0.0368    5.7                1.7          5           beyond 3x, triode, forward IF within 3x
   XB5A    nmos  1.3 / 50    0.0168    4                  0.78         3.5         beyond 3x, triode, forward IF within 3x
   XB5B    nmos  1.3 / 50    0.0167    3.2                0.78         2.9         beyond 3x, triode, forward IF within 3x
   XB5C    nmos  1.3 / 50    0.0166    2.4                0.78         2.2         beyond 3x, triode, forward IF within 3x
   XB5D    nmos  1.3 / 50    0.0166    1.6                0.78         1.5         triode
   XB5E    nmos  1.3 / 50    0.0166    0.8                0.78         0.83        triode
   XP5     nmos  2 / 0.5     5.43e-19  0.0052             1.6e-19      8.5e-08     off at this point
   XN5     nmos  2 / 0.5     0.0166    0.0052             0.005        0.0049
   XS5A    nmos  1.3 / 50    0.0199    4                  0.93         3.5         beyond 3x, triode, forward IF within 3x
   XS5B    nmos  1.3 / 50    0.0198    3.1                0.93         2.7         beyond 3x, triode, forward IF within 3x
   XB4A    nmos  1.3 / 50    0.00903   2.1                0.42         1.9         beyond 3x, triode, forward IF within 3x
   XB4B    nmos  1.3 / 50    0.00899   1.7                0.42         1.6         beyond 3x, triode, forward IF within 3x
   XB4C    nmos  1.3 / 50    0.00896   1.3                0.42         1.2         beyond 3x, triode, forward IF within 3x
   XB4D    nmos  1.3 / 50    0.00894   0.85               0.42         0.83        triode
   XB4E    nmos  1.3 / 50    0.00892   0.43               0.42         0.46        triode
   XP4     nmos  2 / 0.5     2.95e-19  0.0028             9e-20        8.5e-08     off at this point
   XN4     nmos  2 / 0.5     0.00893   0.0028             0.0027       0.0027
   XS4A    nmos  1.3 / 50    0.0107    2.1                0.5          1.9         beyond 3x, triode, forward IF within 3x
   XS4B    nmos  1.3 / 50    0.0107    1.6                0.5          1.5         beyond 3x, triode, forward IF within 3x
   XB3A    nmos  1.3 / 50    0.00487   1.1                0.23         1.1         beyond 3x, triode, forward IF within 3x
   XB3B    nmos  1.3 / 50    0.00484   0.92               0.23         0.85        beyond 3x, triode, forward IF within 3x
   XB3C    nmos  1.3 / 50    0.00483   0.69               0.23         0.65        beyond 3x, triode, forward IF within 3x
   XB3D    nmos  1.3 / 50    0.00481   0.46               0.22         0.45        triode
   XB3E    nmos  1.3 / 50    0.0048    0.23               0.22         0.25        triode
   XP3     nmos  2 / 0.5     1.61e-19  0.0015             4.9e-20      8.5e-08     off at this point, triode
   XN3     nmos  2 / 0.5     0.00481   0.0015             0.0015       0.0014      triode
   XS3A    nmos  1.3 / 50    0.00579   1.1                0.27         1.1         beyond 3x, triode, forward IF within 3x
   XS3B    nmos  1.3 / 50    0.00577   0.88               0.27         0.81        beyond 3x, triode, forward IF within 3x
   XB2A    nmos  1.3 / 50    0.00262   0.62               0.12         0.58        beyond 3x, triode, forward IF within 3x
   XB2B    nmos  1.3 / 50    0.00261   0.49               0.12         0.47        beyond 3x, triode, forward IF within 3x
   XB2C    nmos  1.3 / 50    0.0026    0.37               0.12         0.36        beyond 3x, triode, forward IF within 3x
   XB2D    nmos  1.3 / 50    0.00259   0.25               0.12         0.25        triode
   XB2E    nmos  1.3 / 50    0.00259   0.12               0.12         0.14        triode
   XP2     nmos  2 / 0.5     8.83e-20  0.0008             2.7e-20      8.5e-08     off at this point, triode
   XN2     nmos  2 / 0.5     0.0026    0.0008             0.00079      0.00079     triode
   XS2A    nmos  1.3 / 50    0.00312   0.62               0.15         0.58        beyond 3x, triode, forward IF within 3x
   XS2B    nmos  1.3 / 50    0.00311   0.47               0.15         0.45        beyond 3x, triode, forward IF within 3x
   XB1A    nmos  1.3 / 50    0.00142   0.33               0.066        0.32        beyond 3x, triode, forward IF within 3x
   XB1B    nmos  1.3 / 50    0.00141   0.27               0.066        0.26        beyond 3x, triode, forward IF within 3x
   XB1C    nmos  1.3 / 50    0.0014    0.2                0.066        0.2         beyond 3x, triode, forward IF within 3x
   XB1D    nmos  1.3 / 50    0.0014    0.13               0.065        0.14        triode
   XB1E    nmos  1.3 / 50    0.0014    0.066              0.065        0.077       triode
   XP1     nmos  2 / 0.5     4.85e-20  0.00043            1.5e-20      8.5e-08     off at this point, triode
   XN1     nmos  2 / 0.5     0.00141   0.00043            0.00043      0.00044     triode
   XS1A    nmos  1.3 / 50    0.00168   0.33               0.078        0.32        beyond 3x, triode, forward IF within 3x
   XS1B    nmos  1.3 / 50    0.00167   0.26               0.078        0.24        beyond 3x, triode, forward IF within 3x
   XB0A    nmos  1.3 / 50    0.00077   0.18               0.036        0.17        beyond 3x, triode, forward IF within 3x
   XB0B    nmos  1.3 / 50    0.000766  0.14               0.036        0.14        beyond 3x, triode, forward IF within 3x
   XB0C    nmos  1.3 / 50    0.000763  0.11               0.036        0.11        beyond 3x, triode, forward IF within 3x
   XB0D    nmos  1.3 / 50    0.00076   0.072              0.036        0.075       triode
   XB0E    nmos  1.3 / 50    0.000757  0.036              0.035        0.042       triode
   XP0     nmos  2 / 0.5     2.67e-20  0.00023            8.1e-21      8.5e-08     off at this point, triode
   XN0     nmos  2 / 0.5     0.000771  0.00023            0.00023      0.00025     triode
   XT1     nmos  1.3 / 50    0.000894  0.18               0.042        0.17        beyond 3x, triode, forward IF within 3x
   XT2     nmos  1.3 / 50    0.00089   0.14               0.042        0.14        beyond 3x, triode, forward IF within 3x
   XT3     nmos  1.3 / 50    0.000887  0.1                0.041        0.097       triode
   XT4     nmos  1.3 / 50    0.000885  0.06               0.041        0.059       triode
   XTP     nmos  1.3 / 50    0.000442  0.02               0.021        0.021       triode
   XTN     nmos  1.3 / 50    0.000442  0.02               0.021        0.021       triode
   ======  ====  ==========  ========  =================  ===========  ==========  =======================================

11. Plots
---------

The plots are drawn by ``make plots`` through tools/plots.py, from the runs named under each one.

.. figure:: plots/model_spectrum.png

   Output spectrum of the real-number model at -6 dBFS, tt, 65,536 clocks (run CI, model bench, the bitstream
   of its first noise seed).

.. figure:: plots/offset_residual.png

   Residual offset after the trim, 20 seeds at each corner, with each seed's residual for the code found at 27 C
   beside it (run CI, offset bench, schematic).

.. figure:: plots/dc_transfer.png

   DC transfer after the trim at each corner, sinc3 bitstream mean against the input and its error in % of FS
   (run Section 4, track bench with each DC step in its own deck, schematic).

.. figure:: plots/ota1_gain_swing.png

   OTA1 open-loop DC gain against the output swing a side (run CI, ota1 bench, schematic).

.. figure:: plots/ota_fc_layout.png

   Layout of OTA1, 145.1 x 344.2 um.

.. figure:: plots/cal_dac_layout.png

   Layout of the trim DAC, 165.5 x 461.4 um.

.. figure:: plots/cal_ctrl_layout.png

   Routed controller, 13,592 um^2.
