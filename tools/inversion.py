#!/usr/bin/env python3
# ============================================================================
# inversion.py  design against measured inversion factors of leaf cells
# ============================================================================
import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# constants
# ----------------------------------------------------------------------------
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PARAMETERS = ("ids", "gm", "gds", "gmb", "vds", "vdss")
BOLTZMANN_OVER_CHARGE = 8.617333e-5  # V/K
TYPICAL_TEMP_C = 27.0

SWEEP_LENGTHS_UM = (1, 2, 4, 6, 12, 16)
SWEEP_WIDTH_OVER_LENGTH = 4
SWEEP_VDS = 0.6
SWEEP_BOTTOM = -0.4  # low-threshold long nMOS still carry IC 0.01 at VGS = 0
SWEEP_TOP = 1.2
SWEEP_STEP = 0.002
# n is read where ID/(W/L) is 1 nA (IC near 1e-3), well above the leakage floor
WEAK_DENSITY_A = 1e-9
MODERATE_GAIN = 2 / (1 + math.sqrt(5))  # gm n UT/ID at IC = 1

FLAG_RATIO = 3.0
# a steering device that the code turns off carries leakage alone
OFF_RATIO = 1e-6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SWITCH_ROLES = {"switch", "clamp", "short", "shorts", "equaliser", "tie", "off", "triode", "rest"}


class InversionError(Exception):
    pass


# ----------------------------------------------------------------------------
# cells and their comments
# ----------------------------------------------------------------------------
@dataclass
class Device:
    cell: str
    name: str
    kind: str
    width: float
    length: float
    design: float | None  # design IF, None for a switch
    condition: str  # words after the design IF, or the switch's role
    compared: bool


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise InversionError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse_comment(comment, where):
    """Design IF and its condition from a sizing comment, e.g. 'IF 0.4 at full scale, ...'."""
    first = comment.split(",")[0].strip()
    words = first.split()
    if words and words[0] == "IF":
        if len(words) < 2:
            raise InversionError(f"{where}: IF without a value in '{comment}'")
        try:
            value = float(words[1])
        except ValueError:
            raise InversionError(f"{where}: IF value '{words[1]}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise InversionError(f"{where}: IF value {words[1]} is not positive")
        condition = " ".join(words[2:])
        return value, condition, condition == ""
    roles = [word for word in map(str.lower, words) if word in SWITCH_ROLES]
    if roles:
        return None, roles[0], False
    raise InversionError(f"{where}: comment '{comment}' gives no IF and names no switching role")


def logical_lines(path, what):
    """Lines of a SPICE file with their continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise InversionError(f"{path}: no such {what}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_cell(path):
    """Name and MOS devices of the one subcircuit in a cell file."""
    path = Path(path)
    cell, devices = None, []
    for line in logical_lines(path, "cell"):
        body, _, comment = line.partition(";")
        tokens = body.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            cell = tokens[1]
            continue
        models = [index for index, token in enumerate(tokens) if token in MODELS]
        if not models or cell is None:
            continue
        where = f"{path.name}: {tokens[0]}"
        parameters = dict(token.lower().split("=", 1) for token in tokens[models[0] + 1:] if "=" in token)
        if "w" not in parameters or "l" not in parameters:
            raise InversionError(f"{where}: no w or l")
        if "m" in parameters and spice_number(parameters["m"]) != 1:
            raise InversionError(f"{where}: m={parameters['m']} is not read")
        if not comment.strip():
            raise InversionError(f"{where}: no sizing comment")
        design, condition, compared = parse_comment(comment.strip(), where)
        devices.append(Device(cell, tokens[0], MODELS[tokens[models[0]]], spice_number(parameters["w"]),
                              spice_number(parameters["l"]), design, condition, compared))
    if cell is None:
        raise InversionError(f"{path}: no subcircuit")
    return cell, devices


INSTANCE = re.compile(r"^C \{(?:\S+/)?(?P<symbol>\S+)\.sym\} \S+ \S+ \S+ \S+ \{(?P<attributes>.*)\}\s*$")
ATTRIBUTE = re.compile(r'(\w+)=("[^"]*"|\S+)')
SYMBOLS = {"lv_nmos": "nmos", "lv_pmos": "pmos"}


def read_schematic(path):
    """Name and MOS devices of a drawn leaf cell, with the design IF from each device's info attribute."""
    path = Path(path)
    if not path.is_file():
        raise InversionError(f"{path}: no such schematic")
    devices = []
    for line in path.read_text().splitlines():
        match = INSTANCE.match(line)
        if not match or match["symbol"] not in SYMBOLS:
            continue
        attributes = {key: value.strip('"') for key, value in ATTRIBUTE.findall(match["attributes"])}
        name = attributes.get("spiceprefix", "") + attributes.get("name", "")
        where = f"{path.name}: {name or line[:40]}"
        if "w" not in attributes or "l" not in attributes or not name:
            raise InversionError(f"{where}: no name, w or l")
        if spice_number(attributes.get("m", "1")) != 1:
            raise InversionError(f"{where}: m={attributes['m']} is not read")
        if not attributes.get("info", "").strip():
            raise InversionError(f"{where}: no info with its inversion factor")
        design, condition, compared = parse_comment(attributes["info"].strip(), where)
        devices.append(Device(path.stem, name, SYMBOLS[match["symbol"]], spice_number(attributes["w"]),
                              spice_number(attributes["l"]), design, condition, compared))
    if not devices:
        raise InversionError(f"{path}: no MOS device")
    return path.stem, devices


def read_source(folder, cell):
    """A leaf cell's devices from its drawn schematic, or from its netlist where no schematic is given."""
    folder = Path(folder)
    schematic = folder / f"{cell}.sch"
    return read_schematic(schematic) if schematic.is_file() else read_cell(folder / f"{cell}.spice")


def deck_instances(path, cells):
    """Top-level instances of the given cells in a deck, as {instance: cell}."""
    instances, depth = {}, 0
    for line in logical_lines(path, "deck"):
        tokens = line.split(";")[0].split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword.startswith(".ends"):
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            names = [token for token in tokens[1:] if "=" not in token]
            if names and names[-1] in cells:
                instances[keyword] = names[-1]
    return instances


# ----------------------------------------------------------------------------
# technology current
# ----------------------------------------------------------------------------
def thermal_voltage(temp_c=TYPICAL_TEMP_C):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def fit_sweep(gate, current, width_over_length, temp_c=TYPICAL_TEMP_C):
    """Slope factor n and I0 of one device from an ID(VGS) sweep, by the EKV gm/ID relation."""
    gate, current = np.asarray(gate, dtype=float), np.abs(np.asarray(current, dtype=float))
    if len(gate) < 20 or not np.all(np.diff(gate) > 0):
        raise InversionError("a sweep needs 20 or more points of rising gate voltage")
    density = current / width_over_length
    if not np.all(np.isfinite(density)) or density[-1] < 10 * WEAK_DENSITY_A or density[0] >= WEAK_DENSITY_A:
        raise InversionError("the sweep does not reach from weak into strong inversion")
    if np.any(density <= 0):
        raise InversionError("the sweep holds a zero current")
    efficiency = np.gradient(np.log(current), gate) * thermal_voltage(temp_c)  # gm UT/ID

    start = int(np.argmax(density >= WEAK_DENSITY_A))
    slope = 1 / np.interp(math.log(WEAK_DENSITY_A), np.log(density[start - 1:start + 1]),
                          efficiency[start - 1:start + 1])
    normalised = efficiency * slope
    after = np.nonzero(normalised[start:] <= MODERATE_GAIN)[0]
    if len(after) == 0:
        raise InversionError("the sweep never reaches IC = 1")
    index = start + int(after[0])
    fraction = (normalised[index - 1] - MODERATE_GAIN) / (normalised[index - 1] - normalised[index])
    log_density = math.log(density[index - 1]) + fraction * math.log(density[index] / density[index - 1])
    return slope, math.exp(log_density)


def read_sweep(path):
    """{(kind, length_um): (gate, current)} from a wrdata record of gate voltage and one current per device."""
    path = Path(path)
    if not path.is_file():
        raise InversionError(f"{path}: no sweep record")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise InversionError(f"{path}: unreadable ({error})") from None
    names = [(kind, length) for kind in ("nmos", "pmos") for length in SWEEP_LENGTHS_UM]
    if table.shape[1] != 2 * len(names):
        raise InversionError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)}")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def technology_current(path, temp_c=TYPICAL_TEMP_C):
    """I0 of each kind as the median over the swept lengths, with every length's fit."""
    fits = {}
    for (kind, length), (gate, current) in read_sweep(path).items():
        try:
            fits[kind, length] = fit_sweep(gate, current, SWEEP_WIDTH_OVER_LENGTH, temp_c)
        except InversionError as error:
            raise InversionError(f"{path}: {kind} L = {length} um: {error}") from None
    current = {kind: float(np.median([fits[kind, length][1] for length in SWEEP_LENGTHS_UM]))
               for kind in ("nmos", "pmos")}
    return current, fits


# ----------------------------------------------------------------------------
# operating point
# ----------------------------------------------------------------------------
PRINTED = re.compile(r"^@[a-z]\.(?P<path>\S+)\.n(?P<model>sg13_lv_[np]mos)\[(?P<parameter>\w+)\]\s*=\s*(?P<value>\S+)\s*$")


def read_operating_point(path):
    """{device path: {parameter: value}} from ngspice print lines of device parameters, and the temperature."""
    path = Path(path)
    if not path.is_file():
        raise InversionError(f"{path}: no operating-point log")
    points, text = {}, path.read_text(errors="replace")
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", text))
    if len(temperatures) != 1:
        raise InversionError(f"{path}: no single analysis temperature")
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise InversionError(f"{path}: unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise InversionError(f"{path}: '{line.strip()}' is not finite")
        points.setdefault(match["path"].lower(), {})[match["parameter"]] = value
    if not points:
        raise InversionError(f"{path}: no device parameters printed")
    return points, float(temperatures.pop())


@dataclass
class Row:
    instance: str
    device: Device
    current: float
    measured: float
    forward: float
    saturated: bool

    @property
    def ratio(self):
        return self.measured / self.device.design if self.device.design else math.nan

    @property
    def off(self):
        return self.device.compared and self.ratio < OFF_RATIO

    @property
    def flagged(self):
        return self.device.compared and not self.off and not (1 / FLAG_RATIO <= self.ratio <= FLAG_RATIO)

    @property
    def forward_agrees(self):
        return 1 / FLAG_RATIO <= self.forward / self.device.design <= FLAG_RATIO if self.device.design else False


def measure(devices_by_cell, instances, points, current, temp_c=TYPICAL_TEMP_C):
    """A row for every MOS of every tabled instance; every printed device must belong to one."""
    rows, used = [], set()
    for instance, cell in instances.items():
        for device in devices_by_cell[cell]:
            key = f"{instance}.{device.name.lower()}"
            point = points.get(key)
            if point is None:
                raise InversionError(f"no operating point printed for {key} ({cell})")
            missing = [name for name in PARAMETERS if name not in point]
            if missing:
                raise InversionError(f"{key}: no {', '.join(missing)} printed")
            used.add(key)
            specific = current[device.kind] * device.width / device.length
            source_conductance = abs(point["gm"]) + abs(point["gds"]) + abs(point["gmb"])
            forward = (thermal_voltage(temp_c) * source_conductance / specific + 0.5) ** 2 - 0.25
            rows.append(Row(instance, device, abs(point["ids"]), abs(point["ids"]) / specific, forward,
                            abs(point["vds"]) >= abs(point["vdss"])))
    for key in points:
        instance = key.rsplit(".", 1)[0]
        if key not in used:
            if instance in instances:
                raise InversionError(f"{key}: no such device in {instances[instance]}")
            raise InversionError(f"{key}: not in a tabled instance ({', '.join(instances)})")
    return rows


# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
def compact(value):
    if value is None or math.isnan(value):
        return "-"
    if value == 0:
        return "0"
    return f"{value:.2g}" if abs(value) < 100 else f"{value:.0f}"


def table_lines(rows):
    """One aligned table for each instance."""
    header = ("device", "type", "W/L", "ID uA", "design IF", "measured IF", "ratio", "forward IF", "note")
    tables = {}
    for row in rows:
        device = row.device
        if device.design is None:
            design = device.condition
        else:
            design = compact(device.design) + (f" {device.condition}" if device.condition else "")
        notes = []
        if row.flagged:
            notes.append(f"beyond {FLAG_RATIO:g}x")
        if row.off:
            notes.append("off at this point")
        if not device.compared:
            notes.append("not at this point")
        if not row.saturated:
            notes.append("triode")
        if row.flagged and not row.saturated and row.forward_agrees:
            notes.append(f"forward IF within {FLAG_RATIO:g}x")
        tables.setdefault((device.cell, row.instance), []).append(
            (device.name, device.kind, compact(device.width / device.length), f"{1e6 * row.current:.4g}", design,
             compact(row.measured), compact(row.ratio) if device.compared else "-", compact(row.forward),
             ", ".join(notes)))

    lines = []
    for (cell, instance), body in tables.items():
        widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
        lines += ["", f"{cell} ({instance})"]
        lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header, *body]]
    return lines[1:]


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "instance", "device", "type", "w_um", "l_um", "id_ua", "design_if", "condition",
                         "measured_if", "forward_if", "saturated", "compared", "flagged"])
        for row in rows:
            device = row.device
            writer.writerow([device.cell, row.instance, device.name, device.kind, f"{1e6 * device.width:g}",
                             f"{1e6 * device.length:g}", f"{1e6 * row.current:.6g}",
                             "" if device.design is None else f"{device.design:g}", device.condition,
                             f"{row.measured:.4g}", f"{row.forward:.4g}", int(row.saturated),
                             int(device.compared), int(row.flagged)])


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def sweep_deck(record):
    lines = ["I0 sweep of sg13_lv nmos and pmos", "",
             "vgn  gn  0  0", f"vdn  dn  0  {SWEEP_VDS}", f"vsp  sp  0  {SWEEP_TOP}",
             f"vdp  dp  0  {SWEEP_TOP - SWEEP_VDS:g}", "egp  sp  gp  gn  0  1", ""]
    for kind, gate, drain, bulk in (("nmos", "gn", "dn", "0"), ("pmos", "gp", "dp", "sp")):
        for length in SWEEP_LENGTHS_UM:
            name = f"{kind[0]}{length}"
            lines.append(f"v{name}  {drain}  d{name}  0")
            lines.append(f"x{name}  d{name}  {gate}  {bulk}  {bulk}  sg13_lv_{kind}  "
                         f"w={SWEEP_WIDTH_OVER_LENGTH * length}u  l={length}u  ng=1")
    currents = " ".join(f"i(v{kind[0]}{length})" for kind in ("nmos", "pmos") for length in SWEEP_LENGTHS_UM)
    lines += ["", ".control", f"dc vgn {SWEEP_BOTTOM} {SWEEP_TOP} {SWEEP_STEP}", f"wrdata {record} {currents}",
              "let sweep_points = length(v(gn))", 'echo "sweep_points = $&sweep_points"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point_deck(bench, cells, cell_dir="xschem"):
    """The bench's circuit with a control block that prints every tabled device's parameters."""
    bench = Path(bench)
    if not bench.is_file():
        raise InversionError(f"{bench}: no such bench")
    text = bench.read_text().splitlines()
    devices_by_cell = {cell: read_source(cell_dir, cell)[1] for cell in cells}
    circuit = []
    for line in text:
        if line.strip().lower().startswith(".control"):
            break
        include = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.I)
        if include and not Path(include.group(1)).is_absolute():
            line = f".include {(bench.parent / include.group(1)).resolve()}"
        circuit.append(line)
    else:
        raise InversionError(f"{bench}: no control block")
    instances = deck_instances(bench, cells)
    if set(instances.values()) != set(cells):
        raise InversionError(f"{bench}: holds no instance of {', '.join(sorted(set(cells) - set(instances.values())))}")

    # Without the transient fallback a failed operating point stops ngspice with an error.
    control = [".control", "set strict_errorhandling", "optran 1 1 1 0 10u 0", "option itl1=500", "op"]
    count = 0
    for instance, cell in instances.items():
        for device in devices_by_cell[cell]:
            prefix = f"@n.{instance}.{device.name.lower()}.n{'sg13_lv_' + device.kind}"
            control.append("print " + " ".join(f"{prefix}[{name}]" for name in PARAMETERS))
            count += 1
    control.append(f'echo "printed_devices = {count}"')
    return "\n".join(circuit + control + [".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------------
# commands
# ----------------------------------------------------------------------------
def command_decks(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "inversion_sweep.sp").write_text(sweep_deck("inversion_sweep.txt"))
    (out / "inversion_op.sp").write_text(operating_point_deck(arguments.bench, arguments.cells))

    config = Path(arguments.config).read_text()
    config, count = re.subn(r'^name = "([^"]+)"$', r'name = "\1_inversion"', config, count=1, flags=re.M)
    if not count or 'include = "signoff/brelta.limits.toml"' not in config:
        raise InversionError(f"{arguments.config}: no name line or no include of the locked limits")
    for bench in ("inversion_sweep", "inversion_op"):
        config += f'\n[[bench]]\nname = "{bench}"\ndeck = "{out / bench}.sp"\n'
    (out / "inversion.toml").write_text(config)


def command_current(arguments):
    current, fits = technology_current(arguments.sweep, arguments.temp)
    print_fits(fits)
    for kind, value in current.items():
        print(f"i0_{kind}_na = {1e9 * value:.1f}")


def print_fits(fits):
    print(f"{'type':<6}{'L um':>6}{'n':>8}{'I0 nA':>9}")
    for (kind, length), (slope, value) in sorted(fits.items()):
        print(f"{kind:<6}{length:>6}{slope:>8.3f}{1e9 * value:>9.1f}")


def command_table(arguments):
    points, temp_c = read_operating_point(arguments.log)
    current, fits = technology_current(arguments.sweep, temp_c)
    devices_by_cell = dict(read_source(arguments.cell_dir, cell) for cell in arguments.cells)
    instances = deck_instances(arguments.deck, arguments.cells)
    missing = set(arguments.cells) - set(instances.values())
    if missing:
        raise InversionError(f"{arguments.deck}: no instance of {', '.join(sorted(missing))}")
    rows = measure(devices_by_cell, instances, points, current, temp_c)

    print_fits(fits)
    print(f"I0 at {temp_c:g} C, median over L: nmos {1e9 * current['nmos']:.0f} nA, pmos {1e9 * current['pmos']:.0f} nA")
    print("")
    print("\n".join(table_lines(rows)))
    compared = [row for row in rows if row.device.compared]
    flagged = [row for row in compared if row.flagged]
    explained = [row for row in flagged if not row.saturated and row.forward_agrees]
    print(f"\n{len(compared)} devices compared, {sum(row.off for row in compared)} of them off at this point")
    print(f"{len(flagged)} beyond {FLAG_RATIO:g}x, {len(explained)} of them in triode with the forward IF within "
          f"{FLAG_RATIO:g}x")
    if arguments.csv:
        write_csv(rows, arguments.csv)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Design inversion factors against an ngspice operating point.")
    commands = parser.add_subparsers(dest="command", required=True)

    decks = commands.add_parser("decks", help="write the sweep and operating-point decks and their configuration")
    decks.add_argument("--bench", default="benches/bias.sp")
    decks.add_argument("--config", default="signoff/brelta.toml")
    decks.add_argument("--out", required=True)
    decks.add_argument("cells", nargs="+")

    for name in ("current", "table"):
        command = commands.add_parser(name)
        command.add_argument("--sweep", required=True, help="wrdata record of the I0 sweep")
    commands.choices["current"].add_argument("--temp", type=float, default=TYPICAL_TEMP_C)
    table = commands.choices["table"]
    table.add_argument("--log", required=True, help="ngspice log with the printed device parameters")
    table.add_argument("--deck", required=True, help="deck that made the log")
    table.add_argument("--cell-dir", default="xschem")
    table.add_argument("--csv")
    table.add_argument("cells", nargs="+")

    arguments = parser.parse_args(argv)
    try:
        {"decks": command_decks, "current": command_current, "table": command_table}[arguments.command](arguments)
    except InversionError as error:
        print(f"inversion: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
