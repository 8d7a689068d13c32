"""Forward path of the amplifier: the LOTA's output current into the TRA, closed through each code's RF and CF"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from ..blocks.parts import ResistorUnit
from . import opamp_loop, passives

# frequency grid of the LOTA and forward-path responses, and the benches' gain frequency
FREQS = np.logspace(3, 9.5, 521)
REFERENCE = 1e4
# the shorter grid of the sizing's searches, up to where every -3 dB and peak lies
SEARCH_FREQS = np.logspace(3, 8, 201)


class ForwardError(ValueError):
    pass


@dataclass(frozen=True)
class Budget:
    """What the op-amp block's sizing needs of the forward path, from the LOTA's sizing.

    lota and lota_drift hold the LOTA's output current over N Vs / R at each
    corner against SEARCH_FREQS, as simulated and with the resistors' drift.
    rf_units gives each code's RF in units of r_unit.
    """

    cx: float
    r_unit: ResistorUnit
    rf_units: dict[int, int]
    lota: dict[str, np.ndarray] = field(repr=False)
    lota_drift: dict[str, np.ndarray] = field(repr=False)

    def __post_init__(self):
        if not (isinstance(self.cx, (int, float)) and self.cx > 0):
            raise ForwardError(f"C_X must be a positive capacitance, got {self.cx!r}")
        if not self.rf_units or any(units < 1 for units in self.rf_units.values()):
            raise ForwardError(f"every code needs RF of one unit or more, got {self.rf_units!r}")
        if set(self.lota) != set(self.lota_drift):
            raise ForwardError("the LOTA's responses with and without drift name different corners")


def minus_3db(freqs: np.ndarray, magnitude: np.ndarray, reference: float = REFERENCE) -> float:
    """First fall of the magnitude 3 dB below its value at the reference frequency, interpolated on log axes."""
    magnitude = np.asarray(magnitude, dtype=float)
    if len(freqs) != len(magnitude) or not np.all(np.isfinite(magnitude)) or not freqs[0] <= reference:
        raise ForwardError("the response is garbled or starts above the reference frequency")
    level = float(np.exp(np.interp(math.log(reference), np.log(freqs), np.log(magnitude)))) / math.sqrt(2)
    start = int(np.searchsorted(freqs, reference))
    below = np.nonzero(magnitude[start:] < level)[0]
    if not len(below):
        raise ForwardError(f"the response stays within 3 dB up to {freqs[-1]:.3g} Hz")
    index = start + int(below[0])
    upper, lower = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = (upper - math.log(level)) / (upper - lower)
    return math.exp(math.log(freqs[index - 1]) + share * (math.log(freqs[index]) - math.log(freqs[index - 1])))


def peaking_db(freqs: np.ndarray, magnitude: np.ndarray, reference: float = REFERENCE) -> float:
    """Largest magnitude above the reference frequency against the magnitude there, in dB; 0 for none."""
    magnitude = np.asarray(magnitude, dtype=float)
    if len(freqs) != len(magnitude) or not np.all(np.isfinite(magnitude)) or not freqs[0] <= reference:
        raise ForwardError("the response is garbled or starts above the reference frequency")
    at = float(np.exp(np.interp(math.log(reference), np.log(freqs), np.log(magnitude))))
    return max(0.0, 20 * math.log10(float(np.max(magnitude[freqs >= reference])) / at))


def cf_as_drawn(cf: float, cap: str) -> float:
    """A nominal CF drawn as one square MIM, at the capacitor corner."""
    side = passives.mim_side(cf)
    return passives.mim_value(side, side, cap)


@dataclass(frozen=True)
class PathFigures:
    """-3 dB and peaking of the forward path, and the TRA's loop margin, at one corner and code."""

    corner: str
    code: int
    drift: bool
    bw: float
    peaking_db: float
    tra_pm: float
    tra_ugf: float = math.nan


def path(circuit: opamp_loop.HalfCircuit, rf: float, cf: float, load: float, cx: float, lota: np.ndarray,
         freqs: np.ndarray = SEARCH_FREQS) -> np.ndarray:
    """Forward path over 2 N RF / R: the LOTA's current into ZF T / (1 + T) of the TRA, T its return ratio."""
    ratio = opamp_loop.return_ratio(circuit, opamp_loop.Feedback("forward path", rf, cf), load, cx, freqs)
    s = 2j * math.pi * freqs
    return ratio / (1 + ratio) / (1 + s * rf * cf) * lota


def figures(circuit: opamp_loop.HalfCircuit, rf: float, cf: float, load: float, cx: float, lota: np.ndarray,
            corner: str, code: int, drift: bool, margin: bool = True) -> PathFigures:
    """Figures of one corner and code; margin=False leaves out the TRA's loop margin, which costs most."""
    magnitude = np.abs(path(circuit, rf, cf, load, cx, lota))
    loop = (opamp_loop.margins(circuit, opamp_loop.Feedback(f"G = {code}", rf, cf), load, cx) if margin
            else None)
    return PathFigures(corner, code, drift, minus_3db(SEARCH_FREQS, magnitude),
                       peaking_db(SEARCH_FREQS, magnitude), loop.phase_margin if loop else math.nan,
                       loop.crossover if loop else math.nan)


def _pick(found: list[PathFigures], name: str, pick, word: str) -> PathFigures:
    if not found:
        raise ForwardError(f"no figures to take the {word} {name} of")
    if any(not math.isfinite(getattr(entry, name)) for entry in found):
        raise ForwardError(f"a {name} is missing or not finite")
    return pick(found, key=lambda entry: getattr(entry, name))


def least(found: list[PathFigures], name: str) -> PathFigures:
    """The entry of least value of a figure; NaN, as an omitted margin, is refused."""
    return _pick(found, name, min, "least")


def most(found: list[PathFigures], name: str) -> PathFigures:
    return _pick(found, name, max, "largest")


@dataclass(frozen=True)
class Trim:
    """Binary CT bank across RF: its least step and bit count, and the mid-scale code that the fixed CF leaves."""

    side: float
    bits: int

    @property
    def step(self) -> float:
        return passives.mim_value(self.side, self.side)

    @property
    def mid_code(self) -> int:
        return 1 << (self.bits - 1)

    @property
    def mid(self) -> float:
        return self.mid_code * self.step

    @property
    def full(self) -> float:
        return ((1 << self.bits) - 1) * self.step


@dataclass(frozen=True)
class Code:
    """One gain code's feedback: RF, the RF CF product chosen, the nominal CF, and the fixed CF less mid-scale CT."""

    code: int
    rf_units: int
    rf: float
    tau: float
    cf: float
    cf_fixed: float


@dataclass(frozen=True)
class Targets:
    """Least -3 dB as simulated with the model's allowance, least with the drift, peaking and the TRA's margin."""

    bw_min: float
    bw_error: float
    bw_drift_min: float
    peaking_max: float
    peaking_error: float
    tra_pm_min: float
    tra_pm_error: float
    taus: tuple[float, ...]

    @property
    def bw_target(self) -> float:
        return self.bw_min * (1 + self.bw_error)

    @property
    def peaking_target(self) -> float:
        return self.peaking_max - self.peaking_error

    @property
    def tra_pm_target(self) -> float:
        return self.tra_pm_min + self.tra_pm_error


@dataclass(frozen=True)
class Entry:
    """The TRA's half circuit at one corner, as simulated or with the resistors' drift, and what it needs there."""

    corner: str
    drift: bool
    circuit: opamp_loop.HalfCircuit
    rf_unit: float
    cap: str
    lota: np.ndarray = field(repr=False)


@dataclass(frozen=True)
class Choice:
    """Each code's feedback and the forward path's figures at every entry."""

    codes: tuple[Code, ...]
    figures: tuple[PathFigures, ...]
    trim: Trim

    def least_bw(self, drift: bool) -> PathFigures:
        return least([f for f in self.figures if f.drift == drift], "bw")

    def most_peaking(self) -> PathFigures:
        return most(list(self.figures), "peaking_db")

    def least_tra_pm(self) -> PathFigures:
        return least(list(self.figures), "tra_pm")

    def misses(self, targets: Targets) -> list[str]:
        """Each target that a figure misses, with the figure and where; empty when all hold."""
        found = self.bandwidth_misses(targets)
        peak = self.most_peaking()
        if peak.peaking_db > targets.peaking_target:
            found.append(f"the forward path peaks by {peak.peaking_db:.2f} dB at G = {peak.code} ({peak.corner}"
                         f"{', with drift' if peak.drift else ''}), above {targets.peaking_target:g} dB")
        margin = self.least_tra_pm()
        if margin.tra_pm < targets.tra_pm_target:
            found.append(f"the TRA's loop holds {margin.tra_pm:.1f} degrees at G = {margin.code} ({margin.corner}"
                         f"{', with drift' if margin.drift else ''}), below {targets.tra_pm_target:g}")
        for code in self.codes:
            if code.cf_fixed < self.trim.step:
                found.append(f"the fixed CF of G = {code.code} is {code.cf_fixed * 1e15:.1f} fF, less than one CT "
                             f"step of {self.trim.step * 1e15:.1f} fF")
        return found

    def bandwidth_misses(self, targets: Targets) -> list[str]:
        """The -3 dB targets that the least figures miss, as simulated and with the drift."""
        found = []
        plain, drifted = self.least_bw(False), self.least_bw(True)
        if plain.bw < targets.bw_target:
            found.append(f"the forward path's -3 dB is predicted at {plain.bw / 1e6:.2f} MHz at G = {plain.code} "
                         f"({plain.corner}), below {targets.bw_target / 1e6:.2f} MHz ({targets.bw_min / 1e6:g} MHz "
                         f"with {targets.bw_error:.0%} for the model)")
        if drifted.bw < targets.bw_drift_min:
            found.append(f"with the resistors' drift and the capacitors' corner the forward path's -3 dB is predicted "
                         f"at {drifted.bw / 1e6:.2f} MHz at G = {drifted.code} ({drifted.corner}), below "
                         f"{targets.bw_drift_min / 1e6:g} MHz")
        return found


def code_figures(entries: list[Entry], code: int, rf_units: int, tau: float, nominal_unit: float, load: float,
                 cx: float, margin: bool = True, drift: bool | None = None) -> list[PathFigures]:
    """Figures of one code at every entry, or only those of one drift setting.

    CF is tau over the nominal RF. As simulated it is ideal; with the drift it is
    a MIM at the corner's capacitor setting, and RF carries the resistors' drift.
    """
    cf = tau / (rf_units * nominal_unit)
    found = []
    for entry in entries:
        if drift is not None and entry.drift != drift:
            continue
        rf = rf_units * entry.rf_unit
        value = cf_as_drawn(cf, entry.cap) if entry.drift else cf
        found.append(figures(entry.circuit, rf, value, load, cx, entry.lota, entry.corner, code, entry.drift, margin))
    return found


def choose(entries: list[Entry], rf_units: dict[int, int], nominal_unit: float, load: float, cx: float,
           targets: Targets, trim: Trim, margin: bool = True) -> Choice:
    """RF CF product of each code.

    The highest code is the slowest, so it takes the least product on the grid
    whose peaking and TRA loop margin hold their targets at every entry.
    margin=False leaves the TRA's margin out of the choice and the figures,
    for a quicker look at the bandwidth. Every other code takes the
    largest product that keeps its least -3 dB over the corners, as simulated,
    at or above the highest code's, so that the codes start calibration close
    together, and a larger one where its peaking needs it.
    """
    taus = targets.taus
    if not taus or list(taus) != sorted(taus):
        raise ForwardError("the grid of RF CF products must be a rising list")
    high = max(rf_units)

    def flat(code: int, index: int) -> bool:
        """Peaking and the TRA's margin hold at every entry."""
        found = code_figures(entries, code, rf_units[code], taus[index], nominal_unit, load, cx, False)
        if most(found, "peaking_db").peaking_db > targets.peaking_target:
            return False
        if not margin:
            return True
        found = code_figures(entries, code, rf_units[code], taus[index], nominal_unit, load, cx, True)
        return least(found, "tra_pm").tra_pm >= targets.tra_pm_target

    def least_bw(code: int, index: int) -> float:
        return least(code_figures(entries, code, rf_units[code], taus[index], nominal_unit, load, cx, False, False),
                     "bw").bw

    def first_flat(code: int, start: int) -> int:
        """Least index from start that is flat, by bisection, as peaking falls with the product.

        At a high code the TRA's margin grows with the product too; at a low
        one it falls a little, so a low code that is not flat at start fails.
        """
        low, top = start, len(taus) - 1
        if flat(code, low):
            return low
        if not flat(code, top):
            raise ForwardError(f"G = {code} peaks by more than {targets.peaking_target:g} dB or its TRA loop holds "
                               f"less than {targets.tra_pm_target:g} degrees with RF CF from "
                               f"{taus[start] * 1e9:.0f} to {taus[-1] * 1e9:.0f} ns")
        while top - low > 1:
            middle = (low + top) // 2
            if flat(code, middle):
                top = middle
            else:
                low = middle
        return top

    chosen = {high: first_flat(high, 0)}
    floor = least_bw(high, chosen[high])
    for code in sorted(rf_units):
        if code == high:
            continue
        # -3 dB falls as the product grows: the largest index still at or above the floor
        low, top = 0, len(taus) - 1
        if least_bw(code, low) < floor:
            index = low
        elif least_bw(code, top) >= floor:
            index = top
        else:
            while top - low > 1:
                middle = (low + top) // 2
                if least_bw(code, middle) >= floor:
                    low = middle
                else:
                    top = middle
            index = low
        chosen[code] = first_flat(code, index)

    codes, found = [], []
    for code in sorted(rf_units):
        tau = taus[chosen[code]]
        cf = tau / (rf_units[code] * nominal_unit)
        codes.append(Code(code, rf_units[code], rf_units[code] * nominal_unit, tau, cf, cf - trim.mid))
        found += code_figures(entries, code, rf_units[code], tau, nominal_unit, load, cx, margin)
    return Choice(tuple(codes), tuple(found), trim)
