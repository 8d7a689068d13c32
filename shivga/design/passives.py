"""Resistor and MIM models"""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from ..kit import CAPACITOR_MIN_SIDE, PASSIVES, Kit
from ..spice import corner_header, run

# model card of res_xhigh_po, which ngspice drops (see the bias budget)
XHIGH_TC1 = -2.47e-3
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0

# cap_mim_m3_1 model card: C = ca (w + dw) (l + dw)
MIM_CA = {"typical": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_DW = {"typical": 0.15, "high": 0.245, "low": 0.055}

_LENGTHS = (5.0, 20.0)


@dataclass(frozen=True)
class ResistorModel:
    """R = per_um * l + head, for each fixed width, at one passive corner."""

    corner: str
    per_um: dict[float, float]
    head: dict[float, float]

    def value(self, width: float, length: float) -> float:
        return self.per_um[width] * length + self.head[width]

    def length_for(self, width: float, ohms: float) -> float:
        length = (ohms - self.head[width]) / self.per_um[width]
        if length <= 0:
            raise ValueError(f"{ohms:.0f} Ohm is below the head resistance of a {width} um res_xhigh_po")
        return length


def mim_value(w: float, l: float, corner: str = "typical") -> float:
    dw = MIM_DW[corner]
    return MIM_CA[corner] * (w + dw) * (l + dw)


def mim_side(capacitance: float, corner: str = "typical") -> float:
    """Side in um of the square MIM of this capacitance, on a 10 nm grid."""
    side = (capacitance / MIM_CA[corner]) ** 0.5 - MIM_DW[corner]
    return round(max(side, CAPACITOR_MIN_SIDE), 2)


def drift_factor(temp: float) -> float:
    """Resistance at temp over the simulated one, from the model card that ngspice ignores."""
    dt = temp - XHIGH_TNOM
    return 1 + XHIGH_TC1 * dt + XHIGH_TC2 * dt * dt


def drifted(model: ResistorModel, temp: float) -> ResistorModel:
    """The resistor model at temp with the model card's drift, which ngspice drops."""
    factor = drift_factor(temp)
    return ResistorModel(model.corner, {w: v * factor for w, v in model.per_um.items()},
                         {w: v * factor for w, v in model.head.items()})


def characterise(kit: Kit, folder: Path) -> dict[str, ResistorModel]:
    """Fit R(l) of each res_xhigh_po width at the three passive corners with ngspice."""
    cache = folder / "resistors.json"
    if cache.is_file():
        data = json.loads(cache.read_text())
        return {c: ResistorModel(c, {float(k): v for k, v in d["per_um"].items()},
                                 {float(k): v for k, v in d["head"].items()}) for c, d in data.items()}
    models = {}
    for corner in PASSIVES:
        lines = ["* res_xhigh_po fit", corner_header(kit, "tt", 27, corner, corner)]
        probes = []
        for i, width in enumerate(kit.resistor_widths):
            for j, length in enumerate(_LENGTHS):
                name = f"{i}_{j}"
                lines.append(f"XR{name} n{name} 0 0 {kit.resistor_model(width)} l={length}")
                lines.append(f"V{name} n{name} 0 0.1")
                probes.append(f"print r{name}=0.1/(-i(V{name}))")
        lines += [".control", "op"] + [p.replace("print ", "let ", 1) for p in probes]
        lines += [f"print r{i}_{j}" for i in range(len(kit.resistor_widths)) for j in range(len(_LENGTHS))]
        lines += [".endc", ".end"]
        values = run("\n".join(lines) + "\n", folder / "resfit" / corner, "fit").values
        per_um, head = {}, {}
        for i, width in enumerate(kit.resistor_widths):
            short, long_ = values[f"r{i}_0"], values[f"r{i}_1"]
            per_um[width] = (long_ - short) / (_LENGTHS[1] - _LENGTHS[0])
            head[width] = short - per_um[width] * _LENGTHS[0]
        models[corner] = ResistorModel(corner, per_um, head)
    folder.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({c: {"per_um": m.per_um, "head": m.head} for c, m in models.items()}, indent=1))
    return models
