# Training on the logic harness

import pytest

from model import logic

SORT_COUNTS = [0] * 16
SORT_COUNTS[5] = 63
GOOD = ("cold_training_us = 11.2\nwake_us = 0.61\nrecentre_us = 2.7\nsort_us = 7.1\n"
        + "".join(f"trained_code {lane} {40 + lane}\n" for lane in range(17))
        + "".join(f"sort_count {lane} {count}\n" for lane, count in enumerate(SORT_COUNTS))
        + "".join(f"sort_pass {lane} {int(count == 0)}\n" for lane, count in enumerate(SORT_COUNTS)))


def harness(tmp_path, output, status=0):
    program = tmp_path / "harness"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\nexit {status}\n")
    program.chmod(0o755)
    return program


def test_figures_and_codes_are_read(tmp_path):
    found = logic.train_on_logic(tmp_path / "lanes.txt", tmp_path / "run", harness(tmp_path, GOOD))
    assert found.cold_training_us == pytest.approx(11.2)
    assert found.wake_us == pytest.approx(0.61)
    assert found.recentre_us == pytest.approx(2.7)
    assert found.sort_us == pytest.approx(7.1)
    assert found.codes[16] == 56
    assert found.codes[0] == 40


def test_sort_results_are_read_per_lane(tmp_path):
    found = logic.train_on_logic(tmp_path / "lanes.txt", tmp_path / "run", harness(tmp_path, GOOD))
    assert found.sort_counts[5] == 63 and found.sort_counts[4] == 0 and found.sort_counts[6] == 0
    assert found.sort_pass[5] is False
    assert [lane for lane, ok in found.sort_pass.items() if ok] == [lane for lane in range(16) if lane != 5]


def test_a_lane_failed_at_count_zero_stays_failed(tmp_path):
    output = GOOD.replace("sort_pass 3 1", "sort_pass 3 0")
    found = logic.train_on_logic(tmp_path / "lanes.txt", tmp_path / "run", harness(tmp_path, output))
    assert found.sort_pass[3] is False and found.sort_counts[3] == 0


@pytest.mark.parametrize("output", [
    GOOD.replace("wake_us = 0.61\n", ""),
    GOOD.replace("recentre_us = 2.7\n", ""),
    GOOD.replace("sort_us = 7.1\n", ""),
    GOOD.replace("cold_training_us = 11.2", "cold_training_us = soon"),
    GOOD.replace("sort_us = 7.1", "sort_us = nan"),
    GOOD.replace("wake_us = 0.61", "wake_us = 0"),
    GOOD + "wake_us = 0.5\n",
    GOOD.replace("trained_code 9 49\n", ""),
    GOOD.replace("trained_code 9 49", "trained_code 9 140"),
    GOOD.replace("trained_code 9 49", "trained_code 9 4x"),
    GOOD + "trained_code 9 49\n",
    GOOD + "trained_code 17 30\n",
    GOOD.replace("sort_count 7 0\n", ""),
    GOOD.replace("sort_count 7 0", "sort_count 7 64"),
    GOOD.replace("sort_count 7 0", "sort_count 7"),
    GOOD.replace("sort_pass 11 1\n", ""),
    GOOD.replace("sort_pass 11 1", "sort_pass 11 2"),
    GOOD.replace("sort_pass 5 0", "sort_pass 5 1"),
    GOOD + "sort_pass 16 1\n",
    "",
])
def test_missing_or_garbled_output_raises(tmp_path, output):
    with pytest.raises(logic.LogicError):
        logic.train_on_logic(tmp_path / "lanes.txt", tmp_path / "run", harness(tmp_path, output))


def test_missing_program_or_failed_run_raises(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.train_on_logic(tmp_path / "lanes.txt", tmp_path / "run", tmp_path / "absent")
    with pytest.raises(logic.LogicError):
        logic.train_on_logic(tmp_path / "lanes.txt", tmp_path / "run", harness(tmp_path, GOOD, status=3))
