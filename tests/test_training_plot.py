# Sweep record of the training plot

import pytest

from tb.plot_training import read_sweep

MAPS = "".join(f"map {lane} 0x{0 if lane == 5 else 0x7f0:08x} 1\n" for lane in range(17))
PICKS = "".join(f"pick {lane} {0 if lane == 5 else 4} {0 if lane == 5 else 10} {int(lane == 5)}\n" for lane in range(17))
TRAINED = "".join(f"trained {lane} {20 + lane} {int(lane == 5)}\n" for lane in range(17))
GOOD = "# die 1 cold training\nstep 0 0 1\nstep 1 4 0\n" + MAPS + PICKS + TRAINED


def test_sweep_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(GOOD)
    maps, picks, trained = read_sweep(path)
    assert maps[3] == (0x7F0, 1)
    assert maps[5] == (0, 1)
    assert picks[3] == (4, 10, 0)
    assert picks[5] == (0, 0, 1)
    assert trained[5] == (25, 1)
    assert trained[16] == (36, 0)


@pytest.mark.parametrize("text", [
    MAPS + PICKS,
    GOOD.replace("trained 9 29 0\n", ""),
    GOOD.replace("map 9 0x000007f0 1\n", ""),
    GOOD.replace("pick 9 4 10 0\n", ""),
    GOOD.replace("map 9 0x000007f0 1", "map 9 0x7g0 1"),
    GOOD.replace("pick 9 4 10 0", "pick 9 4 10"),
    GOOD.replace("step 0 0 1", "step 0 0"),
    GOOD.replace("step 0 0 1", "step 0 zero 1"),
    GOOD.replace("step 0 0 1", "steps 0 0 1"),
    GOOD + "trained 17 20 0\n",
])
def test_missing_or_garbled_sweep_raises(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_sweep(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_sweep(tmp_path / "absent.txt")
