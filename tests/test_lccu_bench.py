"""LCCU loop bench on the schematic netlist"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shivga.kit import load_corners
from shivga.spice import header_for

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / os.environ.get("SHIVGA_BUILD", "build") / "netlist" / "opamp.spice"

# margin of the schematic at tt with CC and CX of 10 um
MEASURED_PM_DEG = 19.0


def _lccu_bench(kit, folder: Path, *args: str) -> tuple[subprocess.CompletedProcess, dict]:
    if not NETLIST.is_file():
        pytest.fail(f"no netlist {NETLIST}; run make views first")
    corner = next(c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == "tt")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_for(kit, corner))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(NETLIST), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=str(corner.vdd), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lccu.py"), *args], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    return result, figures


@pytest.fixture(scope="module")
def single(kit, tmp_path_factory):
    print("LCCU bench on the schematic at tt, loop broken at cp")
    return _lccu_bench(kit, tmp_path_factory.mktemp("lccu"), "opamp", "cp")


@pytest.mark.slow
def test_lccu_margin_at_tt(single):
    result, figures = single
    assert result.returncode == 0
    assert set(figures) == {"dc_gain_db", "ugf_hz", "pm_deg"}
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["dc_gain_db"] > 20
    assert 1e5 < figures["ugf_hz"] < 1e9
    assert figures["pm_deg"] == pytest.approx(MEASURED_PM_DEG, abs=3)


@pytest.mark.slow
def test_lccu_second_probe_is_transparent(kit, single, tmp_path):
    print("the same bench with a second probe at the gates on vddp, each loop printed with its net")
    result, figures = _lccu_bench(kit, tmp_path, "opamp", "cp", "vddp")
    assert result.returncode == 0
    assert {"pm_deg_cp", "pm_deg_vddp", "ugf_hz_cp", "dc_gain_db_vddp", "pm_deg"} <= set(figures)
    assert "dc_gain_db" not in figures

    # an idle probe changes nothing, and the worst margin is the figure
    assert figures["pm_deg_cp"] == pytest.approx(single[1]["pm_deg"], abs=0.1)
    assert figures["ugf_hz_cp"] == pytest.approx(single[1]["ugf_hz"], rel=0.01)
    assert figures["pm_deg"] == min(figures["pm_deg_cp"], figures["pm_deg_vddp"])


@pytest.mark.slow
@pytest.mark.parametrize("args, message", [
    (("opamp", "cq"), "no MOS gate on cq"),
    (("opamp", "cp", "cpx"), "no MOS gate on cpx"),
    (("lota", "cp"), "no surroundings"),
    (("opamp", "INP"), "is a port of opamp"),
])
def test_lccu_bench_refuses_garbled_input(kit, tmp_path, args, message):
    print(f"LCCU bench with the arguments {' '.join(args)}")
    result, figures = _lccu_bench(kit, tmp_path, *args)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


def _margins():
    sys.path.insert(0, str(ROOT / "benches"))
    from lccu import margins
    return margins


def test_margins_of_a_two_pole_loop():
    print("margins of 100 / ((1 + jf/10 kHz) (1 + jf/1 MHz)) against the hand figures")
    frequency = np.logspace(0, 9, 361)
    loop = 100 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e6))
    found = _margins()(frequency, loop)

    # crossover where |T| = 1, margin 180 degrees less both pole angles there
    square = max(np.roots([1 / (1e4 * 1e6) ** 2, 1 / 1e4 ** 2 + 1 / 1e6 ** 2, 1 - 100 ** 2]).real)
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / 1e4) + math.atan(crossover / 1e6))
    print(f"crossover {found['ugf_hz']:.4g} Hz (hand {crossover:.4g}), margin {found['pm_deg']:.2f} deg (hand {margin:.2f})")
    assert found["dc_gain_db"] == pytest.approx(40, abs=0.01)
    assert found["ugf_hz"] == pytest.approx(crossover, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_margins_take_the_worst_crossing():
    print("a loop that crosses 0 dB three times is judged at its worst crossing")
    frequency = np.logspace(0, 9, 361)
    peak = 1 + 1j * frequency / 3e6 * 0.05 - (frequency / 3e6) ** 2
    loop = 2 / ((1 + 1j * frequency / 1e5) * peak)
    found = _margins()(frequency, loop)
    print(found["crossings"])
    assert len(found["crossings"]) == 3
    assert found["pm_deg"] == min(margin for _, margin in found["crossings"])
    assert found["ugf_hz"] == found["crossings"][-1][0]


@pytest.mark.parametrize("loop, message", [
    (lambda f: -100 / (1 + 1j * f / 1e4), "positively"),
    (lambda f: 0.5 / (1 + 1j * f / 1e4), "does not cross"),
    (lambda f: 100 + 0 * f, "does not cross"),
])
def test_margins_refuse_a_loop_without_margin(loop, message):
    print(f"a loop that can't be judged is refused ({message})")
    from shivga.spice import SimulationError
    frequency = np.logspace(0, 9, 361)
    with pytest.raises(SimulationError, match=message):
        _margins()(frequency, loop(frequency))
