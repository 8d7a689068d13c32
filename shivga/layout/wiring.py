"""Routing dimensions"""

from __future__ import annotations

from dataclasses import dataclass

from . import rules as r
from .geometry import Rect

UP, DOWN = "up", "down"


class RouteError(RuntimeError):
    pass


@dataclass(frozen=True)
class Wire:
    net: str
    rect: Rect


@dataclass(frozen=True)
class Wiring:
    """Routing dimensions in um: cuts and enclosures from the kit's rules, widths and pitches chosen."""

    via1: float = r.VIA
    via2: float = r.VIA2
    via3: float = r.VIA3
    via1_enclosure: float = max(r.MET1_ENC_VIA, r.MET2_ENC_VIA)
    via1_end_enclosure: float = max(r.MET1_ENC_VIA_ONE, r.MET2_ENC_VIA_ONE)
    via2_met2_enclosure: float = r.MET2_ENC_VIA2
    via2_met2_end_enclosure: float = r.MET2_ENC_VIA2_ONE
    via2_met3_enclosure: float = r.MET3_ENC_VIA2
    via3_met3_end_enclosure: float = r.MET3_ENC_VIA3_ONE
    via3_met4_enclosure: float = r.MET4_ENC_VIA3
    met1_space: float = r.MET1_SPACE
    met2_space: float = r.MET2_SPACE
    met3_space: float = r.MET3_SPACE
    met4_space: float = r.MET4_SPACE
    stub_width: float = 0.28
    stub_pitch: float = 0.43
    met4_stub_width: float = 0.4
    met4_stub_pitch: float = 0.8
    track_width: float = 0.4
    track_pitch: float = 0.8
    track_gap: float = 0.6
    trunk_width: float = 0.3
    trunk_pitch: float = 0.6
    channel_margin: float = 0.6
    # nwell.2a between the wells of rings in neighbouring lines
    channel_min: float = 1.6
    trunk_clearance: float = 1.0
    candidate_step: float = 0.05
    # net pairs never given neighbouring trunk columns or tracks, such as the two halves of a differential signal
    apart: tuple[tuple[str, str], ...] = ()

    def twins(self, net: str) -> set[str]:
        return {b for a, b in self.apart if a == net} | {a for a, b in self.apart if b == net}

    def __post_init__(self):
        checks = {
            "stub_width": (self.stub_width, max(self.via1 + 2 * self.via1_enclosure,
                                                self.via2 + 2 * self.via2_met2_enclosure)),
            "met4_stub_width": (self.met4_stub_width, self.via3 + 2 * self.via3_met4_enclosure),
            "track_width": (self.track_width, max(self.via2 + 2 * self.via2_met3_enclosure,
                                                  self.via3 + 2 * self.via3_met3_end_enclosure, r.MET3_WIDTH)),
            "stub_pitch": (self.stub_pitch - self.stub_width, self.met2_space),
            "met4_stub_pitch": (self.met4_stub_pitch - self.met4_stub_width, self.met4_space),
            "track_pitch": (self.track_pitch - self.track_width, self.met3_space),
            "track_gap": (self.track_gap, self.met3_space),
            "trunk_pitch": (self.trunk_pitch - self.trunk_width, self.met2_space),
            "channel_min": (self.channel_min, r.NWELL_SPACE),
        }
        for name, (value, least) in checks.items():
            if value < least - 1e-9:
                raise ValueError(f"wiring: {name} gives {value:.3f} um, below the kit's {least:.3f} um")
