#!/usr/bin/env python3
# ============================================================================
# logic.py  controller self-checking bench and reset test
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from brelta import bench, logic


def run():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise bench.BenchError("not run by signoff: SIGNOFF_DIR unset")

    # the RTL and the synthesised gate netlist on the kit's cell models
    views = {"rtl": logic.RTL, "gates": logic.GATES}
    figures = {}
    for view, controller in views.items():
        checked = logic.controller_bench(folder, controller, name=f"logic_{view}")
        reset = logic.reset_test(folder, controller, name=f"reset_{view}")
        figures[f"{view}_failures"] = checked["failures"]
        figures[f"{view}_checks"] = checked["checks"]
        figures[f"{view}_cases"] = checked["cases"]
        figures[f"{view}_unknown_outputs"] = reset["unknown_outputs"]
    figures["failures"] = sum(figures[f"{view}_failures"] for view in views)
    figures["unknown_outputs"] = sum(figures[f"{view}_unknown_outputs"] for view in views)
    return figures


if __name__ == "__main__":
    bench.main(run)
