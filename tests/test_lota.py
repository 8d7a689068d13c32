"""LOTA and XCMFB sizing against simulation"""

import json
import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from shivga.design import compare, equations, headroom
from shivga.design.opamp import OpampSpec
from shivga.kit import load_corners
from shivga.spice import SimulationError, header_for, run

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
FAULTS = ROOT / "tests" / "faults"


def _bench(kit, deck: Path, netlist_text: str, folder: Path, corner: str = "tt"):
    found = next(c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == corner)
    body = "\n".join(line for line in deck.read_text().splitlines()[1:] if not line.startswith(".include"))
    text = "* bench\n" + header_for(kit, found) + f".param vdd={found.vdd} cl=5e-12\n" + netlist_text + body
    return run(text, folder, deck.stem)


@pytest.fixture(scope="module")
def predicted():
    path = BUILD / "reports" / "lota.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views first")
    return json.loads(path.read_text())


def _netlist(name: str) -> str:
    path = BUILD / "netlist" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views first")
    return path.read_text()


@pytest.fixture(scope="module")
def benches(kit, tmp_path_factory):
    print("simulating the LOTA, the forward path at G = 1 and G = 32 and the XCMFB loop at tt")
    folder = tmp_path_factory.mktemp("lota")
    jobs = {"lota": ("lota", "lota"), "tra_g1": ("tra_g1", "tra"), "tra_g32": ("tra_g32", "tra"),
            "xcmfb_g1": ("xcmfb_g1", "tra"), "xcmfb_g32": ("xcmfb_g32", "tra")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        running = {name: pool.submit(_bench, kit, ROOT / "benches" / f"{deck}.sp", _netlist(netlist), folder / name)
                   for name, (deck, netlist) in jobs.items()}
        return {name: job.result() for name, job in running.items()}


def _post(script: str, folder: Path, *args: str) -> dict[str, float]:
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / script), "--folder", str(folder), *args],
                          capture_output=True, text=True)
    print(proc.stdout.strip())
    assert proc.returncode == 0, proc.stderr
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in proc.stdout.splitlines()
            if "=" in line and line.split("=")[1].strip()[:1] in "-0123456789"}


def test_gain_and_bandwidth_by_hand():
    print("G = 2 N RF / R at N = 4, RF = 12.5 kOhm, R = 100 kOhm is 1; 32 at RF = 400 kOhm")
    assert equations.gain(4, 12.5e3, 100e3) == pytest.approx(1.0)
    assert equations.gain(4, 400e3, 100e3) == pytest.approx(32.0)
    assert equations.gm1(4, 100e3) == pytest.approx(40e-6)

    print("equation (1) at 20 MHz and 4 MHz is 1 / sqrt(1/400 + 1/16) MHz = 3.922 MHz")
    assert equations.bw_lota_tra(20e6, 4e6) == pytest.approx(3.9223e6, rel=1e-4)
    assert equations.bw_lota_tra(4e6, 20e6) == pytest.approx(3.9223e6, rel=1e-4)
    assert equations.bw_tra(10e6, 400e3, 1e6) == pytest.approx(10e6 / 1.4)

    print("equations (2) to (5): the branches differ by N Vs / R and sum to 2 N IQ")
    vddp, vs, r, n = 0.3, 0.1, 100e3, 4
    assert equations.iq(vddp, r) == pytest.approx(3e-6)
    assert equations.ir(vddp, vs, r) == pytest.approx(equations.ir_from_output(3e-6, vs / r))
    assert equations.ir2(n, vddp, vs, r) - equations.ir1(n, vddp, vs, r) == pytest.approx(n * vs / r)
    assert equations.ir2(n, vddp, vs, r) + equations.ir1(n, vddp, vs, r) == pytest.approx(2 * n * 3e-6)


@pytest.mark.parametrize("call", [lambda: equations.gain(4, -1.0, 100e3), lambda: equations.gm1(4, 0.0),
                                  lambda: equations.bw_lota_tra(float("nan"), 4e6),
                                  lambda: equations.iq("0.3", 100e3)])
def test_garbled_arguments_refused(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.slow
def test_lota_against_prediction(benches, predicted):
    lota = benches["lota"].values
    tt = predicted["corners"]["tt"]
    print(f"Gm1 {lota['gm1_us']:.2f} uS, pole {lota['pole_hz'] / 1e6:.1f} MHz, Rout {lota['rout_p_mohm']:.2f} and "
          f"{lota['rout_n_mohm']:.2f} MOhm, inputs draw {lota['inp_ua']:.2f} and {lota['inn_ua']:.2f} uA")

    # a swapped pair of outputs turns the sign of Gm1 and its phase by 180 degrees
    assert abs(lota["gm_phase_10k"]) < 5
    checks = [compare.relative("Gm1 (uS)", tt["gm1"] * 1e6, lota["gm1_us"], 0.03),
              compare.relative("LOTA pole (MHz)", tt["pole"] / 1e6, lota["pole_hz"] / 1e6, 0.3),
              compare.within_factor("Rout of the LOTA at XP (MOhm)", tt["rout_lota"] / 1e6, lota["rout_p_mohm"], 1.5),
              compare.within_factor("Rout of the LOTA at XN (MOhm)", tt["rout_lota"] / 1e6, lota["rout_n_mohm"], 1.5),
              compare.relative("input current (uA)", tt["iq"] * 1e6, -lota["inp_ua"], 0.05)]
    for check in checks:
        print(check.line())
    assert all(check.ok for check in checks)
    assert lota["rout_p_mohm"] >= 1 and lota["rout_n_mohm"] >= 1


@pytest.mark.slow
def test_lota_output_current_distortion(benches):
    figures = _post("thd.py", benches["lota"].folder, "--frequency", "1e5", "--periods", "4")
    print(f"THD of the output current at 200 mVpp: {figures['thd_pct']:.4f} %")
    assert 0 <= figures["thd_pct"] < 0.5


def _forward_checks(bench: dict, predicted: dict, code: int) -> list:
    """The forward path's -3 dB and its gain at 10 kHz at tt against the tool's prediction."""
    return [compare.relative(f"-3 dB at G = {code} (MHz)", predicted["schematic"][str(code)] / 1e6,
                             bench["bw_hz"] / 1e6, 0.10),
            compare.relative(f"gain at 10 kHz at G = {code}", predicted["gain"][str(code)], bench["gain"], 0.02)]


# On the block of 4 tail units the model reads the G = 32 forward path 12.8 %
# above the tra bench at tt (2.35 against 2.08 MHz, run X10) and 14 % at
# ss_cold_low, beyond the 10 % that the comparison allows; on the blocks of 7
# and 8 tail units it read within 6 %. The half circuit leaves out the LOTA's
# and XCMFB's Rout at the summing node, whose RF / Rout of about 0.3 at G = 32
# weighs most where the loop gain above 1 MHz is low, as here; that this is the
# cause is not confirmed. A listed miss.
@pytest.mark.slow
@pytest.mark.parametrize("code", (1, pytest.param(32, marks=pytest.mark.xfail(
    strict=True, reason="the model reads the G = 32 forward path 12.8 % high at tt (listed miss)"))))
def test_forward_path_against_prediction(benches, predicted, design, tables, resistors, corners, code):
    from dataclasses import replace

    from shivga.design import lota
    tra = benches[f"tra_g{code}"].values
    tt = dict(predicted["feedback"]["corners"]["tt"])
    tt["gain"] = {key: value["gain"] for key, value in predicted["gains"].items()}
    print(f"G = {code}: gain error {tra['gain_error_pct']:+.2f} %, -3 dB {tra['bw_hz'] / 1e6:.2f} MHz, peaking "
          f"{tra['peaking_db']:.2f} dB, X common mode {tra['x_cm_mv']:+.2f} mV, TRA loop crossover "
          f"{tra['ugf_hz'] / 1e6:.2f} MHz, phase margin {tra['pm_deg']:.1f} deg")
    checks = _forward_checks(tra, tt, code)
    for check in checks:
        print(check.line())
    assert all(check.ok for check in checks)
    assert 0 <= tra["peaking_db"] < 1
    assert abs(tra["x_cm_mv"]) < 10
    assert abs(tra["gain_error_pct"]) < 2

    # the same comparison refuses the other code's prediction and a Miller capacitor of twice the area
    other = 32 if code == 1 else 1
    swapped = {"schematic": {str(code): tt["schematic"][str(other)]}, "gain": {str(code): tt["gain"][str(other)]}}
    assert not all(check.ok for check in _forward_checks(tra, swapped, code))
    core = design.size.core
    doubled = replace(design, size=replace(design.size, core=replace(core, c_miller=round(core.c_miller * 2 ** 0.5, 2))))
    found = {f.code: f for f in lota.schematic_paths(tables, doubled, OpampSpec(), resistors, corners)
             if f.corner == "tt"}
    wrong = {"schematic": {str(code): found[code].bw}, "gain": tt["gain"]}
    print(f"with Cc doubled the tool would predict {found[code].bw / 1e6:.2f} MHz")
    assert not all(check.ok for check in _forward_checks(tra, wrong, code))


# At G = 1 the simulated gain is about 1 % below the prediction. The summing
# nodes' swing in the bench puts the op-amp's loop gain at 10 kHz near 100
# under the 12.5 kOhm load, where the half circuit's 0.13 % loss implies
# about 800. A listed miss of the model.
@pytest.mark.slow
@pytest.mark.parametrize("code", (1, 32))
def test_forward_gain_against_prediction(benches, predicted, code):
    tra = benches[f"tra_g{code}"].values
    check = compare.relative("gain at 10 kHz", predicted["gains"][str(code)]["gain"],
                             code * (1 + tra["gain_error_pct"] / 100), 0.01)
    print(check.line())
    assert check.ok


@pytest.mark.slow
@pytest.mark.parametrize("code", (1, 32))
def test_xcmfb_loop(benches, predicted, code):
    bench = benches[f"xcmfb_g{code}"]
    loop = bench.values
    print(f"G = {code}: XCMFB loop gain {loop['loop_db']:.1f} dB, crossover {loop['ugf_hz'] / 1e6:.2f} MHz, "
          f"phase margin {loop['pm_deg']:.1f} deg")

    # the loop's DC gain is the XCMFB's transconductance into RF to the held output common mode
    rf = code * predicted["r"] / (2 * predicted["n"])
    gm = predicted["corners"]["tt"]["xcmfb_gm"]
    rout = predicted["corners"]["tt"]["rout"]
    expected = 20 * math.log10(gm / (1 / rf + 1 / rout))
    check = compare.absolute("XCMFB loop gain (dB)", expected, loop["loop_db"], 3.0)
    print(check.line())
    assert check.ok


# The XCMFB loop at G = 32 holds its margin, but the common-mode step overshoots
# and crosses its final value twice; a listed miss of the block.
@pytest.mark.slow
@pytest.mark.parametrize("code", (1, pytest.param(32, marks=pytest.mark.xfail(
    strict=True, reason="the common-mode step at G = 32 overshoots by 40 % and crosses its final value twice at tt"))))
def test_xcmfb_margin_and_step(benches, code):
    bench = benches[f"xcmfb_g{code}"]
    step = _post("cm_step.py", bench.folder, "--step-time", "5e-6", "--min-step", "1e-4", "--band", "2e-4")
    print(f"G = {code}: phase margin {bench.values['pm_deg']:.1f} deg; common-mode step overshoot "
          f"{step['overshoot_pct']:.1f} %, {step['crossings']:.0f} crossings")
    assert bench.values["pm_deg"] >= 45
    assert step["overshoot_pct"] <= 10 and step["crossings"] <= 1


def _patched_netlist(tmp_path: Path, patch: Path, name: str) -> str:
    """The netlist of the sized design from a copy of the package with a test patch applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "shivga", copy / "shivga")
    proc = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    size = (BUILD / "reports" / "forward_size.txt").read_text()
    script = (f"from shivga.blocks.lota import *\nfrom shivga.blocks.opamp import *\n"
              f"from shivga.blocks.parts import *\nsize = {size}\nprint({name}_library(size).spice('patched'))\n")
    proc = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return proc.stdout


@pytest.mark.slow
def test_cascodes_removed_lose_bandwidth(kit, benches, tmp_path):
    print("DR1: the LOTA's output cascodes taken out in a copy, forward path at G = 32")
    netlist = _patched_netlist(tmp_path, FAULTS / "lota_no_cascodes.patch", "tra")
    broken = _bench(kit, ROOT / "benches" / "tra_g32.sp", netlist, tmp_path / "tra").values
    lota = _bench(kit, ROOT / "benches" / "lota.sp", _patched_netlist(tmp_path / "l", FAULTS / "lota_no_cascodes.patch",
                                                                       "lota"), tmp_path / "lota").values
    real = benches["tra_g32"].values
    print(f"-3 dB {real['bw_hz'] / 1e6:.2f} MHz with cascodes, {broken['bw_hz'] / 1e6:.2f} MHz without; Rout "
          f"{lota['rout_p_mohm']:.2f} MOhm without")
    assert lota["rout_p_mohm"] < 1
    assert broken["bw_hz"] < 0.9 * real["bw_hz"]


@pytest.mark.slow
def test_bench_off_the_working_point_gives_no_figure(kit, tmp_path):
    print("forward-path bench at G = 1 in a copy that accepts no operating point, at tt")
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "tra_g1.sp", copy / "benches")
    proc = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "tra_point_never_taken.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    with pytest.raises(SimulationError) as refused:
        _bench(kit, copy / "benches" / "tra_g1.sp", _netlist("tra"), tmp_path / "tra")
    assert "off the working point after four tries" in str(refused.value)


# With cascoded copies at the VSD of their masters, the nominal design leaves
# only tens of nA in each summing node, so opening the XCMFB moves X by about
# 11 mV at tt; the 100 mV of the review's case needs the copy mismatch. A
# listed miss of the test's premise.
@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="opening the XCMFB moves X by about 11 mV at tt, not 100 mV")
def test_xcmfb_opened_moves_x(kit, benches, tmp_path):
    print("DR2: the XCMFB opened in a copy, forward path at G = 32")
    netlist = _patched_netlist(tmp_path, FAULTS / "xcmfb_opened.patch", "tra")
    opened = _bench(kit, ROOT / "benches" / "tra_g32.sp", netlist, tmp_path / "tra").values
    closed = benches["tra_g32"].values
    print(f"X common mode {closed['x_cm_mv']:+.1f} mV closed, {opened['x_cm_mv']:+.1f} mV opened")
    assert abs(closed["x_cm_mv"]) < 10
    assert abs(opened["x_cm_mv"] - closed["x_cm_mv"]) > 100


@pytest.mark.parametrize("margin, refused", [(headroom.MARGIN - 0.010, True), (headroom.MARGIN + 0.010, False)])
def test_stack_from_x_to_a_rail(margin, refused):
    print(f"a LOTA sink copy cascode with {margin * 1e3:.0f} mV beyond saturation")
    bounds = [headroom.Bound("op-amp pair", "sf 0 C", 0.20, math.inf), headroom.Bound("LCCU amplifier", "fs 0 C",
                                                                                         -math.inf, 0.40)]
    stacks = [headroom.Stack("LOTA sink copy cascode", "ss 0 C, resistors high", margin),
              headroom.Stack("XCMFB source", "ff 85 C, resistors low", 0.2)]
    found = headroom.problem(headroom.window(bounds, stacks))
    print(f"  {found}")
    assert (found is not None and "LOTA sink copy cascode" in found) == refused


def _generator():
    import importlib.util
    spec = importlib.util.spec_from_file_location("tra_generator", ROOT / "benches" / "gen" / "tra.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_benches_take_each_code_cf_from_the_report(predicted, tmp_path):
    generator = _generator()
    values = generator.read_feedback(BUILD / "reports" / "lota.json")
    report = predicted["feedback"]
    for code in (1, 32):
        fixed = report["codes"][str(code)]["cf_fixed"]
        print(f"G = {code}: fixed CF {fixed * 1e15:.1f} fF and mid-scale CT {report['ct']['mid'] * 1e15:.2f} fF")
        assert values["cf_fixed"][code] == pytest.approx(fixed)
        assert fixed + report["ct"]["mid"] == pytest.approx(report["codes"][str(code)]["cf"])
        text = generator.deck(code, values)
        assert f"CFP FBN XP {fixed:.5g}" in text and f"CTP FBN XP {report['ct']['mid']:.5g}" in text
        # the views target writes the benches from the report, so the ones in use are the generator's
        assert (ROOT / "benches" / f"tra_g{code}.sp").read_text() == text
        assert (ROOT / "benches" / f"xcmfb_g{code}.sp").read_text() == generator.xcmfb_deck(code, values)


@pytest.mark.parametrize("text", [None, "{}", '{"feedback": {"codes": {"1": {"cf_fixed": 1e-12}}, "ct": {"mid": 3e-14}}}',
                                  '{"feedback": {"codes": {"1": {"cf_fixed": 1e-12}, "32": {"cf_fixed": -1e-13}}, '
                                  '"ct": {"mid": 3e-14}}}', "not json"])
def test_bench_generator_refuses_a_missing_or_garbled_report(tmp_path, text):
    path = tmp_path / "lota.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit):
        _generator().read_feedback(path)
