#!/usr/bin/env python3
# ============================================================================
# gates_to_spice.py  types out a gate netlist as a SPICE subcircuit
# ============================================================================
"""Writes Yosys's JSON netlist of sg13g2 cells as a SPICE subcircuit of kit-cell instances."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_ports():
    ports = {}
    for line in KIT_SPICE.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = name if len(port["bits"]) == 1 else f"{name}_{index}"
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if bit not in names and isinstance(bit, int):
                clean = re.sub(r"\W", "_", name.lstrip("\\$"))
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    module = json.loads(args.json.read_text())["modules"][args.top]
    library = kit_ports()
    names = net_names(module)
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        ports += [name] if len(bits) == 1 else [f"{name}_{index}" for index in reversed(range(len(bits)))]
    lines = [f"* {args.out.name}: typed out by tools/gates_to_spice.py from {args.json.name}; do not edit",
             f".subckt {args.top} {' '.join(ports)} VDD VSS"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in library:
            sys.exit(f"{name}: {kind} is no sg13g2 cell")
        nodes = []
        for pin in library[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if not bits or not isinstance(bits[0], int):
                sys.exit(f"{name}: pin {pin} of {kind} is not connected to a net")
            nodes.append(names[bits[0]])
        lines.append(f"Xg{number} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    args.out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
