# ------------------------------------------------------------------------------
# measure.py    waveform measurements for the transistor benches
# ------------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path} is truncated or garbled: rows differ from the {width} named columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a value that is not a number: {error}") from error
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (has {' '.join(header)})")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: columns[name.lower()] for name in names}


def measured(log_text, name):
    """A value printed by an ngspice meas as 'name = value'; a failed meas must not pass."""
    for line in log_text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise MeasureError(f"measure {name} was not found or failed")


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform is empty or its columns differ in length")
    before, after = value[:-1], value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def edges_between(edges, start, stop):
    edges = np.asarray(edges)
    return edges[(edges >= start) & (edges < stop)]


def phase_errors(reference, feedback, start, stop):
    """fb minus ref for each reference edge in the window, positive when fb lags."""
    reference = edges_between(reference, start, stop)
    feedback = np.asarray(feedback)
    if reference.size == 0:
        raise MeasureError("no reference edge in the window")
    if feedback.size == 0:
        raise MeasureError("no feedback edge at all")
    nearest = np.searchsorted(feedback, reference)
    errors = []
    for edge, index in zip(reference, nearest):
        candidates = [feedback[i] for i in (index - 1, index) if 0 <= i < feedback.size]
        errors.append(min(candidates, key=lambda other: abs(other - edge)) - edge)
    errors = np.array(errors)
    period = np.median(np.diff(reference)) if reference.size > 1 else math.inf
    if np.any(np.abs(errors) > period / 2):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    return errors


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values.max() - values.min())


def mean(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values.mean())


def frequency(time, value, level, start, stop):
    """Mean frequency from the rising edges inside the window."""
    edges = edges_between(crossings(time, value, level), start, stop)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges between {start:g} and {stop:g} s")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


# ------------------------------------------------------------------------------
# Spectrum and supply
# ------------------------------------------------------------------------------

def spur_dbc(time, value, carrier, offset, start, stop, points_per_period=64):
    """Larger of the two spurs at carrier +- offset, relative to the carrier.

    The window must hold a whole number of periods of the offset, so that both the carrier
    and the spurs fall on bins and no window function is needed.
    """
    length = stop - start
    periods = length * offset
    if length <= 0 or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError("the spur window is not a whole number of offset periods")
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasureError("the waveform does not cover the spur window")
    count = int(round(length * carrier * points_per_period))
    grid = start + np.arange(count) * (length / count)
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    bin_width = 1.0 / length
    carrier_bin = int(round(carrier / bin_width))
    offset_bins = int(round(offset / bin_width))
    if carrier_bin + offset_bins >= spectrum.size or carrier_bin - offset_bins < 1:
        raise MeasureError("the spur bins fall outside the spectrum")
    peak = spectrum[carrier_bin - 1:carrier_bin + 2].max()
    if peak <= 0:
        raise MeasureError("no carrier in the spectrum")
    spur = max(spectrum[carrier_bin - offset_bins], spectrum[carrier_bin + offset_bins])
    return float(20 * math.log10(max(spur, 1e-30) / peak))


def average(time, value, start, stop):
    """Time average of value over the window."""
    time = np.asarray(time, dtype=float)
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError("the waveform does not cover the averaging window")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))
