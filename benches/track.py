#!/usr/bin/env python3
# ============================================================================
# track.py  DC tracking of the modulator after its own trim
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from brelta import bench, fit, measure, model

FULL_SCALE = 0.6
STEPS = [(0.5, 200), (-0.7, 140), (0.7, 140)]  # input in FS, conversion clocks
FIRST_WINDOW = (21, 200)  # conversion clocks of the first step
LAST_CLOCKS = 118  # window at the end of each later step
NAMES = ["clk", "rst_n", "bs", "cal_done"] + [f"code{bit}" for bit in range(9, -1, -1)]
PROBES = ["x1p", "x1n", "sump", "sumn", "vcmo", "vcmi"]


def run():
    corner = bench.environment()
    vdd = corner["vdd"]

    # the steps follow the expected end of the trim; the windows are placed on the measured one
    start = bench.RELEASE + bench.TRIM_CLOCKS * bench.PERIOD
    step2 = start + STEPS[0][1] * bench.PERIOD
    step3 = step2 + STEPS[1][1] * bench.PERIOD
    stop = step3 + (STEPS[2][1] + 2) * bench.PERIOD
    values = {"rst_release": bench.RELEASE, "stop_time": stop, "step_time2": step2, "step_time3": step3,
              "clock_start": bench.CLOCK_START}
    values |= {f"input{index + 1}": level * FULL_SCALE for index, (level, _) in enumerate(STEPS)}
    body = bench.stimulus(["supplies.sp", "step_cap.inc", "ramp_cap.inc", "track.sp"], values)
    link = corner["folder"] / "cal_ctrl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    os.symlink(bench.ROOT / "build/cosim/cal_ctrl.vvp", link)
    # hundreds of conversion clocks run with looser step control than whole (phase_gen prints its delay error)
    body = body.replace(bench.TRANSIENT_OPTIONS, bench.TRACK_OPTIONS)
    _, seconds = bench.simulate("track", bench.deck(f"tracking at {corner['corner']}", body, controller=False,
                                                    levels=bench.LEVELS[:3], options=bench.TRACK_OPTIONS))
    record = measure.read_columns(corner["folder"] / "track.txt", NAMES + PROBES)
    time = record["time"]

    release = measure.first_crossing(time, record["rst_n"], vdd / 2)
    done = measure.first_crossing(time, record["cal_done"], vdd / 2, after=release)
    rising = measure.crossings(time, record["clk"], vdd / 2)
    instants = rising[rising > done]
    bits = measure.sample_bits(time, record["bs"], instants, vdd / 2)

    # windows: conversion clocks 21 to 200 of the first step, the last 118 of each later one
    windows = [(bits[FIRST_WINDOW[0] - 1:FIRST_WINDOW[1]], STEPS[0][0])]
    for (level, _), end in zip(STEPS[1:], (step3, stop - 2 * bench.PERIOD)):
        inside = instants <= end
        last = int(np.count_nonzero(inside))
        if last < LAST_CLOCKS:
            raise measure.MeasureError(f"the step to {level} FS holds only {last} clocks")
        windows.append((bits[last - LAST_CLOCKS:last], level))
    errors = [abs(measure.sinc3_mean(window) - level) * 100 for window, level in windows]
    figures = {"track_error_pct": measure.tracking_error_pct(windows), "final_code": measure.read_code(time, record, done + 2 * bench.PERIOD, vdd / 2)}
    for (level, _), error, (window, _) in zip(STEPS, errors, windows):
        name = f"{'plus' if level > 0 else 'minus'}_{abs(level) * 10:.0f}"
        figures[f"error_{name}_pct"] = error
        figures[f"mean_{name}"] = measure.sinc3_mean(window)
    figures["plain_mean_first"] = measure.plain_mean(windows[0][0])
    figures |= bench.common_modes(time, record, instants[[0, 20]], (1, 21))
    figures["seconds_per_clock"] = seconds / ((time[-1] - bench.CLOCK_START) / bench.PERIOD)

    # the model, fitted at this corner, from reset on the first step with the transistors' trim code and no noise
    parameters, _ = fit.corner_fit()
    model_bits = model.agreement_bits(parameters, code=figures["final_code"], inputs=STEPS[0][0],
                                      clocks=STEPS[0][1], folder=corner["folder"] / "agreement")
    return figures | model.agreement(model_bits, bits[:STEPS[0][1]])


if __name__ == "__main__":
    bench.main(run)
