import json

import numpy as np
import pytest

from drupa4 import logic
from drupa4.model import frontend

MV = 1e-3


def lane(main_even=0.1, main_odd=0.1, offsets=None, cubic=0.0):
    cursors = np.zeros((frontend.CTLE_CODES, 2, 3))
    cursors[:, 0, 1] = main_even
    cursors[:, 1, 1] = main_odd
    cursors[5, :, 1] *= 2
    return frontend.Parameters(
        corner="tt", route="long", source="test", delay=1e-9, lsb=2 * MV, zero=1 * MV, cubic=cubic,
        offsets=np.zeros(8) if offsets is None else np.asarray(offsets, float), short_residual=0.0, noise=0.0,
        outer_scale=1.0, main=1, cursors=cursors, pad_cursors=np.zeros((2, 3)), swing=1.0)


def trace(codes, ctle, state=None):
    codes = np.asarray(codes, int)
    words = codes.shape[0]
    state = np.full(words, logic.ADAPT) if state is None else np.asarray(state)
    return logic.Trace("tt", "long", state, np.asarray(ctle, int), codes, np.zeros(words), np.zeros(words))


def test_tdac_lines_at_known_codes():
    assert logic.tdac_lines(-256) == (0, 0)
    assert logic.tdac_lines(-1) == (0b1111111, 0b11111)
    assert logic.tdac_lines(0) == (0b11111111, 0)
    assert logic.tdac_lines(31) == (0b11111111, 0b11111)
    assert logic.tdac_lines(32) == (0b111111111, 0)
    assert logic.tdac_lines(-225) == (0, 0b11111)
    assert logic.tdac_lines(-224) == (0b1, 0)
    assert logic.tdac_lines(255) == (0x7FFF, 0b11111)
    # the binary lines are the code's own low bits, bit 0 first
    assert logic.tdac_lines(1) == (0b11111111, 0b00001)
    assert logic.tdac_lines(16) == (0b11111111, 0b10000)


def test_line_code_counts_32_units_a_segment():
    assert logic.line_code(0, 0) == -256
    assert logic.line_code(0b1, 0) == -224
    assert logic.line_code(0b11111111, 0) == 0
    assert logic.line_code(0b1111111, 0b11111) == -1
    assert logic.line_code(0x7FFF, 0b11111) == 255
    assert logic.line_code(0b11111111, 0b10000) == 16
    assert logic.line_code(0b11111111, 0b00001) == 1


def test_line_code_inverts_every_code():
    for code in range(-256, 256):
        assert logic.line_code(*logic.tdac_lines(code)) == code


@pytest.mark.parametrize("segments, binary", [
    (0b101, 0), (0b11111110, 0), (0x7FFE, 31), (0x4000, 0),
    (0x8000, 0), (0xFFFF, 0), (-1, 0), (0, 32), (0, -1), (0b11111111, 0b111111111), (1.5, 0), (True, 0), (0, None)])
def test_garbled_lines_raise(segments, binary):
    with pytest.raises((ValueError, TypeError)):
        logic.line_code(segments, binary)


@pytest.mark.parametrize("code", [-257, 256, 0.5, True, None])
def test_tdac_lines_refuse_a_code_outside_the_range(code):
    with pytest.raises((ValueError, TypeError)):
        logic.tdac_lines(code)


def test_optimum_is_the_eye_centre_of_each_phase():
    parameters = lane(main_even=0.1, main_odd=0.2)
    # levels are -0.5, -1/6, 1/6, 0.5 V, so the upper threshold is a third of a volt times the main cursor
    optimum = logic.optimum_thresholds(parameters, 0)
    assert optimum == pytest.approx(np.array([[0.1 / 3, 0.0, -0.1 / 3], [0.2 / 3, 0.0, -0.2 / 3]]))
    assert logic.optimum_thresholds(parameters, 5)[0, 0] == pytest.approx(0.2 / 3)


def test_threshold_error_takes_code_offset_and_ctle_code():
    offsets = np.array([3, -1, 0, 50, 0, 2, 0, -50]) * MV
    parameters = lane(offsets=offsets)
    codes = np.array([[17, 0, -17, 0, 17, 0, -16, 0], [34, 1, -33, 0, 17, 0, -16, 0]])
    errors = logic.threshold_errors(trace(codes, [0, 5]), parameters)
    top = 0.1 / 3
    applied_hi = 1 * MV + 17 * 2 * MV - 3 * MV
    assert errors.shape == (2, 6)
    assert errors[0, 0] == pytest.approx(applied_hi - top)
    assert errors[0, 1] == pytest.approx(1 * MV + 1 * MV)
    assert errors[0, 2] == pytest.approx(1 * MV - 34 * MV + top)
    assert errors[0, 4] == pytest.approx(1 * MV - 2 * MV)
    assert errors[0, 5] == pytest.approx(1 * MV - 32 * MV + top)
    assert errors[1, 0] == pytest.approx(1 * MV + 68 * MV - 3 * MV - 2 * top)


def test_threshold_error_goes_through_the_dac_transfer():
    parameters = lane(cubic=1e-4)
    codes = np.array([[100, 0, -100, 0, 17, 0, -17, 0]])
    errors = logic.threshold_errors(trace(codes, [0]), parameters)
    top = 0.1 / 3
    # with a cubic term of 1e-4 code 100 lies at 200 LSB and code -100 at -200 LSB
    assert errors[0, 0] == pytest.approx(1 * MV + 200 * MV * 2 - top)
    assert errors[0, 2] == pytest.approx(1 * MV - 200 * MV * 2 + top)
    assert errors[0, 3] == pytest.approx(1 * MV + 34 * MV * (1 + 1e-4 * 289) - top)


def test_settle_words_and_error_on_a_known_trace():
    worst = np.array([20, 9, 7, 9, 5, 3, 2]) * MV
    errors = np.column_stack([worst, -worst / 2])
    assert logic.settle_words(errors) == 4
    assert logic.settle_error(errors, 4) == pytest.approx(5 * MV)
    assert logic.settling(errors) == logic.Settling(4, pytest.approx(5 * MV), True)


def test_settling_takes_the_worst_threshold_in_either_column():
    early = np.array([9, 1, 1, 1, 1]) * MV
    late = np.array([1, 1, 9, -6, 1]) * MV
    for errors in (np.column_stack([early, late]), np.column_stack([late, early])):
        assert logic.settle_words(errors) == 3
        assert logic.settle_error(errors, 3) == pytest.approx(6 * MV)


def test_negative_errors_count_by_magnitude():
    errors = np.array([[-10], [-9], [1]]) * MV
    assert logic.settle_words(errors) == 2


def test_a_trace_within_tolerance_from_the_start_settles_at_zero():
    errors = np.array([[8], [-8], [2]]) * MV
    assert logic.settle_words(errors) == 0
    assert logic.settle_error(errors, 0) == pytest.approx(8 * MV)


def test_a_trace_that_ends_outside_never_settles():
    errors = np.array([[12], [2], [9]]) * MV
    assert logic.settle_words(errors) is None
    assert logic.settling(errors) == logic.Settling(3, pytest.approx(12 * MV), False)
    with pytest.raises(ValueError):
        logic.settle_error(errors, None)


def test_both_channels_combine_to_the_later_settle_and_larger_error_in_either_order():
    long = logic.Settling(4000, 3 * MV, True)
    short = logic.Settling(3000, 5 * MV, True)
    for results in ([long, short], [short, long]):
        assert logic.combined(results) == logic.Settling(4000, 5 * MV, True)
    assert not logic.combined([long, logic.Settling(12000, 9 * MV, False)]).settled
    with pytest.raises(ValueError):
        logic.combined([])


@pytest.mark.parametrize("errors", [np.zeros((0, 6)), np.zeros(5), np.array([[1.0, np.nan]])])
def test_missing_or_garbled_errors_raise(errors):
    with pytest.raises(ValueError):
        logic.settle_words(errors)


def test_words_per_state_stop_at_adapt():
    states = [0, 1, 1, 2, 2, 2, 3, 4, 4, 3]
    counts = logic.words_per_state(trace(np.zeros((10, 8)), np.zeros(10), states))
    assert counts == {"RESET": 1, "TRIM": 2, "LEVEL": 3, "SCAN": 1, "FAIL": 0}
    assert logic.adapt_word(trace(np.zeros((10, 8)), np.zeros(10), states)) == 7
    assert logic.adapt_word(trace(np.zeros((3, 8)), np.zeros(3), [0, 1, 5])) is None


def record(words=3):
    return {"corner": "tt", "route": "long", "state": [4] * words, "ctle": [8] * words,
            "codes": [[1, 2, 3, 4, 5, 6, 7, 8]] * words, "top": [150.0] * words, "bottom": [151.5] * words}


def test_trace_reads_back(tmp_path):
    path = tmp_path / "trace.json"
    path.write_text(json.dumps(record()))
    read = logic.read_trace(path)
    assert read.words == 3 and read.codes[0, 7] == 8 and read.bottom[2] == 151.5


@pytest.mark.parametrize("change", [
    lambda r: r.pop("codes"),
    lambda r: r.update(codes=[[1, 2, 3]] * 3),
    lambda r: r.update(state=[4, 9, 4]),
    lambda r: r.update(ctle=[8, 16, 8]),
    lambda r: r.update(top=[1.0, "x", 2.0]),
    lambda r: r.update(codes=[[1.5] * 8] * 3),
    lambda r: r.update(codes=[[300] * 8] * 3),
    lambda r: r.update(state=[], ctle=[], codes=[], top=[], bottom=[]),
    lambda r: r.pop("route"),
])
def test_garbled_trace_raises(change):
    garbled = record()
    change(garbled)
    with pytest.raises(ValueError):
        logic.validate_trace(garbled)


def test_missing_or_unparsed_trace_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic.read_trace(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(json.dumps(record())[:40])
    with pytest.raises(ValueError):
        logic.read_trace(tmp_path / "cut.json")


def test_measured_sets_take_over_from_synthetic_ones(tmp_path):
    for name in ("frontend_synthetic_tt_long", "frontend_synthetic_tt_short"):
        (tmp_path / f"{name}.json").write_text("{}")
    assert [path.stem for path in logic.parameter_sets(tmp_path)] == \
        ["frontend_synthetic_tt_long", "frontend_synthetic_tt_short"]
    (tmp_path / "frontend_tt_long.json").write_text("{}")
    assert [path.stem for path in logic.parameter_sets(tmp_path)] == ["frontend_tt_long"]


def test_a_run_that_never_reaches_adapt_has_not_settled():
    parameters = lane()
    codes = np.tile([17, 0, -17, 0, 17, 0, -17, 0], (4, 1))
    codes[0] = [255, 255, 255, 0, 255, 255, 255, 0]
    close = trace(codes, np.zeros(4), [1, 2, 3, 3])
    result = logic.trained_settling(close, parameters)
    assert not result.settled and result.words == 4
    assert result.error == pytest.approx(1 * MV + 255 * 2 * MV + 0.1 / 3)
    adapted = logic.trained_settling(trace(codes, np.zeros(4), [1, 2, 4, 4]), parameters)
    assert adapted.settled and adapted.words == 1
