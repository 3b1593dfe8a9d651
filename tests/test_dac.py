import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dac  # noqa: E402
import slicer_deck as bench  # noqa: E402


def window(code, level, difference, decision, readout=True):
    return dac.Window(code, level, [difference] * len(dac.READ_DELAYS), decision, readout)


class LinearChannel:
    """A channel whose held difference is gain (level - threshold) + flip, deciding 1 above flip."""

    def __init__(self, thresholds, gain=0.6, flip=0.4e-3):
        self.thresholds = thresholds
        self.gain = gain
        self.flip = flip

    def __call__(self, corner, folder, plan, name):
        results = {}
        for prefix, windows in plan.items():
            results[prefix] = []
            for code, level, readout in windows:
                difference = self.gain * (level - self.thresholds[code]) + self.flip
                results[prefix].append(window(code, level, difference, int(difference > self.flip), readout))
        return results


def linear_thresholds(lsb=2.2e-3, offset=3e-3):
    return {code: offset + lsb * (code + 0.5) for code in range(-256, 256)}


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


def test_schedule_settles_longer_after_a_far_jump():
    windows = dac.schedule({-256: [0.1, 0.2], -225: [0.3, 0.4], 255: [0.5, 0.6]})
    codes = [code for code, _, _ in windows]
    assert codes.count(-256) == dac.WARMUP + 2
    assert codes.count(-225) == dac.SETTLE + 2
    assert codes.count(255) == dac.SETTLE_FAR + 2
    assert [readout for code, _, readout in windows if code == -225] == [False] * dac.SETTLE + [True, True]
    assert windows[-1] == (255, 0.6, True)


def test_flip_bracket_takes_the_highest_zero_and_lowest_one_in_either_order():
    windows = [window(0, 0.0, -2e-3, 0), window(0, 0.0, 1e-3, 1), window(0, 0.0, -0.5e-3, 0),
               window(0, 0.0, 3e-3, 1)]
    assert dac.flip_difference(windows, 0.0, 0) == (-0.5e-3, 1e-3)
    assert dac.flip_difference(windows[::-1], 0.0, 0) == (-0.5e-3, 1e-3)


def test_flip_bracket_rejects_decisions_that_are_not_monotonic():
    windows = [window(0, 0.0, 2e-3, 0), window(0, 0.0, -2e-3, 1)]
    with pytest.raises(bench.BenchError, match="not monotonic"):
        dac.flip_difference(windows, 0.1e-3, 0)
    overlap = [window(0, 0.0, 0.05e-3, 0), window(0, 0.0, -0.02e-3, 1)]
    assert dac.flip_difference(overlap, 0.1e-3, 0) == (-0.02e-3, 0.05e-3)


def test_flip_bracket_needs_both_decisions():
    with pytest.raises(bench.BenchError, match="alike"):
        dac.flip_difference([window(0, 0.0, 1e-3, 1), window(0, 0.0, 2e-3, 1)], 0.0, 0)


def split_window(decision, *differences):
    return dac.Window(0, 0.0, list(differences) + [0.0] * (len(dac.READ_DELAYS) - len(differences)), decision, True)


def test_best_split_takes_the_delay_whose_decisions_one_threshold_explains():
    windows = [split_window(0, 1.0e-3, -0.5e-3), split_window(1, -1.0e-3, 0.3e-3),
               split_window(0, -2.0e-3, -0.2e-3), split_window(1, 2.0e-3, 0.6e-3)]
    assert dac.best_split(windows) == (0, 1, pytest.approx(0.05e-3))
    assert dac.best_split(windows[::-1]) == (0, 1, pytest.approx(0.05e-3))


def test_best_split_counts_what_no_threshold_explains():
    windows = [split_window(0, 0.5e-3), split_window(1, 0.2e-3), split_window(1, 0.9e-3), split_window(0, -0.3e-3)]
    misses, delay, flip = dac.best_split(windows)
    assert misses == 1
    with pytest.raises(bench.BenchError, match="alike"):
        dac.best_split([split_window(1, 0.1e-3), split_window(1, 0.2e-3)])


def test_crossing_interpolates_the_two_readouts_nearest_the_flip():
    readouts = [window(5, 0.010, -3e-3, 0), window(5, 0.012, -1.8e-3, 0), window(5, 0.020, 3e-3, 1)]
    level, gain = dac.code_crossing(readouts, 0.0, 0)
    assert gain == pytest.approx(0.6)
    assert level == pytest.approx(0.015)
    level, _ = dac.code_crossing(readouts[::-1], 1.2e-3, 0)
    assert level == pytest.approx(0.017)


def test_crossing_rejects_a_falling_or_flat_readout():
    with pytest.raises(bench.BenchError, match="does not rise"):
        dac.code_crossing([window(5, 0.01, 1e-3, 1), window(5, 0.02, -1e-3, 0)], 0.0, 0)
    with pytest.raises(bench.BenchError, match="different levels"):
        dac.code_crossing([window(5, 0.01, 1e-3, 1), window(5, 0.01, 1e-3, 1)], 0.0, 0)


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
    currents = {code: -0.84e-6 * code for code in range(-256, 256)}
    clocked = {code: 1e-3 + 2.2e-3 * code for code in (-256, -33, 0, 33, 255)}
    thresholds, residual = dac.every_code(currents, clocked, 1)
    assert residual < 1e-9
    assert thresholds[100] == pytest.approx(1e-3 + 0.22)
    assert thresholds[-200] == pytest.approx(1e-3 - 0.44)
    with pytest.raises(bench.BenchError, match="no static current"):
        dac.every_code({code: 0.0 for code in range(-256, 255)}, clocked, 1)
    with pytest.raises(bench.BenchError, match="cannot fit"):
        dac.every_code(currents, {0: 0.0, 1: 1.0}, 1)


def test_channel_bisects_the_flip_and_confirms_every_code(monkeypatch, tmp_path):
    thresholds = linear_thresholds()
    simulated = LinearChannel(thresholds)
    monkeypatch.setattr(dac, "clocked_windows", simulated)
    channel = dac.Channel("tt", tmp_path)
    channel.bisect_flip(0, dac.first_levels(0.0), {33: [0.07, 0.072]}, 3)
    low, high = channel.flip()
    assert low <= simulated.flip <= high
    assert high - low < 0.1e-3
    starts = {-225: thresholds[-225] + 0.1e-3, -224: thresholds[-224] - 0.1e-3,
              223: thresholds[223] + 0.4e-3, 224: thresholds[224] - 0.4e-3}
    found = channel.confirm(starts, 3)
    assert sorted(found) == [-225, -224, 223, 224]
    for code, (value, width) in found.items():
        assert value == pytest.approx(thresholds[code], abs=0.1e-3)
    assert found[-225][1] == pytest.approx(dac.CONFIRM_HALF_WIDTH)
    assert found[224][1] == pytest.approx(3 * dac.CONFIRM_HALF_WIDTH)
    assert channel.runs == 5


def test_channel_keeps_each_code_inside_its_own_decisions(monkeypatch, tmp_path):
    thresholds = linear_thresholds()
    simulated = LinearChannel(thresholds)

    def shifted(corner, folder, plan, name):
        results = simulated(corner, folder, plan, name)
        for windows in results.values():
            for item in windows:
                if item.code == 64:
                    item.decision = int(item.level > thresholds[64] + 0.5e-3)
        return results

    monkeypatch.setattr(dac, "clocked_windows", shifted)
    channel = dac.Channel("tt", tmp_path)
    channel.bisect_flip(0, dac.first_levels(0.0), {}, 3)
    found = channel.confirm({64: thresholds[64], 65: thresholds[65]}, 4)
    value, width = found[64]
    assert width >= 3 * dac.CONFIRM_HALF_WIDTH * 0.999
    assert abs(value - (thresholds[64] + 0.5e-3)) <= 2 * width
    assert found[65][1] == pytest.approx(dac.CONFIRM_HALF_WIDTH)
    assert abs(found[65][0] - thresholds[65]) <= found[65][1] * 1.001


def test_channel_gives_up_when_no_flip_confirms(monkeypatch, tmp_path):
    thresholds = linear_thresholds()
    simulated = LinearChannel(thresholds)

    def contrary(corner, folder, plan, name):
        results = simulated(corner, folder, plan, name)
        for windows in results.values():
            for item in windows:
                if item.readout and item.code == 9 and abs(item.level - thresholds[9]) < 1e-3:
                    item.decision = 1 - item.decision
                    item.differences = (simulated.flip + (0.01e-3 if item.decision else -0.01e-3),) * len(dac.READ_DELAYS)
        return results

    monkeypatch.setattr(dac, "clocked_windows", contrary)
    channel = dac.Channel("tt", tmp_path)
    channel.bisect_flip(0, dac.first_levels(0.0), {}, 3)
    with pytest.raises(bench.BenchError):
        channel.confirm({9: thresholds[9]}, 2)


def nominal_run(monkeypatch, tmp_path, capsys, thresholds):
    currents = {code: -0.84e-6 * code for code in range(-256, 256)}
    monkeypatch.setattr(dac, "static_currents", lambda corner, folder, copies: currents)
    monkeypatch.setattr(dac, "clocked_windows", LinearChannel(thresholds))
    dac.nominal("tt", tmp_path)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_nominal_figures_of_an_ideal_dac(monkeypatch, tmp_path, capsys):
    figures = nominal_run(monkeypatch, tmp_path, capsys, linear_thresholds())
    assert figures["lsb_mv"] == pytest.approx(2.2, abs=1e-3)
    assert figures["span_pos_mv"] == pytest.approx(3 + 2.2 * 255.5, abs=0.1)
    assert figures["span_neg_mv"] == pytest.approx(2.2 * 255.5 - 3, abs=0.1)
    assert figures["step_max_mv"] == pytest.approx(2.2, abs=0.01)
    assert figures["reversals"] == 0
    assert figures["clocked_reversals"] == 0


def test_nominal_finds_a_reversed_midscale_carry(monkeypatch, tmp_path, capsys):
    thresholds = linear_thresholds()
    for code in range(0, 256):
        thresholds[code] -= 3e-3
    figures = nominal_run(monkeypatch, tmp_path, capsys, thresholds)
    assert figures["clocked_step_midscale_mv"] == pytest.approx(-0.8, abs=0.01)
    assert figures["clocked_reversals"] == 1
    assert figures["reversals"] >= 1


def test_nominal_finds_a_large_step_at_a_segment_boundary(monkeypatch, tmp_path, capsys):
    thresholds = linear_thresholds()
    for code in range(96, 256):
        thresholds[code] += 2.5e-3
    figures = nominal_run(monkeypatch, tmp_path, capsys, thresholds)
    assert figures["clocked_step_max_mv"] == pytest.approx(4.7, abs=0.01)
    assert figures["step_max_mv"] >= 4.7 - 0.01


def test_settling_drift_compares_a_settling_window_with_the_readout_after_it():
    windows = [window(4, 0.1, 1.0e-3, 1, readout=False), window(4, 0.1, 1.2e-3, 1),
               window(4, 0.2, 5.0e-3, 1), window(5, 0.3, 7.0e-3, 1, readout=False),
               window(5, 0.3, 6.95e-3, 1)]
    assert dac.settling_drift(windows) == pytest.approx(0.2e-3)
    assert dac.settling_drift(windows[2:]) == pytest.approx(0.05e-3)


def test_channel_refuses_a_difference_that_has_not_settled(monkeypatch, tmp_path):
    simulated = LinearChannel(linear_thresholds())

    def drifting(corner, folder, plan, name):
        results = simulated(corner, folder, plan, name)
        for windows in results.values():
            for number, item in enumerate(windows):
                item.differences = tuple(value + 0.1e-3 * number for value in item.differences)
        return results

    monkeypatch.setattr(dac, "clocked_windows", drifting)
    dac.Channel("tt", tmp_path).run({0: [0.0, 0.001]})
    with pytest.raises(bench.BenchError, match="not settled"):
        dac.Channel("tt", tmp_path).run({0: [0.0, 0.001]}, settled=True)


def mismatch_run(monkeypatch, tmp_path, capsys, currents, thresholds):
    monkeypatch.setattr(dac, "static_currents", lambda corner, folder, copies: currents)
    monkeypatch.setattr(dac, "clocked_windows", LinearChannel(thresholds))
    dac.mismatch("tt", tmp_path)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_mismatch_sample_of_an_offset_channel(monkeypatch, tmp_path, capsys):
    currents = {code: -0.84e-6 * code for code in range(-256, 256)}
    figures = mismatch_run(monkeypatch, tmp_path, capsys, currents, linear_thresholds(2.1e-3, 25e-3))
    assert figures["lsb_min_mv"] == pytest.approx(2.1, abs=1e-3)
    assert figures["lsb_max_mv"] == pytest.approx(2.1, abs=1e-3)
    assert abs(figures["threshold_0_mv"] - (25 + 1.05)) <= figures["clocked_flip_bracket_mv"]
    assert figures["clocked_flip_bracket_mv"] < 10
    assert figures["boundary_step_max_mv"] == pytest.approx(2.1, abs=0.01)
    assert figures["reversals"] == 0


def test_mismatch_sample_finds_a_carry_in_the_static_currents(monkeypatch, tmp_path, capsys):
    currents = {code: -0.84e-6 * (code + (1.0 if code >= 96 else 0.0) - (1.5 if code >= 160 else 0.0))
                for code in range(-256, 256)}
    figures = mismatch_run(monkeypatch, tmp_path, capsys, currents, linear_thresholds(2.1e-3, -10e-3))
    assert figures["static_boundary_step_max_mv"] == pytest.approx(4.2, abs=0.01)
    assert figures["static_boundary_step_min_mv"] == pytest.approx(-1.05, abs=0.01)
    assert figures["boundary_step_max_mv"] == pytest.approx(4.2, abs=0.01)
    assert figures["reversals"] == 1
