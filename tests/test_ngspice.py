# ngspice runner log checks

import pytest

from model import ngspice


def test_log_with_data_rows_passes():
    ngspice.check_log("Doing analysis at TEMP = 25\nNo. of Data Rows : 1201\n", "deck.sp")


@pytest.mark.parametrize("log", [
    "Error: unknown subckt: xdrive_a1\nNo. of Data Rows : 10\n",
    "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows : 10\n",
    "Circuit: * deck\n",
])
def test_log_with_error_or_no_analysis_raises(log):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(log, "deck.sp")


def test_echoed_marks_must_all_appear():
    ngspice.check_log("done ac\ndone tran\n", "deck.sp", finished=("done ac", "done tran"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("done ac\n", "deck.sp", finished=("done ac", "done tran"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("Error: no such vector\ndone ac\ndone tran\n", "deck.sp", finished=("done ac", "done tran"))
