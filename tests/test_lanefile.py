# Lane file between the model and the logic

import numpy as np
import pytest

from model import lanefile


def sample_file():
    lanes = []
    for index in range(lanefile.LANES):
        phase = -40.0 + 1.5 * np.arange(lanefile.CODES) + index
        mission = lanefile.log_rate(np.where(np.abs(np.mod(phase + 31.25, 62.5) - 31.25) < 20, 1e-20, 0.4))
        lanes.append(lanefile.Lane(0.1 * index, -3.0, 0.35, -0.6, phase, mission, mission - 1))
    return lanefile.LaneFile("tt", lanes)


def test_round_trip_keeps_every_value(tmp_path):
    path = lanefile.write(tmp_path / "lanes.txt", sample_file(), "written by a test")
    read = lanefile.read(path)
    assert read.corner == "tt" and read.codes == 128 and len(read.lanes) == 17
    assert read.lanes[16].skew_ps == pytest.approx(1.6)
    assert read.lanes[3].phase[10] == pytest.approx(-40 + 15 + 3)
    assert read.lanes[0].mission.min() == pytest.approx(-20)
    assert path.read_text().splitlines()[0] == "# written by a test"


def test_rates_are_floored():
    assert lanefile.log_rate([0.0, 1e-40, 1e-5]) == pytest.approx([-30, -30, -5])


def test_rate_at_follows_drift_along_the_phase(tmp_path):
    lane = lanefile.read(lanefile.write(tmp_path / "lanes.txt", sample_file(), "test")).lanes[0]
    code = int(np.argmin(np.abs(lane.phase)))
    assert lanefile.rate_at(lane, code) == pytest.approx(1e-20)
    assert lanefile.rate_at(lane, code, drift_ps=31.25) == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("corner tt\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("loopback 5 ")),
    lambda text: text.replace("mission 2 ", "mission 2 1.0 ", 1),
    lambda text: text.replace("phase 4 -36.000", "phase 4 -3x.000", 1),
    lambda text: text.replace("phase 4 -36.000", "phase 4 nan", 1),
    lambda text: text.replace("lanes 17", "lanes 18"),
    lambda text: text.replace("lane 7 skew_ps", "lane 7 skew"),
    lambda text: text.replace("phase 1 -39.000 -37.500", "phase 1 -37.500 -39.000"),
    lambda text: text + "wobble 3 1\n",
])
def test_garbled_file_raises(tmp_path, damage):
    path = lanefile.write(tmp_path / "lanes.txt", sample_file(), "test")
    path.write_text(damage(path.read_text()))
    with pytest.raises(lanefile.LaneFileError):
        lanefile.read(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(lanefile.LaneFileError):
        lanefile.read(tmp_path / "absent.txt")


def test_writer_refuses_short_rows_or_lanes(tmp_path):
    short = sample_file()
    short.lanes[2].mission = short.lanes[2].mission[:100]
    with pytest.raises(lanefile.LaneFileError):
        lanefile.write(tmp_path / "lanes.txt", short, "test")
    fewer = sample_file()
    fewer.lanes.pop()
    with pytest.raises(lanefile.LaneFileError):
        lanefile.write(tmp_path / "lanes.txt", fewer, "test")
