"""Prediction against simulation"""

from __future__ import annotations

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Comparison:
    name: str
    predicted: float
    measured: float
    limit: float
    relative: bool
    factor: bool = False

    @property
    def error(self) -> float:
        if self.factor:
            ratio = self.predicted / self.measured
            return max(ratio, 1 / ratio)
        if self.relative:
            return abs(self.predicted / self.measured - 1)
        return abs(self.predicted - self.measured)

    @property
    def ok(self) -> bool:
        values = (self.predicted, self.measured, self.limit)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            return False
        if (self.relative or self.factor) and (self.measured == 0 or self.predicted / self.measured <= 0):
            return False
        return self.error <= self.limit

    def line(self) -> str:
        if self.factor:
            verdict = "ok" if self.ok else "FAIL"
            return (f"{self.name}: predicted {self.predicted:.4g}, simulated {self.measured:.4g}, "
                    f"factor {self.error:.3g} (limit {self.limit:.3g}, same sign) {verdict}")
        unit = "%" if self.relative else ""
        error = self.error * 100 if self.relative else self.error
        limit = self.limit * 100 if self.relative else self.limit
        verdict = "ok" if self.ok else "FAIL"
        return f"{self.name}: predicted {self.predicted:.4g}, simulated {self.measured:.4g}, error {error:.3g}{unit} (limit {limit:.3g}{unit}) {verdict}"


def relative(name: str, predicted: float, measured: float, limit: float) -> Comparison:
    return Comparison(name, predicted, measured, limit, True)


def absolute(name: str, predicted: float, measured: float, limit: float) -> Comparison:
    return Comparison(name, predicted, measured, limit, False)


def within_factor(name: str, predicted: float, measured: float, factor: float) -> Comparison:
    """Same sign, and neither value more than factor times the other."""
    return Comparison(name, predicted, measured, factor, False, True)
