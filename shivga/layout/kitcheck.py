"""KLayout and Magic checks"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path


class KitCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    description: str
    where: str


@dataclass
class MagicDrc:
    count: int
    reasons: dict[str, int] = field(default_factory=dict)


@dataclass
class Device:
    name: str
    model: str
    nets: list[str]
    params: dict[str, float]


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def _tech() -> Path:
    return pdk_root() / "sky130A" / "libs.tech"


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise KitCheckError(f"{name} is not on PATH")
    return path


def _run(command: list[str], cwd: Path, timeout: float) -> str:
    env = dict(os.environ, PDK_ROOT=str(pdk_root()))
    try:
        done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as err:
        raise KitCheckError(f"{Path(command[0]).name} timed out after {timeout} s") from err
    output = done.stdout + done.stderr
    if done.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise KitCheckError(f"{Path(command[0]).name} exited with {done.returncode}:\n{tail}")
    return output


def _workdir(keep: Path | None):
    if keep is not None:
        keep.mkdir(parents=True, exist_ok=True)
        return _Kept(keep)
    return tempfile.TemporaryDirectory(prefix="shivga_")


class _Kept:
    def __init__(self, path: Path):
        self.path = path

    def __enter__(self) -> str:
        return str(self.path)

    def __exit__(self, *exc) -> None:
        return None


# KLayout deck

def klayout_drc(gds: str | Path, top: str, threads: int = 1, workdir: Path | None = None,
                timeout: float = 600) -> list[Violation]:
    """Run the kit's KLayout deck with FEOL, BEOL, off-grid and floating-metal checks."""
    gds = Path(gds).resolve()
    deck = _tech() / "klayout" / "drc" / "sky130A_mr.drc"
    if not deck.is_file():
        raise KitCheckError(f"KLayout deck {deck} not found")
    klayout = _tool("klayout")
    with _workdir(workdir) as folder:
        report = Path(folder) / f"{top}.lyrdb"
        command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                   "-rd", f"topcell={top}", "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
                   "-rd", "offgrid=1", "-rd", "floating_met=1", "-rd", f"thr={threads}"]
        _run(command, Path(folder), timeout)
        return parse_klayout_report(report)


def parse_klayout_report(report: Path) -> list[Violation]:
    try:
        root = ET.parse(report).getroot()
    except (OSError, ET.ParseError) as err:
        raise KitCheckError(f"cannot read KLayout report {report}: {err}") from err
    if root.tag != "report-database" or root.find("items") is None:
        raise KitCheckError(f"KLayout report {report} has no item list")
    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name", "").strip("'")
        descriptions[name] = category.findtext("description", "")
    violations = []
    for item in root.find("items"):
        rule = (item.findtext("category") or "").strip("'")
        values = item.find("values")
        where = values[0].text if values is not None and len(values) else ""
        violations.append(Violation(rule, descriptions.get(rule, ""), where or ""))
    return violations


# Magic

def _magic(script: str, folder: Path, timeout: float) -> str:
    magic = _tool("magic")
    rc = _tech() / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise KitCheckError(f"Magic startup file {rc} not found")
    path = folder / "run.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    return _run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(path)], folder, timeout)


def magic_drc(gds: str | Path, top: str, workdir: Path | None = None, timeout: float = 600) -> MagicDrc:
    """Magic's full DRC style on the flattened view of top."""
    gds = Path(gds).resolve()
    script = f"""
gds read {{{gds}}}
load {top}
select top cell
drc style drc(full)
drc check
drc catchup
puts "SHIVGA_DRC_COUNT [drc list count total]"
foreach {{reason boxes}} [drc listall why] {{
    puts "SHIVGA_DRC_WHY [llength $boxes]|$reason"
}}
puts "SHIVGA_DRC_END"
"""
    with _workdir(workdir) as folder:
        output = _magic(script, Path(folder), timeout)
    if "SHIVGA_DRC_END" not in output:
        raise KitCheckError("Magic DRC did not finish:\n" + "\n".join(output.splitlines()[-20:]))
    found = re.search(r"^SHIVGA_DRC_COUNT (\d+)\s*$", output, re.M)
    if found is None:
        raise KitCheckError("Magic DRC printed no error count:\n" + "\n".join(output.splitlines()[-20:]))
    reasons: dict[str, int] = {}
    for count, reason in re.findall(r"^SHIVGA_DRC_WHY (\d+)\|(.*)$", output, re.M):
        reasons[reason.strip()] = reasons.get(reason.strip(), 0) + int(count)
    # the tile count and the listed boxes can differ, so report the larger
    return MagicDrc(max(int(found.group(1)), sum(reasons.values())), reasons)


def magic_extract(gds: str | Path, top: str, workdir: Path | None = None, timeout: float = 600) -> list[Device]:
    """Devices in the LVS netlist that Magic extracts from top."""
    gds = Path(gds).resolve()
    script = f"""
gds read {{{gds}}}
load {top}
select top cell
extract all
ext2spice lvs
ext2spice -o {top}.spice
puts "SHIVGA_EXTRACT_END"
"""
    with _workdir(workdir) as folder:
        output = _magic(script, Path(folder), timeout)
        netlist = Path(folder) / f"{top}.spice"
        if "SHIVGA_EXTRACT_END" not in output or not netlist.is_file():
            raise KitCheckError("Magic extraction wrote no netlist:\n" + "\n".join(output.splitlines()[-20:]))
        return parse_spice_devices(netlist.read_text())


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _number(text: str) -> float:
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if found is None:
        raise KitCheckError(f"cannot read the number '{text}' in the netlist")
    return float(found.group(1)) * _SCALE.get(found.group(2) or "", 1.0)


def parse_spice_devices(text: str) -> list[Device]:
    """Device lines (X, M, R, C) of a flat SPICE netlist, continuation lines joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    devices = []
    for line in lines:
        first = line[0].upper()
        if first not in "XMRC":
            continue
        tokens = line.split()
        words = [t for t in tokens[1:] if "=" not in t]
        params = {}
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                params[key.lower()] = _number(value)
        if not words:
            raise KitCheckError(f"cannot read the device line '{line}'")
        devices.append(Device(tokens[0], words[-1], words[:-1], params))
    return devices
