"""gm/ID tables"""

from __future__ import annotations

import bisect
import math
import os
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit import NFET, PFET, PREFIX

FORMAT = 1
DEVICES = (NFET.name, PFET.name)

GRIDS = ("length", "vgs", "vds", "vsb")
VALUES = ("id_w", "gm_w", "gds_w", "gm_id", "gm_gds", "ft", "vth", "cgg", "cgs", "cgd", "cdd")
METADATA = ("format", "device", "model", "process", "temp", "width", "fingers", "kit", "complete", "shape")

# Blend currents, conductances and capacitances as logarithms, and step along L and VDS
# on a log scale. Drain current is exponential in VGS below threshold, close to a power of
# L, and proportional to VDS in deep triode, so a linear blend of the plain values is
# several percent off at mid-step where this one stays near half a percent.
LOG_VALUES = ("id_w", "gm_w", "gds_w", "cgg", "cgs", "cgd", "cdd")
LINEAR_VALUES = ("vth",)
LOG_AXES = ("length", "vds")

UNITS = {
    "length": "um", "vgs": "V", "vds": "V", "vsb": "V",
    "id_w": "A/um", "gm_w": "S/um", "gds_w": "S/um", "gm_id": "1/V", "gm_gds": "V/V",
    "ft": "Hz", "vth": "V", "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cdd": "F/um",
}


class TableError(ValueError):
    pass


def device_name(device: str) -> str:
    name = device.lower().removeprefix(PREFIX)
    if name not in DEVICES:
        raise TableError(f"no gm/ID tables for device '{device}'; tables exist for {', '.join(DEVICES)}")
    return name


def table_name(device: str, process: str, temp: float) -> str:
    return f"{device_name(device)}_{process}_{temp:g}C.npz"


def check_arrays(arrays: dict[str, np.ndarray], where: str) -> None:
    """Raise TableError unless the grids and values form a complete, finite table."""
    missing = [key for key in GRIDS + VALUES if key not in arrays]
    if missing:
        raise TableError(f"{where}: missing arrays {', '.join(missing)}")

    # check the grids
    shape = []
    for key in GRIDS:
        grid = np.asarray(arrays[key], dtype=float)
        if grid.ndim != 1 or grid.size < 2:
            raise TableError(f"{where}: grid '{key}' must hold at least two points, has shape {grid.shape}")
        if not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
            raise TableError(f"{where}: grid '{key}' is not finite and strictly increasing")
        shape.append(grid.size)
    if arrays["length"][0] <= 0:
        raise TableError(f"{where}: lengths must be positive")

    # check the values
    for key in VALUES:
        value = np.asarray(arrays[key])
        if value.shape != tuple(shape):
            raise TableError(f"{where}: '{key}' has shape {value.shape}, the grids need {tuple(shape)}")
        bad = ~np.isfinite(value)
        if bad.any():
            raise TableError(f"{where}: '{key}' holds {int(bad.sum())} NaN or infinite points, "
                             f"first at {_point(arrays, np.argwhere(bad)[0])}")
    for key in LOG_VALUES:
        low = np.asarray(arrays[key]) <= 0
        if low.any():
            raise TableError(f"{where}: '{key}' holds {int(low.sum())} points at or below zero, "
                             f"first at {_point(arrays, np.argwhere(low)[0])}")


def _point(arrays, index) -> str:
    return ", ".join(f"{key} = {float(arrays[key][i]):.4g}" for key, i in zip(GRIDS, index))


def write_table(path: Path, arrays: dict[str, np.ndarray], *, device: str, model: str, process: str,
                temp: float, width: float, fingers: int, kit: str) -> Path:
    """Check the arrays and write them as a complete table."""
    path = Path(path)
    check_arrays(arrays, f"{device_name(device)} {process} {temp:g}C")
    contents = {key: np.asarray(arrays[key], dtype=np.float64) for key in GRIDS}
    contents.update({key: np.asarray(arrays[key], dtype=np.float32) for key in VALUES})
    contents.update(
        format=np.array(FORMAT), device=np.array(device_name(device)), model=np.array(model),
        process=np.array(process), temp=np.array(float(temp)), width=np.array(float(width)),
        fingers=np.array(int(fingers)), kit=np.array(kit), complete=np.array(True),
        shape=np.array(contents["id_w"].shape),
    )

    # write under a hidden name and rename only after the file reads back whole
    partial = path.with_name(f".{path.stem}.partial.npz")
    try:
        with open(partial, "wb") as handle:
            np.savez_compressed(handle, **contents)
            handle.flush()
            os.fsync(handle.fileno())
        Table.load(partial, device)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


@dataclass(frozen=True)
class OperatingPoint:
    """One bias point per um of width. For a PMOS the voltages are magnitudes (VSG, VSD, VBS)."""

    device: str
    process: str
    temp: float
    l: float
    vgs: float
    vds: float
    vsb: float
    id_w: float
    gm_w: float
    gds_w: float
    gm_id: float
    gm_gds: float
    ft: float
    vth: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float

    def width_for(self, current: float) -> float:
        """Width in um that carries the drain current (A) at this bias."""
        return current / self.id_w


@dataclass(eq=False)
class Table:
    path: Path
    device: str
    model: str
    process: str
    temp: float
    width: float
    fingers: int
    kit: str
    length: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    values: dict[str, np.ndarray] = field(repr=False)
    _cache: dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def label(self) -> str:
        return f"{self.device} {self.process} {self.temp:g}C"

    @classmethod
    def load(cls, path: Path | str, device: str | None = None) -> "Table":
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: gm/ID table not found; build the tables with 'shivga tables'")

        with open(path, "rb") as handle:
            if handle.read(4) != b"PK\x03\x04":
                raise TableError(f"{path}: not a readable gm/ID table (not an .npz archive); "
                                 "rebuild it with 'shivga tables'")

        # read every array now, so a damaged member fails here and not at lookup
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {key: archive[key] for key in archive.files}
        except (zipfile.BadZipFile, EOFError, OSError, ValueError, KeyError) as error:
            raise TableError(f"{path}: not a readable gm/ID table ({type(error).__name__}: {error}); "
                             "rebuild it with 'shivga tables'") from error

        missing = [key for key in METADATA if key not in arrays]
        if missing:
            raise TableError(f"{path}: not a gm/ID table, metadata {', '.join(missing)} missing")
        if int(arrays["format"]) != FORMAT:
            raise TableError(f"{path}: table format {int(arrays['format'])}, this tool reads format {FORMAT}")
        if not bool(arrays["complete"]):
            raise TableError(f"{path}: table is not marked complete (its sweep failed or was interrupted); "
                             "rebuild it with 'shivga tables'")
        stored = str(arrays["device"])
        if stored not in DEVICES:
            raise TableError(f"{path}: unknown device '{stored}' in table")
        if device is not None and stored != device_name(device):
            raise TableError(f"{path}: table is for {stored}, not {device_name(device)}")
        check_arrays(arrays, str(path))
        if tuple(int(n) for n in arrays["shape"]) != arrays["id_w"].shape:
            raise TableError(f"{path}: grid sizes {tuple(arrays['shape'])} do not match the stored values")

        return cls(
            path=path, device=stored, model=str(arrays["model"]), process=str(arrays["process"]),
            temp=float(arrays["temp"]), width=float(arrays["width"]), fingers=int(arrays["fingers"]),
            kit=str(arrays["kit"]), length=arrays["length"].astype(float), vgs=arrays["vgs"].astype(float),
            vds=arrays["vds"].astype(float), vsb=arrays["vsb"].astype(float),
            values={key: arrays[key].astype(np.float32) for key in VALUES},
        )

    # interpolation

    def _locate(self, name: str, grid: np.ndarray, x: float) -> tuple[int, np.ndarray]:
        """Index of the grid cell holding x and the weights of its two nodes."""
        x = float(x)
        span = grid[-1] - grid[0]
        if not math.isfinite(x) or x < grid[0] - 1e-9 * span or x > grid[-1] + 1e-9 * span:
            unit = UNITS[name]
            raise TableError(f"{self.label}: {name} = {x:g} {unit} is outside the table grid "
                             f"{grid[0]:g} to {grid[-1]:g} {unit}")
        nodes = self._cache.get(name)
        if nodes is None:
            nodes = self._cache[name] = [float(v) for v in grid]
        x = min(max(x, nodes[0]), nodes[-1])
        i = min(max(bisect.bisect_right(nodes, x) - 1, 0), len(nodes) - 2)
        if name in LOG_AXES:
            t = math.log(x / nodes[i]) / math.log(nodes[i + 1] / nodes[i])
        else:
            t = (x - nodes[i]) / (nodes[i + 1] - nodes[i])
        return i, np.array([1.0 - t, t])

    def _blend(self, key: str, cells) -> np.ndarray | float:
        """Multilinear blend over the cells; a None cell keeps that axis whole."""
        block = self.values[key]
        weights = []
        for axis, cell in enumerate(cells):
            if cell is None:
                continue
            i, w = cell
            block = np.take(block, [i, i + 1], axis=axis)
            weights.append(w)
        block = block.astype(np.float64)
        if key in LOG_VALUES:
            block = np.log(block)
        letters = "abcd"
        kept = "".join(letters[axis] for axis, cell in enumerate(cells) if cell is None)
        operands = ",".join(letters[axis] for axis, cell in enumerate(cells) if cell is not None)
        blended = np.einsum(f"abcd,{operands}->{kept}", block, *weights)
        return np.exp(blended) if key in LOG_VALUES else blended

    def _point(self, l, vgs, vds, vsb, cells) -> OperatingPoint:
        found = {key: float(self._blend(key, cells)) for key in LOG_VALUES + LINEAR_VALUES}
        return OperatingPoint(
            device=self.device, process=self.process, temp=self.temp,
            l=float(l), vgs=float(vgs), vds=float(vds), vsb=float(vsb),
            gm_id=found["gm_w"] / found["id_w"], gm_gds=found["gm_w"] / found["gds_w"],
            ft=found["gm_w"] / (2 * math.pi * found["cgg"]), **found,
        )

    def at_vgs(self, l: float, vgs: float, vds: float, vsb: float = 0.0) -> OperatingPoint:
        """Operating point at a gate-source voltage."""
        cells = (self._locate("length", self.length, l), self._locate("vgs", self.vgs, vgs),
                 self._locate("vds", self.vds, vds), self._locate("vsb", self.vsb, vsb))
        return self._point(l, vgs, vds, vsb, cells)

    def id_at(self, l: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """Drain current per um of width at a gate-source voltage, without the other values."""
        (i, wi), (j, wj), (k, wk), (m, wm) = (
            self._locate("length", self.length, l), self._locate("vgs", self.vgs, vgs),
            self._locate("vds", self.vds, vds), self._locate("vsb", self.vsb, vsb))
        if "log_id" not in self._cache:
            self._cache["log_id"] = np.log(self.values["id_w"].astype(np.float64))
        block = self._cache["log_id"][i:i + 2, j:j + 2, k:k + 2, m:m + 2]
        return math.exp(float(np.einsum("abcd,a,b,c,d->", block, wi, wj, wk, wm)))

    def at_gmid(self, l: float, gm_id: float, vds: float, vsb: float = 0.0) -> OperatingPoint:
        """Operating point at a gm/ID target, on the strong-inversion side of the gm/ID peak."""
        cells = [self._locate("length", self.length, l), None,
                 self._locate("vds", self.vds, vds), self._locate("vsb", self.vsb, vsb)]
        curve = np.log(self._blend("gm_w", cells)) - np.log(self._blend("id_w", cells))
        if not gm_id > 0:
            raise TableError(f"{self.label}: gm/ID target {gm_id} must be positive")
        target = math.log(gm_id)
        where = f"L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"

        # bracket the target between the peak and the top of the VGS grid
        peak = int(np.argmax(curve))
        if target > curve[peak]:
            raise TableError(f"{self.label}: gm/ID = {gm_id:g} /V is above the peak of "
                             f"{math.exp(curve[peak]):.4g} /V (VGS = {self.vgs[peak]:g} V) at {where}")
        if target < curve[-1]:
            raise TableError(f"{self.label}: gm/ID = {gm_id:g} /V is below {math.exp(curve[-1]):.4g} /V, "
                             f"the value at the top of the grid (VGS = {self.vgs[-1]:g} V) at {where}")
        if peak == curve.size - 1:
            return self.at_vgs(l, self.vgs[-1], vds, vsb)
        k = peak + int(np.argmax(curve[peak:] <= target)) - 1
        k = min(max(k, peak), curve.size - 2)

        # log gm/ID is linear in VGS within a cell, so solve the cell directly
        step = curve[k] - curve[k + 1]
        t = 0.0 if step <= 0 else min(max((curve[k] - target) / step, 0.0), 1.0)
        vgs = self.vgs[k] + t * (self.vgs[k + 1] - self.vgs[k])
        return self.at_vgs(l, vgs, vds, vsb)


class Tables:
    """Every gm/ID table of one kit, read from a folder as needed."""

    def __init__(self, folder: Path | str, kit=None):
        self.folder = Path(folder)
        self.kit = kit
        self._loaded: dict[tuple[str, str, float], Table] = {}

    def path(self, device: str, process: str, temp: float) -> Path:
        return self.folder / table_name(device, process, temp)

    def get(self, device: str, process: str, temp: float) -> Table:
        key = (device_name(device), process, float(temp))
        if key in self._loaded:
            return self._loaded[key]
        if self.kit is not None:
            if process not in self.kit.processes:
                raise TableError(f"kit '{self.kit.name}' has no process corner '{process}'")
            if float(temp) not in self.kit.temperatures:
                raise TableError(f"kit '{self.kit.name}' has no tables at {temp:g} C; "
                                 f"temperatures are {', '.join(f'{t:g}' for t in self.kit.temperatures)}")
        path = self.path(device, process, temp)
        table = Table.load(path, device)
        if table.process != process or table.temp != float(temp):
            raise TableError(f"{path}: holds {table.process} {table.temp:g}C, not {process} {temp:g}C")
        if self.kit is not None and table.kit != self.kit.name:
            raise TableError(f"{path}: built for kit '{table.kit}', not '{self.kit.name}'")
        self._loaded[key] = table
        return table

    def load_all(self) -> list[Table]:
        """Load the table of every device, process and temperature of the kit."""
        if self.kit is None:
            raise TableError("load_all needs the kit to list its corners")
        return [self.get(device, process, temp)
                for device in DEVICES for process in self.kit.processes for temp in self.kit.temperatures]
