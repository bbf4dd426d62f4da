# Sweep record of the training plot

import pytest

from tb.plot_training import read_sweep

TRAINED = "".join(f"trained {lane} {20 + lane} {int(lane == 5)}\n" for lane in range(17))


def test_sweep_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# die 1 sweep\nstep 0 0 1\nstep 1 4 0\n" + TRAINED)
    steps, trained = read_sweep(path)
    assert steps == [(0, 0, 1), (1, 4, 0)]
    assert trained[5] == (25, 1)
    assert trained[16] == (36, 0)


@pytest.mark.parametrize("text", [
    TRAINED,
    "step 0 0 1\n" + TRAINED.replace("trained 9 29 0\n", ""),
    "step 0 0\n" + TRAINED,
    "step 0 zero 1\n" + TRAINED,
    "steps 0 0 1\n" + TRAINED,
])
def test_missing_or_garbled_sweep_raises(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_sweep(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_sweep(tmp_path / "absent.txt")
