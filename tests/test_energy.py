import numpy as np
import pytest

from drupa4 import energy

STEP = 1e-12
START = 10e-9
STOP = START + 63.5e-9


def vectors(current=10e-3, amplitude=0.2, ohms=50.0, frequency=1e9, common=1.24):
    time = STEP * np.arange(round(90e-9 / STEP))
    vdd = np.full_like(time, 1.8)
    supply = np.full_like(time, current)
    wave = amplitude * np.sin(2 * np.pi * frequency * time)
    pads = [common + wave, common - wave]
    currents = [wave / ohms, -wave / ohms]
    return time, vdd, supply, pads, currents


def test_constant_supply_current():
    time, vdd, supply, pads, currents = vectors(amplitude=0.0)
    currents = [np.full_like(time, 1e-9), np.zeros_like(time)]
    result = energy.energy_per_bit(time, vdd, supply, pads, currents, START, STOP, 254)
    assert result.supply == pytest.approx(10e-3 * 1.8 * 63.5e-9, rel=1e-6)
    assert result.pj_per_bit == pytest.approx(10e-3 * 1.8 * 63.5e-9 / 254 * 1e12, rel=1e-3)


def test_sine_power_into_pads_averages():
    time, vdd, supply, pads, currents = vectors(current=0.0)
    supply = np.full_like(time, 1e-3)
    result = energy.energy_per_bit(time, vdd, supply, pads, currents, START, STOP, 254)
    assert result.termination == pytest.approx(2 * 0.2 ** 2 / 2 / 50 * 63.5e-9, rel=2e-3)


def test_swapped_signs_fail():
    time, vdd, supply, pads, currents = vectors()
    with pytest.raises(ValueError, match="supply"):
        energy.energy_per_bit(time, vdd, -supply, pads, currents, START, STOP, 254)
    with pytest.raises(ValueError, match="termination"):
        energy.energy_per_bit(time, vdd, supply, pads, [-currents[0], -currents[1]], START, STOP, 254)


def test_missing_vectors_fail():
    time, vdd, supply, pads, currents = vectors()
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, vdd, supply[:-1], pads, currents, START, STOP, 254)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, vdd, supply, pads[:1], currents, START, STOP, 254)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, [], supply, pads, currents, START, STOP, 254)
    with pytest.raises(ValueError):
        energy.energy_per_bit(time, vdd, supply, pads, currents, START, 100e-9, 254)
