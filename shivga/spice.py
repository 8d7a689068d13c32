"""ngspice runs"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import PASSIVES, Corner, Kit


class SimulationError(RuntimeError):
    pass


def corner_header(kit: Kit, process: str, temp: float, res: str = "typical",
                  cap: str = "typical", mismatch: bool = False) -> str:
    """Model section for any mix of device process and passive corner."""
    if process not in kit.processes:
        raise SimulationError(f"unknown process corner '{process}'")
    for kind, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise SimulationError(f"unknown {kind} corner '{value}'")
    base = kit.model_lib.parent
    res_file = {"typical": "nom", "high": "high", "low": "low"}[res]
    cap_file = {"typical": "nom", "high": "high", "low": "low"}[cap]
    legacy = f"res_{res}__cap_{cap}"
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{res_file}.spice",
        f".include {base}/continuous/parameters_cap_{cap_file}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{name}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
    ]

    # legacy discrete models exist only for matched passive corners and are not used here
    if (base / "rescap" / f"{legacy}.spice").is_file():
        lines += [f".include {base}/rescap/{legacy}.spice", f".include {base}/rescap/{legacy}__lin.spice"]
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def header_for(kit: Kit, corner: Corner) -> str:
    return corner_header(kit, corner.process, corner.temp, corner.res, corner.cap)


class Values(dict):
    """Names printed exactly once, with their value."""

    def __init__(self, printed: dict[str, list[float]]):
        super().__init__({name: found[0] for name, found in printed.items() if len(found) == 1})
        self.repeated = {name: len(found) for name, found in printed.items() if len(found) > 1}

    def __missing__(self, name: str) -> float:
        if name in self.repeated:
            raise KeyError(f"{name} is printed {self.repeated[name]} times, read it from Result.printed")
        raise KeyError(name)


@dataclass
class Result:
    log: str
    printed: dict[str, list[float]]
    folder: Path

    @property
    def values(self) -> Values:
        return Values(self.printed)


_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.\[\]()#@:]*)\s*=(.*)$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"

# meas appends the points that it found after its result, as in "tr = 1e-9 targ= 3e-9 trig= 2e-9"
_VALUE = re.compile(rf"^\s*({_NUMBER})(?:\s+(?:targ|trig|at|from|to)=\s*(?:{_NUMBER}))*\s*$", re.IGNORECASE)
_NUMERIC_START = re.compile(r"^\s*(?:[-+.\d]|$)")


def parse_values(log: str) -> dict[str, list[float]]:
    """Every 'name = number' line of a log, each name's values in print order.

    A line of that form whose value starts like a number but can't be read,
    is empty or is complex is refused, so that a figure is never lost
    without notice. Text after the equals sign, as an echo prints it, is not
    a value and is passed over.
    """
    printed: dict[str, list[float]] = {}
    for line in log.splitlines():
        assignment = _ASSIGNMENT.match(line)
        if not assignment:
            continue
        name, rest = assignment.group(1).lower(), assignment.group(2)
        value = _VALUE.match(rest)
        if value:
            printed.setdefault(name, []).append(float(value.group(1)))
        elif _NUMERIC_START.match(rest):
            raise SimulationError(f"can't read the value of {name} in the line '{line.strip()}'")
    return printed


_FATAL = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|no convergence|simulation\(s\) aborted|failed!")


def run(deck: str, folder: Path, name: str = "run", timeout_s: int = 900) -> Result:
    """Run one deck in its own folder on one thread and collect its 'name = value' lines."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimulationError("ngspice not found on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset skywaterpdk\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run([exe, "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice on {path} did not finish") from error
    log = proc.stdout + proc.stderr
    (folder / f"{name}.out").write_text(log)
    fatal = [line for line in log.splitlines()
             if _FATAL.search(line)]
    if proc.returncode != 0 or fatal:
        tail = "\n".join((fatal or log.splitlines())[-8:])
        raise SimulationError(f"ngspice failed on {path} (exit {proc.returncode}):\n{tail}")
    return Result(log, parse_values(log), folder)
