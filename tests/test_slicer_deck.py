import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

from drupa4 import slicer_deck as bench  # noqa: E402


def step_simulator(thresholds):
    def simulate(plan):
        return {key: [1 if level > thresholds[key] else 0 for level in levels] for key, levels in plan.items()}
    return simulate


def test_flip_bracket_known_answer():
    assert bench.flip_bracket([0.0, 1.0, 2.0, 3.0], [0, 0, 1, 1]) == (1.0, 2.0)


def test_flip_bracket_sorts_levels_given_in_either_order():
    assert bench.flip_bracket([3.0, 2.0, 1.0, 0.0], [1, 1, 0, 0]) == (1.0, 2.0)


def test_flip_bracket_rejects_a_reversal():
    with pytest.raises(bench.BenchError, match="not monotonic"):
        bench.flip_bracket([0.0, 1.0, 2.0, 3.0], [0, 1, 0, 1])


def test_flip_bracket_rejects_no_flip():
    with pytest.raises(bench.BenchError):
        bench.flip_bracket([0.0, 1.0], [1, 1])
    with pytest.raises(bench.BenchError):
        bench.flip_bracket([0.0, 1.0], [0, 0])


def test_flip_bracket_rejects_unpaired_input():
    with pytest.raises(bench.BenchError):
        bench.flip_bracket([0.0, 1.0], [0])


def test_search_finds_thresholds_of_both_signs():
    thresholds = {255: 0.5312, -256: -0.4987, 0: 0.00104}
    starts = {255: 0.54, -256: -0.54, 0: 0.001}
    brackets = bench.search(step_simulator(thresholds), starts, 0.016, 3, 8)
    for key, (low, high) in brackets.items():
        assert low < thresholds[key] < high
        assert high - low < 2e-4


def test_search_moves_to_a_threshold_outside_the_first_staircase():
    brackets = bench.search(step_simulator({1: 0.075}), {1: 0.0}, 0.016, 3, 8)
    low, high = brackets[1]
    assert low < 0.075 < high


def test_search_fails_when_no_flip_is_reachable():
    with pytest.raises(bench.BenchError, match="no flip"):
        bench.search(step_simulator({1: 5.0}), {1: 0.0}, 0.016, 3, 8)


def test_search_rejects_a_short_answer():
    def simulate(plan):
        return {key: [0] for key in plan}
    with pytest.raises(bench.BenchError):
        bench.search(simulate, {1: 0.0}, 0.016, 3, 8)


def test_line_levels_segments_then_binary():
    assert bench.line_levels(1) == [1] * 8 + [0] * 7 + [1, 0, 0, 0, 0]
    assert bench.line_levels(-1) == [1] * 7 + [0] * 8 + [1] * 5
    assert bench.line_levels(-256) == [0] * 20
    assert bench.line_levels(255) == [1] * 20
    with pytest.raises(bench.BenchError):
        bench.line_levels(256)
    with pytest.raises(bench.BenchError):
        bench.line_levels(0.5)


def test_guess_is_odd_about_minus_half():
    vdd = 1.8
    assert bench.guess(255, vdd) == pytest.approx(255.5 * 2.17e-3)
    assert bench.guess(-256, vdd) == pytest.approx(-255.5 * 2.17e-3)
    assert bench.guess(0, vdd) == pytest.approx(1.085e-3)
    assert bench.guess(1, 1.71) - bench.guess(0, 1.71) == pytest.approx(2.0615e-3)


def test_decision_reads_levels_and_rejects_the_middle():
    assert bench.decision(1.79, 1.8) == 1
    assert bench.decision(0.01, 1.8) == 0
    with pytest.raises(bench.BenchError):
        bench.decision(0.9, 1.8)


def test_figures_reads_the_last_value_and_fails_on_missing_or_garbled():
    text = "gain = 0.5\nnoise line\ngain = 0.6\n"
    assert bench.figures(text, ["gain"]) == {"gain": 0.6}
    with pytest.raises(bench.BenchError, match="droop"):
        bench.figures(text, ["gain", "droop"])
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures("gain = 0.5x\n", ["gain"])


def test_staircase_holds_and_steps():
    text = bench.staircase([1e-9, 2e-9], [1.0, 2.0], 0.5)
    values = [float(field) for field in text.split()]
    assert values[:2] == [0.0, 0.5]
    assert values[-1] == 2.0
    times = values[0::2]
    assert times == sorted(times)


def test_crossing_delays_known_answer_and_order():
    step = 1e-12
    times = [k * step for k in range(2001)]
    reference = [0.0 if t < 0.5e-9 else 1.0 for t in times]
    signal = [0.0 if t < 0.8e-9 else 1.0 for t in times]
    delays = bench.crossing_delays(times, reference, signal, 0.5, [(0.0, 2e-9)])
    assert delays[0] == pytest.approx(0.3e-9, abs=2e-12)
    with pytest.raises(bench.BenchError):
        bench.crossing_delays(times, signal, reference, 0.5, [(0.7e-9, 2e-9)])


def test_read_columns_rejects_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-12 1.5 1e-12 2.5\n")
    times, (first, second) = bench.read_columns(good, 2)
    assert times == [0.0, 1e-12]
    assert second == [2.0, 2.5]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(bad, 2)
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "missing.txt", 2)


def test_gain_and_droop_known_answer_and_sign():
    import integ_gain
    high = {"node_p": 1.409, "node_n": 1.403}
    low = {"node_p": 1.403, "node_n": 1.409}
    gain, droop = integ_gain.gain_and_droop(high, low, 0.01, 1.8)
    assert gain == pytest.approx(0.6)
    assert droop == pytest.approx(0.394)
    assert integ_gain.gain_and_droop(high, high, 0.01, 1.8)[0] == pytest.approx(0.0)
    swapped, _ = integ_gain.gain_and_droop(low, high, 0.01, 1.8)
    assert swapped == pytest.approx(-0.6)
    with pytest.raises(ValueError):
        integ_gain.gain_and_droop(high, low, 0.0, 1.8)


def test_op_settings_put_the_error_slicer_threshold_on_the_top_level():
    import integ_op
    settings = integ_op.settings(1.8)
    assert settings["topcode"] == (255, pytest.approx(0.5544, abs=1e-4))
    code, level = settings["toplevel"]
    assert level == 0.4
    lsb = 2.17e-3
    assert abs(bench.guess(code, 1.8) - 0.4) <= lsb / 2


def test_flip_bracket_takes_a_narrow_reversal_as_the_flip_band():
    assert bench.flip_bracket([0.0, 1.0, 1.05, 2.0], [0, 1, 0, 1], tolerance=0.1) == (1.0, 1.05)
    with pytest.raises(bench.BenchError, match="not monotonic"):
        bench.flip_bracket([0.0, 1.0, 1.5, 2.0], [0, 1, 0, 1], tolerance=0.1)
