import numpy as np
import pytest

from drupa4 import eye, transmitter

UI = transmitter.UNIT_INTERVAL
VDD = 1.8
START = 3e-9
DELAY = 700e-12
STEP = 5e-12


def link(level_map=None, cursor=0.0, scale=0.1, total=180):
    """Differential through the symbol centres, linear between them, and the two clock pins."""
    sent = transmitter.symbols(total)
    mapped = np.array([level_map.get(level, level) if level_map else level for level in sent], dtype=float)
    previous = np.concatenate([[0.0], mapped[:-1]])
    values = scale * (mapped + cursor * previous)
    centres = START + DELAY + (np.arange(total) + 0.5) * UI
    time = STEP * np.arange(round((START + DELAY + (total + 2) * UI) / STEP))
    differential = np.interp(time, centres, values, left=0.0, right=0.0)
    distance = np.abs(((time - START - DELAY + UI / 2) % (2 * UI)) - UI)
    ck = VDD * np.clip((UI / 2 - distance) / 50e-12 + 0.5, 0.0, 1.0)
    ckb = VDD - ck
    return sent, time, differential, ck, ckb


def measure(sent, time, differential, ck, ckb):
    centres = eye.window_centres(time, ck, ckb, VDD / 2)
    return eye.measure(time, differential, centres, sent)


def test_window_centres_follow_clock_pins():
    sent, time, differential, ck, ckb = link()
    centres = eye.window_centres(time, ck, ckb, VDD / 2)
    assert np.allclose(np.diff(centres), UI, atol=STEP)
    assert np.isclose((centres[0] - START - DELAY) % UI, UI / 2, atol=STEP)


def phase_clock(time, rise, high, period=2 * UI, edge=40e-12):
    """A local clock high for high from rise in every period, with linear edges of edge."""
    place = (time - rise + edge) % period - edge
    return VDD * np.clip(np.minimum(place / edge + 0.5, (high - place) / edge + 0.5), 0.0, 1.0)


@pytest.mark.parametrize("swap", [False, True])
def test_steered_centres_sit_between_the_local_edges(swap):
    time = STEP * np.arange(2000)
    ck_e = phase_clock(time, 3e-10 + 1e-9, 480e-12)
    ck_o = phase_clock(time, 3e-10 + 1.5e-9, 500e-12)
    clocks = (ck_o, ck_e) if swap else (ck_e, ck_o)
    centres = eye.steered_centres(time, *clocks, VDD / 2)
    expected = np.sort(np.concatenate([0.3e-9 + 240e-12 + 1e-9 * np.arange(10), 0.8e-9 + 250e-12 + 1e-9 * np.arange(10)]))
    expected = expected[expected + 260e-12 < time[-1]]
    assert centres[:expected.size] == pytest.approx(expected, abs=1e-12)
    late = eye.steered_centres(time, phase_clock(time, 3.8e-10 + 1e-9, 480e-12),
                               phase_clock(time, 3.8e-10 + 1.5e-9, 500e-12), VDD / 2)
    assert late[:10] - centres[:10] == pytest.approx(np.full(10, 80e-12), abs=1e-12)


def test_steered_centres_fail_on_a_stuck_clock():
    time = STEP * np.arange(2000)
    with pytest.raises(ValueError, match="never"):
        eye.steered_centres(time, phase_clock(time, 1.3e-9, 480e-12), np.full(time.size, VDD), VDD / 2)


def test_known_heights_with_one_postcursor():
    result = measure(*link(cursor=0.1))
    assert result.heights == pytest.approx((0.14, 0.14, 0.14), abs=1e-6)
    assert result.height == pytest.approx(0.14, abs=1e-6)


def test_clean_eye_height_and_width():
    result = measure(*link())
    assert result.height == pytest.approx(0.2, abs=1e-6)
    assert result.width == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("level, worst", [(3, 0), (-3, 2)])
def test_worst_eye_found_top_or_bottom(level, worst):
    compressed = {level: 0.8 * level}
    result = measure(*link(level_map=compressed))
    expected = [0.2, 0.2, 0.2]
    expected[worst] = pytest.approx(0.2 - 0.06, abs=1e-6)
    assert list(result.heights) == [pytest.approx(h, abs=1e-6) for h in expected]
    assert result.height == pytest.approx(0.14, abs=1e-6)


def test_swapped_sign_of_differential_is_caught():
    sent, time, differential, ck, ckb = link(cursor=0.1)
    with pytest.raises(ValueError, match="alignment"):
        measure(sent, time, -differential, ck, ckb)


def test_missing_input_raises():
    sent, time, differential, ck, ckb = link()
    with pytest.raises(ValueError):
        measure(sent, time, differential[:-5], ck, ckb)
    with pytest.raises(ValueError):
        eye.window_centres(time, ck, np.zeros_like(ckb), VDD / 2)
    with pytest.raises(ValueError):
        measure(sent[:100], time, differential, ck, ckb)
