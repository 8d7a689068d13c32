"""Output swing against the drive"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from shivga.benchmath import WaveformError, read_wrdata  # noqa: E402

RECORD = "swing.txt"
COLUMNS = ("v(drive)", "vd", "iinp", "iinn")
MIN_ROWS = 200

# The drive is in units of the full-swing current. The record must run from
# -3 to +3 in rising order, with no step wider than a twentieth of a unit.
SPAN = 3.0
SPAN_TOLERANCE = 0.02
MAX_STEP = 0.05

# The transresistance is fitted where the output is far from its rails.
LINEAR_SPAN = 0.4
MIN_LINEAR_ROWS = 10

# An output on the wrong side of zero by less than 10 mV is taken as offset.
SIDE_TOLERANCE_V = 0.01

# Beyond 2 units the output must have stopped following the drive. A linear
# output would move by vdd over that unit, a clipped one may move by 5 % of it.
OUTER = 2.0
PLATEAU_FRACTION = 0.05


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Swing:
    foldback_mv: float
    wrong_side_mv: float
    plateau_rise_mv: float
    slope_kohm: float
    high_v: float
    low_v: float


def supply() -> float:
    text = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise CheckError(f"SIGNOFF_VDD is {text!r}, not a supply voltage") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise CheckError(f"SIGNOFF_VDD is {text!r}, not a supply voltage")
    return vdd


def largest_rise(values: np.ndarray) -> float:
    """Largest increase from any sample to a later one."""
    return float(np.max(values - np.minimum.accumulate(values)))


def largest_fall(values: np.ndarray) -> float:
    """Largest decrease from any sample to a later one."""
    return float(np.max(np.maximum.accumulate(values) - values))


def measure(path: Path) -> Swing:
    # read the sweep
    try:
        columns = {name.lower(): values for name, values in read_wrdata(path, MIN_ROWS).items()}
    except WaveformError as error:
        raise CheckError(str(error)) from None
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    drive, vd = columns["v(drive)"], columns["vd"]

    # insist on one rising sweep over the whole span
    steps = np.diff(drive)
    if np.any(steps <= 0):
        raise CheckError(f"{path} does not hold one rising sweep of the drive")
    if drive[0] > -SPAN + SPAN_TOLERANCE or drive[-1] < SPAN - SPAN_TOLERANCE:
        raise CheckError(f"{path} sweeps the drive from {drive[0]:.4g} to {drive[-1]:.4g}, "
                         f"it must run from {-SPAN:g} to {SPAN:g}")
    if steps.max() > MAX_STEP:
        raise CheckError(f"{path} steps the drive by up to {steps.max():.3g}, at most {MAX_STEP:g} is allowed")

    # fit the transresistance to the currents that reached the summing nodes
    linear = np.abs(drive) <= LINEAR_SPAN
    if np.count_nonzero(linear) < MIN_LINEAR_ROWS:
        raise CheckError(f"{path} holds {np.count_nonzero(linear)} rows within {LINEAR_SPAN:g} of zero drive, "
                         f"at least {MIN_LINEAR_ROWS} are needed")
    current = (columns["iinp"] - columns["iinn"]) / 2
    slope = float(np.polyfit(current[linear], vd[linear], 1)[0])

    # compare each side of zero with the sign of the drive
    wrong = np.concatenate((-vd[drive > 0], vd[drive < 0], [0.0]))

    # the output must never fall as the drive rises, and must stop rising near each end
    outer = [vd[drive <= -OUTER], vd[drive >= OUTER]]
    return Swing(foldback_mv=largest_fall(vd) * 1e3,
                 wrong_side_mv=float(wrong.max()) * 1e3,
                 plateau_rise_mv=max(largest_rise(part) for part in outer) * 1e3,
                 slope_kohm=slope / 1e3,
                 high_v=float(vd.max()),
                 low_v=float(vd.min()))


def verdict(swing: Swing, vdd: float) -> list[str]:
    """What makes the sweep fail apart from its fold-back, which its row judges."""
    faults = []
    if swing.wrong_side_mv > SIDE_TOLERANCE_V * 1e3:
        faults.append(f"the output lies {swing.wrong_side_mv:.4g} mV on the wrong side of zero "
                      f"for the sign of its drive")
    if swing.plateau_rise_mv > PLATEAU_FRACTION * vdd * 1e3:
        faults.append(f"the output still rises by {swing.plateau_rise_mv:.4g} mV beyond {OUTER:g} units of drive, "
                      f"so it reaches no plateau")
    return faults


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = supply()
        swing = measure(folder / RECORD)
    except CheckError as error:
        print(f"swing_check: {error}", file=sys.stderr)
        return 1

    # report the sweep
    print(f"swing_check: vd from {swing.low_v:.4g} V to {swing.high_v:.4g} V, "
          f"transresistance {swing.slope_kohm:.5g} kOhm")
    print(f"foldback_mv = {swing.foldback_mv:.4g}")
    print(f"wrong_side_mv = {swing.wrong_side_mv:.4g}")
    print(f"plateau_rise_mv = {swing.plateau_rise_mv:.4g}")
    print(f"slope_kohm = {swing.slope_kohm:.5g}")
    print(f"swing_high_v = {swing.high_v:.4g}")
    print(f"swing_low_v = {swing.low_v:.4g}")

    faults = verdict(swing, vdd)
    for fault in faults:
        print(f"swing_check: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
