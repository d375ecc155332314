#!/usr/bin/env python3
# ============================================================================
# kit_rules.py  latch-up tie distance and wide-metal spacing on a GDS
# ============================================================================
"""Measures the latch-up tie distance (LU.b) and the wide-metal spacing rules of IHP SG13G2 on a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# ----------------------------------------------------------------------------
# layers and rules
# ----------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
TIE_REACH_UM = 20.0
DISK_POINTS = 64


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    width_um: float  # the line is wider than this
    run_um: float  # over a parallel run longer than this
    space_um: float  # the least space allowed


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _index in range(2, 6):
    WIDE_RULES += [WideRule(f"M{_index}.e", f"Metal{_index}", 0.39, 1.0, 0.24),
                   WideRule(f"M{_index}.f", f"Metal{_index}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(WideRule("TM2.c", "TopMetal2", 5.0, 50.0, 5.0))


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------
class LayoutError(Exception):
    pass


def read_top(path, top=None):
    """The flattened shapes of the top cell, as a function from (layer, datatype) to a merged Region in nm."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0][:160]})") from None
    if top is None:
        tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells with shapes; name one with --top")
        cell = tops[0]
    elif layout.has_cell(top):
        cell = layout.cell(top)
    else:
        raise LayoutError(f"{path}: no cell {top}")
    scale = db.ICplxTrans(layout.dbu / 0.001)

    def region(layer):
        found = db.Region()
        index = layout.find_layer(*layer)
        if index is not None:
            found.insert(cell.begin_shapes_rec(index), scale)
        return found.merged()

    return cell.name, region


def nm(microns):
    return round(microns * 1000)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def disk(radius_nm):
    """A polygon inside a circle of the radius, so that reach is never overstated."""
    return db.Polygon([db.Point(round(radius_nm * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius_nm * math.sin(2 * math.pi * k / DISK_POINTS))) for k in range(DISK_POINTS)])


def reached(ties, radius_nm):
    return ties.minkowski_sum(disk(radius_nm)).merged() if radius_nm > 0 else ties


def tie_distance(region):
    """(N+ areas outside a well, substrate ties, farthest N+ point from a tie in um, N+ parts out of reach)."""
    activ, nwell = region(ACTIV), region(NWELL)
    n_plus = (activ - region(PSD) - nwell).merged()
    ties = ((activ & region(PSD)) - nwell - region(GATPOLY)).interacting(region(CONT)).merged()
    if n_plus.is_empty():
        return 0, ties.count(), 0.0, db.Region()
    if ties.is_empty():
        return n_plus.count(), 0, math.inf, n_plus
    outside = n_plus - reached(ties, nm(TIE_REACH_UM))
    low, high = 0, nm(TIE_REACH_UM)
    if not outside.is_empty():
        while not (n_plus - reached(ties, high)).is_empty():
            low, high = high, 2 * high
    while high - low > 10:
        middle = (low + high) // 2
        if (n_plus - reached(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return n_plus.count(), ties.count(), high / 1000, outside


# ----------------------------------------------------------------------------
# wide-metal spacing
# ----------------------------------------------------------------------------
def wide_parts(metal, width_um):
    """The parts of the metal wider than width_um: an opening by half the width drops a line of exactly that width."""
    half = nm(width_um) // 2
    return metal.sized(-half).sized(half).merged()


def wide_spacing(metal, rule, search_um=1.0):
    """(wide parts, least space beside them over the rule's run or None, edge pairs under the rule's space)."""
    wide = wide_parts(metal, rule.width_um)
    if wide.is_empty():
        return 0, None, []
    run = nm(rule.run_um) + 1
    near = metal.separation_check(wide, nm(rule.space_um + search_um), False, db.Region.Projection, None, run, None)
    pairs = list(near.each())
    least = min((pair.distance() for pair in pairs), default=None)
    under = [pair for pair in pairs if pair.distance() < nm(rule.space_um)]
    return wide.count(), None if least is None else least / 1000, under


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------
def place(box):
    return f"({box.center().x / 1000:g}, {box.center().y / 1000:g})"


def check(path, top=None, out=sys.stdout):
    """Print the figures. Returns the number of violations."""
    name, region = read_top(path, top)
    print(f"layout: {path}, top cell {name}", file=out)
    violations = 0

    areas, ties, farthest, outside = tie_distance(region)
    status = "pass" if outside.is_empty() else "FAIL"
    shown = "none" if farthest == math.inf else f"{farthest:.2f} um"
    print(f"LU.b   {status}  N+ areas {areas}, substrate ties {ties}, farthest N+ point from a tie {shown}"
          f" (limit {TIE_REACH_UM:g} um)", file=out)
    if not outside.is_empty():
        violations += outside.count()
        print(f"       {outside.count()} parts out of reach, first at {place(next(outside.each()).bbox())}", file=out)

    for rule in WIDE_RULES:
        count, least, under = wide_spacing(region(METALS[rule.metal]), rule)
        status = "FAIL" if under else "pass"
        spaced = "no metal within reach" if least is None else f"least space {least:.3f} um"
        print(f"{rule.name:<6} {status}  {rule.metal} wider than {rule.width_um:g} um, run over {rule.run_um:g} um:"
              f" {count} wide parts, {spaced} (limit {rule.space_um:g} um)", file=out)
        if under:
            violations += len(under)
            print(f"       {len(under)} spaces under the limit, first at {place(under[0].bbox())}", file=out)

    print(f"violations: {violations}", file=out)
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to check (default: the only top cell with shapes)")
    args = parser.parse_args(argv)
    try:
        violations = check(args.gds, args.top)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
