"""Small-signal loop model against hand calculations"""

import math

import pytest

from shivga.design import opamp_loop
from shivga.design.opamp_loop import FIRST, GATE, LOWER_GATE, OUTPUT, SUMMING, ZERO, Feedback, HalfCircuit


def _two_pole(gm1: float, g1: float, c1: float, gm2: float, g2: float, c2: float) -> HalfCircuit:
    """Two gain stages whose summing node is tied to the pair's gate; the nulling and lower-gate nodes are idle."""
    shunt = [(0.0, 0.0)] * 6
    shunt[FIRST] = (g1, c1)
    shunt[OUTPUT] = (g2, c2)
    shunt[ZERO] = (1.0, 0.0)
    shunt[LOWER_GATE] = (1.0, 0.0)
    return HalfCircuit(gm1, gm2, 0.0, tuple(shunt), ((SUMMING, GATE, 1.0, 0.0),))


def _hand(gain: float, pole1: float, pole2: float) -> tuple[float, float]:
    """Crossover and phase margin of gain / ((1 + s/p1)(1 + s/p2)), from the quadratic in f squared."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f, 180 - math.degrees(math.atan(f / pole1)) - math.degrees(math.atan(f / pole2))


@pytest.mark.parametrize("order", ["first stage slow", "output slow"])
def test_two_pole_loop_against_hand(order):
    gm1, gm2, g1, g2 = 100e-6, 1e-3, 1e-6, 1e-4
    slow, fast = 1e3, 10e6
    poles = (slow, fast) if order == "first stage slow" else (fast, slow)
    c1, c2 = g1 / (2 * math.pi * poles[0]), g2 / (2 * math.pi * poles[1])
    circuit = _two_pole(gm1, g1, c1, gm2, g2, c2)
    found = opamp_loop.margins(circuit, Feedback("test", 1e6, 0.0), 0.0, 0.0)
    crossover, margin = _hand(gm1 * gm2 / (g1 * g2), *poles)
    print(f"{order}: crossover {found.crossover:.5g} Hz (hand {crossover:.5g}), phase margin "
          f"{found.phase_margin:.3f} deg (hand {margin:.3f}), DC gain {found.dc_gain_db:.2f} dB")
    assert found.crossover == pytest.approx(crossover, rel=0.005)
    assert found.phase_margin == pytest.approx(margin, abs=0.2)
    assert found.dc_gain_db == pytest.approx(60.0, abs=0.01)


def test_wrong_sign_loop_fails():
    print("an output stage of the wrong sign makes positive feedback, which is refused")
    circuit = _two_pole(100e-6, 1e-6, 1e-12, -1e-3, 1e-4, 1e-12)
    with pytest.raises(opamp_loop.LoopError, match="negatively"):
        opamp_loop.margins(circuit, Feedback("test", 1e6, 0.0), 0.0, 0.0)


def test_loop_below_unity_fails():
    print("a loop gain below 1 at 10 Hz has no crossover and is refused")
    circuit = _two_pole(1e-6, 1e-3, 1e-15, 1e-6, 1e-3, 1e-15)
    with pytest.raises(opamp_loop.LoopError):
        opamp_loop.margins(circuit, Feedback("test", 1e6, 0.0), 0.0, 0.0)


def test_worst_corner_in_either_order(tables, resistors, design, corners):
    from shivga.design.opamp import OpampSpec, _Loops, _most_current
    print("the least margins and the most current are the same whichever order the corners come in")
    chosen = [corner for corner in corners if corner.name in ("tt", "ff_hot_high", "sf_cold_low")]
    spec = OpampSpec()
    forward = _Loops(tables, design.size, spec, resistors, chosen).worst(design.size, spec)
    backward = _Loops(tables, design.size, spec, resistors, chosen[::-1]).worst(design.size, spec)
    print(f"  crossover {forward.ugf / 1e6:.2f} MHz at {forward.ugf_corner}, phase margins {forward.pm:.1f} "
          f"({forward.pm_corner}) and {forward.pm32:.1f} ({forward.pm32_corner})")
    assert forward == backward
    assert forward.ugf_corner == "sf_cold_low"
    current = _most_current(tables, design.size, spec, resistors, chosen)
    assert current == _most_current(tables, design.size, spec, resistors, chosen[::-1])
    assert current[1] == "ff_hot_high"
