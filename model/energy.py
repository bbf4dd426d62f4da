# Supply energy

import numpy as np


def supply_energy(time, current, volts, start, stop, ngspice_branch=False):
    """Integrate volts * current over [start, stop] by the trapezoid rule.

    `current` flows from the supply into the circuit. Pass ngspice_branch=True
    to give i(Vsupply) as ngspice prints it instead.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape or volts.shape != time.shape:
        raise ValueError("time, current and volts must be equal arrays of two points or more")
    if not all(np.all(np.isfinite(array)) for array in (time, current, volts)):
        raise ValueError("supply waveform holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        raise ValueError("supply waveform time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(
            f"window {start:.4g} to {stop:.4g} s is empty or outside the data "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")

    # ngspice gives a source's branch current flowing into its + node
    if ngspice_branch:
        current = -current

    # Clip power to the window
    power = volts * current
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate((
        [np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))

    # Integrate
    return float(np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time)))


def energy_per_bit(joules, bits):
    """Return the energy per bit for `bits` bits carried in the window."""
    if not np.isfinite(joules):
        raise ValueError(f"energy must be finite, got {joules!r}")
    if int(bits) != bits or bits < 1:
        raise ValueError(f"bit count must be a positive integer, got {bits!r}")
    return joules / int(bits)
