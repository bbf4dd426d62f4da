"""Planted faults of the lane"""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HEADER = "Deliberate test bug"


def configuration(path):
    """Faults, spec rows and corners of a configuration and the files it includes."""
    data = tomllib.loads(path.read_text())
    faults, rows = list(data.get("fault", [])), {row["name"]: row for row in data.get("spec", [])}
    corners = [corner["name"] for corner in data.get("corner", [])]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_faults, more_rows, more_corners = configuration(ROOT / name)
        faults += more_faults
        rows.update(more_rows)
        corners += more_corners
    return faults, rows, corners


def binding_row(fails, rows):
    """The spec row that a fault names, which must gate the run."""
    check, _, name = fails.partition(":")
    if check != "spec" or not name:
        raise ValueError(f"{fails}: not a spec row")
    if name not in rows:
        raise ValueError(f"{fails}: no such row")
    if rows[name].get("stretch", False):
        raise ValueError(f"{fails}: a stretch row gates nothing")
    return rows[name]


def patch_applies(patch, root):
    """Dry run of the patch as the faults check plants it, from the project's root.

    A hunk placed by fuzz counts as stale, because its context no longer matches and the slip may
    land on a line that has changed.
    """
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)], cwd=root,
                            capture_output=True, text=True)
    return result.returncode == 0 and "fuzz" not in result.stdout


FAULTS, ROWS, CORNERS = configuration(ROOT / "signoff" / "lane.toml")


def test_faults_are_listed():
    names = [fault["name"] for fault in FAULTS]
    print(f"faults: {len(names)} planted ({', '.join(names)})")
    assert len(names) == 5
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_patch_says_it_is_a_test_bug(fault):
    first = (ROOT / fault["patch"]).read_text().splitlines()[0]
    assert first.startswith(HEADER), fault["patch"]


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_patch_applies_to_the_design(fault):
    print(f"faults: dry run of {fault['patch']}")
    assert patch_applies(ROOT / fault["patch"], ROOT), f"{fault['patch']} no longer applies"


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_fault_aims_at_a_binding_row(fault):
    row = binding_row(fault["fails"], ROWS)
    print(f"faults: {fault['name']} reruns {row['figure']} at {', '.join(row.get('corners', CORNERS))}")


# Checker's own cases

def test_stretch_missing_and_other_checks_refused():
    rows = {"eye": {"figure": "loopback.eye_height_mv"}, "eye_wire2": {"figure": "loopback.eye_height_mv", "stretch": True}}
    assert binding_row("spec:eye", rows) is rows["eye"]
    for fails in ("spec:eye_wire2", "spec:nothing", "spec:", "bench", "goals:eye"):
        with pytest.raises(ValueError):
            binding_row(fails, rows)


def test_stale_or_garbled_patch_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\nR1 a b 0.8\nC1 b 0 1f\n")
    good = tmp_path / "good.patch"
    good.write_text(f"{HEADER}.\n\n--- a/deck.sp\n+++ b/deck.sp\n@@ -1,3 +1,3 @@\n * deck\n-R1 a b 0.8\n+R1 a b 0.8m\n C1 b 0 1f\n")
    assert patch_applies(good, tmp_path)
    stale = tmp_path / "stale.patch"
    stale.write_text(good.read_text().replace("-R1 a b 0.8\n", "-R1 a b 0.9\n"))
    assert not patch_applies(stale, tmp_path)
    fuzzy = tmp_path / "fuzzy.patch"
    fuzzy.write_text(good.read_text().replace("\n C1 b 0 1f\n", "\n C1 b 0 2f\n"))
    assert not patch_applies(fuzzy, tmp_path)
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(f"{HEADER}.\n\n--- a/deck.sp\n+++ b/deck.sp\n@@ -1,3 +1,3 @@\n * nothing like the deck\n")
    assert not patch_applies(garbled, tmp_path)
    assert not patch_applies(tmp_path / "missing.patch", tmp_path)
    assert (tmp_path / "deck.sp").read_text() == "* deck\nR1 a b 0.8\nC1 b 0 1f\n"
