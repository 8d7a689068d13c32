"""Relations of the LOTA-TRA amplifier

Section and equation numbers are those of the reference paper, A CMOS
low-voltage amplifier with approximately constant bandwidth and DC rejection.
"""

from __future__ import annotations

import math


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")


# Section II-A

def gain(n: float, rf: float, r: float) -> float:
    """G = 2 N RF / R."""
    _positive(n=n, rf=rf, r=r)
    return 2 * n * rf / r


def gm1(n: float, r: float) -> float:
    """Gm1 = N / R."""
    _positive(n=n, r=r)
    return n / r


def bw_tra(gb: float, rf: float, rout: float) -> float:
    """BWTRA = GB / (1 + RF / RoutLOTA)."""
    _positive(gb=gb, rf=rf, rout=rout)
    return gb / (1 + rf / rout)


def bw_lota_tra(bw_lota: float, bw_tra_hz: float) -> float:
    """Equation (1): 1 / sqrt(1 / BWLOTA^2 + 1 / BWTRA^2)."""
    _positive(bw_lota=bw_lota, bw_tra=bw_tra_hz)
    return 1 / math.sqrt(1 / bw_lota ** 2 + 1 / bw_tra_hz ** 2)


# Section II-B

def iq(vddp: float, r: float) -> float:
    """IQ = VDDP / R, with VDDP taken from GND."""
    _positive(vddp=vddp, r=r)
    return vddp / r


def ir(vddp: float, vs: float, r: float) -> float:
    """Equation (2): IR = (VDDP - Vs) / R."""
    _positive(r=r)
    return (vddp - vs) / r


def ir_from_output(iq_a: float, iout: float) -> float:
    """Equation (3): IR = IQ - iout, with iout = Vs / R."""
    return iq_a - iout


def ir1(n: float, vddp: float, vs: float, r: float) -> float:
    """Equation (4): IR1 = N (VDDP / R - Vs / 2R)."""
    _positive(n=n, r=r)
    return n * (vddp / r - vs / (2 * r))


def ir2(n: float, vddp: float, vs: float, r: float) -> float:
    """Equation (5): IR2 = N (VDDP / R + Vs / 2R)."""
    _positive(n=n, r=r)
    return n * (vddp / r + vs / (2 * r))
