"""Step response"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shivga.benchmath import NotSettled, WaveformError, rings, step_figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cm_step.py"
STEP_TIME = 10.0


@pytest.fixture
def times():
    return np.linspace(0.0, 100.0, 20001)


def second_order(times, zeta, start=0.0, height=1.0, omega=1.0):
    # unit-gain second-order response to a step at STEP_TIME
    elapsed = np.maximum(times - STEP_TIME, 0.0)
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * elapsed) / math.sqrt(1 - zeta ** 2) \
        * np.sin(damped * elapsed + math.acos(zeta))
    return start + height * response


def corners(times, points):
    # piecewise linear through (time, value) points, held flat outside them
    return np.interp(times, *zip(*points))


def hand_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def test_first_order(times):
    tau = 5.0
    values = 0.2 + 0.5 * (1 - np.exp(-np.maximum(times - STEP_TIME, 0.0) / tau))
    figures = step_figures(times, values, STEP_TIME, 0.01, final=0.7, tolerance_rel=0.05)
    print(f"first order, {figures}")
    assert figures.step == pytest.approx(0.5)
    assert figures.overshoot_pct == 0.0
    assert figures.crossings == 0
    # the 5 % band is taken around the final value, 0.035 wide
    assert figures.settle == pytest.approx(tau * math.log(0.5 / 0.035), abs=1e-3)
    assert not rings(figures)


def test_underdamped_overshoot(times):
    # peaks of 37.2, 13.9, 5.2 and 1.9 % all clear the 1 % deadband, 0.7 % does not
    figures = step_figures(times, second_order(times, 0.3), STEP_TIME, 0.01, final=1.0, tolerance_abs=0.02)
    print(f"zeta 0.3, {figures}, expecting {hand_overshoot(0.3):.3f} %")
    assert figures.overshoot_pct == pytest.approx(hand_overshoot(0.3), abs=0.01)
    assert figures.crossings == 4
    assert rings(figures)


@pytest.mark.parametrize("peak, expected", [(1.099, False), (1.101, True)])
def test_overshoot_limit(times, peak, expected):
    values = corners(times, [(STEP_TIME, 0.0), (12.0, peak), (20.0, 1.0)])
    figures = step_figures(times, values, STEP_TIME, 0.01, tolerance_abs=0.01)
    print(f"peak {peak}, {figures}")
    assert figures.overshoot_pct == pytest.approx((peak - 1) * 100, abs=1e-6)
    assert figures.crossings == 1
    assert rings(figures) is expected


@pytest.mark.parametrize("dip, crossings", [(1.0, 1), (0.98, 2)])
def test_crossing_limit(times, dip, crossings):
    values = corners(times, [(STEP_TIME, 0.0), (12.0, 1.05), (16.0, dip), (20.0, 1.0)])
    figures = step_figures(times, values, STEP_TIME, 0.01, tolerance_abs=0.01)
    print(f"dip to {dip}, {figures}")
    assert figures.crossings == crossings
    assert rings(figures) is (crossings > 1)


def test_noise_is_not_ringing(times):
    # a settled output that dithers by 0.1 % of the step does not cross
    values = second_order(times, 0.8) + 1e-3 * np.sin(37 * times) * (times > 40)
    figures = step_figures(times, values, STEP_TIME, 0.01, final=1.0, tolerance_abs=0.01)
    print(f"dithering output, {figures}")
    assert figures.crossings == 1


def test_negative_step(times):
    values = second_order(times, 0.3, start=1.0, height=-0.8)
    figures = step_figures(times, values, STEP_TIME, 0.01, tolerance_abs=0.01)
    print(f"falling step, {figures}")
    assert figures.step == pytest.approx(-0.8, abs=1e-6)
    assert figures.overshoot_pct == pytest.approx(hand_overshoot(0.3), abs=0.01)
    assert figures.crossings == 4


def test_not_settled(times):
    with pytest.raises(NotSettled) as error:
        step_figures(times, second_order(times, 0.02), STEP_TIME, 0.01, final=1.0, tolerance_abs=0.01)
    print(f"lightly damped, {error.value}")


@pytest.mark.parametrize("case", ["nan", "no step", "ends at the step", "starts after the step",
                                  "nan step time", "zero floor"])
def test_refuses(times, case):
    values = second_order(times, 0.5)
    step_time, floor = STEP_TIME, 0.01
    if case == "nan":
        values[5000] = np.nan
    elif case == "no step":
        values = np.full_like(times, 0.6) + 1e-3 * (times > STEP_TIME)
    elif case == "ends at the step":
        step_time = 99.999
    elif case == "starts after the step":
        step_time = -1.0
    elif case == "nan step time":
        step_time = math.nan
    elif case == "zero floor":
        floor = 0.0
    print(f"refusing {case}")
    with pytest.raises(WaveformError) as error:
        step_figures(times, values, step_time, floor, tolerance_abs=0.01)
    print(f"  {error.value}")


def write_record(folder, columns):
    # times in us, so the step is at 10 us
    times = np.linspace(0.0, 100.0, 20001)
    names = ["time", *columns]
    traces = [times * 1e-6] + [columns[name](times) for name in columns]
    text = " ".join(names) + "\n"
    text += "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(traces)) + "\n"
    (folder / "cm_step.txt").write_text(text)


def run_script(folder, *args):
    args = args or ("--step-time", "10e-6", "--min-step", "0.02", "--band", "0.01")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), *args], env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def printed(result):
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert sorted(found) == ["crossings", "overshoot_pct", "settle_us"]
    return {name: float(value) for name, value in found.items()}


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_script_takes_the_worst(tmp_path, order):
    nodes = {"v(outp)": lambda times: second_order(times, 0.3, 0.5, 0.1),
             "v(outn)": lambda times: second_order(times, 0.5, 0.5, -0.1)}
    if order == "worst last":
        nodes = dict(reversed(nodes.items()))
    print(f"two nodes, {order}")
    write_record(tmp_path, nodes)
    figures = printed(run_script(tmp_path))
    assert figures["overshoot_pct"] == pytest.approx(hand_overshoot(0.3), abs=0.01)
    assert figures["crossings"] == 4
    # the last exit lies within half a ring period before the envelope enters the band
    envelope = math.log(0.1 / (0.01 * math.sqrt(1 - 0.3 ** 2))) / 0.3
    assert envelope - math.pi / math.sqrt(1 - 0.3 ** 2) < figures["settle_us"] <= envelope


@pytest.mark.parametrize("case", ["missing file", "nan", "flat node", "no node", "missing band", "bad step time"])
def test_script_refuses(tmp_path, case):
    nodes = {"v(outp)": lambda times: second_order(times, 0.5, 0.5, 0.1)}
    args = ()
    if case == "nan":
        nodes["v(outn)"] = lambda times: np.where(times > 50, np.nan, 0.5)
    elif case == "flat node":
        nodes["v(outn)"] = lambda times: np.full_like(times, 0.5)
    elif case == "no node":
        nodes = {}
    elif case == "missing band":
        args = ("--step-time", "10e-6", "--min-step", "0.02")
    elif case == "bad step time":
        args = ("--step-time", "ten", "--min-step", "0.02", "--band", "0.01")
    if case != "missing file":
        write_record(tmp_path, nodes)
    print(f"script refusing {case}")
    result = run_script(tmp_path, *args)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "overshoot_pct" not in result.stdout
