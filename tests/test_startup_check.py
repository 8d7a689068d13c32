"""Start-up current check"""

import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "benches" / "startup_check.py"
SIZED = {"tt": {"bias_current_ua": 2.3514, "iq_ua": 136.26, "vx_mv": 360.0},
         "ss_cold_low": {"bias_current_ua": 1.885, "iq_ua": 107.815, "vx_mv": 296.62}}
COLUMNS = ("idd_ua", "iss_ua", "rx_drop", "cm", "vdd_half")


def tolerance(bench, figure="iq_error_pct", config="opamp.toml", loosest=False):
    rows = tomllib.loads((ROOT / "signoff" / config).read_text())["spec"]
    limits = [row["max"] for row in rows if row["figure"] == f"{bench}.{figure}"]
    return max(limits) if loosest else limits[0]


def write_record(folder, bench, idd_final, vdd=1.2, stop=None, tau=None, columns=COLUMNS, vx_final=0.36):
    # slow ramp on a 2 us grid, 1 us ramp and release on a 20 ns grid
    if bench == "startup_slow":
        times = np.linspace(0.0, stop or 10.5e-3, 5251)
        supply = vdd / 2 * np.minimum(times / 10e-3, 1.0)
        rise = 1.0 - np.exp(-times / (tau or 0.3e-3))
    elif bench == "startup":
        times = np.linspace(0.0, stop or 60e-6, 3001)
        supply = vdd / 2 * np.minimum(times / 1e-6, 1.0)
        rise = 1.0 - np.exp(-times / (tau or 1e-6))
        columns = tuple(name for name in columns if name != "vdd_half")
    else:
        times = np.linspace(0.0, stop or 60e-6, 3001)
        supply = np.full_like(times, vdd / 2)
        rise = 1.0 - np.exp(-times / (tau or 1e-6))
    traces = {"idd_ua": idd_final * rise, "iss_ua": 0.98 * idd_final * rise,
              "rx_drop": vx_final * rise, "cm": 4e-3 * rise, "vdd_half": supply}
    rows = np.column_stack([times] + [traces[name] for name in columns])
    text = " ".join(("time",) + tuple(columns)) + "\n"
    text += "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    path = folder / f"{bench}.txt"
    path.write_text(text)
    return path


def run_check(folder, corner="tt", vdd="1.2", point=None, report=None):
    (folder / "reports").mkdir(exist_ok=True)
    (folder / "reports" / "opamp_corners.json").write_text(json.dumps(report or SIZED))
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SHIVGA_BUILD=str(folder))
    settings = dict(zip(("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP"), point or (None,) * 4))
    for name, value in (("SIGNOFF_CORNER", corner), ("SIGNOFF_VDD", vdd), *settings.items()):
        env.pop(name, None)
        if value is not None:
            env[name] = value
    result = subprocess.run([sys.executable, str(CHECK)], env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figure(result, name="iq_error_pct"):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def refused(result):
    assert result.returncode != 0
    assert "iq_error_pct" not in result.stdout
    assert "vx_error_pct" not in result.stdout
    assert result.stderr.strip()


@pytest.mark.parametrize("bench", ["startup_slow", "startup_release"])
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edges(tmp_path, bench, sign):
    bars = {tolerance(bench), tolerance(bench, config="startup_study.toml", loosest=True)}
    for limit, offset, inside in ((limit, offset, inside) for limit in sorted(bars)
                                  for offset, inside in ((-0.1, True), (0.1, False))):
        print(f"{bench}, current {sign * (limit + offset):+.1f} % from the sized value")
        write_record(tmp_path, bench, 136.26 * (1 + sign * (limit + offset) / 100))
        value = figure(run_check(tmp_path))
        assert value == pytest.approx(limit + offset, abs=0.01)
        assert (value <= limit) is inside


def test_hand_calculation(tmp_path):
    # 142.952 uA at tt, from the schematic run of the slow ramp
    print("slow ramp ending at 142.952 uA against 136.26 uA sized")
    write_record(tmp_path, "startup_slow", 142.952)
    expected = abs(142.952 - 136.26) / 136.26 * 100
    print(f"hand figure {expected:.4f} %")
    assert figure(run_check(tmp_path)) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("bench", ["startup_slow", "startup_release"])
@pytest.mark.parametrize("idd_final", [0.4, 68.13])
def test_dead_or_half_block_fails_the_row(tmp_path, bench, idd_final):
    print(f"{bench}, block ending at {idd_final} uA against 136.26 uA sized")
    write_record(tmp_path, bench, idd_final)
    assert figure(run_check(tmp_path)) > tolerance(bench)
    if idd_final < 1:
        assert figure(run_check(tmp_path)) > tolerance(bench, config="startup_study.toml", loosest=True)


def test_corner_from_the_report(tmp_path):
    print("ss_cold_low is judged against its own sized current")
    write_record(tmp_path, "startup_release", 107.815, vdd=1.08)
    assert figure(run_check(tmp_path, corner="ss_cold_low", vdd="1.08")) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("case", [
    "missing", "empty", "garbled", "too few rows", "short span", "no idd_ua", "no vdd_half",
    "both records", "supply low",
])
def test_refuses_bad_records(tmp_path, case):
    print(f"refusing a record: {case}")
    path = tmp_path / "startup_release.txt"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        write_record(tmp_path, "startup_release", 136.26)
        lines = path.read_text().splitlines()
        lines[1500] = lines[1500].replace("e", "#", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "too few rows":
        lines = write_record(tmp_path, "startup_release", 136.26).read_text().splitlines()
        path.write_text("\n".join(lines[:1] + lines[-100:]) + "\n")
    elif case == "short span":
        write_record(tmp_path, "startup_release", 136.26, stop=40e-6)
    elif case == "no idd_ua":
        write_record(tmp_path, "startup_release", 136.26, columns=("iss_ua", "rx_drop", "cm", "vdd_half"))
    elif case == "no vdd_half":
        write_record(tmp_path, "startup_release", 136.26, columns=("idd_ua", "iss_ua", "rx_drop", "cm"))
    elif case == "both records":
        write_record(tmp_path, "startup_release", 136.26)
        write_record(tmp_path, "startup_slow", 136.26)
    elif case == "supply low":
        write_record(tmp_path, "startup_slow", 136.26, vdd=1.19)
    refused(run_check(tmp_path))


@pytest.mark.parametrize("corner, vdd", [(None, "1.2"), ("ss_warm_low", "1.2"), ("tt", None), ("tt", "high")])
def test_refuses_without_corner_or_supply(tmp_path, corner, vdd):
    print(f"refusing SIGNOFF_CORNER {corner!r} with SIGNOFF_VDD {vdd!r}")
    write_record(tmp_path, "startup_release", 136.26)
    refused(run_check(tmp_path, corner=corner, vdd=vdd))


def test_refuses_a_broken_report(tmp_path):
    print("refusing a sizing report that is not JSON")
    write_record(tmp_path, "startup_release", 136.26)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SHIVGA_BUILD=str(tmp_path),
               SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "opamp_corners.json").write_text('{"tt": {"iq_ua": ')
    result = subprocess.run([sys.executable, str(CHECK)], env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    refused(result)


POINTS = dict(SIZED, points=[
    {"process": "ss", "res": "high", "cap": "high", "temp": 85.0, "vdd": 1.32, "iq_ua": 150.0, "vx_mv": 360.0},
    {"process": "ss", "res": "typical", "cap": "typical", "temp": 85.0, "vdd": 1.32, "iq_ua": 140.0,
     "vx_mv": 360.0}])


def test_crossing_point_from_the_report(tmp_path):
    print("a crossing point is judged against its own prediction, whatever its setting's name")
    write_record(tmp_path, "startup_release", 150.0, vdd=1.32)
    value = figure(run_check(tmp_path, corner="ss_rc_high", vdd="1.32", point=("ss", "high", "high", "85"),
                             report=POINTS))
    assert value == pytest.approx(0.0, abs=1e-3)
    print("signoff's typ names the typical passives")
    write_record(tmp_path, "startup_release", 140.0, vdd=1.32)
    value = figure(run_check(tmp_path, corner="ss_rc_typical", vdd="1.32", point=("ss", "typ", "typ", "85"),
                             report=POINTS))
    assert value == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("point", [("ss", "low", "low", "85"), ("ss", "high", "high", "27"), ("ff", "high", "high", "85")])
def test_crossing_point_missing_from_the_report(tmp_path, point):
    print(f"no prediction for {point} at 1.32 V: refused")
    write_record(tmp_path, "startup_release", 150.0, vdd=1.32)
    refused(run_check(tmp_path, corner="ss_rc_high", vdd="1.32", point=point, report=POINTS))


def test_garbled_point_refused(tmp_path):
    print("a point that is not a table is refused")
    write_record(tmp_path, "startup_release", 150.0, vdd=1.32)
    refused(run_check(tmp_path, corner="ss_rc_high", vdd="1.32", point=("ss", "high", "high", "85"),
                      report=dict(SIZED, points=["ss high high 85"])))


@pytest.mark.parametrize("bench", ["startup_slow", "startup_release"])
@pytest.mark.parametrize("sign", [1, -1])
def test_vx_tolerance_edges(tmp_path, bench, sign):
    limit = tolerance(bench, "vx_error_pct", "startup_study.toml")
    for offset, inside in ((-0.1, True), (0.1, False)):
        print(f"{bench}, Vx {sign * (limit + offset):+.1f} % from the predicted 360 mV")
        write_record(tmp_path, bench, 136.26, vx_final=0.36 * (1 + sign * (limit + offset) / 100))
        result = run_check(tmp_path)
        assert figure(result) == pytest.approx(0.0, abs=1e-3)
        value = figure(result, "vx_error_pct")
        assert value == pytest.approx(limit + offset, abs=0.01)
        assert (value <= limit) is inside


def test_vx_hand_calculation(tmp_path):
    # 293.6 mV at ss_cold_low, from the schematic run of the release, against 296.62 mV predicted
    print("release ending with Vx at 293.6 mV against 296.62 mV predicted")
    write_record(tmp_path, "startup_release", 107.815, vdd=1.08, vx_final=0.2936)
    expected = abs(293.6 - 296.62) / 296.62 * 100
    print(f"hand figure {expected:.4f} %")
    assert figure(run_check(tmp_path, corner="ss_cold_low", vdd="1.08"), "vx_error_pct") == pytest.approx(
        expected, abs=1e-3)


@pytest.mark.parametrize("bench", ["startup_slow", "startup_release"])
def test_cascode_gate_state_fails_on_vx(tmp_path, bench):
    # The cell held with CN off draws its sized supply current within a few
    # per cent, with VDDP at VDD, so only Vx shows it.
    print(f"{bench}, supply current as sized and Vx at 0.3 mV: the current passes, Vx fails")
    write_record(tmp_path, bench, 136.26 * 0.95, vx_final=3e-4)
    result = run_check(tmp_path)
    assert figure(result) <= tolerance(bench)
    assert figure(result, "vx_error_pct") > tolerance(bench, "vx_error_pct", "startup_study.toml", loosest=True)


@pytest.mark.parametrize("entry", [{"iq_ua": 136.26}, {"iq_ua": 136.26, "vx_mv": "360"},
                                   {"iq_ua": 136.26, "vx_mv": 0.0}, {"iq_ua": 136.26, "vx_mv": float("nan")}])
def test_refuses_a_report_without_vx(tmp_path, entry):
    print(f"refusing the prediction {entry}")
    write_record(tmp_path, "startup_release", 136.26)
    refused(run_check(tmp_path, report={"tt": entry}))


def _drifting_vx(tmp_path, fall):
    path = write_record(tmp_path, "startup_release", 136.26)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    for row in rows:
        row[names.index("rx_drop")] = 0.36 * (1 - fall * max(0.0, row[0] - 40e-6) / 20e-6)
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


@pytest.mark.parametrize("fall, passes", [(0.02, True), (0.105, False)])
def test_moving_vx_judged_at_its_farthest(tmp_path, fall, passes):
    print(f"a release whose Vx still falls by {fall:.1%} over the hold is judged at its farthest point")
    _drifting_vx(tmp_path, fall)
    found = figure(run_check(tmp_path), "vx_error_pct")
    assert found == pytest.approx(fall * 100, rel=0.02)
    assert (found <= tolerance("startup_release", "vx_error_pct")) == passes


def test_late_start_fails_with_a_figure(tmp_path):
    print("a release that starts only at the end of its record fails with its farthest point")
    write_record(tmp_path, "startup_release", 136.26, tau=20e-6)
    assert figure(run_check(tmp_path)) > tolerance("startup_release")


def test_fast_ramp_record(tmp_path):
    print("1 us ramp, which writes no supply column: a started block and its Vx are judged")
    write_record(tmp_path, "startup", 136.26 * 1.2, vx_final=0.36 * 0.95)
    result = run_check(tmp_path)
    assert figure(result) == pytest.approx(20.0, abs=0.01)
    assert figure(result, "vx_error_pct") == pytest.approx(5.0, abs=0.01)

    print("1 us ramp of a block that stayed off")
    write_record(tmp_path, "startup", 0.4, vx_final=3e-4)
    result = run_check(tmp_path)
    assert figure(result) > 90 and figure(result, "vx_error_pct") > 90


@pytest.mark.parametrize("case", ["short span", "no rx_drop"])
def test_fast_ramp_refused(tmp_path, case):
    print(f"refusing a 1 us ramp record: {case}")
    if case == "short span":
        write_record(tmp_path, "startup", 136.26, stop=25e-6)
    else:
        write_record(tmp_path, "startup", 136.26, columns=("idd_ua", "iss_ua", "cm"))
    refused(run_check(tmp_path))
