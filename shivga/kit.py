"""Process kit"""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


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
    magic_rc: Path
    magic_tech: Path
    klayout_drc: Path
    netgen_setup: Path
    processes: tuple[str, ...] = ("tt", "ss", "ff", "sf", "fs")
    temperatures: tuple[float, ...] = (0.0, 27.0, 85.0)
    nfet: str = "sky130_fd_pr__nfet_01v8_lvt"
    pfet: str = "sky130_fd_pr__pfet_01v8_lvt"
    native: str = "sky130_fd_pr__nfet_03v3_nvt"
    resistor: str = "sky130_fd_pr__res_xhigh_po"
    capacitor: str = "sky130_fd_pr__cap_mim_m3_1"
    resistor_widths: tuple[float, ...] = (0.35, 0.69, 1.41, 2.85, 5.73)
    pfet_min_length: float = 0.35
    nfet_min_length: float = 0.15
    native_length: float = 0.9

    def resistor_model(self, width: float) -> str:
        for w in self.resistor_widths:
            if abs(w - width) < 1e-6:
                return f"{self.resistor}_{w:.2f}".replace(".", "p")
        raise KitError(f"res_xhigh_po width {width} um is not one of the kit's {self.resistor_widths}")

    def lib_section(self, process: str, res: str = "typical", cap: str = "typical") -> str:
        if process not in self.processes:
            raise KitError(f"unknown process corner '{process}'")
        return process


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
    tech = pdk_root / "sky130A" / "libs.tech"
    return Kit(
        name="sky130",
        pdk_root=pdk_root,
        model_lib=tech / "combined" / "sky130.lib.spice",
        magic_rc=tech / "magic" / "sky130A.magicrc",
        magic_tech=tech / "magic" / "sky130A.tech",
        klayout_drc=tech / "klayout" / "drc" / "sky130A_mr.drc",
        netgen_setup=tech / "netgen" / "sky130A_setup.tcl",
    )


KITS = {"sky130": _sky130}


def get_kit(name: str = "sky130") -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; this tool knows {', '.join(sorted(KITS))}")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = KITS[name](pdk_root)
    if not kit.model_lib.is_file():
        raise KitError(f"kit '{name}': model library {kit.model_lib} not found (set PDK_ROOT)")
    return kit
