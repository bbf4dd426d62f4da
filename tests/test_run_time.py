"""Bench run time"""

import pytest

from model.run_time import RunTime, job_count


class Ticks:
    def __init__(self, *values):
        self.values = list(values)

    def __call__(self):
        return self.values.pop(0)


def test_known_minutes():
    timer = RunTime("deskew", clock=Ticks(100.0, 220.0), cpu=Ticks(5.0, 485.0))
    assert timer.minutes() == pytest.approx((2.0, 8.0))


def test_wall_and_cpu_not_swapped():
    timer = RunTime("deskew", clock=Ticks(0.0, 60.0), cpu=Ticks(0.0, 180.0))
    assert timer.line() == "run time of deskew: wall 1.00 min, cpu 3.00 min"


def test_backwards_clock_fails():
    timer = RunTime("deskew", clock=Ticks(50.0, 10.0), cpu=Ticks(0.0, 1.0))
    with pytest.raises(ValueError):
        timer.minutes()


def test_counts_children():
    import subprocess
    import sys

    timer = RunTime("child")
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    wall, used = timer.minutes()
    assert used > 0
    assert wall > 0


def test_timed_returns_and_reports(capsys):
    from model.run_time import timed

    assert timed("slicer", lambda a, b: a - b, 7, 2) == 5
    assert capsys.readouterr().out.startswith("run time of slicer: wall ")


def test_timed_reports_a_failure(capsys):
    from model.run_time import timed

    def broken():
        raise RuntimeError("no deck")

    with pytest.raises(RuntimeError):
        timed("logic", broken)
    assert capsys.readouterr().out.startswith("run time of logic: wall ")


def test_job_count_default_and_given():
    assert job_count("bench", []) == 1
    assert job_count("bench", ["--jobs", "3"]) == 3


def test_job_count_rejects_zero_and_text():
    for argv in (["--jobs", "0"], ["--jobs", "two"], ["--workers", "2"]):
        with pytest.raises(SystemExit):
            job_count("bench", argv)
