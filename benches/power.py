#!/usr/bin/env python3
# ============================================================================
# power.py  supply power of each analog block at +0.5 FS
# ============================================================================
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np

from brelta import bench, measure

INPUT = 0.5 * 0.6  # +0.5 FS, differential volts
CONVERSION_CLOCKS = 20
BLOCKS = ["bias_mirror", "ota_fc", "ota_fc_quarter", "comparator", "cal_dac", "phase_gen", "sc_int1", "sc_int2",
          "cmp_mux"]
LEVELS = {"integrator1": "spice/integrator1.spice", "integrator2": "spice/integrator2.spice",
          "brelta_core": "spice/brelta_core.spice"}
TOP = "brelta_core"
SUFFIX = "_power"
BIAS_REFERENCE = 1e-6  # the bench mirror's own diode current, which the chip does not draw
VECTOR = re.compile(r"([vi])\((?:v\.xcore\.vam_|vam_)?([\w.]+)\)")


# ----------------------------------------------------------------------------
# core with a supply net for each block
# ----------------------------------------------------------------------------
def logical_lines(text):
    """SPICE lines with their continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def read_level(path):
    """(ports, body lines) of the one subcircuit in a level's file."""
    lines = logical_lines(Path(path).read_text())
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise measure.MeasureError(f"{path}: expected one subcircuit")
    return lines[heads[0]].split()[2:], lines[heads[0] + 1:ends[0]]


def split_supplies(levels, blocks=BLOCKS, top=TOP):
    """Copies of the levels in which every leaf block has its own supply, and the top feeds each one through a
    0 V ammeter vam_<block> from VDD. Fails if a block is missing or twice, or if VDD reaches anything else."""
    parsed = {name: read_level(path) for name, path in levels.items()}

    leaves = {}

    def leaves_of(level):
        if level not in leaves:
            found = []
            for line in parsed[level][1]:
                if line[0].lower() == "x":
                    cell = line.split()[-1]
                    found += leaves_of(cell) if cell in parsed else [cell] if cell in blocks else []
            leaves[level] = found
        return leaves[level]

    under = leaves_of(top)
    if sorted(under) != sorted(blocks):
        raise measure.MeasureError(f"the core holds the blocks {sorted(under)}, "
                                   f"expected each of {sorted(blocks)} once")

    text = []
    for level, (ports, body) in parsed.items():
        if "VDD" not in ports:
            raise measure.MeasureError(f"{level} has no VDD port")

        def supply(cell, level=level):
            return f"VDD_{cell.upper()}" if level != top else f"vdd_{cell}"

        if level == top:
            head = ports
            lines = [f"vam_{cell} VDD vdd_{cell} 0" for cell in leaves_of(level)]
        else:
            index = ports.index("VDD")
            head = ports[:index] + [supply(cell) for cell in leaves_of(level)] + ports[index + 1:]
            lines = []
        for line in body:
            tokens = line.split()
            count = sum(token.upper() == "VDD" for token in tokens)
            if count == 0:
                lines.append(line)
                continue
            cell = tokens[-1]
            if tokens[0][0].lower() != "x" or count != 1 or (cell not in blocks and cell not in parsed):
                raise measure.MeasureError(f"{level}: VDD reaches '{line}', which has no ammeter")
            nets = [supply(leaf) for leaf in (leaves_of(cell) if cell in parsed else [cell])]
            tokens = [" ".join(nets) if token.upper() == "VDD" else token for token in tokens[:-1]]
            tokens.append(cell + SUFFIX if cell in parsed else cell)
            lines.append(" ".join(tokens))
        text += [f".subckt {level}{SUFFIX} {' '.join(head)}"] + lines + [".ends", ""]
    return "\n".join(["* brelta_core_power.spice  written by benches/power.py", ""] + text)


# ----------------------------------------------------------------------------
# mean power
# ----------------------------------------------------------------------------
def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times current over [start, stop], on the record's own points."""
    return measure.window_mean(time, np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float), start, stop)


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def recorded_vectors(deck):
    """Column names of the deck's wrdata line: v(x) reads as x, i(x) as i_x, an ammeter by its block."""
    line = next((line for line in logical_lines(deck) if line.startswith("wrdata")), None)
    if line is None:
        raise measure.MeasureError("the deck writes no record")
    return [name if kind == "v" else f"i_{name}" for kind, name in VECTOR.findall(line.split(None, 2)[2])]


def run():
    corner = bench.environment()
    vdd = corner["vdd"]
    folder = corner["folder"]
    link = folder / "cal_ctrl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    os.symlink(bench.ROOT / "build/cosim/cal_ctrl.vvp", link)

    core = folder / "brelta_core_power.spice"
    core.write_text(split_supplies({name: bench.ROOT / path for name, path in LEVELS.items()}))
    stop = bench.RELEASE + (bench.TRIM_CLOCKS + CONVERSION_CLOCKS + 4) * bench.PERIOD
    values = {"rst_release": bench.RELEASE, "stop_time": stop, "input": INPUT, "clock_start": bench.CLOCK_START}
    body = bench.stimulus(["supplies.sp", "step_cap.inc", "ramp_cap.inc", "power.sp"], values)
    body = body.replace(bench.TRANSIENT_OPTIONS, bench.TRACK_OPTIONS)
    names = recorded_vectors(body)
    _, seconds = bench.simulate("power", bench.deck(f"power by block at {corner['corner']}", body, controller=False,
                                                    levels=[core], options=bench.TRACK_OPTIONS))
    record = measure.read_columns(folder / "power.txt", names)
    time = record["time"]

    # 20 conversion clocks from the second rising CLK edge after CAL_DONE
    release = measure.first_crossing(time, record["rst_n"], vdd / 2)
    done = measure.first_crossing(time, record["cal_done"], vdd / 2, after=release)
    rising = measure.crossings(time, record["clk"], vdd / 2)
    clocks = rising[rising > done]
    if len(clocks) < CONVERSION_CLOCKS + 2:
        raise measure.MeasureError(f"only {len(clocks)} conversion clocks in the record")
    start, end = clocks[1], clocks[CONVERSION_CLOCKS + 1]

    def power_uw(voltage, drawn):
        return 1e6 * mean_power(time, voltage, drawn, start, end)

    figures = {f"power_{block}_uw": power_uw(record["vdd"], record[f"i_{block}"]) for block in BLOCKS}
    figures["power_vrefp_uw"] = power_uw(record["vrefp_src"], -record["i_vrefp"])
    figures["power_vrefn_uw"] = power_uw(record["vrefn_src"], -record["i_vrefn"])
    # IBIAS counts as a source at VDD
    figures["power_ibias_uw"] = power_uw(record["vdd_bias"], -(record["i_vbias_top"] + BIAS_REFERENCE))
    figures["power_sum_uw"] = sum(figures.values())

    # bench parts on VDD outside the core: the co-simulation's bridge buffers, then the clock and reset drivers
    # and the output loads, which whole has too
    core_supply = sum(record[f"i_{block}"] for block in BLOCKS)
    figures["power_bridges_uw"] = power_uw(record["vdd"], record["i_bridges"])
    figures["power_drivers_uw"] = power_uw(record["vdd"], -record["i_vvdd"] - core_supply - record["i_bridges"])

    code = measure.read_code(time, record, done + 2 * bench.PERIOD, vdd / 2)
    bits = measure.sample_bits(time, record["bs"], clocks[2:CONVERSION_CLOCKS + 2], vdd / 2)
    figures |= {"final_code": code, "bs_mean": measure.plain_mean(bits),
                "seconds_per_clock": seconds / ((time[-1] - bench.CLOCK_START) / bench.PERIOD)}
    return figures


if __name__ == "__main__":
    bench.main(run)
