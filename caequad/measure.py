"""LO measurements"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

SAMPLES_PER_PERIOD = 128


class MeasureError(ValueError):
    pass


def _window(time, wave, frequency, start):
    """Whole periods of one waveform from start to the end of the record, on a uniform grid."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and waveform must be equal one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("the record holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasureError(f"frequency {frequency} is not positive")
    period = 1.0 / frequency
    periods = math.floor((time[-1] - start) / period + 1e-9)
    if start < time[0] or periods < 1:
        raise MeasureError(f"the record holds no whole period after {start:g} s")
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) * (period / SAMPLES_PER_PERIOD)
    return grid, CubicSpline(time, wave)(grid)


def phasor(time, wave, frequency, start):
    """Complex amplitude A of the fundamental, with wave = |A| cos(w t + angle(A))."""
    grid, samples = _window(time, wave, frequency, start)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def mean(time, wave, frequency, start):
    """Average over whole periods from start."""
    return float(np.mean(_window(time, wave, frequency, start)[1]))


def wrap(degrees):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(degrees + 180.0, 360.0)
    folded = folded + 360.0 if folded <= 0 else folded
    return folded - 180.0


def imbalance(i_phasor, q_phasor):
    """Amplitude error in dB (I over Q) and phase error in degrees from I leading Q by 90."""
    if abs(i_phasor) == 0 or abs(q_phasor) == 0:
        raise MeasureError("a phase has no fundamental")
    amplitude_db = 20.0 * math.log10(abs(i_phasor) / abs(q_phasor))
    lead = wrap(math.degrees(np.angle(i_phasor) - np.angle(q_phasor)))
    if lead < 0:
        raise MeasureError(f"I lags Q by {-lead:.2f} degrees; the phase order is reversed")
    return amplitude_db, lead - 90.0


def irr_db(amplitude_db, phase_deg):
    """Image rejection ratio from the amplitude and phase errors."""
    if not (math.isfinite(amplitude_db) and math.isfinite(phase_deg)):
        raise MeasureError("imbalance is not finite")
    gain = 10.0 ** (amplitude_db / 20.0)
    cosine = math.cos(math.radians(phase_deg))
    image = gain * gain - 2.0 * gain * cosine + 1.0
    if image <= 0:
        return math.inf
    return 10.0 * math.log10((gain * gain + 2.0 * gain * cosine + 1.0) / image)


def worst(values, larger_is_worse):
    """The worst of several figures; a missing or garbled one fails."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{value!r} is not a finite number")
    return max(values) if larger_is_worse else min(values)


def zero_phase(points):
    """Output phase where the reading crosses zero, interpolated in (reading, phase) pairs.

    points maps code to (reading in volts, phase error in degrees). The pair of adjacent codes whose
    readings change sign is used; without one, the two readings nearest zero are extrapolated.
    Returns (phase, fractional code, bracketed).
    """
    if len(points) < 2:
        raise MeasureError(f"{len(points)} reading(s); the zero needs two")
    for code, pair in points.items():
        if not isinstance(pair, tuple) or len(pair) != 2:
            raise MeasureError(f"the point at code {code} is {pair!r}, not (reading, phase)")
        worst([pair[0], pair[1]], larger_is_worse=True)
    codes = sorted(points)
    pairs = [(low, high) for low, high in zip(codes, codes[1:]) if points[low][0] * points[high][0] <= 0]
    bracketed = bool(pairs)
    if bracketed:
        low, high = pairs[0]
    else:
        low, high = sorted(sorted(codes, key=lambda code: abs(points[code][0]))[:2])
    (reading_low, phase_low), (reading_high, phase_high) = points[low], points[high]
    if reading_high == reading_low:
        raise MeasureError(f"codes {low} and {high} read the same; no slope")
    fraction = -reading_low / (reading_high - reading_low)
    return phase_low + fraction * (phase_high - phase_low), low + fraction * (high - low), bracketed
