"""LOTA start-up current check"""

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "benches" / "lota_startup_check.py"
BENCHES = ("lota_startup", "lota_startup_slow", "lota_startup_release")
COLUMNS = ("input_p_ua", "input_n_ua", "vdd_half", "vx")
TT = ("tt", "typ", "typ", "27", "1.2")
REPORT = {"r": 99911.3, "points": [
    {"process": "tt", "res": "typical", "cap": "typical", "temp": 27.0, "vdd": 1.2, "iq_ua": 2.7066},
    {"process": "ss", "res": "high", "cap": "high", "temp": 0.0, "vdd": 1.08, "iq_ua": 2.1189},
    {"process": "ss", "res": "typical", "cap": "typical", "temp": 0.0, "vdd": 1.08, "iq_ua": 2.436}]}


def limits(bench):
    rows = tomllib.loads((ROOT / "signoff" / "startup_study.toml").read_text())["spec"]
    return [row["max"] for row in rows if row["figure"] == f"{bench}.iq_error_pct"]


def tolerance(bench, loosest=False):
    return max(limits(bench)) if loosest else limits(bench)[0]


def write_record(folder, bench, input_p, input_n=None, vdd=1.2, stop=None, tau=None, columns=COLUMNS, creep=0.0):
    # 1 us ramp on a 10 ns grid, slow ramp on a 2 us grid, release on a 20 ns grid
    input_n = input_p if input_n is None else input_n
    if bench == "lota_startup":
        times = np.linspace(0.0, stop or 40e-6, 4001)
        supply = vdd / 2 * np.minimum(times / 1e-6, 1.0)
        rise = 1.0 - np.exp(-times / (tau or 1e-6))
    elif bench == "lota_startup_slow":
        times = np.linspace(0.0, stop or 10.5e-3, 5251)
        supply = vdd / 2 * np.minimum(times / 10e-3, 1.0)
        rise = 1.0 - np.exp(-times / (tau or 0.3e-3))
    else:
        times = np.linspace(0.0, stop or 60e-6, 3001)
        supply = np.full_like(times, vdd / 2)
        rise = 1.0 - np.exp(-times / (tau or 1e-6))
    rise *= 1 + creep * (times - times[-1])
    traces = {"input_p_ua": input_p * rise, "input_n_ua": input_n * rise, "vdd_half": supply, "vx": 0.33 * rise}
    rows = np.column_stack([times] + [traces[name] for name in columns])
    text = " ".join(("time",) + tuple(columns)) + "\n"
    text += "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    path = folder / f"{bench}.txt"
    path.write_text(text)
    return path


def run_check(folder, point=TT, report=None, raw=None):
    (folder / "reports").mkdir(exist_ok=True)
    (folder / "reports" / "lota.json").write_text(raw if raw is not None else json.dumps(report or REPORT))
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SHIVGA_BUILD=str(folder))
    for name, value in zip(("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP", "SIGNOFF_VDD"), point):
        env.pop(name, None)
        if value is not None:
            env[name] = value
    result = subprocess.run([sys.executable, str(CHECK)], env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("iq_error_pct = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def refused(result):
    assert result.returncode != 0
    assert "iq_error_pct" not in result.stdout
    assert result.stderr.strip()


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("side", ["p", "n"])
def test_tolerance_edges(tmp_path, bench, sign, side):
    for limit, offset, inside in ((limit, offset, inside) for limit in sorted(set(limits(bench)))
                                  for offset, inside in ((-0.1, True), (0.1, False))):
        print(f"{bench}, input {side} {sign * (limit + offset):+.1f} % from IQ, the other 1 % off")
        off = 2.7066 * (1 + sign * (limit + offset) / 100)
        near = 2.7066 * 1.01
        write_record(tmp_path, bench, *((off, near) if side == "p" else (near, off)))
        value = figure(run_check(tmp_path))
        assert value == pytest.approx(limit + offset, abs=0.01)
        assert (value <= limit) is inside


def test_hand_calculation(tmp_path):
    # 2.16564 uA at ss_cold_low, from the schematic run of the 1 us ramp
    print("both inputs ending at 2.16564 uA against 2.1189 uA predicted at ss, high passives, 0 C, 1.08 V")
    write_record(tmp_path, "lota_startup", 2.16564, vdd=1.08)
    expected = abs(2.16564 - 2.1189) / 2.1189 * 100
    print(f"hand figure {expected:.4f} %")
    assert figure(run_check(tmp_path, point=("ss", "high", "high", "0", "1.08"))) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("state, current", [("no current", 1e-4), ("VDDP held at VDD", 6.005)])
def test_cell_that_did_not_start_fails_the_row(tmp_path, bench, state, current):
    # 6.005 uA is VDD / R at 1.2 V, the current of an LCCU whose VDDP stays at VDD
    print(f"{bench}, {state}: both inputs end at {current} uA against 2.7066 uA")
    write_record(tmp_path, bench, current)
    assert figure(run_check(tmp_path)) > tolerance(bench, loosest=True)


def test_point_by_its_own_passives(tmp_path):
    print("ss at 0 C and 1.08 V is judged against its own passive setting, and typ names the typical one")
    write_record(tmp_path, "lota_startup_release", 2.436, vdd=1.08)
    assert figure(run_check(tmp_path, point=("ss", "typ", "typ", "0", "1.08"))) == pytest.approx(0.0, abs=1e-3)
    assert figure(run_check(tmp_path, point=("ss", "high", "high", "0", "1.08"))) > 10


@pytest.mark.parametrize("point", [
    ("ss", "low", "low", "0", "1.08"), ("ss", "high", "high", "85", "1.08"), ("ff", "high", "high", "0", "1.08"),
    ("tt", "typ", "typ", "27", "1.32"),
])
def test_point_missing_from_the_report(tmp_path, point):
    print(f"no prediction for {point}: refused")
    write_record(tmp_path, "lota_startup_release", 2.7066)
    refused(run_check(tmp_path, point=point))


@pytest.mark.parametrize("point", [
    (None, "typ", "typ", "27", "1.2"), ("tt", None, "typ", "27", "1.2"), ("tt", "typ", None, "27", "1.2"),
    ("tt", "typ", "typ", None, "1.2"), ("tt", "typ", "typ", "27", None), ("tt", "typ", "typ", "warm", "1.2"),
    ("tt", "typ", "typ", "27", "high"), ("tt", "typ", "typ", "27", "-1.2"), ("tt", "mid", "typ", "27", "1.2"),
])
def test_refuses_without_a_point(tmp_path, point):
    print(f"refusing the run's settings {point}")
    write_record(tmp_path, "lota_startup_release", 2.7066)
    refused(run_check(tmp_path, point=point))


@pytest.mark.parametrize("case", [
    "not JSON", "no points", "points not a list", "garbled point", "point without temp", "twice the point",
    "iq_ua missing", "iq_ua zero", "iq_ua text", "iq_ua true",
])
def test_refuses_a_broken_report(tmp_path, case):
    print(f"refusing a sizing report: {case}")
    write_record(tmp_path, "lota_startup_release", 2.7066)
    tt = dict(REPORT["points"][0])
    reports = {
        "no points": {"r": 99911.3},
        "points not a list": {"points": {"tt": tt}},
        "garbled point": {"points": [tt, "ss high high 0 1.08"]},
        "point without temp": {"points": [{key: value for key, value in tt.items() if key != "temp"}]},
        "twice the point": {"points": [tt, dict(tt, iq_ua=2.8)]},
        "iq_ua missing": {"points": [{key: value for key, value in tt.items() if key != "iq_ua"}]},
        "iq_ua zero": {"points": [dict(tt, iq_ua=0.0)]},
        "iq_ua text": {"points": [dict(tt, iq_ua="2.7066")]},
        "iq_ua true": {"points": [dict(tt, iq_ua=True)]},
    }
    if case == "not JSON":
        refused(run_check(tmp_path, raw='{"points": [{"iq_ua": '))
    else:
        refused(run_check(tmp_path, report=reports[case]))


def test_refuses_a_missing_report(tmp_path):
    print("refusing a run with no sizing report")
    write_record(tmp_path, "lota_startup_release", 2.7066)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SHIVGA_BUILD=str(tmp_path / "nothing"),
               SIGNOFF_PROCESS="tt", SIGNOFF_RES="typ", SIGNOFF_CAP="typ", SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, str(CHECK)], env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    refused(result)


@pytest.mark.parametrize("case", [
    "missing", "empty", "garbled", "too few rows", "short span", "no input_n_ua", "no vdd_half",
    "two records", "still moving", "supply low", "time backwards",
])
@pytest.mark.parametrize("bench", BENCHES)
def test_refuses_bad_records(tmp_path, bench, case):
    print(f"refusing a {bench} record: {case}")
    path = tmp_path / f"{bench}.txt"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        lines = write_record(tmp_path, bench, 2.7066).read_text().splitlines()
        lines[1500] = lines[1500].replace("e", "#", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "too few rows":
        lines = write_record(tmp_path, bench, 2.7066).read_text().splitlines()
        path.write_text("\n".join(lines[:1] + lines[-100:]) + "\n")
    elif case == "short span":
        write_record(tmp_path, bench, 2.7066, stop={"lota_startup": 30e-6, "lota_startup_slow": 10.2e-3,
                                                     "lota_startup_release": 40e-6}[bench])
    elif case == "no input_n_ua":
        write_record(tmp_path, bench, 2.7066, columns=("input_p_ua", "vdd_half", "vx"))
    elif case == "no vdd_half":
        write_record(tmp_path, bench, 2.7066, columns=("input_p_ua", "input_n_ua", "vx"))
    elif case == "two records":
        write_record(tmp_path, bench, 2.7066)
        other = next(name for name in BENCHES if name != bench)
        write_record(tmp_path, other, 2.7066)
    elif case == "still moving":
        # 1.5 % over each record's hold
        hold = {"lota_startup": 10e-6, "lota_startup_slow": 200e-6, "lota_startup_release": 20e-6}[bench]
        write_record(tmp_path, bench, 2.7066, creep=0.015 / hold)
    elif case == "supply low":
        write_record(tmp_path, bench, 2.7066, vdd=1.19)
    elif case == "time backwards":
        lines = write_record(tmp_path, bench, 2.7066).read_text().splitlines()
        lines[-2], lines[-1] = lines[-1], lines[-2]
        path.write_text("\n".join(lines) + "\n")
    refused(run_check(tmp_path))


def test_build_points_agree_with_the_corners():
    path = ROOT / os.environ.get("SHIVGA_BUILD", "build") / "reports" / "lota.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views first")
    report = json.loads(path.read_text())
    limits = tomllib.loads((ROOT / "signoff" / "opamp.limits.toml").read_text())["corner"]
    corners_path = path.parent / "opamp_corners.json"
    vx_mv = json.loads(corners_path.read_text())["tt"]["vx_mv"]

    # every corner of the specification is a point with the same IQ
    for corner in limits:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        found = [point for point in report["points"] if (point["process"], point["res"], point["cap"]) ==
                 (corner["process"], res, cap) and point["temp"] == corner["temp"] and point["vdd"] == corner["vdd"]]
        print(f"{corner['name']}: {found[0]['iq_ua'] if found else None} uA at its point, "
              f"{report['corners'][corner['name']]['iq'] * 1e6:.4f} uA as a corner")
        assert len(found) == 1
        assert found[0]["iq_ua"] == pytest.approx(report["corners"][corner["name"]]["iq"] * 1e6, abs=1e-4)

    # IQ = (VDD - Vx) / R at tt by hand, with Vx from the op-amp block's prediction
    expected = (0.6 - vx_mv * 1e-3) / report["r"] * 1e6
    tt = next(point for point in report["points"] if (point["process"], point["res"], point["temp"], point["vdd"])
              == ("tt", "typical", 27.0, 1.2))
    print(f"tt by hand: (0.6 V - {vx_mv} mV) / {report['r']:.1f} Ohm = {expected:.4f} uA, point {tt['iq_ua']} uA")
    assert tt["iq_ua"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("bench", BENCHES)
def test_drift_and_supply_edges(tmp_path, bench):
    hold = {"lota_startup": 10e-6, "lota_startup_slow": 200e-6, "lota_startup_release": 20e-6}[bench]
    for creep, taken in ((0.009, True), (0.011, False)):
        print(f"{bench}, inputs still moving by {creep * 100:.1f} % of IQ over the hold")
        write_record(tmp_path, bench, 2.7066, creep=creep / hold)
        result = run_check(tmp_path)
        assert (result.returncode == 0) is taken
    for miss, taken in ((0.9e-3, True), (1.1e-3, False)):
        print(f"{bench}, VDD {miss * 1e3:.1f} mV below its half supply at the end")
        write_record(tmp_path, bench, 2.7066, vdd=1.2 - 2 * miss)
        result = run_check(tmp_path)
        assert (result.returncode == 0) is taken
