"""Mismatch spread of the op-amp's first-stage and output currents"""

import argparse
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from shivga.kit import get_kit, load_corners  # noqa: E402
from shivga.spice import SimulationError, corner_header, run  # noqa: E402

# bounds of the working operating point
MAX_SUPPLY_UA = 1000.0
MAX_CM_ERROR_MV = 100.0

DEVICES = {"pair_a": "m1a", "pair_b": "m1b", "output_a": "mona", "output_b": "monb"}


def deck(netlist: Path, corner, seed: int, steps: int | None = None, mismatch: bool = True, extra: str = "") -> str:
    """The op bench at one corner, printing the drain currents of the pair and output NMOS and then running extra."""
    body = (ROOT / "benches" / "op_dc.sp").read_text().splitlines()[1:]
    body = [line for line in body if not line.startswith(".include")]
    text = "\n".join(body)
    if steps:
        text = re.sub(r"(?m)^\.option noopiter gminsteps=0.*$", f".option noopiter gminsteps=0 srcsteps={steps}", text)
    probes = "".join(f"let {name} = @m.xdut.xota.x{device}.msky130_fd_pr__nfet_01v8_lvt[id]\nprint {name}\n"
                     for name, device in DEVICES.items())
    text = text.replace("\nop\n", "\nop\n" + probes + extra, 1)
    kit = get_kit()
    header = corner_header(kit, corner.process, corner.temp, corner.res, corner.cap, mismatch=mismatch)
    return ("* current spread\n" + header + f".option seed={seed}\n.param vdd={corner.vdd} cl=5e-12\n"
            + netlist.read_text() + "\n" + text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "opamp.spice"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--out", default=str(ROOT / "build" / "current_spread"))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    corner = next((c for c in load_corners(ROOT / "signoff" / "opamp.limits.toml") if c.name == args.corner), None)
    if corner is None:
        print(f"current_spread: no corner {args.corner} in the specification", file=sys.stderr)
        return 2
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"current_spread: netlist {netlist} not found", file=sys.stderr)
        return 2

    # run the fixed seeds, each in its own folder
    def sample(seed: int) -> dict[str, float]:
        # Source stepping in ten steps overflows a resistor body in a few samples, and in
        # thirty steps it lands off the working point in a few others, so a failed
        # sample is run once more with the finer steps.
        folder = Path(args.out) / f"{corner.name}_{seed}"
        try:
            result = run(deck(netlist, corner, seed), folder, "op")
        except SimulationError as error:
            print(f"sample {seed}: {str(error).splitlines()[-1]}; again with 30 source steps", flush=True)
            result = run(deck(netlist, corner, seed, 30), folder, "op_steps")

        # refuse an operating point off the block's working one, which the spread would swallow
        if not 0 < result.values["iq_ua"] < MAX_SUPPLY_UA or not result.values["cm_error_mv"] < MAX_CM_ERROR_MV:
            raise SystemExit(f"current_spread: sample {seed} settled at {result.values['iq_ua']:.4g} uA with the "
                             f"outputs {result.values['cm_error_mv']:.4g} mV from GND, not at the working point")
        return {name: result.values[name] for name in DEVICES}

    seeds = range(1, args.samples + 1)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        found = list(pool.map(sample, seeds))
    for seed, currents in zip(seeds, found):
        print(f"sample {seed}: " + ", ".join(f"{name} {value * 1e6:.3f} uA" for name, value in currents.items()))

    # relative sigma of each current, both sides pooled
    for group in ("pair", "output"):
        values = [currents[f"{group}_{side}"] for currents in found for side in "ab"]
        spread = statistics.stdev(values) / statistics.mean(values)
        print(f"{group}_sigma_pct = {spread * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
