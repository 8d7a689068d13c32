#!/usr/bin/env python3
"""Common-mode loop gain of the op-amp block"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shivga.loopbreak import LoopBreakError, split_net  # noqa: E402
from shivga.spice import SimulationError, run  # noqa: E402

DECK = """* Op-amp CMFB loop gain by a common-mode Tian probe
.include {header}
.include {netlist}
.param vdd={vdd} cl={cl}

Vdd VDD 0 {{vdd/2}}
Vss VSS 0 {{-vdd/2}}
XDUT INP INN OUTP OUTN VDD VSS 0 OUTP_SENSE OUTN_SENSE opamp

* probes between each output stage and everything that it feeds back through,
* driven in common mode
VPP OUTP OUTP_SENSE dc 0 ac 0
IPP 0 OUTP_SENSE dc 0 ac 0
VPN OUTN OUTN_SENSE dc 0 ac 0
IPN 0 OUTN_SENSE dc 0 ac 0

* transresistance arrangement of G = 1, fed from the far side of the probes
* The summing nodes have no common-mode control of their own here, so they
* follow the output common mode through RF and move the pair's tail. That
* second common-mode loop must pass through the probes as well, or the probe
* reads the CMFB path around a closed positive loop.
RFP OUTP_SENSE INN 12.5k
CFP OUTP_SENSE INN 3.2p
RFN OUTN_SENSE INP 12.5k
CFN OUTN_SENSE INP 3.2p
CXP INP 0 150f
CXN INN 0 150f
CLP OUTP 0 {{cl}}
CLN OUTN 0 {{cl}}
{start}

* operating point by source stepping alone, as in the op bench
.option noopiter gminsteps=0

.control
* the operating point that both sweeps start from
op
let start_outp = v(OUTP)
let start_outn = v(OUTN)
let start_inp = v(INP)
let start_inn = v(INN)
print start_outp start_outn start_inp start_inn

alter @VPP[acmag]=1
alter @VPN[acmag]=1
ac dec 40 1 1e9
let vd = (v(OUTP)+v(OUTN))/2
let vl = (v(OUTP_SENSE)+v(OUTN_SENSE))/2

alter @VPP[acmag]=0
alter @VPN[acmag]=0
alter @IPP[acmag]=1
alter @IPN[acmag]=1
ac dec 40 1 1e9
let id = (i(VPP)+i(VPN))/2
let il = id+1

let tv = -ac1.vd/ac1.vl
let t = (-tv*id-il)/(tv*il-id+2*il)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tre = real(t)
meas ac dc_gain_db find tdb at=10
meas ac dc_real find tre at=10
meas ac ugf_cm when tdb=0 fall=1
meas ac ph find tph when tdb=0 fall=1
let pm_deg = 180+ph
print pm_deg
.endc
.end
"""


# Starts of the operating point search, tried in turn. Source stepping can end
# on one of the block's far solutions, with the summing nodes tens of volts
# past the rails, and the outputs held at GND as well lead it back.
STARTS = (".nodeset v(INP)=0 v(INN)=0 v(xdut.vddp)={0.22*vdd}",
          ".nodeset v(INP)=0 v(INN)=0 v(xdut.vddp)={0.22*vdd} v(OUTP)=0 v(OUTN)=0")
MARGIN_V = 0.1


def plausible(values: dict, vdd: float) -> bool:
    """True when the outputs and summing nodes of the operating point lie within the rails."""
    names = ("start_outp", "start_outn", "start_inp", "start_inn")
    if any(name not in values for name in names):
        return False
    return all(abs(values[name]) <= vdd / 2 + MARGIN_V for name in names)


def main() -> int:
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist or "SIGNOFF_VDD" not in os.environ:
        print("cmfb: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2

    # split the sense path from each output
    try:
        text = Path(netlist).read_text()
        text = split_net(text, "opamp", "OUTP", "sense", "OUTP_SENSE")
        text = split_net(text, "opamp", "OUTN", "sense", "OUTN_SENSE")

        # move the feed-forward capacitors too, so the probe sees the whole sense path
        text = split_net(text, "opamp", "OUTP", "sense", "OUTP_SENSE", kind="cap")
        text = split_net(text, "opamp", "OUTN", "sense", "OUTN_SENSE", kind="cap")
    except (OSError, LoopBreakError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 2
    broken = folder / "opamp_broken.spice"
    broken.write_text(text)

    # run the probe from each start until the operating point lies within the rails
    print(f"cmfb: corner {os.environ.get('SIGNOFF_CORNER', '?')}, netlist {netlist}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print(f"cmfb: SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return 2
    result = None
    for attempt, start in enumerate(STARTS, 1):
        try:
            deck = DECK.format(header=Path(header).resolve(), netlist=broken.resolve(), start=start,
                               vdd=os.environ["SIGNOFF_VDD"], cl=os.environ.get("SIGNOFF_CL", "5e-12"))
            result = run(deck, folder / f"start_{attempt}", "cmfb")
        except SimulationError as error:
            print(f"cmfb: {error}", file=sys.stderr)
            return 1
        if plausible(result.values, vdd):
            break
        where = ", ".join(f"{name} {result.values.get(name, math.nan):.3g} V" for name in ("start_outp", "start_inp"))
        print(f"cmfb: start {attempt} ended beyond the rails ({where})")
    else:
        print("cmfb: every start of the operating point ended beyond the rails", file=sys.stderr)
        return 1
    for name in ("dc_gain_db", "dc_real", "pm_deg"):
        count = len(result.printed.get(name, []))
        if count != 1:
            print(f"cmfb: the ngspice output holds {count} values of {name}, one is expected", file=sys.stderr)
            return 1
    values = result.values

    # refuse a return ratio of the wrong sign, whose magnitude would still read as gain
    if values["dc_real"] <= 0:
        print(f"cmfb: the return ratio at 10 Hz is {values['dc_real']:.4g}, so the loop feeds back "
              f"positively there", file=sys.stderr)
        return 1
    print(f"dc_gain_db = {values['dc_gain_db']:.6g}")
    print(f"pm_deg = {values['pm_deg']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
