# Lane file reader of the logic bench

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAIN = r"""
#include <cstdio>
#include <cstdlib>
#include <exception>
#include "lane_file.h"
int main(int argc, char **argv) {
    try {
        LaneFile file = read_lane_file(argv[1]);
        std::printf("%s %d %d %.3f\n", file.corner.c_str(), file.lanes, file.codes,
                    file.log10_rate(std::atoi(argv[2]), argv[3][0] == 'l', std::atof(argv[4])));
    } catch (const std::exception &error) {
        std::printf("%s\n", error.what());
        return 2;
    }
}
"""


@pytest.fixture(scope="module")
def reader(tmp_path_factory):
    compiler = shutil.which("g++")
    assert compiler, "g++ is needed to build the lane file reader"
    folder = tmp_path_factory.mktemp("reader")
    (folder / "main.cpp").write_text(MAIN)
    program = folder / "read_lanes"
    subprocess.run([compiler, "-std=c++17", "-O1", f"-I{ROOT / 'tb'}", str(folder / "main.cpp"),
                    str(ROOT / "tb" / "lane_file.cpp"), "-o", str(program)], check=True)
    return program


def lane_file(codes=4, lanes=2, drop=None, replace=None):
    lines = ["# test lane file", "corner tt", "ui_ps 62.5", f"codes {codes}", f"lanes {lanes}"]
    for lane in range(lanes):
        lines.append(f"lane {lane} skew_ps 0.5 tap_ps 3 drift_ps_per_degc 0.2 drift_ps_per_mv 0.5")
        lines.append(f"phase {lane} " + " ".join(str(-20 + 10 * code) for code in range(codes)))
        lines.append(f"mission {lane} " + " ".join(str(-4 - 2 * code) for code in range(codes)))
        lines.append(f"loopback {lane} " + " ".join(str(-1 - code) for code in range(codes)))
    text = "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"
    if replace:
        text = text.replace(*replace)
    return text


def run(reader, tmp_path, text, lane=1, table="mission", phase=-15.0):
    path = tmp_path / "lanes.txt"
    if text is not None:
        path.write_text(text)
    return subprocess.run([str(reader), str(path), str(lane), table, str(phase)], capture_output=True, text=True)


def test_rate_between_codes(reader, tmp_path):
    # Halfway between codes 0 and 1, and a quarter of the way from code 2 to 3
    done = run(reader, tmp_path, lane_file(), phase=-15.0)
    print(done.stdout)
    assert done.returncode == 0
    assert done.stdout.split() == ["tt", "2", "4", "-5.000"]
    assert run(reader, tmp_path, lane_file(), phase=2.5).stdout.split()[-1] == "-8.500"
    assert run(reader, tmp_path, lane_file(), table="loopback", phase=2.5).stdout.split()[-1] == "-3.250"





def test_synthetic_files_read(reader):
    for corner in ("tt", "ss", "ff"):
        path = ROOT / "tests" / "cases" / f"synthetic_lanes_{corner}.txt"
        done = subprocess.run([str(reader), str(path), "16", "mission", "0"], capture_output=True, text=True)
        assert done.returncode == 0, done.stdout
        assert done.stdout.split()[:3] == [corner, "17", "128"]
        assert float(done.stdout.split()[3]) < -20.0


@pytest.mark.parametrize("text", [
    None,
    "",
    lane_file(drop="loopback 1"),
    lane_file(drop="codes"),
    lane_file(replace=("mission 0 -4 -6 -8 -10", "mission 0 -4 -6 -8")),
    lane_file(replace=("mission 0 -4 -6", "mission 0 -4 oops")),
    lane_file(replace=("phase 1 -20 -10", "phase 1 -20 -30")),
    lane_file(replace=("lane 1 skew_ps", "lane 1 skew")),
    lane_file(replace=("lanes 2", "lanes 2\nspeed 16")),
    lane_file(replace=("mission 1", "mission 0")),
])
def test_missing_or_garbled_file_fails(reader, tmp_path, text):
    done = run(reader, tmp_path, text)
    print(done.stdout)
    assert done.returncode != 0
