# ============================================================================
# fit.py  model parameters from block simulations at one corner
# ============================================================================
import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from . import bench, measure
from .measure import MeasureError

VREF = 0.6
RATE = 256e3
PERIOD = 1 / RATE
BITS = 10
BOLTZMANN = 1.380649e-23
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# design gains of the loop: b1 = c1 for x1, a2 and c2 for x2
B1, A2, C2 = 0.125, 1.0, 0.25
DESIGN_GAINS = {"b1": B1, "c1": B1, "a2": A2, "c2": C2}
# peaks of x1 and x2 at 0.7 FS on the ideal loop, differential volts
X1_PEAK, X2_PEAK = 0.40 * 0.6, 0.76 * 0.6
# Each gain curve is fitted out to these outputs or the swing, whichever is less. A curve of order 5 fitted
# out to the swing missed the gain at the x1 peak by 7 %, bent by the knee near the swing.
CURVE_LIMIT1, CURVE_LIMIT2 = 1.5 * X1_PEAK, X2_PEAK
# The noise budget counts the switches' and OTA1's wideband noise as half the sampled kT/C again.
KTC_EXCESS = 1.5
# corners of the pole bank that carries OTA1's flicker noise
POLE_HZ = (1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 1e3, 3e3)
# one bin of a 2^16-clock record up to the band edge
BAND = (RATE / 2 ** 16, 1e3)
# the model clips an OTA's output where its incremental gain has fallen 20 dB below the gain at rest
SWING_GAIN_DROP = 0.1
# the DC run's servos cannot drive an OTA input further than this, differential
DRIVE_LIMIT = 0.099
CM_LIMIT_MV = 1.0

# ----------------------------------------------------------------------------
# charge-transfer run
# ----------------------------------------------------------------------------
# Clock k rises at CLOCK_START + k PERIOD. The supplies ramp from RAMP_START to RAMP_END with the controls in
# their reset state, and the sequence starts POWER_UP clocks later, as the whole-circuit benches release
# RST_N. The controller's outputs change 10 ns after a falling edge, as the gate netlist's do. The run settles
# and makes three trim decisions: a first one that takes the settling kick, then one with trim bit TRIM_BIT
# set and one with it clear, on codes either side of zero offset. It then releases like the controller and
# converts two input levels.
CLOCK_START = 2e-6
RAMP_START, RAMP_END = 1e-6, 11e-6
POWER_UP = 20
CONTROL_DELAY = 10e-9
SETTLE_END = 2
FIRST_DECISION = 3
DECISIONS = 3
DECISION_CLOCKS = 6
DECISION_SAMPLES = 5
RELEASE_CLOCKS = 2
TRIM_BIT = 1
LEVELS = (0.5, -0.4)
LEVEL_CLOCKS = 6
CHARGE_NAMES = ["clk", "x1p", "x1n", "x2p", "x2n", "d", "inp", "inn", "vrefp", "vrefn"]
CHARGE_NODES = {"x1p": "xcore.x1p", "x1n": "xcore.x1n", "x2p": "xcore.x2p", "x2n": "xcore.x2n"}


def falling(clock):
    return CLOCK_START + (clock + 0.5) * PERIOD


def rising(clock):
    return CLOCK_START + clock * PERIOD


def schedule():
    """Clock indices of the charge-transfer run."""
    decisions = tuple(POWER_UP + FIRST_DECISION + index * DECISION_CLOCKS for index in range(DECISIONS))
    release = decisions[-1] + DECISION_CLOCKS - 1
    convert = release + RELEASE_CLOCKS
    return {
        "settle_end": POWER_UP + SETTLE_END,
        "decisions": decisions,
        "release": release,
        "convert": convert,
        # the first phase 2 that integrates follows the rising edge after the release
        "first_integration": convert + 1,
        "last_clock": convert + 1 + len(LEVELS) * LEVEL_CLOCKS,
    }


def waveform(events, initial, vdd, edge=5e-9):
    """PWL text of a logic level that rises with the supplies and then changes at the (time, level) events."""
    points = [(0.0, 0.0), (RAMP_START, 0.0), (RAMP_END, initial * vdd)]
    level = initial
    for time, new in sorted(events):
        points += [(time, level * vdd), (time + edge, new * vdd)]
        level = new
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def transient_control(stop, nodes, record):
    """The .tran line and control block of a clocked fit run that writes the given nodes to a record."""
    voltages = " ".join(f"v({node})" for node in nodes)
    return [f".tran 20n {stop:.12g} 0 100n", ".control", "set strict_errorhandling", "optran 1 1 1 0 10u 0",
            "save " + voltages, "run", f"wrdata {record} " + voltages, ".endc"]


def control_cap(times):
    """A source on its own resistor with breakpoints through each control edge and the 15 ns after it.

    The corners sit 0.125 ns off the ones of step_cap.inc, because two breakpoints at one instant can make
    ngspice drop the ones after them.
    """
    corners = []
    for time in sorted(set(times)):
        corners += [time + (0.125 + 0.25 * index) * 1e-9 for index in range(20)]
        corners += [time + (5.125 + 0.5 * index) * 1e-9 for index in range(30)]
    points = [f"{time:.12g} {index % 2}m" for index, time in enumerate([0.0] + sorted(corners))]
    lines = ["vcontrol_cap control_cap 0 pwl("]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return lines + ["+ )", "rcontrol_cap control_cap 0 1meg"]


def charge_body(vdd, low):
    """Bench lines of the charge-transfer run about trim code low, whose trim bit TRIM_BIT is clear.

    Each later decision changes that bit alone, as the search does, because a carry across the ladder
    settles for tens of microseconds.
    """
    if low >> TRIM_BIT & 1:
        raise MeasureError(f"trim code {low} has bit {TRIM_BIT} set")
    plan = schedule()
    first, high, last = plan["decisions"]
    at = lambda clock: falling(clock) + CONTROL_DELAY
    cal = [(at(plan["release"]), 0)]
    eq = [(at(first), 0), (at(high - 1), 1), (at(high), 0), (at(last - 1), 1), (at(last), 0)]
    reset = [(at(plan["settle_end"]), 0), (at(plan["release"]), 1), (at(plan["convert"]), 0)]
    lines = [f"vcal cal_src 0 {waveform(cal, 1, vdd)}",
             f"veq eq_src 0 {waveform(eq, 1, vdd)}",
             f"vrst rst_src 0 {waveform(reset, 1, vdd)}"]
    for bit in range(BITS):
        level = (low >> bit) & 1
        events = [(at(high - 1), 1), (at(last - 1), 0)] if bit == TRIM_BIT else []
        lines += [f"vcode{bit} code{bit}_src 0 {waveform(events, level, vdd)}",
                  f"rcode{bit} code{bit}_src code{bit} 1k"]

    # The controls switch kit cells 10 ns after a falling edge, where the clock's step cap has spread out. One
    # fault run stopped there with a time step too small, so they get a fine grid of their own.
    events = cal + eq + reset + [(at(high - 1), 1), (at(last - 1), 0)]
    lines += control_cap([time for time, _ in events])

    # input steps in phase 2, while the sampling switches are open
    step = falling(plan["first_integration"] + LEVEL_CLOCKS - 1) + 200e-9
    half = [level * VREF / 2 for level in LEVELS]
    for name, sign in (("inp", 1), ("inn", -1)):
        lines.append(f"v{name} {name}_src 0 pwl(0 0 {RAMP_START:.12g} 0 {RAMP_END:.12g} {vdd / 2 + sign * half[0]:.6g} "
                     f"{step:.12g} {vdd / 2 + sign * half[0]:.6g} {step + 100e-9:.12g} {vdd / 2 + sign * half[1]:.6g})")

    stop = rising(plan["last_clock"] + 1) + 50e-9
    lines += transient_control(stop, [CHARGE_NODES.get(name, name) for name in CHARGE_NAMES], "model_charge.txt")
    return "\n".join(lines)


def charge_samples(record):
    """States, inputs and decisions of the charge-transfer run, from its record."""
    plan = schedule()
    time = record["time"]
    at = lambda name, instants: np.interp(instants, time, record[name])
    differential = lambda name, instants: at(name + "p", instants) - at(name + "n", instants)
    if time[-1] < rising(plan["last_clock"] + 1):
        raise MeasureError("the charge-transfer record ends before its last clock")

    # trim: OTA1's output at each comparator instant after the equaliser opens
    trim = []
    for start in plan["decisions"]:
        instants = [rising(start + 1 + index) for index in range(DECISION_SAMPLES)]
        trim.append(differential("x1", instants))

    # conversion: states at the end of each phase 2, input and decision of each clock
    clocks = np.arange(plan["first_integration"], plan["last_clock"])
    ends = np.array([rising(clock) - 20e-9 for clock in np.append(clocks, clocks[-1] + 1)])
    x1 = differential("x1", ends)
    x2 = differential("x2", ends)
    u = np.array([at("inp", falling(clock) - 20e-9) - at("inn", falling(clock) - 20e-9) for clock in clocks])
    d = at("d", falling(clocks) + PERIOD / 4)
    vdd = float(np.max(record["clk"]))
    if np.any(np.abs(d - vdd / 2) < vdd / 4):
        raise MeasureError("the comparator output is not at a logic level in phase 2")
    v = np.where(d > vdd / 2, 1.0, -1.0)
    vref = float(np.mean(at("vrefp", falling(clocks) + PERIOD / 4) - at("vrefn", falling(clocks) + PERIOD / 4)))
    return {"trim": trim, "x1": x1, "x2": x2, "u": u, "v": v, "vref": vref}


def inverse_gain(coefficients, output):
    """OTA input that holds the differential output, from the fitted curve sum p_k x^k (k from 1)."""
    output = np.asarray(output, dtype=float)
    return sum(coefficient * output ** power for power, coefficient in enumerate(coefficients, start=1))


def gain_at(coefficients, output):
    """Incremental gain of the fitted curve at a differential output."""
    slope = sum(power * coefficient * output ** (power - 1) for power, coefficient in enumerate(coefficients, start=1))
    if slope <= 0:
        raise MeasureError(f"the fitted gain curve does not rise at {output:.3g} V")
    return 1 / slope


def fit_integrators(x1, x2, u, v, vref, inverse1=(), inverse2=()):
    """Input and reference gains of both integrators from their states at the end of successive phases 2.

    x1 and x2 hold one sample more than u and v; the states and the input are differential volts. inverse1
    and inverse2 are the OTAs' fitted gain curves, so the gains come out as capacitor ratios.
    """
    x1, x2, u, v = (np.asarray(array, dtype=float) for array in (x1, x2, u, v))
    count = len(u)
    if count < 6 or len(v) != count or len(x1) != count + 1 or len(x2) != count + 1:
        raise MeasureError("the integrator fit needs six or more clocks and one more state than inputs")
    if not np.all(np.isfinite(np.concatenate([x1, x2, u, v]))):
        raise MeasureError("the integrator fit holds a value that is not finite")
    if np.ptp(u) < 0.1 * vref or len(set(v)) < 2:
        raise MeasureError("the integrator fit needs two input levels and both decisions")
    g1 = lambda x: inverse_gain(inverse1, x)
    g2 = lambda x: inverse_gain(inverse2, x)

    # x1(n+1) + (1 + b1) g1(x1(n+1)) - x1(n) - g1(x1(n)) = b1 u(n) - c1 v(n) VREF + offset
    first = np.column_stack([u, -v * vref, np.ones(count)])
    step1 = x1[1:] + (1 + B1) * g1(x1[1:]) - x1[:-1] - g1(x1[:-1])
    (b1, c1, offset1), *_ = np.linalg.lstsq(first, step1, rcond=None)
    # x2(n+1) + (1 + a2 + c2) g2(x2(n+1)) - x2(n) - g2(x2(n)) = a2 x1(n) - c2 v(n) VREF + offset
    second = np.column_stack([x1[:-1], -v * vref, np.ones(count)])
    step2 = x2[1:] + (1 + A2 + C2) * g2(x2[1:]) - x2[:-1] - g2(x2[:-1])
    (a2, c2, offset2), *_ = np.linalg.lstsq(second, step2, rcond=None)
    return {
        "b1": float(b1), "c1": float(c1), "a2": float(a2), "c2": float(c2),
        "offset1": float(offset1), "offset2": float(offset2),
        "error1": float(np.sqrt(np.mean((first @ [b1, c1, offset1] - step1) ** 2))),
        "error2": float(np.sqrt(np.mean((second @ [a2, c2, offset2] - step2) ** 2))),
    }


def gain_error_pct(gains):
    """Largest departure of the four fitted gains from their design values, in %."""
    return 100 * max(abs(gains[name] / design - 1) for name, design in DESIGN_GAINS.items())


def fit_trim_settling(high, low, step, period=PERIOD):
    """Final gain and time constant of OTA1 open loop in the trim.

    high and low are OTA1's differential outputs at the comparator instants 0.5, 1.5 ... clocks after the
    equaliser opens, for two codes whose input offsets differ by step volts.
    """
    high, low = np.asarray(high, dtype=float), np.asarray(low, dtype=float)
    if len(high) < 3 or len(high) != len(low) or not np.all(np.isfinite(np.concatenate([high, low]))):
        raise MeasureError("the trim settling fit needs three or more finite samples of each decision")
    if step <= 0:
        raise MeasureError("the two trim codes must differ in offset")
    gain = (high - low) / step
    if not np.all(gain > 0):
        raise MeasureError("OTA1's output does not follow the trim step")
    elapsed = (np.arange(len(gain)) + 0.5) * period

    def error(parameters):
        final, tau = parameters
        return final * (1 - np.exp(-elapsed / tau)) - gain

    start = [2 * gain[-1], 2 * period]
    found = optimize.least_squares(error, start, bounds=([0, period / 100], [np.inf, 1e3 * period]))
    final, tau = found.x
    return {"cal_gain": float(final), "cal_tau": float(tau),
            "decision_gain": float(final * (1 - math.exp(-elapsed[-1] / tau))),
            "settling_error": float(np.max(np.abs(found.fun)) / gain[-1])}


# ----------------------------------------------------------------------------
# DC run
# ----------------------------------------------------------------------------
def parse_dc(log):
    """Trim steps, gains at rest, output common modes and capacitors from the DC run's log."""
    trim = {}
    for name, value in re.findall(rf"(?m)^trim (zero|base|ones|bit\d) ({NUMBER})\s*$", log):
        trim[name] = float(value)
    needed = ["zero", "base", "ones"] + [f"bit{bit}" for bit in range(BITS - 1)]
    missing = [name for name in needed if name not in trim]
    if missing:
        raise MeasureError(f"the DC run printed no trim step for {', '.join(missing)}")
    found = {}
    for key, pattern in (("gain", rf"^gain ({NUMBER}) ({NUMBER})\s*$"),
                         ("common_mode", rf"^common mode ({NUMBER}) ({NUMBER})\s*$"),
                         ("capacitors", rf"^capacitors ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$")):
        rows = re.findall(f"(?m){pattern}", log)
        if not rows:
            raise MeasureError(f"the DC run printed no {key.replace('_', ' ')}")
        found[key] = [float(item) for item in rows[-1] if item]
    if "sweeps done" not in log:
        raise MeasureError("the DC run stopped before its swing sweeps ended")
    return {"trim": trim, "gain": found["gain"], "common_mode_mv": found["common_mode"],
            "capacitors": dict(zip(REPLICAS, found["capacitors"]))}


def trim_parameters(trim):
    """OTA1's untrimmed offset and the DAC's input-referred weights about mid-range.

    trim holds the servo's input at code 0 (zero), 512 (base), 512 with each lower bit added (bitN) and
    1023 (ones). The servo's input nulls OTA1's output, so the offset that the trim sees is minus that
    input. The lower weights are taken on top of bit 9, where the search makes its last decisions, because
    the ladder does not add its branches exactly.
    """
    base = -trim["base"]
    weights = [-trim[f"bit{bit}"] - base for bit in range(BITS - 1)] + [base + trim["zero"]]
    if not all(weight > 0 for weight in weights):
        raise MeasureError("a trim bit does not raise OTA1's offset")
    ota_offset = base - weights[-1] / 2 + sum(weights[:-1]) / 2
    ones = -trim["ones"]
    return {"ota_offset": ota_offset, "untrimmed": (-trim["zero"] + ones) / 2, "weights": weights,
            "superposition": ones - residual(2 ** BITS - 1, ota_offset, weights)}


def residual(code, ota_offset, weights):
    """OTA1's input offset at a trim code, as the model computes it."""
    return ota_offset + sum(weight * (((code >> bit) & 1) - 0.5) for bit, weight in enumerate(weights))


def read_sweep(path):
    """Differential output and input of an OTA held by its servo, swept out from rest."""
    table = measure.load_table(path, "swing sweep")
    if table.shape[1] != 4 or table.shape[0] < 5 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: not a swing sweep")
    return table[:, 1], table[:, 3]


def swing(sweeps, gain):
    """Largest differential output, over both polarities, before the incremental gain drops 20 dB.

    sweeps holds (output, input) pairs, each starting at rest; gain is the small-signal gain at rest.
    """
    if gain <= 0 or not sweeps:
        raise MeasureError("a swing needs the gain at rest and one or more sweeps")
    limit = SWING_GAIN_DROP * gain
    edges = []
    for output, drive in sweeps:
        output, drive = np.asarray(output, dtype=float), np.asarray(drive, dtype=float)
        if abs(output[0]) > 0.01 or len(output) != len(drive) or len(output) < 3:
            raise MeasureError("a swing sweep must start at rest")
        edge = abs(output[-1])
        for index in range(len(output) - 1):
            step_in = drive[index + 1] - drive[index]
            local = (output[index + 1] - output[index]) / step_in if step_in != 0 else 0.0
            if local < limit or abs(drive[index + 1]) >= DRIVE_LIMIT:
                edge = abs(output[index])
                break
        edges.append(edge)
    return float(min(edges))


def fit_inverse(sweeps, limit, gain, order=5):
    """Coefficients p_1 ... p_order of the OTA input over the output, sum p_k x^k, within +-limit.

    sweeps holds (output, input) pairs, each starting at rest, whose input at rest is taken off. p_1 is
    1 / gain, the small-signal gain at rest, and the higher terms follow the sweeps.
    """
    if gain <= 0:
        raise MeasureError("a gain curve needs the gain at rest")
    outputs, inputs = [], []
    for output, drive in sweeps:
        output, drive = np.asarray(output, dtype=float), np.asarray(drive, dtype=float)
        if len(output) != len(drive) or len(output) < 3 or abs(output[0]) > 0.01:
            raise MeasureError("a gain sweep must start at rest")
        keep = np.abs(output) <= limit * (1 + 1e-9)
        outputs.append(output[keep])
        inputs.append(drive[keep] - drive[0])
    output, drive = np.concatenate(outputs), np.concatenate(inputs)
    if len(output) < 2 * order:
        raise MeasureError(f"{len(output)} sweep points within the swing, too few for a curve of order {order}")
    matrix = np.column_stack([output ** power for power in range(2, order + 1)])
    higher, *_ = np.linalg.lstsq(matrix, drive - output / gain, rcond=None)
    return [1 / gain] + [float(value) for value in higher]


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------
def read_noise(path):
    """Frequency and input-referred density (V/rtHz) that wrdata wrote for inoise_spectrum."""
    table = measure.read_columns(path, ["density"])
    frequency, density = table["time"], table["density"]
    if len(frequency) < 20 or np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError(f"{path}: not a noise spectrum")
    return frequency, density


def band_power(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of density^2 from low to high, interpolated on a log grid."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError("the noise spectrum does not cover the band")
    grid = np.geomspace(low, high, 2000)
    psd = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.trapezoid(psd, grid))


def pole_psd(frequency, pole, rate=RATE):
    """One-sided PSD of y(n+1) = pole y(n) + w(n) with unit-variance w, per hertz."""
    return 2 / rate / np.abs(1 - pole * np.exp(-2j * np.pi * np.asarray(frequency) / rate)) ** 2


def fit_noise(frequency, density, rate=RATE, corners=POLE_HZ):
    """White sigma and pole bank whose sampled PSD follows the spectrum up to half the rate."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    keep = frequency <= rate / 2
    if np.count_nonzero(keep) < len(corners) + 2:
        raise MeasureError("too few noise points below half the clock rate")
    target = density[keep] ** 2
    poles = [math.exp(-2 * math.pi * corner / rate) for corner in corners]
    columns = [np.full(np.count_nonzero(keep), 2 / rate)] + [pole_psd(frequency[keep], pole, rate) for pole in poles]
    # relative error at every point, so that the band's low end counts as much as the floor
    matrix = np.column_stack(columns) / target[:, None]
    scale = np.linalg.norm(matrix, axis=0)
    scaled, _ = optimize.nnls(matrix / scale, np.ones(len(target)), maxiter=100 * matrix.shape[1])
    variances = scaled / scale
    white = math.sqrt(variances[0])
    sigmas = [math.sqrt(value) for value in variances[1:]]
    return {"white_sigma": white, "poles": poles, "sigmas": sigmas}


def fitted_density(frequency, noise, rate=RATE):
    psd = np.full(len(np.atleast_1d(frequency)), 2 * noise["white_sigma"] ** 2 / rate)
    for pole, sigma in zip(noise["poles"], noise["sigmas"]):
        psd = psd + sigma ** 2 * pole_psd(frequency, pole, rate)
    return np.sqrt(psd)


def ktc_sigma(capacitance, temp_c):
    """Sampled noise of Cs1 on both sides and both phases, input-referred, in differential volts a clock."""
    if capacitance <= 0:
        raise MeasureError("Cs1 must be positive")
    return math.sqrt(KTC_EXCESS * 4 * BOLTZMANN * (temp_c + 273.15) / capacitance)


def ktc2_sigma(sampling, integrating, temp_c):
    """Sampled noise of Cs2a and Cs2b on both sides and both phases, as x2's step, in differential volts."""
    if sampling <= 0 or integrating <= 0:
        raise MeasureError("Cs2 and Ci2 must be positive")
    return math.sqrt(KTC_EXCESS * 4 * BOLTZMANN * (temp_c + 273.15) * sampling) / integrating


# ----------------------------------------------------------------------------
# netlist and comparator
# ----------------------------------------------------------------------------
def fragment(names, values=None):
    """Bench fragments from benches/ with named values written in and their includes found there."""
    text = bench.stimulus(names, values or {})
    return re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {bench.ROOT / 'benches' / match[1]}", text)


def capacitor_units(netlist, cell, pairs):
    """(w, l) of each MIM unit of a cell between any of the given node pairs."""
    body = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\b(.*?)^\s*\.ends", netlist)
    if not body:
        raise MeasureError(f"the netlist holds no {cell}")
    wanted = [{first.lower(), second.lower()} for first, second in pairs]
    units = []
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "xX" and {fields[1].lower(), fields[2].lower()} in wanted \
                and fields[3].lower() == "cap_cmim":
            size = dict(re.findall(r"(?i)\b(w|l)\s*=\s*(\S+)", line))
            if "w" not in size or "l" not in size:
                raise MeasureError(f"a capacitor unit without its size: {line.strip()}")
            units.append((size["w"], size["l"]))
    if not units:
        raise MeasureError(f"{cell} holds no capacitor between {' or '.join('-'.join(pair) for pair in pairs)}")
    return units


# one side of each integrator: Cs1, Cs2a with Cs2b, and Ci2
REPLICAS = {"cs1": ("sc_int1", [("rp", "lp")]),
            "cs2": ("sc_int2", [("rp", "ap"), ("rp", "bp")]),
            "ci2": ("sc_int2", [("otan", "outp")])}


def replica_lines(netlist):
    """Copies of each side's capacitor units on a 1 V AC source, whose current gives their value."""
    lines = []
    for name, (cell, pairs) in REPLICAS.items():
        lines.append(f"v{name} {name} 0 dc 0 ac 1")
        lines += [f"x{name}_{index} {name} 0 cap_cmim w={width} l={length}"
                  for index, (width, length) in enumerate(capacitor_units(netlist, cell, pairs))]
    return "\n".join(lines)


# The comparator's trip point reaches the trim divided by the decision gain, about a thousand, so one
# staircase of 0.25 mV steps over +-4 mV resolves it far below the DAC's smallest step.
STAIR_START = -4e-3
STAIR_STEP = 0.25e-3
STAIR_EDGES = 33
COMPARATOR_NAMES = ["clk", "q", "diff"]


def comparator_body():
    """Staircase, step cap and analysis of the comparator run; edge k sees STAIR_START + k STAIR_STEP."""
    points = [(0.0, STAIR_START)]
    for edge in range(1, STAIR_EDGES):
        time = falling(edge - 1) + 100e-9
        points += [(time, STAIR_START + (edge - 1) * STAIR_STEP), (time + 5e-9, STAIR_START + edge * STAIR_STEP)]
    stop = rising(STAIR_EDGES - 1) + PERIOD / 2
    lines = ["vdiff diff 0 pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in points) + ")"]
    lines += transient_control(stop, COMPARATOR_NAMES, "model_comparator.txt")
    return "\n".join(lines)


def comparator_trip(record):
    """Differential input at which the comparator's output goes high, from the staircase record.

    Near the trip point the decision can flip back and forth by a step, so the trip is counted from the
    number of low decisions rather than taken at the first high one.
    """
    time = record["time"]
    edges = np.array([rising(edge) + PERIOD / 4 for edge in range(STAIR_EDGES)])
    if time[-1] < edges[-1]:
        raise MeasureError("the comparator record ends before its last edge")
    vdd = float(np.max(record["clk"]))
    high = measure.sample_bits(time, record["q"], edges, vdd / 2)
    inputs = np.interp(edges - PERIOD / 4, time, record["diff"])
    if high[0] or not high[-1]:
        raise MeasureError("the comparator's trip point lies outside its staircase")
    if np.max(np.abs(np.diff(inputs) - STAIR_STEP)) > 0.01 * STAIR_STEP:
        raise MeasureError("the comparator's staircase is not the one applied")
    return float(inputs[0] + (np.count_nonzero(high == 0) - 0.5) * STAIR_STEP)


def trim_pair(ota_offset, weights, bit=TRIM_BIT):
    """Code with the trim bit clear whose offset, with the bit set, straddles zero most evenly."""
    candidates = [code for code in range(2 ** BITS) if not code >> bit & 1]
    return min(candidates, key=lambda code: abs(residual(code, ota_offset, weights) + weights[bit] / 2))


def noise_parameters(prefix, noise):
    parameters = {f"{prefix}_white": noise["white_sigma"]}
    parameters |= {f"{prefix}_pole{index}": pole for index, pole in enumerate(noise["poles"])}
    parameters |= {f"{prefix}_sigma{index}": sigma for index, sigma in enumerate(noise["sigmas"])}
    return parameters


def corner_fit():
    """Runs the block simulations at signoff's corner; returns the model's parameters and the fit's figures."""
    corner = bench.environment()
    temp, folder = corner["temp"], corner["folder"]
    netlist = corner["netlist"].read_text(errors="replace")
    seconds = {}

    # DC gains, gain curves, trim steps, capacitors and both OTAs' input noise
    body = fragment(["model_dc.sp"]) + "\n" + replica_lines(netlist)
    log, seconds["dc"] = bench.simulate("model_dc", bench.deck("model DC fits", body, levels=[], controller=False,
                                                               options=""))
    dc = parse_dc(log)
    if max(dc["common_mode_mv"]) > CM_LIMIT_MV:
        raise MeasureError("an OTA's output common mode lies more than 1 mV from VCMO in the DC run")
    gain1, gain2 = dc["gain"]
    sweeps1 = [read_sweep(folder / "model_swing1p.txt"), read_sweep(folder / "model_swing1n.txt")]
    sweeps2 = [read_sweep(folder / "model_swing2p.txt"), read_sweep(folder / "model_swing2n.txt")]
    swing1, swing2 = swing(sweeps1, gain1), swing(sweeps2, gain2)
    inverse1 = fit_inverse(sweeps1, min(swing1, CURVE_LIMIT1), gain1)
    inverse2 = fit_inverse(sweeps2, min(swing2, CURVE_LIMIT2), gain2)
    trim = trim_parameters(dc["trim"])
    frequency1, density1 = read_noise(folder / "model_noise1.txt")
    frequency2, density2 = read_noise(folder / "model_noise2.txt")
    noise1, noise2 = fit_noise(frequency1, density1), fit_noise(frequency2, density2)
    capacitors = dc["capacitors"]

    # comparator trip point
    body = fragment(["model_comparator.sp", "step_cap.inc"], {"clock_start": CLOCK_START}) + "\n" + comparator_body()
    _, seconds["comparator"] = bench.simulate("model_comparator", bench.deck("model comparator trip", body, levels=[],
                                                                             controller=False, options=""))
    trip = comparator_trip(measure.read_columns(folder / "model_comparator.txt", COMPARATOR_NAMES))

    # clocked charge transfer and trim settling
    low = trim_pair(trim["ota_offset"], trim["weights"])
    body = fragment(["model_charge.sp", "step_cap.inc", "ramp_cap.inc"], {"clock_start": CLOCK_START}) + "\n" + charge_body(
        corner["vdd"], low)
    # the analog core and phase generator that track runs, so track's options
    body = body.replace(bench.TRANSIENT_OPTIONS, bench.TRACK_OPTIONS)
    _, seconds["charge"] = bench.simulate("model_charge", bench.deck("model charge transfer", body,
                                                                     levels=bench.LEVELS[:3], controller=False,
                                                                     options=""))
    samples = charge_samples(measure.read_columns(folder / "model_charge.txt", CHARGE_NAMES))
    gains = fit_integrators(samples["x1"], samples["x2"], samples["u"], samples["v"], samples["vref"],
                            inverse1, inverse2)
    settling = fit_trim_settling(samples["trim"][1], samples["trim"][2], trim["weights"][TRIM_BIT])
    low_offset = residual(low, trim["ota_offset"], trim["weights"])

    parameters = {
        "vref": samples["vref"],
        "b1": gains["b1"], "c1": gains["c1"], "swing1": swing1,
        "ota_offset": trim["ota_offset"], "injection1": gains["offset1"] / gains["b1"] - low_offset,
        "cal_gain": settling["cal_gain"], "cal_tau": settling["cal_tau"],
        "ktc1_sigma": ktc_sigma(capacitors["cs1"], temp),
        "a2": gains["a2"], "c2": gains["c2"], "swing2": swing2, "injection2": gains["offset2"],
        "ktc2_sigma": ktc2_sigma(capacitors["cs2"], capacitors["ci2"], temp),
        "comparator_offset": trip,
    }
    parameters |= {f"inverse1_{power}": value for power, value in enumerate(inverse1, start=1)}
    parameters |= {f"inverse2_{power}": value for power, value in enumerate(inverse2, start=1)}
    parameters |= {f"dac_weight{bit}": weight for bit, weight in enumerate(trim["weights"])}
    parameters |= noise_parameters("ota1", noise1) | noise_parameters("ota2", noise2)

    figures = {
        "gain_b1": gains["b1"], "gain_c1": gains["c1"], "gain_a2": gains["a2"], "gain_c2": gains["c2"],
        "gain_error_pct": gain_error_pct(gains),
        "charge_fit_error_uv": 1e6 * max(gains["error1"], gains["error2"]),
        "ota1_gain_db": 20 * math.log10(gain1), "ota2_gain_db": 20 * math.log10(gain2),
        "ota1_gain_peak_db": 20 * math.log10(min(gain_at(inverse1, X1_PEAK), gain_at(inverse1, -X1_PEAK))),
        "ota2_gain_peak_db": 20 * math.log10(min(gain_at(inverse2, X2_PEAK), gain_at(inverse2, -X2_PEAK))),
        "swing1_vref": swing1 / VREF, "swing2_vref": swing2 / VREF,
        "untrimmed_uv": 1e6 * trim["untrimmed"],
        "dac_lsb_uv": 1e6 * min(trim["weights"]), "dac_range_uv": 1e6 * sum(trim["weights"]),
        "dac_superposition_uv": 1e6 * trim["superposition"],
        "comparator_offset_mv": 1e3 * trip,
        "decision_gain": settling["decision_gain"], "cal_tau_us": 1e6 * settling["cal_tau"],
        "injection1_uv": 1e6 * parameters["injection1"],
        "cs1_pf": 1e12 * capacitors["cs1"], "cs2_pf": 1e12 * capacitors["cs2"], "ci2_pf": 1e12 * capacitors["ci2"],
        "ota1_noise_1k_nv": 1e9 * float(np.interp(3.0, np.log10(frequency1), density1)),
        "ota1_noise_inband_pv2": 1e12 * band_power(frequency1, density1),
        "ota1_noise_fitted_pv2": 1e12 * band_power(frequency1, fitted_density(frequency1, noise1)),
        "ota2_noise_inband_pv2": 1e12 * band_power(frequency2, density2),
        "ktc_inband_pv2": 1e12 * parameters["ktc1_sigma"] ** 2 * 2 * BAND[1] / RATE,
    }
    figures |= {f"{name}_seconds": value for name, value in seconds.items()}
    return parameters, figures
