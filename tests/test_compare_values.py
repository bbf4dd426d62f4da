"""Row figures of two signoff runs side by side"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import compare_values  # noqa: E402

BEFORE = "row,where,value,unit,netlist\nlane_eye_height,tt,463.78,mV,schematic\nlane_bits,tt,171,,schematic\n"
AFTER = "row,where,value,unit,netlist\nlane_eye_height,tt,231.89,mV,schematic\nlane_bits,tt,171,,schematic\n"


def test_change_of_a_halved_figure():
    table = compare_values.comparison(compare_values.read_values(BEFORE), compare_values.read_values(AFTER))
    assert "| lane_eye_height | tt | 463.78 | 231.89 | -231.9 (-50.00 %) | mV |" in table
    assert "| lane_bits | tt | 171 | 171 | same |  |" in table


def test_change_in_both_orders():
    assert compare_values.change_text(2.0, 3.0) == "+1 (+50.00 %)"
    assert compare_values.change_text(3.0, 2.0) == "-1 (-33.33 %)"
    assert compare_values.change_text(0.0, 4.0) == "+4"


def test_row_in_one_run_only():
    after = AFTER + "flow_electrical,tt,4,,\n"
    table = compare_values.comparison(compare_values.read_values(BEFORE), compare_values.read_values(after))
    assert "| flow_electrical | tt | not run | 4 | missing |  |" in table


def test_garbled_tables_fail():
    with pytest.raises(ValueError, match="not a values table"):
        compare_values.read_values("row,value\nlane,1\n")
    with pytest.raises(ValueError, match="not a number"):
        compare_values.read_values("row,where,value,unit\nlane,tt,fast,mV\n")
    with pytest.raises(ValueError, match="repeated"):
        compare_values.read_values("row,where,value,unit\nlane,tt,1,mV\nlane,tt,2,mV\n")
    with pytest.raises(ValueError, match="no figure"):
        compare_values.read_values("row,where,value,unit\n")


def test_command_fails_on_a_missing_row(tmp_path, capsys):
    (tmp_path / "before.csv").write_text(BEFORE)
    (tmp_path / "after.csv").write_text("row,where,value,unit\nlane_eye_height,tt,460,mV\n")
    assert compare_values.main(["compare", str(tmp_path / "before.csv"), str(tmp_path / "after.csv")]) == 1
    assert "lane_bits at tt" in capsys.readouterr().err
