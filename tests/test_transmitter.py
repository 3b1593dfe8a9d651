import numpy as np
import pytest

from drupa4 import transmitter


def test_prbs7_known_start_and_period():
    bits = transmitter.prbs7(254)
    assert "".join(map(str, bits[:14])) == "00000010000011"
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        transmitter.prbs7(10, seed=0)


def test_gray_map_and_bit_order():
    assert [transmitter.gray_level(m, l) for m, l in ((0, 0), (0, 1), (1, 1), (1, 0))] == [-3, -1, 1, 3]
    bits = transmitter.prbs7(8)
    levels = transmitter.symbols(4)
    expected = [transmitter.gray_level(bits[2 * k + 1], bits[2 * k]) for k in range(4)]
    assert list(levels) == expected


def test_symbols_cover_every_pair_of_levels():
    levels = transmitter.symbols(127)
    assert len(set(zip(levels[1:], levels[:-1]))) == 16
    assert np.array_equal(levels, transmitter.symbols(254)[127:])


def test_waveform_levels_edges_and_hold():
    start = 2e-9
    times, vp, vn = transmitter.waveform([3, -3, -1], start, common=0.4)
    differential = vp - vn
    assert np.all(differential[times <= start] == 0.0)
    assert np.allclose(vp[times <= start], 0.4)

    def at(t):
        return np.interp(t, times, differential)

    assert at(start + 250e-12) == pytest.approx(1.0)
    assert at(start + 750e-12) == pytest.approx(-1.0)
    assert at(start + 1250e-12) == pytest.approx(-1.0 / 3.0)
    assert at(start + 30e-12) == pytest.approx(0.5)
    assert at(start + 500e-12 + 60e-12) == pytest.approx(-1.0)
    assert at(start + 500e-12 + 30e-12) == pytest.approx(0.0)


def test_matched_load_sees_half_the_open_circuit_swing():
    times, vp, vn = transmitter.waveform([3, -3], 0.0)
    load = 50.0 / (50.0 + transmitter.SOURCE_OHMS)
    assert (vp - vn).max() * load == pytest.approx(0.5)
    assert (vp - vn).min() * load == pytest.approx(-0.5)


def test_waveform_rejects_bad_levels():
    with pytest.raises(ValueError):
        transmitter.waveform([2, 1], 0.0)
    with pytest.raises(ValueError):
        transmitter.waveform([], 0.0)


def test_pwl_text():
    assert transmitter.pwl_text([0.0, 1e-9], [0.0, 0.5]) == "PWL(0.000000e+00 0.000000 1.000000e-09 0.500000)"


def linear_link(sent, start, offset, pulse, step=5e-12, stop=40e-9):
    time = np.arange(0.0, stop, step)
    launches = transmitter.launch_times(len(sent), start)
    signal = np.full_like(time, offset)
    for launch, level in zip(launches, sent):
        for j, tap in enumerate(pulse):
            centre = launch + (j + 0.5) * transmitter.UNIT_INTERVAL
            signal += level * tap * np.clip(1 - np.abs(time - centre) / transmitter.UNIT_INTERVAL, 0, None)
    return time, signal


@pytest.mark.parametrize("offset", [0.0, 0.012, -0.030])
def test_preamble_baseline_finds_offset_under_isi(offset):
    sent = transmitter.symbols(160)
    pulse = [0.05, 0.2, 0.1, 0.04, 0.02, 0.015, 0.01, 0.008, 0.006]
    time, signal = linear_link(sent, 3e-9, offset, pulse, stop=90e-9)
    assert abs(sent[:32].mean()) > 0.1
    naive = signal[(time > 3e-9) & (time < 19e-9)].mean()
    assert abs(naive - offset) > 0.005
    baseline = transmitter.preamble_baseline(time, signal, sent, 3e-9, 250e-12, 32, 150)
    assert baseline == pytest.approx(offset, abs=5e-4)


def test_preamble_baseline_rejects_missing_input():
    with pytest.raises(ValueError):
        transmitter.preamble_baseline([], [], transmitter.symbols(160), 0.0, 0.0, 32, 150)
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(ValueError):
        transmitter.preamble_baseline(time, np.zeros(999), transmitter.symbols(160), 0.0, 0.0, 32, 150)
    with pytest.raises(ValueError):
        transmitter.preamble_baseline(time, np.zeros(1000), transmitter.symbols(160), 0.0, 0.0, 32, 40)
    with pytest.raises(ValueError):
        transmitter.preamble_baseline(time[:300], np.zeros(300), transmitter.symbols(160), 0.0, 0.0, 32, 150)
