"""Start-up current against the sizing"""

import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from shivga.benchmath import WaveformError, drift, read_wrdata  # noqa: E402

COLUMNS = ("time", "idd_ua", "iss_ua", "rx_drop", "vdd_half")
MIN_ROWS = 200


@dataclass(frozen=True)
class Record:
    min_span_s: float
    hold_s: float
    final_window_s: float
    supply_column: bool = True


# The slow ramp reaches full supply at 10 ms and the release starts at full
# supply. The last hold_s of each record must be at full supply and still.
# The 1 us ramp's record has no supply column. Its sources reach full supply
# at 1 us, long before the hold, so only its span is checked.
RECORDS = {
    "startup_slow.txt": Record(min_span_s=10.4e-3, hold_s=200e-6, final_window_s=50e-6),
    "startup_release.txt": Record(min_span_s=50e-6, hold_s=20e-6, final_window_s=5e-6),
    "startup.txt": Record(min_span_s=30e-6, hold_s=10e-6, final_window_s=2e-6, supply_column=False),
}
MIN_FINAL_ROWS = 10

# A record whose supply current or Vx still moves by more than 1 % of its
# predicted value over the hold has no end state, so it is judged by its
# farthest point over the hold instead of its end. A block that starts late
# then fails its row with a figure rather than an error.
DRIFT_FRACTION = 0.01
SUPPLY_TOLERANCE_V = 1e-3


class CheckError(Exception):
    pass


# signoff's names of the passive corners, against the tool's
PASSIVES = {"": "typical", "typ": "typical", "typical": "typical", "low": "low", "high": "high"}


def _point_key() -> tuple | None:
    """Process, passives, temperature and supply of this run, or None where signoff gives no point."""
    names = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    if not all(os.environ.get(name) for name in names):
        return None
    try:
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise CheckError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} or SIGNOFF_VDD "
                         f"{os.environ['SIGNOFF_VDD']!r} is not a number") from None
    res = PASSIVES.get(os.environ.get("SIGNOFF_RES", ""), os.environ.get("SIGNOFF_RES"))
    cap = PASSIVES.get(os.environ.get("SIGNOFF_CAP", ""), os.environ.get("SIGNOFF_CAP"))
    return os.environ["SIGNOFF_PROCESS"], res, cap, temp, vdd


def _positive(entry, key: str, where: str) -> float:
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"the sizing report gives {key} = {value!r} at {where}")
    return float(value)


def _prediction(entry, where: str) -> tuple[float, float]:
    return _positive(entry, "iq_ua", where), _positive(entry, "vx_mv", where)


def sized_current(corner: str | None) -> tuple[float, float]:
    """The tool's predicted supply current and Vx at this run's process, passives, temperature and supply.

    A crossing point has only its setting's name as SIGNOFF_CORNER, so the
    prediction is looked up by the point itself wherever signoff gives it, and
    by the corner's name otherwise.
    """
    path = ROOT / os.environ.get("SHIVGA_BUILD", "build") / "reports" / "opamp_corners.json"
    try:
        corners = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"can't read the sizing report {path}: {error}") from None
    if not isinstance(corners, dict):
        raise CheckError(f"{path} is not a table of corners")

    # look the point up where signoff names it
    key = _point_key()
    if key is not None and "points" in corners:
        process, res, cap, temp, vdd = key
        for point in corners["points"]:
            if not isinstance(point, dict):
                raise CheckError(f"{path} holds a garbled point {point!r}")
            if ((point.get("process"), point.get("res"), point.get("cap")) == (process, res, cap)
                    and abs(point.get("temp", math.nan) - temp) < 1e-6 and abs(point.get("vdd", math.nan) - vdd) < 1e-6):
                return _prediction(point, f"{process}, resistors {res}, capacitors {cap}, {temp:g} C, {vdd:g} V")
        raise CheckError(f"{path} holds no prediction for {process}, resistors {res}, capacitors {cap}, "
                         f"{temp:g} C, {vdd:g} V")

    # else by the corner's name
    if not corner:
        raise CheckError("SIGNOFF_CORNER is not set")
    if not isinstance(corners.get(corner), dict):
        raise CheckError(f"{path} holds no corner {corner}")
    return _prediction(corners[corner], corner)


def half_supply() -> float:
    text = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise CheckError(f"SIGNOFF_VDD is {text!r}, not a supply voltage") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise CheckError(f"SIGNOFF_VDD is {text!r}, not a supply voltage")
    return vdd / 2


def find_record(folder: Path) -> tuple[Path, Record]:
    found = [name for name in RECORDS if (folder / name).exists()]
    if len(found) != 1:
        raise CheckError(f"{folder} must hold exactly one of {', '.join(RECORDS)}, "
                         f"it holds {len(found)}")
    return folder / found[0], RECORDS[found[0]]


def check(folder: Path, corner: str | None) -> tuple[float, float]:
    sized, sized_vx = sized_current(corner)
    supply = half_supply()
    path, record = find_record(folder)

    # read the waveforms
    try:
        columns = read_wrdata(path, MIN_ROWS)
    except WaveformError as error:
        raise CheckError(str(error)) from None
    missing = [name for name in COLUMNS if name not in columns and (record.supply_column or name != "vdd_half")]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    times = columns["time"]
    if np.any(np.diff(times) < 0):
        raise CheckError(f"{path} has its time points out of order")
    span = times[-1] - times[0]
    if span < record.min_span_s:
        raise CheckError(f"{path} spans {span * 1e3:.4g} ms, at least "
                         f"{record.min_span_s * 1e3:.4g} ms are needed")

    # insist on full supply over the hold
    if record.supply_column:
        hold = times >= times[-1] - record.hold_s
        worst = float(np.max(np.abs(columns["vdd_half"][hold] - supply)))
        if worst > SUPPLY_TOLERANCE_V:
            raise CheckError(f"VDD is {worst * 1e3:.4g} mV away from {supply:.4g} V "
                             f"in the last {record.hold_s * 1e6:.4g} us")

    # average the end of the record
    final = times >= times[-1] - record.final_window_s
    if np.count_nonzero(final) < MIN_FINAL_ROWS:
        raise CheckError(f"{path} holds {np.count_nonzero(final)} rows in the last "
                         f"{record.final_window_s * 1e6:.4g} us, at least {MIN_FINAL_ROWS} are needed")
    ends = {name: float(np.mean(columns[name][final])) for name in ("idd_ua", "iss_ua", "rx_drop")}
    for name, value in ends.items():
        print(f"startup_check: {name} ends at {value:.6g}")

    # A bias cell held in its cascode-gate state draws nearly its sized supply
    # current with VDDP at VDD, so Vx is judged too.
    hold = times >= times[-1] - record.hold_s
    figures = []
    for name, scale, predicted, unit in (("idd_ua", 1.0, sized, "uA"), ("rx_drop", 1e3, sized_vx, "mV")):
        deviation = (ends[name] * scale - predicted) / predicted * 100
        moved = drift(times, columns[name] * scale, record.hold_s)
        if moved > DRIFT_FRACTION * predicted:
            farthest = float(np.max(np.abs(columns[name][hold] * scale - predicted))) / predicted * 100
            print(f"startup_check: {name} still moves by {moved:.4g} {unit} over the last "
                  f"{record.hold_s * 1e6:.4g} us, so its farthest point there is judged, {farthest:.3g} %")
            deviation = max(abs(deviation), farthest)
        print(f"startup_check: {path.name} at {corner}, {name} against {predicted:.6g} {unit} predicted, "
              f"deviation {deviation:+.3g} %")
        figures.append(abs(deviation))
    return figures[0], figures[1]


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        error_pct, vx_error_pct = check(folder, os.environ.get("SIGNOFF_CORNER"))
    except (CheckError, WaveformError) as error:
        print(f"startup_check: {error}", file=sys.stderr)
        return 1
    print(f"iq_error_pct = {error_pct:.4g}")
    print(f"vx_error_pct = {vx_error_pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
