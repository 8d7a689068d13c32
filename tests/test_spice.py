"""ngspice output parser"""

import pytest

from shivga.spice import Result, SimulationError, parse_values, run

LOG = """Circuit: * two loops
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
dc_gain_db          =  5.570000e+01
pm_deg = 6.880000e+01
pm_deg = 6.220000e+01
"""


def test_name_printed_twice_keeps_both_in_order():
    print("pm_deg printed for G = 1, then for G = 32")
    printed = parse_values(LOG)
    assert printed == {"dc_gain_db": [55.7], "pm_deg": [68.8, 62.2]}


def test_single_values_refuse_a_repeated_name(tmp_path):
    print("a name printed twice is not offered as a single value")
    result = Result(LOG, parse_values(LOG), tmp_path)
    assert result.values["dc_gain_db"] == 55.7
    assert "pm_deg" not in result.values
    with pytest.raises(KeyError, match="printed 2 times"):
        result.values["pm_deg"]


def test_measure_points_are_read():
    print("meas results followed by the points that they found")
    log = ("tr                  =  1.444017e-06 targ=  3.150770e-06 trig=  1.706754e-06\n"
           "vmax                =  9.957487e-01 at=  7.003000e-06\n"
           "x2 = -1.00000e-03\nratio = nan\n")
    assert parse_values(log) == {"tr": [1.444017e-06], "vmax": [9.957487e-01], "x2": [-1e-3],
                                 "ratio": [pytest.approx(float("nan"), nan_ok=True)]}


@pytest.mark.parametrize("line", [
    "pm_deg = 6.2e+0l",
    "pm_deg = 1.2.3",
    "pm_deg =",
    "pm_deg = 62.2 deg",
    "c = 9.998429e-01,-1.25346e-02",
])
def test_garbled_value_is_refused(line):
    print(f"refusing '{line}'")
    with pytest.raises(SimulationError, match="can't read"):
        parse_values(LOG + line + "\n")


def test_echoed_text_is_not_a_value():
    print("an echo of text with an equals sign")
    assert parse_values("mode = fast\n") == {}


def test_deck_printing_a_name_twice(tmp_path):
    print("ngspice prints x = 5, then x = 6")
    deck = "* two prints\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = 5\nprint x\nlet x = 6\nprint x\n.endc\n.end\n"
    result = run(deck, tmp_path)
    assert result.printed["x"] == [5.0, 6.0]
