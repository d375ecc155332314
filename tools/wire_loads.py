#!/usr/bin/env python3
# ============================================================================
# wire_loads.py  adds estimated wire loads to a leaf-cell netlist
# ============================================================================
"""Adds the estimated wire loads of the unextracted leaf cells to xschem's netlist of one cell.

Every net but the supplies gets a capacitor to VSS, 5 fF on a port and 2 fF inside the cell,
named Cw1, Cw2, ... in the nets' sorted order.
"""

import argparse
import re
import sys
from pathlib import Path

PORT_LOAD = "5f"
INNER_LOAD = "2f"
SUPPLIES = {"VDD", "VSS", "0", "GND"}
SUBCKT = re.compile(r"^\*{0,2}\.subckt\s+(\S+)\s+(.*)$", re.I)
ENDS = re.compile(r"^\*{0,2}\.ends\b", re.I)


class NetlistError(ValueError):
    """A netlist that this script can't read."""


def logical_lines(text):
    """Lines with their continuations joined; xschem continues its commented .subckt line with '*+'."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.startswith("*+") and lines and SUBCKT.match(lines[-1]):
            lines[-1] += " " + line[2:].strip()
        else:
            lines.append(line)
    return lines


def device_nets(line):
    """The nets of one device line: the words before the model, which is the last word without '='."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"can't read the device line '{line}'")
    return words[1:-1]


def add_loads(text):
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if SUBCKT.match(line)]
    ends = [index for index, line in enumerate(lines) if ENDS.match(line)]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError("expected exactly one subcircuit")
    ports = SUBCKT.match(lines[heads[0]])[2].split()
    nets = set(ports)
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][0] in "CcRrXxMm":
            nets.update(device_nets(line))
        elif not words[0].startswith("."):
            raise NetlistError(f"no rule for the line '{line}'")
    loads = [f"Cw{index} {net} VSS {PORT_LOAD if net in ports else INNER_LOAD} m=1"
             for index, net in enumerate(sorted(nets - SUPPLIES), start=1)]
    raw = text.splitlines()
    end = next(index for index, line in enumerate(raw) if ENDS.match(line))
    return "\n".join(raw[:end] + loads + raw[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text = add_loads(arguments.netlist.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"{arguments.netlist}: {error}")
    arguments.out.write_text(text)


if __name__ == "__main__":
    main()
