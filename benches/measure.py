"""Measurements on ngspice results: spectra, bandwidth, loop gain, settling and the weighted-sum fit."""

import math
import sys
import os
import re

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: empty or non-finite data")


def read_rows(path, width):
    """Read a text record of numbers, every row exactly width numbers wide; blank lines are skipped."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
            if len(values) != width:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
            rows.append(values)
    return rows


def read_columns(path, count):
    """Read a wrdata file: pairs of (scale, value) columns, one pair a vector; return scale and values."""
    rows = read_rows(path, 2 * count)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    scale = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.allclose(data[:, column], scale, rtol=1e-9, atol=0.0):
            raise MeasureError(f"{path}: vectors on different scales")
    return scale, data[:, 1::2]


def harmonics(t, y, f0, periods, count=5, points_per_period=256):
    """Amplitudes of the fundamental and harmonics 2..count over the last whole periods of a transient."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    _finite("harmonics", t, y)
    if f0 <= 0 or periods < 1:
        raise MeasureError("harmonics: bad frequency or period count")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("harmonics: time is not increasing")
    span = periods / f0
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError("harmonics: record shorter than the periods asked for")
    samples = periods * points_per_period
    grid = t[-1] - span + np.arange(samples) * (span / samples)
    spectrum = np.fft.rfft(np.interp(grid, t, y)) * 2 / samples
    amplitudes = np.abs(spectrum[[k * periods for k in range(1, count + 1)]])
    if amplitudes[0] <= 0:
        raise MeasureError("harmonics: no fundamental")
    return amplitudes


def thd(t, y, f0, periods, count=5):
    """THD, HD2 and HD3 in dB of a periodic record with fundamental f0."""
    amplitudes = harmonics(t, y, f0, periods, count)
    fundamental = amplitudes[0]
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    floor = 1e-15 * fundamental

    def db(value):
        return 20 * math.log10(max(value, floor) / fundamental)

    return db(distortion), db(amplitudes[1]), db(amplitudes[2])


def bandwidth(f, h):
    """-3 dB frequency of a response, against its value at the lowest frequency."""
    f = np.asarray(f, float)
    magnitude = np.abs(np.asarray(h))
    _finite("bandwidth", f, magnitude)
    if f.size < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("bandwidth: frequencies must be positive and increasing")
    reference = magnitude[0]
    if reference <= 0:
        raise MeasureError("bandwidth: no response at the lowest frequency")
    target = reference / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise MeasureError("bandwidth: the response never falls 3 dB in the sweep")
    k = below[0]
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    y0, y1 = 20 * math.log10(magnitude[k - 1]), 20 * math.log10(magnitude[k])
    level = 20 * math.log10(target)
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def peaking_db(f, h):
    """Largest gain of a response over its value at the lowest frequency, in dB; 0 when it never rises."""
    f = np.asarray(f, float)
    magnitude = np.abs(np.asarray(h))
    _finite("peaking_db", f, magnitude)
    if f.size < 3 or f.size != magnitude.size or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("peaking_db: frequencies must be positive and increasing, one a gain")
    if magnitude[0] <= 0:
        raise MeasureError("peaking_db: no response at the lowest frequency")
    return max(0.0, 20 * math.log10(float(np.max(magnitude)) / magnitude[0]))


def loop_gain(v_drive, v_load, i_load, i_inject=1.0):
    """Middlebrook's double injection at one break of the loop.

    v_drive and v_load are the voltages on the driving and the load side of the probe while a voltage is
    injected between them; i_load is the current from the probe into the load side while i_inject is put into
    the junction. Returns the loop gain, positive at low frequency for negative feedback."""
    v_drive = np.asarray(v_drive, complex)
    v_load = np.asarray(v_load, complex)
    i_load = np.asarray(i_load, complex)
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasureError("loop_gain: a probe reads zero")
    t_v = -v_drive / v_load
    t_i = -(i_load - i_inject) / i_load
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def phase_margin(f, t):
    """Worst phase margin (deg) over every unity crossing of a negative-feedback loop gain, and the first
    crossing's frequency."""
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    _finite("phase_margin", f, np.abs(t))
    if f.size < 3 or np.any(np.diff(f) <= 0):
        raise MeasureError("phase_margin: frequencies must be increasing")
    magnitude = np.abs(t)
    if magnitude[0] <= 1:
        raise MeasureError("phase_margin: loop gain below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 45:
        phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 45:
        raise MeasureError("phase_margin: the loop is not negative feedback at low frequency")
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        raise MeasureError("phase_margin: no unity crossing in the sweep")
    margins = []
    frequencies = []
    for k in crossings:
        x0, x1 = math.log10(f[k]), math.log10(f[k + 1])
        y0, y1 = math.log10(magnitude[k]), math.log10(magnitude[k + 1])
        share = (0 - y0) / (y1 - y0)
        frequencies.append(10 ** (x0 + share * (x1 - x0)))
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    return min(margins), frequencies[0]


def settling_time(t, y, start, final, step, band=0.01):
    """Time from start until y enters and stays within band * |step| of final."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    _finite("settling_time", t, y)
    if step == 0:
        raise MeasureError("settling_time: zero step")
    if t[-1] <= start or t[0] > start:
        raise MeasureError("settling_time: start outside the record")
    window = t >= start
    outside = np.abs(y[window] - final) > band * abs(step)
    if outside[-1]:
        raise MeasureError("settling_time: not settled by the end of the record")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = t[window]
    return times[last + 1] - start


def fit_weighted_sum(sums, outputs, full_scale):
    """Best-fit line V0 + G s through the outputs; worst error in % of full scale, G and V0.
    A fitted G that is not positive gives an error of 100 %."""
    sums = np.asarray(sums, float)
    outputs = np.asarray(outputs, float)
    _finite("fit_weighted_sum", sums, outputs)
    if sums.size != outputs.size or sums.size < 3:
        raise MeasureError("fit_weighted_sum: need three or more matching points")
    if np.ptp(sums) == 0:
        raise MeasureError("fit_weighted_sum: the sums do not vary")
    if full_scale <= 0:
        return 100.0, 0.0, float(np.mean(outputs))
    gain, offset = np.polyfit(sums, outputs, 1)
    if gain <= 0:
        return 100.0, float(gain), float(offset)
    error = np.max(np.abs(outputs - (offset + gain * sums))) / full_scale * 100
    return float(error), float(gain), float(offset)


def transfer_harmonics(v, y, centre, amplitude, count=5, points=256):
    """HD2 and HD3 in dB of a static transfer y(v) driven by a sine of the given centre and amplitude."""
    v = np.asarray(v, float)
    y = np.asarray(y, float)
    _finite("transfer_harmonics", v, y)
    if np.any(np.diff(v) <= 0):
        raise MeasureError("transfer_harmonics: the sweep is not increasing")
    if centre - amplitude < v[0] - 1e-12 or centre + amplitude > v[-1] + 1e-12:
        raise MeasureError("transfer_harmonics: the sine leaves the sweep")
    phase = 2 * np.pi * np.arange(points) / points
    wave = np.interp(centre + amplitude * np.sin(phase), v, y)
    spectrum = np.abs(np.fft.rfft(wave))[1:count + 1]
    if spectrum[0] <= 0:
        raise MeasureError("transfer_harmonics: no fundamental")
    floor = 1e-15 * spectrum[0]
    return tuple(20 * math.log10(max(value, floor) / spectrum[0]) for value in spectrum[1:3])


def step_mean(t, y, first, step, index, window, name):
    """Mean of y over `window` (offsets before the end) of step `index` of a staircase of equal steps."""
    end = first + (index + 1) * step
    grid = np.linspace(end + window[0], end + window[1], 41)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError(f"{name}: step {index} outside the record")
    return float(np.mean(np.interp(grid, t, y)))


def read_value(path):
    """Read the one value of a wrdata file written after an operating point."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise MeasureError(f"{path}: expected one row of two columns")
    try:
        value = float(rows[0][1])
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: not finite")
    return value


SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number as SPICE writes it (100k, 1.5meg, 2e-6); any other text fails."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?\s*", text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def report(name, compute):
    """Print the figures that compute() returns as "name = value" lines; exit status 1 when it cannot."""
    try:
        values = compute()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    return 0
