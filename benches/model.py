#!/usr/bin/env python3
# ============================================================================
# model.py  block fits and SNDR of the real-number model
# ============================================================================
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from brelta import bench, fit, model

# noise seeds of the SNDR records; the first record is kept for the datasheet
SEEDS = {"model_bitstream": 1, "model_seed2": 2}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run():
    folder = bench.environment()["folder"]
    parameters, figures = fit.corner_fit()
    model.write_parameters(folder / "model_parameters.txt", parameters)
    fitted = cpu_seconds()

    # -6 dBFS records, with noise at each seed and without
    runs = [model.sndr_run(parameters, folder, seed=seed, name=name) for name, seed in SEEDS.items()]
    sndr, worst = model.worst_sndr([path for path, _ in runs])
    quiet, _ = model.sndr_run(parameters, folder, noise=False, name="model_noiseless")
    first = runs[0][1]

    return {"sndr_db": sndr, "sndr_noiseless_db": model.record_sndr(quiet),
            "sndr_worst_seed": SEEDS[worst.name.removesuffix("_bits.txt")]} | figures | {
        "trim_clocks": first["trim_clocks"], "final_code": first["final_code"], "residual_uv": first["residual_uv"],
        "x1_peak_vref": first["x1_peak_vref"], "x2_peak_vref": first["x2_peak_vref"],
        "fit_cpu_seconds": fitted, "model_cpu_seconds": cpu_seconds() - fitted, "cpu_seconds": cpu_seconds()}


if __name__ == "__main__":
    bench.main(run)
