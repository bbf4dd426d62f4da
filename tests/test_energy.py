# Supply energy tests

import numpy as np
import pytest

from model.energy import energy_per_bit, supply_energy

VDD = 0.7


def test_constant_current():
    time = np.linspace(0.0, 2e-9, 7)
    current = np.full_like(time, 1e-3)
    joules = supply_energy(time, current, np.full_like(time, VDD), 0.5e-9, 1.5e-9)
    print(f"constant 1 mA for 1 ns: {joules * 1e12:.4f} pJ")
    assert joules * 1e12 == pytest.approx(0.7, rel=1e-9)


def test_ramp_current_window_between_samples():
    time = np.linspace(0.0, 2e-9, 6)
    current = 1e-3 * time / 1e-9
    joules = supply_energy(time, current, np.full_like(time, VDD), 0.5e-9, 1.5e-9)
    print(f"ramp over 0.5 to 1.5 ns: {joules * 1e12:.4f} pJ")
    assert joules * 1e12 == pytest.approx(0.7, rel=1e-9)

    # Check the window is not taken from the start
    early = supply_energy(time, current, np.full_like(time, VDD), 0.0, 1e-9)
    assert early * 1e12 == pytest.approx(0.35, rel=1e-9)


def test_ngspice_branch_sign():
    time = np.linspace(0.0, 1e-9, 11)
    branch = np.full_like(time, -2e-3)
    joules = supply_energy(time, branch, np.full_like(time, VDD), 0.0, 1e-9, ngspice_branch=True)
    print(f"i(vdd) = -2 mA: {joules * 1e12:.4f} pJ")
    assert joules * 1e12 == pytest.approx(1.4, rel=1e-9)
    assert supply_energy(time, branch, np.full_like(time, VDD), 0.0, 1e-9) < 0


def test_varying_supply_voltage():
    time = np.linspace(0.0, 1e-9, 3)
    volts = np.array([0.6, 0.7, 0.8])
    joules = supply_energy(time, np.full_like(time, 1e-3), volts, 0.0, 1e-9)
    assert joules * 1e12 == pytest.approx(0.7, rel=1e-9)


def test_energy_per_bit():
    assert energy_per_bit(96e-12, 160) * 1e12 == pytest.approx(0.6, rel=1e-9)
    with pytest.raises(ValueError):
        energy_per_bit(1e-12, 0)
    with pytest.raises(ValueError):
        energy_per_bit(float("nan"), 10)


def test_bad_window_and_data():
    time = np.linspace(0.0, 1e-9, 11)
    ones = np.ones_like(time)
    for start, stop in ((-1e-12, 0.5e-9), (0.5e-9, 1.1e-9), (0.6e-9, 0.5e-9), (0.5e-9, 0.5e-9)):
        with pytest.raises(ValueError, match="window"):
            supply_energy(time, ones, ones, start, stop)
    with pytest.raises(ValueError):
        supply_energy(time[::-1], ones, ones, 0.0, 1e-9)
    with pytest.raises(ValueError):
        supply_energy(time, ones[:-1], ones, 0.0, 1e-9)
    bad = ones.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        supply_energy(time, bad, ones, 0.0, 1e-9)
