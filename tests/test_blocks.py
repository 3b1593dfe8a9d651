import json
import math
from pathlib import Path

import numpy as np
import pytest

from drupa4 import aperture, blocks, firstcut

UI = 500e-12


# successive approximation

def test_linear_search_closes_on_the_flip():
    search = blocks.Successive(0.0, 1.0, 10)
    while len(search.decisions) < 10:
        search.update(int(search.candidate() > 0.3))
    middle, width = search.result()
    assert width == pytest.approx(1 / 1024)
    assert abs(middle - 0.3) <= width


def test_geometric_search_closes_on_the_flip():
    search = blocks.Successive(1e-3, 1.0, 8, geometric=True, limit=1.0)
    while len(search.decisions) < 8:
        search.update(int(search.candidate() > 0.05))
    middle, width = search.result()
    assert search.low < 0.05 <= search.high
    assert search.high / search.low == pytest.approx(1000 ** (1 / 256))
    assert middle == pytest.approx(0.05, rel=0.02)


def test_search_with_no_flip_up_to_the_limit():
    search = blocks.Successive(1e-3, 1.0, 4, geometric=True, limit=1.0)
    for _ in range(4):
        search.update(0)
    assert search.no_flip
    with pytest.raises(blocks.BlockError, match="above"):
        search.result()


def test_search_below_its_range_raises():
    search = blocks.Successive(0.0, 1.0, 4)
    for _ in range(4):
        search.update(1)
    assert not search.no_flip
    with pytest.raises(blocks.BlockError, match="below"):
        search.result()


def test_search_rejects_bad_decisions_and_extra_steps():
    search = blocks.Successive(0.0, 1.0, 1)
    with pytest.raises(blocks.BlockError):
        search.update(0.5)
    search.update(1)
    with pytest.raises(blocks.BlockError):
        search.update(0)
    with pytest.raises(blocks.BlockError):
        blocks.Successive(0.0, 1.0, 3).result()
    with pytest.raises(blocks.BlockError):
        blocks.Successive(0.0, 1.0, 2, geometric=True)


# bipolar impulse search

def searched(search, decide):
    while search.candidate() is not None:
        search.update(decide(search.candidate()))
    return search


def closed(search, decide):
    for _ in range(search.steps):
        search.update(decide(search.candidate()))
    return search


def flips_above(threshold):
    """Decision of a linear cell that flips once the signed amplitude passes threshold on its side of zero."""
    return lambda amplitude: int(amplitude / threshold >= 1)


def test_bipolar_search_in_the_guessed_sign_halves_its_range():
    search = searched(blocks.Bipolar(5.5e-3, 0.55, 8, 1.0, 8), flips_above(0.05))
    amplitude, width = search.result()
    assert len(search.decisions) == 8
    assert all(level > 0 for level, _ in search.decisions)
    assert amplitude == pytest.approx(0.05, rel=0.02)
    assert (amplitude + width / 2) / (amplitude - width / 2) == pytest.approx(100 ** (1 / 256), rel=1e-3)


@pytest.mark.parametrize("threshold", [0.2, -0.2, -0.03])
def test_bipolar_search_from_the_limit_finds_either_sign(threshold):
    search = searched(blocks.Bipolar(0.01, 1.0, 8, 1.0, 10), flips_above(threshold))
    amplitude, width = search.result()
    assert amplitude == pytest.approx(threshold, rel=0.02)
    assert search.decisions[0] == (1.0, 0 if threshold < 0 else 1)
    assert len(search.decisions) == (10 if threshold < 0 else 9)
    assert (abs(amplitude) + width / 2) / (abs(amplitude) - width / 2) == pytest.approx(100 ** (1 / 256), rel=1e-3)


def test_bipolar_search_quiet_in_both_signs_is_bounded_after_two_decisions():
    search = searched(blocks.Bipolar(0.01, 1.0, 8, 1.0, 10), lambda amplitude: 0)
    assert search.decisions == [(1.0, 0), (-1.0, 0)]
    amplitude, width = search.result()
    assert amplitude == math.inf and math.isnan(width)


def test_bipolar_search_cut_short_or_out_of_range_has_no_outcome():
    short = searched(blocks.Bipolar(0.01, 1.0, 8, 1.0, 6), flips_above(-0.2))
    assert len(short.decisions) == 6
    assert all(math.isnan(value) for value in short.result())
    deaf = searched(blocks.Bipolar(5.5e-3, 0.55, 8, 1.0, 8), lambda amplitude: 0)
    assert all(level > 0 for level, _ in deaf.decisions)
    assert all(math.isnan(value) for value in deaf.result())
    below = searched(blocks.Bipolar(5.5e-3, 0.55, 8, 1.0, 8), flips_above(1e-3))
    assert all(math.isnan(value) for value in below.result())


def test_bipolar_search_reaches_the_limit_when_its_guess_was_too_low():
    search = searched(blocks.Bipolar(5.5e-3, 0.55, 8, 1.0, 18), flips_above(-0.3))
    assert search.decisions[8] == (1.0, 0)
    assert search.decisions[9] == (-1.0, 1)
    assert search.result()[0] == pytest.approx(-0.3, rel=0.02)


def test_bipolar_search_fails_on_garbled_decisions():
    search = blocks.Bipolar(0.01, 1.0, 8, 1.0, 10)
    with pytest.raises(blocks.BlockError, match="neither"):
        search.update(2)
    search.decisions = [(1.0, 1), (0.1, 1), (0.5, 0), (0.2, 1)]
    with pytest.raises(blocks.BlockError, match="below a quiet"):
        search.result()
    search.decisions = [(1.0, 1), (-1.0, 1)]
    with pytest.raises(blocks.BlockError, match="both signs"):
        search.result()
    search.decisions = [(1.5, 1)]
    with pytest.raises(blocks.BlockError, match="not a search step"):
        search.result()
    search.decisions = [("1.0", 1)]
    with pytest.raises(blocks.BlockError, match="not a search step"):
        search.result()
    ended = searched(blocks.Bipolar(0.01, 1.0, 8, 1.0, 10), lambda amplitude: 0)
    with pytest.raises(blocks.BlockError, match="ended"):
        ended.update(0)
    with pytest.raises(blocks.BlockError):
        blocks.Bipolar(0.01, 2.0, 8, 1.0, 10)
    with pytest.raises(blocks.BlockError):
        blocks.Bipolar(0.01, 1.0, 8, 1.0, 10, sign=0)


# sensitivity from flip amplitudes

def test_sensitivity_known_answer():
    hs = blocks.sensitivity([1e-3, 1e-3, 2e-3, 1e-3], -5e-3, [0.1, math.inf, -0.35, math.nan], 40e-12)
    assert hs[0] == pytest.approx(6e-3 / (0.1 * 40e-12))
    assert hs[1] == 0
    assert hs[2] == pytest.approx(-7e-3 / (0.35 * 40e-12))
    assert hs[3] == 0


def test_sensitivity_rejects_garbled_input():
    with pytest.raises(blocks.BlockError):
        blocks.sensitivity([-6e-3], -5e-3, [0.1], 40e-12)
    with pytest.raises(blocks.BlockError):
        blocks.sensitivity([1e-3, 1e-3], -5e-3, [0.1], 40e-12)
    with pytest.raises(blocks.BlockError):
        blocks.sensitivity([1e-3], -5e-3, [0.0], 40e-12)
    with pytest.raises(blocks.BlockError):
        blocks.sensitivity([math.nan], -5e-3, [0.1], 40e-12)
    with pytest.raises(blocks.BlockError):
        blocks.sensitivity([1e-3], -5e-3, [0.1], 0)


def slicer(hs_of, offset_voltage, gain=1.0):
    """Decision of a linear slicer whose hs has the given DC gain: sign(integral(v hs) - threshold)."""
    threshold = offset_voltage * gain

    def dc(level):
        return int(level * gain - threshold > 0)

    def impulse(offset, amplitude, bias, width):
        return int(bias * gain + amplitude * width * gain * hs_of(offset) - threshold > 0)
    return dc, impulse


def boxcar(start):
    return lambda time: 1 / UI if start <= time < start + UI else 0.0


def bisected(hs_of, offsets, width, window, offset_voltage=1.1e-3, gain=1.0, quiet=None):
    """Searches as the bench sets them: halvings of a guessed range inside the window, and a start at the
    limit in both signs outside it, riding there on the quiet level when one is given."""
    dc_decide, impulse_decide = slicer(hs_of, offset_voltage, gain)
    dc, impulses, levels = {}, {}, {}
    for index, offset in enumerate(offsets):
        dc[index] = closed(blocks.Successive(-4.5e-3, 27.5e-3, 12), dc_decide)
        levels[index] = -5e-3
        if window[0] <= offset < window[1]:
            high = 10 * 5e-3 * UI / width
            impulses[index] = blocks.Bipolar(high / 100, high, 8, 1.0, 8)
        else:
            impulses[index] = blocks.Bipolar(0.01, 1.0, 8, 1.0, 10)
            levels[index] = -5e-3 if quiet is None else quiet
        searched(impulses[index], lambda amplitude: impulse_decide(offset, amplitude, levels[index], width))
    return blocks.aperture_result(offsets, width, 5e-3, dc, impulses, window, None if quiet is None else levels)


@pytest.mark.parametrize("start", [80e-12, 110e-12])
def test_bisected_boxcar_comes_back_with_unit_area_and_its_centre(start):
    width = 40e-12
    offsets = 20e-12 + width * np.arange(16)
    result = bisected(boxcar(start), offsets, width, (start, start + UI))
    inside = (offsets >= start) & (offsets < start + UI)
    assert np.all(result.hs[~inside] == 0)
    assert np.all(result.bounded == ~inside)
    assert np.all(result.converged)
    assert result.hs[inside] == pytest.approx(1 / UI, rel=0.01)
    assert blocks.integral(result.offsets, result.hs) == pytest.approx(width * inside.sum() / UI, rel=0.01)
    assert blocks.centroid(result.offsets, result.hs) == pytest.approx(offsets[inside].mean(), abs=1e-13)


def test_normalisation_divides_by_the_dc_gain():
    width = 40e-12
    offsets = 20e-12 + width * np.arange(16)
    result = bisected(boxcar(60e-12), offsets, width, (60e-12, 60e-12 + UI), offset_voltage=0.0, gain=0.8)
    assert np.max(result.hs) == pytest.approx(1 / UI, rel=0.01)


def window_grid():
    width = 500e-12 / 11
    return width, width * (np.arange(16) + 0.5), (2 * width, 13 * width)


def test_an_offset_whose_only_search_never_flips_is_not_counted():
    width, offsets, window = window_grid()
    deaf = offsets[6]

    def hs_of(time):
        return 0.0 if time == deaf else boxcar(window[0])(time)

    result = bisected(hs_of, offsets, width, window)
    figures = blocks.aperture_figures(result)
    assert (figures["hs_points"], figures["hs_no_flip"]) == (15, 5)
    assert not result.converged[6] and not result.bounded[6]
    assert result.hs[6] == 0
    assert figures["hs_integral"] == pytest.approx(10 / 11, rel=0.01)
    whole = blocks.aperture_figures(bisected(boxcar(window[0]), offsets, width, window))
    assert (whole["hs_points"], whole["hs_no_flip"]) == (16, 5)


def dc_searches(count=16):
    return {index: closed(blocks.Successive(-4.5e-3, 27.5e-3, 12), slicer(boxcar(0), 1.1e-3)[0])
            for index in range(count)}


def test_a_search_never_tried_in_its_other_sign_lowers_the_count_to_15():
    width, offsets, window = window_grid()
    impulses = {index: searched(blocks.Bipolar(5.5e-3, 0.55, 8, 1.0, 8), flips_above(0.05)) for index in range(16)}
    impulses[9] = searched(blocks.Bipolar(5.5e-3, 0.55, 8, 1.0, 8), lambda amplitude: 0)
    assert all(level > 0 and not decision for level, decision in impulses[9].decisions)
    result = blocks.aperture_result(offsets, width, 5e-3, dc_searches(), impulses, window)
    figures = blocks.aperture_figures(result)
    assert (figures["hs_points"], figures["hs_no_flip"]) == (15, 0)
    assert not result.converged[9] and result.hs[9] == 0


def test_a_cell_negative_in_truth_comes_out_negative():
    width, offsets, window = window_grid()
    tails = {1: -0.3 / UI, 13: 0.5 / UI, 14: -0.1 / UI}

    def hs_of(time):
        for index, value in tails.items():
            if time == offsets[index]:
                return value
        return boxcar(window[0])(time)

    result = bisected(hs_of, offsets, width, window)
    for index, value in tails.items():
        assert result.hs[index] == pytest.approx(value, rel=0.02)
    assert result.hs[1] < 0 and result.hs[14] < 0
    figures = blocks.aperture_figures(result)
    assert (figures["hs_points"], figures["hs_no_flip"]) == (16, 2)
    assert figures["hs_integral"] == pytest.approx(1 + 0.1 / 11, rel=0.01)


def test_a_cell_deaf_in_both_signs_counts_and_is_bounded():
    width, offsets, window = window_grid()
    result = bisected(boxcar(window[0]), offsets, width, window)
    assert np.all(result.converged)
    assert result.bounded.tolist() == [True] * 2 + [False] * 11 + [True] * 3
    assert np.all(result.hs[result.bounded] == 0)
    # the DC search ends within 32 mV / 4096 of the 1.1 mV threshold, 5 mV above the bias
    assert result.floor == pytest.approx(6.1e-3 / (1.0 * width), rel=2e-3)
    figures = blocks.aperture_figures(result)
    assert figures["hs_floor_per_ns"] == pytest.approx(1e-9 * result.floor)
    assert figures["hs_outside"] == pytest.approx(5 * result.floor * width / 1.0, rel=0.01)


def test_cells_outside_on_a_small_lift_lower_the_floor():
    width, offsets, window = window_grid()
    tails = {0: 0.02 / UI, 14: -0.05 / UI}

    def hs_of(time):
        for index, value in tails.items():
            if time == offsets[index]:
                return value
        return boxcar(window[0])(time)

    result = bisected(hs_of, offsets, width, window, quiet=0.1e-3)
    assert result.bounded.tolist() == [False] + [True] + [False] * 11 + [True, False, True]
    assert result.levels[:2] == pytest.approx([0.1e-3] * 2) and result.levels[2] == pytest.approx(-5e-3)
    # 1.0 mV of lift over 1 V and one cell, against 6.1 mV on the bias the cells inside ride on
    assert result.floor == pytest.approx(1.0e-3 / width, rel=0.01)
    for index, value in tails.items():
        assert result.hs[index] == pytest.approx(value, rel=0.02)
    assert result.hs[2:13] == pytest.approx(np.full(11, 1 / UI), rel=0.02)
    figures = blocks.aperture_figures(result)
    assert figures["hs_floor_per_ns"] == pytest.approx(1e-9 * 1.0e-3 / width, rel=0.01)
    assert figures["hs_lift_min_mv"] == pytest.approx(1.0, abs=0.01)
    expected = (result.hs[0] - result.hs[14] + 3 * result.floor) * width / figures["hs_integral"]
    assert figures["hs_outside"] == pytest.approx(expected, rel=1e-6)
    whole = blocks.aperture_figures(bisected(hs_of, offsets, width, window))
    assert whole["hs_floor_per_ns"] == pytest.approx(6.1 * figures["hs_floor_per_ns"], rel=0.01)


def test_floor_takes_the_largest_lift_among_bounded_cells_in_both_orders():
    width, offsets, window = window_grid()
    dc = dc_searches()
    quiet = {index: searched(blocks.Bipolar(0.01, 1.0, 8, 1.0, 10), lambda amplitude: 0) for index in (0, 15)}
    for low, high in ((0, 15), (15, 0)):
        impulses = {index: searched(blocks.Bipolar(5.5e-3, 0.55, 8, 1.0, 8), flips_above(0.05))
                    for index in range(16)} | quiet
        levels = {low: 0.6e-3, high: -0.4e-3, 7: -20e-3}
        result = blocks.aperture_result(offsets, width, 5e-3, dc, impulses, window, levels)
        flip = result.flip_levels[0]
        assert result.floor == pytest.approx((flip + 0.4e-3) / width)
        assert result.levels[7] == -20e-3 and result.levels[3] == -5e-3
    levels[high] = 2e-3
    with pytest.raises(blocks.BlockError, match="above the bias"):
        blocks.aperture_result(offsets, width, 5e-3, dc, impulses, window, levels)
    levels[high] = math.nan
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.aperture_result(offsets, width, 5e-3, dc, impulses, window, levels)


def test_garbled_or_missing_search_fails():
    width, offsets, window = window_grid()
    dc = dc_searches()
    impulses = {index: searched(blocks.Bipolar(0.01, 1.0, 8, 1.0, 10), lambda amplitude: 0) for index in range(16)}
    impulses[3] = searched(blocks.Bipolar(0.01, 1.0, 8, 1.0, 10), flips_above(0.1))
    assert blocks.aperture_result(offsets, width, 5e-3, dc, impulses, window).converged.all()
    missing = dict(impulses)
    del missing[5]
    with pytest.raises(blocks.BlockError, match="no impulse search for offset 5"):
        blocks.aperture_result(offsets, width, 5e-3, dc, missing, window)
    with pytest.raises(blocks.BlockError, match="no impulse search for offset 5"):
        blocks.aperture_result(offsets, width, 5e-3, dc, impulses | {5: dc[5]}, window)
    impulses[3].decisions.append((0.01, 1))
    with pytest.raises(blocks.BlockError, match="below a quiet"):
        blocks.aperture_result(offsets, width, 5e-3, dc, impulses, window)
    del dc[0]
    with pytest.raises(blocks.BlockError, match="no DC search for offset 0"):
        blocks.aperture_result(offsets, width, 5e-3, dc, impulses, window)


# centroid, width, integral

def test_centroid_known_answer_in_both_orders():
    offsets = [0.0, 1.0, 2.0]
    assert blocks.centroid(offsets, [0.0, 1.0, 3.0]) == pytest.approx(1.75)
    assert blocks.centroid(offsets, [3.0, 1.0, 0.0]) == pytest.approx(0.25)


def test_width_and_integral_of_a_boxcar():
    offsets = 10e-12 * np.arange(100)
    hs = np.zeros(100)
    hs[10:60] = 1 / UI
    assert blocks.integral(offsets, hs) == pytest.approx(1.0)
    assert blocks.equivalent_width(offsets, hs) == pytest.approx(UI)
    assert blocks.equivalent_width(offsets, 2 * hs) == pytest.approx(UI)


# share outside the steering window

def cell_average(hs_of, offsets, spacing, points=450):
    """hs as the bench measures it: an impulse one cell wide gives the cell's mean."""
    fine = (np.arange(points) + 0.5) / points - 0.5
    return np.array([np.mean([hs_of(offset + spacing * each) for each in fine]) for offset in offsets])


def window_cells(window=(80e-12, 580e-12)):
    spacing = (window[1] - window[0]) / 11
    return window[0] + spacing * (np.arange(16) - 2 + 0.5), spacing


def test_boxcar_on_the_window_is_all_inside():
    window = (80e-12, 580e-12)
    offsets, spacing = window_cells(window)
    hs = cell_average(boxcar(window[0]), offsets, spacing)
    assert blocks.integral(offsets, hs) == pytest.approx(1.0, rel=1e-3)
    assert blocks.outside(offsets, hs, window) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [50e-12, -50e-12])
def test_shifted_boxcar_is_outside_by_its_shift(shift):
    window = (80e-12, 580e-12)
    offsets, spacing = window_cells(window)
    hs = cell_average(boxcar(window[0] + shift), offsets, spacing)
    assert blocks.integral(offsets, hs) == pytest.approx(1.0, rel=1e-3)
    assert blocks.outside(offsets, hs, window) == pytest.approx(0.1, rel=0.01)


def test_unequal_tails_on_either_side_in_both_orders():
    window = (80e-12, 580e-12)
    offsets, spacing = window_cells(window)
    hs = np.zeros(16)
    hs[2:13] = 1.0
    early, late = hs.copy(), hs.copy()
    early[1], late[13] = 0.5, 0.5
    early[13], late[1] = 0.25, 0.25
    for each in (early, late):
        assert blocks.outside(offsets, each, window) == pytest.approx(0.75 / 11.75)


def test_edge_inside_a_cell_shares_it_by_overlap():
    spacing = 45e-12
    offsets = spacing * (np.arange(16) + 0.5)
    window = (76e-12, 576e-12)
    hs = cell_average(boxcar(window[0]), offsets, spacing)
    # the cell from 45 ps holds 14/45 of a full cell, 31 ps of it outside; the one from 540 ps 36/45, 9 ps outside
    expected = (14 * 31 + 36 * 9) / (45 * 500)
    assert blocks.outside(offsets, hs, window) == pytest.approx(expected, rel=0.01)


def test_window_edges_must_rise_and_lie_on_the_cells():
    offsets, spacing = window_cells()
    hs = np.ones(16)
    with pytest.raises(blocks.BlockError, match="not before"):
        blocks.outside(offsets, hs, (580e-12, 80e-12))
    with pytest.raises(blocks.BlockError, match="past"):
        blocks.outside(offsets, hs, (80e-12, offsets[-1] + spacing))
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.outside(offsets, hs, (80e-12, math.nan))
    with pytest.raises(blocks.BlockError, match="pair"):
        blocks.outside(offsets, hs, (80e-12,))
    with pytest.raises(blocks.BlockError, match="area"):
        blocks.outside(offsets, np.zeros(16), (80e-12, 580e-12))


def test_outside_share_takes_bounded_cells_at_the_floor_in_both_orders():
    window = (80e-12, 580e-12)
    offsets, spacing = window_cells(window)
    hs = np.zeros(16)
    hs[2:13] = 1.0
    converged = np.ones(16, bool)
    early, late = hs.copy(), hs.copy()
    early[0], early[13] = 0.05, -0.25
    late[1], late[14] = -0.25, 0.05
    early_bounded, late_bounded = early == 0, late == 0
    found = [blocks.window_figures(offsets, each, converged, bounded, 0.1, window)
             for each, bounded in ((early, early_bounded), (late, late_bounded))]
    for figures in found:
        assert figures["hs_outside"] == pytest.approx((0.25 + 0.05 + 3 * 0.1) / 10.8)
        assert figures["hs_integral"] == pytest.approx(10.8 * spacing)
        assert (figures["hs_points"], figures["hs_no_flip"]) == (16, 3)
        assert figures["hs_floor_per_ns"] == pytest.approx(1e-10)
    assert blocks.outside(offsets, early, window) == pytest.approx(0.3 / 10.8)
    bounds = np.zeros(16)
    bounds[13] = 0.1
    assert blocks.outside(offsets, early, window, bounds) == pytest.approx(0.3 / 10.8)
    bounds[13] = 0.4
    assert blocks.outside(offsets, early, window, bounds) == pytest.approx(0.45 / 10.8)
    with pytest.raises(blocks.BlockError, match="bounds"):
        blocks.outside(offsets, early, window, -bounds)


def test_window_figures_reject_hs_at_an_offset_that_never_flipped():
    offsets, _ = window_cells()
    window = (80e-12, 580e-12)
    converged, bounded = np.ones(16, bool), np.zeros(16, bool)
    converged[3] = False
    with pytest.raises(blocks.BlockError, match="where the search flipped"):
        blocks.window_figures(offsets, np.ones(16), converged, bounded, 1e8, window)
    bounded[3] = True
    with pytest.raises(blocks.BlockError, match="count as converged"):
        blocks.window_figures(offsets, np.ones(16), converged, bounded, 1e8, window)
    converged[3] = True
    with pytest.raises(blocks.BlockError, match="where the search flipped"):
        blocks.window_figures(offsets, np.ones(16), converged, bounded, 1e8, window)
    hs = np.ones(16)
    hs[3] = 0.0
    assert blocks.window_figures(offsets, hs, converged, bounded, 1e8, window)["hs_no_flip"] == 1
    for floor in (0.0, math.nan, "1e8", None):
        with pytest.raises(blocks.BlockError, match="floor"):
            blocks.window_figures(offsets, hs, converged, bounded, floor, window)
    with pytest.raises(blocks.BlockError, match="true or false"):
        blocks.window_figures(offsets, np.ones(16), np.ones(15, bool), bounded, 1e8, window)
    with pytest.raises(blocks.BlockError, match="bounded must"):
        blocks.window_figures(offsets, np.ones(16), converged, np.zeros(16), 1e8, window)


def test_aperture_checks_reject_bad_grids():
    with pytest.raises(blocks.BlockError):
        blocks.centroid([0.0, 1.0, 3.0], [1.0, 1.0, 1.0])
    with pytest.raises(blocks.BlockError):
        blocks.centroid([0.0, 1.0], [1.0, math.nan])
    with pytest.raises(blocks.BlockError):
        blocks.centroid([0.0, 1.0], [0.0, 0.0])
    with pytest.raises(blocks.BlockError):
        blocks.integral([0.0, 1.0], [1.0])


# decisions, edges, grids

def test_logic_level():
    assert blocks.logic_level(1.7, 1.8) == 1
    assert blocks.logic_level(0.1, 1.8) == 0
    with pytest.raises(blocks.BlockError):
        blocks.logic_level(0.9, 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.logic_level(math.nan, 1.8)


def test_rising_crossings_known_answer():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    wave = [0.0, 2.0, 0.0, 0.0, 1.0]
    assert blocks.rising_crossings(time, wave, 0.5).tolist() == pytest.approx([0.25, 3.5])
    with pytest.raises(blocks.BlockError):
        blocks.rising_crossings(time, wave, 5.0)


def test_uniform_grid_and_dc_point():
    freq = blocks.uniform_grid([5e6, 10e6, 15e6], 5e6)
    assert freq.tolist() == [0.0, 5e6, 10e6, 15e6]
    response = blocks.with_dc([0.5 + 0.01j, 0.4 + 0.1j], 0.52 + 1e-5j)
    assert response.tolist() == [0.52, 0.5 + 0.01j, 0.4 + 0.1j]
    with pytest.raises(blocks.BlockError, match="not real"):
        blocks.with_dc([0.5 + 0.01j, 0.4 + 0.1j], 0.52 + 0.01j)
    with pytest.raises(blocks.BlockError):
        blocks.with_dc([0.5 + 0.01j, 0.4 + 0.1j], 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.uniform_grid([5e6, 10e6, 16e6], 5e6)
    with pytest.raises(blocks.BlockError):
        blocks.uniform_grid([10e6, 15e6], 5e6)


def test_model_deck_holds_the_coupling_and_keeps_the_ports():
    deck = "\n".join(["title", "ccouplep txp linep 100n", "ccouplen txn linen 100n", "rterm padp vtt 50",
                      ".control", "ac lin 10 1meg 10meg", ".endc", ".end"])
    lines = blocks.model_deck(deck).splitlines()
    assert lines[1:3] == ["ccouplep txp linep 1", "ccouplen txn linen 1"]
    assert lines[3] == "rterm padp vtt 50"
    assert lines[lines.index(".control") + 1] == "save padp padn outp outn"
    with pytest.raises(blocks.BlockError, match="coupling"):
        blocks.model_deck(deck.replace("ccouplen", "rcouplen"))
    with pytest.raises(blocks.BlockError, match="control"):
        blocks.model_deck(deck.replace(".control\n", ""))
    first_cut = blocks.model_deck(firstcut.ac_deck("header.spice", "netlist.spice")).splitlines()
    assert "ccouplep txp linep 1" in first_cut and "ccouplen txn linen 1" in first_cut


def test_end_codes_start_on_the_bent_line_through_the_clocked_codes():
    # flips 2 mV a code from 1 mV at code 0: -33 at -65 mV, 33 at 67 mV; bent by 1.1 the line puts
    # 255 at 1 + 1.1 x 510 = 562 mV and -256 at 1 - 1.1 x 512 = -562.2 mV
    starts = blocks.end_starts({-33: -65e-3, 33: 67e-3}, bend=1.1)
    assert starts == pytest.approx({-256: -562.2e-3, 255: 562e-3})
    assert blocks.end_starts({33: 67e-3, -33: -65e-3}, bend=1.1) == pytest.approx(starts)
    with pytest.raises(blocks.BlockError, match="not above"):
        blocks.end_starts({-33: 67e-3, 33: -65e-3})


def test_solver_lines():
    assert blocks.solver_lines("klu") == [".options klu"]
    assert blocks.solver_lines("sparse") == []
    with pytest.raises(blocks.BlockError):
        blocks.solver_lines("nokit")


def test_printed_value():
    assert blocks.printed("x\nresidual = 2.5e-02\n", "residual") == pytest.approx(0.025)
    with pytest.raises(blocks.BlockError):
        blocks.printed("residual = nan\n", "residual")
    with pytest.raises(blocks.BlockError):
        blocks.printed("other = 1\n", "residual")


# the bench's schedule

def measuring_cycles(orders):
    return aperture.WARMUP + max(map(len, orders))


def test_finer_dc_search_and_held_outside_cells_lengthen_the_transient_by_two_cycles():
    orders = [aperture.channel_plan(index) for index in range(aperture.CHANNELS)]
    seven = [aperture.plan([7] + [aperture.budget(point) for point in aperture.points_of(index)])
             for index in range(aperture.CHANNELS)]
    assert (measuring_cycles(seven), measuring_cycles(orders)) == (27, 29)
    outside = [point for point in range(aperture.POINTS) if not aperture.inside(point)]
    assert outside == [0, 1, 13, 14, 15]
    for index, order in enumerate(orders):
        steps = [aperture.DC_STEPS] + [aperture.budget(point) for point in aperture.points_of(index)]
        assert [order.count(search) for search in range(3)] == steps
        assert sum(steps) - aperture.DC_STEPS - 16 == 2 * sum(not aperture.inside(point)
                                                           for point in aperture.points_of(index))
        assert order[0] == 0


def test_outside_cells_wait_for_the_coarse_dc_range():
    for index in range(aperture.CHANNELS):
        order = aperture.channel_plan(index)
        dc = [cycle for cycle, search in enumerate(order) if search == 0]
        for search, point in enumerate(aperture.points_of(index), 1):
            first = order.index(search)
            read = sum(first - cycle >= aperture.LATENCY for cycle in dc)
            if aperture.inside(point):
                assert first < dc[aperture.COARSE_STEPS - 1]
            else:
                assert read >= aperture.COARSE_STEPS
    assert aperture.plan([3, 2], [0, 2]) == [0, None, 0, None, 1, 0, 1]
    assert aperture.plan([3, 2], [0, 0]) == [0, 1, 0, 1, 0]
    with pytest.raises(blocks.BlockError, match="waits"):
        aperture.plan([3, 2], [0, 4])
    with pytest.raises(blocks.BlockError, match="waits"):
        aperture.plan([3, 2], [0])


def test_each_value_is_set_after_the_decision_it_depends_on():
    order = aperture.channel_plan(0)
    schedule = aperture.events(aperture.WARMUP + len(order))
    read = {}
    last = {}
    for time, kind, phase, cycle in schedule:
        if kind == "read":
            read[(phase, cycle)] = time
            continue
        search = order[cycle - aperture.WARMUP]
        if (phase, search) in last:
            assert read[(phase, last[(phase, search)])] < time
        last[(phase, search)] = cycle
    for phase in aperture.PHASES:
        cycle = aperture.WARMUP
        assert read[(phase, cycle)] - aperture.pin_edge(cycle, phase) > 2 * UI
        assert read[(phase, cycle)] < aperture.pin_edge(cycle + 2, phase) - UI / 2


def test_plan_interleaves_three_searches_without_an_idle_cycle():
    order = aperture.plan([7, 8, 8])
    assert len(order) == 23
    assert [order.count(search) for search in range(3)] == [7, 8, 8]
    assert None not in order
    for search in range(3):
        cycles = [cycle for cycle, each in enumerate(order) if each == search]
        assert min(np.diff(cycles)) >= aperture.LATENCY


def test_plan_waits_for_the_decision_of_a_single_search():
    assert aperture.plan([3]) == [0, None, 0, None, 0]
    assert aperture.plan([1, 3]) == [1, 0, 1, None, 1]


def test_offsets_alternate_phases_and_each_is_measured_once():
    assert [aperture.slot(index)[1:] for index in range(4)] == [("e", 0), ("o", 0), ("e", 1), ("o", 1)]
    assert len({aperture.slot(index) for index in range(aperture.CHANNELS)}) == aperture.CHANNELS
    points = [point for index in range(aperture.CHANNELS) for point in aperture.points_of(index)]
    assert sorted(points) == list(range(aperture.POINTS))
    assert aperture.OFFSETS.size == 16
    phases = {point: aperture.slot(index)[1] for index in range(aperture.CHANNELS)
              for point in aperture.points_of(index)}
    assert all(phases[point] != phases[point + 1] for point in range(aperture.POINTS - 1))


def test_deck_puts_two_pulses_in_series_on_each_side():
    text = aperture.deck("header.spice", "netlist.spice", [], 1.8, aperture.OFFSETS[:8], "klu")
    for side in "pn":
        assert f"vimp{side}0_ao3 in{side}_ao3_pulse0 in{side}_ao3_level pulse(" in text
        assert f"vimp{side}1_ao3 in{side}_ao3_pulse1 in{side}_ao3_pulse0 pulse(" in text
        assert f"xsource{side}_ao3 in{side}_ao3_pulse1 in{side}_ao3 0 " in text
    assert text.count("pulse(0 0 ") == 4 * aperture.CHANNELS


def test_deck_names_its_solver():
    text = aperture.deck("header.spice", "netlist.spice", [], 1.8, aperture.OFFSETS[:8], "klu")
    assert ".options method=gear klu" in text
    text = aperture.deck("header.spice", "netlist.spice", [], 1.8, aperture.OFFSETS[:8], "sparse")
    assert ".options method=gear\n" in text
    with pytest.raises(blocks.BlockError):
        aperture.deck("header.spice", "netlist.spice", [], 1.8, aperture.OFFSETS[:8], "nokit")


def clock(time, begin, vdd=1.8, ramp=20e-12):
    """A square clock of one period, high for half of it from each rising 50% point after begin."""
    phase = np.mod(time - begin + ramp / 2, aperture.PERIOD)
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip(1 - (phase - aperture.PERIOD / 2) / ramp, 0, 1)
    return np.where(time < begin - ramp / 2, 0.0, vdd * np.where(phase < aperture.PERIOD / 2, rise, fall))


class FakeSession:
    """ngspice replaced by linear slicers with a boxcar hs on the local clocks, and pins lagging by LEAD."""

    START = 85e-12
    LEAD = 3e-12
    THRESHOLD = 1.2e-3
    # hs in the cell after the window, which the boxcar leaves at zero
    TAIL = 0.0

    def __init__(self, folder):
        self.folder = Path(folder)
        self.time = 0.0
        self.stop = 0.0
        self.history = {}
        self.pending = {}
        self.pulses = {}
        FakeSession.last = self

    def command(self, text):
        for line in text.splitlines():
            words = line.split()
            if line.startswith("stop when time >"):
                self.stop = float(words[-1])
            elif line.startswith(("tran", "resume")):
                self.time = self.stop
            elif line.startswith("alter vlevp_"):
                self.pending.setdefault(words[1][len("vlevp_"):], {})["level_p"] = float(words[-1])
            elif line.startswith("alter vlevn_"):
                self.pending.setdefault(words[1][len("vlevn_"):], {})["level_n"] = float(words[-1])
            elif line.startswith("alter @vimpp"):
                turn, name = words[1][len("@vimpp"):].split("[")[0].split("_")
                width = float(words[9]) + aperture.IMPULSE_EDGE
                pulse = (2 * float(words[5]), float(words[6]), width)
                self.pending.setdefault(name, {})[f"pulse{turn}"] = pulse
                self.history.setdefault(name, []).append((self.time, dict(self.pending[name])))
                self.pulses.setdefault((name, int(turn)), []).append((self.time, *pulse))
            elif line.startswith("wrdata"):
                self.write_clocks(words[1])
        return []

    def write_clocks(self, name):
        time = np.arange(0, self.time, 1e-12)
        columns = [time]
        for shift in (0.0, aperture.PERIOD / 2):
            columns.append(clock(time, aperture.CLOCK_DELAY + aperture.CLOCK_EDGE / 2 + shift + self.LEAD))
        for shift in (0.0, aperture.PERIOD / 2):
            columns.append(clock(time, aperture.CLOCK_DELAY + aperture.CLOCK_EDGE / 2 + shift + self.LEAD
                                 + self.START))
        columns.append(np.full(time.size, 1.8))
        rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(*columns))
        (self.folder / name).write_text("time v(ck_a) v(ckb_a) v(ck_e_a) v(ck_o_a) v(vdd)\n" + rows + "\n")

    def decision(self, name, phase):
        cycle = round((self.time - aperture.SETTLED - aperture.pin_edge(0, phase)) / aperture.PERIOD)
        edge = aperture.pin_edge(cycle, phase)
        state = [values for moment, values in self.history[name] if moment < edge][-1]
        total = state["level_p"] - state["level_n"] - self.THRESHOLD
        opens = self.LEAD + self.START
        for turn in range(aperture.PER_CHANNEL):
            amplitude, start, width = state[f"pulse{turn}"]
            middle = start + aperture.IMPULSE_EDGE / 2 + width / 2 + cycle * aperture.PERIOD - edge
            overlap = max(0.0, min(middle + width / 2, opens + UI) - max(middle - width / 2, opens))
            tail = max(0.0, min(middle + width / 2, opens + UI + width) - max(middle - width / 2, opens + UI))
            total += amplitude * (overlap / UI + tail * self.TAIL)
        return int(total > 0)

    def values(self, expressions):
        found = []
        for expression in expressions[:-1]:
            tag = expression[len("v(t_"):-1]
            phase, number = tag[0], tag[-1]
            found.append(1.8 * self.decision(f"a{phase}{number}", phase))
        return found + [1.8]

    def close(self):
        pass


def test_bench_bisects_a_boxcar_on_the_steering_clock(tmp_path, monkeypatch):
    monkeypatch.setattr(aperture, "Session", FakeSession)
    result = aperture.run("header.spice", "netlist.spice", [], "tt", tmp_path)
    start = FakeSession.START
    assert result.window == pytest.approx((start, start + UI), abs=0.5e-12)
    spacing = UI / aperture.WINDOW_CELLS
    assert result.width == pytest.approx(spacing, abs=0.1e-12)
    assert result.offsets == pytest.approx(start + spacing * (np.arange(16) - 1.5), abs=0.5e-12)
    assert result.flip_levels == pytest.approx(FakeSession.THRESHOLD, abs=16e-6)
    assert result.hs[2:13] == pytest.approx(1 / UI, rel=0.03)
    assert np.all(result.hs[:2] == 0) and np.all(result.hs[13:] == 0)
    assert result.bounded.tolist() == [True] * 2 + [False] * 11 + [True] * 3
    # four DC decisions leave 0.5 to 1.5 mV around the 1.2 mV flip, so the cells outside ride on 0 mV
    assert result.levels == pytest.approx([0.0] * 2 + [-aperture.BIAS] * 11 + [0.0] * 3, abs=1e-9)
    assert result.floor == pytest.approx(FakeSession.THRESHOLD / (aperture.LIMIT * spacing), rel=0.02)
    figures = blocks.aperture_figures(result)
    assert figures["hs_integral"] == pytest.approx(1.0, rel=0.03)
    assert figures["hs_outside"] == pytest.approx(5 * result.floor * spacing / figures["hs_integral"], rel=1e-6)
    assert (figures["hs_points"], figures["hs_no_flip"]) == (16, 5)
    assert figures["hs_edge_off_cell_ps"] == pytest.approx(0, abs=0.5)
    assert blocks.centroid(result.offsets, result.hs) == pytest.approx(start + UI / 2, abs=3e-12)


def test_bench_measures_a_negative_cell_after_the_window(tmp_path, monkeypatch):
    class Negative(FakeSession):
        TAIL = -0.2 / UI

    monkeypatch.setattr(aperture, "Session", Negative)
    result = aperture.run("header.spice", "netlist.spice", [], "tt", tmp_path)
    assert result.hs[13] == pytest.approx(-0.2 / UI, rel=0.03)
    assert not result.bounded[13] and result.converged[13]
    figures = blocks.aperture_figures(result)
    assert (figures["hs_points"], figures["hs_no_flip"]) == (16, 4)
    spacing = result.width
    expected = (abs(result.hs[13]) + 4 * result.floor) * spacing / figures["hs_integral"]
    assert figures["hs_outside"] == pytest.approx(expected, rel=1e-6)
    assert figures["hs_integral"] == pytest.approx(1 - 0.2 / 11, rel=0.03)


def test_no_pulse_carries_an_impulse_after_moving_earlier(tmp_path, monkeypatch):
    monkeypatch.setattr(aperture, "Session", FakeSession)
    aperture.run("header.spice", "netlist.spice", [], "tt", tmp_path)
    starts = {}
    for line in (tmp_path / "aperture.sp").read_text().splitlines():
        if line.startswith("vimpp"):
            turn, name = line.split()[0][len("vimpp"):].split("_")
            starts[(name, int(turn))] = float(line.split("pulse(")[1].split()[2])
    pulses = FakeSession.last.pulses
    assert sorted(pulses) == sorted(starts) and len(pulses) == 2 * aperture.CHANNELS
    moved = carried = 0
    for key, alters in pulses.items():
        previous = starts[key]
        for _, amplitude, start, _ in alters:
            if amplitude != 0:
                carried += 1
                assert start >= previous - 1e-15, key
            moved += start != previous
            previous = start
    assert carried > 90 and moved > 10
    late = [start for _, amplitude, start, _ in pulses[("ae0", 1)] if amplitude != 0]
    assert late and late == pytest.approx([late[0]] * len(late))
    assert late[0] - pulses[("ae0", 0)][-1][2] == pytest.approx(8 * UI / aperture.WINDOW_CELLS, abs=0.5e-12)


def test_bench_fails_without_its_steering_clock(tmp_path, monkeypatch):
    class Deaf(FakeSession):
        def write_clocks(self, name):
            super().write_clocks(name)
            path = self.folder / name
            lines = path.read_text().splitlines()
            kept = [" ".join(words[:3] + words[4:]) for words in (line.split() for line in lines)]
            path.write_text("\n".join(kept) + "\n")

    monkeypatch.setattr(aperture, "Session", Deaf)
    with pytest.raises(blocks.BlockError, match="ck_e_a"):
        aperture.run("header.spice", "netlist.spice", [], "tt", tmp_path)


# steering window from the clocks

def clocks(insertion, length=300, lead=3e-12, begin_high=False):
    time = np.arange(0, length * 10e-12, 1e-12)
    pin = clock(time, aperture.pin_edge(0, "e") + lead)
    local = clock(time, aperture.pin_edge(0, "e") + lead + insertion)
    if begin_high:
        local = np.where(time < 0.1e-9, 1.8, local)
    return time, pin, local


def test_clock_edges_known_answer():
    time, pin, local = clocks(80e-12)
    lead, opens, closes = aperture.clock_edges(time, pin, local, 1.8, "e", range(2))
    assert lead == pytest.approx(3e-12, abs=0.1e-12)
    assert (opens, closes) == pytest.approx((80e-12, 580e-12), abs=0.1e-12)


def test_clock_edges_with_the_local_clock_high_from_the_start():
    time, pin, local = clocks(80e-12, begin_high=True)
    assert blocks.rising_crossings(time, -local, -0.9)[0] < aperture.pin_edge(0, "e")
    _, opens, closes = aperture.clock_edges(time, pin, local, 1.8, "e", range(2))
    assert (opens, closes) == pytest.approx((80e-12, 580e-12), abs=0.1e-12)


def test_clock_edges_leave_out_an_open_window_only_when_asked():
    time, pin, local = clocks(80e-12, length=250)
    _, opens, closes = aperture.clock_edges(time, pin, local, 1.8, "e", range(3), complete=False)
    assert (opens, closes) == pytest.approx((80e-12, 580e-12), abs=0.1e-12)
    with pytest.raises(blocks.BlockError, match="open and close"):
        aperture.clock_edges(time, pin, local, 1.8, "e", range(3))


def test_clock_edges_fail_on_a_missing_or_stuck_clock():
    time, pin, local = clocks(80e-12)
    with pytest.raises(blocks.BlockError, match="never rises"):
        aperture.clock_edges(time, pin, np.zeros(time.size), 1.8, "e", range(2))
    stuck = np.where(time > 1.5e-9, 1.8, local)
    with pytest.raises(blocks.BlockError, match="open and close"):
        aperture.clock_edges(time, pin, stuck, 1.8, "e", range(2))
    with pytest.raises(blocks.BlockError, match="pin"):
        aperture.clock_edges(time, pin, local, 1.8, "e", range(5))


def test_cells_put_both_window_edges_on_boundaries():
    offsets, spacing = aperture.cells((90e-12, 600e-12))
    assert spacing == pytest.approx(510e-12 / 11)
    boundaries = offsets - spacing / 2
    assert boundaries[2] == pytest.approx(90e-12)
    assert boundaries[13] == pytest.approx(600e-12)
    assert offsets.size == 16
    with pytest.raises(blocks.BlockError, match="one UI"):
        aperture.cells((90e-12, 720e-12))


# the file handed to the model

DAC_FLIPS = {-256: -0.5911, -33: -0.0685, 33: 0.0707, 255: 0.5901}


def record():
    freq = blocks.FREQ_STEP * np.arange(round(blocks.FREQ_STOP / blocks.FREQ_STEP) + 1)
    flat = np.ones(freq.size, complex)
    amplitudes = np.ones(16)
    amplitudes[0], amplitudes[14], amplitudes[15] = -1.0, math.nan, math.inf
    hs = np.full(16, 1.5e9)
    hs[0], hs[14], hs[15] = -0.5e9, 0.0, 0.0
    result = blocks.ApertureResult(offsets=20e-12 + 40e-12 * np.arange(16), hs=hs, width=40e-12,
                                   bias=5e-3, flip_levels=np.zeros(16), amplitudes=amplitudes,
                                   resolution=np.zeros(16), window=(80e-12, 580e-12), floor=0.3e9,
                                   levels=np.full(16, -5e-3))
    return blocks.record("tt", freq, 0.5 * flat, 0.8 * flat, np.array([flat] * 16), 0,
                         np.linspace(-0.7, 0.7, 29), np.linspace(-0.5, 0.5, 29), result, DAC_FLIPS, 1.1e-3, 0.03,
                         "python3 -m drupa4.blocks --corner tt --out x.json")


def test_record_round_trip(tmp_path):
    path = tmp_path / "tt.json"
    blocks.write(path, record())
    back = blocks.read(path)
    assert back["aperture"]["hs_per_s"][3] == pytest.approx(1.5e9)
    assert back["channel"]["short"]["re"][0] == pytest.approx(0.8)
    assert back["source"]["netlist"] == "schematic"
    figures = blocks.record_window_figures(back)
    assert back["aperture"]["bounded"][15] and not back["aperture"]["converged"][14]
    assert (figures["hs_points"], figures["hs_no_flip"]) == (15, 1)
    assert figures["hs_floor_per_ns"] == pytest.approx(0.3)
    assert figures["hs_window_open_ps"] == pytest.approx(80)
    # cell 0 counts by its magnitude, cell 14 half outside holds no measurement, cell 15 counts at the floor
    assert figures["hs_outside"] == pytest.approx((0.5 + 1.5 + 0.3) / 19)
    assert figures["hs_edge_off_cell_ps"] == pytest.approx(20)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["aperture"].pop("hs_per_s"), "missing key aperture.hs_per_s"),
    (lambda data: data["channel"]["long"]["im"].pop(), "shape"),
    (lambda data: data["ctle"]["re"][4].__setitem__(7, float("nan")), "not finite"),
    (lambda data: data["freq_hz"].__setitem__(5, 126e6), "uniform"),
    (lambda data: data.__setitem__("freq_hz", data["freq_hz"][:-10]), "20 GHz"),
    (lambda data: data["ctle"].__setitem__("codes", list(range(1, 17))), "0 to 15"),
    (lambda data: data["ctle_dc"].__setitem__("input_v", list(np.linspace(-0.5, 0.5, 29))), "0.6"),
    (lambda data: data["aperture"].__setitem__("offset_s", data["aperture"]["offset_s"][:15]), "shape"),
    (lambda data: data["dac"].pop("threshold_v"), "missing key dac.threshold_v"),
    (lambda data: data["dac"]["threshold_v"].pop(), "shape"),
    (lambda data: data["dac"].__setitem__("codes", [-256, -33, 33]), "dac.codes"),
    (lambda data: data["dac"].__setitem__("codes", [-256, -33, 33, 254]), "dac.codes"),
    (lambda data: data["dac"].__setitem__("threshold_v", data["dac"]["threshold_v"][::-1]), "not above"),
    (lambda data: data["aperture"].pop("window_s"), "missing key aperture.window_s"),
    (lambda data: data["aperture"].__setitem__("window_s", [580e-12, 80e-12]), "not before"),
    (lambda data: data["aperture"].__setitem__("converged", [1] * 16), "true and false"),
    (lambda data: data["aperture"]["converged"].__setitem__(14, True), "where the search flipped"),
    (lambda data: data["aperture"]["bounded"].__setitem__(14, True), "count as converged"),
    (lambda data: data["aperture"]["bounded"].__setitem__(3, True), "where the search flipped"),
    (lambda data: data["aperture"].pop("bounded"), "aperture.bounded must"),
    (lambda data: data["aperture"].pop("floor_per_s"), "missing key aperture.floor_per_s"),
    (lambda data: data["aperture"].__setitem__("floor_per_s", -1e8), "floor"),
    (lambda data: data["source"].__setitem__("netlist", "layout"), "schematic"),
    (lambda data: data.__setitem__("corner", "nokit"), "corner"),
])
def test_garbled_record_raises(tmp_path, change, message):
    data = record()
    change(data)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.validate(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(blocks.BlockError):
        blocks.read(path)


def test_unreadable_record_raises(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"corner": "tt",')
    with pytest.raises(blocks.BlockError):
        blocks.read(path)
    with pytest.raises(blocks.BlockError):
        blocks.read(tmp_path / "absent.json")


# aperture plot

def bench_summary(path, corner, shift):
    window = (80e-12, 580e-12)
    offsets, spacing = window_cells(window)
    hs = cell_average(boxcar(window[0] + shift), offsets, spacing) + 0.1 / UI
    hs[15] = 0.0
    path.write_text(json.dumps({"command": f"python3 -m drupa4.aperture --corner {corner}", "commit": "a" * 40,
                                "corner": corner, "offset_s": offsets.tolist(), "hs_per_s": hs.tolist(),
                                "converged": [True] * 16, "bounded": [False] * 15 + [True], "floor_per_s": 1.3e8,
                                "window_s": list(window)}))
    return path


def test_aperture_plot_keeps_its_curves_to_redraw(tmp_path):
    from drupa4 import plots

    sources = [f"before={bench_summary(tmp_path / 'tt.json', 'tt', 50e-12)}",
               f"before={bench_summary(tmp_path / 'ss.json', 'ss', 0.0)}"]
    png = plots.aperture(sources, tmp_path / "aperture.png")
    assert png.stat().st_size > 0
    saved = json.loads((tmp_path / "aperture.json").read_text())
    assert "generated" in saved
    assert [(curve["label"], curve["corner"]) for curve in saved["curves"]] == [("before", "tt"), ("before", "ss")]
    curves = plots.aperture_curves([tmp_path / "aperture.json", f"after={tmp_path / 'ss.json'}"])
    assert [curve["label"] for curve in curves] == ["before", "before", "after"]
    assert curves[0]["outside"] > curves[1]["outside"]
    assert curves[1]["integral"] == pytest.approx(1 + 1.5 / 11, rel=1e-3)
    assert curves[1]["outside"] == pytest.approx((0.4 / 11 + 1.3e8 * window_cells()[1]) / (1 + 1.5 / 11), rel=1e-3)
    assert saved["curves"][1]["bounded"][15] and saved["curves"][1]["floor_per_s"] == 1.3e8


def test_aperture_plot_refuses_unlabelled_repeated_or_garbled_curves(tmp_path):
    from drupa4 import plots

    source = bench_summary(tmp_path / "tt.json", "tt", 0.0)
    with pytest.raises(blocks.BlockError, match="label"):
        plots.aperture_curves([source])
    with pytest.raises(blocks.BlockError, match="once"):
        plots.aperture_curves([f"before={source}", f"before={source}"])
    data = json.loads(source.read_text())
    data.pop("window_s")
    source.write_text(json.dumps(data))
    with pytest.raises(blocks.BlockError, match="window_s"):
        plots.aperture_curves([f"before={source}"])


def test_aperture_plot_takes_a_block_record_with_its_commit(tmp_path):
    from drupa4 import plots

    summary = json.loads(bench_summary(tmp_path / "ss.json", "ss", 0.0).read_text())
    aperture = {key: summary[key] for key in ("offset_s", "hs_per_s", "converged", "bounded", "floor_per_s",
                                               "window_s")}
    record = tmp_path / "blocks.json"
    record.write_text(json.dumps({"corner": "ss", "aperture": aperture,
                                  "source": {"command": "python3 benches/model.py --corner ss"}}))
    curve, = plots.aperture_curves([f"steered@{'b' * 40}={record}"])
    assert (curve["label"], curve["corner"], curve["commit"]) == ("steered", "ss", "b" * 40)
    assert curve["integral"] == pytest.approx(1 + 1.5 / 11, rel=1e-3)
    with pytest.raises(blocks.BlockError, match="COMMIT"):
        plots.aperture_curves([f"steered={record}"])


def test_aperture_plot_reads_a_curve_from_a_one_sign_search(tmp_path):
    from drupa4 import plots

    summary = json.loads(bench_summary(tmp_path / "tt.json", "tt", 50e-12).read_text())
    summary.update(label="before", converged=[True] * 15 + [False])
    for key in ("bounded", "floor_per_s"):
        summary.pop(key)
    saved = tmp_path / "aperture.json"
    saved.write_text(json.dumps({"generated": "by a test", "curves": [summary]}))
    curve, = plots.aperture_curves([saved])
    assert curve["label"] == "before (one-sign search)"
    assert curve["floor_per_s"] is None and not any(curve["bounded"])
    assert curve["points"] == 15
    summary["bounded"] = [False] * 15 + [True]
    saved.write_text(json.dumps({"generated": "by a test", "curves": [summary]}))
    with pytest.raises(blocks.BlockError, match="floor_per_s"):
        plots.aperture_curves([saved])
