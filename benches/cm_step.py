"""Common-mode step response

The record cm_step.txt holds time and one or more node columns, as wrdata
writes them with wr_vecnames and wr_singlescale. Every node must step. The
step time, the smallest step that can be judged and the settle band are given
on the command line, as in
`python3 benches/cm_step.py --step-time 10e-6 --min-step 20e-3 --band 5e-3`.
The figures are printed for the node with the largest overshoot.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from shivga.benchmath import WaveformError, read_wrdata, step_figures  # noqa: E402

RECORD = "cm_step.txt"
MIN_ROWS = 20


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Print the step figures of the worst node in a wrdata record.")
    parser.add_argument("--step-time", type=float, required=True, help="start of the step in s")
    parser.add_argument("--min-step", type=float, required=True, help="smallest step that is judged, in V")
    parser.add_argument("--band", type=float, required=True, help="settle band around the final value, in V")
    parser.add_argument("--hold", type=float, default=0.0, help="time the band must hold before the end, in s")
    parser.add_argument("--folder", help="run folder, else SIGNOFF_DIR, else the current folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
    path = folder / RECORD

    # read the record
    try:
        columns = read_wrdata(path, MIN_ROWS)
    except WaveformError as error:
        print(f"cm_step: {error}", file=sys.stderr)
        return 1
    nodes = sorted(name for name in columns if name != "time")
    if "time" not in columns or not nodes:
        print(f"cm_step: {path} needs a time column and at least one node column", file=sys.stderr)
        return 1

    # measure every node
    measured = {}
    for name in nodes:
        try:
            figures = step_figures(columns["time"], columns[name], args.step_time, args.min_step,
                                   tolerance_abs=args.band, hold=args.hold)
        except WaveformError as error:
            print(f"cm_step: {name}: {error}", file=sys.stderr)
            return 1
        measured[name] = figures
        print(f"cm_step: {name} steps by {figures.step:.4g} V, overshoots {figures.overshoot_pct:.3g} %, "
              f"crosses {figures.crossings} times, settles {figures.settle * 1e6:.4g} us after the step")

    # report the largest overshoot, the first name on a tie
    worst = max(nodes, key=lambda name: (measured[name].overshoot_pct, -nodes.index(name)))
    figures = measured[worst]
    print(f"cm_step: {worst} overshoots most")
    print(f"overshoot_pct = {figures.overshoot_pct:.6g}")
    print(f"crossings = {figures.crossings}")
    print(f"settle_us = {figures.settle * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
