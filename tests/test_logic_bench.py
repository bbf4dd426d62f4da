# Logic bench figures

import pytest

from benches.logic import figures

NAMES = ("checks", "failures")


def test_figures_are_read():
    text = "case S1_cold_tt\n  cold training 9.65 us\nchecks = 3301\nfailures = 2\n"
    assert figures(text, NAMES) == {"checks": 3301, "failures": 2}
    assert figures("failures = 0\nchecks = 7\n", NAMES) == {"checks": 7, "failures": 0}


@pytest.mark.parametrize("text", [
    "checks = 3301\n",
    "checks = 3301\nfailures = some\n",
    "checks = 3301\nfailures = 1\nfailures = 0\n",
    "",
])
def test_missing_garbled_or_repeated_figures_raise(text):
    with pytest.raises(ValueError):
        figures(text, NAMES)
