"""Op-amp sizing against simulation"""

import subprocess
import sys
from pathlib import Path

import pytest

from shivga.blocks.opamp import library
from shivga.design import compare
from shivga.design.opamp import OpampSpec, SizingError, battery_residual, size
from shivga.kit import KitError, get_kit, load_corners
from shivga.netlist.writer import write
from shivga.spice import Result, header_for, run

ROOT = Path(__file__).resolve().parents[1]


def _bench(kit, deck: Path, netlist: Path, folder: Path) -> Result:
    corner = next(c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == "tt")
    body = "\n".join(line for line in deck.read_text().splitlines()[1:] if not line.startswith(".include"))
    text = "* bench\n" + header_for(kit, corner) + f".param vdd={corner.vdd} cl=5e-12\n" + netlist.read_text() + body
    return run(text, folder, deck.stem)


@pytest.fixture(scope="module")
def design(tables, resistors):
    return size(tables, OpampSpec(), resistors)


@pytest.fixture(scope="module")
def benches(kit, design, tmp_path_factory):
    print("simulating the sized block at tt with the op and loop benches")
    folder = tmp_path_factory.mktemp("benches")
    netlist = write(library(design.size), folder / "opamp.spice", "test netlist")
    return (_bench(kit, ROOT / "benches" / "op.sp", netlist, folder / "op"),
            _bench(kit, ROOT / "benches" / "loop.sp", netlist, folder / "loop"))


@pytest.mark.slow
def test_prediction_against_benches(design, benches, tables, resistors):
    op, loop = benches

    # the loop bench prints the margin of G = 1 first, then that of G = 32
    margins = loop.printed["pm_deg"]
    print(f"phase margins {', '.join(f'{margin:.2f}' for margin in margins)} deg")
    assert len(margins) == 2
    checks = [
        compare.relative("quiescent current", design.tt.iq * 1e6, op.values["iq_ua"], 0.15),
        compare.absolute("DC loop gain", design.tt.dc_gain_db, loop.values["dc_gain_db"], 3.0),
        compare.absolute("phase margin at G = 1", design.tt.pm, margins[0], 15.0),
    ]

    # battery residual into each summing node, the op bench carrying it off through RF
    residual = battery_residual(tables, design.size, resistors["typical"], "tt", 27.0, 1.2) * 1e9
    checks += [compare.within_factor("battery residual into INP (nA)", residual, op.values["battery_p_na"], 2.0),
               compare.within_factor("battery residual into INN (nA)", residual, op.values["battery_n_na"], 2.0)]
    for check in checks:
        print(check.line())
    assert all(c.ok for c in checks)


# The nulling zero sits near the crossover, where the loop gain is nearly flat
# at 0 dB, so the crossover depends on the second and third poles, which the
# model places too low. This case fails and is kept as a listed miss.
@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="crossover model reads about a third low at tt (listed miss)")
def test_crossover_prediction(design, benches):
    _, loop = benches
    check = compare.relative("loop crossover", design.tt.ugf, loop.values["ugf_hz"], 0.30)
    print(check.line())
    assert check.ok


def test_factor_comparison():
    print("factor-of-2 comparison just inside and just past its limits, in both orders and with the sign turned")
    assert compare.within_factor("x", -3.9, -2.0, 2.0).ok
    assert compare.within_factor("x", -2.0, -3.9, 2.0).ok
    assert not compare.within_factor("x", -4.1, -2.0, 2.0).ok
    assert not compare.within_factor("x", -2.0, -4.1, 2.0).ok
    assert not compare.within_factor("x", 3.0, -3.0, 2.0).ok
    assert not compare.within_factor("x", 3.0, 0.0, 2.0).ok
    assert not compare.within_factor("x", float("nan"), 3.0, 2.0).ok


def test_compare_limits():
    print("comparison just inside and just past its limits")
    assert compare.relative("x", 1.29, 1.0, 0.30).ok
    assert not compare.relative("x", 1.31, 1.0, 0.30).ok
    assert not compare.relative("x", 0.69, 1.0, 0.30).ok
    assert not compare.relative("x", 2.0, 1.0, 0.30).ok
    assert not compare.relative("x", -1.0, 1.0, 0.30).ok
    assert compare.absolute("x", 64.9, 50.0, 15.0).ok
    assert not compare.absolute("x", 65.1, 50.0, 15.0).ok
    assert not compare.absolute("x", 50.0, 65.1, 15.0).ok
    assert not compare.absolute("x", float("nan"), 50.0, 15.0).ok


def test_spec_rejects_bad_value():
    print("a negative crossover target is refused with its key")
    with pytest.raises(SizingError, match="ugf_min"):
        OpampSpec(ugf_min=-1.0)


@pytest.mark.parametrize("text, key", [
    ("[opamp]\nugf_minimum = 10e6\n", "ugf_minimum"),
    ("[opamp]\nload_cap = \"5p\"\n", "load_cap"),
    ("[opamp]\nload_cap = \n", "TOML"),
    ("[other]\nload_cap = 5e-12\n", "[opamp]"),
])
def test_garbled_spec_writes_nothing(tmp_path, text, key):
    print(f"shivga build with a garbled specification ({key})")
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "shivga.cli", "build", "--build", str(build), "--spec", str(spec)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert key in result.stderr
    assert not build.exists()


def test_missing_spec_writes_nothing(tmp_path):
    print("shivga build with a missing specification file")
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "shivga.cli", "build", "--build", str(build),
                             "--spec", str(tmp_path / "none.toml")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "not found" in result.stderr
    assert not build.exists()


def test_unknown_kit():
    print("the made-up kit nokit is refused")
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")
    result = subprocess.run([sys.executable, "-m", "shivga.cli", "--kit", "nokit", "build", "--no-layout"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2 and "nokit" in result.stderr


def test_headroom_window_reported(design):
    print(f"Vx window {design.window.low:.3f} to {design.window.high:.3f} V, Vx {design.vx:.3f} V")
    assert design.window.low <= design.vx <= design.window.high


def test_core_without_solution_fails(tables):
    from shivga.design.opamp import OpampSize, _core_currents
    print("constant-gm core with a 1 Ohm RB, whose current would lie far above the bracket")
    n, p = tables.get("nfet_01v8_lvt", "tt", 27), tables.get("pfet_01v8_lvt", "tt", 27)
    with pytest.raises(SizingError, match="no solution"):
        _core_currents(n, p, OpampSize().bias, 1.0, 1.2)


def test_corners_from_the_limits_file(tmp_path):
    from shivga.kit import KitError
    print("the specification's corners are read from its limits file, and a broken file is refused")
    names = [corner.name for corner in load_corners(ROOT / "signoff" / "opamp.limits.toml")]
    assert names[0] == "tt" and "fs_hot_low" in names and len(names) == 9
    for text in ("", "[[corner]]\nname = 'tt'\n", "[[corner]\n"):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        with pytest.raises(KitError):
            load_corners(path)
    with pytest.raises(KitError):
        load_corners(tmp_path / "missing.toml")
