"""Bench waveform figures"""

from __future__ import annotations

import math
from collections.abc import Iterable, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class NotSettled(WaveformError):
    pass


@dataclass(frozen=True)
class Watch:
    name: str
    values: Sequence[float]
    final: float
    tolerance_abs: float | None = None
    tolerance_rel: float | None = None


def _checked(times, values) -> tuple[np.ndarray, np.ndarray]:
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or values.shape != times.shape:
        raise WaveformError(f"{values.shape} values against {times.shape} time points")
    if times.size < 2:
        raise WaveformError(f"{times.size} time points, at least 2 are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise WaveformError("waveform holds nan or inf")
    if np.any(np.diff(times) < 0):
        raise WaveformError("time points are not in order")
    return times, values


def band_width(final: float, tolerance_abs: float | None = None,
               tolerance_rel: float | None = None) -> float:
    """Half width of the band around final, from exactly one of the tolerances."""
    if (tolerance_abs is None) == (tolerance_rel is None):
        raise WaveformError("give exactly one of tolerance_abs and tolerance_rel")
    width = tolerance_abs if tolerance_abs is not None else tolerance_rel * abs(final)
    if not (math.isfinite(width) and width > 0):
        raise WaveformError(f"band of {width} around {final} is empty")
    return width


def settle_time(times, values, final: float, tolerance_abs: float | None = None,
                tolerance_rel: float | None = None, hold: float = 0.0) -> float:
    """Time after which values stay within the band around final.

    The last exit from the band is interpolated linearly between samples. The
    band must also hold for at least `hold` before the end of the record,
    else NotSettled is raised.
    """
    times, values = _checked(times, values)
    width = band_width(final, tolerance_abs, tolerance_rel)
    error = values - final
    outside = np.abs(error) > width

    # find the last sample out of the band
    if not outside.any():
        settled = float(times[0])
    elif outside[-1]:
        raise NotSettled(f"still {abs(error[-1]):.4g} from {final:.4g} at the end, band {width:.4g}")
    else:
        last = int(np.flatnonzero(outside)[-1])
        edge = math.copysign(width, error[last])
        t0, t1 = times[last], times[last + 1]
        e0, e1 = error[last], error[last + 1]
        settled = float(t0 + (t1 - t0) * (e0 - edge) / (e0 - e1))

    # insist on a stretch in the band before the end
    if times[-1] - settled < hold:
        raise NotSettled(f"in the band only from {settled:.4g}, less than {hold:.4g} before the end")
    return settled


def drift(times, values, window: float) -> float:
    """Peak-to-peak change of values over the last `window` of the record."""
    times, values = _checked(times, values)
    if times[-1] - times[0] < window:
        raise WaveformError(f"record of {times[-1] - times[0]:.4g} is shorter than the window {window:.4g}")
    tail = values[times >= times[-1] - window]
    return float(tail.max() - tail.min())


def latest_settle(times, watches: Iterable[Watch], hold: float = 0.0) -> tuple[float, str]:
    """Settle time of the slowest watched signal, and its name."""
    latest = None
    for watch in watches:
        try:
            settled = settle_time(times, watch.values, watch.final, watch.tolerance_abs,
                                  watch.tolerance_rel, hold)
        except NotSettled as error:
            raise NotSettled(f"{watch.name}: {error}") from None
        if latest is None or settled > latest[0]:
            latest = (settled, watch.name)
    if latest is None:
        raise WaveformError("nothing to watch")
    return latest


def read_wrdata(path: Path, min_rows: int = 2) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")

    # the first row names the columns
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} is garbled: {error}") from None
    if rows.size == 0 or rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveformError(f"{path} does not hold {len(names)} columns under its header")
    if len(rows) < min_rows:
        raise WaveformError(f"{path} holds {len(rows)} rows, at least {min_rows} are needed")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path} holds nan or inf")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} repeats a column name")
    return {name: rows[:, index] for index, name in enumerate(names)}


@dataclass(frozen=True)
class StepFigures:
    step: float
    overshoot_pct: float
    crossings: int
    settle: float


def step_figures(times, values, step_time: float, min_step: float, final: float | None = None,
                 tolerance_abs: float | None = None, tolerance_rel: float | None = None,
                 hold: float = 0.0, deadband_rel: float = 0.01) -> StepFigures:
    """Size, overshoot, ringing and settle time of a step starting at step_time.

    The step is measured from the last sample before step_time to final,
    which defaults to the last sample. A crossing of final is counted only
    when the signal moves from one side of a deadband of `deadband_rel` times
    the step to the other, so that simulator noise around a settled value
    is not counted as ringing. The settle time is taken from step_time.
    """
    times, values = _checked(times, values)
    if not (math.isfinite(step_time) and math.isfinite(min_step) and min_step > 0):
        raise WaveformError(f"step at {step_time!r} with a floor of {min_step!r} can't be judged")
    if not (math.isfinite(deadband_rel) and 0 <= deadband_rel < 1):
        raise WaveformError(f"deadband of {deadband_rel!r} steps can't be used")

    # split the record at the step
    before = int(np.searchsorted(times, step_time, side="left")) - 1
    if before < 0:
        raise WaveformError(f"record starts at {times[0]:.4g}, not before the step at {step_time:.4g}")
    if len(times) - before - 1 < 2:
        raise WaveformError(f"record ends at {times[-1]:.4g}, too soon after the step at {step_time:.4g}")
    final = float(values[-1]) if final is None else float(final)
    if not math.isfinite(final):
        raise WaveformError(f"final value {final} can't be used")
    step = final - float(values[before])
    if abs(step) < min_step:
        raise WaveformError(f"step of {step:.4g} is smaller than the floor of {min_step:.4g}")
    after_times, after = times[before + 1:], values[before + 1:]

    # overshoot beyond final in the direction of the step
    direction = math.copysign(1.0, step)
    excess = (after - final) * direction
    overshoot = max(0.0, float(excess.max())) / abs(step) * 100.0

    # count moves across the deadband, starting on the side before the step
    deadband = deadband_rel * abs(step)
    sides = np.sign(excess) * (np.abs(excess) > deadband)
    sides = np.concatenate(([-1.0], sides[sides != 0]))
    crossings = int(np.count_nonzero(np.diff(sides)))

    settled = settle_time(after_times, after, final, tolerance_abs, tolerance_rel, hold)
    return StepFigures(step, overshoot, crossings, settled - step_time)


def rings(figures: StepFigures, max_overshoot_pct: float = 10.0, max_crossings: int = 1) -> bool:
    """True when the step overshoots or crosses its final value too often."""
    return figures.overshoot_pct > max_overshoot_pct or figures.crossings > max_crossings
