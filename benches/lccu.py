#!/usr/bin/env python3
"""Loop gain of the LCCU by a probe at CP"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shivga.loopbreak import LoopBreakError, split_gates  # noqa: E402
from shivga.spice import SimulationError, run  # noqa: E402

# Surroundings of each cell that the bench can place, with the start of its
# operating point search. The op-amp sits in the op bench's arrangement of G = 1,
# and the LOTA has its inputs and summing nodes held at GND as in the lota bench.
SURROUNDINGS = {
    "opamp": """Vdd VDD 0 {vdd/2}
Vss VSS 0 {-vdd/2}
Rfp OUTP INN 12.5k
Rfn OUTN INP 12.5k
Cfp OUTP INN 3.2p
Cfn OUTN INP 3.2p
Clp OUTP 0 {cl}
Cln OUTN 0 {cl}
.nodeset v(INP)=0 v(INN)=0 v(xdut.vddp)={0.22*vdd}
""",
    "lota": """Vdd VDD 0 {vdd/2}
Vss VSS 0 {-vdd/2}
Vip INP 0 0
Vin INN 0 0
Vxp XP 0 0
Vxn XN 0 0
.nodeset v(xdut.vddp)={0.22*vdd}
""",
}

DECK = """* LCCU loop gain by a Tian probe at the output of its differential amplifier
.include {header}
.include {netlist}
.param vdd={vdd} cl={cl}

{placement}
{surroundings}
{probes}

* operating point by source stepping alone, as in the op bench
.option noopiter gminsteps=0

.control
set wr_singlescale
set wr_vecnames
op
{starts}
{sweeps}
.endc
.end
"""

SWEEP = """
* loop {index}: voltage injection, then current injection
alter @VP{index}[acmag]=1
ac dec 40 1 1e9
set voltage_plot = $curplot
let vd = v({net})
let vl = v({gates})
alter @VP{index}[acmag]=0
alter @IP{index}[acmag]=1
ac dec 40 1 1e9
alter @IP{index}[acmag]=0
let id = i(VP{index})
let il = id+1
let tv = -{{$voltage_plot}}.vd/{{$voltage_plot}}.vl
let t = (-tv*id-il)/(tv*il-id+2*il)
let t_real = real(t)
let t_imag = imag(t)
wrdata loop_{index}.txt t_real t_imag
"""

LOW_HZ = 10.0


def ports_of(text: str, cell: str) -> list[str]:
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise LoopBreakError(f"subcircuit {cell} not found")


def add_port(text: str, cell: str, port: str) -> str:
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            lines[index] = f"{line} {port}"
            return "\n".join(lines) + "\n"
    raise LoopBreakError(f"subcircuit {cell} not found")


def read_loop(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and complex return ratio from a wrdata file of t_real and t_imag."""
    rows = path.read_text().splitlines()
    header = rows[0].split()
    if header[1:] != ["t_real", "t_imag"]:
        raise SimulationError(f"{path} has the columns {header}, not frequency, t_real and t_imag")
    data = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} does not hold a finite sweep of three columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def margins(frequency: np.ndarray, loop: np.ndarray) -> dict:
    """DC gain, crossover and least phase margin of a return ratio over a sweep."""
    low = int(np.argmin(abs(np.log(frequency / LOW_HZ))))
    if loop[low].real <= 0:
        raise SimulationError(f"the return ratio at {frequency[low]:.3g} Hz is {loop[low]:.4g}, "
                              "so the loop feeds back positively there")
    gain_db = 20 * np.log10(abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[low] / 360)

    # every crossing of 0 dB, interpolated in log frequency
    crossings = []
    for index in np.flatnonzero((gain_db[:-1] >= 0) != (gain_db[1:] >= 0)):
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        hz = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        crossings.append((hz, float(180 + phase[index] + share * (phase[index + 1] - phase[index]))))
    if not crossings:
        raise SimulationError(f"the loop gain does not cross 0 dB between {frequency[0]:.3g} and "
                              f"{frequency[-1]:.3g} Hz (at {LOW_HZ:g} Hz: {gain_db[low]:.1f} dB)")
    if gain_db[-1] >= 0:
        raise SimulationError(f"the loop gain is still {gain_db[-1]:.1f} dB at {frequency[-1]:.3g} Hz")
    return {"dc_gain_db": float(gain_db[low]), "ugf_hz": crossings[-1][0],
            "pm_deg": min(margin for _, margin in crossings), "crossings": crossings}


def main() -> int:
    parser = argparse.ArgumentParser(description="LCCU loop gain by a probe at each CP net")
    parser.add_argument("cell", help="subcircuit to place, as in the netlist")
    parser.add_argument("nets", nargs="+", help="CP nets of the cell, one loop each")
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist or "SIGNOFF_VDD" not in os.environ:
        print("lccu: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    if args.cell.lower() not in SURROUNDINGS:
        print(f"lccu: no surroundings for cell {args.cell}, only for {sorted(SURROUNDINGS)}", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print(f"lccu: SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return 2
    if len({net.lower() for net in args.nets}) != len(args.nets):
        print(f"lccu: a net is named twice in {args.nets}", file=sys.stderr)
        return 2

    # move the gates on each CP net to a net of their own, and bring both sides out
    print(f"lccu: corner {os.environ.get('SIGNOFF_CORNER', '?')}, cell {args.cell}, nets {' '.join(args.nets)}, "
          f"netlist {netlist}")
    gates = {net: f"{net}_gates" for net in args.nets}
    try:
        text = Path(netlist).read_text()
        outer = {port.lower() for port in ports_of(text, args.cell)}
        for net in args.nets:
            if net.lower() in outer:
                raise LoopBreakError(f"{net} is a port of {args.cell}; the probe needs one of its inner nets")
            text = split_gates(text, args.cell, net, gates[net])
            text = add_port(text, args.cell, net)
            print(f"lccu: loop broken at {net}, its gates moved to {gates[net]}")
        ports = ports_of(text, args.cell)
    except (OSError, LoopBreakError) as error:
        print(f"lccu: {error}", file=sys.stderr)
        return 2
    broken = folder / f"{args.cell}_broken.spice"
    folder.mkdir(parents=True, exist_ok=True)
    broken.write_text(text)

    # place the cell with each port on the bench net of its name
    nodes = ["0" if port.lower() == "gnd" else port for port in ports]
    placement = f"XDUT {' '.join(nodes)} {args.cell}"
    probes = "\n".join(f"VP{index} {net} {gates[net]} dc 0 ac 0\nIP{index} 0 {gates[net]} dc 0 ac 0"
                       for index, net in enumerate(args.nets, 1))
    starts = "\n".join(f"let start_{net} = v({net})\nprint start_{net}" for net in args.nets)
    sweeps = "".join(SWEEP.format(index=index, net=net, gates=gates[net]) for index, net in enumerate(args.nets, 1))

    # a net brought out is a bench node now, also in the start of the search
    surroundings = SURROUNDINGS[args.cell.lower()]
    for net in args.nets:
        surroundings = re.sub(rf"v\(xdut\.{re.escape(net)}\)", f"v({net})", surroundings, flags=re.IGNORECASE)
    deck = DECK.format(header=Path(header).resolve(), netlist=broken.resolve(), vdd=os.environ["SIGNOFF_VDD"],
                       cl=os.environ.get("SIGNOFF_CL", "5e-12"), placement=placement, surroundings=surroundings,
                       probes=probes, starts=starts, sweeps=sweeps)

    # run both injections for every loop, the other probes left closed
    try:
        result = run(deck, folder / "probe", "lccu")
        for net in args.nets:
            start = result.values[f"start_{net.lower()}"]
            print(f"lccu: {net} at {start:.4g} V in the operating point")
            if abs(start) > vdd / 2:
                raise SimulationError(f"{net} lies beyond the rails at {start:.4g} V")
        figures = {net: margins(*read_loop(folder / "probe" / f"loop_{index}.txt"))
                   for index, net in enumerate(args.nets, 1)}
    except (OSError, KeyError, SimulationError) as error:
        print(f"lccu: {error}", file=sys.stderr)
        return 1

    # report each loop, and the least margin alone when there are several
    for net, found in figures.items():
        listed = ", ".join(f"{hz:.4g} Hz at {margin:.1f} deg" for hz, margin in found["crossings"])
        print(f"lccu: {net} crosses 0 dB at {listed}")
        suffix = "" if len(figures) == 1 else f"_{net}"
        for name in ("dc_gain_db", "ugf_hz", "pm_deg"):
            print(f"{name}{suffix} = {found[name]:.6g}")
    if len(figures) > 1:
        print(f"pm_deg = {min(found['pm_deg'] for found in figures.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
