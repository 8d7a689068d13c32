"""Writes the tra and xcmfb benches of G = 1 and G = 32, with each code's CF from the LOTA sizing report"""

import json
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
REPORT = BENCHES.parent / "build" / "reports" / "lota.json"

# testbench RF in LOTA resistor units of 0.69 um x 3.96 um, one per code
CODES = {1: 1, 32: 32}

# The part of C_X that no built block draws yet: Gm2's outputs, the off tap
# switches, the off CF banks' bottom plates and the wiring budget, as the
# sizing report lists them.
CX_EXTRA = "268f"


OPERATING = [
    "* Source stepping can end off the working point, drawing current into VDD",
    "* or with the summing nodes far from GND. Such a point is dropped and",
    "* found again with 60, then 15 steps, then by gmin stepping, whose point",
    "* is judged the same way. A fourth try off the point gives no figure: in",
    "* run X9 the G = 1 forward-path bench kept such a point at ss_hot_low, with",
    "* 2.45 mA flowing into VDD's source, and read a gain error of -14 %. On the",
    "* block of 8 tail units every source-stepping try missed at fs_hot_low at",
    "* G = 32, and gmin stepping found the working point (an exploration run).",
    "let attempt = 0",
    "let settled = 0",
    "let onpoint = 0",
    "while settled = 0",
    "  if attempt = 1",
    "    echo \"Note: operating point off the working point, again with 60 source steps\"",
    "    reset",
    "    option srcsteps=60",
    "  end",
    "  if attempt = 2",
    "    echo \"Note: operating point off the working point, again with 15 source steps\"",
    "    reset",
    "    option srcsteps=15",
    "  end",
    "  if attempt = 3",
    "    echo \"Note: operating point off the working point, again by gmin stepping\"",
    "    reset",
    "    option gminsteps=10 srcsteps=1",
    "  end",
    "  op",
    "  let supply = -i(Vdd)",
    "  let summing = abs(v(XP)+v(XN))/2",
    "  let attempt = attempt + 1",
    "  if supply > 0 & summing < 0.05",
    "    let settled = 1",
    "    let onpoint = 1",
    "  end",
    "  if attempt > 3",
    "    let settled = 1",
    "  end",
    "end",
    "if onpoint = 0",
    "  echo \"Error: operating point off the working point after four tries, so no figure\"",
    "  quit 1",
    "end",
    "let x_cm_mv = (v(XP)+v(XN))/2*1e3",
    "let iq_ua = -i(Vdd)*1e6",
    ]


def tian(probe_p: str, probe_n: str, drive_p: str, drive_n: str, load_p: str, load_n: str,
         sign: int) -> list[str]:
    """Loop gain from the voltage and current injections of two Tian probes.

    sign is -1 for a differential loop and 1 for a common-mode one. The voltage
    sources V<probe> sit between each driving and loading node, and the current
    sources I<probe> feed the loading side.
    """
    op = "-" if sign < 0 else "+"
    return [f"alter @V{probe_p}[acmag]=1", f"alter @V{probe_n}[acmag]={sign}",
            "ac dec 40 10 1e9",
            "set voltage_plot = $curplot",
            f"let vd = (v({drive_p}){op}v({drive_n}))/2", f"let vl = (v({load_p}){op}v({load_n}))/2",
            f"alter @V{probe_p}[acmag]=0", f"alter @V{probe_n}[acmag]=0",
            f"alter @I{probe_p}[acmag]=1", f"alter @I{probe_n}[acmag]={sign}",
            "ac dec 40 10 1e9",
            f"let id = (i(V{probe_p}){op}i(V{probe_n}))/2", "let il = id+1",
            "let tv = -{$voltage_plot}.vd/{$voltage_plot}.vl",
            "let t = (-tv*id-il)/(tv*il-id+2*il)",
            "let tdb = db(t)", "let tph = 180/pi*cph(t)",
            "meas ac loop_db find tdb at=10",
            "meas ac ugf_hz when tdb=0 fall=1",
            "meas ac phase find tph when tdb=0 fall=1",
            "let pm_deg = 180+phase",
            "print pm_deg"]


def read_feedback(path: Path = REPORT) -> dict:
    """Each code's fixed CF and the mid-scale CT from the sizing report; a missing or garbled one fails."""
    try:
        found = json.loads(Path(path).read_text())["feedback"]
        codes = {int(code): float(entry["cf_fixed"]) for code, entry in found["codes"].items()}
        mid = float(found["ct"]["mid"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"tra.py: can't read each code's CF from {path}: {error!r}; run shivga build first")
    missing = [code for code in CODES if code not in codes]
    if missing or not all(value > 0 for value in codes.values()) or not mid > 0:
        raise SystemExit(f"tra.py: {path} lacks a positive CF for G = {missing} or a positive mid-scale CT")
    return {"cf_fixed": codes, "ct_mid": mid}


def feedback(code: int, x_p: str, x_n: str, values: dict) -> list[str]:
    """RF strings of LOTA resistor units, the code's fixed CF and the mid-scale CT, from each output's probe to
    the opposite summing node."""
    units = CODES[code]
    lines = []
    for side, out, x in (("P", "FBN", x_p), ("N", "FBP", x_n)):
        nodes = [out] + [f"r{side.lower()}{i}" for i in range(1, units)] + [x]
        for i in range(units):
            lines.append(f"XRF{side}{i} {nodes[i]} {nodes[i + 1]} VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.96")
        lines.append(f"CF{side} {out} {x} {values['cf_fixed'][code]:.5g}")
        lines.append(f"CT{side} {out} {x} {values['ct_mid']:.5g}")
    return lines


def deck(code: int, values: dict) -> str:
    units = CODES[code]
    lines = [f"* LOTA, XCMFB and op-amp block with the testbench's RF and CF of G = {code}",
             ".include ../build/netlist/tra.spice", "",
             "* generated by benches/gen/tra.py from build/reports/lota.json", "",
             "Vdd VDD 0 {vdd/2}", "Vss VSS 0 {-vdd/2}", "",
             "* inputs driven differentially",
             "VIP INP 0 dc 0 ac 0.5", "VIN INN 0 dc 0 ac -0.5", "",
             f"* RF of {units} LOTA resistor units, the code's fixed CF and the mid-scale CT of the sizing report,",
             "* each output to the opposite summing node",
             "XDUT INP INN OUTP OUTN XP XN XP XN VDD VSS 0 tra",
             "* Tian probes between each output and its feedback",
             "VPP OUTP FBP dc 0 ac 0", "IPP 0 FBP dc 0 ac 0",
             "VPN OUTN FBN dc 0 ac 0", "IPN 0 FBN dc 0 ac 0"]
    lines += feedback(code, "XP", "XN", values)
    lines += [f"CXP XP 0 {CX_EXTRA}", f"CXN XN 0 {CX_EXTRA}"]
    lines += ["CLP OUTP 0 {cl}", "CLN OUTN 0 {cl}", "",
              "* start with the summing nodes at GND and VDDP near its level",
              ".nodeset v(XP)=0 v(XN)=0 v(xdut.vddp)={0.22*vdd}",
              ".option noopiter gminsteps=0 srcsteps=40", "",
              ".control",
              *OPERATING,
              "print x_cm_mv iq_ua", "",
              "* gain at 10 kHz against 2 N RF / R, the -3 dB frequency and the peaking above 10 kHz",
              "ac dec 40 1e3 1e9",
              "let response = mag(v(OUTP)-v(OUTN))",
              "meas ac gain find response at=1e4",
              "let level = gain/sqrt(2)",
              "meas ac bw_hz when response=level fall=1",
              "meas ac peak max response from=1e4 to=1e9",
              "let peaking_db = db(peak/gain)",
              "print peaking_db",
              f"let gain_error_pct = (gain/{code}-1)*100",
              "print gain_error_pct", "",
              "* differential loop gain by the Tian probes, inputs at rest",
              "alter @VIP[acmag]=0", "alter @VIN[acmag]=0",
              *tian("PP", "PN", "OUTP", "OUTN", "FBP", "FBN", -1),
              ".endc", ".end", ""]
    return "\n".join(lines)


def xcmfb_deck(code: int, values: dict) -> str:
    """Common-mode loop of the summing nodes by a Tian probe at the XCMFB's outputs, and a step into X."""
    lines = [f"* XCMFB loop gain and common-mode step, G = {code}",
             ".include ../build/netlist/tra.spice", "",
             "* generated by benches/gen/tra.py from build/reports/lota.json", "",
             "Vdd VDD 0 {vdd/2}", "Vss VSS 0 {-vdd/2}",
             "XDUT 0 0 OUTP OUTN XP XN XCP XCN VDD VSS 0 tra",
             "VPP OUTP FBP 0", "VPN OUTN FBN 0", "",
             "* probes between the XCMFB's sink and source and the summing nodes, driven in common mode",
             "VQP XCP XP dc 0 ac 0", "IQP 0 XP dc 0 ac 0",
             "VQN XCN XN dc 0 ac 0", "IQN 0 XN dc 0 ac 0", "",
             "* a common-mode current step of 1 uA into each summing node",
             "ISP 0 XP dc 0 pulse(0 1u 5u 10n 10n 1 2)",
             "ISN 0 XN dc 0 pulse(0 1u 5u 10n 10n 1 2)"]
    lines += feedback(code, "XP", "XN", values)
    lines += [f"CXP XP 0 {CX_EXTRA}", f"CXN XN 0 {CX_EXTRA}"]
    lines += ["CLP OUTP 0 {cl}", "CLN OUTN 0 {cl}", "",
              ".nodeset v(XP)=0 v(XN)=0 v(xdut.vddp)={0.22*vdd}",
              ".option noopiter gminsteps=0 srcsteps=40", "",
              ".control", *OPERATING,
              *tian("QP", "QN", "XCP", "XCN", "XP", "XN", 1), "",
              "* step response of the summing nodes' common mode",
              "tran 10n 20u 0 20n",
              "let xcm = (v(XP)+v(XN))/2",
              "set wr_vecnames", "set wr_singlescale",
              "wrdata cm_step.txt xcm",
              ".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    values = read_feedback(Path(sys.argv[1]) if len(sys.argv) > 1 else REPORT)
    for code in CODES:
        for name, text in ((f"tra_g{code}", deck(code, values)), (f"xcmfb_g{code}", xcmfb_deck(code, values))):
            path = BENCHES / f"{name}.sp"
            path.write_text(text)
            print(f"wrote {path}")
