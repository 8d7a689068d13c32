"""Loop probe, loop break and resistor drift"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from shivga.design import passives
from shivga.loopbreak import LoopBreakError, split_net
from shivga.spice import SimulationError, corner_header, parse_values, run

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* two levels
.subckt cm VDD OUTP OUTN S
XRSP_0 OUTP rsp_1 VDD sky130_fd_pr__res_xhigh_po_0p35 l=10
XRSP_1 rsp_1 S VDD sky130_fd_pr__res_xhigh_po_0p35 l=10
XRSN_0 OUTN rsn_1 VDD sky130_fd_pr__res_xhigh_po_0p35 l=10
XCFP S OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends cm
.subckt top OUTP OUTN VDD
Xcm VDD OUTP OUTN s cm
.ends top
"""


def test_tian_probe_on_ideal_loop(tmp_path):
    print("Tian probe on an ideal loop against the hand figures")
    values = run((ROOT / "tests" / "cases" / "tian_ideal.sp").read_text(), tmp_path).values
    expected_gain = 20 * math.log10(1000 * 0.5 * 2 / 12)
    print(f"dc gain {values['dc_gain_db']:.3f} dB (hand {expected_gain:.3f}), crossover {values['ugf_hz']:.4g} Hz")
    assert values["dc_gain_db"] == pytest.approx(expected_gain, abs=0.05)
    assert values["ugf_hz"] == pytest.approx(1e3 * 1000 * 0.5 * 2 / 12, rel=0.03)
    assert values["pm_deg"] == pytest.approx(90, abs=1.0)


def _loop_bench(tmp_path, sign_g1: float, sign_g32: float):
    deck = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    body = "\n".join(line for line in deck[1:] if not line.startswith(".include"))
    model = (ROOT / "tests" / "cases" / "loop_ideal.spice").read_text()
    text = f"{deck[0]}\n.param vdd=1.2 cl=5e-12\n{model}\n{body}\n"

    # set the polarity of each of the two op-amps
    lines = []
    for line in text.splitlines():
        if line.startswith(("XA ", "XB ")):
            assert line.endswith(" opamp")
            line += f" sign={sign_g1 if line.startswith('XA ') else sign_g32}"
        lines.append(line)
    return run("\n".join(lines) + "\n", tmp_path, "loop")


def test_loop_bench_on_ideal_loops(tmp_path):
    print("loop bench on an ideal op-amp of gain 1000, 1k out and 100k in, at G = 1 and G = 32")
    printed = _loop_bench(tmp_path, 1, 1).printed
    print(printed)
    hand = {"G = 1": 1000 * 100e3 / (1e3 + 12.5e3 + 100e3), "G = 32": 1000 * 100e3 / (1e3 + 400e3 + 100e3)}
    print(f"hand return ratios {hand['G = 1']:.2f} and {hand['G = 32']:.2f}")
    assert printed["dc_real"] == [pytest.approx(hand["G = 1"], rel=0.002)]
    assert printed["dc_real32"] == [pytest.approx(hand["G = 32"], rel=0.002)]
    assert printed["dc_gain_db"] == [pytest.approx(20 * math.log10(hand["G = 1"]), abs=0.05)]

    # one pole at 1 kHz: crossover at T(0) kHz, margin near 90 degrees in print order G = 1, G = 32
    assert printed["ugf_hz"] == [pytest.approx(hand["G = 1"] * 1e3, rel=0.03)]
    assert printed["ugf32"] == [pytest.approx(hand["G = 32"] * 1e3, rel=0.03)]
    assert printed["pm_deg"] == [pytest.approx(90, abs=3), pytest.approx(90, abs=3)]


@pytest.mark.parametrize("sign_g1, sign_g32", [(-1, 1), (1, -1), (-1, -1)])
def test_loop_bench_refuses_positive_feedback(tmp_path, sign_g1, sign_g32):
    print(f"loop bench with the op-amp's sign {sign_g1:+d} at G = 1 and {sign_g32:+d} at G = 32")
    with pytest.raises(SimulationError, match="feeds back positively"):
        _loop_bench(tmp_path, sign_g1, sign_g32)
    printed = parse_values((tmp_path / "loop.out").read_text())
    print(printed)
    assert not {"dc_gain_db", "ugf_hz", "pm_deg"} & printed.keys()


# return ratios of the ideal op-amp at 10 Hz with sign 1
IDEAL_RETURN = {"G = 1": 1000 * 100e3 / (1e3 + 12.5e3 + 100e3), "G = 32": 1000 * 100e3 / (1e3 + 400e3 + 100e3)}


@pytest.mark.parametrize("gain", ["G = 1", "G = 32"])
def test_loop_bench_refuses_a_block_without_gain(tmp_path, gain):
    print(f"loop bench with a return ratio of 10.5 and of 9.5 at {gain}, the other loop at full gain")
    for target, passes in ((10.5, True), (9.5, False)):
        scale = target / IDEAL_RETURN[gain]
        signs = (scale, 1.0) if gain == "G = 1" else (1.0, scale)
        folder = tmp_path / f"{target:g}"
        if passes:
            printed = _loop_bench(folder, *signs).printed
            name = "dc_real" if gain == "G = 1" else "dc_real32"
            print(f"  {target:g}: {name} {printed[name][0]:.3f}, phase margins {printed['pm_deg']}")
            assert printed[name] == [pytest.approx(target, rel=0.002)]
            assert len(printed["pm_deg"]) == 2
        else:
            with pytest.raises(SimulationError, match="below 10"):
                _loop_bench(folder, *signs)
            printed = parse_values((folder / "loop.out").read_text())
            print(f"  {target:g}: refused, {printed}")
            assert not {"dc_gain_db", "ugf_hz", "pm_deg"} & printed.keys()


def _cmfb_bench(tmp_path, gain: float) -> subprocess.CompletedProcess:
    header = tmp_path / "header.spice"
    header.write_text(f"* ideal parts only\n.param cm_gain={gain}\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(ROOT / "tests" / "cases" / "cm_loop_ideal.spice"),
               SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cmfb.py")], env=env, capture_output=True, text=True)


def test_cmfb_bench_on_ideal_loop(tmp_path):
    print("CMFB bench on an ideal common-mode loop of gain 100 behind 1 kOhm")
    result = _cmfb_bench(tmp_path, -100)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)

    # load side: 1 MOhm at each input through RF, the sense pair in parallel at no current
    load = 12.5e3 + 1e6
    expected = 20 * math.log10(100 * load / (load + 1e3))
    print(f"dc gain {values['dc_gain_db']} dB, hand {expected:.3f} dB")
    assert float(values["dc_gain_db"]) == pytest.approx(expected, abs=0.05)

    # crossover near 14.6 MHz on the 159 kHz pole, with the 1 kOhm and 5 pF pole at 31.8 MHz behind it
    margin = 90 - math.degrees(math.atan(14.6 / 31.8))
    print(f"phase margin {values['pm_deg']} deg, hand {margin:.1f} deg before the feed-forward capacitors' lead")
    assert float(values["pm_deg"]) == pytest.approx(margin, abs=4)


def test_cmfb_bench_refuses_positive_feedback(tmp_path):
    print("CMFB bench on the same loop with the sign of its gain turned")
    result = _cmfb_bench(tmp_path, 100)
    print(result.stderr)
    assert result.returncode != 0
    assert "positively" in result.stderr
    assert "dc_gain_db =" not in result.stdout


def test_split_net_brings_port_up():
    print("sense resistor moved to a new port through the hierarchy")
    text = split_net(NETLIST, "top", "OUTP", "rsp_1", "OUTP_SENSE")
    assert "XRSP_0 OUTP_SENSE rsp_1" in text
    assert ".subckt cm VDD OUTP OUTN S OUTP_SENSE" in text
    assert "Xcm VDD OUTP OUTN s OUTP_SENSE cm" in text
    assert ".subckt top OUTP OUTN VDD OUTP_SENSE" in text


def test_split_net_cap_joins_the_same_port():
    print("feed-forward capacitor moved onto the port that the resistor split brought out")
    text = split_net(NETLIST, "top", "OUTP", "rsp_1", "OUTP_SENSE")
    text = split_net(text, "top", "OUTP", "s", "OUTP_SENSE", kind="cap")
    assert "XCFP S OUTP_SENSE" in text
    assert ".subckt cm VDD OUTP OUTN S OUTP_SENSE\n" in text
    assert "Xcm VDD OUTP OUTN s OUTP_SENSE cm" in text
    assert text.count("OUTP_SENSE") == 5


def test_split_net_flat():
    print("flat extracted netlist")
    flat = ".subckt top OUTP VDD\nXR5 xcmfb_rsp_1 OUTP VDD sky130_fd_pr__res_xhigh_po_0p35 l=10\n.ends\n"
    assert "XR5 xcmfb_rsp_1 OUTP_SENSE" in split_net(flat, "top", "OUTP", "rsp_1", "OUTP_SENSE")


def test_split_net_follows_an_extracted_chain():
    print("extracted chain with renamed inner nodes, beside a resistor that leads elsewhere")
    flat = (".subckt top OUTP VDD\n"
            "X1 OUTP za VDD sky130_fd_pr__res_xhigh_po_5p73 l=28\n"
            "X2 net_7_1 OUTP VDD sky130_fd_pr__res_xhigh_po_0p35 l=28\n"
            "X3 net_7_1 net_9_4 VDD sky130_fd_pr__res_xhigh_po_0p35 l=28\n"
            "X4 xcmfb_sense net_9_4 VDD sky130_fd_pr__res_xhigh_po_0p35 l=28\n"
            "X5 za a1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
            "X6 xcmfb_sense OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8\n"
            "Cw1 OUTP xcmfb_sense 6e-15\n"
            "Cw2 OUTP net_9_4 2e-15\n"
            ".ends\n")
    text = split_net(flat, "top", "OUTP", "sense", "OUTP_SENSE")
    assert "X2 net_7_1 OUTP_SENSE VDD" in text
    assert "X1 OUTP za VDD" in text
    text = split_net(text, "top", "OUTP", "sense", "OUTP_SENSE", kind="cap")
    assert "X6 xcmfb_sense OUTP_SENSE" in text
    assert "Cw1 OUTP xcmfb_sense" in text


@pytest.mark.parametrize("net, neighbour, top", [("OUTX", "rsp_1", "top"), ("OUTP", "rsq_1", "top"), ("OUTP", "rsp_1", "none")])
def test_split_net_missing(net, neighbour, top):
    print(f"no resistor from {net} to *{neighbour} in {top}")
    with pytest.raises(LoopBreakError):
        split_net(NETLIST, top, net, neighbour, "NEW")


def test_split_net_twice_fails():
    print("two candidate resistors are refused")
    doubled = NETLIST.replace("XRSN_0 OUTN rsn_1", "XRSN_0 OUTP rsp_1")
    with pytest.raises(LoopBreakError, match="found 2"):
        split_net(doubled, "top", "OUTP", "rsp_1", "NEW")


@pytest.mark.slow
def test_resistor_drift_is_dropped(kit, tmp_path):
    print("res_xhigh_po against temperature, next to the model card's tc1")
    values = {}
    for temp in (0, 27, 85):
        deck = ("* drift\n" + corner_header(kit, "tt", temp) +
                "XR a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20\nV1 a 0 0.1\n.control\nop\nlet r = 0.1/(-i(V1))\nprint r\n.endc\n.end\n")
        values[temp] = run(deck, tmp_path / str(temp)).values["r"]
    card = {temp: values[27] * passives.drift_factor(temp) / passives.drift_factor(27) for temp in values}
    for temp in values:
        print(f"{temp:3d} C: simulated {values[temp]:.1f} Ohm, model card {card[temp]:.1f} Ohm")

    # ngspice drops tc1: the simulated value must not move, while the card moves by about 14 %
    assert values[0] == pytest.approx(values[27], rel=0.002)
    assert values[85] == pytest.approx(values[27], rel=0.002)
    assert card[85] / card[27] < 0.87


def _slew_bench(tmp_path, ipos: float, ineg: float) -> dict:
    deck = (ROOT / "benches" / "slew.sp").read_text().splitlines()
    body = "\n".join(line for line in deck[1:] if not line.startswith(".include"))
    model = (ROOT / "tests" / "cases" / "slew_ideal.spice").read_text()
    text = f"{deck[0]}\n.param vdd=1.2 cl=5e-12 ipos={ipos} ineg={ineg}\n{model}\n{body}\n"
    return run(text, tmp_path, "slew").values


@pytest.mark.parametrize("ipos, ineg", [(5e-6, 8e-6), (8e-6, 5e-6)])
def test_slew_bench_takes_the_slower_edge(tmp_path, ipos, ineg):
    print(f"slew bench on an ideal integrator limited to {ipos * 1e6:g} uA and {ineg * 1e6:g} uA into 1 pF")
    values = _slew_bench(tmp_path, ipos, ineg)
    rates = sorted((values["rise_v_per_us"], values["fall_v_per_us"]))
    print(f"rise {values['rise_v_per_us']:.3f} V/us, fall {values['fall_v_per_us']:.3f} V/us, "
          f"figure {values['sr_v_per_us']:.3f} V/us")

    # 5 uA and 8 uA into 1 pF slew at 5 and 8 V/us
    assert rates == [pytest.approx(5.0, rel=0.03), pytest.approx(8.0, rel=0.03)]
    assert values["sr_v_per_us"] == pytest.approx(5.0, rel=0.03)


def test_cmfb_start_plausibility():
    sys.path.insert(0, str(ROOT / "benches"))
    from cmfb import MARGIN_V, plausible
    print("an operating point just inside and just past the rails plus the margin, and one with a node missing")
    vdd = 1.08
    inside = {"start_outp": 0.54 + MARGIN_V - 1e-3, "start_outn": -0.2, "start_inp": 0.0, "start_inn": 0.0}
    assert plausible(inside, vdd)
    for name in inside:
        for sign in (1, -1):
            past = dict(inside, **{name: sign * (0.54 + MARGIN_V + 1e-3)})
            assert not plausible(past, vdd)
    assert not plausible({"start_outp": 0.0, "start_outn": 0.0, "start_inp": 0.0}, vdd)
