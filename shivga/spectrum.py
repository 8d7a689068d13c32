"""Harmonic distortion"""

from __future__ import annotations

import math
import numbers

import numpy as np

from .benchmath import WaveformError, _checked

# The window is resampled onto 4096 points, so harmonic H of a P-period
# window must satisfy H * P < 2048.
GRID_POINTS = 4096

# A fundamental below this fraction of the largest sample is taken as absent.
MIN_FUNDAMENTAL = 1e-9


def _whole(name: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise WaveformError(f"{name} is {value!r}, a whole number of at least {least} is needed")
    return int(value)


def harmonic_amplitudes(times, values, frequency: float, periods: int, harmonics: int = 10,
                        points: int = GRID_POINTS) -> np.ndarray:
    """Peak amplitudes of harmonics 0..harmonics over the last `periods` periods.

    The window is resampled by linear interpolation onto `points` uniform
    points, the last point one grid step short of the end, so that every
    harmonic falls on its own FFT bin. Index 0 holds the mean.
    """
    times, values = _checked(times, values)
    periods = _whole("periods", periods, 1)
    harmonics = _whole("harmonics", harmonics, 2)
    points = _whole("points", points, 16)
    if isinstance(frequency, bool) or not isinstance(frequency, numbers.Real) \
            or not (math.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"frequency is {frequency!r}, not a positive frequency")
    if np.any(np.diff(times) <= 0):
        raise WaveformError("time points do not increase")
    if harmonics * periods >= points // 2:
        raise WaveformError(f"harmonic {harmonics} of {periods} periods is above the Nyquist "
                            f"frequency of {points} points")

    # cut the last whole periods, allowing for rounding of the start time
    span = periods / frequency
    start = times[-1] - span
    if start < times[0] - 1e-9 * span:
        raise WaveformError(f"record of {times[-1] - times[0]:.4g} s is shorter than "
                            f"{periods} periods of {span / periods:.4g} s")

    # resample and transform
    grid = start + np.arange(points) * (span / points)
    samples = np.interp(grid, times, values)
    spectrum = np.abs(np.fft.rfft(samples)) * (2.0 / points)
    spectrum[0] /= 2.0
    return spectrum[: (harmonics + 1) * periods : periods]


def thd(times, values, frequency: float, periods: int, harmonics: int = 10,
        points: int = GRID_POINTS) -> float:
    """Harmonics 2..harmonics over the fundamental, as an RMS sum in percent."""
    amplitudes = harmonic_amplitudes(times, values, frequency, periods, harmonics, points)
    largest = float(np.max(np.abs(values)))
    if not amplitudes[1] > MIN_FUNDAMENTAL * largest:
        raise WaveformError(f"no fundamental at {frequency:.4g} Hz")
    return float(100.0 * math.sqrt(np.sum(amplitudes[2:] ** 2)) / amplitudes[1])
