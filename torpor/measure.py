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


def tone(time, value, frequency, start, stop):
    """Complex amplitude A of the sinusoid at frequency, with value near offset + slope * t + Re(A exp(j 2 pi f t)).

    Least squares over the samples inside the window, which must span one
    period or more. The phase is taken from t = 0, so tones of one run compare.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise MeasureError("the tone's times and values differ in length")
    if frequency <= 0 or (stop - start) * frequency < 1:
        raise MeasureError("the tone window spans less than one period")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"{np.count_nonzero(inside)} samples in the tone window, 8 needed")
    time, value = time[inside], value[inside]
    if not np.all(np.isfinite(value)):
        raise MeasureError("the tone's samples hold a value that is not finite")
    if time[-1] - time[0] < 0.9 / frequency:
        raise MeasureError("the tone's samples span less than one period")
    angle = 2 * np.pi * frequency * time
    middle = (time[0] + time[-1]) / 2
    columns = np.column_stack((np.ones_like(time), time - middle, np.cos(angle), np.sin(angle)))
    solution, _, rank, _ = np.linalg.lstsq(columns, value, rcond=None)
    if rank < 4:
        raise MeasureError("the tone's samples cannot separate the sinusoid from the offset and slope")
    return complex(solution[2], -solution[3])


def sampled_tone(time, value, frequency, start, stop, points=4096):
    """tone() on a waveform resampled evenly, so that a variable time step does not weight it."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError("the waveform does not cover the tone window")
    grid = np.linspace(start, stop, points)
    return tone(grid, np.interp(grid, time, value), frequency, start, stop)


def edge_deviation(edges, offset, start, stop):
    """Complex frequency deviation at offset from the timing of a clock's edges in the window.

    Frequency reads f0 + Re(F exp(j 2 pi offset t)). An edge late by x(t) =
    Re(X exp(j w t)) gives F = -j w f0 X, where w = 2 pi offset.
    """
    edges = edges_between(edges, start, stop)
    if edges.size < 8:
        raise MeasureError(f"{edges.size} clock edges in the window, 8 needed")
    periods = np.diff(edges)
    if np.any(periods <= 0) or np.ptp(periods) > 0.2 * np.mean(periods):
        raise MeasureError("the clock's edges are not evenly spaced")
    count = np.arange(edges.size)
    slope, intercept = np.polyfit(count, edges, 1)
    late = tone(edges, edges - (intercept + slope * count), offset, start, stop)
    return -1j * 2 * np.pi * offset * late / slope


def average(time, value, start, stop):
    """Time average of value over the window."""
    time = np.asarray(time, dtype=float)
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError("the waveform does not cover the averaging window")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))
