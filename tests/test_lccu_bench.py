"""LCCU loop bench on the schematic netlist"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shivga.kit import load_corners
from shivga.spice import header_for, run

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / os.environ.get("SHIVGA_BUILD", "build") / "netlist" / "opamp.spice"
LOTA_NETLIST = NETLIST.with_name("lota.spice")

# margin of LCCU3 on the schematic at tt with the sized CC and CX (run K5)
MEASURED_PM_DEG = 68.2


def _run(folder: Path, netlist: Path, header: str, vdd: float, *args: str) -> tuple[subprocess.CompletedProcess, dict]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lccu.py"), *args], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    return result, figures


def _lccu_bench(kit, folder: Path, *args: str, netlist: Path = NETLIST) -> tuple[subprocess.CompletedProcess, dict]:
    if not netlist.is_file():
        pytest.fail(f"no netlist {netlist}; run make views first")
    corner = next(c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == "tt")
    return _run(folder, netlist, header_for(kit, corner), corner.vdd, *args)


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


# Two loops of one pole each in the op-amp's place. A square-law transistor
# inverts each CP onto a load, and a transconductance feeds its drain back into
# CP, which carries the pole.
IDEAL = """* two ideal LCCU loops
.model nch nmos level=1 vto=0.3 kp=100u
.subckt opamp INP INN OUTP OUTN VDD VSS GND
RI1 INP 0 1meg
RI2 INN 0 1meg
RO1 OUTP 0 1meg
RO2 OUTN 0 1meg
RVDDP vddp 0 1meg
M1 d1 cp1 VSS VSS nch w=10u l=1u
RL1 VDD d1 10k
G1 0 cp1 d1 0 100u
R1 cp1 0 10k
C1 cp1 0 10p
M2 d2 cp2 VSS VSS nch w=10u l=1u
RL2 VDD d2 30k
G2 0 cp2 d2 0 100u
R2 cp2 0 10k
C2 cp2 0 100p
.ends opamp
"""


@pytest.mark.slow
def test_lccu_bench_on_two_ideal_loops(tmp_path):
    print("LCCU bench on two ideal one-pole loops, alone and together")
    netlist = tmp_path / "ideal.spice"
    netlist.write_text(IDEAL)
    header = "* ideal parts only\n"
    _, alone = _run(tmp_path / "cp1", netlist, header, 1.2, "opamp", "cp1")
    result, both = _run(tmp_path / "both", netlist, header, 1.2, "opamp", "cp1", "cp2")
    assert result.returncode == 0
    assert set(both) == {f"{name}_{net}" for name in ("dc_gain_db", "ugf_hz", "pm_deg") for net in ("cp1", "cp2")} | {"pm_deg"}

    # each loop crosses over at sqrt(T0^2 - 1) times its pole, 90 degrees and that angle short of 180
    for net, pole in (("cp1", 1 / (2 * math.pi * 10e3 * 10e-12)), ("cp2", 1 / (2 * math.pi * 10e3 * 100e-12))):
        ratio = math.sqrt(10 ** (both[f"dc_gain_db_{net}"] / 10) - 1)
        print(f"{net}: T0 {both[f'dc_gain_db_{net}']:.2f} dB, crossover {both[f'ugf_hz_{net}']:.4g} Hz "
              f"(hand {ratio * pole:.4g}), margin {both[f'pm_deg_{net}']:.2f} deg "
              f"(hand {180 - math.degrees(math.atan(ratio)):.2f})")
        assert both[f"dc_gain_db_{net}"] > 10
        assert both[f"ugf_hz_{net}"] == pytest.approx(ratio * pole, rel=0.01)
        assert both[f"pm_deg_{net}"] == pytest.approx(180 - math.degrees(math.atan(ratio)), abs=0.5)

    # an idle probe changes nothing, and the worst margin is the figure
    assert both["pm_deg_cp1"] == pytest.approx(alone["pm_deg"], abs=0.01)
    assert both["ugf_hz_cp1"] == pytest.approx(alone["ugf_hz"], rel=1e-4)
    assert both["pm_deg"] == min(both["pm_deg_cp1"], both["pm_deg_cp2"])


@pytest.mark.slow
@pytest.mark.parametrize("args, message", [
    (("opamp", "cq"), "no MOS gate on cq"),
    (("opamp", "cp", "cpx"), "no MOS gate on cpx"),
    (("tra", "cp1"), "no surroundings"),
    (("opamp", "INP"), "is a port of opamp"),
    (("lota", "cp1", "cp3"), "no MOS gate on cp3"),
    (("lota", "XP"), "is a port of lota"),
])
def test_lccu_bench_refuses_garbled_input(kit, tmp_path, args, message):
    print(f"LCCU bench with the arguments {' '.join(args)}")
    netlist = LOTA_NETLIST if args[0] == "lota" else NETLIST
    result, figures = _lccu_bench(kit, tmp_path, *args, netlist=netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


def _operating_point(kit, folder: Path) -> dict:
    """Small-signal figures of LCCU1 and LCCU2's devices at tt, in the bench's surroundings."""
    sys.path.insert(0, str(ROOT / "benches"))
    from lccu import SURROUNDINGS
    corner = next(c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == "tt")
    prints = []
    for unit in ("xlccu1", "xlccu2"):
        for device, kind, names in (("md1", "n", "gm"), ("md2", "n", "gds"), ("md4", "p", "gds"),
                                    ("mpb", "p", "gm gds id")):
            for name in names.split():
                prints += [f"let {unit}_{device}_{name} = @m.xdut.{unit}.x{device}.msky130_fd_pr__{kind}fet_01v8_lvt[{name}]",
                           f"print {unit}_{device}_{name}"]
        prints += [f"let {unit}_va = v(xdut.{unit}.va)", f"print {unit}_va"]
    deck = "\n".join(["* LCCU1 and LCCU2 at their operating point", header_for(kit, corner), LOTA_NETLIST.read_text(),
                      f".param vdd={corner.vdd}", "XDUT INP INN XP XN VDD VSS 0 lota", SURROUNDINGS["lota"],
                      ".option noopiter gminsteps=0", ".control", "op", *prints, ".endc", ".end"])
    values = run(deck, folder, "op").values
    return {unit: {"gm_pair": values[f"{unit}_md1_gm"], "gds_pair": values[f"{unit}_md2_gds"],
                   "gds_load": values[f"{unit}_md4_gds"], "gm_source": values[f"{unit}_mpb_gm"],
                   "gds_source": values[f"{unit}_mpb_gds"], "id_source": abs(values[f"{unit}_mpb_id"]),
                   "va": values[f"{unit}_va"]} for unit in ("xlccu1", "xlccu2")}


@pytest.fixture(scope="module")
def lota_loops(kit, tmp_path_factory):
    print("LCCU bench on the LOTA's schematic at tt, loops broken at cp1 and cp2")
    return _lccu_bench(kit, tmp_path_factory.mktemp("lccu_lota"), "lota", "cp1", "cp2", netlist=LOTA_NETLIST)


@pytest.mark.slow
def test_lota_loops_dc_gain_by_hand(kit, tmp_path, lota_loops):
    result, figures = lota_loops
    assert result.returncode == 0
    assert figures["pm_deg"] == min(figures["pm_deg_cp1"], figures["pm_deg_cp2"])
    found = _operating_point(kit, tmp_path)

    # the pair over the amplifier's output conductance, then MPB into R (from VA at GND) and its own gds
    for net, unit in (("cp1", "xlccu1"), ("cp2", "xlccu2")):
        op = found[unit]
        r = op["va"] / op["id_source"]
        hand = op["gm_pair"] / (op["gds_pair"] + op["gds_load"]) * op["gm_source"] / (1 / r + op["gds_source"])
        print(f"{net}: gm {op['gm_pair'] * 1e6:.2f} uS over {(op['gds_pair'] + op['gds_load']) * 1e6:.3f} uS, "
              f"MPB {op['gm_source'] * 1e6:.2f} uS into R {r / 1e3:.1f} kOhm: {20 * math.log10(hand):.2f} dB by hand, "
              f"{figures[f'dc_gain_db_{net}']:.2f} dB from the bench")
        assert figures[f"dc_gain_db_{net}"] == pytest.approx(20 * math.log10(hand), abs=1.5)


@pytest.mark.slow
@pytest.mark.parametrize("block", ["opamp", "lota"])
def test_model_against_bench_at_tt(kit, tables, resistors, design, corners, block, tmp_path):
    from shivga.blocks.lota import lota_library
    from shivga.blocks.opamp import library
    from shivga.design import compare, lccu, lota
    from shivga.design.opamp import OpampSpec
    from shivga.netlist.writer import write

    # the model and the bench on the same sized block, its schematic without wiring
    tt = next(corner for corner in corners if corner.name == "tt")
    if block == "opamp":
        netlist = write(library(design.size), tmp_path / "opamp.spice", "test netlist")
        model = lccu.lccu3_figures(tables, design.size, resistors, tt)
        args = ("opamp", "cp")
    else:
        forward = lota.size(tables, design, OpampSpec(), lota.LotaSpec(), resistors, corners)
        netlist = write(lota_library(forward.size), tmp_path / "lota.spice", "test netlist")
        model = lccu.lota_figures(tables, design.size, forward.size.lota, resistors, tt)
        args = ("lota", "cp1")
    print(f"LCCU model against the lccu bench on the {block} schematic at tt")
    result, figures = _lccu_bench(kit, tmp_path / "bench", *args, netlist=netlist)
    assert result.returncode == 0
    checks = [compare.absolute("DC loop gain (dB)", model.dc_gain_db, figures["dc_gain_db"], 2.0),
              compare.relative("crossover", model.crossover, figures["ugf_hz"], 0.20),
              compare.absolute("phase margin (deg)", model.phase_margin, figures["pm_deg"], 3.0)]
    for check in checks:
        print(check.line())
    assert all(check.ok for check in checks)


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
