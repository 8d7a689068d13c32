#!/usr/bin/env python3
"""Cost of each bench a run in a sign-off"""

import argparse
import statistics
import sys
from pathlib import Path


class CostError(Exception):
    pass


def run_seconds(folder: Path) -> float:
    """Wall time of one run: from its first file written to its last.

    signoff writes the deck before ngspice starts and the log when it ends,
    and each ngspice run has one thread, so this is the run's thread-seconds
    when no more runs than cores share the machine.
    """
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise CostError(f"{folder} holds {len(times)} files, a finished run holds its deck and its log")
    return max(times) - min(times)


def bench_costs(spec: Path) -> dict[str, list[float]]:
    """Seconds of every run, by bench, under a sign-off's spec folder."""
    if not spec.is_dir():
        raise CostError(f"{spec} is not a folder of a sign-off run")
    costs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [folder for folder in bench.iterdir() if folder.is_dir()]
        if not runs:
            raise CostError(f"{bench} holds no run")
        costs[bench.name] = [run_seconds(folder) for folder in runs]
    if not costs:
        raise CostError(f"{spec} holds no bench")
    return costs


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/opamp/spec",
                        help="the spec folder of a sign-off run")
    args = parser.parse_args(argv)
    try:
        costs = bench_costs(Path(args.spec))
    except (CostError, OSError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1

    # one line a bench, then the whole
    print(f"{'bench':<18}{'runs':>6}{'mean s':>9}{'most s':>9}{'total s':>10}")
    for bench, seconds in costs.items():
        print(f"{bench:<18}{len(seconds):>6}{statistics.mean(seconds):>9.1f}{max(seconds):>9.1f}"
              f"{sum(seconds):>10.0f}")
    print(f"{'all':<18}{sum(len(s) for s in costs.values()):>6}{'':>18}"
          f"{sum(sum(s) for s in costs.values()):>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
