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
| Trim time from reset release | see section 4 | 128 clocks | whole |
| Distance of the trim code from its ends | see section 4 | >= 1 code | whole |
| Power, every source, clock running | see section 4 | 40 uW | whole |
| DC tracking error, sinc3 windows | see section 4 | 0.5 % of FS | track |
| Residual offset, 2 seeds | 0.6 to 3.4 uV | 150 uV | offset |
| Untrimmed offset, 2 seeds | 47 to 590 uV | reported | offset |
| OTA1 DC gain | 70.5 dB | 60 dB | ota1 |
| OTA1 input noise at 1 kHz, .noise estimate | 90 nV/rtHz | 150 nV/rtHz | ota1 |
| Integrator 1 phase margin, differential / common mode | 78.5 / 97 deg | 60 / 45 deg | loop1 |
| Integrator 2 phase margin, differential / common mode | 79.6 / 89 deg | 60 / 45 deg | loop2 |
| Largest charge step, summing-node error | 0.90 mV | 1 mV | slew |
| Comparator decision, 1 mV | 2.6 ns | 200 ns | comparator |
| Phase non-overlap / early-phase lead | 1.86 / 0.97 ns | >= 1 / >= 0.5 ns | phase_gen |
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
