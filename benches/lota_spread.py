#!/usr/bin/env python3
"""Mismatch spread of the LOTA's output currents"""

import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shivga.kit import get_kit  # noqa: E402
from shivga.spice import SimulationError, corner_header, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SEEDS = range(1, 41)

# A sample whose summing-node current exceeds this is off the working point and is left out.
OFF_POINT = 5e-6

DECK = """* LOTA output currents with mismatch
.options seed={seed}
{header}
{netlist}
Vdd VDD 0 0.6
Vss VSS 0 -0.6
VIP INP 0 0
VIN INN 0 0
VXP XP 0 0
VXN XN 0 0
X1 INP INN XP XN VDD VSS 0 lota
.nodeset v(x1.vddp)=0.264
.option noopiter gminsteps=0 srcsteps=30
.control
op
let ixp = i(VXP)
let ixn = i(VXN)
print ixp ixn
.endc
.end
"""


def sample(seed: int, netlist: str, header: str, folder: Path) -> tuple[float, float]:
    values = run(DECK.format(seed=seed, header=header, netlist=netlist), folder / f"seed{seed}").values
    return values["ixp"], values["ixn"]


def main() -> int:
    netlist = (ROOT / "build" / "netlist" / "lota.spice").read_text()
    header = corner_header(get_kit(), "tt", 27, mismatch=True)
    folder = ROOT / "build" / "lota_spread"
    print(f"lota_spread: {len(SEEDS)} samples at tt into {folder}", flush=True)
    try:
        with ThreadPoolExecutor(max_workers=4) as pool:
            found = list(pool.map(lambda seed: sample(seed, netlist, header, folder), SEEDS))
    except SimulationError as error:
        print(f"lota_spread: {error}", file=sys.stderr)
        return 1
    kept = [(seed, p, n) for seed, (p, n) in zip(SEEDS, found) if max(abs(p), abs(n)) < OFF_POINT]
    for seed, (p, n) in zip(SEEDS, found):
        if max(abs(p), abs(n)) >= OFF_POINT:
            print(f"lota_spread: seed {seed} is off the working point ({p * 1e6:.1f} and {n * 1e6:.1f} uA), left out")
    common = [(p + n) / 2 for _, p, n in kept]
    each = [p for _, p, _ in kept] + [n for _, _, n in kept]
    print(f"lota_spread: {len(kept)} samples kept")
    print(f"common_sigma_ua = {statistics.stdev(common) * 1e6:.4f}")
    print(f"common_worst_ua = {max(map(abs, common)) * 1e6:.4f}")
    print(f"node_sigma_ua = {statistics.stdev(each) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
