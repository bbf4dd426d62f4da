"""Run times of a signoff run"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import run_times  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_bench_line_known_answer():
    text = "run time of the model part: wall 20.68 min, cpu 18.16 min\nrun time of lane: wall 47.76 min, cpu 42.88 min\n"
    assert run_times.bench_minutes(text, "lane") == (47.76, 42.88)


def test_bench_line_missing_or_twice_fails():
    with pytest.raises(ValueError):
        run_times.bench_minutes("run time of the model part: wall 1 min, cpu 1 min\n", "lane")
    with pytest.raises(ValueError):
        run_times.bench_minutes("run time of lane: wall 1 min, cpu 1 min\n" * 2, "lane")


def test_deck_times_in_minutes():
    text = "Total analysis time (seconds) = 0\nTotal analysis time (seconds) = 120\nTotal elapsed time (seconds) = 180\n"
    assert run_times.deck_minutes(text) == pytest.approx((3.0, 2.0))
    assert run_times.deck_minutes("Total analysis time (seconds) = 60\n") == pytest.approx((1.0, 1.0))
    with pytest.raises(ValueError):
        run_times.deck_minutes("r_pullup_ohm = 49.6\n")


def test_runs_of_a_build_folder(tmp_path):
    write(tmp_path / "spec/lane/ss/command.log", "run time of lane: wall 50.0 min, cpu 45.0 min\n")
    write(tmp_path / "spec/driver_impedance/tt/run.log", "Total analysis time (seconds) = 30\n")
    write(tmp_path / "faults/deskew_fault/spec/deskew/ff/command.log", "run time of deskew: wall 7.0 min, cpu 13.0 min\n")
    rows = run_times.runs(tmp_path)
    assert ("faults/deskew_fault", "deskew", "ff", 7.0, 13.0) in rows
    assert (".", "lane", "ss", 50.0, 45.0) in rows
    assert (".", "driver_impedance", "tt", 0.5, 0.5) in rows
    assert run_times.table(rows).splitlines()[-1] == "| all finished runs |  |  |  | 58.5 |"


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        run_times.runs(tmp_path)


def test_unfinished_run_listed_and_fails_the_command(tmp_path, capsys):
    write(tmp_path / "spec/slicer/tt/command.log", "slicer crashed\n")
    write(tmp_path / "spec/slicer/ss/command.log", "run time of slicer: wall 6.0 min, cpu 7.5 min\n")
    rows = run_times.runs(tmp_path)
    assert (".", "slicer", "tt", None, None) in rows
    assert "| . | slicer | tt | not finished | not finished |" in run_times.table(rows)
    assert run_times.table(rows).splitlines()[-1] == "| all finished runs |  |  |  | 7.5 |"
    assert run_times.main(["run_times.py", str(tmp_path)]) == 1
    assert "slicer at tt" in capsys.readouterr().err
