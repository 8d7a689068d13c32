"""Bench waveform figures"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shivga.benchmath import NotSettled, Watch, WaveformError, drift, latest_settle, read_wrdata, settle_time


def pulse(times, start, stop, height, base=1.0):
    return np.where((times >= start) & (times < stop), base + height, base)


@pytest.fixture
def times():
    return np.linspace(0.0, 100.0, 10001)


def test_relative_band_edges(times):
    # stay just inside 5 %, then step just past it
    print("relative band, 4.99 % and 5.01 %")
    assert settle_time(times, pulse(times, 10, 20, 0.0499), 1.0, tolerance_rel=0.05) == 0.0
    settled = settle_time(times, pulse(times, 10, 20, 0.0501), 1.0, tolerance_rel=0.05)
    assert settled == pytest.approx(20.0, abs=0.01)


def test_absolute_band_edges(times):
    # a common mode 9.9 mV and 10.1 mV away from GND
    print("absolute band, 9.9 mV and 10.1 mV")
    assert settle_time(times, pulse(times, 10, 30, -9.9e-3, 0.0), 0.0, tolerance_abs=10e-3) == 0.0
    settled = settle_time(times, pulse(times, 10, 30, -10.1e-3, 0.0), 0.0, tolerance_abs=10e-3)
    assert settled == pytest.approx(30.0, abs=0.01)


def test_relative_band_of_negative_final(times):
    print("relative band around a negative final value")
    values = -pulse(times, 0, 40, 0.06)
    assert settle_time(times, values, -1.0, tolerance_rel=0.05) == pytest.approx(40.0, abs=0.01)


def test_exponential_matches_tau_ln20(times):
    # first-order step, 5 % is reached after tau ln 20
    tau = 7.0
    print(f"exponential, tau = {tau}, expecting {tau * math.log(20):.4f}")
    values = 1.0 - np.exp(-times / tau)
    settled = settle_time(times, values, 1.0, tolerance_rel=0.05)
    assert settled == pytest.approx(tau * math.log(20), abs=1e-4)
    print(f"got {settled:.4f}")


def test_exponential_on_coarse_steps():
    # interpolation between 1 us samples stays near tau ln 20
    tau = 5.0
    coarse = np.arange(0.0, 61.0, 1.0)
    settled = settle_time(coarse, 2.0 * (1.0 - np.exp(-coarse / tau)), 2.0, tolerance_rel=0.05)
    print(f"coarse exponential {settled:.4f}, expecting {tau * math.log(20):.4f}")
    assert settled == pytest.approx(tau * math.log(20), abs=0.05)


def test_ringing_takes_last_exit(times):
    print("ringing signal, the last exit counts")
    values = 1.0 + 0.2 * np.exp(-times / 10.0) * np.cos(times)
    settled = settle_time(times, values, 1.0, tolerance_rel=0.05)
    envelope = 10.0 * math.log(0.2 / 0.05)
    assert envelope - 2 * math.pi < settled <= envelope
    assert np.all(np.abs(values[times > settled + 0.01] - 1.0) <= 0.05)


@pytest.mark.parametrize("order", ["early first", "late first"])
def test_later_signal_wins(times, order):
    print(f"two signals, {order}")
    early = Watch("early", pulse(times, 0, 12, 0.5), 1.0, tolerance_rel=0.05)
    late = Watch("late", pulse(times, 0, 31, -0.5, 0.0), 0.0, tolerance_abs=0.01)
    watches = [early, late] if order == "early first" else [late, early]
    settled, name = latest_settle(times, watches)
    assert name == "late"
    assert settled == pytest.approx(31.0, abs=0.01)


def test_never_settles(times):
    print("signal out of the band at the end")
    with pytest.raises(NotSettled):
        settle_time(times, pulse(times, 90, 101, 0.2), 1.0, tolerance_rel=0.05)


def test_drift_fails_the_hold(times):
    # a slow ramp always meets its own last sample, the hold catches it
    print("drifting signal against a hold of 20")
    values = 1.0 + 0.01 * times
    with pytest.raises(NotSettled):
        settle_time(times, values, values[-1], tolerance_rel=0.05, hold=20.0)
    assert settle_time(times, pulse(times, 0, 70, 0.5), 1.0, tolerance_rel=0.05, hold=20.0) == pytest.approx(70.0, abs=0.01)


def test_drift_over_the_last_window(times):
    print("drift of a ramp and of a flat tail")
    assert drift(times, 0.01 * times, 20.0) == pytest.approx(0.2)
    assert drift(times, pulse(times, 0, 50, 3.0), 20.0) == 0.0
    with pytest.raises(WaveformError):
        drift(times, times, 200.0)


def test_never_settles_names_the_signal(times):
    print("one of two signals never settles")
    good = Watch("good", np.ones_like(times), 1.0, tolerance_rel=0.05)
    bad = Watch("bad", pulse(times, 95, 101, 1.0), 1.0, tolerance_rel=0.05)
    with pytest.raises(NotSettled, match="bad"):
        latest_settle(times, [good, bad])


@pytest.mark.parametrize("times, values, tolerance", [
    ([0.0, 1.0], [1.0, 1.0, 1.0], {"tolerance_rel": 0.05}),
    ([0.0, 1.0], [1.0, 1.0], {}),
    ([0.0, 1.0], [1.0, 1.0], {"tolerance_abs": 0.01, "tolerance_rel": 0.05}),
    ([0.0, 1.0], [0.0, 0.0], {"tolerance_rel": 0.05}),
    ([0.0, 1.0], [1.0, float("nan")], {"tolerance_rel": 0.05}),
    ([0.0], [1.0], {"tolerance_rel": 0.05}),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], {"tolerance_rel": 0.05}),
])
def test_bad_arguments(times, values, tolerance):
    print(f"refusing {times} {values} {tolerance}")
    with pytest.raises(WaveformError):
        settle_time(times, values, values[0], **tolerance)


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    print("wrdata file with a header")
    rows = "\n".join(f" {t:.6e} {2 * t:.6e} {-t:.6e}" for t in range(5))
    columns = read_wrdata(write(tmp_path / "ok.txt", " time idd_ua cm\n" + rows + "\n"), min_rows=5)
    assert list(columns) == ["time", "idd_ua", "cm"]
    assert columns["idd_ua"][4] == pytest.approx(8.0)


@pytest.mark.parametrize("name, text", [
    ("empty", ""),
    ("blank", "\n  \n"),
    ("header only", " time idd_ua\n"),
    ("garbled", " time idd_ua\n 0.0 1.0\n 1.0 x.5\n 2.0 1.0\n"),
    ("ragged", " time idd_ua\n 0.0 1.0\n 1.0\n 2.0 1.0\n"),
    ("too wide", " time idd_ua\n 0.0 1.0 3.0\n 1.0 1.0 3.0\n 2.0 1.0 3.0\n"),
    ("too short", " time idd_ua\n 0.0 1.0\n 1.0 1.0\n"),
    ("nan", " time idd_ua\n 0.0 1.0\n 1.0 nan\n 2.0 1.0\n"),
    ("binary", "\x00\x01\x02\xff\n\x00"),
])
def test_read_wrdata_refuses(tmp_path, name, text):
    print(f"refusing a {name} file")
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path / "bad.txt", text), min_rows=3)


def test_read_wrdata_missing(tmp_path):
    print("refusing a missing file")
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(tmp_path / "none.txt")


SETTLE = Path(__file__).resolve().parents[1] / "benches" / "settle.py"


def run_settle(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SETTLE)], env=env, capture_output=True, text=True)


def write_startup(folder, idd_tau=2e-6, idd_final=140.0, rx_final=0.38, cm_end=-2e-3, stop=60e-6):
    times = np.linspace(5e-11, stop, 3000)
    rise = 1.0 - np.exp(-times / idd_tau)
    cm = np.where(times < 3e-6, 50e-3, cm_end)
    rows = np.column_stack([times, idd_final * rise, 0.98 * idd_final * rise, rx_final * rise, cm])
    text = " time idd_ua iss_ua rx_drop cm\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows)
    (folder / "startup.txt").write_text(text + "\n")


def test_settle_script_prints_the_figure(tmp_path):
    print("settle script on a synthetic start-up")
    write_startup(tmp_path)
    result = run_settle(tmp_path)
    assert result.returncode == 0, result.stderr
    figure = [line for line in result.stdout.splitlines() if line.startswith("bias_settle_us = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(2.0 * math.log(20), abs=0.01)


@pytest.mark.parametrize("case", ["missing", "short record", "common mode off", "still rising", "dead block"])
def test_settle_script_refuses(tmp_path, case):
    print(f"settle script, {case}")
    if case == "short record":
        write_startup(tmp_path, stop=20e-6)
    elif case == "common mode off":
        write_startup(tmp_path, cm_end=12e-3)
    elif case == "still rising":
        write_startup(tmp_path, idd_tau=20e-6)
    elif case == "dead block":
        write_startup(tmp_path, idd_final=3.0, rx_final=0.0, cm_end=0.0)
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert "bias_settle_us" not in result.stdout
    assert result.stderr.strip()
