"""Harmonic distortion of a tone

The record thd.txt holds time and the signal, as wrdata writes them with
wr_vecnames and wr_singlescale. The tone frequency and the number of whole
periods at the end of the record are given on the command line, as in
`python3 benches/thd.py --frequency 1e3 --periods 4`.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from shivga.benchmath import WaveformError, read_wrdata  # noqa: E402
from shivga.spectrum import GRID_POINTS, thd  # noqa: E402

RECORD = "thd.txt"
MIN_ROWS = 100


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Print thd_pct of the tone in a wrdata record.")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    parser.add_argument("--harmonics", type=int, default=10, help="highest harmonic counted")
    parser.add_argument("--column", help="signal column, needed when the record holds more than one")
    parser.add_argument("--folder", help="run folder, else SIGNOFF_DIR, else the current folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
    path = folder / RECORD

    # read the record
    try:
        columns = read_wrdata(path, MIN_ROWS)
    except WaveformError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    signals = [name for name in columns if name != "time"]
    if "time" not in columns or not signals:
        print(f"thd: {path} needs a time column and a signal column", file=sys.stderr)
        return 1
    if args.column is None and len(signals) > 1:
        print(f"thd: {path} holds {', '.join(signals)}, choose one with --column", file=sys.stderr)
        return 1
    name = args.column or signals[0]
    if name not in signals:
        print(f"thd: {path} lacks {name}", file=sys.stderr)
        return 1
    print(f"thd: {name} over the last {args.periods} periods at {args.frequency:.6g} Hz, "
          f"harmonics 2 to {args.harmonics} on {GRID_POINTS} points")

    # take the spectrum
    try:
        figure = thd(columns["time"], columns[name], args.frequency, args.periods, args.harmonics)
    except WaveformError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
