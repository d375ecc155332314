#!/usr/bin/env python3
# ============================================================================
# cal_dac_ladder.py  types out the trim DAC's ladder
# ============================================================================
"""Writes the ladder of xschem/cal_dac.sch between its two marker texts.

The spine runs down from the termination at the top to n9 at the bottom, and the ten rungs rise from their
nodes to the right of it, each with its steering pair on top. The rest of the drawing is left as it is.
"""

from pathlib import Path

import splice

BEGIN = "T {ladder begin} "
END = "T {ladder end} "

# ----------------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------------
SPINE_X = 1000
SPINE_Y = 600
PITCH = 120
RUNG_X = SPINE_X + 400
RUNG_PITCH = 400
PAIR_GAP = 200

# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------
UNIT = "model=sg13_lv_nmos spiceprefix=X w=1.3u l=50u ng=1 m=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u"
STEER = "model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"

# design IF of each rung's units A to E, its steering pair, and its two series units
RUNGS = {
    9: (("48", "38", "29", "19", "9.6"), "0.062", ("48", "37")),
    8: (("26", "21", "15", "10", "5.2"), "0.033", ("26", "20")),
    7: (("14", "11", "8.3", "5.5", "2.8"), "0.018", ("14", "11")),
    6: (("7.4", "5.9", "4.5", "3", "1.5"), "0.0096", ("7.4", "5.7")),
    5: (("4", "3.2", "2.4", "1.6", "0.8"), "0.0052", ("4", "3.1")),
    4: (("2.1", "1.7", "1.3", "0.85", "0.43"), "0.0028", ("2.1", "1.6")),
    3: (("1.1", "0.92", "0.69", "0.46", "0.23"), "0.0015", ("1.1", "0.88")),
    2: (("0.62", "0.49", "0.37", "0.25", "0.12"), "0.0008", ("0.62", "0.47")),
    1: (("0.33", "0.27", "0.2", "0.13", "0.066"), "0.00043", ("0.33", "0.26")),
    0: (("0.18", "0.14", "0.11", "0.072", "0.036"), "0.00023", None),
}
TERMINATION = ("0.18", "0.14", "0.1", "0.06")
TOP = "0.02"


class Ladder:
    def __init__(self):
        self.lines = []
        self.devices = {}
        self.labels = 0

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, right=False, symbol="lab_pin"):
        self.labels += 1
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 {int(right)} {{name=la{self.labels} sig_type=std_logic lab={net}}}")

    def name(self, x, y, net, right=False):
        self.label(x, y, net, right, "lab_wire")

    def device(self, name, x, y, params, design, reason):
        self.devices[name] = f'C {{lv_nmos.sym}} {x} {y} 0 0 {{name={name} {params} info="IF {design}, {reason}"}}'

    def body(self, x, y):
        self.wire(x + 20, y, x + 30, y, "VSS")
        self.wire(x + 30, y, x + 30, y - 50, "VSS")
        self.label(x + 30, y - 50, "VSS", right=True)

    def unit(self, name, x, y, design, reason="unit"):
        self.device(name, x, y, UNIT, design, reason)
        self.body(x, y)

    def pair(self, x, y, positive, negative, source):
        """Two devices on one source node, drains to sump and sumn, that node left at (x + 20, y + 70)."""
        for offset, (name, params, design, reason, gate), drain in ((0, positive, "sump"), (PAIR_GAP, negative, "sumn")):
            self.device(name, x + offset, y, params, design, reason)
            self.body(x + offset, y)
            self.wire(x + offset + 20, y - 30, x + offset + 20, y - 70, drain)
            self.label(x + offset + 20, y - 70, drain)
        self.wire(x + 20, y + 30, x + 20, y + 70, source)
        self.wire(x + PAIR_GAP + 20, y + 30, x + PAIR_GAP + 20, y + 70, source)
        self.wire(x + 20, y + 70, x + PAIR_GAP + 20, y + 70, source)
        if positive[4]:
            self.wire(x - 20, y, x - 40, y, positive[4])
            self.label(x - 40, y, positive[4])
        self.label(x + PAIR_GAP - 20, y, negative[4])

    def gates(self, x, top, bottom, pair=None):
        """Gate stubs of a column of units to one VDD line, and of the pair above it where that has none."""
        if pair is not None:
            self.wire(x - 40, pair, x - 40, top, "VDD")
            self.wire(x - 20, pair, x - 40, pair, "VDD")
        self.wire(x - 40, top, x - 40, bottom, "VDD")
        for y in range(top, bottom + 1, PITCH):
            self.wire(x - 20, y, x - 40, y, "VDD")
        self.label(x - 40, top if pair is None else pair, "VDD")


def level(index):
    return SPINE_Y + index * PITCH


def node(bit):
    """Height of the wire from the spine to rung bit, between two spine units."""
    return level(2 * bit + 4) + 50


def build():
    ladder = Ladder()

    # termination
    ladder.pair(SPINE_X, level(0) - 20, ("TP", UNIT, TOP, "half top", None), ("TN", UNIT, TOP, "half top", "VDD"),
                "t4")
    for index, design in enumerate(reversed(TERMINATION)):
        ladder.unit(f"T{4 - index}", SPINE_X, level(index + 1), design)

    # spine
    for bit in range(1, 10):
        series = RUNGS[bit][2]
        ladder.unit(f"S{bit}B", SPINE_X, level(2 * bit + 3), series[1])
        ladder.unit(f"S{bit}A", SPINE_X, level(2 * bit + 4), series[0])
    nets = ["t4", "t3", "t2", "t1", "n0"]
    for bit in range(1, 10):
        nets += [f"s{bit}", f"n{bit}"]
    for index, net in enumerate(nets[:-1]):
        top, bottom = level(index) + 30, level(index + 1) - 30
        if index == 0:
            ladder.wire(SPINE_X + 20, top + 20, SPINE_X + 20, bottom, net)
        elif net.startswith("n"):
            middle = level(index) + 50
            ladder.wire(SPINE_X + 20, top, SPINE_X + 20, middle, net)
            ladder.wire(SPINE_X + 20, middle, SPINE_X + 20, bottom, net)
        else:
            ladder.wire(SPINE_X + 20, top, SPINE_X + 20, bottom, net)
        if not net.startswith("n"):
            ladder.name(SPINE_X + 20, bottom - 10, net)
    ladder.wire(SPINE_X + 20, level(22) + 30, SPINE_X + 20, node(9), "n9")
    ladder.gates(SPINE_X, level(1), level(22), pair=level(0) - 20)

    # rungs
    for bit, (units, steer, _) in RUNGS.items():
        x, bottom = RUNG_X + bit * RUNG_PITCH, node(bit) - 30
        ladder.wire(SPINE_X + 20, node(bit), x + 20, node(bit), f"n{bit}")
        ladder.name(SPINE_X + 130, node(bit), f"n{bit}", right=True)
        for index, design in enumerate(units):
            y = bottom - index * PITCH
            ladder.unit(f"B{bit}{'ABCDE'[index]}", x, y, design)
            if index:
                ladder.wire(x + 20, y + 30, x + 20, y + PITCH - 30, f"b{bit}_{index}")
                ladder.name(x + 20, y + PITCH - 40, f"b{bit}_{index}")
        top = bottom - 4 * PITCH
        ladder.gates(x, top, bottom)
        pair_y = top - PITCH - 20
        ladder.pair(x, pair_y, (f"P{bit}", STEER, steer, "steering", f"D{bit}"),
                    (f"N{bit}", STEER, steer, "steering", f"db{bit}"), f"b{bit}_5")
        ladder.wire(x + 20, pair_y + 70, x + 20, top - 30, f"b{bit}_5")
        ladder.name(x + 20, top - 40, f"b{bit}_5")

    # devices in the order of the cell's netlist, which sets each one's mismatch draw
    order = []
    for bit in range(9, -1, -1):
        order += [f"B{bit}{unit}" for unit in "ABCDE"] + [f"P{bit}", f"N{bit}"]
        order += [f"S{bit}A", f"S{bit}B"] if bit else []
    order += ["T1", "T2", "T3", "T4", "TP", "TN"]
    return [ladder.devices[name] for name in order] + ladder.lines


if __name__ == "__main__":
    splice.main(build, Path(__file__).with_name("cal_dac.sch"), BEGIN, END, "a ladder device")
