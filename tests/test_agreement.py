import numpy as np
import pytest

from drupa4 import agreement
from drupa4.model import latch

UI = 0.5e-9
VDD = 1.8
START = 3e-9
DELAY = 1.67e-9
LSB = 2e-3
ZERO = 1e-3


def clock(time, rising, high=0.3e-9):
    wave = np.zeros_like(time)
    for edge in rising:
        wave[(time >= edge) & (time < edge + high)] = VDD
    return wave


def phase_waves(inputs, gain=0.5, codes=(0, 100), sa_after=0.62e-9, cubic=0.0):
    """Integrating-node differences that hold gain * (input - threshold) around each StrongARM edge."""
    time = np.arange(0, START + DELAY + 2 * UI * (len(inputs) + 2), 1e-12)
    pins = START + DELAY - UI / 2 + 2 * UI * np.arange(len(inputs))
    sa = pins + sa_after
    middle = np.zeros_like(time)
    upper = np.zeros_like(time)
    for value, edge in zip(inputs, sa):
        held = (time > edge - 0.2e-9) & (time <= edge + 0.05e-9)
        middle[held] = gain * (value - latch.threshold(codes[0], LSB, ZERO, cubic))
        upper[held] = gain * (value - latch.threshold(codes[1], LSB, ZERO, cubic))
    return time, middle, upper, clock(time, sa - 0.01e-9, 0.2e-9), clock(time, pins - 0.01e-9)


def test_samples_gain_and_indices():
    inputs = np.array([0.1, -0.1, 0.3, -0.3, 0.1, 0.05])
    time, middle, upper, strongarm, pins = phase_waves(inputs, gain=0.5)
    indices, samples, gain = agreement.lane_samples(time, middle, upper, strongarm, pins, VDD, START, DELAY,
                                                    (0, 100), LSB, ZERO, 0.0)
    assert gain == pytest.approx(0.5, rel=1e-3)
    assert list(indices) == [0, 2, 4, 6, 8, 10]
    assert samples == pytest.approx(inputs, abs=1e-4)


def test_gain_from_a_nonzero_middle_code():
    inputs = np.array([0.2, -0.2, 0.05])
    time, middle, upper, strongarm, pins = phase_waves(inputs, gain=0.25, codes=(10, 60))
    _, samples, gain = agreement.lane_samples(time, middle, upper, strongarm, pins, VDD, START, DELAY,
                                              (10, 60), LSB, ZERO, 0.0)
    assert gain == pytest.approx(0.25, rel=1e-3)
    assert samples == pytest.approx(inputs, abs=1e-4)


def test_thresholds_through_the_cubic_transfer():
    inputs = np.array([0.3, -0.2, 0.1])
    cubic = -4e-7
    time, middle, upper, strongarm, pins = phase_waves(inputs, gain=0.4, codes=(-60, 120), cubic=cubic)
    _, samples, gain = agreement.lane_samples(time, middle, upper, strongarm, pins, VDD, START, DELAY,
                                              (-60, 120), LSB, ZERO, cubic)
    assert gain == pytest.approx(0.4, rel=1e-3)
    assert samples == pytest.approx(inputs, abs=1e-4)
    _, linear, _ = agreement.lane_samples(time, middle, upper, strongarm, pins, VDD, START, DELAY,
                                          (-60, 120), LSB, ZERO, 0.0)
    assert np.max(np.abs(linear - inputs)) > 1e-3


def test_swapped_slicers_fail():
    time, middle, upper, strongarm, pins = phase_waves(np.array([0.1, -0.1]))
    with pytest.raises(ValueError, match="not positive"):
        agreement.lane_samples(time, upper, middle, strongarm, pins, VDD, START, DELAY, (0, 100), LSB, ZERO, 0.0)
    with pytest.raises(ValueError, match="share a code"):
        agreement.lane_samples(time, middle, upper, strongarm, pins, VDD, START, DELAY, (5, 5), LSB, ZERO, 0.0)


def test_missing_strongarm_edges_fail():
    time, middle, upper, _, pins = phase_waves(np.array([0.1, -0.1]))
    with pytest.raises(ValueError, match="never rises"):
        agreement.lane_samples(time, middle, upper, np.zeros_like(time), pins, VDD, START, DELAY, (0, 100), LSB,
                               ZERO, 0.0)


def test_inner_eye_in_both_orders():
    levels = np.array([1, -1, 1, -1, 3, -3])
    assert agreement.inner_eye([0.10, -0.08, 0.12, -0.02, 0.3, -0.3], levels) == pytest.approx(0.12)
    assert agreement.inner_eye([0.12, -0.02, 0.10, -0.08, 0.3, -0.3], levels) == pytest.approx(0.12)
    with pytest.raises(ValueError):
        agreement.inner_eye([0.1, 0.3], [3, 1])


def sent_and_model(count=40, seed=3):
    rng = np.random.default_rng(seed)
    sent = rng.choice([-3, -1, 1, 3], count)
    model = sent / 3 * 0.3 + rng.uniform(-0.02, 0.02, count)
    return sent, model


def test_percent_against_a_known_eye():
    sent, model = sent_and_model()
    indices = np.arange(0, sent.size, 2)
    lane = model[indices].copy()
    inner = np.abs(sent[indices]) == 1
    lane[inner] *= 0.75
    found = agreement.compare(indices, lane, 0.5, model, sent, 0, sent.size)
    assert found.model_eye == pytest.approx(agreement.inner_eye(model[indices], sent[indices]))
    assert found.percent == pytest.approx(25.0, abs=0.01)
    larger = model[indices].copy()
    larger[inner] *= 1.25
    assert agreement.compare(indices, larger, 0.5, model, sent, 0, sent.size).percent == pytest.approx(25.0, abs=0.01)


def test_compared_range_limits_the_symbols():
    sent, model = sent_and_model()
    indices = np.arange(0, sent.size, 2)
    found = agreement.compare(indices, model[indices], 0.5, model, sent, 10, 20)
    assert found.symbols.min() >= 10 and found.symbols.max() < 30
    assert found.percent == pytest.approx(0.0)


def test_misaligned_windows_fail():
    sent, model = sent_and_model()
    indices = np.arange(0, sent.size, 2)
    with pytest.raises(ValueError, match="correlate"):
        agreement.compare(indices, model[indices][::-1], 0.5, model, sent, 0, sent.size)
    with pytest.raises(ValueError, match="no sample"):
        agreement.compare(indices, model[indices], 0.5, model[:-1], sent, 0, sent.size)


def test_closed_model_eye_fails():
    sent = np.array([1, -1] * 10)
    model = np.where(sent > 0, -0.01, 0.01) + np.linspace(0, 0.001, sent.size)
    indices = np.arange(sent.size)
    with pytest.raises(ValueError, match="closed"):
        agreement.compare(indices, model, 0.5, model, sent, 0, sent.size)
