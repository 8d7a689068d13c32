"""Start-up and slew bench cost"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from bench_cost import (CORNERS, HEADER, MAX_WALL_S, RECORD, CostError, judge,  # noqa: E402
                        printed_figures, read_record, timed)

FIGURES = {("startup", "bias_settle_us"): 3.257, ("slew", "sr_v_per_us"): 2.328, ("slew", "swing"): 0.7896}
PRINTED = ("slew_before tt: vd_low=-0.39451, vd_high=0.39511, rise20=1.0943e-06, rise80=1.2965e-06, "
           "fall80=4.077e-06, fall20=4.2806e-06, swing=0.78961, rise_v_per_us=2.3431, "
           "fall_v_per_us=2.3279, sr_v_per_us=2.3279")


def rows(before=None, after=None, wall=15.0):
    """Rows of a record with every figure equal, or with one figure's pair set to before and after."""
    found = []
    for corner in CORNERS:
        for (bench, figure), value in FIGURES.items():
            pair = (before, after) if (bench, figure, corner) == ("slew", "sr_v_per_us", "ss_cold_low") else (value, value)
            found.append([bench, corner, "before", figure, str(pair[0] or value), "92.0"])
            found.append([bench, corner, "after", figure, str(pair[1] or value), str(wall)])
    return found


def write(path, found):
    text = "# written by the test\n" + " ".join(HEADER) + "\n" + "\n".join(" ".join(row) for row in found) + "\n"
    path.write_text(text)
    return path


def test_committed_record():
    print(f"cut decks against the decks before the cut, from {RECORD.relative_to(ROOT)}")
    for line in judge(read_record(RECORD)):
        print(line)


def test_equal_record_passes(tmp_path):
    print("a record with equal figures and 15 s runs")
    assert len(judge(read_record(write(tmp_path / "record.txt", rows())))) == len(CORNERS) * len(FIGURES)


@pytest.mark.parametrize("before, after", [(1.0, 1.019), (1.019, 1.0)])
def test_pair_within_two_percent_passes(tmp_path, before, after):
    print(f"figures {before} before and {after} after the cut")
    judge(read_record(write(tmp_path / "record.txt", rows(before, after))))


@pytest.mark.parametrize("before, after", [(1.0, 1.021), (1.021, 1.0)])
def test_pair_past_two_percent_fails(tmp_path, before, after):
    print(f"figures {before} before and {after} after the cut")
    with pytest.raises(CostError, match="sr_v_per_us at ss_cold_low moved"):
        judge(read_record(write(tmp_path / "record.txt", rows(before, after))))


def test_wall_time_limit(tmp_path):
    print(f"cut runs of {MAX_WALL_S:g} s and of 0.1 s more")
    judge(read_record(write(tmp_path / "record.txt", rows(wall=MAX_WALL_S))))
    with pytest.raises(CostError, match="took 25.1 s"):
        judge(read_record(write(tmp_path / "record.txt", rows(wall=MAX_WALL_S + 0.1))))


@pytest.mark.parametrize("index", [0, 1, 5])
def test_missing_row_fails(tmp_path, index):
    found = rows()
    print(f"record without the row {' '.join(found[index][:4])}")
    del found[index]
    with pytest.raises(CostError, match="no row"):
        judge(read_record(write(tmp_path / "record.txt", found)))


@pytest.mark.parametrize("field, word", [(4, "3.2x57"), (5, "fast"), (4, "nan"), (5, "-15.0")])
def test_garbled_record_fails(tmp_path, field, word):
    found = rows()
    found[2][field] = word
    print(f"record with {word!r} in column {HEADER[field]}")
    with pytest.raises(CostError):
        read_record(write(tmp_path / "record.txt", found))


@pytest.mark.parametrize("case", ["missing", "no header", "short row", "repeated row", "unknown figure"])
def test_malformed_record_fails(tmp_path, case):
    print(f"record file, {case}")
    path = tmp_path / "record.txt"
    found = rows()
    if case == "no header":
        path.write_text("\n".join(" ".join(row) for row in found) + "\n")
    elif case == "short row":
        write(path, found[:-1] + [found[-1][:5]])
    elif case == "repeated row":
        write(path, found + [found[0]])
    elif case == "unknown figure":
        write(path, found[:-1] + [found[-1][:3] + ["rise_v_per_us"] + found[-1][4:]])
    with pytest.raises(CostError):
        read_record(path)


def test_printed_figures():
    print("reading the line that signoff sim prints for a bench")
    figures = printed_figures("some note\n" + PRINTED + "\nNot a sign-off.\n", "slew_before", "tt")
    assert figures["sr_v_per_us"] == 2.3279
    assert figures["swing"] == 0.78961
    assert figures["rise20"] == 1.0943e-06


@pytest.mark.parametrize("output", [
    "Not a sign-off.\n",
    PRINTED.replace("swing=0.78961", "swing=0.7.8961"),
    "slew_before tt: the post of bench slew_before exited with 1: settle: spans 30 us\n",
    PRINTED + "\n" + PRINTED + "\n",
])
def test_printed_figures_refused(output):
    print(f"refusing {output[:60]!r}")
    with pytest.raises(CostError):
        printed_figures(output, "slew_before", "tt")


def test_wall_time_against_a_known_sleep():
    print("timing a 0.5 s sleep")
    result, wall = timed([sys.executable, "-c", "import time; time.sleep(0.5)"])
    print(f"{wall:.3f} s")
    assert result.returncode == 0
    assert 0.5 <= wall < 0.9
