"""Profile of a signoff run"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ci_profile  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def place_deck(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("profile_deck.sp", "profile_cells.sp"):
        shutil.copy(CASES / name, folder / name)
    shutil.copy(CASES / "profile_rusage.log", folder / "profile_deck.log")


def test_rusage_takes_the_last_report():
    found = ci_profile.rusage((CASES / "profile_rusage.log").read_text())
    assert found == {"equations": 9, "points": 2002, "iterations": 4100, "seconds": 1.25}


def test_rusage_missing_line_fails():
    text = (CASES / "profile_rusage.log").read_text().replace("Transient timepoints", "Transient points")
    with pytest.raises(ValueError, match="Transient timepoints"):
        ci_profile.rusage(text)
    with pytest.raises(ValueError):
        ci_profile.rusage("")


def test_devices_of_nested_cells():
    lines = ci_profile.read_deck(CASES / "profile_deck.sp")
    assert ci_profile.device_counts(lines) == (13, 8)


def test_deck_faults_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        ci_profile.read_deck(tmp_path / "none.sp")
    with pytest.raises(ValueError, match="not defined"):
        ci_profile.device_counts(["xa in out vdd buffer"])
    with pytest.raises(ValueError, match="itself"):
        ci_profile.device_counts([".subckt loop a", "xa a loop", ".ends", "xtop n loop"])
    with pytest.raises(ValueError, match="no .ends"):
        ci_profile.device_counts([".subckt open a", "r1 a 0 1"])


def test_elapsed_and_step_times():
    assert ci_profile.elapsed_seconds("0:09.08") == pytest.approx(9.08)
    assert ci_profile.elapsed_seconds("1:02:03.5") == pytest.approx(3723.5)
    with pytest.raises(ValueError):
        ci_profile.elapsed_seconds("9.08")
    wall, cpu, peak = ci_profile.step_times((CASES / "profile_step.log").read_text())
    assert (wall, cpu, peak) == (pytest.approx(3723.5), pytest.approx(7021.0), pytest.approx(5.591624))
    with pytest.raises(ValueError):
        ci_profile.step_times("[INFO GRT-0018] Total wirelength: 1234 um\n")


def test_runs_of_a_build_folder(tmp_path):
    place_deck(tmp_path / "spec/lane/ss/lane")
    place_deck(tmp_path / "faults/trunk/run/spec/loopback/tt/sweep")
    (tmp_path / "faults/trunk/run/spec/loopback/tt/sweep/profile_cells.sp").unlink()
    rows = ci_profile.ngspice_runs(tmp_path)
    assert [(row["part"], row["bench"], row["corner"], row["deck"]) for row in rows] == [
        (".", "lane", "ss", "lane/profile_deck")]
    assert (rows[0]["devices"], rows[0]["transistors"], rows[0]["iterations"]) == (13, 8, 4100)
    assert "| . | lane | ss | lane/profile_deck | 13 | 8 | 9 | 2,002 | 4,100 | 1.2 |" in ci_profile.ngspice_table(rows)
    (tmp_path / "spec/lane/ss/lane/profile_cells.sp").unlink()
    with pytest.raises(ValueError, match="missing"):
        ci_profile.ngspice_runs(tmp_path)


def test_run_without_rusage_or_without_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no ngspice run"):
        ci_profile.ngspice_runs(tmp_path)
    place_deck(tmp_path / "spec/slicer/tt/noise")
    (tmp_path / "spec/slicer/tt/noise/profile_deck.log").write_text("No. of Data Rows : 1001\n")
    with pytest.raises(ValueError, match="rusage"):
        ci_profile.ngspice_runs(tmp_path)


def test_flow_levels(tmp_path):
    base = tmp_path / "spec/flow/tt/flow/logs/asap7/phy_core/base"
    base.mkdir(parents=True)
    shutil.copy(CASES / "profile_step.log", base / "3_3_place_gp.log")
    route = (CASES / "flow_route_passes.log").read_text()
    (base / "5_2_route.log").write_text(route + (CASES / "profile_step.log").read_text())
    (base / "1_synth.json").write_text("{}")
    levels = ci_profile.flow_steps(tmp_path)
    assert [(level["bench"], level["design"]) for level in levels] == [("flow", "phy_core")]
    assert [step[0] for step in levels[0]["steps"]] == ["3_3_place_gp", "5_2_route"]
    assert levels[0]["passes"][0][:2] == (0, 1311)
    assert "| . | flow | phy_core | 5_2_route | 62.06 | 117.02 | 5.59 |" in ci_profile.flow_table(levels)


def test_flow_level_without_times_fails(tmp_path):
    with pytest.raises(ValueError, match="no flow level"):
        ci_profile.flow_steps(tmp_path)
    base = tmp_path / "spec/flow_slice/tt/flow/logs/asap7/lane_slice/base"
    base.mkdir(parents=True)
    (base / "2_1_floorplan.log").write_text("no time line\n")
    with pytest.raises(ValueError, match="no timed step"):
        ci_profile.flow_steps(tmp_path)
