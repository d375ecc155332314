#!/usr/bin/env python3
# ============================================================================
# sc_int1_caps.py  types out the Ci1 banks of sc_int1
# ============================================================================
"""Writes both Ci1 banks of xschem/sc_int1.sch between its two marker texts.

Each bank holds 16 units in two rows of eight. The summing-node bus of both rows is joined on the left and the
output bus on the right, so that the two never cross. The rest of the drawing is left as it is.
"""

from pathlib import Path

import splice

BEGIN = "T {caps begin} "
END = "T {caps end} "

# ----------------------------------------------------------------------------
# geometry
# ----------------------------------------------------------------------------
FIRST_X = 2500
PITCH = 200
ROW = 160
COLUMNS = 8
# each bank's top bus, one for the positive half and one for the negative half
BANKS = (("Cip", 320), ("Cin", 1320))

UNIT = "model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X"


def build():
    lines = []
    for prefix, top in BANKS:
        right = FIRST_X + (COLUMNS - 1) * PITCH
        left, outer = FIRST_X - 80, right + 120
        for row in range(2):
            summing, output = top + row * ROW, top + row * ROW + 120
            y = summing + 60
            for column in range(COLUMNS):
                x = FIRST_X + column * PITCH
                lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={prefix}{row * COLUMNS + column + 1} {UNIT}}}")
                lines.append(f"N {x} {y - 30} {x} {summing} {{}}")
                lines.append(f"N {x} {y + 30} {x} {output} {{}}")
            # buses split at every unit, so that each plate meets a wire's end
            stops = [left] + [FIRST_X + column * PITCH for column in range(COLUMNS)]
            lines += [f"N {start} {summing} {end} {summing} {{}}" for start, end in zip(stops, stops[1:])]
            stops = [FIRST_X + column * PITCH for column in range(COLUMNS)] + [outer]
            lines += [f"N {start} {output} {end} {output} {{}}" for start, end in zip(stops, stops[1:])]
        lines.append(f"N {left} {top} {left} {top + ROW} {{}}")
        lines.append(f"N {outer} {top + 120} {outer} {top + ROW + 120} {{}}")
    return lines


if __name__ == "__main__":
    splice.main(build, Path(__file__).with_name("sc_int1.sch"), BEGIN, END, "a Ci1 unit")
