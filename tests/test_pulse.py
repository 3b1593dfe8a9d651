import numpy as np
import pytest

from drupa4 import pulse

FREQ = np.linspace(0, 200e9, 40001)
WIDTH = pulse.SYMBOL
EDGE = pulse.EDGE


def ramp_response(time, tau):
    time = np.asarray(time)
    return np.where(time > 0, time - tau * (1 - np.exp(-np.clip(time, 0, None) / tau)), 0.0)


def test_flat_channel_returns_the_symbol():
    time, output = pulse.pulse_response(FREQ, np.ones_like(FREQ))
    assert np.max(np.abs(output - pulse.symbol_shape(time))) < 0.01
    assert np.sum(output) * (time[1] - time[0]) == pytest.approx(WIDTH, rel=1e-3)


def test_symbol_shape_is_500_ps_between_half_points():
    time = np.arange(-100, 700) * 1e-12
    shape = pulse.symbol_shape(time)
    above = time[shape >= 0.5]
    assert above[0] == pytest.approx(EDGE / 2, abs=1e-12)
    assert above[-1] - above[0] == pytest.approx(WIDTH, abs=1.5e-12)


@pytest.mark.parametrize("delay", [3.2173e-9, 61.3e-9])
def test_pure_delay_shifts_by_that_delay(delay):
    time, output = pulse.pulse_response(FREQ, np.exp(-2j * np.pi * FREQ * delay))
    assert np.max(np.abs(output - pulse.symbol_shape(time - delay))) < 0.01
    rising = time[np.argmax(output > 0.5)]
    assert rising == pytest.approx(delay + EDGE / 2, abs=1.5e-12)


def test_first_order_low_pass_matches_ramp_responses():
    corner = 1e9
    tau = 1 / (2 * np.pi * corner)
    time, output = pulse.pulse_response(FREQ, 1 / (1 + 1j * FREQ / corner))
    expected = (ramp_response(time, tau) - ramp_response(time - EDGE, tau)
                - ramp_response(time - WIDTH, tau) + ramp_response(time - WIDTH - EDGE, tau)) / EDGE
    assert np.max(np.abs(output - expected)) < 1e-4
    assert np.max(output) == pytest.approx(np.max(expected), abs=1e-4)


def test_gain_scales_the_pulse():
    time, output = pulse.pulse_response(FREQ, 0.25 * np.ones_like(FREQ))
    assert np.max(output) == pytest.approx(0.25, rel=0.01)


@pytest.mark.parametrize("freq, response", [
    (FREQ, np.ones(FREQ.size - 1)),
    (FREQ[::-1], np.ones_like(FREQ)),
    (FREQ, np.where(FREQ > 1e9, np.nan, 1.0)),
    (FREQ, np.zeros_like(FREQ)),
    (np.stack([FREQ, FREQ]), np.ones((2, FREQ.size))),
    (FREQ[:3], np.ones(3)),
    (np.linspace(0, 20e9, 21), np.exp(-2j * np.pi * np.linspace(0, 20e9, 21) * 5e-9 * 1.3)),
])
def test_garbled_response_raises(freq, response):
    with pytest.raises(ValueError):
        pulse.pulse_response(freq, response)


def test_span_sets_the_time_axis_and_a_short_one_wraps_a_slow_tail():
    # a 50 ns pole gives (500 ps / 50 ns) exp(-(t - 280 ps) / 50 ns) long after the symbol, 6.7 mV at
    # 20 ns; on a 40 ns span the tail beyond it lands on the same samples, 1 / (1 - exp(-0.8)) times that
    freq = 1e6 * np.arange(20001)
    response = 1 / (1 + 2j * np.pi * freq * 50e-9)
    expected = WIDTH / 50e-9 * np.exp(-(20e-9 - 280e-12) / 50e-9)
    for span, factor in ((pulse.SPAN, 1.0), (40e-9, 1 / (1 - np.exp(-0.8)))):
        time, output = pulse.pulse_response(freq, response, span=span)
        assert time.size == round(span / 1e-12)
        at = int(np.argmin(np.abs(time - 20e-9)))
        assert output[at] == pytest.approx(factor * expected, rel=0.01)
