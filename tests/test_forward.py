"""Forward-path model: -3 dB, peaking, least picks, the CT trim and the drift, against hand calculations"""

import math

import numpy as np
import pytest

from shivga.design import forward, opamp_loop, passives

FREQS = forward.SEARCH_FREQS


def test_single_pole_by_hand():
    print("1 / (1 + j f / 2 MHz): -3 dB at 2 MHz, no peaking")
    response = np.abs(1 / (1 + 1j * FREQS / 2e6))
    assert forward.minus_3db(FREQS, response) == pytest.approx(2e6, rel=0.005)
    assert forward.peaking_db(FREQS, response) == pytest.approx(0.0, abs=1e-6)


def test_second_order_peaking_by_hand():
    q = 1.0
    print(f"second order at 3 MHz with Q = {q}: peak Q / sqrt(1 - 1/4Q^2) = 1.1547, 1.249 dB")
    s = 1j * FREQS / 3e6
    response = np.abs(1 / (1 + s / q + s * s))
    assert forward.peaking_db(FREQS, response) == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))),
                                                               abs=0.02)
    # a Q of 1 puts the -3 dB at 1.272 f0
    assert forward.minus_3db(FREQS, response) == pytest.approx(1.272 * 3e6, rel=0.01)


@pytest.mark.parametrize("response", [np.full(len(FREQS), np.nan), np.ones(len(FREQS)), np.ones(5)])
def test_garbled_or_flat_response_fails(response):
    with pytest.raises(forward.ForwardError):
        forward.minus_3db(FREQS, response)


def test_garbled_peaking_fails():
    with pytest.raises(forward.ForwardError):
        forward.peaking_db(FREQS, np.full(len(FREQS), np.inf))


def _figures(corner: str, bw: float, drift: bool = False, pm: float = 70.0) -> forward.PathFigures:
    return forward.PathFigures(corner, 32, drift, bw, 0.1, pm)


def test_least_bandwidth_in_both_orders():
    slow, fast = _figures("ss_cold_low", 2.6e6), _figures("tt", 3.1e6)
    for found in ([slow, fast], [fast, slow]):
        assert forward.least(found, "bw") is slow
        assert forward.most(found, "bw") is fast
        choice = forward.Choice((), tuple(found), forward.Trim(2.0, 3))
        assert choice.least_bw(False) is slow


def test_least_refuses_a_missing_figure():
    with pytest.raises(forward.ForwardError):
        forward.least([_figures("tt", 3e6, pm=math.nan), _figures("ss", 2.6e6)], "tra_pm")
    with pytest.raises(forward.ForwardError):
        forward.least([], "bw")


def _targets() -> forward.Targets:
    return forward.Targets(2.5e6, 0.10, 2.2e6, 1.0, 0.5, 60.0, 5.0, (40e-9, 50e-9))


def test_bandwidth_targets_just_past_each_limit():
    trim = forward.Trim(2.0, 3)
    inside = [_figures("tt", 2.751e6), _figures("tt", 2.201e6, drift=True)]
    assert forward.Choice((), tuple(inside), trim).misses(_targets()) == []
    below = [_figures("tt", 2.749e6), _figures("tt", 2.201e6, drift=True)]
    assert "2.75 MHz" in forward.Choice((), tuple(below), trim).misses(_targets())[0]
    drifted = [_figures("tt", 2.751e6), _figures("ff", 2.199e6, drift=True)]
    assert "drift" in forward.Choice((), tuple(drifted), trim).misses(_targets())[0]
    shallow = [_figures("tt", 2.751e6, pm=64.9), _figures("tt", 2.201e6, drift=True)]
    assert "TRA's loop" in forward.Choice((), tuple(shallow), trim).misses(_targets())[0]


def test_trim_by_hand():
    trim = forward.Trim(2.0, 3)
    step = 2.0e-15 * 2.15 ** 2
    print(f"CT step of 2 um x 2 um: 2 fF/um2 x 2.15 um x 2.15 um = {step * 1e15:.3f} fF; mid-scale is code 4")
    assert trim.step == pytest.approx(step)
    assert trim.mid_code == 4 and trim.mid == pytest.approx(4 * step) and trim.full == pytest.approx(7 * step)
    code = forward.Code(32, 32, 400e3, 50e-9, 125e-15, 125e-15 - trim.mid)
    assert forward.Choice((code,), (_figures("tt", 3e6), _figures("tt", 3e6, True)), trim).misses(_targets()) == []
    thin = forward.Code(32, 32, 400e3, 10e-9, 25e-15, 25e-15 - 4 * step)
    assert "less than one CT step" in forward.Choice((thin,), (_figures("tt", 3e6), _figures("tt", 3e6, True)),
                                                     trim).misses(_targets())[0]


def _ideal_amplifier() -> opamp_loop.HalfCircuit:
    """A half circuit of very large gain and no parasitic pole: the TRA is then RF parallel CF."""
    shunt = [(1e-12, 1e-18)] * opamp_loop.NODES
    between = ((opamp_loop.GATE, opamp_loop.SUMMING, 1e3, 0.0),)
    return opamp_loop.HalfCircuit(1e3, 1e3, 0.0, tuple(shunt), between)


def test_drift_by_hand():
    """With an ideal amplifier and a flat LOTA the -3 dB is 1 / (2 pi RF CF), with RF and CF as given."""
    circuit = _ideal_amplifier()
    flat = np.ones(len(FREQS), dtype=complex)
    rf, cf = 400e3, 125e-15
    plain = forward.figures(circuit, rf, cf, 5e-12, 300e-15, flat, "tt", 32, False, margin=False)
    print(f"RF CF = 50 ns: {plain.bw / 1e6:.3f} MHz against {1 / (2 * math.pi * 50e-9) / 1e6:.3f} MHz")
    assert plain.bw == pytest.approx(1 / (2 * math.pi * rf * cf), rel=0.01)

    # at 0 C and capacitors high the product is x drift x MIM corner, 1.06 x about 1.12
    entry = forward.Entry("ss_cold_low", True, circuit, rf / 32 * passives.drift_factor(0), "high", flat)
    found = forward.code_figures([entry], 32, 32, 50e-9, rf / 32, 5e-12, 300e-15, margin=False)[0]
    drawn = forward.cf_as_drawn(cf, "high")
    expected = 1 / (2 * math.pi * rf * passives.drift_factor(0) * drawn)
    print(f"with drift x{passives.drift_factor(0):.4f} and CF {drawn * 1e15:.1f} fF: {found.bw / 1e6:.3f} MHz "
          f"against {expected / 1e6:.3f} MHz")
    assert found.bw == pytest.approx(expected, rel=0.01)
    assert 1.15 < plain.bw / found.bw < 1.25


def test_drifted_resistor_model():
    model = passives.ResistorModel("typical", {0.69: 2000.0}, {0.69: 500.0})
    cold = passives.drifted(model, 0.0)
    assert cold.value(0.69, 4.0) == pytest.approx(8500.0 * (1 + 2.47e-3 * 25 + 2.7e-6 * 625))
    assert passives.drifted(model, 25.0).value(0.69, 4.0) == pytest.approx(8500.0)


def test_budget_refuses_garbled_input():
    from shivga.blocks.parts import ResistorUnit
    unit = ResistorUnit(0.69, 3.96)
    with pytest.raises(forward.ForwardError):
        forward.Budget(-1e-15, unit, {1: 1}, {}, {})
    with pytest.raises(forward.ForwardError):
        forward.Budget(300e-15, unit, {1: 0}, {}, {})
    with pytest.raises(forward.ForwardError):
        forward.Budget(300e-15, unit, {1: 1}, {"tt": FREQS}, {})
