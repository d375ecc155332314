#!/usr/bin/env python3
# ============================================================================
# startup_post.py  settling time of bias and output common modes
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np
from scipy import integrate

from brelta import bench, measure

CURRENT_BAND = 0.02
COMMON_MODE_BAND = 10e-3
NAMES = ["vdd", "ivdd", "clk", "x1p", "x1n", "x2p", "x2n", "vcmo", "vbn", "vbp"]


def run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = measure.read_columns(folder / "startup.txt", NAMES)
    time = record["time"]
    supply_on = measure.first_crossing(time, record["vdd"], 0.9 * vdd)

    # supply charge in each clock period stands for the bias currents
    edges = measure.crossings(time, record["clk"], vdd / 2)
    edges = edges[edges > supply_on]
    if len(edges) < 8:
        raise measure.MeasureError("too few clocks after the supply came up")
    charge = np.array([-integrate.trapezoid(record["ivdd"][(time >= a) & (time <= b)], time[(time >= a) & (time <= b)])
                       for a, b in zip(edges[:-1], edges[1:])])
    final = np.mean(charge[-3:])
    outside = np.nonzero(np.abs(charge / final - 1) > CURRENT_BAND)[0]
    current_settled = edges[outside[-1] + 1] if len(outside) else edges[0]

    # both output common modes, sampled at each clock edge
    settled = [current_settled]
    for positive, negative in (("x1p", "x1n"), ("x2p", "x2n")):
        common = (np.interp(edges, time, record[positive]) + np.interp(edges, time, record[negative])) / 2
        error = np.abs(common - np.interp(edges, time, record["vcmo"]))
        outside = np.nonzero(error > COMMON_MODE_BAND)[0]
        if len(outside) and outside[-1] == len(edges) - 1:
            raise measure.MeasureError(f"the common mode of {positive}/{negative} is still {error[-1] * 1e3:.1f} mV off at the end")
        settled.append(edges[outside[-1] + 1] if len(outside) else edges[0])
    return {"settle_us": (max(settled) - supply_on) * 1e6, "supply_charge_pc": final * 1e12}


if __name__ == "__main__":
    bench.main(run)
