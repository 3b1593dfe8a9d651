import importlib.util
import itertools
import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from drupa4 import compare, firstcut, lane, transmitter
from drupa4.model import __main__ as command
from drupa4.model import corner, distortion, frontend, inputs, latch, link, statistics

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UI = 500e-12
FREQ = np.linspace(0, 500e9, 100001)
FLAT = np.ones_like(FREQ, dtype=complex)
LEVELS = link.symbol_levels()


def case_module(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


synthetic = case_module("synthetic_blocks")
span_blocks = case_module("span_blocks")
model_bench_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(model_bench_spec)
model_bench_spec.loader.exec_module(model_bench)


def boxcar():
    """hs(t) of an ideal integrator over one UI from the clock edge with unit gain, as 16 points."""
    offsets = np.concatenate([[-0.5e-12, 0.5e-12], np.linspace(40e-12, 460e-12, 12), [499.5e-12, 500.5e-12]])
    return offsets, np.where((offsets > 0) & (offsets < UI), 1 / UI, 0.0)


def sampled(response, hs, delay):
    time, output = link.pulse_response(FREQ, response)
    edges, folded = latch.linear_front_end(time, output, latch.aperture(*hs))
    return latch.ideal_sampler(edges, folded, delay)


@pytest.fixture(scope="module")
def blocks():
    return inputs.validate(synthetic.record())


@pytest.fixture(scope="module")
def result(blocks):
    return corner.evaluate(blocks, "long")


# aperture and sampler

def test_aperture_interpolates_and_is_zero_outside():
    aperture = latch.aperture([0, 10e-12, 20e-12], [0, 2e10, 0])
    assert aperture.kernel.size == 21
    assert aperture.kernel[5] == pytest.approx(1e10)
    assert aperture.gain == pytest.approx(0.2)
    assert aperture.centroid == pytest.approx(10e-12)
    shifted = latch.aperture([-30e-12, -20e-12, -10e-12], [0, 2e10, 0])
    assert shifted.start == pytest.approx(-30e-12)
    assert shifted.centroid == pytest.approx(-20e-12)


@pytest.mark.parametrize("offsets, values", [
    ([0, 1e-11], [1.0]),
    ([1e-11, 0], [1.0, 1.0]),
    ([0, 1e-11], [1.0, np.nan]),
    ([0, 1e-11], [0.0, 0.0]),
])
def test_garbled_aperture_raises(offsets, values):
    with pytest.raises(ValueError):
        latch.aperture(offsets, values)


def test_hs_shifted_by_half_a_ui_moves_the_cursors_by_half_a_ui(blocks):
    channel = blocks.channels["long"]
    offsets, values = blocks.aperture_offsets, blocks.aperture
    time, output = link.pulse_response(blocks.freq, channel, blocks.ctle[8])

    def cursors(shift, delay):
        edges, folded = latch.linear_front_end(time, output, latch.aperture(offsets + shift, values))
        return latch.ideal_sampler(edges, folded, delay)

    delay = 1.6e-9
    late, main = cursors(UI / 2, delay)
    moved, moved_main = cursors(0.0, delay + UI / 2)
    assert main == moved_main
    assert np.max(np.abs(late - moved)) < 1e-9 * np.max(np.abs(late))
    for wrong_delay in (delay, delay - UI / 2):
        wrong, wrong_main = cursors(0.0, wrong_delay)
        assert abs(late[main] - wrong[wrong_main]) > 0.05


@pytest.mark.parametrize("late", [0, 1])
def test_each_code_keeps_its_own_bulk_delay(blocks, late):
    # two codes that differ by 20 ps of delay alone peak 20 ps apart, whichever comes last
    base = blocks.ctle[8]
    ctle = np.array([base, base])
    ctle[late] = base * np.exp(-2j * np.pi * blocks.freq * 20e-12)
    scanned = corner.scan(replace(blocks, ctle=ctle), "long")
    best = scanned.delays[np.argmax(scanned.scans.min(axis=2), axis=1)]
    assert best[late] - best[1 - late] == pytest.approx(20e-12, abs=1.5e-12)


def test_a_pulse_on_another_grid_cannot_be_moved():
    common = 1e-12 * np.arange(10)
    assert latch.onto_axis(common, common + 2e-12, np.arange(10.0))[2] == 0.0
    with pytest.raises(ValueError):
        latch.onto_axis(common, common + 0.5e-12, np.arange(10.0))
    with pytest.raises(ValueError):
        latch.onto_axis(common, 2e-12 * np.arange(10), np.arange(10.0))
    with pytest.raises(ValueError):
        latch.onto_axis(common, 1e-12 * np.arange(12), np.arange(12.0))


def test_boxcar_over_one_ui_gives_the_hand_computed_eye():
    # flat channel, symbol ramps 0 to 60 ps, flat to 500 ps, falls to 560 ps; window 30 to 530 ps:
    # main = (22.5 + 440 + 22.5) / 500 = 0.97, each neighbour 7.5 / 500 = 0.015
    # eye = (1/3 V) 0.97 - 2 (0.5 V) (0.015 + 0.015) = 0.293333 V for each threshold
    cursors, main = sampled(FLAT, boxcar(), 280e-12)
    assert cursors[main] == pytest.approx(0.97, abs=1e-4)
    assert cursors[main - 1] == pytest.approx(0.015, abs=1e-4)
    assert cursors[main + 1] == pytest.approx(0.015, abs=1e-4)
    for eye in distortion.eyes(cursors, main, LEVELS):
        assert eye == pytest.approx(0.293333, abs=2e-4)


def test_boxcar_eye_is_best_with_the_window_on_the_half_points():
    time, output = link.pulse_response(FREQ, FLAT)
    edges, folded = latch.linear_front_end(time, output, latch.aperture(*boxcar()))
    delays = 1e-12 * np.arange(100, 461)
    scan = distortion.eye_scan(edges, folded, delays, LEVELS)
    choice = distortion.choose(delays, scan[None], 1e-3)
    assert choice.delay == pytest.approx(280e-12, abs=1e-12)
    assert choice.worst == pytest.approx(0.293333, abs=2e-4)


def test_boxcar_agrees_with_the_first_cut_window(blocks):
    time, output = link.pulse_response(blocks.freq, blocks.channels["long"], blocks.ctle[8])
    step = time[1] - time[0]
    found = firstcut.cursors(time, firstcut.integrate_window(output, step), UI)
    edges, folded = latch.linear_front_end(time, output, latch.aperture(*boxcar()))
    cursors, main = latch.ideal_sampler(edges, folded, found.sample_time)
    assert cursors[main] == pytest.approx(found.main, abs=1e-6)
    expected, _ = firstcut.peak_distortion(found.main, found.others, LEVELS)
    assert distortion.eyes(cursors, main, LEVELS) == pytest.approx(tuple(expected[::-1]), abs=1e-5)


@pytest.mark.parametrize("size, expected", [(0.2, 0.097333), (-0.1, 0.224333)])
def test_one_post_cursor(size, expected):
    # cursors become 0.015, 0.97 + 0.015 a, 0.015 + 0.97 a, 0.015 a
    # a = 0.2:  (1/3) 0.973  - (0.015 + 0.209 + 0.003)   = 0.097333
    # a = -0.1: (1/3) 0.9685 - (0.015 + 0.082 + 0.0015)  = 0.224333
    echo = 1 + size * np.exp(-2j * np.pi * FREQ * UI)
    cursors, main = sampled(echo, boxcar(), 280e-12)
    assert cursors[main + 1] == pytest.approx(0.015 + 0.97 * size, abs=1e-4)
    assert min(distortion.eyes(cursors, main, LEVELS)) == pytest.approx(expected, abs=2e-4)


def test_threshold_of_code_k_is_k_plus_a_half_lsb():
    lsb = 2.17e-3
    assert latch.threshold(0, lsb, lsb / 2, 0.0) == pytest.approx(1.085e-3)
    assert latch.threshold(-1, lsb, lsb / 2, 0.0) == pytest.approx(-1.085e-3)
    assert latch.threshold(33, lsb, lsb / 2, 0.0) == pytest.approx(33.5 * lsb)
    assert list(latch.decide([0.0, 2e-3], latch.threshold(0, lsb, lsb / 2, 0.0))) == [0, 1]


def test_cubic_term_bends_the_ends_and_keeps_the_odd_symmetry():
    # 255 (1 + 1e-6 255^2) = 271.581375 LSB, and -1 - 1e-6 = -1.000001 LSB at code -1
    lsb, cubic = 2e-3, 1e-6
    assert latch.threshold(255, lsb, 0.0, cubic) == pytest.approx(271.581375 * lsb, rel=1e-12)
    assert latch.threshold(-255, lsb, 0.0, cubic) == pytest.approx(-271.581375 * lsb, rel=1e-12)
    assert latch.threshold(-1, lsb, 1e-3, cubic) == pytest.approx(1e-3 - 1.000001 * lsb, rel=1e-12)
    assert list(latch.threshold(np.array([0, 2]), lsb, 0.0, cubic)) == pytest.approx([0.0, 2.000008 * lsb])


def transfer_thresholds(lsb, cubic, intercept, codes=latch.TRANSFER_CODES):
    codes = np.array(codes, float)
    return intercept + lsb * codes * (1 + cubic * codes**2)


def test_fit_of_the_transfer_known_answer():
    # a = 2.1 mV and b = a 1.5e-6 give spans of 66 a + 2 33^3 b = 138.83 mV and
    # 511 a + (255^3 + 256^3) b = 1178.18 mV; the intercept of 3.7 mV drops out of both
    lsb, cubic = 2.1e-3, 1.5e-6
    thresholds = transfer_thresholds(lsb, cubic, 3.7e-3)
    assert thresholds[2] - thresholds[1] == pytest.approx(138.8264e-3, rel=1e-6)
    assert thresholds[3] - thresholds[0] == pytest.approx(1178.1796e-3, rel=1e-6)
    assert latch.fit_transfer(latch.TRANSFER_CODES, thresholds) == pytest.approx((lsb, cubic), rel=1e-9)
    order = [3, 0, 2, 1]
    shuffled = latch.fit_transfer([latch.TRANSFER_CODES[i] for i in order], thresholds[order])
    assert shuffled == pytest.approx((lsb, cubic), rel=1e-9)
    assert latch.fit_transfer(latch.TRANSFER_CODES, transfer_thresholds(lsb, 0.0, 0.0)) == pytest.approx(
        (lsb, 0.0), abs=1e-15)
    linear_lsb = (thresholds[2] - thresholds[1]) / 66
    assert linear_lsb == pytest.approx(lsb * (1 + cubic * 33**2))


@pytest.mark.parametrize("codes, thresholds", [
    ((-256, -33, 33), transfer_thresholds(2e-3, 1e-6, 0.0, (-256, -33, 33))),
    ((-256, -33, 33, 254), transfer_thresholds(2e-3, 1e-6, 0.0)),
    (latch.TRANSFER_CODES, transfer_thresholds(2e-3, 1e-6, 0.0)[::-1]),
    (latch.TRANSFER_CODES, transfer_thresholds(2e-3, 1e-6, 0.0)[[0, 2, 1, 3]]),
    (latch.TRANSFER_CODES, np.array([-0.5, -0.07, 0.07, np.nan])),
    (latch.TRANSFER_CODES, transfer_thresholds(2e-3, -6e-6, 0.0)),
])
def test_fit_of_a_garbled_or_folded_transfer_raises(codes, thresholds):
    with pytest.raises(ValueError):
        latch.fit_transfer(codes, thresholds)


def test_threshold_at_the_top_code_is_the_measured_span():
    record = synthetic.record("ss")
    measured = dict(zip(record["dac"]["codes"], record["dac"]["threshold_v"]))
    blocks = inputs.validate(record)
    assert blocks.cubic == pytest.approx(synthetic.CUBIC["ss"], rel=1e-9)
    top = latch.threshold(255, blocks.lsb, blocks.zero, blocks.cubic)
    assert top == pytest.approx(measured[255], abs=0.1e-3)
    assert latch.threshold(-256, blocks.lsb, blocks.zero, blocks.cubic) == pytest.approx(measured[-256], abs=0.1e-3)
    clocked = (measured[33] - measured[-33]) / 66
    lsb = synthetic.LSB["ss"]
    ratio = (lsb / 2 + 255 * lsb * (1 + synthetic.CUBIC["ss"] * 255**2)) / (255.5 * lsb * (1 + synthetic.CUBIC["ss"] * 33**2))
    assert measured[255] / (255.5 * clocked) == pytest.approx(ratio, rel=1e-9)
    assert latch.threshold(255, clocked, blocks.zero, 0.0) - top > 10e-3


# levels and pulse

def test_level_ratio_of_a_linear_transfer_is_three():
    volts = np.linspace(-0.6, 0.6, 61)
    assert link.level_ratio(volts, 0.8 * volts + 0.01, 0.15) == pytest.approx(3.0)


def test_level_ratio_of_a_compressing_transfer():
    volts = np.linspace(-0.6, 0.6, 1201)
    ratio = link.level_ratio(volts, np.tanh(volts / 0.5), 0.15)
    assert ratio == pytest.approx(np.tanh(0.9) / np.tanh(0.3), rel=1e-4)
    assert ratio < 3


@pytest.mark.parametrize("inner", [0.25, 0.0])
def test_level_ratio_outside_the_transfer_raises(inner):
    volts = np.linspace(-0.6, 0.6, 61)
    with pytest.raises(ValueError):
        link.level_ratio(volts, volts, inner)


def test_outer_levels_scale_and_inner_stay():
    assert list(link.symbol_levels()) == pytest.approx([-0.5, -1 / 6, 1 / 6, 0.5])
    assert list(link.symbol_levels(0.9)) == pytest.approx([-0.45, -1 / 6, 1 / 6, 0.45])


def ladder_channel():
    """A channel with 7% of its DC gain in a part of 50 ns, like a skin ladder's slowest branch, on the 1 MHz grid."""
    freq = 1e6 * np.arange(20001)
    slow = 0.07 / (1 + 2j * np.pi * freq * 50e-9)
    return freq, (0.93 + slow) / (1 + 1j * freq / 2e9) * np.exp(-2j * np.pi * freq * 1.5e-9)


def test_pulse_check_catches_a_short_span_and_a_shifted_time_axis():
    freq, channel = ladder_channel()
    time, output = link.pulse_response(freq, channel)
    assert link.pulse_check(freq, channel, time, output) < 2e-3
    assert link.pulse_check(freq, channel, time + 3e-12, output) > 0.02
    assert link.pulse_check(freq, channel, time, 0.5 * output) == pytest.approx(0.5, abs=2e-3)
    time, output = link.pulse_response(freq, channel, span=link.SHORT_SPAN)
    assert link.pulse_check(freq, channel, time, output) > 0.03


def test_pulse_check_needs_the_low_band():
    freq, channel = ladder_channel()
    time, output = link.pulse_response(freq, channel)
    coarse = np.arange(0, freq.size, 25)
    with pytest.raises(ValueError):
        link.pulse_check(freq[coarse], channel[coarse], time, output)


def test_slow_tail_is_summed_on_the_span():
    # the 50 ns part gives 0.07 UI / 50 ns exp(-(t - 280 ps) / 50 ns) after the 1.5 ns delay,
    # 0.47 mV at 20 ns; on 40 ns the part beyond the span wraps onto it and nearly doubles that
    freq, channel = ladder_channel()
    expected = 0.07 * UI / 50e-9 * np.exp(-(20e-9 - 280e-12) / 50e-9)
    for span, factor in ((link.SPAN, 1.0), (link.SHORT_SPAN, 1 / (1 - np.exp(-40e-9 / 50e-9)))):
        time, output = link.pulse_response(freq, channel, span=span)
        assert np.sum(output) * (time[1] - time[0]) == pytest.approx(UI, rel=1e-3)
        at = int(np.argmin(np.abs(time - 21.5e-9)))
        assert output[at] == pytest.approx(factor * expected, rel=0.01)


@pytest.fixture(scope="module")
def measured_span():
    record = json.loads((CASES / "span_ss.json").read_text())
    freq = np.array(record["freq_hz"])
    response = np.array(record["response_re"]) + 1j * np.array(record["response_im"])
    hs = np.array(record["offset_s"]), np.array(record["hs_per_s"])

    def eye(span):
        return span_blocks.worst_eye(freq, response, *hs, record["level_ratio"], span)

    return record, eye


def test_the_measured_eye_moves_by_less_than_a_millivolt_when_the_span_is_doubled(measured_span):
    record, eye = measured_span
    assert record["source"].startswith("schematic at ss, python3 -m drupa4.blocks")
    assert record["span_s"] == link.SPAN
    converged = eye(link.SPAN)
    assert converged == pytest.approx(record["eye_worst_v"], abs=20e-6)
    assert abs(eye(2 * link.SPAN) - converged) < 1e-3


def test_the_measured_eye_is_not_converged_on_the_first_span(measured_span):
    _, eye = measured_span
    assert abs(eye(2 * link.SHORT_SPAN) - eye(link.SHORT_SPAN)) > 1e-3


# worst of three and choice

@pytest.mark.parametrize("levels, smallest", [((-0.5, -0.2, 0.15, 0.5), 2), ((-0.5, -0.15, 0.2, 0.5), 0)])
def test_worst_eye_is_the_smallest_of_three_in_both_orders(levels, smallest):
    cursors = np.array([0.0, 1.0, 0.01])
    eyes = distortion.eyes(cursors, 1, np.array(levels))
    assert int(np.argmin(eyes)) == smallest
    assert min(eyes) == pytest.approx(0.3 - 2 * 0.5 * 0.01)
    assert eyes[1] == pytest.approx(0.35 - 0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_code_is_picked_first_or_last(reverse):
    delays = 1e-12 * np.arange(5)
    heights = 0.01 * np.arange(1, 17)[::-1 if reverse else 1]
    scans = heights[:, None, None] * np.array([1.0, 2.0, 1.0, 0.5, 0.2])[None, :, None] * np.ones(3)
    choice = distortion.choose(delays, scans, 1e-3)
    assert choice.code == (0 if reverse else 15)
    assert choice.delay == pytest.approx(1e-12)
    assert choice.worst == pytest.approx(0.32)


def test_applied_delay_costs_the_drift_line():
    delays = 1e-12 * np.arange(5)
    scans = np.array([[0.04, 0.06, 0.08, 0.05, 0.02], [0.01, 0.03, 0.05, 0.06, 0.04]])[:, :, None] * np.ones(3)
    choice = distortion.choose(delays, scans, 1e-3, applied=3e-12, residual_offset=8e-3, tracking=5e-3)
    assert (choice.own_code, choice.own_delay, choice.own_eye) == pytest.approx((0, 2e-12, 0.08))
    assert choice.code == 1
    assert choice.budget.drift == pytest.approx(0.01)
    assert choice.margin == pytest.approx(0.03 - 0.014)
    assert (choice.early, choice.late) == pytest.approx((2e-12, 1e-12))


@pytest.mark.parametrize("code, eye, drift", [(0, 0.05, 0.015), (1, 0.06, 0.01)])
def test_a_given_code_takes_its_own_eye_at_the_applied_delay(code, eye, drift):
    delays = 1e-12 * np.arange(5)
    scans = np.array([[0.04, 0.06, 0.08, 0.05, 0.02], [0.01, 0.03, 0.05, 0.06, 0.04]])[:, :, None] * np.ones(3)
    choice = distortion.choose(delays, scans, 1e-3, applied=3e-12, code=code)
    assert choice.code == code
    assert choice.worst == pytest.approx(eye)
    assert choice.budget.drift == pytest.approx(drift)
    assert choice.own_code == 0


@pytest.mark.parametrize("code, applied", [(2, 3e-12), (-1, 3e-12), (True, 3e-12), (0.5, 3e-12), (0, None)])
def test_a_code_outside_the_scan_or_without_a_delay_raises(code, applied):
    delays = 1e-12 * np.arange(5)
    scans = np.ones((2, 5, 3))
    with pytest.raises(ValueError):
        distortion.choose(delays, scans, 1e-3, applied=applied, code=code)


def test_settle_at_a_given_code_gives_its_error_rate(blocks):
    scanned = corner.scan(blocks, "long")
    best = corner.settle(scanned, scanned.delays[len(scanned.delays) // 2])
    other = corner.settle(scanned, best.choice.delay, code=(best.choice.code + 3) % 16)
    assert other.choice.code != best.choice.code
    assert other.choice.worst < best.choice.worst
    assert other.ber_exponent < best.ber_exponent


@pytest.mark.parametrize("order", [1, -1])
def test_common_delay_splits_two_corners(order):
    delays = 1e-12 * np.arange(7)
    early = np.array([0.02, 0.06, 0.10, 0.06, 0.02, 0.0, 0.0])
    late = np.array([0.0, 0.0, 0.02, 0.06, 0.10, 0.06, 0.02])
    corners = [(delays, np.stack([curve[:, None] * np.ones(3), 0.5 * curve[:, None] * np.ones(3)]), 0.01)
               for curve in (early, late)][::order]
    delay, margins = distortion.common_delay(corners)
    assert delay == pytest.approx(3e-12)
    assert list(margins) == pytest.approx([0.02, 0.02])


@pytest.mark.parametrize("order", [1, -1])
def test_common_delay_stays_near_every_corners_own_best(order):
    delays = 1e-12 * np.arange(10)
    wide = np.array([0.02, 0.04, 0.06, 0.08, 0.10, 0.12, 0.14, 0.16, 0.18, 0.20])
    narrow = np.array([0.0, 0.0, 0.0, 0.0, 0.06, 0.09, 0.10, 0.09, 0.06, 0.03])
    corners = [(delays, curve[None, :, None] * np.ones((1, 1, 3)), 0.0) for curve in (wide, narrow)][::order]
    assert distortion.common_delay(corners, reach=20e-12)[0] == pytest.approx(6e-12)
    delay, margins = distortion.common_delay(corners, reach=2e-12)
    assert delay == pytest.approx(7e-12)
    assert sorted(margins) == pytest.approx([0.045, 0.08])
    with pytest.raises(ValueError, match="own best"):
        distortion.common_delay(corners, reach=1e-12)
    with pytest.raises(ValueError, match="own best"):
        distortion.common_delay([(delays, wide[None, :, None] * np.ones((1, 1, 3)), 0.0),
                                 (delays, wide[None, ::-1, None] * np.ones((1, 1, 3)), 0.0)], reach=3e-12)


def test_common_delay_needs_overlapping_scans():
    scans = np.ones((1, 3, 3))
    with pytest.raises(ValueError):
        distortion.common_delay([(1e-12 * np.arange(3), scans, 0.0), (1e-12 * np.arange(5, 8), scans, 0.0)])
    with pytest.raises(ValueError):
        distortion.common_delay([])


def test_reach_finds_the_negative_margins_on_each_side():
    delays = np.arange(7.0)
    assert distortion.reach(delays, np.array([-1, 1, 2, 3, 2, -1, 1.0]), 3) == (2.0, 1.0)
    assert distortion.reach(delays, np.array([-1, 1, 2, -3, 2, -1, 1.0]), 3) == (0.0, 0.0)
    assert distortion.reach(delays, np.ones(7), 2) == (2.0, 4.0)


def test_scans_of_the_wrong_shape_raise():
    with pytest.raises(ValueError):
        distortion.choose(np.arange(3.0), np.ones((2, 3, 2)), 1e-3)
    with pytest.raises(ValueError):
        distortion.choose(np.arange(3.0), np.ones((2, 3, 3)), 1e-3, applied=9.0)


def test_delay_grid_spans_a_symbol_around_every_peak():
    edges = 1e-12 * np.arange(5000)
    folded = [np.exp(-((edges - peak) / 50e-12) ** 2) for peak in (1.2e-9, 1.5e-9)]
    delays = corner.delay_grid(edges, folded)
    assert delays[0] == pytest.approx(1.2e-9 + UI / 2 - UI)
    assert delays[-1] == pytest.approx(1.5e-9 + UI / 2 + UI)
    assert np.diff(delays) == pytest.approx(1e-12)
    assert corner.delay_grid(edges, folded, applied=3e-9)[-1] == pytest.approx(3e-9)


# statistics

def test_isi_distribution_of_two_cursors():
    values, probabilities = statistics.isi_distribution([0.1, 0.01], np.array([-3.0, -1, 1, 3]), 1e-3)
    assert probabilities.sum() == pytest.approx(1.0)
    assert values.size == 16
    assert np.allclose(probabilities, 1 / 16)
    assert values.max() == pytest.approx(0.33)
    assert np.sort(values)[1] == pytest.approx(-0.31)


def test_isi_distribution_has_the_variance_of_its_cursors():
    cursors = 0.05 * np.random.default_rng(4).standard_normal(40)
    values, probabilities = statistics.isi_distribution(cursors, LEVELS)
    assert np.sum(values * probabilities) == pytest.approx(0.0, abs=1e-6)
    variance = np.sum(values**2 * probabilities)
    assert variance == pytest.approx(np.mean(LEVELS**2) * np.sum(cursors**2), rel=1e-3)


def test_one_cursor_error_rate_is_the_gaussian_tail():
    # no ISI: six tails of Q(h / sigma) over four levels, one bit of two, so BER = 3/4 Q(h / sigma)
    cursors = np.array([0.6])
    half = (LEVELS[2] - LEVELS[1]) / 2 * 0.6
    sigma = 0.01
    rates, rate = statistics.log_error_rates(cursors, 0, np.zeros(1), LEVELS, noise=sigma, jitter=0.0)
    assert 10**rate == pytest.approx(0.75 * norm.sf(half / sigma), rel=1e-6)
    assert 10 ** rates[1] == pytest.approx(0.25 * norm.sf(half / sigma), rel=1e-6)


def test_off_centre_threshold_takes_the_worse_side():
    # one cursor, threshold 5 mV off centre: the near level's tail grows to Q((h - e) / sigma)
    cursors = np.array([0.6])
    half = (LEVELS[2] - LEVELS[1]) / 2 * 0.6
    rates, rate = statistics.log_off_centre_rates(cursors, 0, np.zeros(1), LEVELS, 5e-3, noise=0.01, jitter=0.0)
    near, far = norm.sf((half - 5e-3) / 0.01), norm.sf((half + 5e-3) / 0.01)
    assert 10 ** rates[1] == pytest.approx(0.125 * (near + far), rel=1e-6)
    assert 10 ** rate == pytest.approx(3 * 0.125 * (near + far), rel=1e-6)


def test_deep_tail_stays_finite():
    rates, rate = statistics.log_error_rates(np.array([0.6]), 0, np.zeros(1), LEVELS, noise=2e-3, jitter=0.0)
    half = (LEVELS[2] - LEVELS[1]) / 2 * 0.6
    assert -rate == pytest.approx(-np.log10(0.75) - norm.logsf(half / 2e-3) / np.log(10), rel=1e-6)
    assert -rate > 100


def test_jitter_is_referred_through_the_slope():
    levels = np.array([-3.0, -1, 1, 3])
    sigma = statistics.spreads([0.0, 2e9, 1e9], 1, levels, noise=0.0, jitter=1e-12)
    expected = 1e-12 * np.sqrt(levels**2 * 4e18 + 5 * 1e18)
    assert sigma == pytest.approx(expected)


def test_slope_with_one_cursor_matches_the_closed_form():
    sigma = np.hypot(2e-3, 4e-12 * 1e9 / 6)
    half = (LEVELS[2] - LEVELS[1]) / 2 * 0.6
    rates, _ = statistics.log_error_rates(np.array([0.6]), 0, np.array([1e9]), LEVELS, noise=2e-3, jitter=4e-12)
    inner = statistics.spreads([1e9], 0, LEVELS, 2e-3, 4e-12)[1]
    outer = statistics.spreads([1e9], 0, LEVELS, 2e-3, 4e-12)[3]
    assert 10 ** rates[0] == pytest.approx(0.125 * (norm.sf(half / inner) + norm.sf(half / outer)), rel=1e-6)
    assert inner == pytest.approx(sigma)
    assert outer == pytest.approx(np.hypot(2e-3, 4e-12 * 1e9 / 2))


def test_front_end_errors_match_the_statistical_estimate():
    cursors = np.zeros((16, 2, 4))
    cursors[:, :] = [0.02, 0.3, -0.06, 0.03]
    parameters = frontend.Parameters(
        corner="tt", route="long", source="test", delay=0.0, lsb=1e-3, zero=0.0, cubic=0.0, offsets=np.zeros(8),
        short_residual=0.0, noise=0.012, outer_scale=1.0, main=1, cursors=cursors, pad_cursors=np.zeros((2, 4)))
    rates, _ = statistics.log_error_rates(cursors[0, 0], 1, np.zeros(4), LEVELS, noise=0.012, jitter=0.0)
    front = frontend.FrontEnd(parameters, seed=11, symbols=frontend.prbs_symbols(15))
    # thresholds at the eye centres, 0.3 x (1/3, 0, -1/3) V
    result = front.decide([100, 0, -100, 0, 100, 0, -100, 0], 0, False, count=400000)
    thermometer = {3: (1, 1, 1), 1: (0, 1, 1), -1: (0, 0, 1), -3: (0, 0, 0)}
    expected = np.array([thermometer[level] for level in result.symbol])
    simulated = (result.decisions[:, :3] != expected).mean(axis=0) / 2
    assert simulated == pytest.approx(10 ** np.array(rates), rel=0.05)


def test_no_spread_raises():
    with pytest.raises(ValueError):
        statistics.log_error_rates(np.array([0.6]), 0, np.zeros(1), LEVELS, noise=0.0, jitter=0.0)


# block measurements

def test_synthetic_corner_runs_fast_and_names_its_source(result):
    assert "synthetic" in result.source
    assert result.aperture_points == 16
    assert result.aperture.gain == pytest.approx(0.98, rel=1e-3)
    assert result.span == link.SPAN
    # the synthetic skin loss exp(-k sqrt(j f)) has a tail with no end
    assert result.pulse_check < 0.01
    assert 2.9 < result.level_ratio < 3.0
    assert result.choice.worst > 0
    assert result.choice.eyes[0] == pytest.approx(result.choice.eyes[2])
    assert 10 < result.ber_exponent


def garble(path, value):
    record = synthetic.record()
    keys = path.split(".")
    target = record
    for key in keys[:-1]:
        target = target[key]
    if value is KeyError:
        del target[keys[-1]]
    else:
        target[keys[-1]] = value(target[keys[-1]]) if callable(value) else value
    return record


@pytest.mark.parametrize("path, value", [
    ("corner", "nokit"),
    ("source", ""),
    ("vdd", KeyError),
    ("vdd", float("nan")),
    ("freq_hz", lambda freq: freq[:-1]),
    ("freq_hz", lambda freq: [f * 1.0001 if i == 5 else f for i, f in enumerate(freq)]),
    ("freq_hz", lambda freq: [f + 1e6 for f in freq]),
    ("freq_hz", lambda freq: [2 * f for f in freq]),
    ("freq_hz", lambda freq: freq[:700]),
    ("channel.long.re", lambda values: values[:-1]),
    ("channel.short.im", KeyError),
    ("channel.long.im", lambda values: [None] + values[1:]),
    ("channel.long.re", lambda values: [0.0] + values[1:]),
    ("ctle.re", lambda rows: rows[:3] + [[0.0] + rows[3][1:]] + rows[4:]),
    ("ctle.codes", list(range(15))),
    ("ctle.re", lambda rows: rows[:15]),
    ("ctle.im", lambda rows: [rows[0][:-1]] + rows[1:]),
    ("ctle_dc.input_v", lambda values: values[::-1]),
    ("ctle_dc.input_v", lambda values: [v / 2 for v in values]),
    ("ctle_dc.output_v", lambda values: values[:-1]),
    ("ctle_dc.code", 16),
    ("aperture.offset_s", lambda values: values[:15]),
    ("aperture.offset_s", lambda values: values[::-1]),
    ("aperture.hs_per_s", lambda values: values[:-1] + ["x"]),
    ("aperture.impulse_width_s", 0.0),
    ("dac.threshold_v", KeyError),
    ("dac.threshold_v", lambda values: values[:3]),
    ("dac.codes", [-256, -33, 33]),
    ("dac.codes", [-33, 33, -256, 255]),
    ("dac.threshold_v", lambda values: values[:3] + [float("nan")]),
    ("dac.threshold_v", lambda values: values[::-1]),
    ("dac.zero_v", KeyError),
    ("short_residual", "small"),
])
def test_garbled_block_measurements_raise(path, value):
    with pytest.raises(ValueError):
        inputs.validate(garble(path, value))


def test_block_measurements_without_the_top_code_fail():
    record = synthetic.record("tt")
    record["dac"]["codes"] = record["dac"]["codes"][:3]
    record["dac"]["threshold_v"] = record["dac"]["threshold_v"][:3]
    with pytest.raises(ValueError, match="dac.codes"):
        inputs.validate(record)
    del record["dac"]["codes"]
    with pytest.raises(ValueError, match="dac.codes"):
        inputs.validate(record)


def test_source_may_name_command_corner_and_netlist():
    record = synthetic.record("ss")
    record["source"] = {"command": "python3 -m drupa4.blocks --corner ss", "corner": "ss", "netlist": "schematic"}
    assert inputs.validate(record).source == "schematic at ss, python3 -m drupa4.blocks --corner ss"
    record["source"]["corner"] = "tt"
    with pytest.raises(ValueError):
        inputs.validate(record)
    del record["source"]["netlist"]
    with pytest.raises(ValueError):
        inputs.validate(record)


def test_block_files_missing_or_not_json_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        inputs.read(tmp_path / "absent.json")
    with pytest.raises(ValueError):
        inputs.read(CASES / "blocks_truncated.json")
    with pytest.raises(ValueError):
        inputs.validate([1, 2, 3])


def test_unknown_route_raises(blocks):
    with pytest.raises(ValueError):
        corner.evaluate(blocks, "nokit")


# front end

def flat_parameters(taps=3, main=1, offsets=None, noise=0.0, residual=0.0, lsb=2e-3):
    cursors = np.zeros((16, 2, taps))
    for code in range(16):
        cursors[code, :, main] = 0.3 + 0.01 * code
    pad = np.zeros((2, taps))
    pad[:, main] = 0.9
    return frontend.Parameters(
        corner="tt", route="long", source="test", delay=1.7e-9, lsb=lsb, zero=lsb / 2, cubic=0.0,
        offsets=np.zeros(8) if offsets is None else np.asarray(offsets, float), short_residual=residual,
        noise=noise, outer_scale=1.0, main=main, cursors=cursors, pad_cursors=pad)


@pytest.mark.parametrize("tap", [0, 2])
def test_prbs_eye_of_one_cursor_before_or_after(tap):
    parameters = flat_parameters()
    parameters.cursors[5, :, tap] = 0.02
    inner = link.SWING / 6
    # every pair of neighbouring levels comes by in a PRBS7, so the worst case is reached
    assert frontend.prbs_eye(parameters, 5) == pytest.approx(2 * inner * (0.35 - 3 * 0.02))
    assert frontend.prbs_eye(parameters, 0) == pytest.approx(2 * inner * 0.3)


def test_pattern_eye_without_a_level_fails():
    with pytest.raises(ValueError, match="no"):
        frontend.pattern_eye(flat_parameters(), 0, [3, 1, -1, 3, 1, -1], 2)


def test_front_end_decides_a_clean_eye_and_decodes_gray():
    parameters = flat_parameters()
    symbols = [3, -1, 1, -3, 3, 3, 1, -1]
    front = frontend.FrontEnd(parameters, seed=1, symbols=iter(symbols * 4))
    # thresholds at the eye centres for code 0: 0.3 x (1/3, 0, -1/3) V less half an LSB, in codes
    codes = [50 - 1, -1, -50 - 1, -1] * 2
    result = front.decide(codes, 0, False, count=8)
    assert list(result.phase) == [0, 1] * 4
    sent = list(result.symbol)
    assert sent == (symbols * 4)[1:9]
    assert list(result.slicer_input) == pytest.approx([0.3 * level / 6 for level in sent])
    thermometer = {3: (1, 1, 1), 1: (0, 1, 1), -1: (0, 0, 1), -3: (0, 0, 0)}
    assert [tuple(row[:3]) for row in result.decisions] == [thermometer[level] for level in sent]
    levels = [transmitter.gray_level(msb, lsb) for msb, lsb in zip(result.msb, result.lsb)]
    assert levels == sent


def test_front_end_places_thresholds_through_the_cubic_term():
    # top symbol at 0.3 x 0.5 = 150 mV; code 72 sits at 1 + 2 x 72 = 145 mV on the line and
    # 145 + 2 x 72^3 x 1.5e-6 = 146.1 mV bent, code 74 at 149 and 150.2 mV
    parameters = flat_parameters(lsb=2e-3)
    for cubic, expected in ((0.0, 1), (1.5e-6, 0)):
        bent = replace(parameters, cubic=cubic)
        front = frontend.FrontEnd(bent, seed=1, symbols=iter([3] * 6))
        assert list(front.decide([74] * 8, 0, False, count=2).decisions[:, 0]) == [expected] * 2
    front = frontend.FrontEnd(replace(parameters, cubic=1.5e-6), seed=1, symbols=iter([3] * 6))
    assert list(front.decide([72] * 8, 0, False, count=2).decisions[:, 0]) == [1, 1]


def test_front_end_follows_the_source_in_order():
    parameters = flat_parameters(taps=4, main=2)
    source = list(transmitter.symbols(40))
    front = frontend.FrontEnd(parameters, seed=0, symbols=iter(source))
    first = front.decide([0] * 8, 0, False, count=5)
    second = front.decide([0] * 8, 0, False, count=5)
    received = list(first.symbol) + list(second.symbol)
    assert received == source[1:11]
    assert list(second.phase) == [1, 0, 1, 0, 1]


def test_front_end_sums_each_cursor_with_its_own_symbol():
    parameters = flat_parameters(taps=3, main=1)
    parameters.cursors[:, :, 0] = 0.05
    parameters.cursors[:, :, 2] = -0.1
    source = [3, 1, -1, -3, 1, 3, -3, -1, 1]
    front = frontend.FrontEnd(parameters, seed=0, symbols=iter(source))
    result = front.decide([0] * 8, 2, False, count=6)
    volts = np.array(source) / 6
    expected = [0.05 * volts[k + 2] + 0.32 * volts[k + 1] - 0.1 * volts[k] for k in range(6)]
    assert list(result.slicer_input) == pytest.approx(expected)
    assert list(result.symbol) == source[1:7]


def test_slicer_samples_match_the_front_end():
    parameters = flat_parameters(taps=4, main=1)
    parameters.cursors[:, 0, 0] = 0.05
    parameters.cursors[:, 1, 0] = 0.02
    parameters.cursors[:, :, 2] = -0.1
    parameters.cursors[:, :, 3] = 0.03
    source = list(transmitter.symbols(60))
    front = frontend.FrontEnd(parameters, seed=0, symbols=iter(source))
    decided = front.decide([0] * 8, 7, False, count=50)
    samples = frontend.slicer_samples(parameters, source, 7)
    assert list(decided.slicer_input) == pytest.approx(list(samples[2:52]))
    # idle line before the first symbol: 0.05 a[1] + 0.37 a[0], then 0.02 a[2] + 0.37 a[1] - 0.1 a[0]
    volts = np.array(source) / 6
    assert samples[0] == pytest.approx(0.05 * volts[1] + 0.37 * volts[0])
    assert samples[1] == pytest.approx(0.02 * volts[2] + 0.37 * volts[1] - 0.1 * volts[0])


def test_short_en_passes_the_residual_and_the_offset():
    offsets = [0.04, -0.03, 0.0, 0.0, 0.0, 0.0, 0.0, 0.08]
    parameters = flat_parameters(offsets=offsets, residual=0.02)
    front = frontend.FrontEnd(parameters, seed=3, symbols=frontend.constant_symbols(3))
    result = front.decide([19, -16, -1, 0, 0, 0, 0, 39], 15, True, count=2)
    assert list(result.slicer_input) == pytest.approx([0.02 * 0.9 * 0.5] * 2)
    # hi_e: 9 mV + 40 mV against 39 mV (1); mid_e: 9 - 30 = -21 mV against -31 mV (1)
    # roam_o: 9 + 80 = 89 mV against 79 mV (1)
    assert list(result.decisions[0]) == [1, 1, 1, 1]
    front = frontend.FrontEnd(parameters, seed=3, symbols=frontend.constant_symbols(3))
    result = front.decide([25, -10, 10, 0, 0, 0, 0, 45], 15, True, count=2)
    assert list(result.decisions[0]) == [0, 0, 0, 1]
    assert list(result.decisions[1][3:]) == [0]


def test_noise_is_seeded_and_has_its_rms():
    parameters = flat_parameters(noise=2e-3, residual=0.0)
    flips = []
    for seed in (5, 5, 6):
        front = frontend.FrontEnd(parameters, seed=seed, symbols=frontend.constant_symbols(1))
        decisions = front.decide([-1] * 8, 0, True, count=20000).decisions
        flips.append(decisions)
    assert np.array_equal(flips[0], flips[1])
    assert not np.array_equal(flips[0], flips[2])
    # threshold -1 LSB + 1/2 LSB = -1 mV against 2 mV rms: P(1) = P(n > -1 mV) = 0.6915
    assert flips[0].mean() == pytest.approx(norm.sf(-0.5), abs=0.01)


def test_block_calls_match_one_long_call():
    parameters = flat_parameters(noise=2e-3)
    whole = frontend.FrontEnd(parameters, seed=9, symbols=frontend.prbs_symbols(7))
    split = frontend.FrontEnd(parameters, seed=9, symbols=frontend.prbs_symbols(7))
    long_run = whole.decide([0] * 8, 4, False, count=32).decisions
    pieces = np.concatenate([split.decide([0] * 8, 4, False, count=16).decisions for _ in range(2)])
    assert np.array_equal(long_run, pieces)


def test_loads_reassemble_to_the_symbols_sent():
    parameters = flat_parameters()
    front = frontend.FrontEnd(parameters, seed=2, symbols=frontend.prbs_symbols(7))
    codes = [49, -1, -51, -1, 49, -1, -51, 150]
    words, sent = [], []
    for _ in range(6):
        loaded, decisions = front.load(codes, 0, False)
        words.append(loaded)
        sent += list(decisions.symbol)
    bits = [[(word >> i) & 1 for i in range(8)] for word in [w.data_e for w in words]]
    odd = [[(word >> i) & 1 for i in range(8)] for word in [w.data_o for w in words]]
    assert list(compare.assemble(bits, odd)) == sent
    # error slicers: even at the mid threshold follows the msb of the newest even symbol, odd parked high
    assert [w.err_e for w in words] == [int(level > 0) for level in sent[6::8]]
    assert [w.err_o for w in words] == [0] * 6


def test_load_needs_an_even_start():
    front = frontend.FrontEnd(flat_parameters(), seed=0, symbols=frontend.constant_symbols(1))
    front.decide([0] * 8, 0, False, count=1)
    with pytest.raises(ValueError):
        front.load([0] * 8, 0, False)


@pytest.mark.parametrize("codes, ctle_code, count", [
    ([0] * 7, 0, 1),
    ([0] * 7 + [256], 0, 1),
    ([0] * 7 + [-257], 0, 1),
    ([0.5] * 8, 0, 1),
    ([0] * 8, 16, 1),
    ([0] * 8, -1, 1),
    ([0] * 8, 0, 0),
])
def test_front_end_rejects_bad_codes(codes, ctle_code, count):
    front = frontend.FrontEnd(flat_parameters(), seed=0, symbols=frontend.constant_symbols(1))
    with pytest.raises(ValueError):
        front.decide(codes, ctle_code, False, count)


def test_later_calls_still_check_codes_and_symbols():
    front = frontend.FrontEnd(flat_parameters(), seed=0, symbols=iter([1] * 20 + [2] + [1] * 20))
    front.decide([5] * 8, 0, False, count=8)
    with pytest.raises(ValueError):
        front.decide([5] * 7 + [256], 0, False, count=8)
    with pytest.raises(ValueError):
        front.decide(np.array([5] * 8, dtype=float), 0, False, count=8)
    front.decide([5] * 8, 0, False, count=8)
    with pytest.raises(ValueError, match="PAM4"):
        front.decide([5] * 8, 0, False, count=8)


def test_symbol_sources():
    with pytest.raises(ValueError):
        frontend.constant_symbols(2)
    with pytest.raises(ValueError):
        frontend.FrontEnd(flat_parameters(), seed=0, symbols=iter([1]))
    with pytest.raises(ValueError):
        frontend.FrontEnd(flat_parameters(), seed=0, symbols=iter([1, 2, 1, 1]))
    stream = frontend.prbs_symbols(7)
    first = [next(stream) for _ in range(254)]
    assert first[:127] == first[127:] == list(transmitter.symbols(127))


def test_prbs15_is_maximal_length():
    bits = transmitter.prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384
    for divisor in (7, 31, 151):
        period = 32767 // divisor
        assert not np.array_equal(bits[:period], bits[period:2 * period])
    symbols = transmitter.symbols(32767, order=15)
    assert len(set(zip(symbols[1:], symbols[:-1]))) == 16
    with pytest.raises(ValueError):
        transmitter.symbols(4, order=9)


# parameter sets

def test_parameter_set_round_trip(tmp_path, blocks, result):
    offsets = 1e-3 * np.arange(-4, 4)
    parameters = frontend.build(result, blocks, offsets=offsets)
    assert parameters.cursors.shape[:2] == (16, 2)
    assert np.array_equal(parameters.cursors[:, 0], parameters.cursors[:, 1])
    assert parameters.cursors[result.choice.code, 0, parameters.main] == pytest.approx(result.cursors[result.main])
    path = tmp_path / "set.json"
    frontend.write(path, parameters, "python3 -m drupa4.model --blocks x.json")
    text = path.read_text()
    assert "generated by python3 -m drupa4.model --blocks x.json" in text
    back = frontend.read(path)
    assert back.main == parameters.main
    assert back.lsb == parameters.lsb
    assert back.cubic == parameters.cubic == blocks.cubic
    assert np.allclose(back.cursors, parameters.cursors, rtol=1e-5, atol=1e-12)
    assert np.allclose(back.offsets, offsets)


def test_kept_taps_drop_tails_up_to_their_sum():
    rows = np.array([[0.001, 0.002, 1.0, 0.3, 0.002, 0.002, 0.001],
                     [0.0, 0.001, 0.8, 0.2, 0.001, 0.003, 0.002]])
    # largest magnitudes 0.001 0.002 (main) 0.3 0.002 0.003 0.002: from the outside in, the leading sums
    # are 0.001 and 0.003, the trailing 0.002, 0.005 and 0.007
    assert frontend.kept_taps(rows, 2, fraction=2.5e-3) == (1, 5)
    assert frontend.kept_taps(rows, 2, fraction=5e-3) == (2, 4)
    assert frontend.kept_taps(rows, 2, fraction=0.0) == (0, 6)
    assert frontend.kept_taps(rows, 2, fraction=1.0) == (2, 2)


def test_pad_cursors_line_up_with_the_slicer_cursors(blocks):
    short = corner.evaluate(blocks, "short")
    parameters = frontend.build(short, blocks)
    time, pad = link.pulse_response(blocks.freq, blocks.channels["short"])
    edges, folded = latch.linear_front_end(time, pad, short.aperture)
    cursors, main = latch.ideal_sampler(edges, folded, short.choice.delay)
    for index, value in enumerate(parameters.pad_cursors[0]):
        assert value == pytest.approx(cursors[main + index - parameters.main], abs=1e-12)
    assert int(np.argmax(parameters.pad_cursors[0])) == parameters.main


def test_skew_moves_the_odd_phase(blocks, result):
    parameters = frontend.build(result, blocks, skew=20e-12)
    cursors, main = latch.ideal_sampler(result.edges, result.folded[3], result.choice.delay + 20e-12)
    first = main - parameters.main
    assert np.allclose(parameters.cursors[3, 1], cursors[first:first + parameters.cursors.shape[2]])
    assert not np.allclose(parameters.cursors[3, 0], parameters.cursors[3, 1])


@pytest.mark.parametrize("key, value", [
    ("generated", None),
    ("channels", list(reversed(frontend.CHANNELS))),
    ("cursors_v", [[[0.1, 0.2]] * 2] * 15),
    ("main", 9999),
    ("main", True),
    ("lsb_v", 0.0),
    ("cubic", None),
    ("cubic", "1e-6"),
    ("cubic", float("nan")),
    ("cubic", -6e-6),
    ("offsets_v", [0.0] * 7),
    ("pad_cursors_v", [[0.1]]),
    ("noise_v", "2 mV"),
    ("cursors_v", None),
])
def test_garbled_parameter_sets_raise(key, value):
    record = json.loads((CASES / "frontend_synthetic_tt_long.json").read_text())
    if value is None:
        del record[key]
    else:
        record[key] = value
    with pytest.raises(ValueError):
        frontend.validate(record)


def test_committed_parameter_set_reads_and_says_how_it_was_made():
    parameters = frontend.read(CASES / "frontend_synthetic_tt_long.json")
    assert "synthetic" in parameters.source
    record = json.loads((CASES / "frontend_synthetic_tt_long.json").read_text())
    assert record["generated"].startswith("generated by python3 -m drupa4.model")
    with pytest.raises(FileNotFoundError):
        frontend.read(CASES / "absent.json")


# command line

def test_command_prints_the_figures(tmp_path, capsys):
    blocks = tmp_path / "blocks.json"
    blocks.write_text(json.dumps(synthetic.record()))
    assert command.main(["--blocks", str(blocks), "--delay", "1770"]) == 0
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("hs_points", "best_code", "best_delay_ps", "eye_hi_mv", "eye_mid_mv", "eye_lo_mv",
                 "eye_worst_40ns_mv", "ber_exponent", "margin_mv", "cpu_s"):
        assert name in printed
    assert printed["hs_points"] == "16"
    assert float(printed["span_ns"]) == pytest.approx(1e9 * link.SPAN)
    assert float(printed["eye_worst_40ns_mv"]) != pytest.approx(float(printed["eye_worst_mv"]), abs=1e-3)
    assert float(printed["delay_ps"]) == pytest.approx(1770)
    assert float(printed["cpu_s"]) < 60


def test_command_over_corners_prints_one_delay(tmp_path, capsys):
    paths = []
    for name in ("tt", "ss"):
        paths.append(tmp_path / f"{name}.json")
        paths[-1].write_text(json.dumps(synthetic.record(name)))
    assert command.main(["--blocks", *map(str, paths)]) == 0
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines() if " = " in line)
    delay = float(printed["phase_delay_ps"])
    assert float(printed["delay_ps_tt"]) == pytest.approx(delay)
    assert float(printed["delay_ps_ss"]) == pytest.approx(delay)
    assert "margin_mv_ss" in printed
    with pytest.raises(ValueError):
        command.main(["--blocks", str(paths[0]), str(paths[0])])


def test_command_sums_the_span_it_is_given(tmp_path, capsys):
    blocks = tmp_path / "blocks.json"
    blocks.write_text(json.dumps(synthetic.record()))
    assert command.main(["--blocks", str(blocks), "--delay", "1770", "--span", "40"]) == 0
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["span_ns"]) == pytest.approx(40)
    assert float(printed["eye_worst_mv"]) == pytest.approx(float(printed["eye_worst_40ns_mv"]), abs=1e-9)
    with pytest.raises(ValueError):
        command.main(["--blocks", str(blocks), "--span", "0"])


def test_command_without_blocks_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        command.main(["--blocks", str(tmp_path / "absent.json")])


def test_model_plots_are_drawn(tmp_path, blocks, result):
    from drupa4 import plots
    assert plots.model_pulse(result, blocks, tmp_path / "pulse.png").stat().st_size > 0
    assert plots.model_eye(result, tmp_path / "eye.png", points=3, voltages=11).stat().st_size > 0
    assert plots.model_bathtub(result, tmp_path / "bathtub.png", points=3).stat().st_size > 0


class JoinedLineFrontEnd:
    """The front end's first formulation, which joined the line anew on every call."""

    def __init__(self, parameters, seed, symbols):
        self.parameters = parameters
        self.random = np.random.default_rng(seed)
        self.source = iter(symbols)
        self.line = self._draw(parameters.cursors.shape[2] - 1)
        self.volts = parameters.volts(self.line)
        self.index = 0

    def _draw(self, count):
        return np.fromiter(itertools.islice(self.source, count), dtype=int)

    def decide(self, codes, ctle_code, short_en, count=1):
        codes = np.asarray(codes)
        parameters = self.parameters
        taps = parameters.cursors.shape[2]
        drawn = self._draw(count)
        self.line = np.concatenate([self.line, drawn])
        self.volts = np.concatenate([self.volts, parameters.volts(drawn)])
        windows = np.lib.stride_tricks.sliding_window_view(self.volts, taps)[:, ::-1]
        phase = (self.index + np.arange(count)) % 2
        if short_en:
            cursors = parameters.short_residual * parameters.pad_cursors[phase]
        else:
            cursors = parameters.cursors[int(ctle_code)][phase]
        slicer_input = np.einsum("ij,ij->i", windows, cursors)
        symbol = self.line[taps - 1 - parameters.main:taps - 1 - parameters.main + count]

        channel = 4 * phase[:, None] + np.arange(len(frontend.SLICERS))[None, :]
        noise = parameters.noise * self.random.standard_normal((count, len(frontend.SLICERS)))
        inputs = slicer_input[:, None] + parameters.offsets[channel] + noise
        thresholds = latch.threshold(codes[channel], parameters.lsb, parameters.zero, parameters.cubic)
        decisions = latch.decide(inputs, thresholds)

        self.line = self.line[count:]
        self.volts = self.volts[count:]
        self.index += count
        return frontend.Decisions(phase, symbol, slicer_input, decisions)


@pytest.mark.parametrize("name", ["frontend_synthetic_tt_long", "frontend_synthetic_ss_short"])
def test_front_end_repeats_the_joined_line_bit_for_bit(name):
    parameters = frontend.read(CASES / f"{name}.json")
    parameters = replace(parameters, offsets=np.random.default_rng(4).uniform(-0.04, 0.04, 8))
    front = frontend.FrontEnd(parameters, seed=12, symbols=frontend.prbs_symbols(15))
    joined = JoinedLineFrontEnd(parameters, seed=12, symbols=frontend.prbs_symbols(15))
    steps = np.random.default_rng(8)
    codes = steps.integers(-40, 40, 8)
    flips = 0
    for call in range(3000):
        # codes mostly held, as the logic holds them, with short and odd-length calls among the loads
        if steps.random() < 0.2:
            codes = np.clip(codes + steps.integers(-3, 4, 8), -256, 255)
        ctle_code = int(steps.integers(0, 16)) if steps.random() < 0.05 else 7
        short_en = steps.random() < 0.03
        count = int(steps.choice([8, 8, 8, 1, 3, 12]))
        new, old = (model.decide(codes, ctle_code, short_en, count) for model in (front, joined))
        for field in ("phase", "symbol", "slicer_input", "decisions"):
            assert np.array_equal(getattr(new, field), getattr(old, field)), f"{field} differs at call {call}"
            assert getattr(new, field).dtype == getattr(old, field).dtype
        flips += int(np.count_nonzero(np.diff(new.decisions[:, 1])))
    assert front.random.bit_generator.state == joined.random.bit_generator.state
    assert front.index == joined.index
    # noise near the thresholds must have flipped decisions, or the comparison proves little
    assert flips > 1000


# the model bench's figures at the trained code

@pytest.mark.parametrize("step", [0, 2, -2])
def test_trained_figures_at_the_fixed_delay(blocks, step):
    scanned = corner.scan(blocks, "long", lane.CLOCK_DELAY_LONG)
    best = corner.settle(scanned, lane.CLOCK_DELAY_LONG)
    parameters = frontend.build(best, blocks)
    figures = model_bench.trained_figures(scanned, lane.CLOCK_DELAY_LONG, best.choice.code + step, parameters)
    assert figures["model_prbs_eye_mv"] == pytest.approx(1e3 * frontend.prbs_eye(parameters, best.choice.code))
    assert figures["trained_prbs_eye_mv"] == pytest.approx(
        1e3 * frontend.prbs_eye(parameters, best.choice.code + step))
    assert figures["trained_code_above_model"] == step
    trained = corner.settle(scanned, lane.CLOCK_DELAY_LONG, code=best.choice.code + step)
    assert figures["trained_eye_worst_mv"] == pytest.approx(1e3 * trained.choice.worst)
    assert figures["ber_exponent"] == pytest.approx(trained.ber_exponent)
    if step:
        assert figures["trained_eye_worst_mv"] < 1e3 * best.choice.worst
        assert figures["ber_exponent"] < best.ber_exponent


def test_trained_figures_without_a_fixed_delay_take_the_own_best(blocks):
    scanned = corner.scan(blocks, "short")
    own = corner.settle(scanned)
    figures = model_bench.trained_figures(scanned, None, own.choice.code, frontend.build(own, blocks))
    assert figures["trained_code_above_model"] == 0
    assert figures["trained_eye_worst_mv"] == pytest.approx(1e3 * own.choice.worst)
    assert figures["ber_exponent"] == pytest.approx(own.ber_exponent)
