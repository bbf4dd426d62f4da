# Training on the logic harness

import pytest

from model import logic

GOOD = "cold_training_us = 11.2\nwake_us = 0.61\n" + "".join(f"trained_code {lane} {40 + lane}\n" for lane in range(17))


def harness(tmp_path, output, status=0):
    program = tmp_path / "harness"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{output}END\nexit {status}\n")
    program.chmod(0o755)
    return program


def test_figures_and_codes_are_read(tmp_path):
    found = logic.train_on_logic(tmp_path / "lanes.txt", tmp_path / "run", harness(tmp_path, GOOD))
    assert found.cold_training_us == pytest.approx(11.2)
    assert found.wake_us == pytest.approx(0.61)
    assert found.codes[16] == 56


@pytest.mark.parametrize("output", [
    GOOD.replace("wake_us = 0.61\n", ""),
    GOOD.replace("cold_training_us = 11.2", "cold_training_us = soon"),
    GOOD.replace("trained_code 9 49\n", ""),
    GOOD.replace("trained_code 9 49", "trained_code 9 140"),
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
