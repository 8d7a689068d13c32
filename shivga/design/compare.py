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

    @property
    def error(self) -> float:
        if self.relative:
            return abs(self.predicted / self.measured - 1)
        return abs(self.predicted - self.measured)

    @property
    def ok(self) -> bool:
        values = (self.predicted, self.measured, self.limit)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            return False
        if self.relative and (self.measured == 0 or self.predicted / self.measured <= 0):
            return False
        return self.error <= self.limit

    def line(self) -> str:
        unit = "%" if self.relative else ""
        error = self.error * 100 if self.relative else self.error
        limit = self.limit * 100 if self.relative else self.limit
        verdict = "ok" if self.ok else "FAIL"
        return f"{self.name}: predicted {self.predicted:.4g}, simulated {self.measured:.4g}, error {error:.3g}{unit} (limit {limit:.3g}{unit}) {verdict}"


def relative(name: str, predicted: float, measured: float, limit: float) -> Comparison:
    return Comparison(name, predicted, measured, limit, True)


def absolute(name: str, predicted: float, measured: float, limit: float) -> Comparison:
    return Comparison(name, predicted, measured, limit, False)
