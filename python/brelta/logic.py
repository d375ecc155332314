# ============================================================================
# logic.py  controller bench and reset test in Icarus
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

from .bench import BenchError
from .model import BLOCKS

ROOT = Path(__file__).resolve().parents[2]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RTL = [ROOT / "rtl/cal_ctrl.sv"]
GATES = [ROOT / "build/synth/cal_ctrl.v", KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
BENCH = [ROOT / block for block in BLOCKS if not block.startswith("rtl/")] + [ROOT / "model/logic_tb.sv"]
RESET = [ROOT / "model/reset_tb.sv"]
FIGURE = re.compile(r"(?m)^(\w+) = (\d+)\s*$")


def simulate(name, sources, folder, needed):
    """Compile and run one Icarus bench; returns its integer figures, which must hold every needed name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise BenchError(f"{name}: missing {', '.join(missing)}")
    image = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    (folder / f"{name}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"{name}: iverilog failed, see {folder / (name + '.build.log')}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    figures = {key: int(value) for key, value in FIGURE.findall(done.stdout)}
    absent = [key for key in needed if key not in figures]
    if done.returncode != 0 or "FATAL" in output or absent:
        raise BenchError(f"{name}: no {', '.join(absent) or 'clean end'}, see {folder / (name + '.log')}")
    return figures


def controller_bench(folder, controller=RTL, name="logic_rtl"):
    return simulate(name, BENCH + list(controller), folder, ["cases", "checks", "failures"])


def reset_test(folder, controller=RTL, name="reset_rtl"):
    return simulate(name, RESET + list(controller), folder, ["checks", "unknown_outputs"])
