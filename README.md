# Brelta

Brelta is the DC measurement modulator of an industrial sensor interface on IHP SG13G2. It is a second-order,
1-bit, fully differential switched-capacitor delta-sigma modulator clocked at 256 kHz with an oversampling ratio
of 128 (1 kHz band). At power-up it trims the input offset of its first integrator by itself: the first OTA runs
open loop with its inputs shorted, the comparator reads the sign of its output, and a successive-approximation
controller sets a 10-bit sub-binary M/2.5M pseudo-MOS current DAC that injects into the OTA's folding nodes.

```
         VREFP VREFN                          VREFP VREFN
             |   |                                |   |
 INP --[sc_int1: Cs1 3 pF, Ci1 12 pF]--+--[sc_int2: Cs2a, Cs2b, Ci2]--+
 INN --[  sampling, reference, reset ]  |  [ sampling, reference, reset]|
             |        ^ INJP/INJN       |                               |
          [ota_fc]----+            [ota_fc_quarter]                  [cmp_mux]--[comparator]--D--+
             ^  x1 ----------------------------------------------------^ (CAL)                  |
          [cal_dac] <-- CAL_CODE[9:0] <--------------------- [cal_ctrl] <-----------------------+
 IBIAS --[bias_mirror]--> VBP VBPC VBNC VBN IREF_DAC VCMO VCMI                |  BS, CAL_DONE
 CLK ----[phase_gen]----> PH1 PH2 PH1E PH2E PH1S REFP REFN CKC, drivers of CAL EQ INT_RST
```

## 1. Results at typical

The table below gives the main figures at tt (1.2 V, 27 C). Every figure is from the schematic with estimated
wire loads; nothing is drawn yet. Each names the bench of `signoff/brelta.toml` that made it.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Trim time from reset release | not yet measured (section 4) | 128 clocks | whole |
| Distance of the trim code from its ends | not yet measured (section 4) | >= 1 code | whole |
| Power, every source, clock running | not yet measured (section 4) | 40 uW | whole |
| DC tracking error, sinc3 windows | not yet measured (section 4) | 0.5 % of FS | track |
| Residual offset, worst of 20 seeds | 36.7 uV | 150 uV | offset |
| Untrimmed offset, 20 seeds | 4.8 to 593 uV | reported | offset |
| Trim codes reached, 20 seeds | 517 to 556 | 1 to 1022 | offset |
| OTA1 DC gain | 70.5 dB | 60 dB | ota1 |
| Supply current of the bias and both OTAs, with the DAC | 5.6 + 10.0 + 2.5 uA | | bias |
| OTA1 input noise at 1 kHz, .noise estimate | 90 nV/rtHz | 150 nV/rtHz | ota1 |
| Integrator 1 phase margin, differential / common mode | 78.5 / 97 deg | 60 / 45 deg | loop1 |
| Integrator 2 phase margin, differential / common mode | 79.6 / 89 deg | 60 / 45 deg | loop2 |
| Largest charge step, summing-node error | 0.90 mV | 1 mV | slew |
| Comparator decision, 1 mV | 2.6 ns | 200 ns | comparator |
| Phase non-overlap / early-phase lead | 1.75 / 0.97 ns (1.06 / 0.61 ns at ff, -40 C) | >= 1 / >= 0.5 ns | phase_gen |
| Trim DAC smallest step / full scale | 3.24 / 930 nA | | cal_dac |

## 2. Tools

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice (45) with its XSPICE code models and Icarus
support (`ivlng`), xschem, Yosys with read_slang, Icarus Verilog, Python 3 with numpy, scipy and pytest, and
`signoff`, the project's sign-off command. `signoff run signoff/brelta.toml` judges every row of the
specification; only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failure is on the
list of open items, signoff/pending, which CI prints.

## 3. Use

On a fresh machine, with the tools above on the path:

    make main     # builds everything, then the whole-circuit benches (whole, track) at typical
    make test     # the Python tests of the measurements and the ideal loop

`make all` builds the schematic netlists (xschem) and the controller (Yosys, then a SPICE netlist of kit cells
and an Icarus image for co-simulation). `make signoff` runs the whole sign-off, which CI runs through `.ci/run`.

| Path | Contents |
|---|---|
| cells/ | leaf cells, written as SPICE subcircuits with the reason for every size |
| xschem/ | their schematics and symbols, typed out by tools/netlist_to_schematic.py |
| spice/ | the levels above: integrator1, integrator2, brelta_core, brelta |
| rtl/, synth/, cosim/ | the controller, its synthesis script and its co-simulation wrapper |
| benches/ | ngspice decks and the scripts of the command benches |
| python/brelta/ | measurements (bitstream means, sinc3 windows, SNDR, power) and the ideal loop |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design failures |

## 4. Whole-circuit runs

The two whole-circuit benches ramp VDD, release RST_N 120 us later and let the circuit trim itself. `whole`
runs every block and the controller's kit cells as transistors (about 1,900 MOS) through the trim and 20
conversion clocks at +0.5 FS. `track` co-simulates the controller's gate netlist in Icarus through kit-cell
buffers and applies +0.5 FS for 200 clocks, then -0.7 FS and +0.7 FS for 140 clocks each.

Neither bench has finished yet. On one thread at tt the phase generator's edges cost about 1,000 transient
points a clock, at 40 ms a point for the whole circuit with the controller (about 1,900 MOS) and 12 ms without
it, so whole needs about 90 minutes and track about two hours, three times the budgets of 30 and 45 minutes
that the configuration holds. CI therefore stops both at their budgets and their rows stay on the list of open
items. Runs made without the budget (`make main`) stopped earlier: the power-up transient ends with ngspice's
time step too small at a clock edge (whole at 21.5 us, track at 78 us, at tt), and the same happens in the
start-up bench at every corner. That is the first item to mend.

## 5. CI

`.ci/run` installs numpy, scipy and pytest from PyPI (make and rsync from Debian where they are missing),
builds everything from source, prints signoff/pending, runs `signoff run signoff/brelta.toml` and then
`make test`. It passes with an empty HOME. CI aims at 30 minutes. The last run on a clean clone, on 8 cores,
took 555 s and ended in SIGNOFF OPEN with 25 tests passed; it is short because whole and track stop during
power-up (section 4) rather than at their budgets.
