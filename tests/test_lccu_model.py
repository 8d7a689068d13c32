"""LCCU loop model and the sizing of its capacitors"""

import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from shivga.design import lccu, lota
from shivga.design.lccu import LccuLoopError, LoopFigures, Network
from shivga.design.opamp import OpampSpec

ROOT = Path(__file__).resolve().parents[1]


def _two_pole(gm1: float, g1: float, c1: float, gm2: float, g2: float, c2: float, cm: float = 0.0) -> Network:
    """The test voltage drives X through gm1, and X drives CP through an inverting gm2."""
    return Network(("X", "CP"), (("X", None, g1, c1), ("CP", None, g2, c2)),
                   (("X", None, None, gm1, cm, True), ("CP", "X", None, -gm2, 0.0, False)))


def _hand(gain: float, pole1: float, pole2: float, zero: float = math.inf) -> tuple[float, float]:
    """Crossover and phase margin of gain (1 - s/z) / ((1 + s/p1)(1 + s/p2)), the crossover by bisection."""
    def magnitude(f: float) -> float:
        return gain * math.hypot(1, f / zero) / (math.hypot(1, f / pole1) * math.hypot(1, f / pole2))

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    f = math.sqrt(low * high)
    lag = math.atan(f / pole1) + math.atan(f / pole2) + math.atan(f / zero)
    return f, 180 - math.degrees(lag)


@pytest.mark.parametrize("order", ["X slow", "CP slow"])
def test_two_pole_loop_against_hand(order):
    gm1, gm2, g1, g2 = 100e-6, 1e-3, 1e-6, 1e-4
    slow, fast = 1e3, 10e6
    poles = (slow, fast) if order == "X slow" else (fast, slow)
    c1, c2 = g1 / (2 * math.pi * poles[0]), g2 / (2 * math.pi * poles[1])
    net = _two_pole(gm1, g1, c1, gm2, g2, c2)
    found = lccu.margins(lccu.FREQS, lccu.return_ratio(net, lccu.FREQS))
    crossover, margin = _hand(gm1 * gm2 / (g1 * g2), *poles)
    print(f"{order}: crossover {found.crossover:.5g} Hz (hand {crossover:.5g}), phase margin "
          f"{found.phase_margin:.3f} deg (hand {margin:.3f}), DC gain {found.dc_gain_db:.2f} dB")
    assert found.dc_gain_db == pytest.approx(60.0, abs=0.01)
    assert found.crossover == pytest.approx(crossover, rel=0.01)
    assert found.phase_margin == pytest.approx(margin, abs=0.3)


def test_transcapacitance_lags_against_hand():
    print("a drain transcapacitance cm gives a right-half-plane zero at gm / (2 pi cm), which lags and lifts the gain")
    gm1, gm2, g1, g2 = 100e-6, 1e-3, 1e-6, 1e-4
    c1, c2 = g1 / (2 * math.pi * 1e3), g2 / (2 * math.pi * 20e6)
    zero = 3e6
    net = _two_pole(gm1, g1, c1, gm2, g2, c2, cm=gm1 / (2 * math.pi * zero))
    found = lccu.margins(lccu.FREQS, lccu.return_ratio(net, lccu.FREQS))
    without = lccu.margins(lccu.FREQS, lccu.return_ratio(_two_pole(gm1, g1, c1, gm2, g2, c2), lccu.FREQS))
    crossover, margin = _hand(gm1 * gm2 / (g1 * g2), 1e3, 20e6, zero)
    print(f"crossover {found.crossover:.5g} Hz (hand {crossover:.5g}), phase margin {found.phase_margin:.3f} deg "
          f"(hand {margin:.3f}, {without.phase_margin:.3f} without the zero)")
    assert found.crossover == pytest.approx(crossover, rel=0.01)
    assert found.phase_margin == pytest.approx(margin, abs=0.3)
    assert found.phase_margin < without.phase_margin - 5


def test_margins_take_the_least_crossing():
    print("a loop that crosses 0 dB three times is judged at its worst crossing, first or last")
    frequency = lccu.FREQS
    decade = np.log10(frequency)

    # falls through 0 dB near 5 kHz, rises again near 30 kHz and falls for good near 300 kHz
    gain = 10 ** (np.interp(decade, [0, 4, 5, 6, 9], [40, -3, 3, -3, -60]) / 20)
    for first, last in ((-170, -100), (-100, -170)):
        phase = np.interp(decade, [0, 3.5, 4, 5, 5.8, 9], [0, first, first, last, last, -180])
        found = lccu.margins(frequency, gain * np.exp(1j * np.radians(phase)))
        print(f"  phase {first} then {last} degrees: least {found.phase_margin:.1f}, last crossing "
              f"{found.crossover:.3g} Hz")
        assert found.phase_margin == pytest.approx(180 + min(first, last), abs=0.5)
        assert found.crossover == pytest.approx(10 ** 5.5, rel=0.05)


@pytest.mark.parametrize("loop, message", [
    (lambda f: -100 / (1 + 1j * f / 1e4), "negatively"),
    (lambda f: 0.5 / (1 + 1j * f / 1e4), "negatively"),
    (lambda f: 100 / (1 + 1j * f / 1e12), "for good"),
])
def test_margins_refuse_a_loop_without_margin(loop, message):
    print(f"a loop that can't be judged is refused ({message})")
    with pytest.raises(LccuLoopError, match=message):
        lccu.margins(lccu.FREQS, loop(lccu.FREQS))


def test_least_in_either_order():
    print("the least margin over the corners is found whichever order the corners come in")
    figures = (LoopFigures("tt", 50.0, 2e6, 61.0), LoopFigures("ff_cold_high", 52.0, 4e6, 54.0),
               LoopFigures("fs_hot_low", 40.0, 2e6, 64.0))
    for order in (figures, figures[::-1]):
        assert lccu.Compensation(52.0, order).least.corner == "ff_cold_high"


def test_lccu3_model_dc_gain_by_hand(tables, resistors, design):
    print("LCCU3's DC loop gain against the sum of its two loops, each a product of stage gains from the tables")
    n, p = tables.get("nfet_01v8_lvt", "tt", 27), tables.get("pfet_01v8_lvt", "tt", 27)
    size, rmodel = design.size, resistors["typical"]
    lccu_size, bias = size.lccu, size.bias
    _, _, tail, vx, r, iq = lccu._bias(tables, size, rmodel, "tt", 27.0, 1.2, lccu_size)
    pair = lccu._point(n, lccu_size.pair, tail / 2, 0.4, 0.4)
    load = lccu._point(p, lccu_size.load, tail / 2, 0.45)
    source = lccu._point(p, lccu_size.bat_p, iq, vx)
    amplifier = pair.gm_w * lccu_size.pair.w / (pair.gds_w * lccu_size.pair.w + load.gds_w * lccu_size.load.w)
    gm_source = source.gm_w * lccu_size.bat_p.w
    rx = rmodel.value(bias.vx_r.width, bias.vx_r.length) * bias.vx_r_count

    # VA through MPB and R, and VDDP through RX, which carries MX's copy of MPC and MXD's of MCS
    through_r = amplifier * gm_source / (1 / r + source.gds_w * lccu_size.bat_p.w)
    through_vddp = amplifier * gm_source * (1 + 1 / bias.cascode_ratio) * rx
    hand = 20 * math.log10(through_r + through_vddp)
    net = lccu.lccu3_network(tables, size, rmodel, "tt", 27.0, 1.2, "typical")
    found = lccu.margins(lccu.FREQS, lccu.return_ratio(net, lccu.FREQS))
    print(f"  through R {through_r:.1f}, through VDDP {through_vddp:.1f}: {hand:.2f} dB by hand, "
          f"{found.dc_gain_db:.2f} dB from the model")
    assert found.dc_gain_db == pytest.approx(hand, abs=1.0)


@pytest.fixture(scope="module")
def forward(tables, resistors, design, corners):
    print("sizing the LOTA on the op-amp block")
    return lota.size(tables, design, OpampSpec(), lota.LotaSpec(), resistors, corners)


def test_lccu3_capacitors_are_the_least_that_hold(tables, resistors, design, corners):
    spec = OpampSpec()
    chosen, found = design.size, design.lccu_loop
    comp, vddp = chosen.lccu.comp_cap, chosen.bias.vddp_cap
    print(f"LCCU3 holds {found.least.phase_margin:.2f} degrees at {found.least.corner} with {comp:g} um on CP "
          f"and {vddp:g} um on VDDP, against {found.target:.1f}")
    assert found.target == spec.lccu_pm_min + spec.lccu_pm_error + spec.lccu_pm_mismatch
    assert found.least.phase_margin >= found.target

    # half a micron less on CP, or on VDDP with CP as chosen, misses the target
    for less in (replace(chosen, lccu=replace(chosen.lccu, comp_cap=comp - lccu.SIDE_STEP)),
                 replace(chosen, bias=replace(chosen.bias, vddp_cap=vddp - lccu.SIDE_STEP))):
        least = min((lccu.lccu3_figures(tables, less, resistors, corner, spec.wire_cap) for corner in corners),
                    key=lambda figure: figure.phase_margin)
        print(f"  {less.lccu.comp_cap:g} um and {less.bias.vddp_cap:g} um: {least.phase_margin:.2f} degrees at "
              f"{least.corner}")
        assert least.phase_margin < found.target


def test_lccu3_sizing_follows_its_specification(tables, resistors, design, corners):
    print("a higher margin target gives LCCU3 more capacitance, and too small a largest side is refused")
    chosen = design.size
    sized, found = lccu.size_lccu3(tables, chosen, OpampSpec(lccu_pm_min=50.0), resistors, corners)
    area = chosen.lccu.comp_cap ** 2 + chosen.bias.vddp_cap ** 2
    larger = sized.lccu.comp_cap ** 2 + sized.bias.vddp_cap ** 2
    print(f"  50 degrees: {sized.lccu.comp_cap:g} um and {sized.bias.vddp_cap:g} um ({larger:.0f} um2 against "
          f"{area:.0f}), least {found.least.phase_margin:.2f} degrees")
    assert larger > area
    assert found.least.phase_margin >= 57.0
    with pytest.raises(LccuLoopError, match="cannot hold"):
        lccu.size_lccu3(tables, chosen, OpampSpec(lccu_cap_max=30.0), resistors, corners)


def test_lota_lccu_capacitor_follows_its_specification(tables, resistors, design, corners, forward):
    bare = forward.size.lota
    print(f"LCCU1 and LCCU2 need {bare.lccu.comp_cap:g} um for "
          f"{forward.lccu_loop.target:.1f} degrees (least {forward.lccu_loop.least.phase_margin:.2f})")
    assert forward.lccu_loop.least.phase_margin >= forward.lccu_loop.target

    # a higher target, and a larger R, each take a capacitor, the least that holds
    for name, spec, trial in (("65 degrees", lota.LotaSpec(lccu_pm_min=65.0), bare),
                              ("R of 12 units", lota.LotaSpec(), replace(bare, lccu=replace(bare.lccu, r_count=12)))):
        sized, found = lccu.size_lota_lccu(tables, design.size, trial, spec, resistors, corners)
        side = sized.lccu.comp_cap
        smaller = replace(sized, lccu=replace(sized.lccu, comp_cap=side - lccu.SIDE_STEP))
        missed = min(lccu.lota_figures(tables, design.size, smaller, resistors, corner).phase_margin
                     for corner in corners)
        print(f"  {name}: {side:g} um, least {found.least.phase_margin:.2f} degrees, {missed:.2f} with "
              f"{side - lccu.SIDE_STEP:g} um")
        assert side > bare.lccu.comp_cap
        assert found.least.phase_margin >= found.target > missed

    # the choice does not depend on the order of the corners
    again, _ = lccu.size_lota_lccu(tables, design.size, bare, lota.LotaSpec(lccu_pm_min=65.0), resistors,
                                   corners[::-1])
    first, _ = lccu.size_lota_lccu(tables, design.size, bare, lota.LotaSpec(lccu_pm_min=65.0), resistors, corners)
    assert again.lccu.comp_cap == first.lccu.comp_cap


def test_lota_pole_stops_a_large_capacitor(tables, resistors, design, corners):
    print("a margin target whose capacitor pulls the LOTA's pole below 15 MHz at tt stops the sizing")
    with pytest.raises(lota.LotaSizingError, match="pole at tt"):
        lota.size(tables, design, OpampSpec(), lota.LotaSpec(lccu_pm_min=68.0), resistors, corners)


@pytest.mark.slow
def test_unreachable_lccu3_margin_writes_nothing(tmp_path):
    print("shivga build with capacitors of at most 30 um stops before writing")
    spec = tmp_path / "spec.toml"
    spec.write_text("[opamp]\nlccu_cap_max = 30.0\n")
    build = tmp_path / "build"
    (build / "gmid").parent.mkdir(parents=True)
    (build / "gmid").symlink_to(ROOT / "build" / "gmid")
    result = subprocess.run([sys.executable, "-m", "shivga.cli", "build", "--build", str(build), "--spec", str(spec)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "(no message)")
    assert result.returncode != 0
    assert "LCCU3 cannot hold" in result.stderr
    assert sorted(path.name for path in build.iterdir()) == ["gmid"]


@pytest.mark.parametrize("key", ["lccu_pm_min", "lccu_cap_max"])
def test_spec_refuses_bad_lccu_keys(key):
    print(f"a negative {key} is refused")
    from shivga.design.opamp import SizingError
    with pytest.raises(SizingError, match=key):
        OpampSpec(**{key: -1.0})
    with pytest.raises(lota.LotaSizingError, match=key):
        lota.LotaSpec(**{key: -1.0})

