"""Harmonic distortion"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shivga.benchmath import WaveformError
from shivga.spectrum import thd
from shivga.spice import run

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "thd.py"
FREQUENCY = 1e3


def tone(times, second=0.0, third=0.0, offset=0.3):
    phase = 2 * math.pi * FREQUENCY * times
    return (offset + np.sin(phase) + second * np.sin(2 * phase + 0.7)
            + third * np.sin(3 * phase - 1.1))


def write_record(folder, times, values, names=("time", "v(out)")):
    text = " ".join(names) + "\n"
    text += "\n".join(f"{time:.12e} {value:.12e}" for time, value in zip(times, values)) + "\n"
    (folder / "thd.txt").write_text(text)


def run_script(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), *args], env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_pure_sine():
    times = np.linspace(0, 5e-3, 20001)
    figure = thd(times, tone(times), FREQUENCY, 4)
    print(f"pure sine, THD {figure:.3g} %")
    assert figure < 1e-6


def test_known_harmonics():
    # 1 % second and 0.5 % third give sqrt(1 + 0.25) %
    times = np.linspace(0, 5e-3, 20001)
    figure = thd(times, tone(times, 0.01, 0.005), FREQUENCY, 4)
    print(f"1 % and 0.5 %, THD {figure:.6f} %, expecting {math.sqrt(1.25):.6f} %")
    assert figure == pytest.approx(math.sqrt(1.25), abs=1e-4)


def test_uneven_steps():
    # jittered steps between 0.1 and 1.9 us over 5.3 periods
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.1e-6, 1.9e-6, 6000)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = times[times <= 5.3e-3]
    figure = thd(times, tone(times, 0.01, 0.005), FREQUENCY, 3)
    print(f"{len(times)} uneven steps, THD {figure:.6f} %")
    assert figure == pytest.approx(math.sqrt(1.25), abs=1e-3)


@pytest.mark.parametrize("second, above", [(0.0049, False), (0.0051, True)])
def test_either_side_of_half_percent(second, above):
    times = np.linspace(0, 4e-3, 8001)
    figure = thd(times, tone(times, second), FREQUENCY, 4)
    print(f"second harmonic {second * 100:.2f} %, THD {figure:.4f} %")
    assert (figure > 0.5) is above
    assert figure == pytest.approx(second * 100, abs=1e-4)


@pytest.mark.parametrize("case", ["nan", "short", "backwards", "repeated time", "no fundamental", "dc only",
                                  "nyquist", "zero periods", "fractional periods", "negative frequency",
                                  "nan frequency", "one harmonic", "mismatched"])
def test_refuses(case):
    times = np.linspace(0, 4e-3, 4001)
    values = tone(times, 0.01)
    frequency, periods, harmonics = FREQUENCY, 4, 10
    if case == "nan":
        values[100] = np.nan
    elif case == "short":
        periods = 5
    elif case == "backwards":
        times = times[::-1].copy()
    elif case == "repeated time":
        times[2000] = times[1999]
    elif case == "no fundamental":
        values = 0.01 * np.sin(4 * math.pi * FREQUENCY * times)
    elif case == "dc only":
        values = np.full_like(times, 0.6)
    elif case == "nyquist":
        periods, harmonics = 4, 512
    elif case == "zero periods":
        periods = 0
    elif case == "fractional periods":
        periods = 2.5
    elif case == "negative frequency":
        frequency = -FREQUENCY
    elif case == "nan frequency":
        frequency = math.nan
    elif case == "one harmonic":
        harmonics = 1
    elif case == "mismatched":
        values = values[:-1]
    print(f"refusing {case}")
    with pytest.raises(WaveformError) as error:
        thd(times, values, frequency, periods, harmonics)
    print(f"  {error.value}")


def test_script_prints_the_figure(tmp_path):
    times = np.linspace(0, 5e-3, 5001)
    write_record(tmp_path, times, tone(times, 0.01, 0.005))
    result = run_script(tmp_path, "--frequency", "1e3", "--periods", "4")
    assert result.returncode == 0, result.stderr
    printed = re.findall(r"^thd_pct = (\S+)$", result.stdout, re.MULTILINE)
    assert len(printed) == 1
    assert float(printed[0]) == pytest.approx(math.sqrt(1.25), abs=1e-3)


@pytest.mark.parametrize("case", ["missing file", "bad column", "two columns", "nan", "garbled row",
                                  "too short", "backwards", "bad frequency", "no periods"])
def test_script_refuses(tmp_path, case):
    times = np.linspace(0, 5e-3, 5001)
    values = tone(times, 0.01)
    args = ["--frequency", "1e3", "--periods", "4"]
    names = ("time", "v(out)")
    if case == "bad column":
        args += ["--column", "v(in)"]
    elif case == "two columns":
        names = ("time", "v(out)", "v(in)")
    elif case == "nan":
        values[10] = np.nan
    elif case == "too short":
        args = ["--frequency", "1e3", "--periods", "6"]
    elif case == "backwards":
        times = times[::-1].copy()
    elif case == "bad frequency":
        args = ["--frequency", "one", "--periods", "4"]
    elif case == "no periods":
        args = ["--frequency", "1e3"]
    if case != "missing file":
        write_record(tmp_path, times, values)
    if case == "two columns":
        rows = (tmp_path / "thd.txt").read_text().splitlines()
        rows = [" ".join(names)] + [f"{row} 0.0" for row in rows[1:]]
        (tmp_path / "thd.txt").write_text("\n".join(rows) + "\n")
    elif case == "garbled row":
        rows = (tmp_path / "thd.txt").read_text().splitlines()
        rows[300] = "0.3e-3 ?"
        (tmp_path / "thd.txt").write_text("\n".join(rows) + "\n")
    print(f"script refusing {case}")
    result = run_script(tmp_path, *args)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "thd_pct" not in result.stdout


DECK = """* distortion against ngspice fourier
b1 known 0 v = 0.3 + sin(2*pi*1k*time) + 0.01*sin(4*pi*1k*time + 0.7) + 0.005*sin(6*pi*1k*time - 1.1)
r1 known 0 1k
b2 soft 0 v = tanh(1.5*sin(2*pi*1k*time)) + 0.02*sin(8*pi*1k*time)
r2 soft 0 1k
.control
tran 1u 5m 0 4u
fourier 1k v(known) v(soft)
set wr_vecnames
set wr_singlescale
wrdata thd.txt v(known)
wrdata soft.txt v(soft)
.endc
.end
"""


def test_against_ngspice_fourier(tmp_path):
    # ngspice fourier takes the last period and harmonics 0 to 9, so 9 is the highest here
    result = run(DECK, tmp_path, "fourier")
    found = re.findall(r"Fourier analysis for (\S+):\s*\n\s*No\. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%",
                       result.log)
    print(f"ngspice fourier: {found}")
    assert [(name, count) for name, count, _ in found] == [("v(known)", "10"), ("v(soft)", "10")]
    spice = {name: float(value) for name, _, value in found}

    (tmp_path / "soft").mkdir()
    (tmp_path / "soft.txt").rename(tmp_path / "soft" / "thd.txt")
    for name, folder in (("v(known)", tmp_path), ("v(soft)", tmp_path / "soft")):
        script = run_script(folder, "--frequency", "1e3", "--periods", "4", "--harmonics", "9")
        assert script.returncode == 0, script.stderr
        ours = float(re.search(r"^thd_pct = (\S+)$", script.stdout, re.MULTILINE).group(1))
        print(f"{name}: script {ours:.5f} %, ngspice {spice[name]:.5f} %")
        assert ours == pytest.approx(spice[name], rel=0.01)
    assert spice["v(known)"] == pytest.approx(math.sqrt(1.25), rel=0.01)
