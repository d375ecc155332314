# Brelta

Brelta is the DC measurement modulator of an industrial sensor interface on IHP SG13G2. It is a second-order,
1-bit, fully differential switched-capacitor delta-sigma modulator clocked at 256 kHz with an oversampling ratio
of 128 (1 kHz band). At power-up it trims the input offset of its first integrator by itself: the first OTA runs
open loop with its inputs shorted, the comparator reads the sign of its output, and a successive-approximation
controller sets a 10-bit sub-binary M/2.5M pseudo-MOS current DAC that injects into the OTA's folding nodes.

```
         VREFP VREFN                          VREFP VREFN
             |   |                                |   |
 INP --[sc_int1: Cs1 3 pF, Ci1 24 pF]--+--[sc_int2: Cs2a, Cs2b, Ci2]--+
 INN --[  sampling, reference, reset ]  |  [ sampling, reference, reset]|
             |        ^ INJP/INJN       |                               |
          [ota_fc]----+            [ota_fc_quarter]                  [cmp_mux]--[comparator]--D--+
             ^  x1 ----------------------------------------------------^ (CAL)                  |
          [cal_dac] <-- CAL_CODE[9:0] <--------------------- [cal_ctrl] <-----------------------+
 IBIAS --[bias_mirror]--> VBP VBPC VBNC VBN IREF_DAC VCMO VCMI                |  BS, CAL_DONE
 CLK ----[phase_gen]----> PH1 PH2 PH1E PH2E PH1S REFP REFN CKC, drivers of CAL EQ INT_RST
```


## 1. Results

The table below gives the figures of each row at the four corners of the specification: tt (1.2 V, 27 C),
ss_hot (ss, 1.08 V, 85 C, wcs passives), ss_cold (ss, 1.08 V, -40 C, wcs) and ff_cold (ff, 1.32 V, -40 C, bcs).
Each figure names its bench and says which netlist it ran on: schematic (estimated wire loads) or extracted
(OTA1 and the trim DAC from their layouts, capacitance only). Unless the last column says otherwise, a figure
is from the CI run of section 5 (`signoff run` on a clean clone); "section 4" marks runs of the same bench
outside CI.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Bench, netlist |
|---|---|---|---|---|---|---|
| Trim time from reset release, clocks | 72 | 72 | 72 | 72 | 128 | whole, schematic |
| Trim code (distance from its ends) | 538 (485) | 538 (485) | 544 (479) | 536 (487) | >= 1 | whole, schematic |
| Power, every source, clock running | 26.3 uW | | | | 40 uW | whole, schematic |
| DC tracking error, sinc3 windows, % of FS | 0.025 | 0.025 | 0.031 | 0.016 | 0.5 (tt), 1.0 | track, schematic |
| Model against transistors, plain means over clocks 21 to 200, % of FS | 1.11 | 1.11 | 1.11 | 0 | 2 | track, schematic, and model |
| Residual offset, worst of 20 seeds | 52.0 uV | 60.2 uV | 52.7 uV | 34.0 uV | 150 uV | offset, schematic |
| Decision gain of the trim, 20 seeds | 477 to 485 | 358 to 364 | 569 to 580 | 677 to 691 | | offset, schematic |
| Trim codes, 20 seeds | 513 to 556 | 514 to 556 | 512 to 564 | 457 to 556 | 1 to 1022 | offset, schematic |
| Untrimmed offset, 20 seeds | 40 to 768 uV | 64 to 856 uV | 4 to 661 uV | 2 to 662 uV | | offset, schematic |
| Residual with the code trimmed at 27 C, worst of 20 seeds | 52 uV | 102 uV | 120 uV | 179 uV | | offset, schematic |
| OTA1 DC gain | 70.5 dB | 67.4 dB | 72.8 dB | 73.1 dB | 60 dB | ota1 in signoff/ota_fc.toml, extracted |
| OTA1 gain at the x1 peak of 0.7 FS (+-0.12 V a side) | 70.4 dB | 64.5 dB | 72.6 dB | 72.8 dB | 60 dB | ota1, schematic |
| OTA1 input noise at 1 kHz, .noise | 90 | 103 | 77 | 75 nV/rtHz | 150 nV/rtHz | ota1, schematic |
| Integrator 1 phase margin, differential / common mode | 80 / 95 | 81 / 94 | 80 / 98 | 78 / 96 deg | 60 / 45 deg | loop1, schematic |
| Integrator 2 phase margin, differential / common mode | 85 / 90 | 90 / 90 | 92 / 91 | 82 / 90 deg | 60 / 45 deg | loop2, schematic |
| Start-up, VDD at 90 % to bias and common modes settled | 50.6 us | 58.4 us | 54.5 us | 62.3 us | 100 us | startup, schematic |
| Largest charge step, summing-node error | 0.86 mV | | 0.74 mV | | 1 mV | slew, schematic |
| Least DAC redundancy, 20 mismatch samples | 0.123 | 0.143 | 0.125 | 0.094 steps | >= 0 | cal_dac, schematic |
| Least DAC redundancy, no mismatch | 0.157 | 0.172 | 0.210 | 0.137 steps | >= 0 | cal_dac, schematic, and in signoff/cal_dac.toml, extracted |
| Model SNDR at -6 dBFS, worst of two noise seeds | 81.9 dB | 81.5 dB | 82.2 dB | 82.7 dB | 80 dB | model, schematic fits |
| Comparator decision for 1 mV | 2.6 ns | 4.3 ns | 3.8 ns | 1.6 ns | 200 ns | comparator, schematic |
| Largest error of the fitted charge gains | 0.046 % | 0.050 % | 0.045 % | 0.042 % | 1 % | model, schematic |
| Controller bench failures / unknown outputs after reset | 0 / 0 | | | | 0 / 0 | logic (no corners) |
| Controller flow: violations, setup / hold slack | 0, 1752 / 0.091 ns | | | | 0, >= 0 | flow (slow and fast Liberty) |

Blank cells are corners that the row does not hold (power, slewing, the controller). Every figure of CI's run stands in its report (build/signoff/brelta/report.json).
The model's stretch row (86 dB) is missed at every corner, because the ideal loop reaches 84.7 dB. A trim made at
27 C and held drifts to 179 uV at ff_cold, beyond the 150 uV that the trim at the corner itself reaches;
the trim is made at power-up, at the temperature of use, so this drift is reported and not held by a row.

## 2. Tools

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice (45) with its XSPICE code models and Icarus
support (`ivlng`), xschem, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout with its Python module
(`$PYTHON_EXE`), OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest (from
PyPI), and `signoff`, the project's sign-off command. `signoff run signoff/brelta.toml` judges every row of the
specification; only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failure is on the
list of open items, signoff/pending, which CI prints. signoff/ota_fc.toml and signoff/cal_dac.toml sign off
the two drawn blocks (DRC, LVS, extraction and their rows on the extracted netlists).

## 3. Use

On a fresh machine, with the tools above on the path, two commands do the whole set-up:

    make main     # installs the Python packages, builds everything, then whole, track and model at typical
    make test     # installs the Python packages, then the Python tests (about 2 minutes)

`make main` takes about 70 minutes on three cores. `make all` builds the netlists of the drawn cells (xschem, then
the estimated wire loads of 2 fF on every inner net and 5 fF on every port), the controller (Yosys, then a
SPICE netlist of kit cells and an Icarus image for co-simulation) and the layouts of OTA1 and the trim DAC
(Magic). `make signoff` runs the whole sign-off, `make layout-rules` the project's own
check of two kit rules on both layouts, `make flow` the controller's OpenROAD flow, `make inversion` the table
of inversion factors, `make power` the supply power of each block at tt and `make plots` the datasheet plots.

| Path | Contents |
|---|---|
| xschem/ | the leaf cells, drawn as xschem schematics with the inversion factor and reason of every device beside it; the trim DAC's ladder and the first integrator's Ci1 banks are typed out by the two scripts beside them |
| spice/ | the levels above: integrator1, integrator2, brelta_core, brelta |
| rtl/, synth/, cosim/ | the controller, its synthesis script and its co-simulation wrapper |
| model/ | the real-number model, its testbench, the controller's bench and reset test |
| layout/ | Magic Tcl scripts of OTA1 and the trim DAC |
| flow/ | the controller's OpenROAD flow configuration |
| benches/ | ngspice decks and the scripts of the command benches |
| python/brelta/ | measurements, the ideal loop, the model's fits and runs |
| tools/ | generators (gate netlist, step cap, wire loads), the kit-rule check, inversion factors, plots |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | datasheet, design review, design failures, plots |

Areas: OTA1 49,920 um^2 (145.1 x 344.2 um), trim DAC 76,365 um^2 (165.5 x 461.4 um), controller 13,592 um^2
routed; neither analog layout has been optimised for area. doc/plots holds their images.

## 4. Whole-circuit runs

The two whole-circuit benches ramp VDD, release RST_N at 91 us (18 us after the slowest start-up bench has
settled) and let the circuit trim itself. `whole` runs every block and the controller's kit cells as transistors
(about 1,900 MOS); at tt it then converts +0.5 FS for 21 clocks and reads power, and at the other corners it
stops once the trim code is held. `track` co-simulates the controller's gate netlist in Icarus through kit-cell
buffers, applies +0.5 FS for 200 clocks and -0.7 FS and +0.7 FS for 140 clocks each, and compares the model,
fitted at the same corner, over conversion clocks 21 to 200 of the first step. It takes that fit from the model
bench of the same run when both ran on the same cells.

Every transient with kit cells holds ngspice's time step near each clock edge (benches/step_cap.inc, design
review DR-14). whole runs with Gear integration, chgtol 1e-15, trtol 4 and reltol 2e-3; with the default chgtol
and trtol 7 it ran to its end at tt but stopped at ff_cold (doc/failures.rst, 6.7). track runs with the default
chgtol and trtol 7. Against reltol 1e-3, chgtol 1e-16 and trtol 0.15, both settings move the phase generator's
delays by at most 0.88 % at tt (phase_gen prints both).

The runs below were made outside CI, one thread each.

| Run | Netlist | Result | CPU |
|---|---|---|---|
| whole at tt, every source, +0.5 FS for 21 clocks | extracted | 72 clocks, code 537, 26.3 uW | 86 min (44.6 s a clock) |
| whole at ss_cold | extracted | 72 clocks, code 544 | 76 min (46.8 s a clock) |
| whole at tt, default chgtol and trtol 7 | schematic | 72 clocks, code 538, 26.2 uW | 37 min (19.1 s a clock) |
| whole at ff_cold, default chgtol and trtol 7 | schematic | stopped at 173.9 us, 3 ns into a rising CLK edge | about 16 min |
| track at tt, +0.5 FS after one trim and -0.7 and +0.7 FS after another, side by side, with its own fit | schematic | code 538 in both runs; errors 0.025, 0.053 and 0.056 % of FS at +0.5, -0.7 and +0.7 FS; model agreement 1.11 % | 76 min (6.8 s a clock) and 8 min of fits |
| track at ss_hot, ss_cold and ff_cold, each DC step run on its own from power-up | schematic | codes 538, 544 and 536; errors at most 0.044, 0.028 and 0.044 % of FS | 6.6 to 7.0 s a clock |
| startup at tt, reltol 1e-3 | schematic | 50.6 us, as at reltol 2e-3 | not timed |

The extracted OTA1 has 338 device instances (one per finger) against 25 in its schematic, which made a deck of
OTA1, the DAC, the bias and the phase generator 2.4 times slower per time point (177 against 73 s of CPU for the
same 30 us), so brelta.toml keeps the schematic netlists and the extracted blocks are signed off in their own
configurations.

Measured on the first 150 us of track at tt, PSP103's evaluations take 80 % of the CPU time, and neither trtol
(7 or 12), itl4 (10 to 100), abstol (1e-11) nor vntol (1e-5) changed the time points or iterations; a sparser
step cap removed 10 % of the points and none of the time. About 85 of the 420 points of a clock fall in the 4 ns
after each CLK edge crosses mid-supply, where the phase generator's chain switches, so fewer cell stages per edge
remain the lever on cost.

## 5. CI

`.ci/run` installs numpy, scipy, matplotlib and pytest from PyPI (make and rsync from Debian where they are
missing), checks for every tool it calls, builds everything from source, prints signoff/pending and runs
`signoff run` on signoff/brelta.toml. Beside it, it runs `signoff run` on signoff/ota_fc.toml and
signoff/cal_dac.toml, the kit-rule check and `make test`. It passes with an empty HOME. CI aims at 30 minutes
and may not pass 120.

The last run, on a clean clone with an empty HOME on 8 cores, took 5,333 s (89 minutes). signoff/brelta.toml
ended in SIGNOFF PASS: its spec group passed all 34 items (4,773 s), with whole, track and startup run to their
ends at all four corners, and its three planted faults were caught (546 s). signoff/ota_fc.toml and
signoff/cal_dac.toml ended in SIGNOFF PASS (DRC, LVS, extraction, their rows and the planted layout fault), the
kit-rule check found no violation, and the 203 tests passed. In that run whole took 28.0 to 29.1 s of CPU a clock
and track 6.5 to 7.0 s a clock (63 to 67 CPU-minutes a corner, with the model bench's fit). Nearly all of
the time goes to the eight whole-circuit runs, which start once the 80 offset runs and the model bench have
taken their turn; the rest of the benches run beside them.
