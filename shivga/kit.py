"""Process kit"""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

# SKY130 devices, named without the library prefix
PREFIX = "sky130_fd_pr__"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")
TEMPERATURES = (0.0, 27.0, 85.0)


@dataclass(frozen=True)
class MosModel:
    """A transistor model and the least gate length that the kit's rules allow for it."""

    name: str
    channel: str
    min_length: float
    length_rule: str
    native: bool = False


NFET = MosModel("nfet_01v8_lvt", "n", 0.15, "poly.1a")
PFET = MosModel("pfet_01v8_lvt", "p", 0.35, "poly.1b")
NATIVE = MosModel("nfet_03v3_nvt", "n", 0.50, "hvpoly.13", native=True)
MOS_MODELS = {model.name: model for model in (NFET, PFET, NATIVE)}

RESISTOR = "res_xhigh_po"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
CAPACITOR = "cap_mim_m3_1"
CAPACITOR_MIN_SIDE = 2.0


class KitError(ValueError):
    pass


def resistor_width(width: float) -> float:
    """The kit's fixed resistor width equal to width."""
    for allowed in RESISTOR_WIDTHS:
        if abs(allowed - width) < 1e-6:
            return allowed
    raise KitError(f"{RESISTOR} width {width} um is not one of the kit widths {RESISTOR_WIDTHS}")


def resistor_model(width: float) -> str:
    """Model name of a resistor of that width, such as res_xhigh_po_0p69."""
    return f"{RESISTOR}_{resistor_width(width):.2f}".replace(".", "p")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_root: Path
    model_lib: Path
    processes: tuple[str, ...] = PROCESSES
    passives: tuple[str, ...] = PASSIVES
    temperatures: tuple[float, ...] = TEMPERATURES
    nfet: str = PREFIX + NFET.name
    pfet: str = PREFIX + PFET.name
    resistor_widths: tuple[float, ...] = RESISTOR_WIDTHS
    pfet_min_length: float = PFET.min_length
    nfet_min_length: float = NFET.min_length

    def resistor_model(self, width: float) -> str:
        return PREFIX + resistor_model(width)


def load_corners(path: Path) -> tuple[Corner, ...]:
    """The [[corner]] tables of a limits file of the specification."""
    import tomllib
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"can't read the corners of {path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", "typical"), entry.get("cap", "typical")))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {entry!r} is incomplete or garbled ({error})") from None
    if not corners:
        raise KitError(f"{path} names no [[corner]]")
    return tuple(corners)


def _sky130(pdk_root: Path) -> Kit:
    return Kit(name="sky130", pdk_root=pdk_root,
               model_lib=pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")


KITS = {"sky130": _sky130}


def get_kit(name: str = "sky130") -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; this tool knows {', '.join(sorted(KITS))}")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = KITS[name](pdk_root)
    if not kit.model_lib.is_file():
        raise KitError(f"kit '{name}': model library {kit.model_lib} not found (set PDK_ROOT)")
    return kit
