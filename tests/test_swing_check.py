"""Output swing check"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from shivga.benchmath import read_wrdata
from shivga.kit import load_corners
from shivga.spice import header_for, run

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "benches" / "swing_check.py"
RF = 12.5e3
VDD = 1.2
FULL_SWING = VDD / 2 / RF
CLIP = 0.9 * VDD


def tolerance():
    rows = tomllib.loads((ROOT / "signoff" / "opamp.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "swing.foldback_mv")


def clipped(drive):
    # linear at 2 RF into each node, clipped hard at 90 % of vdd
    return np.clip(2 * RF * FULL_SWING * drive, -CLIP, CLIP)


def write_record(folder, vd=None, drive=None, columns=("time", "v(drive)", "vd", "iinp", "iinn")):
    drive = np.linspace(-3, 3, 601) if drive is None else drive
    vd = clipped(drive) if vd is None else vd
    current = drive * FULL_SWING
    traces = {"time": 1.02e-3 + (drive + 3) * 1e-3, "v(drive)": drive, "vd": vd,
              "iinp": current, "iinn": -current}
    rows = np.column_stack([traces[name] for name in columns])
    text = " ".join(columns) + "\n"
    text += "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    path = folder / "swing.txt"
    path.write_text(text)
    return path


def run_check(folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, str(CHECK)], env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def refused(result):
    assert result.returncode != 0
    assert "foldback_mv" not in result.stdout
    assert result.stderr.strip()


def folded(depth, start=1.5):
    # the output falls by depth from 1.5 units of drive to the end
    drive = np.linspace(-3, 3, 601)
    return clipped(drive) - depth * np.clip((drive - start) / (3 - start), 0, 1)


def test_monotonic_sweep_passes(tmp_path):
    print("linear sweep clipped hard at 90 % of vdd")
    write_record(tmp_path)
    values = figures(run_check(tmp_path))
    assert values["foldback_mv"] == 0
    assert values["wrong_side_mv"] == 0
    assert values["plateau_rise_mv"] == 0
    assert values["swing_high_v"] == pytest.approx(CLIP)
    assert values["swing_low_v"] == pytest.approx(-CLIP)


def test_slope_against_hand_figure(tmp_path):
    # 2 RF from the differential current into each summing node: 25 kOhm
    print(f"transresistance of the linear part against 2 RF = {2 * RF / 1e3:g} kOhm")
    write_record(tmp_path)
    assert figures(run_check(tmp_path))["slope_kohm"] == pytest.approx(2 * RF / 1e3, rel=1e-3)


@pytest.mark.parametrize("offset_mv, inside", [(-1, True), (1, False)])
def test_fold_at_the_tolerance(tmp_path, offset_mv, inside):
    depth = tolerance() + offset_mv
    print(f"output folding back by {depth} mV beyond 1.5 units of drive, row limit {tolerance()} mV")
    write_record(tmp_path, vd=folded(depth * 1e-3))
    value = figures(run_check(tmp_path))["foldback_mv"]
    assert value == pytest.approx(depth, abs=0.01)
    assert (value <= tolerance()) is inside


@pytest.mark.parametrize("where", ["first", "last"])
def test_fold_at_an_end_is_found(tmp_path, where):
    depth = tolerance() + 2
    print(f"fold of {depth} mV at the {where} point of the sweep")
    vd = clipped(np.linspace(-3, 3, 601))
    if where == "first":
        vd[0] += depth * 1e-3
    else:
        vd[-1] -= depth * 1e-3
    write_record(tmp_path, vd=vd)
    assert figures(run_check(tmp_path))["foldback_mv"] == pytest.approx(depth, abs=0.01)


def test_fold_to_the_wrong_side_fails(tmp_path):
    print("output reversing through zero beyond one unit of drive, as with ideal sources")
    drive = np.linspace(-3, 3, 601)
    vd = clipped(drive) * np.where(np.abs(drive) > 1.0, -0.2, 1.0)
    write_record(tmp_path, vd=vd)
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "wrong side" in result.stderr


def test_swapped_sign_fails(tmp_path):
    print("output of the opposite sign to its drive")
    write_record(tmp_path, vd=-clipped(np.linspace(-3, 3, 601)))
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "wrong side" in result.stderr


def test_unclipped_output_fails(tmp_path):
    print("output that still follows the drive at 3 units")
    drive = np.linspace(-3, 3, 601)
    write_record(tmp_path, vd=2 * RF * FULL_SWING * drive)
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "no plateau" in result.stderr


@pytest.mark.parametrize("case", [
    "missing", "empty", "garbled", "truncated", "cut line", "no vd", "falling drive", "gap", "no supply",
])
def test_refuses_bad_records(tmp_path, case):
    print(f"refusing a sweep: {case}")
    path = tmp_path / "swing.txt"
    vdd = "1.2"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        lines = write_record(tmp_path).read_text().splitlines()
        lines[300] = lines[300].replace("e", "#", 1)
        path.write_text("\n".join(lines) + "\n")
    elif case == "truncated":
        lines = write_record(tmp_path).read_text().splitlines()
        path.write_text("\n".join(lines[:451]) + "\n")
    elif case == "cut line":
        text = write_record(tmp_path).read_text()
        path.write_text(text[:len(text) - 30])
    elif case == "no vd":
        write_record(tmp_path, columns=("time", "v(drive)", "iinp", "iinn"))
    elif case == "falling drive":
        drive = np.linspace(3, -3, 601)
        write_record(tmp_path, drive=drive, vd=clipped(drive))
    elif case == "gap":
        drive = np.linspace(-3, 3, 601)
        write_record(tmp_path, drive=drive[(drive < 0.5) | (drive > 0.7)])
    elif case == "no supply":
        write_record(tmp_path)
        vdd = None
    refused(run_check(tmp_path, vdd=vdd))


@pytest.mark.slow
def test_bench_on_ideal_op_amp(kit, tmp_path):
    print("swing bench at tt on an ideal op-amp clipped at +-0.45 V behind 100 Ohm, with the kit's mirrors")
    corner = next(c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == "tt")
    deck = (ROOT / "benches" / "swing.sp").read_text().splitlines()
    body = "\n".join(line for line in deck[1:] if not line.startswith(".include"))
    model = (ROOT / "tests" / "cases" / "swing_ideal.spice").read_text()
    text = f"{deck[0]}\n{header_for(kit, corner)}.param vdd={corner.vdd} cl=5e-12\n{model}\n{body}\n"
    run(text, tmp_path, "swing")
    values = figures(run_check(tmp_path, vdd=str(corner.vdd)))

    # the linear part is 2 RF
    assert values["slope_kohm"] == pytest.approx(2 * RF / 1e3, rel=0.005)

    # each clipped output droops by 100 Ohm times the rise of its RF current
    columns = {name.lower(): column for name, column in read_wrdata(tmp_path / "swing.txt").items()}
    peak = int(np.argmax(columns["vd"]))
    outp, inn = columns["v(outp)"], columns["v(inn)"]
    current = (outp - inn) / RF
    droop = 2 * 100 * (current[-1] - current[peak]) * 1e3
    print(f"fold-back {values['foldback_mv']:.3f} mV, hand {droop:.3f} mV")
    assert values["foldback_mv"] == pytest.approx(droop, abs=1.0)
    assert values["foldback_mv"] <= tolerance()

    # the mirrors hold the summing nodes inside the rails
    for name in ("v(inp)", "v(inn)"):
        print(f"{name} from {columns[name].min():.4f} V to {columns[name].max():.4f} V")
        assert np.max(np.abs(columns[name])) < corner.vdd / 2
