# ============================================================================
# model.py  runs the real-number model and reads its bitstreams
# ============================================================================
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .bench import BenchError
from .measure import MeasureError, plain_mean, sndr_db

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["model/model_values.sv", "model/ota_noise.sv", "model/integrator1.sv", "model/integrator2.sv",
          "model/quantiser.sv", "model/cal_dac.sv", "model/brelta_model.sv", "rtl/cal_ctrl.sv"]
SOURCES = BLOCKS + ["model/model_tb.sv"]
BITS = 10
POLES = 8
ORDER = 5
RATE = 256e3
BAND = 1e3


def noise_names(prefix):
    return ([f"{prefix}_white"] + [f"{prefix}_pole{index}" for index in range(POLES)]
            + [f"{prefix}_sigma{index}" for index in range(POLES)])


# Voltages are differential. injection1 is referred to the input, injection2 is x2's step a clock.
NAMES = (["vref", "b1", "c1", "swing1", "ota_offset", "injection1", "cal_gain", "cal_tau", "ktc1_sigma"]
         + [f"inverse1_{power}" for power in range(1, ORDER + 1)]
         + ["a2", "c2", "swing2", "injection2", "ktc2_sigma"]
         + [f"inverse2_{power}" for power in range(1, ORDER + 1)]
         + [f"dac_weight{bit}" for bit in range(BITS)]
         + ["comparator_offset"] + noise_names("ota1") + noise_names("ota2"))

# SNDR records: 2^16 conversion clocks at -6 dBFS, 77 cycles of 300.8 Hz
SNDR_CLOCKS = 2 ** 16
SNDR_AMPLITUDE = 0.5
SNDR_CYCLES = 77
# agreement with the transistors: plain means over conversion clocks 21 to 200
AGREE_WINDOW = (21, 200)
RESET_CLOCKS = 4
FIGURE = re.compile(r"(?m)^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\s*$")


# ----------------------------------------------------------------------------
# model runs
# ----------------------------------------------------------------------------
def check(parameters):
    """The parameters as finite floats, in the model's order; a missing or broken one fails."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    values = {name: float(parameters[name]) for name in NAMES}
    broken = [name for name, value in values.items() if not math.isfinite(value)]
    if broken:
        raise MeasureError(f"model parameters not finite: {', '.join(broken)}")
    return values


def write_parameters(path, parameters):
    """The fitted parameters as 'name = value' lines, which the track bench reads back at the same corner."""
    Path(path).write_text("".join(f"{name} = {value:.12g}\n" for name, value in parameters.items()))


def read_parameters(path):
    """Parameters written by write_parameters; a line that is not 'name = number' fails."""
    parameters = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        try:
            parameters[name] = float(value)
        except ValueError:
            equals = ""
        if not equals or not name:
            raise MeasureError(f"{path}: unreadable line '{line}'")
    return parameters


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the model: {done.stderr.strip()[:400]}")
    return image


def run(parameters, folder, clocks, level=0.0, amplitude=0.0, cycles=0.0, noise=True, seed=1, replay_code=None,
        stimulus=None, reset_clocks=RESET_CLOCKS, name="model"):
    """One model run from reset; returns the BS bit of each conversion clock and the model's own figures.

    The input is level + amplitude sin(2 pi cycles n / clocks) in units of VREF, or stimulus, one value a
    conversion clock. A replayed code makes the trim walk to that code whatever the comparator reads.
    """
    values = check(parameters)
    if clocks < 1 or reset_clocks < 1:
        raise MeasureError("a model run needs one or more reset and conversion clocks")
    if replay_code is not None and not 0 <= replay_code < 2 ** BITS:
        raise MeasureError(f"trim code {replay_code} out of range")
    folder = Path(folder)
    image = compile_model(folder)
    record = folder / f"{name}_bits.txt"
    if record.exists():
        record.unlink()
    arguments = [f"+{key}={value:.12g}" for key, value in values.items()]
    arguments += [f"+noise={1 if noise else 0}", f"+seed={int(seed)}",
                  f"+replay_code={-1 if replay_code is None else int(replay_code)}",
                  f"+record={record}", f"+clocks={int(clocks)}", f"+reset_clocks={int(reset_clocks)}",
                  f"+level={level:.12g}", f"+amplitude={amplitude:.12g}", f"+cycles={cycles:.12g}"]
    if stimulus is not None:
        stimulus = np.asarray(stimulus, dtype=float)
        if stimulus.ndim != 1 or len(stimulus) < clocks or not np.all(np.isfinite(stimulus)):
            raise MeasureError(f"the stimulus needs {clocks} finite inputs")
        path = folder / f"{name}_stimulus.txt"
        path.write_text("".join(f"{value:.12g}\n" for value in stimulus[:clocks]))
        arguments.append(f"+stimulus={path}")
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    if "trim_clocks" not in figures:
        raise BenchError(f"the model run {name} ended before its last conversion clock")
    return read_bits(record, clocks), figures


def read_bits(path, clocks):
    """The bits of a two-column record (conversion clock from 1, bit); anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no bitstream")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != clocks:
        raise MeasureError(f"{path}: {len(rows)} clocks, expected {clocks}")
    for index, row in enumerate(rows, start=1):
        if len(row) != 2 or row[0] != str(index) or row[1] not in ("0", "1"):
            raise MeasureError(f"{path}: line {index} is not '{index} 0' or '{index} 1'")
    return np.array([int(row[1]) for row in rows])


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------
def record_sndr(path, clocks=SNDR_CLOCKS, cycles=SNDR_CYCLES):
    """SNDR in the band of one bitstream record holding a whole number of tone cycles."""
    bits = read_bits(path, clocks)
    return sndr_db(2.0 * bits - 1.0, RATE, BAND, cycles * RATE / clocks)


def worst_sndr(paths, clocks=SNDR_CLOCKS, cycles=SNDR_CYCLES):
    """Lowest SNDR of several records, with the record that gave it."""
    if not paths:
        raise MeasureError("no SNDR record")
    found = [(record_sndr(path, clocks, cycles), Path(path)) for path in paths]
    return min(found, key=lambda item: item[0])


def sndr_run(parameters, folder, noise=True, seed=1, name="sndr"):
    """A -6 dBFS record of the model; returns the record's path and the model's own figures."""
    _, figures = run(parameters, folder, SNDR_CLOCKS, amplitude=SNDR_AMPLITUDE, cycles=SNDR_CYCLES, noise=noise,
                     seed=seed, name=name)
    return Path(folder) / f"{name}_bits.txt", figures


# ----------------------------------------------------------------------------
# agreement with the transistors
# ----------------------------------------------------------------------------
def dac_correction(parameters, code):
    """The DAC's shift of OTA1's input offset at a trim code, as the model computes it."""
    return sum(float(parameters[f"dac_weight{bit}"]) * (((code >> bit) & 1) - 0.5) for bit in range(BITS))


def agreement_bits(parameters, code, inputs, clocks, folder, offset_v=None):
    """Noiseless bitstream of the model from reset, conversion clocks 1 to clocks.

    parameters  the model's parameters fitted at the same corner (fit.corner_fit)
    code        the trim code that the transistors reached; the model's search replays it
    inputs      differential input in units of FS, one number or one value a conversion clock
    offset_v    OTA1's input offset left at that code, in volts; by default the fitted DAC and offset give it
    """
    if not 0 <= code < 2 ** BITS:
        raise MeasureError(f"trim code {code} out of range")
    parameters = dict(parameters)
    if offset_v is not None:
        parameters["ota_offset"] = float(offset_v) - dac_correction(parameters, code)
    stimulus = np.full(clocks, float(inputs)) if np.ndim(inputs) == 0 else np.asarray(inputs, dtype=float)
    bits, figures = run(parameters, folder, clocks, noise=False, replay_code=code, stimulus=stimulus,
                        name="agreement")
    if int(figures["final_code"]) != code:
        raise BenchError(f"the model's trim ended at code {int(figures['final_code'])}, not {code}")
    return bits


def agreement(model_bits, transistor_bits, window=AGREE_WINDOW):
    """|model - transistors| of plain means over conversion clocks first to last (counted from 1), in % of FS."""
    first, last = window
    if not 1 <= first < last:
        raise MeasureError("the agreement window must run forward from clock 1")
    for name, bits in (("model", model_bits), ("transistor", transistor_bits)):
        if len(bits) < last:
            raise MeasureError(f"the {name} bitstream holds {len(bits)} clocks, fewer than {last}")
    model_window = np.asarray(model_bits)[first - 1:last]
    transistor_window = np.asarray(transistor_bits)[first - 1:last]
    model_mean, transistor_mean = plain_mean(model_window), plain_mean(transistor_window)
    return {"agree_error_pct": abs(model_mean - transistor_mean) * 100.0,
            "model_mean": model_mean, "transistor_mean": transistor_mean,
            "mismatched_clocks": int(np.count_nonzero(model_window != transistor_window))}
