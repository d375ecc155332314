# ============================================================================
# measure.py  bitstream, spectrum and supply figures of Brelta runs
# ============================================================================
import math
from pathlib import Path

import numpy as np
from scipy import signal


class MeasureError(ValueError):
    """A record that cannot give the figure asked for."""


# ----------------------------------------------------------------------------
# records
# ----------------------------------------------------------------------------
def load_table(path, what="record"):
    """A text table of numbers; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such {what}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None


def read_columns(path, names):
    """ngspice wrdata output as {name: column}; wrdata repeats the time before every vector."""
    table = load_table(path)
    if table.shape[0] == 0 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {names}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    # XSPICE event iterations write one instant more than once: keep its last value
    time = table[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes back")
    keep = np.append(step > 0, True)
    columns = {"time": time[keep]}
    for index, name in enumerate(names):
        columns[name] = table[keep, 2 * index + 1]
    return columns


def sample_bits(time, voltage, edges, threshold):
    """Logic level of a waveform at each sampling instant, as 0 or 1."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError("no sampling instants")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    levels = np.interp(edges, time, voltage)
    return (levels > threshold).astype(int)


def crossings(time, voltage, level, rising=True):
    """Times at which a waveform crosses a level in one direction, by linear interpolation."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if len(time) != len(voltage) or len(time) < 2:
        raise MeasureError("a waveform needs two or more points and a time for each")
    above = voltage > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, voltage, level, rising=True, after=None):
    found = crossings(time, voltage, level, rising)
    if after is not None:
        found = found[found > after]
    if len(found) == 0:
        raise MeasureError(f"the signal never crosses {level:.3g} V {'rising' if rising else 'falling'}")
    return float(found[0])


def common_mode_error(time, positive, negative, reference, instants):
    """|(positive + negative) / 2 - reference| of a differential pair at each instant, in volts."""
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise MeasureError("no sampling instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    middle = (np.interp(instants, time, positive) + np.interp(instants, time, negative)) / 2
    return np.abs(middle - np.interp(instants, time, reference))


def read_code(time, record, instant, threshold, bits=10):
    """The trim code held on code9 ... code0 of a record at one instant."""
    return sum(int(sample_bits(time, record[f"code{bit}"], [instant], threshold)[0]) << bit for bit in range(bits))


# ----------------------------------------------------------------------------
# bitstream means
# ----------------------------------------------------------------------------
def _bipolar(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise MeasureError("a bitstream is a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("a bitstream holds only 0 and 1")
    return 2.0 * bits - 1.0


def plain_mean(bits):
    """Mean of the bitstream in units of full scale (+1 when every bit is 1)."""
    return float(np.mean(_bipolar(bits)))


def sinc3_weights(length):
    """Weights of the longest sinc3 (three equal boxcars) that fits in length samples, summing to 1."""
    box = (length + 2) // 3
    if box < 1:
        raise MeasureError("a sinc3 window needs at least one sample")
    weights = np.convolve(np.convolve(np.ones(box), np.ones(box)), np.ones(box))
    return weights / weights.sum()


def sinc3_mean(bits):
    """sinc3-weighted mean over the last samples of bits, in units of full scale."""
    values = _bipolar(bits)
    weights = sinc3_weights(len(values))
    return float(np.dot(weights, values[len(values) - len(weights):]))


def tracking_error_pct(windows):
    """Largest |mean - input| in % of full scale over (bits, input) pairs, with the window's own weighting."""
    if not windows:
        raise MeasureError("no window to judge")
    errors = [abs(sinc3_mean(bits) - expected) * 100.0 for bits, expected in windows]
    return max(errors)


# ----------------------------------------------------------------------------
# spectrum
# ----------------------------------------------------------------------------
def sndr_db(values, rate, band, tone, spread=3):
    """SNDR of a record in a band, with a Hann window; tone is the test frequency."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 1024 or not np.all(np.isfinite(values)):
        raise MeasureError("an SNDR needs at least 1024 finite samples")
    if not 0 < tone < band < rate / 2:
        raise MeasureError("the tone must lie inside the band, and the band below half the rate")
    window = signal.windows.hann(count, sym=False)
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    resolution = rate / count
    top = int(math.floor(band / resolution))
    peak = int(round(tone / resolution))
    peak = peak - spread + int(np.argmax(spectrum[peak - spread:peak + spread + 1]))
    tone_bins = np.arange(peak - spread, peak + spread + 1)
    power = spectrum[tone_bins].sum()
    noise_bins = np.setdiff1d(np.arange(spread, top + 1), tone_bins)
    noise = spectrum[noise_bins].sum()
    if noise <= 0:
        raise MeasureError("no noise in the band")
    return 10.0 * math.log10(power / noise)


# ----------------------------------------------------------------------------
# supply power
# ----------------------------------------------------------------------------
def window_mean(time, values, start, stop):
    """Mean of a sampled quantity over [start, stop], by the trapezoid rule on the record's own points.

    The kit cells draw their supply current in spikes of a nanosecond or less, which a resampling grid of a few
    nanoseconds misses, so no point of the record is dropped.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the record")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a supply record holds a value that is not finite")
    inside = (time > start) & (time < stop)
    instants = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(instants)) / 2 / (stop - start))


def average_power(time, sources, start, stop):
    """Mean power delivered by supply sources over [start, stop].

    sources holds (voltage, branch current) pairs as ngspice writes them, where a source that delivers power
    shows a negative branch current.
    """
    if not sources:
        raise MeasureError("no supply source")
    total = sum(-np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float) for voltage, current in sources)
    return window_mean(time, total, start, stop)
