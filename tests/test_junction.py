"""Junction areas on every device"""

from pathlib import Path

import pytest

from model import junction

ROOT = Path(__file__).resolve().parent.parent
GOOD = "Nn1 y a vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perim(4)} pdej={sd_perim(4)} $ x"


def netlists():
    return sorted(ROOT.glob("cells/*.sp")) + sorted(ROOT.glob("cells/levels/*.sp")) + sorted(ROOT.glob("benches/*.sp"))


def test_a_complete_line_passes():
    assert junction.faults(GOOD) == []


def test_a_missing_term_is_found():
    line = GOOD.replace(" pdej={sd_perim(4)}", "")
    assert junction.faults("* title\n" + line) == [(2, "no pdej")]


def test_a_wrong_fin_count_is_found():
    line = GOOD.replace("asej={sd_area(4)}", "asej={sd_area(8)}")
    assert junction.faults(line) == [(1, "asej does not follow nfin=4")]


def test_area_and_perimeter_are_not_swapped():
    line = GOOD.replace("psej={sd_perim(4)}", "psej={sd_area(4)}")
    assert junction.faults(line) == [(1, "psej does not follow nfin=4")]


def test_a_comment_does_not_stand_in():
    line = "Nn1 y a vss vss pmos_slvt l=20n nfin=2 $ asej={sd_area(2)} adej={sd_area(2)} psej={sd_perim(2)} pdej={sd_perim(2)}"
    assert len(junction.faults(line)) == 4


def test_the_netlists_are_found():
    names = {path.name for path in netlists()}
    assert {"strongarm.sp", "sst_drv.sp", "dsk_line.sp"} <= names


@pytest.mark.parametrize("path", netlists(), ids=lambda path: str(path.relative_to(ROOT)))
def test_every_device_carries_junction_areas(path):
    assert junction.faults(path.read_text()) == []
