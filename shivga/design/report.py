"""Sizing report"""

from __future__ import annotations

from pathlib import Path

from . import passives


def write_report(design, path: Path) -> Path:
    lines = ["# Op-amp block sizing", "", "Written by `shivga build` from the gm/ID tables.", ""]

    # headroom
    w = design.window
    if not design.notes or "window" not in " ".join(design.notes):
        lines.append(f"VDDP offset Vx = {design.vx * 1e3:.0f} mV, the middle of the window "
                     f"{w.low * 1e3:.0f} to {w.high * 1e3:.0f} mV (pair limit at {w.worst_low}, tail limit at {w.worst_high}).")
    else:
        lines.append(f"VDDP offset Vx = {design.vx * 1e3:.0f} mV, the middle of a window from "
                     f"{w.low * 1e3:.0f} to {w.high * 1e3:.0f} mV that is too narrow (see Open points).")
    lines.append("")

    # predictions
    lines += ["| Figure | tt | ss_cold_low |", "|---|---|---|"]
    rows = [("bias current (uA)", "bias_current", 1e6), ("quiescent current (uA)", "iq", 1e6),
            ("gm1 (uS)", "gm1", 1e6), ("gm2 (uS)", "gm2", 1e6), ("Cc (pF)", "cc", 1e12),
            ("loop crossover (MHz)", "ugf", 1e-6), ("second pole (MHz)", "p2", 1e-6),
            ("phase margin (deg)", "pm", 1), ("DC loop gain (dB)", "dc_gain_db", 1)]
    for label, key, scale in rows:
        lines.append(f"| {label} | {getattr(design.tt, key) * scale:.3g} | {getattr(design.ss_cold_low, key) * scale:.3g} |")
    lines.append("")

    # current budget with the resistor drift
    lines.append(f"At ff_hot_high the tables give {design.ff_hot_high_iq * 1e6:.0f} uA. ngspice drops the "
                 f"temperature coefficient of res_xhigh_po, so with the model card's drift at 85 C "
                 f"(resistance x{passives.drift_factor(85):.3f}) the current is {design.ff_hot_high_iq_with_drift * 1e6:.0f} uA. "
                 f"At 0 C the resistors are x{passives.drift_factor(0):.3f}, which lowers the crossover at ss_cold_low "
                 f"by the same factor on the bias.")
    lines.append("")
    if design.notes:
        lines += ["## Open points", ""] + [f"- {note}" for note in design.notes] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
