"""Op-amp sizing against simulation"""

import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from shivga.blocks.opamp import library
from shivga.design import compare
from shivga.design.opamp import OpampSpec, SizingError, battery_residual, size
from shivga.kit import KitError, get_kit, load_corners
from shivga.netlist.writer import write
from shivga.spice import Result, header_for, run

ROOT = Path(__file__).resolve().parents[1]


def _bench(kit, deck: Path, netlist: Path, folder: Path, corner: str = "tt", load: float = 5e-12) -> Result:
    found = next(c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == corner)
    body = "\n".join(line for line in deck.read_text().splitlines()[1:] if not line.startswith(".include"))
    text = "* bench\n" + header_for(kit, found) + f".param vdd={found.vdd} cl={load}\n" + netlist.read_text() + body
    return run(text, folder, deck.stem)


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

    # the loop bench prints G = 1 first, then G = 32
    margins = loop.printed["pm_deg"]
    print(f"phase margins {', '.join(f'{margin:.2f}' for margin in margins)} deg")
    assert len(margins) == 2
    checks = [
        compare.relative("quiescent current", design.tt.iq * 1e6, op.values["iq_ua"], 0.15),
        compare.absolute("DC loop gain", design.tt.dc_gain_db, loop.values["dc_gain_db"], 2.0),
        compare.relative("loop crossover at G = 1", design.tt.ugf, loop.values["ugf_hz"], 0.15),
        compare.relative("loop crossover at G = 32", design.tt.ugf32, loop.values["ugf32"], 0.15),
        compare.absolute("phase margin at G = 1", design.tt.pm, margins[0], 6.0),
        compare.absolute("phase margin at G = 32", design.tt.pm32, margins[1], 6.0),
    ]

    # battery residual into each summing node, the op bench carrying it off through RF
    residual = battery_residual(tables, design.size, resistors["typical"], "tt", 27.0, 1.2) * 1e9
    checks += [compare.within_factor("battery residual into INP (nA)", residual, op.values["battery_p_na"], 2.0),
               compare.within_factor("battery residual into INN (nA)", residual, op.values["battery_n_na"], 2.0)]
    for check in checks:
        print(check.line())
    assert all(c.ok for c in checks)


@pytest.mark.slow
def test_gain_bandwidth_against_prediction(kit, design, tmp_path):
    """|A| f at 500 kHz of the half circuit against the open-loop bench, at tt.

    gm1 / (2 pi Cc) alone reads 26 % high: the battery's bypass capacitor and
    the pair's gate divide the signal to 0.87 at 1 MHz, which the half circuit
    holds and the ratio does not.
    """
    import math
    netlist = write(library(design.size), tmp_path / "opamp.spice", "test netlist")
    bench = _bench(kit, ROOT / "benches" / "gbw.sp", netlist, tmp_path / "gbw")
    predicted = design.tt.gbw
    check = compare.relative("gain-bandwidth below the zero (MHz)", predicted / 1e6, bench.values["gbw_hz"] / 1e6, 0.10)
    print(f"gm1 / (2 pi Cc) = {design.tt.gm1 * 1e6:.1f} uS / (2 pi {design.tt.cc * 1e12:.3f} pF) = "
          f"{design.tt.gm1 / (2 * math.pi * design.tt.cc) / 1e6:.2f} MHz; open-loop gain at 5 kHz "
          f"{bench.values['dc_gain_db']:.1f} dB, outputs at {bench.values['out_cm_mv']:.2f} mV")
    print(check.line())
    assert check.ok
    # the open loop must not be held by its own feedback: the gain at 5 kHz is far above that at 500 kHz
    assert bench.values["dc_gain_db"] > 20 * math.log10(bench.values["gbw_hz"] / 5e5) + 20


def _resized(load: float, **keys):
    """Size the block for another load or specification in a process of its own, with the tables of the build."""
    from shivga.design import lota, passives
    from shivga.gmid import Tables
    kit = get_kit()
    tables = Tables(ROOT / "build" / "gmid", kit)
    resistors = passives.characterise(kit, ROOT / "build" / "gmid")
    corners = load_corners(ROOT / "signoff" / "opamp.limits.toml")
    return size(tables, OpampSpec(load_cap=load, **keys), resistors, corners,
                lota.budget_for(tables, lota.LotaSpec(), resistors, corners))


# Two loads that the block can drive, and one that it cannot within its current budget
LOADS = (3e-12, 8e-12)
HEAVY_LOAD = 20e-12
# a forward-path target beyond what the current budget can reach with the tail
# count unbounded, and one just inside what the default design reaches
FAST = "forward path of 4 MHz"
INSIDE = "forward path just inside the default design's"


@pytest.fixture(scope="module")
def resized(tables, design):
    reached = design.forward.least_bw(False).bw / (1 + OpampSpec().forward_bw_error)
    drifted = design.forward.least_bw(True).bw
    print(f"sizing the block for {', '.join(f'{load * 1e12:g} pF' for load in LOADS + (HEAVY_LOAD,))}, for a "
          f"{FAST} with up to 20 tail units, and for a {INSIDE} ({0.99 * reached / 1e6:.3f} MHz as simulated, "
          f"{0.99 * drifted / 1e6:.3f} MHz with drift)")
    with ProcessPoolExecutor(max_workers=min(3, os.cpu_count() or 1)) as pool:
        jobs = {load: pool.submit(_resized, load) for load in LOADS + (HEAVY_LOAD,)}
        jobs[FAST] = pool.submit(_resized, 5e-12, forward_bw_min=4e6, max_tail_units=20)
        jobs[INSIDE] = pool.submit(_resized, 5e-12, forward_bw_min=0.99 * reached, forward_bw_drift_min=0.99 * drifted)
        found = {}
        for load, job in jobs.items():
            try:
                found[load] = job.result()
            except SizingError as error:
                found[load] = error
    return found


def _changes(before, after) -> list[str]:
    core, other = before.core, after.core
    names = ("out_p", "out_n", "r_zero", "c_miller")
    return [f"{name} {getattr(core, name)} -> {getattr(other, name)}" for name in names
            if getattr(core, name) != getattr(other, name)]


@pytest.mark.slow
@pytest.mark.parametrize("load", LOADS)
@pytest.mark.parametrize("corner", ["tt", "ss_cold_low"])
def test_resized_loop_holds_its_rows(kit, design, resized, load, corner, tmp_path):
    sized = resized[load]
    assert not isinstance(sized, Exception), sized
    print(f"{load * 1e12:g} pF: {'; '.join(_changes(design.size, sized.size)) or 'no device changed'}")
    netlist = write(library(sized.size), tmp_path / "opamp.spice", "test netlist")
    loop = _bench(kit, ROOT / "benches" / "loop.sp", netlist, tmp_path / "loop", corner, load)
    margins = loop.printed["pm_deg"]
    print(f"  {corner}: loop gain {loop.values['dc_gain_db']:.1f} dB, crossover {loop.values['ugf_hz'] / 1e6:.2f} MHz, "
          f"phase margins {margins[0]:.1f} and {margins[1]:.1f} degrees")
    assert loop.values["ugf_hz"] >= 10e6
    assert len(margins) == 2 and min(margins) >= 60.0
    assert loop.values["dc_gain_db"] >= 50.0


@pytest.mark.slow
def test_heavy_load_refused(resized):
    error = resized[HEAVY_LOAD]
    print(f"{HEAVY_LOAD * 1e12:g} pF: {error}")
    assert isinstance(error, SizingError)
    assert "current budget" in str(error)


@pytest.mark.slow
def test_forward_target_out_of_reach_refused(resized):
    error = resized[FAST]
    print(f"{FAST}: {error}")
    assert isinstance(error, SizingError)
    assert "forward path" in str(error) and "current budget" in str(error)


def test_default_design_lists_its_forward_miss(design):
    """The default specification's forward path is out of reach within the tail count that starts: a listed miss."""
    targets = OpampSpec().forward_targets
    least = design.forward.least_bw(False)
    print(f"least -3 dB {least.bw / 1e6:.3f} MHz at G = {least.code} ({least.corner}) against "
          f"{targets.bw_target / 1e6:.3f} MHz, {design.forward.least_bw(True).bw / 1e6:.3f} MHz with drift")
    assert design.forward.misses(targets)
    assert any(note.startswith("design error: the op-amp cannot hold") and "forward path" in note
               for note in design.notes)


@pytest.mark.slow
def test_forward_target_just_inside_passes(resized, design):
    target = 0.99 * design.forward.least_bw(False).bw / (1 + OpampSpec().forward_bw_error)
    drift_target = 0.99 * design.forward.least_bw(True).bw
    sized = resized[INSIDE]
    assert not isinstance(sized, Exception), sized
    print(f"{INSIDE}: {sized.size.core.tail_units} tail units, least -3 dB "
          f"{sized.forward.least_bw(False).bw / 1e6:.3f} MHz; notes: {sized.notes}")
    spec = OpampSpec(forward_bw_min=target, forward_bw_drift_min=drift_target)
    assert sized.forward.misses(spec.forward_targets) == []
    assert not any("forward path" in note for note in sized.notes)


@pytest.mark.slow
def test_refused_load_writes_nothing(tmp_path):
    print(f"shivga build with a {HEAVY_LOAD * 1e12:g} pF load stops before writing")
    spec = tmp_path / "spec.toml"
    spec.write_text(f"[opamp]\nload_cap = {HEAVY_LOAD}\n")
    build = tmp_path / "build"
    (build / "gmid").parent.mkdir(parents=True)
    (build / "gmid").symlink_to(ROOT / "build" / "gmid")
    result = subprocess.run([sys.executable, "-m", "shivga.cli", "build", "--build", str(build), "--spec", str(spec)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "(no message)")
    assert result.returncode != 0
    assert "current budget" in result.stderr
    assert sorted(path.name for path in build.iterdir()) == ["gmid"]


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


def test_spec_rejects_odd_unit_count():
    print("an odd or fractional output unit count is refused with its key")
    for value in (7, 8.0, 0):
        with pytest.raises(SizingError, match="min_output_units"):
            OpampSpec(min_output_units=value)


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
