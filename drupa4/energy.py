"""Receiver energy per bit over the compared symbols."""

from dataclasses import dataclass

import numpy as np


@dataclass
class Energy:
    supply: float
    termination: float
    pj_per_bit: float


def integral(time, power, start, stop):
    """Trapezoidal integral of power from start to stop, the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, power)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def checked(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"vector {name} is missing, empty or not finite")
    if size is not None and values.size != size:
        raise ValueError(f"vector {name} has {values.size} points, time has {size}")
    return values


def energy_per_bit(time, vdd, supply_current, pad_voltages, pad_currents, start, stop, bits):
    """Energy drawn from the supply and delivered into the pads, per bit.

    supply_current is the current drawn from the supply and pad_currents flow from the
    channel into each pad, so every term is positive for a working receiver.
    """
    time = checked("time", time)
    if not np.all(np.diff(time) >= 0):
        raise ValueError("time is not monotonic")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("energy window lies outside the waveform")
    if bits <= 0:
        raise ValueError("no bits")
    size = time.size
    vdd = checked("vdd", vdd, size)
    supply_current = checked("supply current", supply_current, size)
    if len(pad_voltages) != 2 or len(pad_currents) != 2:
        raise ValueError("both pads need a voltage and a current")

    supply = integral(time, vdd * supply_current, start, stop)
    termination = 0.0
    for voltage, current in zip(pad_voltages, pad_currents):
        termination += integral(time, checked("pad voltage", voltage, size) * checked("pad current", current, size),
                                start, stop)
    if supply <= 0:
        raise ValueError(f"supply energy {supply:.3e} J is not positive: check the current's sign")
    if termination <= 0:
        raise ValueError(f"termination energy {termination:.3e} J is not positive: check the current's sign")
    return Energy(supply, termination, (supply + termination) / bits * 1e12)
