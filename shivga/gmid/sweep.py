"""gm/ID sweeps"""

from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable

import numpy as np

from ..kit import Kit
from ..spice import SimulationError, corner_header, run
from .table import TableError, device_name, table_name, write_table

# Every table is swept at one width and one finger, and values are divided by that width.
# Narrow-width effects are not tabulated. The model's threshold carries 1/W terms, so a
# device well under 5 um wide sits a few mV off the table.
WIDTH = 5.0
FINGERS = 1

NFET_LENGTHS = (0.15, 0.165, 0.18, 0.2, 0.22, 0.25, 0.28, 0.31, 0.35, 0.4, 0.45, 0.5, 0.56, 0.63, 0.75,
                0.85, 1.0, 1.12, 1.25, 1.5, 1.75, 2.0, 2.1, 2.25, 2.5, 2.75, 3.0, 3.5, 4.0)
PFET_LENGTHS = (0.35, 0.38, 0.42, 0.46, 0.5, 0.56, 0.63, 0.75, 0.85, 1.0, 1.12, 1.25, 1.5, 1.75, 2.0,
                2.25, 2.5, 2.75, 3.0, 3.5, 4.0)

VGS_START, VGS_STOP, VGS_STEP = 0.0, 1.2, 0.025
VDS_START, VDS_STOP, VDS_STEP = 0.05, 1.2, 0.025
VSB_VALUES = (0.0, 0.1, 0.2, 0.3, 0.4)

PARAMETERS = ("id", "gm", "gmbs", "gds", "vgs", "vds", "vth",
              "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")
DATA_FILE = "sweep.txt"


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int
    lengths: tuple[float, ...]


@dataclass(frozen=True)
class Job:
    device: Device
    process: str
    temp: float

    @property
    def label(self) -> str:
        return f"{self.device.name} {self.process} {self.temp:g}C"

    @property
    def file_name(self) -> str:
        return table_name(self.device.name, self.process, self.temp)


def grid(start: float, stop: float, step: float) -> np.ndarray:
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


VGS = grid(VGS_START, VGS_STOP, VGS_STEP)
VDS = grid(VDS_START, VDS_STOP, VDS_STEP)
VSB = np.array(VSB_VALUES)


def kit_devices(kit: Kit) -> dict[str, Device]:
    nfet = device_name(kit.nfet)
    pfet = device_name(kit.pfet)
    return {
        nfet: Device(nfet, kit.nfet, 1, tuple(l for l in NFET_LENGTHS if l >= kit.nfet_min_length)),
        pfet: Device(pfet, kit.pfet, -1, tuple(l for l in PFET_LENGTHS if l >= kit.pfet_min_length)),
    }


def plan(kit: Kit, devices: Iterable[str] | None = None, processes: Iterable[str] | None = None,
         temps: Iterable[float] | None = None) -> list[Job]:
    known = kit_devices(kit)
    names = list(known) if devices is None else [device_name(d) for d in devices]
    processes = list(kit.processes) if processes is None else list(processes)
    temps = list(kit.temperatures) if temps is None else [float(t) for t in temps]
    for process in processes:
        if process not in kit.processes:
            raise SweepError(f"kit '{kit.name}' has no process corner '{process}'")
    for name in names:
        if name not in known:
            raise SweepError(f"kit '{kit.name}' has no device '{name}'")
    return [Job(known[name], process, temp) for name in names for process in processes for temp in temps]


def vectors(device: Device) -> list[str]:
    return [f"@m.xm{i}.m{device.model}[{p}]" for i in range(len(device.lengths)) for p in PARAMETERS]


def deck(kit: Kit, job: Job, vsb: float) -> str:
    device = job.device

    # turn the sources round for a PMOS, so the swept values are VSG, VSD and VBS
    if device.polarity > 0:
        sources = f"vg g 0 dc 0\nvd d 0 dc {VDS[0]}\nvb 0 b dc {vsb}"
    else:
        sources = f"vg 0 g dc 0\nvd 0 d dc {VDS[0]}\nvb b 0 dc {vsb}"
    instances = "\n".join(f"xm{i} d g 0 b {device.model} l={l:g} w={WIDTH:g} nf={FINGERS}"
                          for i, l in enumerate(device.lengths))
    saved = " ".join(["v(g)", "v(d)", "v(b)"] + vectors(device))
    return (
        f"* gm/ID sweep of {job.label} at VSB = {vsb:g} V\n"
        f"{corner_header(kit, job.process, job.temp)}\n"
        f"{sources}\n{instances}\n\n"
        ".control\n"
        f"save {saved}\n"
        f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP} vd {VDS_START} {VDS_STOP} {VDS_STEP}\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"wrdata {DATA_FILE} {saved}\n"
        ".endc\n"
        ".end\n"
    )


def read_sweep(path: Path, job: Job, vsb: float) -> dict[str, np.ndarray]:
    """Parameters of one sweep, each shaped (length, vgs, vds)."""
    device = job.device
    where = f"{job.label} at VSB = {vsb:g} V ({path})"
    if not path.is_file():
        raise SweepError(f"{where}: ngspice wrote no sweep data")

    # check the header names the vectors in the order saved
    with open(path) as handle:
        header = handle.readline().split()
    expected = ["v(g)", "v(d)", "v(b)"] + [name.lower() for name in vectors(device)]
    if [name.lower() for name in header[1:]] != expected:
        raise SweepError(f"{where}: sweep data columns do not match the saved vectors")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{where}: unreadable sweep data ({error})") from error

    # check every sweep point is present and where it should be
    rows = VGS.size * VDS.size
    if data.shape != (rows, len(header)):
        raise SweepError(f"{where}: sweep data has {data.shape[0]} of {rows} points")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{where}: sweep data holds {int((~np.isfinite(data)).sum())} NaN or infinite values")
    vds, vgs = np.meshgrid(VDS, VGS, indexing="ij")
    for column, wanted in ((1, device.polarity * vgs), (2, device.polarity * vds),
                           (3, -device.polarity * np.full_like(vgs, vsb))):
        if np.max(np.abs(data[:, column] - wanted.ravel())) > 1e-6:
            raise SweepError(f"{where}: sweep points are not on the table grid")

    # rows run VGS fastest within VDS
    values = data[:, 4:].reshape(VDS.size, VGS.size, len(device.lengths), len(PARAMETERS))
    values = values.transpose(2, 1, 0, 3)
    return {p: values[..., k] for k, p in enumerate(PARAMETERS)}


def sweep(kit: Kit, job: Job, vsb: float, folder: Path) -> dict[str, np.ndarray]:
    run(deck(kit, job, vsb), folder, name="sweep")
    data = folder / DATA_FILE
    parameters = read_sweep(data, job, vsb)
    data.unlink()
    return parameters


def assemble(job: Job, parts: list[dict[str, np.ndarray]]) -> dict[str, np.ndarray]:
    """Stack the VSB sweeps and turn raw model outputs into values per um of width."""
    raw = {p: np.stack([part[p] for part in parts], axis=-1) for p in PARAMETERS}
    current = np.abs(raw["id"])

    # refer gm and gds to the terminals. The model reports them at its internal source and
    # drain nodes, behind the series resistance of the diffusions, which at high current
    # density would put them several percent above what the circuit sees. The model's own
    # vgs and vds already carry the PMOS sign flip.
    source_drop = VGS[None, :, None, None] - raw["vgs"]
    series_drop = VDS[None, None, :, None] - raw["vds"]
    degeneration = 1 + ((raw["gm"] + raw["gmbs"]) * source_drop + raw["gds"] * series_drop) / current
    gm = raw["gm"] / degeneration / WIDTH
    gds = raw["gds"] / degeneration / WIDTH

    # the model's cgg, cgs and cgd leave out the overlap capacitances, and cdd also
    # leaves out the drain junction, so add them back to give the terminal values
    cgg = (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / WIDTH
    arrays = {
        "length": np.array(job.device.lengths), "vgs": VGS, "vds": VDS, "vsb": VSB,
        "id_w": current / WIDTH,
        "gm_w": gm,
        "gds_w": gds,
        "vth": np.abs(raw["vth"]),
        "cgg": cgg,
        "cgs": (raw["cgso"] - raw["cgs"]) / WIDTH,
        "cgd": (raw["cgdo"] - raw["cgd"]) / WIDTH,
        "cdd": (raw["cdd"] + raw["cgdo"] + raw["capbd"]) / WIDTH,
    }
    arrays["gm_id"] = gm / arrays["id_w"]
    arrays["gm_gds"] = gm / gds
    arrays["ft"] = gm / (2 * math.pi * cgg)
    return arrays


def build_tables(kit: Kit, out_dir: Path, workers: int, devices: Iterable[str] | None = None,
                 processes: Iterable[str] | None = None, temps: Iterable[float] | None = None,
                 progress: Callable[[str], None] | None = None) -> list[Path]:
    """Sweep and write one table per device, process and temperature. Returns the table paths."""
    if workers < 1:
        raise SweepError(f"need at least one worker, got {workers}")
    say = progress or (lambda line: None)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = plan(kit, devices, processes, temps)
    start = time.monotonic()

    # remove old tables first, so a failed sweep leaves no table behind
    for job in jobs:
        (out_dir / job.file_name).unlink(missing_ok=True)

    parts: dict[Job, dict[int, dict[str, np.ndarray]]] = {job: {} for job in jobs}
    failures: dict[Job, str] = {}
    written: dict[Job, Path] = {}
    say(f"gmid: {len(jobs)} tables, {len(jobs) * VSB.size} ngspice runs on {workers} workers into {out_dir}")

    # run every sweep in its own folder, one thread each
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for job in jobs:
            for k, vsb in enumerate(VSB):
                folder = out_dir / "runs" / f"{Path(job.file_name).stem}_vsb{vsb:g}"
                futures[pool.submit(sweep, kit, job, float(vsb), folder)] = (job, k)

        # drop each future once read, or every finished sweep stays in memory
        for future in as_completed(futures):
            job, k = futures.pop(future)
            try:
                parts[job][k] = future.result()
            except (SimulationError, SweepError, OSError) as error:
                if job not in failures:
                    failures[job] = str(error)
                    say(f"gmid: {job.label} failed: {str(error).splitlines()[0]}")
                continue
            if job in failures or len(parts[job]) < VSB.size:
                continue

            # write the table once its last VSB sweep is in
            try:
                arrays = assemble(job, [parts[job][i] for i in range(VSB.size)])
                written[job] = write_table(
                    out_dir / job.file_name, arrays, device=job.device.name, model=job.device.model,
                    process=job.process, temp=job.temp, width=WIDTH, fingers=FINGERS, kit=kit.name)
            except (TableError, OSError) as error:
                failures[job] = str(error)
                say(f"gmid: {job.label} failed: {error}")
                continue
            finally:
                parts[job] = {}
            say(f"gmid: {job.label} written ({len(written)}/{len(jobs)}, {time.monotonic() - start:.1f} s)")

    if failures:
        lines = "\n".join(f"  {job.label}: {message}" for job, message in failures.items())
        raise SweepError(f"{len(failures)} of {len(jobs)} gm/ID tables failed and were not written:\n{lines}")
    return [written[job] for job in jobs]
