"""VDDP headroom window"""

import math
import shutil

import pytest

from shivga.design import headroom
from shivga.design.headroom import Bound, Stack, window


def _pair(low, high, name="pair", corner="corner", scale=1.0):
    return Bound(name, corner, low, high, scale)


def test_window_just_below_and_above_the_minimum():
    print("a 59.9 mV window is a design error, a 60.1 mV one is not")
    narrow = window([_pair(0.2800, math.inf, "op-amp pair", "sf 0 C"), _pair(-math.inf, 0.3399, "LCCU tail", "fs 0 C")])
    wide = window([_pair(0.2800, math.inf, "op-amp pair", "sf 0 C"), _pair(-math.inf, 0.3401, "LCCU tail", "fs 0 C")])
    print(f"narrow {narrow.width * 1e3:.1f} mV: {headroom.problem(narrow)}")
    assert headroom.problem(narrow) is not None
    assert "op-amp pair at sf 0 C" in headroom.problem(narrow)
    assert "LCCU tail at fs 0 C" in headroom.problem(narrow)
    assert headroom.problem(wide) is None


def test_limiting_pair_named_on_each_side_in_both_orders():
    print("the highest low bound and the lowest high bound win, whatever the order")
    bounds = [_pair(0.25, 0.40, "op-amp pair", "sf 0 C"), _pair(0.27, 0.38, "LCCU amplifier", "fs 85 C")]
    for order in (bounds, bounds[::-1]):
        result = window(order)
        print(f"  {result.low:.3f} ({result.worst_low}) to {result.high:.3f} ({result.worst_high})")
        assert result.low == pytest.approx(0.27) and result.worst_low == "LCCU amplifier at fs 85 C"
        assert result.high == pytest.approx(0.38) and result.worst_high == "LCCU amplifier at fs 85 C"
    mixed = [_pair(0.25, 0.38, "op-amp pair", "sf 0 C"), _pair(0.27, 0.40, "LCCU amplifier", "fs 85 C")]
    for order in (mixed, mixed[::-1]):
        result = window(order)
        assert result.worst_low == "LCCU amplifier at fs 85 C"
        assert result.worst_high == "op-amp pair at sf 0 C"


def test_bounds_carried_to_typical_vx_by_scale():
    print("a bound at a corner where Vx is 1.2 times typical allows 1/1.2 of it at typical")
    result = window([_pair(0.30, 0.48, scale=1.2)])
    assert result.low == pytest.approx(0.25) and result.high == pytest.approx(0.40)


def test_short_stack_is_a_design_error():
    print("a stack 1 mV short of the margin is reported, one 1 mV over is not")
    bounds = [_pair(0.2, 0.4)]
    short = window(bounds, [Stack("battery sink", "ss 0 C", headroom.MARGIN - 1e-3)])
    enough = window(bounds, [Stack("battery sink", "ss 0 C", headroom.MARGIN + 1e-3)])
    assert "battery sink at ss 0 C" in headroom.problem(short)
    assert headroom.problem(enough) is None


@pytest.mark.parametrize("scale", [0.0, -1.0, float("nan"), float("inf")])
def test_garbled_scale_fails(scale):
    print(f"a bound with scale {scale} is refused")
    with pytest.raises(headroom.HeadroomError):
        window([_pair(0.2, 0.4, scale=scale)])


def test_no_bounds_fails():
    print("a study with no bounds is refused rather than read as a wide window")
    with pytest.raises(headroom.HeadroomError):
        window([])


def test_nan_margin_is_short():
    print("a stack whose margin could not be computed counts as short")
    result = window([_pair(0.2, 0.4)], [Stack("CMFB tail", "tt 0 C", float("nan"))])
    assert headroom.problem(result) is not None


def test_study_of_the_sized_block(tables, resistors, design):
    from shivga.design.opamp import headroom_study
    print("headroom study of the sized op-amp block at the lowest supply")
    result, bounds, stacks = headroom_study(tables, design.size, resistors, 1.08, (0.0, 85.0))
    names = {bound.name for bound in bounds} | {stack.name.rsplit(" ", 1)[0] for stack in stacks}
    print(f"  window {result.low * 1e3:.0f} to {result.high * 1e3:.0f} mV, Vx {design.vx * 1e3:.0f} mV")
    for name in ("op-amp pair", "LCCU amplifier", "CMFB", "battery source", "first-stage"):
        assert any(n.startswith(name) for n in names), name
    assert len({bound.corner for bound in bounds}) == 30


def test_missing_table_for_one_process_fails(tables, resistors, design, tmp_path):
    from shivga.design.opamp import headroom_study
    from shivga.gmid import TableError, Tables
    print("a copy of the tables without fs at 0 C makes the study fail")
    for path in tables.folder.glob("*.npz"):
        if "_fs_0C" not in path.name:
            shutil.copy(path, tmp_path / path.name)
    partial = Tables(tmp_path, tables.kit)
    with pytest.raises((TableError, OSError)):
        headroom_study(partial, design.size, resistors, 1.08, (0.0, 85.0))
