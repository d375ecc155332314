# ============================================================================
# dc.py  operating points read back for later decks
# ============================================================================
import math
from pathlib import Path

from .measure import MeasureError


def last_voltages(path):
    """Node voltages at the last point of an ngspice ASCII raw file, less the devices' own inner nodes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for line in lines:
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points"):
            header[key] = value.strip()
        if key in ("Binary", "Values"):
            header[key] = line
            break
    if "Values" not in header:
        raise MeasureError(f"{path}: not an ASCII raw file")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None

    start = lines.index("Variables:") + 1
    variables = [line.split() for line in lines[start:start + count]]
    if len(variables) != count or any(len(fields) < 3 for fields in variables):
        raise MeasureError(f"{path}: the variable list is cut short")

    # Each point starts with its index on the line of its first value.
    values = []
    for line in lines[lines.index("Values:") + 1:]:
        fields = line.split()
        if fields:
            values.append(fields[-1])
    if len(values) != count * points or points < 1:
        raise MeasureError(f"{path}: {len(values)} values for {points} points of {count} variables")
    try:
        last = [float(value) for value in values[-count:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in last):
        raise MeasureError(f"{path}: holds a value that is not finite")

    # Inner nodes of the kit's compiled models carry a '#' and cannot take a .nodeset.
    voltages = {}
    for (_, name, kind, *_), value in zip(variables, last):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
            voltages[name[2:-1]] = value
    if not voltages:
        raise MeasureError(f"{path}: holds no node voltage")
    return voltages


def nodeset_lines(voltages):
    """.nodeset lines, one node a line, from {node: volts}."""
    return [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]
