#!/usr/bin/env python3
# ============================================================================
# offset.py  trim search over OTA1, the DAC and the comparator
# ============================================================================
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from brelta import bench, dc, measure

BITS = 10
ROOM_TEMP = 27.0
NUMBER = r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)"

# decision timing: the step and the trial bit at the first falling clock edge, the equaliser released one clock
# later, and the comparator firing at the rising edge 4.5 clocks after the release
PERIOD = 1 / 256e3
CLOCK_START = 1e-6
STEP_IN = 200e-6
DECISION_AFTER_RELEASE = 4.5
READ_AFTER_EDGE = 2e-9

# nodes set by the trim code: its drivers, the DAC's bit complements and mirror gates, and the input servo
FOLLOWS_CODE = re.compile(r"d\d|d\ds|xdac\.db\d|xdac\.gate[pn]|nnull|vin|in[pn]_s|inp_t|in[pn]")

# every deck of the search must draw the same mismatch for the blocks that they share
FINGERPRINT = 1e-9


def fragment(name):
    """A bench fragment from benches/, less its title line, with its includes found there."""
    text = (bench.ROOT / "benches" / name).read_text().split("\n", 1)[1]
    text = re.sub(r"(?im)^\.end\s*$", "", text)
    return re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {bench.ROOT / 'benches' / match[1]}", text)


def simulate(name, title, text, options=""):
    log, _ = bench.simulate(name, bench.deck(title, text, levels=[], controller=False, options=options))
    return log


def read(log, names, deck):
    """The last value printed under each name."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{name}\s*=\s*{NUMBER}\s*$", log)
        if not hits:
            raise measure.MeasureError(f"the {deck} deck printed no {name}")
        found[name] = float(hits[-1])
    return found


def same_draw(first, second, names, decks):
    for name in names:
        if abs(first[name] - second[name]) > FINGERPRINT:
            raise measure.MeasureError(f"{name} differs between the {decks} decks ({first[name]:.6g}, {second[name]:.6g}), "
                                       "so they did not draw the same mismatch")


def fingerprints():
    """ngspice lines that print the threshold draws of a device pair in each shared block."""
    pairs = {"comparator_delvto_mv": ("xcmp.xinp", "xcmp.xinn", "nmos"),
             "ota_delvto_mv": ("xota.xm1", "xota.xm2", "pmos"),
             "dac_delvto_mv": ("xdac.xb0a", "xdac.xb9a", "nmos")}
    lines = []
    for name, (one, two, kind) in pairs.items():
        lines += [f"let {name} = 1e3*(@n.{one}.nsg13_lv_{kind}[delvto] - @n.{two}.nsg13_lv_{kind}[delvto])",
                  f'echo "{name} = $&{name}"']
    return lines


STRICT = [".control", "set strict_errorhandling", "optran 1 1 1 0 10u 0", "option itl1=500"]


# ----------------------------------------------------------------------------
# comparator offset
# ----------------------------------------------------------------------------
def comparator_offset():
    """The comparator's own offset at this seed, from its clocked transient, in V."""
    log = simulate("comparator_offset", "comparator offset", fragment("comparator_offset.sp"), bench.TRANSIENT_OPTIONS)
    found = read(log, ["offset_signed_mv", "ramps_found", "input_delvto_mv"], "comparator offset")
    if found["ramps_found"] != 1:
        raise measure.MeasureError("the comparator's ramps did not bracket its trip point")
    return found["offset_signed_mv"] * 1e-3, {"comparator_delvto_mv": found["input_delvto_mv"]}


# ----------------------------------------------------------------------------
# decision gain
# ----------------------------------------------------------------------------
def decision_gain():
    """OTA1's output when the comparator fires, over the input step, in the clocked calibration circuit."""
    step_at = CLOCK_START + PERIOD / 2
    release = step_at + PERIOD
    decided = release + DECISION_AFTER_RELEASE * PERIOD + READ_AFTER_EDGE
    four = release + 4 * PERIOD + READ_AFTER_EDGE
    times = {"period": PERIOD, "clock_start": CLOCK_START, "step_in": STEP_IN, "step_at": step_at,
             "release": release, "stop_time": decided + 10e-9}
    params = [f".param {name}={value:.9g}" for name, value in times.items()]

    # The operating point nulls OTA1 with the equaliser closed, where the output moves only a fraction of the
    # input. That fraction, from the step seen while the equaliser is still closed, refers the output left at
    # the null back to the input, and the gain is taken over the step plus this null error.
    instants = {"decided": decided, "four": four, "held": release - 2e-9}
    control = STRICT + ["save v(outp) v(outn) v(cmpp) v(cmpn) v(vin)", f"tran 1n {times['stop_time']:.9g} 0 100n",
                        "let vod = v(outp) - v(outn)", "let vcd = v(cmpp) - v(cmpn)"]
    for name, instant in instants.items():
        control += [f"meas tran {name} find vod at={instant:.9g}", f'echo "{name} = $&{name}"']
    control += [f"meas tran seen find vcd at={decided:.9g}", 'echo "seen = $&seen"',
                "let null_v = v(vin)[0]", 'echo "null_v = $&null_v"', "let rest = vod[0]", 'echo "rest = $&rest"']
    control += fingerprints() + [".endc"]
    text = "\n".join(params) + "\n" + fragment("offset_decision.sp") + "\n".join(control)
    log = simulate("offset_decision", "trim decision", text, bench.TRANSIENT_OPTIONS)
    found = read(log, [*instants, "seen", "null_v", "rest", "comparator_delvto_mv", "ota_delvto_mv", "dac_delvto_mv"],
                 "decision")
    if "Transient op" in log:
        raise measure.MeasureError("the decision deck's operating point fell back to a transient one")
    if not found["held"] - found["rest"] > 0:
        raise measure.MeasureError(f"the output did not follow the step with the equaliser closed ({found['held']:.4g} V)")
    found["null_error"] = found["rest"] * STEP_IN / (found["held"] - found["rest"])
    applied = STEP_IN + found["null_error"]
    gain = found["decided"] / applied
    if not gain > 0:
        raise measure.MeasureError(f"the decision gain came out at {gain:.4g}")
    return gain, found["four"] / applied, found


# ----------------------------------------------------------------------------
# searches at DC
# ----------------------------------------------------------------------------
def code_lines(vdd, code):
    return [f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(BITS)]


def keep(name, expression):
    """Lines that copy an expression into a shell variable, which outlives the plot of its analysis."""
    return [f"let {name}_now = {expression}", f'set {name} = "$&{name}_now"']


def search_lines(vdd, threshold):
    """One successive-approximation search: a bit is cleared when the comparator would see the step overshoot."""
    lines = code_lines(vdd, 0) + ["set code = 0"]
    for bit in reversed(range(BITS)):
        lines += [f"alter vd{bit} dc = {vdd}", "op", "let residual_now = -v(vin)",
                  f"if residual_now > {threshold:.9g}", f"  alter vd{bit} dc = 0", "else",
                  f"  let sum = $code + {2 ** bit}", '  set code = "$&sum"', "end"]
    return lines + ['echo "code = $code"']


def room_start(vdd, temp):
    """Node voltages at 27 C, carried from the corner's operating point by a sweep of the temperature."""
    step = (ROOM_TEMP - temp) / 10 if temp != ROOM_TEMP else 1
    control = STRICT + [f"option temp = {temp}"] + code_lines(vdd, 2 ** (BITS - 1))
    control += [f"dc temp {temp} {ROOM_TEMP} {step:.6g}", "set filetype = ascii", "write room_start.raw", ".endc"]
    simulate("offset_room_start", "operating point carried to 27 C", fragment("offset.sp") + "\n".join(control))
    return dc.last_voltages(bench.environment()["folder"] / "room_start.raw")


def room_search(vdd, temp, threshold):
    """The code that the search reaches at 27 C, in decks of their own so that a failure there stops nothing else."""
    # The search at 27 C starts from its own values, the corner's operating point carried to 27 C, which come
    # after the shared nodesets and so win. Nodes that follow the code are left to the shared ones: started
    # from one code's values, every other code's operating point needed gmin stepping (13,700 iterations
    # against 130). The corner's comparator threshold stands in at 27 C.
    carried = {node: volts for node, volts in room_start(vdd, temp).items() if not FOLLOWS_CODE.fullmatch(node)}
    start = dc.nodeset_lines(carried)
    control = STRICT + [f"option temp = {ROOM_TEMP}"] + search_lines(vdd, threshold) + fingerprints() + [".endc"]
    text = fragment("offset.sp") + "\n".join(start + control)
    log = simulate("offset_room", "trim search at 27 C", text)
    if not re.search(rf"Doing analysis at TEMP = {ROOM_TEMP:.6f}", log):
        raise measure.MeasureError("the search at 27 C did not run at 27 C")
    found = read(log, ["code", "comparator_delvto_mv", "ota_delvto_mv", "dac_delvto_mv"], "27 C search")
    return int(round(found["code"])), found


def corner_search(vdd, threshold, room_code):
    gain = "db((v(outp) - v(outn))/(v(inp) - v(inn)))"
    control = STRICT + code_lines(vdd, 2 ** (BITS - 1)) + ["op"] + keep("null_mid", "v(vin)") + fingerprints()
    control += ["ac lin 1 10 10"] + keep("gain", gain)
    control += code_lines(vdd, 0) + ["op"] + keep("servo_low", "v(vin)")
    control += code_lines(vdd, 2 ** BITS - 1) + ["op"] + keep("servo_high", "v(vin)")
    control += search_lines(vdd, threshold) + ["op"] + keep("residual", "-v(vin)")
    control += keep("cm_error", "abs((v(outp) + v(outn))/2 - v(vcmo))")
    control += ["ac lin 1 10 10"] + keep("gain_final", gain)
    names = ["null_mid", "gain", "servo_low", "servo_high", "residual", "cm_error", "gain_final"]
    if room_code is not None:
        control += code_lines(vdd, room_code) + ["op"] + keep("drift", "-v(vin)")
        names.append("drift")
    control += [f'echo "{name} = ${name}"' for name in names] + [".endc"]
    log = simulate("offset", "trim search", fragment("offset.sp") + "\n".join(control))
    found = read(log, [*names, "code", "comparator_delvto_mv", "ota_delvto_mv", "dac_delvto_mv"], "search")
    return found


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def run():
    corner = bench.environment()
    vdd = corner["vdd"]

    comparator, comparator_draw = comparator_offset()
    gain, gain_four, decision = decision_gain()
    same_draw(comparator_draw, decision, ["comparator_delvto_mv"], "comparator and decision")
    threshold = comparator / gain

    # A failed search at 27 C leaves the corner's figures standing and reports the drift as not measured.
    room_code = None
    try:
        room_code, room = room_search(vdd, corner["temp"], threshold)
        same_draw(decision, room, ["comparator_delvto_mv", "ota_delvto_mv", "dac_delvto_mv"], "decision and 27 C")
    except (bench.BenchError, measure.MeasureError) as error:
        print(f"search at 27 C failed: {error}", file=sys.stderr)

    found = corner_search(vdd, threshold, room_code)
    same_draw(decision, found, ["comparator_delvto_mv", "ota_delvto_mv", "dac_delvto_mv"], "decision and search")

    code = int(round(found["code"]))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "residual_uv": abs(found["residual"]) * 1e6,
        "untrimmed_uv": abs(found["servo_low"] + found["servo_high"]) / 2 * 1e6,
        "code_margin": min(code, 2 ** BITS - 1 - code),
        "final_code": code,
        "comparator_offset_mv": comparator * 1e3,
        "decision_gain": gain,
        "decision_gain_4clk": gain_four,
        "comparator_share_uv": abs(threshold) * 1e6,
        "decision_null_uv": decision["null_v"] * 1e6,
        "decision_seen_mv": decision["seen"] * 1e3,
        "decision_null_error_uv": decision["null_error"] * 1e6,
        "search_null_uv": found["null_mid"] * 1e6,
        "gain_db": found["gain"],
        "gain_final_db": found["gain_final"],
        "cm_error_mv": found["cm_error"] * 1e3,
        "drift_measured": int(room_code is not None),
        "cpu_s": used.ru_utime + used.ru_stime,
    }
    if room_code is not None:
        figures["room_code"] = room_code
        figures["residual_drift_uv"] = abs(found["drift"]) * 1e6
    return figures


if __name__ == "__main__":
    bench.main(run)
