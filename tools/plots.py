#!/usr/bin/env python3
# ============================================================================
# plots.py  datasheet plots from sign-off runs, model and layouts
# ============================================================================
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

# ----------------------------------------------------------------------------
# constants
# ----------------------------------------------------------------------------
RATE = 256e3
BAND = 1e3
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold")
LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s.*)?$")
POINT = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<seed>\d+))?$")
# OTA1 gain with each output held N mV off VCMO: gain_Nmv_high_db and gain_Nmv_low_db for either sign, or
# gain_Nmv_db for +N mV where neither is printed; gain_db is the point at rest
SWING_GAIN = re.compile(r"^gain_(?P<mv>\d+)mv(?:_(?P<side>high|low))?_db$")
HELD_ERROR_MV = 1.0
# track: mean_plus_5 is the bitstream mean at +0.5 FS, and track_plus_5.txt the record of a run of that step alone
TRACK_MEAN = re.compile(r"^mean_(?P<sign>plus|minus)_(?P<tenths>\d+)$")
STEP_RECORD = re.compile(r"^track_(?P<sign>plus|minus)_(?P<tenths>\d+)\.txt$")

FIGURE_SIZE = (6.4, 4.0)
DPI = 100
MAX_PNG_BYTES = 100_000

# layer, name, colour, hollow
LAYERS = [((31, 0), "NWell", 0x9a9a9a, True), ((1, 0), "Activ", 0x00b000, False), ((5, 0), "GatPoly", 0xd00000, False),
          ((8, 0), "Metal1", 0x2060ff, False), ((10, 0), "Metal2", 0xe0a000, False), ((30, 0), "Metal3", 0xa000c0, False),
          ((50, 0), "Metal4", 0x00a0a0, False), ((67, 0), "Metal5", 0x806000, False), ((36, 0), "MIM", 0xff60a0, False),
          ((126, 0), "TopMetal1", 0x404040, False), ((134, 0), "TopMetal2", 0x707070, False)]
LAYOUT_WIDTH_PX = 700
LAYOUT_HEIGHT_PX = 900
LAYOUT_MARGIN_PX = 20


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# run records
# ----------------------------------------------------------------------------
def read_figures(text):
    """{name: last value} of the 'name = number' lines of a log; a value that is not a number reads as nan."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                figures[match[1].lower()] = math.nan
    return figures


def corner_key(corner):
    return (CORNER_ORDER.index(corner), corner) if corner in CORNER_ORDER else (len(CORNER_ORDER), corner)


def read_points(run, bench):
    """[(corner, seed, figures, folder)] of every point that signoff ran for a bench."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no runs of bench {bench}")
    points = []
    for point in sorted(path for path in folder.iterdir() if path.is_dir()):
        logs = [point / name for name in LOGS if (point / name).is_file()]
        if not logs:
            raise PlotError(f"{point}: no log")
        figures = {}
        for log in logs:
            figures |= read_figures(log.read_text(errors="replace"))
        match = POINT.match(point.name)
        points.append((match["corner"], int(match["seed"] or 0), figures, point))
    if not points:
        raise PlotError(f"{folder}: no runs of bench {bench}")
    return sorted(points, key=lambda point: (corner_key(point[0]), point[1]))


def figure_of(figures, name, folder):
    value = figures.get(name)
    if value is None:
        raise PlotError(f"{folder}: no figure {name}")
    if not math.isfinite(value):
        raise PlotError(f"{folder}: figure {name} is not a number")
    return value


def read_configuration(config):
    """The tables of a configuration and of every file that it includes."""
    tables, queue, seen = [], [Path(config)], set()
    while queue:
        path = queue.pop()
        if not path.is_file():
            raise PlotError(f"{path}: no such configuration")
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
        includes = data.get("include", [])
        queue += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
        tables.append(data)
    return tables


def read_limits(config, figure):
    """[(row, 'min' or 'max', value, stretch)] of the rows that judge a figure, through the includes."""
    rows = []
    for data in read_configuration(config):
        for row in data.get("spec", []):
            if row.get("figure") == figure:
                rows += [(row["name"], bound, row[bound], bool(row.get("stretch"))) for bound in ("min", "max")
                         if bound in row]
    return rows


def read_supplies(config):
    """{corner: VDD} of a configuration, through the includes."""
    return {corner["name"]: float(corner["vdd"]) for data in read_configuration(config)
            for corner in data.get("corner", [])}


# ----------------------------------------------------------------------------
# figures for each plot
# ----------------------------------------------------------------------------
def gain_swing(points):
    """{corner: [(output swing a side V, gain dB)]} sorted by swing."""
    curves = {}
    for corner, seed, figures, folder in points:
        if seed:
            raise PlotError(f"{folder}: the gain plot takes no mismatch samples")
        if figures.get("held_error_mv", 0.0) > HELD_ERROR_MV or math.isnan(figures.get("held_error_mv", 0.0)):
            raise PlotError(f"{folder}: a servo missed its output swing (held_error_mv {figures['held_error_mv']:g})")
        swings = {0.0: figure_of(figures, "gain_db", folder)}
        sided = set()
        for name in figures:
            match = SWING_GAIN.match(name)
            if match and match["side"]:
                sided.add(match["mv"])
                swings[int(match["mv"]) / 1e3 * (1 if match["side"] == "high" else -1)] = figure_of(figures, name, folder)
        for name in figures:
            match = SWING_GAIN.match(name)
            if match and not match["side"] and match["mv"] not in sided:
                swings[int(match["mv"]) / 1e3] = figure_of(figures, name, folder)
        if len(swings) < 2:
            raise PlotError(f"{folder}: no gain_Nmv_db figure beside gain_db")
        curves[corner] = sorted(swings.items())
    return curves


def residuals(points, name="residual_uv"):
    """{corner: [residual uV of each sample]}."""
    samples = {}
    for corner, _, figures, folder in points:
        samples.setdefault(corner, []).append(figure_of(figures, name, folder))
    return samples


def transfer(points):
    """{corner: [(input FS, bitstream mean)]} sorted by input."""
    curves = {}
    for corner, seed, figures, folder in points:
        if seed:
            raise PlotError(f"{folder}: the transfer plot takes no mismatch samples")
        pairs = []
        for name in figures:
            match = TRACK_MEAN.match(name)
            if match:
                level = int(match["tenths"]) / 10 * (1 if match["sign"] == "plus" else -1)
                pairs.append((level, figure_of(figures, name, folder)))
        if not pairs:
            raise PlotError(f"{folder}: no mean_plus_N or mean_minus_N figure")
        curves[corner] = sorted(pairs)
    return curves


def step_level(match):
    return int(match["tenths"]) / 10 * (1 if match["sign"] == "plus" else -1)


def step_transfer(folder, vdd):
    """[(input FS, sinc3 mean)] from the records of a track run in which each DC step ran on its own from
    power-up, with the windows of the track bench: conversion clocks 21 to 200 of its first step, the last
    clocks of each other one."""
    # the measurements need scipy, which KLayout's Python lacks
    sys.path.insert(0, str(ROOT / "benches"))
    import track
    from brelta import measure

    records = sorted((path for path in Path(folder).glob("track_*.txt") if STEP_RECORD.match(path.name)),
                     key=lambda path: step_level(STEP_RECORD.match(path.name)))
    if not records:
        raise PlotError(f"{folder}: no track_plus_N or track_minus_N record")
    steps = dict(track.STEPS)
    pairs = []
    for path in records:
        level = step_level(STEP_RECORD.match(path.name))
        if level not in steps:
            raise PlotError(f"{path}: the track bench has no step to {level:+.1f} FS")
        clocks = steps[level]
        try:
            converted = track.conversion(measure.read_columns(path, track.NAMES + track.PROBES), vdd)
            if len(converted["bits"]) < clocks:
                raise PlotError(f"{path}: {len(converted['bits'])} of the step's {clocks} conversion clocks")
            bits = converted["bits"][:clocks]
            if level == track.STEPS[0][0]:
                window = bits[track.FIRST_WINDOW[0] - 1:track.FIRST_WINDOW[1]]
            else:
                window = bits[clocks - track.LAST_CLOCKS:clocks]
            pairs.append((level, measure.sinc3_mean(window)))
        except measure.MeasureError as error:
            raise PlotError(str(error)) from None
    return pairs


def read_bits(path):
    """Bitstream of a model run, from lines of 'clock bit' (or of the bit alone), as +-1."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no bitstream")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 1024 or table.shape[1] not in (1, 2):
        raise PlotError(f"{path}: expected 1024 or more lines of clock index and bit")
    bits = table[:, -1]
    if table.shape[1] == 2 and not np.all(np.diff(table[:, 0]) == 1):
        raise PlotError(f"{path}: clock indices are not consecutive")
    if not np.all((bits == 0) | (bits == 1)):
        raise PlotError(f"{path}: a bit is neither 0 nor 1")
    return 2.0 * bits - 1.0


def spectrum(values, rate=RATE, band=BAND):
    """Frequencies, Hann-windowed amplitude spectrum in dBFS, the tone's frequency and the SNDR in the band."""
    # the layout images run under KLayout's Python, which has no scipy
    from brelta.measure import MeasureError, sndr_db

    count = len(values)
    window = np.hanning(count + 1)[:-1]
    amplitude = np.abs(np.fft.rfft((values - values.mean()) * window)) * 2 / window.sum()
    frequency = np.arange(len(amplitude)) * rate / count
    inside = np.nonzero((frequency > 3 * rate / count) & (frequency < band))[0]
    if len(inside) == 0:
        raise PlotError("the record is too short to resolve the band")
    tone = frequency[inside[np.argmax(amplitude[inside])]]
    try:
        sndr = sndr_db(values, rate, band, tone)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    with np.errstate(divide="ignore"):
        return frequency[1:], 20 * np.log10(amplitude[1:]), tone, sndr


# ----------------------------------------------------------------------------
# inversion factors for the datasheet
# ----------------------------------------------------------------------------
INVERSION_COLUMNS = ("cell", "instance", "device", "type", "w_um", "l_um", "id_ua", "design_if", "condition",
                     "measured_if", "forward_if", "saturated", "compared", "flagged")


def inversion_rows(path):
    """{cell: [(device, type, W/L, ID uA, design IF, measured IF, forward IF, note)]} of the inversion table."""
    from inversion import FLAG_RATIO, OFF_RATIO, compact

    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no inversion table")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != INVERSION_COLUMNS:
            raise PlotError(f"{path}: expected the columns {', '.join(INVERSION_COLUMNS)}")
        cells = {}
        for number, row in enumerate(reader, start=2):
            try:
                width, length, current = float(row["w_um"]), float(row["l_um"]), float(row["id_ua"])
                measured, forward = float(row["measured_if"]), float(row["forward_if"])
                design = float(row["design_if"]) if row["design_if"] else None
                saturated, compared, flagged = (bool(int(row[name])) for name in ("saturated", "compared", "flagged"))
            except (TypeError, ValueError):
                raise PlotError(f"{path}: line {number} is garbled") from None
            if not all(map(math.isfinite, (width, length, current, measured, forward))) or length <= 0:
                raise PlotError(f"{path}: line {number} holds a value that is not a finite size or figure")
            notes = []
            if flagged:
                notes.append(f"beyond {FLAG_RATIO:g}x")
            if compared and design and measured / design < OFF_RATIO:
                notes.append("off at this point")
            if not compared:
                notes.append("not at this point")
            if not saturated:
                notes.append("triode")
            if flagged and not saturated and design and 1 / FLAG_RATIO <= forward / design <= FLAG_RATIO:
                notes.append(f"forward IF within {FLAG_RATIO:g}x")
            design_text = row["condition"] if design is None else " ".join(filter(None, (f"{design:g}",
                                                                                          row["condition"])))
            cells.setdefault(row["cell"], []).append((row["device"], row["type"], f"{width:g} / {length:g}",
                                                      f"{current:.3g}", design_text, compact(measured),
                                                      compact(forward), ", ".join(notes)))
    if not cells:
        raise PlotError(f"{path}: no device")
    return cells


def inversion_rst(cells, order):
    """An RST simple table of each cell, in the order given; every cell must be in the table."""
    header = ("Device", "Type", "W / L (um)", "ID (uA)", "Design IF", "Measured IF", "Forward IF", "Note")
    lines = []
    for cell in order:
        if cell not in cells:
            raise PlotError(f"the inversion table holds no cell {cell}")
        body = [header, *cells[cell]]
        widths = [max(len(row[column]) for row in body) for column in range(len(header))]
        rule = "   " + "  ".join("=" * width for width in widths)

        def line(row):
            return ("   " + "  ".join(text.ljust(width) for text, width in zip(row, widths))).rstrip()

        lines += [f".. table:: {cell}", "", rule, line(header), rule] + [line(row) for row in body[1:]] + [rule, ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------------
def new_figure(rows=1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=(FIGURE_SIZE[0], FIGURE_SIZE[1] * (1 + 0.5 * (rows - 1))),
                                sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, alpha=0.3)
    return figure, axes[:, 0]


def draw_limits(axis, limits, sign=1):
    """One line for each limit value, labelled with the rows that hold it."""
    merged = {}
    for name, _, value, stretch in limits:
        merged.setdefault((value, stretch), []).append(name)
    for (value, stretch), names in merged.items():
        axis.axhline(sign * value, color="black", linestyle=":" if stretch else "--", linewidth=0.8)
        axis.annotate(f"{', '.join(names)} {sign * value:g}", (0.01, sign * value), xycoords=("axes fraction", "data"),
                      fontsize=7, va="bottom")


def save(figure, path):
    import matplotlib.pyplot as plt

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    check_size(path)


def check_size(path):
    if Path(path).stat().st_size > MAX_PNG_BYTES:
        raise PlotError(f"{path}: {Path(path).stat().st_size} bytes, more than {MAX_PNG_BYTES}")


def plot_gain_swing(arguments):
    curves = gain_swing(read_points(arguments.run, arguments.bench))
    figure, (axis,) = new_figure()
    for corner, pairs in curves.items():
        swing, gain = zip(*pairs)
        axis.plot(swing, gain, marker="o", label=corner)
    draw_limits(axis, read_limits(arguments.config, f"{arguments.bench}.gain_db")
                + read_limits(arguments.config, f"{arguments.bench}.gain_swing_db"))
    axis.set_xlabel("output swing a side (V)")
    axis.set_ylabel("open-loop DC gain (dB)")
    axis.set_title("OTA1 gain against output swing")
    axis.legend(fontsize=8)
    save(figure, arguments.out)


def plot_offset(arguments):
    points = read_points(arguments.run, arguments.bench)
    samples = residuals(points)
    figure, (axis,) = new_figure()
    jitter = np.random.default_rng(1)
    # with the drift, each corner shows the code held from 27 C beside the code found at the corner
    shift = 0.2 if arguments.drift else 0.0
    for index, (corner, values) in enumerate(samples.items()):
        axis.plot(index - shift + jitter.uniform(-0.12, 0.12, len(values)), np.abs(values), "o", markersize=4,
                  color=f"C{index}", label="trimmed at the corner" if index == 0 and arguments.drift else None)
    if arguments.drift:
        for index, (corner, values) in enumerate(residuals(points, "residual_drift_uv").items()):
            axis.plot(index + shift + jitter.uniform(-0.12, 0.12, len(values)), np.abs(values), "o", markersize=4,
                      markerfacecolor="none", color=f"C{index}", label="code trimmed at 27 C" if index == 0 else None)
        axis.legend(fontsize=8, loc="upper center")
    axis.set_xticks(range(len(samples)), [f"{corner}\n{len(values)} seeds" for corner, values in samples.items()])
    axis.set_xlim(-0.5, len(samples) - 0.5)
    draw_limits(axis, read_limits(arguments.config, f"{arguments.bench}.residual_uv"))
    axis.set_ylim(bottom=0)
    axis.set_ylabel("residual input offset (uV)")
    axis.set_title("Residual offset after the trim")
    save(figure, arguments.out)


def plot_transfer(arguments):
    if arguments.records:
        supplies = read_supplies(arguments.config)
        curves = {}
        for run in arguments.records:
            for corner, seed, _, folder in read_points(run, arguments.bench):
                if seed or corner not in supplies:
                    raise PlotError(f"{folder}: not a corner of {arguments.config}")
                if corner in curves:
                    raise PlotError(f"{folder}: a second run of corner {corner}")
                curves[corner] = step_transfer(folder, supplies[corner])
        curves = dict(sorted(curves.items(), key=lambda item: corner_key(item[0])))
    else:
        curves = transfer(read_points(arguments.run, arguments.bench))
    figure, (top, bottom) = new_figure(2)
    for corner, pairs in curves.items():
        level, mean = map(np.array, zip(*pairs))
        top.plot(level, mean, marker="o", linestyle="none", label=corner)
        bottom.plot(level, 100 * (mean - level), marker="o", label=corner)
    top.plot([-1, 1], [-1, 1], color="gray", linewidth=0.8, label="ideal")
    top.set_xlim(-0.8, 0.8)
    top.set_ylim(-0.8, 0.8)
    top.set_ylabel("sinc3 bitstream mean (FS)")
    top.set_title("DC transfer after the trim")
    top.legend(fontsize=8)
    limits = read_limits(arguments.config, f"{arguments.bench}.track_error_pct")
    draw_limits(bottom, limits)
    draw_limits(bottom, limits, sign=-1)
    bottom.set_xlabel("DC input (FS)")
    bottom.set_ylabel("error (% of FS)")
    save(figure, arguments.out)


def plot_spectrum(arguments):
    values = read_bits(arguments.bits)
    frequency, level, tone, sndr = spectrum(values)
    figure, (axis,) = new_figure()
    axis.semilogx(frequency, level, linewidth=0.6)
    axis.axvline(BAND, color="black", linestyle="--", linewidth=0.8)
    axis.annotate(f"band edge {BAND / 1e3:g} kHz", (BAND, 0.02), xycoords=("data", "axes fraction"), fontsize=7)
    axis.set_xlim(frequency[0], RATE / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("amplitude (dBFS, Hann window)")
    peak = level[np.argmin(np.abs(frequency - tone))]
    axis.annotate(f"{len(values)} clocks\ntone {tone:.0f} Hz at {peak:.1f} dBFS\nSNDR {sndr:.1f} dB in the band",
                  (0.03, 0.95), xycoords="axes fraction", va="top", fontsize=8,
                  bbox={"facecolor": "white", "edgecolor": "gray"})
    axis.set_title("Model output spectrum")
    save(figure, arguments.out)


def print_inversion(arguments):
    print(inversion_rst(inversion_rows(arguments.csv), arguments.cells), end="")


def plot_layout(arguments):
    path = Path(arguments.gds)
    if not path.is_file():
        raise PlotError(f"{path}: no layout")

    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0:
        raise PlotError(f"{path}: the top cell is empty")
    found = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()}
    if not any(layer in found for layer, *_ in LAYERS):
        raise PlotError(f"{path}: none of the drawn layers is present")

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.load_layout(str(path), True)
    view.clear_layers()
    for (layer, datatype), name, colour, hollow in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 1 if hollow else 2
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    scale = min(LAYOUT_WIDTH_PX / box.width(), LAYOUT_HEIGHT_PX / box.height())
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), round(scale * box.width()) + LAYOUT_MARGIN_PX,
                    round(scale * box.height()) + LAYOUT_MARGIN_PX)
    check_size(arguments.out)
    print(f"{path.name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


# ----------------------------------------------------------------------------
# commands
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of Brelta.")
    commands = parser.add_subparsers(dest="command", required=True)
    actions = {}
    for name, bench, action in (("gain-swing", "ota1", plot_gain_swing), ("offset", "offset", plot_offset),
                                ("transfer", "track", plot_transfer)):
        command = commands.add_parser(name)
        command.add_argument("--run", default="build/signoff/brelta", help="signoff's output folder")
        command.add_argument("--config", default="signoff/brelta.toml")
        command.add_argument("--bench", default=bench)
        command.add_argument("--out", required=True)
        actions[name] = action
    commands.choices["offset"].add_argument("--drift", action="store_true",
                                            help="also the residual at each corner with the code found at 27 C")
    commands.choices["transfer"].add_argument("--records", nargs="+", metavar="RUN",
                                              help="signoff output folders whose track runs hold a record of each "
                                                   "DC step")
    command = commands.add_parser("spectrum")
    command.add_argument("--bits", required=True, help="model record of clock index and bit")
    command.add_argument("--out", required=True)
    actions["spectrum"] = plot_spectrum
    command = commands.add_parser("inversion-table", help="RST tables of design against measured inversion factors")
    command.add_argument("--csv", default="build/plots/inversion.csv")
    command.add_argument("cells", nargs="+")
    actions["inversion-table"] = print_inversion
    command = commands.add_parser("layout")
    command.add_argument("gds")
    command.add_argument("--out", required=True)
    actions["layout"] = plot_layout

    arguments = parser.parse_args(argv)
    try:
        actions[arguments.command](arguments)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
