"""Filter measurements"""

import math
from dataclasses import dataclass

import numpy as np

TARGET_HZ = 70e6


class MeasurementError(ValueError):
    """Raised when a waveform or sweep cannot give a figure."""


@dataclass(frozen=True)
class Peak:
    freq_hz: float
    magnitude: float

    @property
    def gain_db(self):
        return 20.0 * math.log10(self.magnitude)


def _as_real_array(values, name):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _as_number(value, name):
    if value is None or isinstance(value, bool):
        raise MeasurementError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def _magnitude(values, name):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    raw = np.asarray(values)
    if np.iscomplexobj(raw):
        if not np.all(np.isfinite(raw)):
            raise MeasurementError(f"{name} holds NaN or infinite values")
        return np.abs(raw)
    return np.abs(_as_real_array(values, name))


def _sweep(freq, values, name):
    freq = _as_real_array(freq, "frequency")
    magnitude = _magnitude(values, name)
    if magnitude.ndim != 1 or magnitude.shape != freq.shape:
        raise MeasurementError(
            f"{name} has {magnitude.size} points for {freq.size} frequencies")
    if freq.size < 3:
        raise MeasurementError("a sweep needs at least three points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(magnitude <= 0):
        raise MeasurementError(f"{name} has a zero magnitude")
    return freq, magnitude


def peak(freq, values, name="response"):
    """Peak of |values| over a sweep, refined by a parabola in dB against log f."""
    freq, magnitude = _sweep(freq, values, name)
    index = int(np.argmax(magnitude))
    if index == 0 or index == freq.size - 1:
        raise MeasurementError(
            f"{name} peaks at the edge of the sweep ({freq[index]:.6g} Hz)")

    # fit the three points around the maximum
    x = np.log10(freq[index - 1:index + 2])
    y = 20.0 * np.log10(magnitude[index - 1:index + 2])
    curve, slope, level = np.polyfit(x - x[1], y, 2)
    if curve >= 0:
        return Peak(float(freq[index]), float(magnitude[index]))
    offset = -slope / (2.0 * curve)
    offset = min(max(offset, x[0] - x[1]), x[2] - x[1])
    peak_db = level + slope * offset + curve * offset * offset
    return Peak(float(10.0 ** (x[1] + offset)), float(10.0 ** (peak_db / 20.0)))


def half_power_q(freq, values, name="response"):
    """Q of a bandpass as its peak frequency over its -3 dB bandwidth.

    Each edge is interpolated linearly in dB against log f between the two
    samples that straddle it.
    """
    freq, magnitude = _sweep(freq, values, name)
    top = peak(freq, magnitude, name)
    level_db = 20.0 * np.log10(magnitude / top.magnitude) + 10.0 * math.log10(2.0)
    index = int(np.argmax(magnitude))

    # walk out to each edge
    below = np.nonzero(level_db[:index] < 0)[0]
    above = np.nonzero(level_db[index:] < 0)[0]
    if below.size == 0 or above.size == 0:
        raise MeasurementError(f"{name} does not fall by 3 dB on both sides of its peak")
    edges = []
    for left in (below[-1], index + above[0] - 1):
        x = np.log10(freq[left:left + 2])
        y = level_db[left:left + 2]
        edges.append(10.0 ** (x[0] + (x[1] - x[0]) * (0 - y[0]) / (y[1] - y[0])))
    return top.freq_hz / (edges[1] - edges[0])


def value_at(freq, values, at_hz, name="response"):
    """|values| at one frequency inside the sweep, interpolated on log f."""
    freq, magnitude = _sweep(freq, values, name)
    at_hz = _as_number(at_hz, "frequency")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasurementError(f"{at_hz:.6g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at_hz), np.log10(freq), magnitude))


def f0_error_pct(f0_hz, target_hz=TARGET_HZ):
    f0_hz = _as_number(f0_hz, "f0")
    if f0_hz <= 0:
        raise MeasurementError(f"f0 must be positive, got {f0_hz!r}")
    return abs(f0_hz / target_hz - 1.0) * 100.0


def input_noise_nv(onoise, gain):
    """Output noise density referred to the input pin, in nV/rtHz."""
    onoise = _as_number(onoise, "output noise")
    gain = _as_number(abs(gain) if isinstance(gain, complex) else gain, "gain")
    if onoise <= 0:
        raise MeasurementError(f"output noise must be positive, got {onoise!r}")
    if gain <= 0:
        raise MeasurementError(f"gain must be positive, got {gain!r}")
    return onoise / gain * 1e9


def _window(time, values, start, length, name):
    time = _as_real_array(time, "time")
    values = _as_real_array(values, name)
    if values.shape != time.shape:
        raise MeasurementError(
            f"{name} has {values.size} points for {time.size} times")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time must rise")
    start = _as_number(start, "window start")
    length = _as_number(length, "window length")
    if length <= 0:
        raise MeasurementError("the window must have a positive length")
    if start < time[0] or start + length > time[-1] * (1 + 1e-9):
        raise MeasurementError(
            f"window {start:.4g} to {start + length:.4g} s is outside the "
            f"trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    return time, values, start, length


def spectrum_lines(time, values, freqs, start, length, points=None):
    """Amplitudes at given frequencies from a rectangular-window DFT.

    Every frequency must fall on a bin of the window, so that the tones and
    their products are coherent and need no window function.
    """
    time, values, start, length = _window(time, values, start, length, "signal")
    bins = []
    for freq in freqs:
        freq = _as_number(freq, "line frequency")
        cycles = freq * length
        if freq <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasurementError(
                f"{freq:.6g} Hz is not on a bin of a {length:.4g} s window")
        bins.append(int(round(cycles)))

    # resample uniformly over exactly one window, at least as densely as the trace
    if points is None:
        inside = np.count_nonzero((time >= start) & (time < start + length))
        points = max(4 * max(bins) + 16, inside, 1024)
    if points <= 2 * max(bins):
        raise MeasurementError("too few points for the highest line")
    grid = start + np.arange(points) * (length / points)
    uniform = np.interp(grid, time, values)

    # correlate with each line
    phase = 2j * np.pi * np.arange(points) / points
    return [float(2.0 * abs(np.mean(uniform * np.exp(-phase * k)))) for k in bins]


@dataclass(frozen=True)
class TwoTone:
    tone_low: float
    tone_high: float
    product_low: float
    product_high: float

    @property
    def im3_low_dbc(self):
        return 20.0 * math.log10(self.product_low / self.tone_low)

    @property
    def im3_high_dbc(self):
        return 20.0 * math.log10(self.product_high / self.tone_high)

    @property
    def im3_dbc(self):
        return max(self.im3_low_dbc, self.im3_high_dbc)


def two_tone(time, values, f_low, f_high, start, length, floor=1e-12):
    """Tones and third-order products of a two-tone test.

    Each product is taken relative to its neighbouring tone (2*f_low - f_high
    against f_low), and im3_dbc is the worse of the two.
    """
    f_low = _as_number(f_low, "lower tone")
    f_high = _as_number(f_high, "upper tone")
    if not 0 < f_low < f_high:
        raise MeasurementError("tones must be positive with f_low < f_high")
    product_low = 2 * f_low - f_high
    product_high = 2 * f_high - f_low
    if product_low <= 0:
        raise MeasurementError("the lower product falls at or below DC")
    tone_low, tone_high, im_low, im_high = spectrum_lines(
        time, values, (f_low, f_high, product_low, product_high), start, length)

    # refuse a missing tone, which would read as a very good IM3
    for level, label in ((tone_low, "lower"), (tone_high, "upper")):
        if level < 1e-6:
            raise MeasurementError(f"the {label} tone is missing ({level:.3g} V)")
    return TwoTone(tone_low, tone_high, max(im_low, floor), max(im_high, floor))


def settling_time(time, values, tolerance, hold=None):
    """Time after which values stay within tolerance of their final value.

    The final value is the last sample. The trace must hold inside the band
    for at least the last hold seconds (default a quarter of the trace), or it
    is taken as never settled and an error is raised.
    """
    time = _as_real_array(time, "time")
    values = _as_real_array(values, "signal")
    if values.shape != time.shape or time.size < 3:
        raise MeasurementError("time and signal must match, three points or more")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must rise")
    tolerance = _as_number(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    span = time[-1] - time[0]
    hold = span / 4 if hold is None else _as_number(hold, "hold")

    # find the last sample outside the band
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]

    # interpolate the crossing back into the band
    before, after = values[last] - final, values[last + 1] - final
    edge = math.copysign(tolerance, before)
    fraction = (before - edge) / (before - after) if before != after else 1.0
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - settled < hold:
        raise MeasurementError(
            f"not settled: inside {tolerance:g} only after {settled:.4g} s, "
            f"less than {hold:.3g} s before the end of the trace")
    return float(settled)
