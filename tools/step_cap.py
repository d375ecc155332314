#!/usr/bin/env python3
# ============================================================================
# step_cap.py  types out the kit-cell transient settings and step caps
# ============================================================================
import argparse
from pathlib import Path

# Measured on the phase generator against reltol 1e-3, chgtol 1e-16, trtol 0.15 (its own bench prints the
# error); the default chgtol with trtol 7 got the early-phase lead 37 % short.
OPTIONS = ".option klu method=gear chgtol=1e-15 trtol=4 reltol=2e-3 gmin=1e-11"
PERIOD = 1 / 256e3
EDGE = 5e-9
EDGE_STEP = 1e-9
# The grid sits half a step off the clock's own corners. Where two breakpoints coincide, ngspice can accept a
# point a few zs short of the edge, lose every breakpoint after it and take a 10 ns step into the edge.
OFFSET = 0.5e-9
# corners after each ramp, in ns from its end; ngspice restarts at a tenth of the next interval after every
# breakpoint, so each corner costs about four points and the intervals grow
AFTER_RAMP = [0.5, 1.5, 2.5, 4.5, 6.5, 9.5, 13.5, 18.5, 24.5, 31.5]


def corners():
    """PWL corner times over one clock period, from half a grid step before the rising edge."""
    times = []
    for start in (0.0, PERIOD / 2):
        times += [start + index * EDGE_STEP for index in range(round(EDGE / EDGE_STEP) + 1)]
        times += [start + OFFSET + EDGE + offset * 1e-9 for offset in AFTER_RAMP]
    times.append(PERIOD)
    return times


SUPPLY_END = 12e-6
SUPPLY_STEP = 10e-9


def pwl_lines(name, times):
    points = [f"{time * 1e9:.4f}n {index % 2}m" for index, time in enumerate(times)]
    lines = [f"v{name} {name} 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    return lines


def ramp_cap(out):
    """Breakpoints every 10 ns through the supply ramp, where latches in the kit cells resolve on their own."""
    times = [0.0] + [(index + 0.5) * SUPPLY_STEP for index in range(round(SUPPLY_END / SUPPLY_STEP))]
    lines = ["* " + "=" * 76,
             f"* {out.name}  step cap through the supply ramp, typed out by tools/step_cap.py",
             "* " + "=" * 76,
             "* A latch that settles while VDD rises flipped inside one 100 ns step at ss, -40 C and stopped Newton,",
             "* so the step is held to 10 ns until the supplies have settled at 11 us. Its corners sit between those",
             "* of the supply and clock sources."]
    lines += pwl_lines("ramp_cap", times) + ["+ )", "rramp_cap ramp_cap 0 1meg", ""]
    out.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="benches/step_cap.inc")
    parser.add_argument("--ramp-out", default="benches/ramp_cap.inc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    ramp_cap(Path(arguments.ramp_out))
    lines = ["* " + "=" * 76,
             f"* {out.name}  kit-cell transient settings, typed out by tools/step_cap.py",
             "* " + "=" * 76,
             OPTIONS,
             "",
             "* Each corner of this source is a breakpoint, so ngspice never steps across a clock edge, where Newton",
             "* diverges in the kit cells. It drives only its own resistor. clock_start is the start of the first",
             "* rising CLK edge, and the grid starts half a nanosecond before it."]
    lines += pwl_lines("step_cap", corners()) + ["+ ) td={clock_start - 0.5n} r=0", "rstep_cap step_cap 0 1meg", ""]
    out.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
