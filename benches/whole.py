#!/usr/bin/env python3
# ============================================================================
# whole.py  power-up, trim and first conversions on transistors
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from brelta import bench, measure

CONVERSION_CLOCKS = 20
INPUT = 0.5 * 0.6  # +0.5 FS, differential volts
NAMES = ["clk", "rst_n", "bs", "cal_done"] + [f"code{bit}" for bit in range(9, -1, -1)] + [
    "vdd", "ivdd", "vrefp", "irefp", "vrefn", "irefn", "vibias"]


def run():
    corner = bench.environment()
    vdd = corner["vdd"]
    stop = bench.RELEASE + (bench.TRIM_CLOCKS + CONVERSION_CLOCKS + 3) * bench.PERIOD
    body = bench.stimulus(["supplies.sp", "whole.sp"], {"rst_release": bench.RELEASE, "stop_time": stop, "conv_input": INPUT})
    _, seconds = bench.simulate("whole", bench.deck(f"whole modulator at {corner['corner']}", body))
    record = measure.read_columns(corner["folder"] / "whole.txt", NAMES)
    time = record["time"]

    # trim time in controller clocks, which are the falling edges of CLK
    release = measure.first_crossing(time, record["rst_n"], vdd / 2)
    done = measure.first_crossing(time, record["cal_done"], vdd / 2, after=release)
    falling = measure.crossings(time, record["clk"], vdd / 2, rising=False)
    cal_clocks = int(np.count_nonzero((falling > release) & (falling <= done)))

    # held code
    code = measure.read_code(time, record, done + 2 * bench.PERIOD, vdd / 2)

    # power over the conversion clocks, every source
    rising = measure.crossings(time, record["clk"], vdd / 2)
    converting = rising[rising > done + bench.PERIOD]
    if len(converting) < CONVERSION_CLOCKS // 2:
        raise measure.MeasureError(f"only {len(converting)} conversion clocks in the record")
    start, end = converting[0], converting[-1]
    sources = [(record["vdd"], record["ivdd"]), (record["vrefp"], record["irefp"]), (record["vrefn"], record["irefn"])]
    power = measure.average_power(time, sources, start, end)
    window = (time >= start) & (time <= end)
    power += 1e-6 * float(np.mean(record["vibias"][window]))

    # bitstream, read half a clock after it changes
    bits = measure.sample_bits(time, record["bs"], converting[1:], vdd / 2)
    return {
        "cal_clocks": cal_clocks,
        "code_margin": min(code, 1023 - code),
        "final_code": code,
        "power_uw": power * 1e6,
        "bs_mean": measure.plain_mean(bits),
        "seconds_per_clock": seconds / ((time[-1] - bench.CLOCK_START) / bench.PERIOD),
    }


if __name__ == "__main__":
    bench.main(run)
