#!/usr/bin/env python3
# ============================================================================
# offset.py  trim search over OTA1, the DAC and the comparator
# ============================================================================
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from brelta import bench, measure

BITS = 10
# The search reads OTA1 about four clocks after the equaliser opens, when the output has reached this share of
# its final value A0 Vres (open-loop time constant against 4.5 clocks).
SETTLED_SHARE = 0.46
ROOM_TEMP = 27.0
NUMBER = r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)"


def comparator_offset():
    """The comparator's own offset at this seed, from its clocked transient."""
    text = (bench.ROOT / "benches/comparator_offset.sp").read_text().split("\n", 1)[1]
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    log, _ = bench.simulate("comparator_offset", bench.deck("comparator offset", text, levels=[], controller=False, options=""))
    found = re.findall(rf"(?m)^offset_signed_mv\s*=\s*{NUMBER}", log)
    if not found:
        raise measure.MeasureError("the comparator bench printed no offset_signed_mv")
    return float(found[-1]) * 1e-3


def search_script(vdd, threshold, label):
    """ngspice lines of one successive-approximation search; the code ends in the variable code_LABEL."""
    lines = [f"set code_{label} = 0"]
    for bit in reversed(range(BITS)):
        lines += [f"alter vd{bit} dc = {vdd}", "op",
                  # OTA1's own offset is minus the input that nulls it
                  f"let decision = -v(servo) * {SETTLED_SHARE} * $gain",
                  f"if decision > {threshold}",
                  f"  alter vd{bit} dc = 0",
                  "else",
                  f"  let sum = $code_{label} + {2 ** bit}",
                  f"  set code_{label} = \"$&sum\"",
                  "end"]
    return lines


def keep(name):
    """Lines that copy v(servo) into a variable, which outlives the plot of its analysis."""
    return [f"let {name}_now = v(servo)", f"set {name} = \"$&{name}_now\""]


def run():
    corner = bench.environment()
    vdd, temp = corner["vdd"], corner["temp"]
    threshold = comparator_offset()

    # open-loop gain at 1 Hz, where the DC-only servos are off
    # a failed operating point stops the run, with no fallback to a transient one
    control = [".control", "set strict_errorhandling", "optran 1 1 1 0 10u 0", "option itl1=500",
               "op", "ac lin 1 1 1", "let gain_now = abs(v(outp) - v(outn))", "set gain = \"$&gain_now\""]

    # untrimmed: the DAC at balance lies halfway between its two ends
    control += [f"alter vd{bit} dc = 0" for bit in range(BITS)] + ["op"] + keep("servo_low")
    control += [f"alter vd{bit} dc = {vdd}" for bit in range(BITS)] + ["op"] + keep("servo_high")
    control += [f"alter vd{bit} dc = 0" for bit in range(BITS)]

    # search at the corner, then at room temperature for the drift
    control += search_script(vdd, threshold, "here") + ["op"] + keep("residual")
    control += [f"alter vd{bit} dc = 0" for bit in range(BITS)]
    control += [f"option temp = {ROOM_TEMP}"] + search_script(vdd, threshold, "room") + [f"option temp = {temp}", "op"]
    control += keep("drift")
    control += ["op", "let cm_now = abs((v(outp) + v(outn)) / 2 - v(vcmo))", "set cm_error = \"$&cm_now\""]
    control += [f'echo "{name} = ${name}"' for name in ("code_here", "code_room", "residual", "drift", "servo_low", "servo_high", "gain", "cm_error")]
    control += [".endc"]
    body = (bench.ROOT / "benches/offset.sp").read_text() + "\n".join(control)
    log, _ = bench.simulate("offset", bench.deck("trim search", body, levels=[], controller=False, options=""))

    def value(name):
        found = re.findall(rf"(?m)^{name}\s*=\s*{NUMBER}\s*$", log)
        if not found:
            raise measure.MeasureError(f"the search printed no {name}")
        return float(found[-1])

    code = int(round(value("code_here")))
    return {
        "residual_uv": abs(value("residual")) * 1e6,
        "untrimmed_uv": abs(value("servo_low") + value("servo_high")) / 2 * 1e6,
        "code_margin": min(code, 2 ** BITS - 1 - code),
        "final_code": code,
        "residual_drift_uv": abs(value("drift")) * 1e6,
        "comparator_offset_mv": threshold * 1e3,
        "gain_db": 20 * math.log10(value("gain")),
        "cm_error_mv": value("cm_error") * 1e3,
    }


if __name__ == "__main__":
    bench.main(run)
