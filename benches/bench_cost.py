"""Start-up and slew bench cost"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/bench_cost.toml"
RECORD = ROOT / "tests" / "cases" / "bench_cost.txt"

# figures kept from each bench, the specification's figure first
FIGURES = {"startup": ("bias_settle_us",), "slew": ("sr_v_per_us", "swing")}
CORNERS = ("tt", "ss_cold_low")
DECKS = ("before", "after")

MAX_DEVIATION = 0.02
MAX_WALL_S = 25.0

HEADER = ("bench", "corner", "deck", "figure", "value", "wall_s")
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class CostError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    bench: str
    corner: str
    deck: str
    figure: str
    value: float
    wall_s: float


def bench_name(bench: str, deck: str) -> str:
    return f"{bench}_before" if deck == "before" else bench


def number(word: str, where: str) -> float:
    try:
        value = float(word)
    except ValueError:
        raise CostError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise CostError(f"{where}: {word!r} is not finite")
    return value


def printed_figures(output: str, name: str, corner: str) -> dict[str, float]:
    """Figures of the line 'NAME CORNER: a=1, b=2' that signoff sim prints."""
    prefix = f"{name} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CostError(f"{name} at {corner}: {len(lines)} result lines in the output of signoff sim")
    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        match = PAIR.match(item.strip())
        if match is None:
            raise CostError(f"{name} at {corner}: can't read {lines[0]!r}")
        figures[match.group(1)] = number(match.group(2), f"{name} at {corner}")
    return figures


def timed(command: list[str]) -> tuple[subprocess.CompletedProcess, float]:
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, time.monotonic() - start


def run_bench(bench: str, deck: str, corner: str) -> list[Row]:
    name = bench_name(bench, deck)
    result, wall = timed(["signoff", "sim", CONFIG, name, "--corner", corner])
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-4:])
        raise CostError(f"signoff sim {name} at {corner} exited with {result.returncode}:\n{tail}")
    figures = printed_figures(result.stdout, name, corner)
    missing = [figure for figure in FIGURES[bench] if figure not in figures]
    if missing:
        raise CostError(f"{name} at {corner} printed no {', '.join(missing)}")
    return [Row(bench, corner, deck, figure, figures[figure], wall) for figure in FIGURES[bench]]


def read_record(path: Path) -> dict[tuple[str, str, str, str], Row]:
    """Rows of a record file, keyed by bench, corner, deck and figure."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0]) != HEADER:
        raise CostError(f"{path} does not start with the column names {' '.join(HEADER)}")

    rows = {}
    for index, words in enumerate(lines[1:], start=1):
        where = f"{path.name} row {index}"
        if len(words) != len(HEADER):
            raise CostError(f"{where}: {len(words)} fields, {len(HEADER)} are needed")
        bench, corner, deck, figure = words[:4]
        if bench not in FIGURES or deck not in DECKS or figure not in FIGURES[bench]:
            raise CostError(f"{where}: unknown bench, deck or figure in {' '.join(words)}")
        wall = number(words[5], where)
        if wall <= 0:
            raise CostError(f"{where}: wall time of {wall} s")
        key = (bench, corner, deck, figure)
        if key in rows:
            raise CostError(f"{where}: repeats {' '.join(key)}")
        rows[key] = Row(bench, corner, deck, figure, number(words[4], where), wall)
    return rows


def judge(rows: dict[tuple[str, str, str, str], Row], corners=CORNERS) -> list[str]:
    """Lines comparing each cut deck with the deck before it; CostError lists every miss."""
    lines, misses = [], []
    for corner in corners:
        for bench, figures in FIGURES.items():
            walls = []
            for figure in figures:
                before = rows.get((bench, corner, "before", figure))
                after = rows.get((bench, corner, "after", figure))
                if before is None or after is None:
                    misses.append(f"{bench} {figure} at {corner}: no row for the deck "
                                  f"{'before' if before is None else 'after'} the cut")
                    continue
                if before.value == 0:
                    misses.append(f"{bench} {figure} at {corner}: the figure before the cut is 0")
                    continue

                # compare the figures
                deviation = (after.value - before.value) / abs(before.value)
                lines.append(f"{bench} {figure} at {corner}: {before.value:.5g} before, {after.value:.5g} after "
                             f"({deviation * 100:+.2f} %), {before.wall_s:.1f} s and {after.wall_s:.1f} s")
                if abs(deviation) > MAX_DEVIATION:
                    misses.append(f"{bench} {figure} at {corner} moved by {deviation * 100:+.2f} %, "
                                  f"more than {MAX_DEVIATION * 100:g} %")
                walls.append(after.wall_s)

            # bound the cut deck's time
            if walls and max(walls) > MAX_WALL_S:
                misses.append(f"{bench} at {corner} took {max(walls):.1f} s after the cut, more than {MAX_WALL_S:g} s")
    if misses:
        raise CostError("\n".join(misses))
    return lines


def source_state() -> str:
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise CostError(f"git can't name the commit: {commit.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True).stdout.splitlines()
    changed = [line for line in changed if not line.endswith(str(RECORD.relative_to(ROOT)))]
    return commit.stdout.strip() + (" with uncommitted changes" if changed else "")


def write_record(path: Path, rows: list[Row], command: str, state: str, loads: tuple[float, float]) -> None:
    text = ["# Start-up and slew benches before and after their cut, on the extracted block",
            f"# made by {command} at commit {state}",
            "# Each wall time is that of one signoff sim call, extraction and post script included.",
            f"# The 1-minute load average was {loads[0]:.1f} at the start and {loads[1]:.1f} at the end.",
            "  ".join(f"{name:<14}" for name in HEADER).rstrip()]
    for row in rows:
        fields = (row.bench, row.corner, row.deck, row.figure, f"{row.value:.6g}", f"{row.wall_s:.1f}")
        text.append("  ".join(f"{field:<14}" for field in fields).rstrip())
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", default=str(RECORD))
    args = parser.parse_args(argv)

    # check the tools and the build
    if shutil.which("signoff") is None:
        print("bench_cost: signoff is not on the PATH", file=sys.stderr)
        return 2
    for view in ("build/netlist/opamp.spice", "build/gds/opamp.gds"):
        if not (ROOT / view).is_file():
            print(f"bench_cost: {view} is missing, run make views first", file=sys.stderr)
            return 2
    try:
        state = source_state()
    except CostError as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 2

    # run the decks one at a time
    start_load = os.getloadavg()[0]
    rows = []
    for corner in args.corners:
        for bench in FIGURES:
            for deck in DECKS:
                print(f"bench_cost: {bench_name(bench, deck)} at {corner}", flush=True)
                try:
                    found = run_bench(bench, deck, corner)
                except CostError as error:
                    print(f"bench_cost: {error}", file=sys.stderr)
                    return 1
                figures = ", ".join(f"{row.figure} = {row.value:.6g}" for row in found)
                print(f"bench_cost: {figures} in {found[0].wall_s:.1f} s", flush=True)
                rows.extend(found)

    # write the record, then judge it as the test does
    command = " ".join(["python3", "benches/bench_cost.py", *(sys.argv[1:] if argv is None else argv)])
    write_record(Path(args.out), rows, command, state, (start_load, os.getloadavg()[0]))
    print(f"bench_cost: wrote {args.out}")
    try:
        lines = judge(read_record(Path(args.out)), args.corners)
    except CostError as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"bench_cost: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
