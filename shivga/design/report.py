"""Sizing report"""

from __future__ import annotations

import math
from pathlib import Path

from . import passives
from .opamp import FIXED_CHOICES


def _mv(value: float) -> str:
    return f"{value * 1e3:.0f}" if abs(value) < 10 else "none"


def write_report(design, path: Path, corners: dict | None = None) -> Path:
    lines = ["# Op-amp block sizing", "", "Written by `shivga build` from the gm/ID tables.", ""]

    # headroom
    w = design.window
    lines.append(f"Vx = VDD - VDDP is {design.vx * 1e3:.0f} mV at the lowest supply, a fixed fraction of the supply "
                 f"set by RX against the LCCU resistor. The window that every pair and stack allows there is "
                 f"{w.low * 1e3:.0f} to {w.high * 1e3:.0f} mV, bounded below by the {w.worst_low} and above by the "
                 f"{w.worst_high}.")
    lines.append("")
    lines += ["| Pair or stack | Lowest Vx (mV) | Highest Vx (mV) | Worst corner |", "|---|---|---|---|"]
    for name in dict.fromkeys(bound.name for bound in design.bounds):
        own = [bound for bound in design.bounds if bound.name == name]
        low = max(own, key=lambda bound: bound.low / bound.scale)
        high = min(own, key=lambda bound: bound.high / bound.scale)
        worst = low if design.vx - low.low / low.scale < high.high / high.scale - design.vx else high
        lines.append(f"| {name} | {_mv(low.low / low.scale)} | {_mv(high.high / high.scale)} | {worst.corner} |")
    lines += ["", "| Stack | Least margin beyond saturation (mV) | Corner |", "|---|---|---|"]
    for name in dict.fromkeys(stack.name for stack in design.stacks):
        worst = min((stack for stack in design.stacks if stack.name == name), key=lambda stack: stack.margin)
        lines.append(f"| {name} | {worst.margin * 1e3:.0f} | {worst.corner} |")
    lines.append("")

    # output stage and compensation
    worst = design.worst
    core = design.size.core
    lines += ["## First stage, output stage and compensation", "",
              f"The first-stage tail has {core.tail_units} units of NB, the input pair {core.pair.nf} fingers of "
              f"{core.pair.finger_w:g} um x {core.pair.l:g} um and each load {core.load.nf} fingers of "
              f"{core.load.finger_w:g} um x {core.load.l:g} um. "
              f"The output stage has {core.out_p.nf} units, RZ is {core.r_zero_count} units of "
              f"{core.r_zero.width:g} um x {core.r_zero.length:g} um and the Miller capacitor is "
              f"{core.c_miller:g} um x {core.c_miller:g} um. These hold the following least figures over the corners "
              f"of the specification, with the wiring budget on every signal node of the loop. The held phase "
              f"margin is the nominal one less the spread that mismatch of the pair and output currents predicts.",
              "", "| Figure | Least | Corner |", "|---|---|---|",
              f"| loop crossover at G = 1 (MHz) | {worst.ugf * 1e-6:.2f} | {worst.ugf_corner} |",
              f"| phase margin at G = 1 (deg) | {worst.pm:.1f} | {worst.pm_corner} |",
              f"| phase margin at G = 32 (deg) | {worst.pm32:.1f} | {worst.pm32_corner} |",
              f"| held phase margin at G = 1 (deg) | {worst.pm_held:.1f} | {worst.pm_held_corner} |",
              f"| held phase margin at G = 32 (deg) | {worst.pm32_held:.1f} | {worst.pm32_held_corner} |",
              f"| DC loop gain (dB) | {worst.gain_db:.1f} | {worst.gain_corner} |",
              f"| quiescent current, most (uA) | {worst.current * 1e6:.0f} | {worst.current_corner} |", ""]
    if design.trials:
        lines += ["Tail and output unit counts tried, in the order of the search:", ""]
        lines += [f"- {trial}" for trial in design.trials] + [""]

    # the forward path that the compensation is sized for
    if design.forward:
        choice, budget = design.forward, design.budget
        plain, drifted = choice.least_bw(False), choice.least_bw(True)
        peak, margin = choice.most_peaking(), choice.least_tra_pm()
        lines += ["## Forward path", "",
                  f"The compensation is sized for the forward path of the amplifier: the LOTA into the TRA, closed "
                  f"through each code's RF and CF with C_X = {budget.cx * 1e15:.1f} fF on each summing node and "
                  f"the wiring budget on every node of the loop. The least figures over the corners and codes, "
                  f"as simulated (ideal CF, resistors without drift) and with the resistors' drift and each CF "
                  f"drawn as a MIM at the corner's capacitor setting:", "",
                  "| Figure | Value | Code and corner |", "|---|---|---|",
                  f"| -3 dB as simulated (MHz) | {plain.bw / 1e6:.2f} | G = {plain.code}, {plain.corner} |",
                  f"| -3 dB with drift (MHz) | {drifted.bw / 1e6:.2f} | G = {drifted.code}, {drifted.corner} |",
                  f"| peaking, most (dB) | {peak.peaking_db:.2f} | G = {peak.code}, {peak.corner}"
                  f"{' with drift' if peak.drift else ''} |",
                  f"| TRA loop phase margin (deg) | {margin.tra_pm:.1f} | G = {margin.code}, {margin.corner}"
                  f"{' with drift' if margin.drift else ''} |", "",
                  f"Below the nulling zero, gm1/(2 pi Cc) is {design.tt.gm1 / design.tt.cc / (2 * math.pi) / 1e6:.2f} MHz "
                  f"at tt and {design.ss_cold_low.gm1 / design.ss_cold_low.cc / (2 * math.pi) / 1e6:.2f} MHz at "
                  f"ss_cold_low. The battery's bypass capacitor and the pair's gate divide the signal on its way "
                  f"to the pair, so the open-loop gain-bandwidth from the summing nodes, |A| f at 500 kHz of the "
                  f"half circuit, is {design.tt.gbw / 1e6:.2f} MHz at tt (schematic) and "
                  f"{design.ss_cold_low.gbw / 1e6:.2f} MHz at ss_cold_low (wired). The LOTA's sizing report gives "
                  f"each code's CF and every corner.", ""]

    # LCCU3's loop
    if design.lccu_loop:
        bias, lccu = design.size.bias, design.size.lccu
        lines += ["## LCCU3 loop", "",
                  f"LCCU3 has {lccu.comp_cap:g} um x {lccu.comp_cap:g} um from CP to VSS and VDDP "
                  f"{bias.vddp_cap:g} um x {bias.vddp_cap:g} um to VDD, the pair of least area that holds "
                  f"{design.lccu_loop.target:.1f} degrees of phase margin at every corner with the wiring budget "
                  f"on every node of both loops.", "",
                  "| Corner | DC loop gain (dB) | Crossover (MHz) | Phase margin (deg) |", "|---|---|---|---|"]
        lines += [f"| {f.corner} | {f.dc_gain_db:.1f} | {f.crossover / 1e6:.2f} | {f.phase_margin:.1f} |"
                  for f in design.lccu_loop.figures]
        lines.append("")

    # predictions
    lines += ["| Figure | tt | ss_cold_low |", "|---|---|---|"]
    rows = [("bias current (uA)", "bias_current", 1e6), ("quiescent current (uA)", "iq", 1e6),
            ("gm1 (uS)", "gm1", 1e6), ("gm2 (uS)", "gm2", 1e6), ("Cc (pF)", "cc", 1e12),
            ("loop crossover at G = 1 (MHz)", "ugf", 1e-6), ("second pole (MHz)", "p2", 1e-6),
            ("phase margin at G = 1 (deg)", "pm", 1), ("loop crossover at G = 32 (MHz)", "ugf32", 1e-6),
            ("phase margin at G = 32 (deg)", "pm32", 1), ("DC loop gain (dB)", "dc_gain_db", 1)]
    for label, key, scale in rows:
        lines.append(f"| {label} | {getattr(design.tt, key) * scale:.3g} | {getattr(design.ss_cold_low, key) * scale:.3g} |")
    lines += ["", "The tt column is the schematic without wiring, the ss_cold_low column carries the wiring budget.", ""]

    # choices that stay fixed
    lines += ["## Fixed choices", "", "| Part | Reason |", "|---|---|"]
    lines += [f"| {part} | {reason} |" for part, reason in FIXED_CHOICES] + [""]

    # current budget with the resistor drift
    lines.append(f"At ff_hot_high the tables give {design.ff_hot_high_iq * 1e6:.0f} uA. ngspice drops the "
                 f"temperature coefficient of res_xhigh_po, so with the model card's drift at 85 C "
                 f"(resistance x{passives.drift_factor(85):.3f}) the current is {design.ff_hot_high_iq_with_drift * 1e6:.0f} uA. "
                 f"At 0 C the resistors are x{passives.drift_factor(0):.3f}, which lowers the crossover at ss_cold_low "
                 f"by the same factor on the bias.")
    lines.append("")
    # battery residual at each corner
    if corners:
        lines += ["Current that each input battery leaves in its summing node at GND, source less sink, which the "
                  "summing-node common-mode loop of the amplifier must absorb:", "",
                  "| Corner | Residual (nA) |", "|---|---|"]
        lines += [f"| {name} | {figures['battery_residual_na']:.1f} |" for name, figures in corners.items()
                  if name != "points"]
        lines.append("")
    if design.notes:
        lines += ["## Open points", ""] + [f"- {note}" for note in design.notes] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
