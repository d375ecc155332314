# ============================================================================
# bench.py  runs Brelta's command benches under signoff
# ============================================================================
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import measure
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["spice/integrator1.spice", "spice/integrator2.spice", "spice/brelta_core.spice", "spice/brelta.spice"]
CONTROLLER = "build/synth/cal_ctrl.spice"
# Kit cells in transient need the settings of the step-cap fragment, whose options every transient deck shares.
TRANSIENT_OPTIONS = next(line for line in (ROOT / "benches/step_cap.inc").read_text().splitlines()
                         if line.startswith(".option"))
# track's hundreds of conversion clocks run with ngspice's default charge tolerance and trtol 7
TRACK_OPTIONS = ".option klu method=gear trtol=7 reltol=2e-3 gmin=1e-11"
# Whole-circuit timing. VDD settles at 11 us and RST_N is released 80 us later, which leaves 18 us over the
# slowest start-up bench (62 us from VDD at 90 %, ff_cold). The trim takes 72 clocks, two of them in the reset
# synchroniser.
PERIOD = 1 / 256e3
CLOCK_START = 2e-6
RELEASE = 91e-6
TRIM_CLOCKS = 72
FAILURES = re.compile(r"(?im)^\s*(error\b|fatal|.*timestep too small|.*simulation\(s\) aborted)")


class BenchError(RuntimeError):
    """A simulation that did not give a result."""


def environment():
    """The corner and files that signoff hands to a command bench."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def deck(title, body, levels=LEVELS, controller=True, options=TRANSIENT_OPTIONS):
    """A whole deck: signoff's header and cells, the project's levels above them, then the bench's body."""
    corner = environment()
    lines = [f"* {title}", f".include {corner['header']}", f".include {corner['netlist']}", f".include {KIT_CELLS}"]
    if controller:
        lines.append(f".include {ROOT / CONTROLLER}")
    lines += [f".include {ROOT / level}" for level in levels]
    if options:
        lines.append(options)
    lines += [body, ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, text):
    """Run one ngspice deck in the run folder; returns the log's text and the CPU seconds it took."""
    folder = environment()["folder"]
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives the run's own CPU time, which does not depend on how many runs share the cores
        _, status, usage = os.wait4(process.pid, 0)
    output = log.read_text(errors="replace")
    failures = [line.strip() for line in FAILURES.findall(output)]
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or failures:
        raise BenchError(f"ngspice failed in {name} (exit {code}): {failures[:2]}; see {log}")
    return output, usage.ru_utime + usage.ru_stime


def report(figures):
    """Print figures as signoff reads them, one 'name = number' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(run):
    """Entry point for a bench script: any failure exits non-zero, so signoff sees the run as failed."""
    try:
        report(run())
    except (BenchError, MeasureError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def common_modes(time, record, instants, clocks):
    """x1's common mode against VCMO and the summing nodes' against VCMI, in mV, at the given conversion clocks."""
    x1 = measure.common_mode_error(time, record["x1p"], record["x1n"], record["vcmo"], instants)
    summing = measure.common_mode_error(time, record["sump"], record["sumn"], record["vcmi"], instants)
    figures = {}
    for clock, x1_error, summing_error in zip(clocks, x1, summing):
        figures[f"x1_cm_error_mv_{clock}"] = 1e3 * x1_error
        figures[f"summing_cm_error_mv_{clock}"] = 1e3 * summing_error
    return figures


def stimulus(names, values):
    """The bench fragments in benches/, with each named value written in as a number."""
    text = "\n".join((ROOT / "benches" / name).read_text() for name in names)
    for key, value in values.items():
        text = re.sub(rf"\b{key}\b", f"{value:.9g}", text)
    return text

