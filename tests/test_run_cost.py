"""Bench cost of a sign-off run"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import run_cost  # noqa: E402


def make_run(folder: Path, start: float, seconds: float):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("cells.spice", start + 0.1), ("run.log", start + seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_seconds_by_hand(tmp_path, capsys):
    print("two benches, runs of 12, 8 and 3 s")
    make_run(tmp_path / "loop" / "tt", 1000.0, 12.0)
    make_run(tmp_path / "loop" / "ss_cold_low", 2000.0, 8.0)
    make_run(tmp_path / "op" / "tt", 3000.0, 3.0)
    costs = run_cost.bench_costs(tmp_path)
    assert costs["loop"] == pytest.approx([8.0, 12.0]) or costs["loop"] == pytest.approx([12.0, 8.0])
    assert costs["op"] == pytest.approx([3.0])
    assert run_cost.main([str(tmp_path)]) == 0
    rows = {line.split()[0]: line.split() for line in capsys.readouterr().out.splitlines()}
    assert rows["loop"] == ["loop", "2", "10.0", "12.0", "20"]
    assert rows["all"] == ["all", "3", "23"]


@pytest.mark.parametrize("case", ["no folder", "no bench", "empty bench", "unfinished run"])
def test_refuses(tmp_path, case):
    print(f"refusing: {case}")
    spec = tmp_path / "spec"
    if case != "no folder":
        spec.mkdir()
    if case == "empty bench":
        (spec / "loop").mkdir()
    elif case == "unfinished run":
        (spec / "loop" / "tt").mkdir(parents=True)
        (spec / "loop" / "tt" / "run.sp").write_text("x\n")
    assert run_cost.main([str(spec)]) == 1
