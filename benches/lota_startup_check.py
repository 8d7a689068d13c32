"""LOTA start-up current against the sizing"""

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

CURRENTS = ("input_p_ua", "input_n_ua")
COLUMNS = ("time", *CURRENTS, "vdd_half", "vx")
MIN_ROWS = 200


@dataclass(frozen=True)
class Record:
    min_span_s: float
    hold_s: float
    final_window_s: float


# The 1 us ramp and the release end at full supply after 40 us and 60 us, the
# slow ramp 500 us after it reaches full supply at 10 ms.
RECORDS = {
    "lota_startup.txt": Record(min_span_s=39e-6, hold_s=10e-6, final_window_s=2e-6),
    "lota_startup_slow.txt": Record(min_span_s=10.4e-3, hold_s=200e-6, final_window_s=50e-6),
    "lota_startup_release.txt": Record(min_span_s=50e-6, hold_s=20e-6, final_window_s=5e-6),
}
MIN_FINAL_ROWS = 10

# A current that still moves by more than 1 % of IQ over the hold has no end
# state to judge, so the record is refused.
DRIFT_FRACTION = 0.01
SUPPLY_TOLERANCE_V = 1e-3

# signoff's names of the passive corners, against the tool's
PASSIVES = {"typ": "typical", "typical": "typical", "low": "low", "high": "high"}


class CheckError(Exception):
    pass


def point_of_run() -> tuple[str, str, str, float, float]:
    """Process, passives, temperature and supply that signoff gives this run."""
    names = ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CheckError(f"{', '.join(missing)} not set, so the run has no point to look up")
    values = {name: os.environ[name] for name in names}
    try:
        temp, vdd = float(values["SIGNOFF_TEMP"]), float(values["SIGNOFF_VDD"])
    except ValueError:
        raise CheckError(f"SIGNOFF_TEMP {values['SIGNOFF_TEMP']!r} or SIGNOFF_VDD "
                         f"{values['SIGNOFF_VDD']!r} is not a number") from None
    if not (math.isfinite(temp) and math.isfinite(vdd) and vdd > 0):
        raise CheckError(f"SIGNOFF_TEMP {temp!r} and SIGNOFF_VDD {vdd!r} are no operating point")
    res, cap = values["SIGNOFF_RES"], values["SIGNOFF_CAP"]
    if res not in PASSIVES or cap not in PASSIVES:
        raise CheckError(f"passive corners {res!r} and {cap!r} are not known")
    return values["SIGNOFF_PROCESS"], PASSIVES[res], PASSIVES[cap], temp, vdd


def predicted_iq(point) -> float:
    """The tool's IQ of the LOTA's LCCUs at this point, in uA."""
    path = ROOT / os.environ.get("SHIVGA_BUILD", "build") / "reports" / "lota.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"can't read the sizing report {path}: {error}") from None
    points = report.get("points") if isinstance(report, dict) else None
    if not isinstance(points, list):
        raise CheckError(f"{path} holds no list of points")

    # find the one entry of this point
    process, res, cap, temp, vdd = point
    where = f"{process}, resistors {res}, capacitors {cap}, {temp:g} C, {vdd:g} V"
    found = []
    for entry in points:
        if not isinstance(entry, dict):
            raise CheckError(f"{path} holds a garbled point {entry!r}")
        try:
            same = ((entry["process"], entry["res"], entry["cap"]) == (process, res, cap)
                    and abs(float(entry["temp"]) - temp) < 1e-6 and abs(float(entry["vdd"]) - vdd) < 1e-6)
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{path} holds a garbled point {entry!r}") from None
        if same:
            found.append(entry)
    if len(found) != 1:
        raise CheckError(f"{path} holds {len(found)} predictions for {where}, exactly one is needed")

    value = found[0].get("iq_ua")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"the sizing report gives iq_ua = {value!r} at {where}")
    return float(value)


def find_record(folder: Path) -> tuple[Path, Record]:
    found = [name for name in RECORDS if (folder / name).exists()]
    if len(found) != 1:
        raise CheckError(f"{folder} must hold exactly one of {', '.join(RECORDS)}, it holds {len(found)}")
    return folder / found[0], RECORDS[found[0]]


def check(folder: Path) -> float:
    point = point_of_run()
    iq = predicted_iq(point)
    supply = point[4] / 2
    path, record = find_record(folder)

    # read the waveforms
    columns = read_wrdata(path, MIN_ROWS)
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise CheckError(f"{path} lacks {', '.join(missing)}")
    times = columns["time"]
    if np.any(np.diff(times) < 0):
        raise CheckError(f"{path} has its time points out of order")
    span = times[-1] - times[0]
    if span < record.min_span_s:
        raise CheckError(f"{path} spans {span * 1e6:.4g} us, at least {record.min_span_s * 1e6:.4g} us are needed")

    # insist on full supply over the hold
    hold = times >= times[-1] - record.hold_s
    worst = float(np.max(np.abs(columns["vdd_half"][hold] - supply)))
    if worst > SUPPLY_TOLERANCE_V:
        raise CheckError(f"VDD is {worst * 1e3:.4g} mV away from {supply:.4g} V "
                         f"in the last {record.hold_s * 1e6:.4g} us")

    # refuse a current that is still moving
    for name in CURRENTS:
        moved = drift(times, columns[name], record.hold_s)
        if moved > DRIFT_FRACTION * iq:
            raise CheckError(f"{name} still moves by {moved:.4g} uA over the last "
                             f"{record.hold_s * 1e6:.4g} us, against {iq:.6g} uA predicted")

    # average the end of the record
    final = times >= times[-1] - record.final_window_s
    if np.count_nonzero(final) < MIN_FINAL_ROWS:
        raise CheckError(f"{path} holds {np.count_nonzero(final)} rows in the last "
                         f"{record.final_window_s * 1e6:.4g} us, at least {MIN_FINAL_ROWS} are needed")
    print(f"lota_startup_check: {path.name}, predicted iq_ua {iq:.6g}")
    print(f"lota_startup_check: vx ends at {float(np.mean(columns['vx'][final])) * 1e3:.5g} mV")
    deviations = []
    for name in CURRENTS:
        end = float(np.mean(columns[name][final]))
        deviations.append(abs(end - iq) / iq * 100)
        print(f"lota_startup_check: {name} ends at {end:.6g}, deviation {(end - iq) / iq * 100:+.4g} %")
    return max(deviations)


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        error_pct = check(folder)
    except (CheckError, WaveformError) as error:
        print(f"lota_startup_check: {error}", file=sys.stderr)
        return 1
    print(f"iq_error_pct = {error_pct:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
