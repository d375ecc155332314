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


def ends(steps):
    """The end of each step, after the expected end of the trim; the windows are placed on the measured one."""
    times, time = [], bench.RELEASE + bench.TRIM_CLOCKS * bench.PERIOD
    for _, clocks in steps:
        time += clocks * bench.PERIOD
        times.append(time)
    return times


def transient(corner):
    """track.sp through its three steps; returns its sampled conversion clocks and CPU seconds."""
    vdd = corner["vdd"]
    times = ends(STEPS)
    values = {"rst_release": bench.RELEASE, "stop_time": times[-1] + 2 * bench.PERIOD,
              "step_time2": times[0], "step_time3": times[1], "clock_start": bench.CLOCK_START}
    values |= {f"input{index + 1}": level * FULL_SCALE for index, (level, _) in enumerate(STEPS)}
    body = bench.stimulus(["supplies.sp", "step_cap.inc", "ramp_cap.inc", "track.sp"], values)
    # hundreds of conversion clocks run with looser step control than whole (phase_gen prints its delay error)
    body = body.replace(bench.TRANSIENT_OPTIONS, bench.TRACK_OPTIONS)
    title = f"tracking at {corner['corner']}, " + ", ".join(f"{level:+.1f} FS" for level, _ in STEPS)
    _, seconds = bench.simulate("track", bench.deck(title, body, controller=False, levels=bench.LEVELS[:3],
                                                    options=bench.TRACK_OPTIONS))

    record = measure.read_columns(corner["folder"] / "track.txt", NAMES + PROBES)
    return conversion(record, vdd) | {"record": record, "times": times, "seconds": seconds,
                                      "clocks": (record["time"][-1] - bench.CLOCK_START) / bench.PERIOD}


def conversion(record, vdd):
    """The conversion clocks after CAL_DONE, the bitstream sampled at them and the held trim code."""
    time = record["time"]
    release = measure.first_crossing(time, record["rst_n"], vdd / 2)
    done = measure.first_crossing(time, record["cal_done"], vdd / 2, after=release)
    rising = measure.crossings(time, record["clk"], vdd / 2)
    instants = rising[rising > done]
    return {"instants": instants, "bits": measure.sample_bits(time, record["bs"], instants, vdd / 2),
            "code": measure.read_code(time, record, done + 2 * bench.PERIOD, vdd / 2)}


def later_windows(result, steps, times):
    """The last LAST_CLOCKS conversion clocks of each step."""
    windows = []
    for (level, _), end in zip(steps, times):
        last = int(np.count_nonzero(result["instants"] <= end))
        if last < LAST_CLOCKS:
            raise measure.MeasureError(f"the step to {level} FS holds only {last} clocks")
        windows.append((result["bits"][last - LAST_CLOCKS:last], level))
    return windows


def circuit(path):
    """A netlist's lines, less the title that names the bench."""
    return [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("* The cells of bench")]


def model_fit(corner):
    """The model bench's fit at this corner when it ran on the same cells and header, else a fit of our own.

    The fit takes about 5 CPU-minutes and signoff runs the model bench before track, so its result is reused.
    """
    folder = corner["folder"]
    shared = folder.parents[1] / "model" / folder.name
    same = all((shared / name).is_file() and circuit(shared / name) == circuit(folder / name)
               for name in (corner["netlist"].name, corner["header"].name))
    table = shared / "model_parameters.txt"
    if same and table.is_file():
        return model.read_parameters(table), str(table)
    parameters, _ = fit.corner_fit()
    return parameters, "own fit"


def name_of(level):
    return f"{'plus' if level > 0 else 'minus'}_{abs(level) * 10:.0f}"


def run():
    corner = bench.environment()
    link = corner["folder"] / "cal_ctrl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    os.symlink(bench.ROOT / "build/cosim/cal_ctrl.vvp", link)

    result = transient(corner)

    # windows: conversion clocks 21 to 200 of the first step, the last 118 of each later one
    windows = [(result["bits"][FIRST_WINDOW[0] - 1:FIRST_WINDOW[1]], STEPS[0][0])]
    windows += later_windows(result, STEPS[1:], result["times"][1:])
    figures = {"track_error_pct": measure.tracking_error_pct(windows)}
    for bits, level in windows:
        figures[f"error_{name_of(level)}_pct"] = abs(measure.sinc3_mean(bits) - level) * 100
        figures[f"mean_{name_of(level)}"] = measure.sinc3_mean(bits)
    figures["plain_mean_first"] = measure.plain_mean(windows[0][0])
    figures["final_code"] = result["code"]
    figures |= bench.common_modes(result["record"]["time"], result["record"], result["instants"][[0, 20]], (1, 21))
    figures["seconds_per_clock"] = result["seconds"] / result["clocks"]
    figures["cpu_minutes"] = result["seconds"] / 60

    # the model, fitted at this corner, from reset on the first step with the transistors' trim code and no noise
    parameters, source = model_fit(corner)
    print(f"model parameters: {source}")
    model_bits = model.agreement_bits(parameters, code=result["code"], inputs=STEPS[0][0], clocks=STEPS[0][1],
                                      folder=corner["folder"] / "agreement")
    return figures | model.agreement(model_bits, result["bits"][:STEPS[0][1]])


if __name__ == "__main__":
    bench.main(run)
