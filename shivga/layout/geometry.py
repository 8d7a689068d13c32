"""Layout geometry"""

from __future__ import annotations

import math
from dataclasses import dataclass

from .rules import GRID


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)


def snap_up(value: float) -> float:
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


@dataclass(frozen=True)
class Rect:
    """A rectangle in um, lower left corner first, on a drawing layer or on none."""

    x0: float
    y0: float
    x1: float
    y1: float
    layer: str = ""

    @staticmethod
    def around(rects) -> Rect:
        rects = list(rects)
        return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                    max(r.x1 for r in rects), max(r.y1 for r in rects))

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    @property
    def center(self) -> tuple[float, float]:
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def on(self, layer: str) -> Rect:
        return Rect(self.x0, self.y0, self.x1, self.y1, layer)

    def moved(self, dx: float, dy: float) -> Rect:
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.layer)

    def grown(self, margin: float) -> Rect:
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin, self.layer)

    def meets(self, other: Rect, strict: bool = False) -> bool:
        """Whether the two overlap, or with strict False also touch, whatever their layers."""
        eps = 1e-6
        if strict:
            return (self.x0 < other.x1 - eps and other.x0 < self.x1 - eps
                    and self.y0 < other.y1 - eps and other.y0 < self.y1 - eps)
        return (self.x0 <= other.x1 + eps and other.x0 <= self.x1 + eps
                and self.y0 <= other.y1 + eps and other.y0 <= self.y1 + eps)
