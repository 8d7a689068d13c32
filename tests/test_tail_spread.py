"""Tail and output-stage spread study"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tail_spread  # noqa: E402
from tail_spread import StudyError  # noqa: E402

from shivga.kit import load_corners  # noqa: E402
from shivga.spice import SimulationError, parse_values, run  # noqa: E402

NETLIST = """* two cells of the block
.subckt shv_bias VDD VSS NB
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2
XRB_0 NB VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=7.74
.ends shv_bias
.subckt shv_ota VDD VSS NB OUTP
XMT0 tail NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=4
XCCA OUTP tail sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends shv_ota
.subckt opamp OUTP VDD VSS
Xbias VDD VSS nb shv_bias
Xota VDD VSS nb OUTP shv_ota
.ends opamp
"""


def _netlist():
    path = ROOT / "build" / "netlist" / "opamp.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make views first")
    return path


def _tt():
    return next(c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == "tt")


def test_shares_of_two_devices_against_hand():
    print("two devices of 3 and 1 A/V with shifts of +-1 mV in crossed patterns")
    slopes = {"first": 3.0, "second": 1.0}
    shifts = [{"first": 1e-3, "second": 1e-3}, {"first": -1e-3, "second": 1e-3},
              {"first": 1e-3, "second": -1e-3}, {"first": -1e-3, "second": -1e-3}]
    contribution = tail_spread.contributions(slopes, shifts)
    found = tail_spread.shares(contribution)
    print(f"shares {found}")

    # variances of 9e-6 and 1e-6 A^2 share as 0.9 and 0.1
    assert found["first"] == pytest.approx(0.9)
    assert found["second"] == pytest.approx(0.1)
    assert contribution["first"] == pytest.approx([3e-3, -3e-3, 3e-3, -3e-3])

    # a change of exactly the linear sum leaves nothing, and a bent one leaves its bend
    changes = [4e-3, -2e-3, 2e-3, -4e-3]
    assert tail_spread.residuals(changes, contribution) == pytest.approx([0, 0, 0, 0], abs=1e-15)
    bent = [change + 5e-4 for change in changes]
    assert tail_spread.residuals(bent, contribution) == pytest.approx([5e-4] * 4)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_largest_share_in_both_orders(order):
    print(f"a share of 0.7 against 0.2 and 0.1, {order}")
    entries = [("xbias.xmp1", 0.7), ("xbias.xmn2", 0.2), ("xota.xmt0", 0.1)]
    if order == "larger last":
        entries.reverse()
    found = dict(entries)
    assert tail_spread.largest(found, 1) == [("xbias.xmp1", 0.7)]
    assert [name for name, _ in tail_spread.largest(found, 3)] == ["xbias.xmp1", "xbias.xmn2", "xota.xmt0"]

    # group shares add their devices' shares
    groups = {path: tail_spread.group_of(path) for path in found}
    summed = tail_spread.group_shares(found, groups)
    assert summed == pytest.approx({"bias core": 0.9, "first-stage tail": 0.1})
    assert tail_spread.largest(summed, 1)[0][0] == "bias core"


def test_shares_refuse_what_cannot_be_shared():
    print("no samples, one sample, unequal samples, no variation and a NaN are refused")
    for contribution in ({}, {"a": [1.0]}, {"a": [1.0, 2.0], "b": [1.0]}, {"a": [1.0, 1.0]},
                         {"a": [1.0, math.nan]}):
        with pytest.raises(StudyError):
            tail_spread.shares(contribution)
    with pytest.raises(StudyError, match="every sample"):
        tail_spread.residuals([1.0, 2.0], {"a": [1.0]})


def test_flatten_maps_nets_and_paths(kit):
    print("two cells flattened onto the bench's nets")
    devices, left_out = tail_spread.flatten(NETLIST, "opamp", ("outp", "vdd", "vss"))
    found = {device.path: device for device in devices}
    assert sorted(found) == ["xbias.xmn1", "xbias.xrb_0", "xota.xmt0"]
    assert left_out == ["xota.xcca"]
    assert found["xbias.xmn1"].nodes == ("xdut.nb", "xdut.nb", "vss", "vss")
    assert found["xota.xmt0"].nodes[0] == "xdut.xota.tail"
    assert (found["xota.xmt0"].w, found["xota.xmt0"].l) == (8.0, 4.0)
    assert found["xbias.xrb_0"].kind == "res" and found["xbias.xrb_0"].w == 0.69
    assert found["xbias.xmn1"].parameter == "@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    assert found["xbias.xrb_0"].parameter == "@r.xdut.xbias.xrb_0.x0.rend1[resistance]"
    assert found["xota.xmt0"].group == "first-stage tail"


@pytest.mark.parametrize("change, message", [
    ("XMT0 tail NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=4 m=2", "multiplier"),
    ("XMT0 tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4", "does not know"),
    ("XMQ0 tail NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=4", "no group"),
    ("+ w=8", "not an instance"),
])
def test_flatten_refuses_what_it_cannot_read(kit, change, message):
    print(f"netlist line '{change}' is refused")
    text = NETLIST.replace("XMT0 tail NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=4", change)
    with pytest.raises(StudyError, match=message):
        tail_spread.flatten(text, "opamp", ("outp", "vdd", "vss"))


def test_kit_sigma_against_hand(kit):
    print("kit sigma of MN1 (4 um x 1 um), MT0 (8 um x 4 um) and a 0.69 um x 7.74 um unit of 25 kOhm")
    devices, _ = tail_spread.flatten(NETLIST, "opamp", ("outp", "vdd", "vss"))
    sigmas = tail_spread.kit_sigmas(devices, {"xbias.xrb_0": 25000.0}, {"xbias.xrb_0": 100.0})
    print({path: f"{sigma:.4g}" for path, sigma in sigmas.items()})

    # 5.456 mV um over the root of the area, and 4.64 % um of the body with 6.3 % um^0.5 of both heads
    assert sigmas["xbias.xmn1"] == pytest.approx(5.456e-3 / 2, rel=1e-3)
    assert sigmas["xota.xmt0"] == pytest.approx(5.456e-3 / math.sqrt(32), rel=1e-3)
    body = 0.0464 / math.sqrt(0.69 * 7.74) * 24800
    heads = 0.063 / math.sqrt(0.69) * 200
    assert sigmas["xbias.xrb_0"] == pytest.approx(math.hypot(body, heads), rel=1e-3)


def _printed(log: str) -> dict:
    return parse_values(log)


def test_missing_or_garbled_lines_fail(kit):
    print("a readout without one transistor, with a garbled one and with a NaN")
    devices, _ = tail_spread.flatten(NETLIST, "opamp", ("outp", "vdd", "vss"))
    good = "vt_0 = 1.5e-03\ndrop_1 = 5.0e-02\ncurrent_1 = 2.0e-06\nvt_2 = -3.0e-04\n"
    found = tail_spread.parameters(_printed(good), devices, "case")
    assert found["xbias.xrb_0"] == pytest.approx(25000.0)

    with pytest.raises(StudyError, match="printed no vt_2"):
        tail_spread.parameters(_printed(good.replace("vt_2 = -3.0e-04\n", "")), devices, "case")
    with pytest.raises(SimulationError, match="vt_2"):
        _printed(good.replace("vt_2 = -3.0e-04", "vt_2 = -3.0.1e-04"))
    with pytest.raises(StudyError, match="nan"):
        tail_spread.parameters(_printed(good.replace("vt_0 = 1.5e-03", "vt_0 = nan")), devices, "case")
    with pytest.raises(StudyError, match="2 times"):
        tail_spread.parameters(_printed(good + "vt_0 = 1.5e-03\n"), devices, "case")


def test_working_point_and_slope_steps_are_checked(kit):
    print("a point off the working one, and a resistor step that did not move the unit")
    with pytest.raises(StudyError, match="not at the working point"):
        tail_spread.check_working_point(_printed("iq = 5527\ncm = 1159\n"), "", "case")
    with pytest.raises(StudyError, match="printed no cm"):
        tail_spread.check_working_point(_printed("iq = 80\n"), "", "case")
    devices, _ = tail_spread.flatten(NETLIST, "opamp", ("outp", "vdd", "vss"))
    log = ("up1_iq = 80\nup1_cm = 1\ndown1_iq = 80\ndown1_cm = 1\nup1_r = 25000\ndown1_r = 25000\n"
           "up1_tail = 9e-6\ndown1_tail = 9e-6\nup1_output = 4e-5\ndown1_output = 4e-5\n")
    with pytest.raises(StudyError, match="moved its parameter by 0"):
        tail_spread.sensitivities(_printed(log), devices, [1], "case")


def test_deck_without_source_stepping_is_refused():
    print("the start from the nominal solution needs the op bench's own nodeset and option lines")
    with pytest.raises(StudyError, match="noopiter"):
        tail_spread.from_nominal("* deck\n.nodeset v(INP)=0\n.option gminsteps=0\n", ".nodeset v(xdut.nb)=0\n")
    deck = tail_spread.from_nominal("* deck\n.nodeset v(INP)=0\n.option noopiter gminsteps=0\n",
                                    ".nodeset v(xdut.nb)=0.1\n")
    assert deck == "* deck\n.nodeset v(xdut.nb)=0.1\n.option gminsteps=0 reltol=1e-6\n"


@pytest.mark.slow
def test_slopes_against_the_transconductance(kit, tmp_path):
    print("slope of the tail against MT0's delvto and of the output current against MONA's, next to -gm")
    netlist = _netlist()
    corner = _tt()
    devices, _ = tail_spread.flatten(netlist.read_text(), "opamp", tail_spread.bench_nets())
    nominal = tail_spread.nominal_point(netlist, corner, devices, tmp_path / "nominal")
    indices = [i for i, device in enumerate(devices) if device.path in ("xota.xmt0", "xota.xmona")]
    slopes = tail_spread.slopes_of(netlist, corner, devices, indices, nominal, tmp_path / "slopes", "case")

    # one device of a current source moves its own current by -gm per volt
    probes = "".join(f"let gm_{name} = @m.xdut.xota.x{name}.msky130_fd_pr__nfet_01v8_lvt[gm]\nprint gm_{name}\n"
                     for name in ("mt0", "mona"))
    deck = tail_spread.current_spread.deck(netlist, corner, 1, mismatch=False, extra=probes)
    gm = run(deck, tmp_path / "gm", "op").values
    print(f"MT0: slope {slopes['tail']['xota.xmt0'] * 1e6:.3f} uA/V, gm {gm['gm_mt0'] * 1e6:.3f} uS; "
          f"MONA: slope {slopes['output']['xota.xmona'] * 1e6:.3f} uA/V, gm {gm['gm_mona'] * 1e6:.3f} uS")
    assert slopes["tail"]["xota.xmt0"] == pytest.approx(-gm["gm_mt0"], rel=0.05)
    assert slopes["output"]["xota.xmona"] == pytest.approx(-gm["gm_mona"], rel=0.05)


@pytest.mark.slow
def test_one_sample_reads_the_kit_mismatch(kit, tmp_path):
    print("one mismatch sample at tt: every shift read, and spread as the kit's sigma")
    netlist = _netlist()
    corner = _tt()
    devices, _ = tail_spread.flatten(netlist.read_text(), "opamp", tail_spread.bench_nets())
    nominal = tail_spread.nominal_point(netlist, corner, devices, tmp_path / "nominal")
    figures, sides, shift = tail_spread.sample_point(netlist, corner, devices, 1, nominal, tmp_path / "sample")
    sigmas = tail_spread.kit_sigmas(devices, nominal.parameters, nominal.heads)
    transistors = [device.path for device in devices if device.kind != "res"]
    ratio = tail_spread.sigma_ratio([shift], sigmas, transistors)
    print(f"tail {figures['tail'] * 1e6:.3f} uA against {nominal.figures['tail'] * 1e6:.3f} uA nominal, "
          f"{len(shift)} shifts, RMS {ratio:.3f} of the kit's sigma over {len(transistors)} transistors")
    assert set(transistors) <= set(shift)
    assert 0.7 < ratio < 1.3
    assert figures["tail"] == pytest.approx(sides["pair_a"] + sides["pair_b"], rel=1e-5)
    assert figures["tail"] == pytest.approx(nominal.figures["tail"], rel=0.5)
