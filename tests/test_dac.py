import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dac  # noqa: E402
from drupa4 import slicer_deck as bench  # noqa: E402


def window(code, level, difference, decision, readout=True):
    return dac.Window(code, level, difference, decision, readout)


class LinearChannel:
    """A channel whose held difference is gain (level - threshold) + flip, deciding 1 above flip."""

    def __init__(self, thresholds, gain=0.6, flip=0.4e-3):
        self.thresholds = thresholds
        self.gain = gain
        self.flip = flip
        self.plans = []

    def __call__(self, corner, folder, plan, name):
        self.plans.append(plan)
        results = {}
        for prefix, windows in plan.items():
            results[prefix] = []
            for code, level, readout in windows:
                difference = self.gain * (level - self.thresholds[code]) + self.flip
                results[prefix].append(window(code, level, difference, int(difference > self.flip), readout))
        return results


def drive(search, thresholds, echo=0.0):
    """Decide every window of a sample search on a channel that flips at its code's threshold.

    A window keeps echo times the difference between the level before it and its own.
    """
    previous = None
    for index, code in enumerate(search.codes):
        level = search.level(index)
        held = level if previous is None else level + echo * (previous - level)
        search.record(index, int(held > thresholds[code]))
        previous = level
    return search.finish()


def linear_thresholds(lsb=2.2e-3, offset=3e-3):
    return {code: offset + lsb * (code + 0.5) for code in range(-256, 256)}


def linear_currents(unit=-0.84e-6):
    return {code: unit * code for code in range(-256, 256)}


def test_boundaries_are_every_multiple_of_32_in_offset_binary():
    pairs = dac.boundary_pairs()
    assert len(pairs) == 15
    assert pairs[0] == (-225, -224)
    assert (-1, 0) in pairs
    assert pairs[-1] == (223, 224)
    assert all((high + 256) % 32 == 0 and high - low == 1 for low, high in pairs)


def test_currents_are_placed_in_signed_order():
    words = [float(k) for k in range(512)]
    positive = [1e-6 * k for k in range(512)]
    negative = [0.0] * 512
    currents = dac.currents_by_code(words, positive, negative)
    assert currents[0] == 0.0
    assert currents[255] == pytest.approx(255e-6)
    assert currents[-1] == pytest.approx(511e-6)
    assert currents[-256] == pytest.approx(256e-6)


def test_currents_subtract_the_negative_side():
    words = [float(k) for k in range(512)]
    currents = dac.currents_by_code(words, [2e-6] * 512, [5e-6] * 512)
    assert currents[7] == pytest.approx(-3e-6)


def test_currents_reject_a_short_or_garbled_sweep():
    words = [float(k) for k in range(512)]
    with pytest.raises(bench.BenchError, match="512"):
        dac.currents_by_code(words[:511], [0.0] * 511, [0.0] * 511)
    with pytest.raises(bench.BenchError, match="not a code word"):
        dac.currents_by_code(words[:-1] + [510.5], [0.0] * 512, [0.0] * 512)
    with pytest.raises(bench.BenchError, match="repeats"):
        dac.currents_by_code(words[:-1] + [3.0], [0.0] * 512, [0.0] * 512)


def unit_group_currents(seed=3):
    """A DAC whose binary units and segments each carry their own current, as signed code to amperes."""
    rng = numpy.random.default_rng(seed)
    binary = [-0.95e-6 * (1 << bit) * (1 + 0.05 * rng.standard_normal()) for bit in range(5)]
    segments = [-0.95e-6 * 32 * (1 + 0.02 * rng.standard_normal()) for _ in range(15)]
    currents = {}
    for word in range(512):
        whole, rest = divmod(word, 32)
        currents[word - 256] = 2.5e-6 + sum(segments[:whole]) + sum(
            step for bit, step in enumerate(binary) if rest >> bit & 1)
    return currents


def test_static_points_hold_every_boundary_and_the_clocked_codes():
    codes = dac.static_points()
    assert len(codes) == len(set(codes)) == 38
    assert codes == sorted(codes)
    for low, high in dac.boundary_pairs():
        assert low in codes and high in codes
    assert {-256, -255, -254, -252, -248, -240, 255, *dac.NEAR_CODES, *dac.LSB_CODES} <= set(codes)


def test_superposition_rebuilds_every_code_of_a_unit_group_dac():
    exact = unit_group_currents()
    currents, residual = dac.superposed({code: exact[code] for code in dac.static_points()})
    assert residual < 1e-15
    assert len(currents) == 512
    assert max(abs(currents[code] - exact[code]) for code in range(-256, 256)) < 1e-15


def test_superposition_keeps_a_measured_code_and_reports_its_miss():
    exact = unit_group_currents()
    measured = {code: exact[code] for code in dac.static_points()}
    measured[-33] += 0.3e-6
    measured[31] -= 0.1e-6
    currents, residual = dac.superposed(measured)
    assert residual == pytest.approx(0.3e-6)
    assert currents[-33] == measured[-33]
    assert currents[-34] == pytest.approx(exact[-34])
    assert currents[30] == pytest.approx(exact[30])


def test_superposition_needs_every_unit_group():
    exact = unit_group_currents()
    for code in (-256, -248, 64):
        measured = {key: value for key, value in exact.items() if key in dac.static_points() and key != code}
        with pytest.raises(bench.BenchError, match="no static current"):
            dac.superposed(measured)


def test_listed_currents_follow_the_sweep_and_reject_a_wrong_word():
    codes = [-256, -1, 0, 255]
    words = [256.0, 511.0, 0.0, 255.0]
    currents = dac.listed_currents(codes, words, [1e-6, 2e-6, 3e-6, 4e-6], [4e-6, 3e-6, 2e-6, 1e-6])
    assert currents == {-256: pytest.approx(-3e-6), -1: pytest.approx(-1e-6), 0: pytest.approx(1e-6),
                        255: pytest.approx(3e-6)}
    with pytest.raises(bench.BenchError, match="not 4"):
        dac.listed_currents(codes, words[:3], [0.0] * 3, [0.0] * 3)
    with pytest.raises(bench.BenchError, match="word 0.0 where code -1"):
        dac.listed_currents(codes, [256.0, 0.0, 511.0, 255.0], [0.0] * 4, [0.0] * 4)


def test_static_deck_of_listed_codes_sets_their_words(tmp_path, monkeypatch):
    monkeypatch.setattr(dac, "bias", lambda corner, folder: "* bias")
    text = dac.static_deck("tt", tmp_path, 1, [-256, -1, 0, 33])
    assert "bword word 0 v = pwl(v(index), 0, 256, 1, 511, 2, 0, 3, 33)" in text
    assert "dc vindex 0 3 1" in text
    assert "wrdata static_codes.txt v(word) i(vholdp) i(vholdn)" in text
    assert "vword" not in text
    assert "dc vword 0 511 1" in dac.static_deck("tt", tmp_path, 1)
    assert "blineseg7 sseg7_source 0 v = pwl(v(index), 0, 0, 1, 0, 2, 1.8, 3, 1.8)" in text
    assert "blinebin0 sbin0_source 0 v = pwl(v(index), 0, 0, 1, 1.8, 2, 0, 3, 1.8)" in text


def test_static_sweep_of_every_word_sets_the_lines_of_its_signed_code(tmp_path, monkeypatch):
    monkeypatch.setattr(dac, "bias", lambda corner, folder: "* bias")
    text = dac.static_deck("tt", tmp_path, 1)
    # words 0 to 255 are codes 0 to 255, words 256 to 511 codes -256 to -1
    assert "blineseg7 sseg7_source 0 v = pwl(v(word), 0, 1.8, 255, 1.8, 256, 0, 511, 0)" in text
    assert "blineseg8 sseg8_source 0 v = pwl(v(word), 0, 0, 31, 0, 32, 1.8, 255, 1.8, 256, 0, 511, 0)" in text
    assert "rlineseg8 sseg8_source sseg8 1k" in text
    assert "xc0tdac sseg0 sseg1" in text


def test_step_points_keep_every_value_at_its_index():
    assert dac.step_points([0, 0, 1, 1, 0]) == [(0, 0), (1, 0), (2, 1), (3, 1), (4, 0)]
    assert dac.step_points([1, 1, 1]) == [(0, 1), (2, 1)]
    assert dac.step_points([1]) == [(0, 1), (1, 1)]
    with pytest.raises(bench.BenchError):
        dac.swept_lines(1.8, "index", [0, 300])


def test_superposition_residual_is_read_in_mean_steps_and_limited():
    currents = linear_currents()
    assert dac.superposition_lsb(currents, 0.21e-6) == pytest.approx(0.25, abs=1e-9)
    assert dac.superposition_lsb({255: 1e-4, -256: 0.0}, 1e-4 / 511 * 0.1) == pytest.approx(0.1)
    with pytest.raises(bench.BenchError, match="do not add up"):
        dac.superposition_lsb(currents, 0.22e-6)
    with pytest.raises(bench.BenchError, match="does not change"):
        dac.superposition_lsb({255: 1e-6, -256: 1e-6}, 0.0)


def test_schedule_settles_longer_after_a_far_jump():
    windows = dac.schedule({-256: [0.1, 0.2], -225: [0.3, 0.4], 255: [0.5, 0.6]})
    codes = [code for code, _, _ in windows]
    assert codes.count(-256) == dac.WARMUP + 2
    assert codes.count(-225) == dac.SETTLE + 2
    assert codes.count(255) == dac.SETTLE_FAR + 2
    assert [readout for code, _, readout in windows if code == -225] == [False] * dac.SETTLE + [True, True]
    assert windows[-1] == (255, 0.6, True)


def test_steps_and_reversals_in_signed_order():
    thresholds = {-1: -1.0e-3, 0: 1.2e-3, 1: 1.1e-3, 2: 3.3e-3}
    found = dac.steps(thresholds)
    assert found[(-1, 0)] == pytest.approx(2.2e-3)
    assert found[(0, 1)] == pytest.approx(-0.1e-3)
    assert dac.reversed_steps(found) == {(0, 1)}
    assert dac.steps(thresholds, [(1, 2)]) == {(1, 2): pytest.approx(2.2e-3)}
    with pytest.raises(bench.BenchError):
        dac.steps({5: 0.0, 9: 1.0})


def test_lsb_known_answer_and_missing_code():
    thresholds = linear_thresholds()
    assert dac.lsb(thresholds, -33, 33) == pytest.approx(2.2e-3)
    with pytest.raises(bench.BenchError):
        dac.lsb({33: 0.07}, -33, 33)


def test_every_code_follows_the_clocked_transfer_and_its_sign():
    currents = linear_currents()
    clocked = {code: 1e-3 + 2.2e-3 * code for code in (-256, -33, 0, 33, 255)}
    thresholds, residual = dac.every_code(currents, clocked, 1)
    assert residual < 1e-9
    assert thresholds[100] == pytest.approx(1e-3 + 0.22)
    assert thresholds[-200] == pytest.approx(1e-3 - 0.44)
    with pytest.raises(bench.BenchError, match="no static current"):
        dac.every_code({code: 0.0 for code in range(-256, 255)}, clocked, 1)
    with pytest.raises(bench.BenchError, match="cannot fit"):
        dac.every_code(currents, {0: 0.0, 1: 1.0}, 1)


def test_channel_brackets_each_flip_by_its_own_decisions(monkeypatch, tmp_path):
    thresholds = linear_thresholds()
    monkeypatch.setattr(dac, "clocked_windows", LinearChannel(thresholds))
    channel = dac.Channel("tt", tmp_path)
    starts = {0: thresholds[0] + 4e-3, -33: thresholds[-33] - 6e-3, 33: thresholds[33] + 1e-3}
    found = channel.flip_points(starts, 10e-3, 2)
    assert sorted(found) == [-33, 0, 33]
    for code, (value, half_width) in found.items():
        assert half_width == pytest.approx(10e-3 / 7 / 9)
        assert abs(value - thresholds[code]) <= half_width
    assert channel.runs == 2


def test_channel_follows_the_decisions_rather_than_the_difference(monkeypatch, tmp_path):
    thresholds = linear_thresholds()
    simulated = LinearChannel(thresholds)

    def shifted(corner, folder, plan, name):
        results = simulated(corner, folder, plan, name)
        for windows in results.values():
            for item in windows:
                if item.code == 64:
                    item.decision = int(item.level > thresholds[64] + 1.5e-3)
        return results

    monkeypatch.setattr(dac, "clocked_windows", shifted)
    found = dac.Channel("tt", tmp_path).flip_points({64: thresholds[64], 65: thresholds[65]}, 10e-3, 2)
    assert abs(found[64][0] - (thresholds[64] + 1.5e-3)) <= found[64][1]
    assert abs(found[65][0] - thresholds[65]) <= found[65][1]


def test_channel_moves_to_a_flip_outside_the_first_staircase(monkeypatch, tmp_path):
    thresholds = linear_thresholds(offset=-40e-3)
    monkeypatch.setattr(dac, "clocked_windows", LinearChannel(thresholds))
    channel = dac.Channel("tt", tmp_path)
    value, half_width = channel.flip_points({0: 1e-3}, 10e-3, 2)[0]
    assert abs(value - thresholds[0]) <= half_width
    assert channel.runs == 3


def test_channel_rejects_decisions_that_reverse(monkeypatch, tmp_path):
    thresholds = linear_thresholds()
    simulated = LinearChannel(thresholds)

    def contrary(corner, folder, plan, name):
        results = simulated(corner, folder, plan, name)
        for windows in results.values():
            for item in windows:
                if item.readout and item.code == 9 and item.level < thresholds[9] - 3e-3:
                    item.decision = 1
        return results

    monkeypatch.setattr(dac, "clocked_windows", contrary)
    with pytest.raises(bench.BenchError, match="not monotonic"):
        dac.Channel("tt", tmp_path).flip_points({9: thresholds[9]}, 10e-3, 2)


def test_channel_gives_up_when_no_flip_is_reachable(monkeypatch, tmp_path):
    monkeypatch.setattr(dac, "clocked_windows", LinearChannel(linear_thresholds(offset=1.0)))
    with pytest.raises(bench.BenchError, match="no flip"):
        dac.Channel("tt", tmp_path).flip_points({0: 0.0}, 10e-3, 2)


def test_channel_runs_the_codes_in_plan_order_after_their_settling_windows(monkeypatch, tmp_path):
    simulated = LinearChannel(linear_thresholds())
    monkeypatch.setattr(dac, "clocked_windows", simulated)
    decisions = dac.Channel("tt", tmp_path).decide({33: [0.0, 0.2], -33: [-0.2, 0.0]})
    assert decisions == {33: [0, 1], -33: [0, 1]}
    windows = simulated.plans[0]["c0"]
    assert len(windows) == dac.WARMUP + 2 + dac.SETTLE_FAR + 2
    assert windows[0] == (33, 0.0, False)
    assert windows[dac.WARMUP + 2] == (-33, -0.2, False)


def test_channel_refuses_a_difference_that_has_not_settled(monkeypatch, tmp_path):
    simulated = LinearChannel(linear_thresholds())

    def drifting(corner, folder, plan, name):
        results = simulated(corner, folder, plan, name)
        for windows in results.values():
            for number, item in enumerate(windows):
                item.difference += 0.11e-3 * number
        return results

    monkeypatch.setattr(dac, "clocked_windows", drifting)
    dac.Channel("tt", tmp_path).run({0: [0.0, 0.001]})
    with pytest.raises(bench.BenchError, match="not settled"):
        dac.Channel("tt", tmp_path).run({0: [0.0, 0.001]}, settled=True)


def test_settling_drift_compares_a_settling_window_with_the_readout_after_it():
    windows = [window(4, 0.1, 1.0e-3, 1, readout=False), window(4, 0.1, 1.2e-3, 1),
               window(4, 0.2, 5.0e-3, 1), window(5, 0.3, 7.0e-3, 1, readout=False),
               window(5, 0.3, 6.95e-3, 1)]
    assert dac.settling_drift(windows) == pytest.approx(0.2e-3)
    assert dac.settling_drift(windows[2:]) == pytest.approx(0.05e-3)
    assert dac.settling_drift(windows[::-1]) == 0.0


def test_settling_drift_skips_a_pair_that_follows_different_decisions():
    windows = [window(0, 0.3, 4.0e-3, 1, readout=False), window(0, 0.1, -1.48e-3, 1, readout=False),
               window(0, 0.1, -1.81e-3, 1, readout=False), window(0, 0.1, -1.84e-3, 0, readout=False),
               window(0, 0.1, -1.64e-3, 1, readout=False), window(0, 0.1, -1.83e-3, 1)]
    assert dac.settling_drift(windows) == pytest.approx(0.03e-3)
    windows[3].decision = 1
    assert dac.settling_drift(windows) == pytest.approx(0.19e-3)
    moving = [window(5, 0.2, 1.0e-3, 0, readout=False), window(5, 0.2, 1.5e-3, 1, readout=False),
              window(5, 0.2, 2.2e-3, 0, readout=False), window(5, 0.2, 2.1e-3, 0)]
    assert dac.settling_drift(moving) == pytest.approx(0.5e-3)


def test_predicted_thresholds_follow_the_current_in_either_sign():
    vdd = 1.8
    for unit in (-0.84e-6, 0.84e-6):
        starts = dac.predicted(linear_currents(unit), (0, -1, 33, -256), vdd)
        assert starts[0] == pytest.approx(bench.guess(0, vdd))
        assert starts[-1] == pytest.approx(bench.guess(-1, vdd))
        assert starts[33] == pytest.approx(bench.guess(33, vdd))
        assert starts[-256] == pytest.approx(bench.guess(-256, vdd))
    with pytest.raises(bench.BenchError, match="does not change"):
        dac.predicted({code: 1e-6 for code in range(-256, 256)}, (0,), vdd)


def test_extrapolated_thresholds_pass_through_code_0_at_the_clocked_lsb():
    currents = linear_currents()
    clocked = {0: 5e-3, 33: 5e-3 + 33 * 2.0e-3, -33: 5e-3 - 33 * 2.0e-3}
    far = dac.extrapolated(currents, clocked, (255, -256))
    assert far[255] == pytest.approx(5e-3 + 255 * 2.0e-3)
    assert far[-256] == pytest.approx(5e-3 - 256 * 2.0e-3)
    with pytest.raises(bench.BenchError, match="not above"):
        dac.extrapolated(currents, {0: 0.0, 33: -0.07, -33: 0.07}, (255,))


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def nominal_run(monkeypatch, tmp_path, capsys, thresholds, currents=None):
    currents = currents or linear_currents()
    monkeypatch.setattr(dac, "static_currents", lambda corner, folder, copies: currents)
    monkeypatch.setattr(dac, "clocked_windows", LinearChannel(thresholds))
    dac.nominal("tt", tmp_path)
    return printed(capsys)


def test_nominal_figures_of_an_ideal_dac(monkeypatch, tmp_path, capsys):
    figures = nominal_run(monkeypatch, tmp_path, capsys, linear_thresholds())
    assert figures["lsb_mv"] == pytest.approx(2.2, abs=0.01)
    assert figures["span_pos_mv"] == pytest.approx(3 + 2.2 * 255.5, abs=1.5)
    assert figures["span_neg_mv"] == pytest.approx(2.2 * 255.5 - 3, abs=1.5)
    assert figures["clocked_bracket_far_mv"] < 1.5
    assert figures["step_max_mv"] == pytest.approx(2.2, abs=0.01)
    assert figures["threshold_0_mv"] == pytest.approx(3 + 1.1, abs=0.2)
    assert figures["reversals"] == 0
    assert figures["clocked_reversals"] == 0


def test_nominal_lsb_comes_from_the_clocked_codes_33_apart_from_0(monkeypatch, tmp_path, capsys):
    thresholds = {code: 1e-3 + 2.0e-3 * code + 2.3e-9 * code ** 3 for code in range(-256, 256)}
    figures = nominal_run(monkeypatch, tmp_path, capsys, thresholds)
    assert figures["lsb_mv"] == pytest.approx(2.0 + 2.3e-6 * 33 ** 2, abs=0.01)
    assert figures["span_pos_mv"] == pytest.approx(thresholds[255] * 1e3, abs=0.5)
    assert figures["span_neg_mv"] == pytest.approx(-thresholds[-256] * 1e3, abs=0.5)
    assert figures["clocked_bracket_far_mv"] < 0.5
    assert figures["step_max_mv"] == pytest.approx(2.0 + 6.9e-6 * 255 ** 2, abs=0.05)
    assert figures["clocked_runs"] == 4


def test_nominal_finds_a_reversed_midscale_carry(monkeypatch, tmp_path, capsys):
    thresholds = linear_thresholds()
    for code in range(0, 256):
        thresholds[code] -= 3e-3
    figures = nominal_run(monkeypatch, tmp_path, capsys, thresholds)
    assert figures["clocked_step_midscale_mv"] == pytest.approx(-0.8, abs=0.35)
    assert figures["clocked_reversals"] == 1
    assert figures["reversals"] >= 1


def test_nominal_finds_a_large_step_in_the_static_currents(monkeypatch, tmp_path, capsys):
    currents = {code: -0.84e-6 * (code + (1.0 if code >= 96 else 0.0)) for code in range(-256, 256)}
    thresholds = {code: 2.2e-3 * (-currents[code] / 0.84e-6 + 0.5) for code in range(-256, 256)}
    figures = nominal_run(monkeypatch, tmp_path, capsys, thresholds, currents)
    assert figures["static_boundary_step_max_mv"] == pytest.approx(4.4, abs=0.05)
    assert figures["step_max_mv"] == pytest.approx(4.4, abs=0.05)
    assert figures["reversals"] == 0


def test_nominal_counts_a_reversed_static_step(monkeypatch, tmp_path, capsys):
    currents = {code: -0.84e-6 * (code - (1.5 if code >= 160 else 0.0)) for code in range(-256, 256)}
    figures = nominal_run(monkeypatch, tmp_path, capsys, linear_thresholds(), currents)
    assert figures["static_reversals"] == 1
    assert figures["reversals"] == 1


def mismatch_run(monkeypatch, tmp_path, capsys, currents, thresholds):
    measured = {code: currents[code] for code in dac.static_points()}
    monkeypatch.setattr(dac, "static_superposition", lambda corner, folder, copies: dac.superposed(measured))

    def simulated(corner, folder, starts):
        search = dac.SampleSearch(starts)
        return drive(search, thresholds), 0.0, len(search.layout)

    monkeypatch.setattr(dac, "sample_flips", simulated)
    dac.mismatch("tt", tmp_path)
    return printed(capsys)


@pytest.mark.parametrize("offset", [25e-3, -50e-3])
def test_mismatch_sample_of_an_offset_channel(monkeypatch, tmp_path, capsys, offset):
    figures = mismatch_run(monkeypatch, tmp_path, capsys, linear_currents(), linear_thresholds(2.1e-3, offset))
    assert figures["lsb_min_mv"] == pytest.approx(2.1, abs=0.01)
    assert figures["lsb_max_mv"] == pytest.approx(2.1, abs=0.01)
    assert abs(figures["threshold_0_mv"] - (offset * 1e3 + 1.05)) <= figures["clocked_bracket_mv"]
    assert figures["clocked_bracket_mv"] < 0.15
    assert figures["clocked_windows"] == 5 + 1 + 22 + 3 * (5 + 1 + 14)
    assert figures["clocked_step_midscale_mv"] == pytest.approx(2.1, abs=0.35)
    assert figures["boundary_step_max_mv"] == pytest.approx(2.1, abs=0.35)
    assert figures["reversals"] == 0


def test_mismatch_sample_reads_a_low_lsb_as_low(monkeypatch, tmp_path, capsys):
    figures = mismatch_run(monkeypatch, tmp_path, capsys, linear_currents(), linear_thresholds(1.8e-3, 10e-3))
    assert figures["lsb_min_mv"] == pytest.approx(1.8, abs=0.015)
    assert figures["lsb_max_mv"] == pytest.approx(1.8, abs=0.015)


def test_mismatch_sample_finds_a_carry_in_the_static_currents(monkeypatch, tmp_path, capsys):
    currents = {code: -0.84e-6 * (code + (1.0 if code >= 96 else 0.0) - (1.5 if code >= 160 else 0.0))
                for code in range(-256, 256)}
    figures = mismatch_run(monkeypatch, tmp_path, capsys, currents, linear_thresholds(2.1e-3, -10e-3))
    assert figures["static_boundary_step_max_mv"] == pytest.approx(4.2, abs=0.05)
    assert figures["static_boundary_step_min_mv"] == pytest.approx(-1.05, abs=0.05)
    assert figures["boundary_step_max_mv"] == pytest.approx(4.2, abs=0.05)
    assert figures["reversals"] == 1


def test_mismatch_sample_refuses_currents_that_do_not_add_up(monkeypatch, tmp_path, capsys):
    currents = {code: value - (0.4e-6 if code == 33 else 0.0) for code, value in linear_currents().items()}
    with pytest.raises(bench.BenchError, match="do not add up"):
        mismatch_run(monkeypatch, tmp_path, capsys, currents, linear_thresholds(2.1e-3, 0.0))


def sample_starts(thresholds, errors=(4e-3, 1e-3, 10e-3, -3e-3)):
    return {code: thresholds[code] + error for code, error in zip((0, -1, 33, -33), errors)}


@pytest.mark.parametrize("offset", [40e-3, -90e-3])
def test_sample_search_finds_each_flip_within_its_bracket(offset):
    thresholds = linear_thresholds(2.1e-3, offset)
    starts = sample_starts(linear_thresholds(2.2e-3, 0.0), (0.0, 0.0, 0.0, 0.0))
    found = drive(dac.SampleSearch(starts), thresholds)
    assert sorted(found) == [-33, -1, 0, 33]
    assert found[0][1] == pytest.approx(dac.OFFSET_HALF_WIDTH / 2 ** dac.OFFSET_STEPS)
    for code, (value, half_width) in found.items():
        assert abs(value - thresholds[code]) <= half_width
        assert half_width < 0.15e-3


@pytest.mark.parametrize("miss", [0.3e-3, -0.3e-3, 20e-3])
def test_sample_search_conditions_each_readout_just_under_it(miss):
    thresholds = linear_thresholds()
    search = dac.SampleSearch(sample_starts(thresholds, (miss, miss + 3e-3, miss - 2e-3, miss + 1e-3)))
    found = drive(search, thresholds, echo=0.01)
    for code, (value, half_width) in found.items():
        assert abs(value - thresholds[code]) <= half_width + 0.01 * 2 * dac.CONDITION_DEPTH
    reads = [index for index, (_, kind) in enumerate(search.layout) if kind == "read"]
    for index in reads:
        assert search.levels[index - 1] <= search.levels[index] - dac.CONDITION_DEPTH + 1e-12
        if search.layout[index - 2][1] == "settle" or search.decisions[index - 2] == 1:
            assert search.levels[index - 1] == pytest.approx(search.levels[index] - dac.CONDITION_DEPTH)
    assert search.codes[:dac.SAMPLE_PACE.warmup + 1] == [0] * (dac.SAMPLE_PACE.warmup + 1)
    assert search.codes[-1] == -33
    for index, (code, kind) in enumerate(search.layout):
        if kind == "settle":
            assert search.levels[index] == pytest.approx(search.searches[code].start[0] - dac.CONDITION_DEPTH)
            assert search.decisions[index] == 0


def test_sample_search_places_the_other_codes_from_the_flip_of_code_0():
    thresholds = linear_thresholds(offset=-50e-3)
    search = dac.SampleSearch(sample_starts(linear_thresholds(offset=0.0), (0.0, 0.0, 0.0, 0.0)))
    drive(search, thresholds)
    low, high = search.searches[33].start
    assert 0.5 * (low + high) == pytest.approx(thresholds[33], abs=0.1e-3)
    assert high - low == pytest.approx(2 * dac.SAMPLE_HALF_WIDTH, abs=0.2e-3)


def test_sample_search_fails_without_a_flip_or_a_decision():
    thresholds = linear_thresholds()
    with pytest.raises(bench.BenchError, match="no flip"):
        drive(dac.SampleSearch(sample_starts(thresholds, (0.2, 0.0, 0.0, 0.0))), thresholds)
    with pytest.raises(bench.BenchError, match="no flip"):
        drive(dac.SampleSearch(sample_starts(thresholds, (0.0, 0.0, -20e-3, 0.0))), thresholds)
    search = dac.SampleSearch(sample_starts(thresholds))
    with pytest.raises(bench.BenchError, match="needed before"):
        search.level(dac.SAMPLE_PACE.warmup + 3)
    with pytest.raises(bench.BenchError, match="never decided"):
        search.finish()
    with pytest.raises(bench.BenchError, match="outside"):
        search.level(len(search.layout))
    search.record(0, 0)
    with pytest.raises(bench.BenchError, match="twice"):
        search.record(0, 1)
    with pytest.raises(bench.BenchError, match="not 0 or 1"):
        search.record(1, 0.5)


def test_sample_drift_compares_the_last_two_settling_windows_of_each_code():
    thresholds = linear_thresholds()
    search = dac.SampleSearch(sample_starts(thresholds))
    drive(search, thresholds)
    differences = [0.0] * len(search.layout)
    settling = [index for index, (code, kind) in enumerate(search.layout) if kind == "settle" and code == 33]
    differences[settling[-2]] = 0.15e-3
    differences[settling[0]] = 5e-3
    assert search.drift(differences) == pytest.approx(0.15e-3)
    differences[settling[-1]] = 0.15e-3
    assert search.drift(differences) == pytest.approx(0.0)


def test_interpolated_difference_known_answer_and_range():
    assert dac.interpolated((1.0, 2.0), (3.0, 6.0), 2.5) == pytest.approx(5.0)
    assert dac.interpolated((3.0, 6.0), (5.0, 2.0), 3.5) == pytest.approx(5.0)
    with pytest.raises(bench.BenchError):
        dac.interpolated((1.0, 2.0), (3.0, 6.0), 3.5)


def test_clocked_and_sample_decks_take_the_lane_step_options(monkeypatch, tmp_path):
    monkeypatch.setattr(dac, "bias", lambda corner, folder: "* bias")
    options = bench.step_options()
    assert options == ".options method=gear klu chgtol=5.000e-15"
    clocked = dac.clocked_deck("tt", tmp_path, {"c0": dac.schedule({0: [0.1]})})
    sample = dac.sample_deck("tt", tmp_path, [0, 0, -1])
    for text in (clocked, sample):
        assert options in text.splitlines()
    assert "tran 1e-12 " in clocked and " 0 2e-11" in clocked
    assert "vc0inp c0inp_source 0 dc 0 external" in sample
    assert "klu" not in dac.static_deck("tt", tmp_path, 1)


def kit_instances(text):
    """Names of the instances that hold kit devices or cells, in deck order."""
    return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]


def test_static_and_clocked_decks_reach_the_tdac_first(monkeypatch, tmp_path):
    monkeypatch.setattr(dac, "bias", lambda corner, folder: "* bias")
    static = kit_instances(dac.static_deck("tt", tmp_path, 1))
    clocked = kit_instances(dac.clocked_deck("tt", tmp_path, {"c0": dac.schedule({0: [0.1]})}))
    sample = kit_instances(dac.sample_deck("tt", tmp_path, [0, 0, -1]))
    fixed = kit_instances("\n".join(dac.fixed_lines("tt", tmp_path, 1)))
    assert static[:len(fixed)] == clocked[:len(fixed)] == sample[:len(fixed)] == fixed
    assert static[len(fixed):] == ["xc0tdac", "xc0integ"]
    assert clocked[len(fixed)] == sample[len(fixed)] == "xc0channel"


def test_clocked_and_sample_decks_read_the_driven_channel_of_the_quad(monkeypatch, tmp_path):
    monkeypatch.setattr(dac, "bias", lambda corner, folder: "* bias")
    clocked = dac.clocked_deck("tt", tmp_path, {"c0": dac.schedule({0: [0.1]})})
    assert "find v(xc0channel.xquad.intp_mid) at=" in clocked
    assert "find v(xc0channel.xquad.intn_mid) at=" in clocked
    assert "v(c0intp)" not in clocked
