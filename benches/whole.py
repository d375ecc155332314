#!/usr/bin/env python3
# ============================================================================
# whole.py  power-up, trim and first conversions on transistors
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from brelta import bench, measure

CONVERSION_CLOCKS = 21  # at tt, where power is judged; the other corners stop after the trim
POWER_CORNER = "tt"
INPUT = 0.5 * 0.6  # +0.5 FS, differential volts
NAMES = ["clk", "rst_n", "bs", "cal_done"] + [f"code{bit}" for bit in range(9, -1, -1)] + [
    "vdd", "ivdd", "vrefp", "irefp", "vrefn", "irefn", "vbias", "ibias"]
PROBES = ["x1p", "x1n", "sump", "sumn", "vcmo", "vcmi"]
BIAS_REFERENCE = 1e-6  # the bench mirror's own diode current, which the chip does not draw


def run():
    corner = bench.environment()
    vdd = corner["vdd"]
    converting = corner["corner"] == POWER_CORNER
    stop = bench.RELEASE + (bench.TRIM_CLOCKS + (CONVERSION_CLOCKS if converting else 0) + 3) * bench.PERIOD
    values = {"rst_release": bench.RELEASE, "stop_time": stop, "conv_input": INPUT, "clock_start": bench.CLOCK_START}
    body = bench.stimulus(["supplies.sp", "step_cap.inc", "ramp_cap.inc", "whole.sp"], values)
    _, seconds = bench.simulate("whole", bench.deck(f"whole modulator at {corner['corner']}", body))
    record = measure.read_columns(corner["folder"] / "whole.txt", NAMES + PROBES)
    time = record["time"]

    # trim time in controller clocks, which are the falling edges of CLK
    release = measure.first_crossing(time, record["rst_n"], vdd / 2)
    done = measure.first_crossing(time, record["cal_done"], vdd / 2, after=release)
    falling = measure.crossings(time, record["clk"], vdd / 2, rising=False)
    cal_clocks = int(np.count_nonzero((falling > release) & (falling <= done)))

    # held code
    code = measure.read_code(time, record, done + 2 * bench.PERIOD, vdd / 2)
    figures = {
        "cal_clocks": cal_clocks,
        "code_margin": min(code, 1023 - code),
        "final_code": code,
        "seconds_per_clock": seconds / ((time[-1] - bench.CLOCK_START) / bench.PERIOD),
    }
    if not converting:
        return figures

    # power over the conversion clocks, every source
    rising = measure.crossings(time, record["clk"], vdd / 2)
    clocks = rising[rising > done]
    if len(clocks) < CONVERSION_CLOCKS + 1:
        raise measure.MeasureError(f"only {len(clocks)} conversion clocks in the record")
    start, end = clocks[1], clocks[-1]
    # IBIAS counts as a source at VDD
    bias_pin = record["ibias"] + BIAS_REFERENCE
    sources = [(record["vdd"], record["ivdd"]), (record["vrefp"], record["irefp"]), (record["vrefn"], record["irefn"]),
               (record["vbias"], bias_pin)]
    power = measure.average_power(time, sources, start, end)

    # bitstream, read half a clock after it changes
    bits = measure.sample_bits(time, record["bs"], clocks[2:], vdd / 2)

    # common modes of x1 and the summing nodes at conversion clocks 1 and 21
    probes = bench.common_modes(time, record, clocks[[0, 20]], (1, 21))
    return figures | probes | {"power_uw": power * 1e6, "bs_mean": measure.plain_mean(bits)}


if __name__ == "__main__":
    bench.main(run)
