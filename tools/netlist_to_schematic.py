#!/usr/bin/env python3
# ============================================================================
# netlist_to_schematic.py  types out xschem schematics of leaf cells
# ============================================================================
"""Types out an xschem schematic and symbol from a leaf cell's hand-written netlist.

Every device becomes a kit symbol whose pins carry net labels, and the comment
after its ';' becomes a text beside it. The estimated wire loads (2 fF on every
inner net, 5 fF on every port) are added as capacitors, so the schematic that
xschem netlists is the one that is simulated.
"""

import argparse
import os
import re
import sys
from pathlib import Path

PDK_XSCHEM = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

INNER_LOAD = "2f"
PORT_LOAD = "5f"
SUPPLIES = {"VDD", "VSS", "0", "GND"}

# ----------------------------------------------------------------------------
# kit symbols
# ----------------------------------------------------------------------------
PRIMITIVES = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"]),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M"]),
    "rhigh": ("sg13g2_pr/rhigh.sym", ["P", "M"]),
    "rsil": ("sg13g2_pr/rsil.sym", ["P", "M"]),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
DIFFUSION_END, DIFFUSION_SHARED, FINGER_MIN = 0.34e-6, 0.38e-6, 0.15e-6


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", word.lower())
    if not match:
        sys.exit(f"can't read the number {word}")
    return float(match[1]) * SCALE[match[2]]


def junctions(width, fingers):
    """Source and drain areas and perimeters by the kit's own pre-layout rule."""
    finger = max(width / fingers, FINGER_MIN)
    if fingers % 2:
        area = finger * (DIFFUSION_END + (fingers - 1) / 2 * DIFFUSION_SHARED)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + DIFFUSION_END + (fingers - 1) / 2 * DIFFUSION_SHARED)
        return area, area, perimeter, perimeter
    inner = max(0, (fingers - 2) / 2)
    source = finger * (2 * DIFFUSION_END + inner * DIFFUSION_SHARED)
    drain = finger * DIFFUSION_SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * DIFFUSION_END + max(fingers - 2, 0) / 2 * DIFFUSION_SHARED)
    drain_perimeter = (finger + DIFFUSION_SHARED) * fingers
    return source, drain, source_perimeter, drain_perimeter


def microns(number, power):
    return f"{number / 1e-6 ** power:.4g}" + ("p" if power == 2 else "u")


def symbol_pins(path):
    pins = {}
    for match in re.finditer(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?name=(\S+)", path.read_text()):
        x1, y1, x2, y2 = map(float, match.groups()[:4])
        pins[match[5]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def kit_cell_ports():
    ports = {}
    for line in KIT_SPICE.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


# ----------------------------------------------------------------------------
# netlist reader
# ----------------------------------------------------------------------------
def read_cell(path):
    lines, joined = path.read_text().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            body, _, note = line[1:].partition(";")
            head, _, old = joined[-1].partition(";")
            joined[-1] = head.rstrip() + " " + body.strip() + (" ;" + (old + " " + note).strip() if (old + note).strip() else "")
        else:
            joined.append(line)
    name, ports, devices = None, [], []
    for line in joined:
        text, _, note = line.partition(";")
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        elif name:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append({"name": words[0], "nodes": plain[:-1], "model": plain[-1], "params": params, "note": note.strip()})
    if not name:
        sys.exit(f"{path}: no .subckt")
    return name, ports, devices


# ----------------------------------------------------------------------------
# schematic writer
# ----------------------------------------------------------------------------
def port_symbol(port, directions):
    kind = directions.get(port, "io")
    return {"in": "ipin.sym", "out": "opin.sym"}.get(kind, "iopin.sym")


def write_schematic(name, ports, devices, directions, source):
    kit_ports = kit_cell_ports()
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{Typed out by tools/netlist_to_schematic.py from {source}. Do not edit.}} -400 -260 0 0 0.4 0.4 {{}}"]
    labels = 0

    def label(x, y, net):
        nonlocal labels
        labels += 1
        out.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{labels} sig_type=std_logic lab={net}}}")

    for row, port in enumerate(ports):
        out.append(f"C {{{port_symbol(port, directions)}}} -300 {row * 20:g} 0 0 {{name=p{row + 1} lab={port}}}")

    nets = set()
    columns = 6
    for index, device in enumerate(devices):
        x, y = (index % columns) * 360, (index // columns) * 240
        model, params = device["model"], device["params"]
        instance = device["name"]
        if model in PRIMITIVES:
            symbol, pins = PRIMITIVES[model]
            nodes = device["nodes"]
            body = nodes[len(pins):]
            attributes = [f"name={instance[1:] if instance[0] in 'Xx' else instance}", f"model={model}", "spiceprefix=X"]
            if model.startswith("sg13_lv"):
                keys = dict(params)
                junction = " ".join(f"{key}={keys.pop(key)}" for key in ("as", "ad", "ps", "pd") if key in keys)
                keys.setdefault("ng", "1")
                keys.setdefault("m", "1")
                if not junction:
                    # junction areas written out, by the kit's rule for an unextracted device
                    areas = junctions(spice_number(keys["w"]), int(keys["ng"]))
                    junction = " ".join(f"{key}={microns(number, 2 if key in ('as', 'ad') else 1)}"
                                        for key, number in zip(("as", "ad", "ps", "pd"), areas))
                if junction:
                    keys["m"] = f"{keys['m']} {junction}"
                attributes += [f"{key}={value}" if " " not in value else f'{key}="{value}"' for key, value in keys.items()]
            else:
                attributes += [f"{key}={value}" for key, value in params.items()]
                if body:
                    attributes.append(f"body={body[0]}")
            if len(nodes) < len(pins):
                sys.exit(f"{instance}: {model} needs {len(pins)} nodes")
            pin_places = symbol_pins(PDK_XSCHEM / symbol)
        elif model.startswith("sg13g2_"):
            symbol = f"sg13g2_stdcells/{model}.sym"
            pins = kit_ports[model]
            nodes = device["nodes"]
            supply = dict(zip(pins, nodes))
            attributes = [f"name={instance}", f"VDD={supply['VDD']}", f"VSS={supply['VSS']}", "prefix=sg13g2_"]
            pin_places = symbol_pins(PDK_XSCHEM / symbol)
            pins = [pin for pin in pins if pin not in ("VDD", "VSS")]
            nodes = [supply[pin] for pin in pins]
        elif instance[0] in "Cc":
            symbol, pins, nodes = "capa.sym", ["p", "m"], device["nodes"]
            attributes = [f"name={instance}", f"value={model}", "m=1"]
            pin_places = {"p": (0, -30), "m": (0, 30)}
        else:
            sys.exit(f"{instance}: no symbol for {model}")
        out.append(f"C {{{symbol}}} {x:g} {y:g} 0 0 {{{' '.join(attributes)}}}")
        for pin, net in zip(pins, nodes):
            px, py = pin_places[pin]
            label(x + px, y + py, net)
            nets.add(net)
        if device["note"]:
            out.append(f"T {{{device['note']}}} {x - 40:g} {y + 40:g} 0 0 0.2 0.2 {{}}")

    # estimated wire loads
    loads = sorted(net for net in nets | set(ports) if net not in SUPPLIES)
    base = ((len(devices) + columns - 1) // columns) * 240 + 200
    for index, net in enumerate(loads):
        x, y = (index % 12) * 120, base + (index // 12) * 120
        value = PORT_LOAD if net in ports else INNER_LOAD
        out.append(f"C {{capa.sym}} {x:g} {y:g} 0 0 {{name=Cw{index + 1} value={value} m=1}}")
        label(x, y - 30, net)
        label(x, y + 30, "VSS")
    return "\n".join(out) + "\n"


def write_symbol(name, ports, directions, source):
    left = [port for port in ports if directions.get(port, "io") != "out"]
    right = [port for port in ports if directions.get(port, "io") == "out"]
    height = max(len(left), len(right)) * 20 + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}', "V {}", "S {}", "E {}",
           f"L 4 -100 -10 100 -10 {{}}", f"L 4 -100 {height - 10} 100 {height - 10} {{}}",
           f"L 4 -100 -10 -100 {height - 10} {{}}", f"L 4 100 -10 100 {height - 10} {{}}",
           f"T {{@symname}} -60 {height - 5} 0 0 0.3 0.3 {{}}",
           f"T {{@name}} -60 -30 0 0 0.3 0.3 {{}}"]
    for port in ports:
        side = right if port in right else left
        row = side.index(port)
        x = 120 if side is right else -120
        direction = {"in": "in", "out": "out"}.get(directions.get(port, "io"), "inout")
        out.append(f"B 5 {x - 2.5:g} {row * 20 + 7.5:g} {x + 2.5:g} {row * 20 + 12.5:g} {{name={port} dir={direction}}}")
        out.append(f"L 7 {x:g} {row * 20 + 10:g} {x - 20 if x > 0 else x + 20:g} {row * 20 + 10:g} {{}}")
        out.append(f"T {{{port}}} {x - 70 if x > 0 else x + 25:g} {row * 20 + 4:g} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, default=Path("xschem"))
    args = parser.parse_args()
    name, ports, devices = read_cell(args.netlist)
    text = args.netlist.read_text()
    directions = {}
    for kind in ("in", "out"):
        for match in re.finditer(rf"(?m)^\*\s*{kind}puts?:\s*(.*)$", text):
            directions.update((port, kind) for port in match[1].split())
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{name}.sch").write_text(write_schematic(name, ports, devices, directions, args.netlist.as_posix()))
    (args.out / f"{name}.sym").write_text(write_symbol(name, ports, directions, args.netlist.as_posix()))


if __name__ == "__main__":
    main()
