"""Mismatch contributors to the op-amp's tail and output-stage currents"""

from __future__ import annotations

import argparse
import json
import math
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import current_spread  # noqa: E402
from shivga.kit import get_kit, load_corners  # noqa: E402
from shivga.spice import SimulationError, run  # noqa: E402

# steps of the central differences, the resistor's as a fraction of its head
VTH_STEP = 2e-3
HEAD_STEP = 0.5

# below this a resistor unit carries only leakage and leaves the currents alone
MIN_RESISTOR_CURRENT = 1e-11

# largest RMS residual of the linear sum, as a fraction of the simulated sigma
MAX_RESIDUAL = 0.1

# bounds of the RMS shift read from ngspice, over the kit's own sigma
KIT_SIGMA_BOUNDS = (0.9, 1.1)

# each summed figure and the device that each side contributes
FIGURES = {"tail": ("m1a", "m1b"), "output": ("mona", "monb")}
SIDES = {"tail": "pair", "output": "output"}
DEVICES_PER_DECK = 20

GROUPS = (
    (r"xbias\.x(mn1|mn2|mp1|mp2|rb_\d+)", "bias core"),
    (r"xbias\.xms\d", "start-up leg"),
    (r"xbias\.x(rx_\d+|mxk|mx)", "VDDP path"),
    (r"xbias\.x(mcs|rcs_\d+|mcq|mpd|mxd)", "cascode gates"),
    (r"xlccu\.xmd(\d|t\d)", "LCCU3 amplifier"),
    (r"xlccu\.x(mpb|r_\d+)", "LCCU3 source and R"),
    (r"xlccu\.x(mpc|mpk|mnk|mnc)", "LCCU3 sink master"),
    (r"xbat[pn]\.x\w+", "batteries"),
    (r"xota\.xm1[ab]", "input pair"),
    (r"xota\.xmt\d+", "first-stage tail"),
    (r"xota\.xm3[ab]", "first-stage loads"),
    (r"xota\.xmk[ab]", "pull-down sinks"),
    (r"xota\.x(mbs\d+|mbo)", "output bias"),
    (r"xota\.x(mop|mon)[ab]", "output devices"),
    (r"xota\.xr[lz][ab]_\d+", "output resistors"),
    (r"xota\.xms[pdntb][ab]", "sink boosters"),
    (r"xcmfb\.xr\w+", "CMFB dividers"),
    (r"xcmfb\.xmn[sr]", "CMFB pair"),
    (r"xcmfb\.xmp[sr]", "CMFB diodes"),
    (r"xcmfb\.x(mct\d+|mck)", "CMFB tail"),
)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """A transistor or resistor unit of the block, by its instance path below the bench's XDUT."""

    path: str
    model: str
    kind: str
    w: float
    l: float
    nodes: tuple[str, ...]
    group: str

    @property
    def instance(self) -> str:
        return f"xdut.{self.path}"

    @property
    def parameter(self) -> str:
        """ngspice name of the parameter that the study alters: delvto, or the first head of a resistor."""
        if self.kind == "res":
            return f"@r.{self.instance}.x0.rend1[resistance]"
        return f"@m.{self.instance}.m{self.model}[delvto]"

    @property
    def drop(self) -> str:
        first, second = (("0" if net == "0" else f"v({net})") for net in self.nodes[:2])
        return f"{first} - {second}"


@dataclass
class Nominal:
    figures: dict[str, float]
    parameters: dict[str, float]
    heads: dict[str, float]
    printed: dict[str, float]
    start: str


def group_of(path: str) -> str:
    for pattern, group in GROUPS:
        if re.fullmatch(pattern, path):
            return group
    raise StudyError(f"device {path} is in no group of the study")


def flatten(text: str, top: str, nets: tuple[str, ...]) -> tuple[list[Device], list[str]]:
    """Transistors and resistor units of the top cell placed as XDUT on nets, and the capacitors left out."""
    cells: dict[str, tuple[list[str], list[list[str]]]] = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            cells[name] = ([port.lower() for port in words[2:]], [])
        elif key == ".ends":
            name = None
        elif name and key.startswith("x"):
            cells[name][1].append(words)
        elif name:
            raise StudyError(f"netlist line '{line.strip()}' in {name} is not an instance that the study reads")
    if top not in cells:
        raise StudyError(f"netlist has no cell {top}")

    kit = get_kit()
    resistor = kit.resistor_model(0.69).rsplit("_", 1)[0] + "_"
    devices: list[Device] = []
    left_out: list[str] = []

    # walk the hierarchy, each port on its net of the bench
    def walk(cell: str, path: str, mapping: dict[str, str]):
        for words in cells[cell][1]:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word.lower() for word in words if "=" not in word]
            instance, nodes, model = plain[0], plain[1:-1], plain[-1]
            here = f"{path}.{instance}" if path else instance
            inside = f"xdut.{path}." if path else "xdut."
            connected = tuple(mapping.get(node, inside + node) for node in nodes)
            if model in cells:
                if len(cells[model][0]) != len(connected):
                    raise StudyError(f"{here} connects {len(connected)} nets to the {len(cells[model][0])} "
                                     f"ports of {model}")
                walk(model, here, dict(zip(cells[model][0], connected)))
            elif model in (kit.nfet, kit.pfet):
                if "m" in params or "mult" in params:
                    raise StudyError(f"{here} has a multiplier, which the kit's mismatch divides")
                kind = "nmos" if model == kit.nfet else "pmos"
                devices.append(Device(here, model, kind, float(params["w"]), float(params["l"]), connected,
                                      group_of(here)))
            elif model.startswith(resistor):
                width = float(model.removeprefix(resistor).replace("p", "."))
                devices.append(Device(here, model, "res", width, float(params["l"]), connected, group_of(here)))
            elif model.startswith("sky130_fd_pr__cap_mim"):
                left_out.append(here)
            else:
                raise StudyError(f"{here} is a {model}, which the study does not know")

    walk(top, "", dict(zip(cells[top][0], nets)))
    return devices, left_out


def bench_nets() -> tuple[str, ...]:
    """Nets of the op bench on the ports of XDUT."""
    for line in (ROOT / "benches" / "op_dc.sp").read_text().splitlines():
        words = line.lower().split()
        if words and words[0] == "xdut":
            return tuple(words[1:-1])
    raise StudyError("the op bench places no XDUT")


def figure_lets(prefix: str = "") -> str:
    """Lets and prints of the two summed currents, the supply current and the output common mode."""
    lines = []
    for name, (first, second) in FIGURES.items():
        lines.append(f"let {prefix}{name} = @m.xdut.xota.x{first}.msky130_fd_pr__nfet_01v8_lvt[id]"
                     f" + @m.xdut.xota.x{second}.msky130_fd_pr__nfet_01v8_lvt[id]")
    lines.append(f"let {prefix}iq = -i(Vdd)*1e6")
    lines.append(f"let {prefix}cm = abs(v(OUTP)+v(OUTN))/2*1e3")
    names = " ".join(f"{prefix}{name}" for name in (*FIGURES, "iq", "cm"))
    return "\n".join(lines) + f"\nprint {names}\n"


def readout(devices: list[Device], heads: bool = False) -> str:
    """Control lines that print each device's delvto, or each resistor unit's drop and current."""
    lines = [figure_lets()]
    for index, device in enumerate(devices):
        if device.kind == "res":
            lines.append(f"let drop_{index} = {device.drop}\n"
                         f"let current_{index} = @r.{device.instance}.x0.rend1[i]\n"
                         f"print drop_{index} current_{index}\n")
            if heads:
                lines.append(f"let head_{index} = {device.parameter}\nprint head_{index}\n")
        else:
            lines.append(f"let vt_{index} = {device.parameter}\nprint vt_{index}\n")
    return "".join(lines)


def alterations(devices: list[Device], indices: list[int], nominal: dict[str, float]) -> str:
    """Control lines that move each device's parameter up and then down and print the figures."""
    lines = []
    for index in indices:
        device = devices[index]
        if device.kind == "res":
            base = nominal[f"head_{index}"]
            step = HEAD_STEP * base
        else:
            base = nominal[f"vt_{index}"]
            step = VTH_STEP
        for sense, moved in (("up", base + step), ("down", base - step)):
            lines.append(f"alter {device.parameter} = {moved!r}\nop\n")
            lines.append(figure_lets(f"{sense}{index}_"))

            # the unit's own resistance, so that the slope is per Ohm of the whole unit
            if device.kind == "res":
                lines.append(f"let {sense}{index}_r = ({device.drop}) / @r.{device.instance}.x0.rend1[i]\n"
                             f"print {sense}{index}_r\n")
        lines.append(f"alter {device.parameter} = {base!r}\n")
    return "".join(lines)


def nodesets(printed: dict[str, list[float]], nets: tuple[str, ...]) -> str:
    """A .nodeset line for every node of the block and every free bench net that print all gave."""
    driven = {"vdd", "vss", "0"}
    found = []
    for name, values in printed.items():
        if "#" in name or not (name.startswith("xdut.") or (name in nets and name not in driven)):
            continue
        if len(values) != 1:
            raise StudyError(f"node {name} is printed {len(values)} times")
        found.append(f".nodeset v({name})={values[0]!r}\n")
    if not any(line.startswith(".nodeset v(xdut.") for line in found):
        raise StudyError("print all gave no node voltages of the block")
    return "".join(found)


def from_nominal(deck: str, start: str) -> str:
    """The deck with Newton started from the nominal solution instead of source stepping from zero.

    Source stepping from zero lands on another solution for some single steps (a CMFB
    divider unit 48 Ohm longer once gave -5.5 mA of supply current), and with 30 steps it
    fails and falls back to a transient that settles at a different point each time. The
    default reltol of 1e-3 left 1 % of noise on the slope of MP1, so it is tightened to 1e-6.
    """
    lines = deck.splitlines(keepends=True)
    own = [i for i, line in enumerate(lines) if line.lower().startswith(".nodeset")]
    option = [i for i, line in enumerate(lines) if line.startswith(".option noopiter gminsteps=0")]
    if len(own) != 1 or len(option) != 1:
        raise StudyError("the op bench no longer has exactly one .nodeset line and one noopiter option")
    lines[own[0]] = start
    lines[option[0]] = lines[option[0]].replace("noopiter ", "", 1).rstrip("\n") + " reltol=1e-6\n"
    return "".join(lines)


def value(printed: dict[str, list[float]], name: str, where: str) -> float:
    """One printed value, which must be there exactly once and finite."""
    found = printed.get(name)
    if not found:
        raise StudyError(f"{where}: ngspice printed no {name}")
    if len(found) != 1:
        raise StudyError(f"{where}: ngspice printed {name} {len(found)} times")
    if not math.isfinite(found[0]):
        raise StudyError(f"{where}: {name} is {found[0]}")
    return found[0]


def check_working_point(printed: dict[str, list[float]], prefix: str, where: str):
    iq = value(printed, f"{prefix}iq", where)
    cm = value(printed, f"{prefix}cm", where)
    if not 0 < iq < current_spread.MAX_SUPPLY_UA or not cm < current_spread.MAX_CM_ERROR_MV:
        raise StudyError(f"{where} settled at {iq:.4g} uA with the outputs {cm:.4g} mV from GND, "
                         f"not at the working point")


def parameters(printed: dict[str, list[float]], devices: list[Device], where: str) -> dict[str, float]:
    """Each device's delvto (V), or its resistor unit's resistance (Ohm), NaN for a unit without current."""
    found = {}
    for index, device in enumerate(devices):
        if device.kind == "res":
            current = value(printed, f"current_{index}", where)
            drop = value(printed, f"drop_{index}", where)
            found[device.path] = drop / current if abs(current) >= MIN_RESISTOR_CURRENT else math.nan
        else:
            found[device.path] = value(printed, f"vt_{index}", where)
    return found


def sensitivities(printed: dict[str, list[float]], devices: list[Device], indices: list[int], where: str
                  ) -> dict[str, dict[str, float]]:
    """Slope of each figure against each device's parameter, by central difference."""
    slopes: dict[str, dict[str, float]] = {name: {} for name in FIGURES}
    for index in indices:
        device = devices[index]
        for sense in ("up", "down"):
            check_working_point(printed, f"{sense}{index}_", f"{where}, {device.path} {sense}")
        if device.kind == "res":
            span = value(printed, f"up{index}_r", where) - value(printed, f"down{index}_r", where)
        else:
            span = 2 * VTH_STEP
        if not span > 0:
            raise StudyError(f"{where}: the steps of {device.path} moved its parameter by {span:g}")
        for name in FIGURES:
            up = value(printed, f"up{index}_{name}", where)
            down = value(printed, f"down{index}_{name}", where)
            slopes[name][device.path] = (up - down) / span
    return slopes


def contributions(slopes: dict[str, float], shifts: list[dict[str, float]]) -> dict[str, list[float]]:
    """Each device's linear part of each sample's change, slope times shift."""
    return {path: [slope * shift[path] for shift in shifts] for path, slope in slopes.items()}


def shares(contribution: dict[str, list[float]]) -> dict[str, float]:
    """Each entry's variance over the samples as a fraction of the sum of all variances."""
    if not contribution:
        raise StudyError("no contributions to share")
    lengths = {len(values) for values in contribution.values()}
    if len(lengths) != 1 or min(lengths) < 2:
        raise StudyError(f"contributions need the same number of samples, two or more, got {sorted(lengths)}")
    variances = {name: statistics.pvariance(values) for name, values in contribution.items()}
    if not all(math.isfinite(variance) for variance in variances.values()):
        raise StudyError("a contribution is not finite")
    total = sum(variances.values())
    if not total > 0:
        raise StudyError("the contributions do not vary over the samples")
    return {name: variance / total for name, variance in variances.items()}


def group_shares(device_shares: dict[str, float], groups: dict[str, str]) -> dict[str, float]:
    summed: dict[str, float] = {}
    for path, share in device_shares.items():
        summed[groups[path]] = summed.get(groups[path], 0.0) + share
    return summed


def largest(found: dict[str, float], count: int) -> list[tuple[str, float]]:
    return sorted(found.items(), key=lambda item: item[1], reverse=True)[:count]


def residuals(changes: list[float], contribution: dict[str, list[float]]) -> list[float]:
    """Simulated change of each sample less the sum of its linear contributions."""
    if any(len(values) != len(changes) for values in contribution.values()):
        raise StudyError("each contribution needs one entry for every sample")
    return [change - sum(values[k] for values in contribution.values()) for k, change in enumerate(changes)]


def kit_sigmas(devices: list[Device], nominal: dict[str, float], heads: dict[str, float]) -> dict[str, float]:
    """The kit's own sigma of each device's parameter, in V for delvto and Ohm for a resistor unit."""
    path = get_kit().model_lib.parent / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"can't read the kit's mismatch parameters: {error}") from None
    found = dict(re.findall(r"^\+?\s*(sw_mm_\w+)\s*=\s*([-+.\deE]+)", text, re.MULTILINE))

    def parameter(name: str) -> float:
        if name not in found:
            raise StudyError(f"{path} gives no {name}")
        return float(found[name])

    sigmas = {}
    for device in devices:
        if device.kind == "res":
            total = nominal[device.path]
            if math.isnan(total):
                continue
            head = heads[device.path]
            body = parameter("sw_mm_sky130_fd_pr__res_xhigh_po") / math.sqrt(device.w * device.l) * (total - 2 * head)

            # one draw sets both heads of a unit
            ends = parameter("sw_mm_sky130_fd_pr__res_generic_po_head") / math.sqrt(device.w) * 2 * head
            sigmas[device.path] = math.hypot(body, ends)
        else:
            name = device.model.removeprefix("sky130_fd_pr__")
            sigmas[device.path] = parameter(f"sw_mm_vth0_sky130_fd_pr__{name}") / math.sqrt(device.w * device.l)
    return sigmas


def sigma_ratio(shifts: list[dict[str, float]], sigmas: dict[str, float], paths: list[str]) -> float:
    """RMS of the shifts over the kit's sigma, pooled over paths and samples."""
    scaled = [shift[path] / sigmas[path] for shift in shifts for path in paths]
    if not scaled:
        raise StudyError("no shifts to hold against the kit")
    return math.sqrt(sum(ratio * ratio for ratio in scaled) / len(scaled))


def nominal_point(netlist: Path, corner, devices: list[Device], folder: Path) -> Nominal:
    """The op bench with the mismatch off: figures, parameters and every node voltage."""
    extra = "print all\n" + readout(devices, heads=True)
    printed = run(current_spread.deck(netlist, corner, 1, mismatch=False, extra=extra), folder, "op").printed
    check_working_point(printed, "", "nominal")
    return Nominal({name: value(printed, name, "nominal") for name in FIGURES},
                   parameters(printed, devices, "nominal"),
                   {device.path: value(printed, f"head_{index}", "nominal")
                    for index, device in enumerate(devices) if device.kind == "res"},
                   {name: found[0] for name, found in printed.items() if len(found) == 1},
                   nodesets(printed, bench_nets()))


def slopes_of(netlist: Path, corner, devices: list[Device], indices: list[int], nominal: Nominal, folder: Path,
              where: str) -> dict[str, dict[str, float]]:
    deck = current_spread.deck(netlist, corner, 1, mismatch=False,
                               extra=alterations(devices, indices, nominal.printed))
    return sensitivities(run(from_nominal(deck, nominal.start), folder, "op").printed, devices, indices, where)


def sample_point(netlist: Path, corner, devices: list[Device], seed: int, nominal: Nominal, folder: Path
                 ) -> tuple[dict[str, float], dict[str, float], dict[str, float]]:
    """Figures, the currents of each side and the shift of every device that carries current, for one seed."""
    extra = readout(devices)

    # Source stepping in ten steps overflows a resistor body in a few samples, as in the
    # current spread, and in others it lands on an unphysical solution, so such a
    # sample is run again with 30, then 100 fixed steps.
    where = f"sample {seed}"
    for steps in (None, 30, 100):
        name = "op" if steps is None else f"op_{steps}"
        try:
            result = run(current_spread.deck(netlist, corner, seed, steps, mismatch=True, extra=extra), folder, name)
            check_working_point(result.printed, "", where)
            break
        except (SimulationError, StudyError) as error:
            if steps == 100:
                raise
            print(f"sample {seed}: {str(error).splitlines()[-1]}; again with finer source steps", flush=True)
    figures = {name: value(result.printed, name, where) for name in FIGURES}
    sides = {name: value(result.printed, name, where) for name in current_spread.DEVICES}
    found = parameters(result.printed, devices, where)
    shift = {path: found[path] - nominal.parameters[path] for path in found
             if not math.isnan(nominal.parameters[path])}
    return figures, sides, shift


def summarize(name: str, nominal: float, simulated: list[float], slopes: dict[str, float],
              shifts: list[dict[str, float]], sigmas: dict[str, float], devices: list[Device],
              sides: list[dict[str, float]], top: int) -> bool:
    """Print one figure's spread, linear check and shares, and tell whether the linear sum holds."""
    mean = statistics.mean(simulated)
    sigma = statistics.stdev(simulated)
    pooled = [entry[f"{SIDES[name]}_{letter}"] for entry in sides for letter in "ab"]
    print(f"\n{name}: nominal {nominal * 1e6:.4f} uA, mean {mean * 1e6:.4f} uA, sigma {sigma * 1e6:.4f} uA "
          f"({sigma / mean * 100:.2f} %); each side alone, pooled, "
          f"{statistics.stdev(pooled) / statistics.mean(pooled) * 100:.2f} %")

    # linear sum against the simulated change
    contribution = contributions(slopes, shifts)
    changes = [figure - nominal for figure in simulated]
    missed = residuals(changes, contribution)
    rms = math.sqrt(sum(r * r for r in missed) / len(missed))
    worst = max(range(len(missed)), key=lambda k: abs(missed[k]))
    linear = statistics.stdev([change - r for change, r in zip(changes, missed)])
    print(f"{name}: linear sum sigma {linear * 1e6:.4f} uA; residual mean {statistics.mean(missed) * 1e6:+.4f} uA, "
          f"RMS {rms * 1e6:.4f} uA ({rms / sigma * 100:.1f} % of the sigma), largest {missed[worst] * 1e6:+.4f} uA "
          f"in sample {worst + 1}")

    # shares over the samples and over the kit's sigma
    device_shares = shares(contribution)
    expected = {path: (slopes[path] * sigmas[path]) ** 2 for path in slopes}
    total = sum(expected.values())
    print(f"{name}: slopes times the kit's sigma give {math.sqrt(total) * 1e6:.4f} uA "
          f"({math.sqrt(total) / nominal * 100:.2f} %)")
    kinds = {device.path: device.kind for device in devices}
    groups = {device.path: device.group for device in devices}
    print(f"{'device':22s} {'slope':>17s} {'kit sigma':>10s} {'samples %':>10s} {'kit %':>7s}")
    for path, share in largest(device_shares, top):
        if kinds[path] == "res":
            slope, spread = f"{slopes[path] * 1e9:9.4f} nA/Ohm", f"{sigmas[path]:.1f} Ohm"
        else:
            slope, spread = f"{slopes[path] * 1e3:9.4f} uA/mV ", f"{sigmas[path] * 1e3:.3f} mV"
        print(f"{path:22s} {slope:>17s} {spread:>10s} {share * 100:10.1f} {expected[path] / total * 100:7.1f}")
    by_group = group_shares(device_shares, groups)
    by_group_kit = group_shares({path: variance / total for path, variance in expected.items()}, groups)
    print(f"{'group':22s} {'samples %':>10s} {'kit %':>7s}")
    for group, share in largest(by_group, len(by_group)):
        print(f"{group:22s} {share * 100:10.1f} {by_group_kit[group] * 100:7.1f}")
    if rms > MAX_RESIDUAL * sigma:
        print(f"{name}: the linear sum misses by {rms / sigma * 100:.1f} % of the sigma, more than "
              f"{MAX_RESIDUAL * 100:.0f} %, so the shares are not trusted")
        return False
    return True


def study(netlist: Path, corner, samples: int, out: Path, workers: int, top: int) -> int:
    devices, left_out = flatten(netlist.read_text(), "opamp", bench_nets())
    print(f"tail_spread: {sum(d.kind != 'res' for d in devices)} transistors and "
          f"{sum(d.kind == 'res' for d in devices)} resistor units; {len(left_out)} MIM capacitors left out, "
          f"because they carry no DC current", flush=True)

    # nominal point with the mismatch off
    nominal = nominal_point(netlist, corner, devices, out / "nominal")
    studied = [index for index, device in enumerate(devices) if not math.isnan(nominal.parameters[device.path])]
    print(f"nominal: tail {nominal.figures['tail'] * 1e6:.4f} uA, output {nominal.figures['output'] * 1e6:.4f} uA; "
          f"{len(devices) - len(studied)} resistor units carry no DC current and are left out", flush=True)

    # slopes, a few devices to a deck
    chunks = [studied[i:i + DEVICES_PER_DECK] for i in range(0, len(studied), DEVICES_PER_DECK)]

    def slope_deck(number: int) -> dict[str, dict[str, float]]:
        found = slopes_of(netlist, corner, devices, chunks[number], nominal, out / f"slopes_{number}",
                          f"slope deck {number + 1}")
        print(f"slopes: deck {number + 1} of {len(chunks)} done", flush=True)
        return found

    slopes: dict[str, dict[str, float]] = {name: {} for name in FIGURES}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for found in pool.map(slope_deck, range(len(chunks))):
            for name in FIGURES:
                slopes[name].update(found[name])

    # mismatch samples, each in its own folder
    def sample(seed: int):
        found = sample_point(netlist, corner, devices, seed, nominal, out / f"sample_{seed}")
        print(f"sample {seed}: tail {found[0]['tail'] * 1e6:.4f} uA, output {found[0]['output'] * 1e6:.4f} uA",
              flush=True)
        return found

    seeds = list(range(1, samples + 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(sample, seeds))
    figures = [entry[0] for entry in found]
    sides = [entry[1] for entry in found]
    shifts = [entry[2] for entry in found]

    # shifts held against the kit's own sigma
    sigmas = kit_sigmas(devices, nominal.parameters, nominal.heads)
    for resistors, label in ((False, "delvto"), (True, "resistor units")):
        paths = [devices[index].path for index in studied if (devices[index].kind == "res") == resistors]
        ratio = sigma_ratio(shifts, sigmas, paths)
        print(f"shifts of {label}: RMS {ratio:.3f} of the kit's sigma over {len(paths)} devices and "
              f"{len(shifts)} samples", flush=True)
        if not KIT_SIGMA_BOUNDS[0] <= ratio <= KIT_SIGMA_BOUNDS[1]:
            raise StudyError(f"the {label} read from ngspice spread {ratio:.3f} of the kit's sigma, outside "
                             f"{KIT_SIGMA_BOUNDS[0]} to {KIT_SIGMA_BOUNDS[1]}, so they are not the kit's mismatch")

    out.mkdir(parents=True, exist_ok=True)
    (out / "study.json").write_text(json.dumps(
        {"corner": corner.name, "seeds": seeds, "nominal": nominal.figures, "slopes": slopes, "kit_sigma": sigmas,
         "groups": {device.path: device.group for device in devices}, "figures": figures, "sides": sides,
         "shifts": shifts}, indent=1))

    held = [summarize(name, nominal.figures[name], [entry[name] for entry in figures], slopes[name], shifts,
                      sigmas, devices, sides, top) for name in FIGURES]
    return 0 if all(held) else 1


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "opamp.spice"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--out", default=str(ROOT / "build" / "tail_spread"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--top", type=int, default=12)
    args = parser.parse_args(argv)

    corner = next((c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == args.corner), None)
    if corner is None:
        print(f"tail_spread: no corner {args.corner} in the specification", file=sys.stderr)
        return 2
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"tail_spread: netlist {netlist} not found", file=sys.stderr)
        return 2
    if args.samples < 2:
        print("tail_spread: the shares need two samples or more", file=sys.stderr)
        return 2
    try:
        return study(netlist, corner, args.samples, Path(args.out), args.workers, args.top)
    except (StudyError, SimulationError) as error:
        print(f"tail_spread: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
