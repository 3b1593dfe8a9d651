import numpy as np
import pytest

from drupa4 import lane, pulse, window_eye
from drupa4.model import corner, distortion, latch, link

UI = link.UNIT_INTERVAL
# the symbol's 50% points lie half an edge after its launch and one UI later
START = pulse.EDGE / 2
CENTRE = START + UI / 2
# share of the symbol in a window on its 50% points, and of each neighbour, with straight edges
INSIDE = 1 - pulse.EDGE / (4 * UI)
SPILL = pulse.EDGE / (8 * UI)
FREQ = np.linspace(0, 100e9, 20001)
FLAT = np.ones_like(FREQ, dtype=complex)
LEVELS = link.symbol_levels()


def found(lag=100e-12, width=UI, late=None):
    """Lag and width of every channel's window, one channel later where late names it."""
    windows = {f"{slicer}_{phase}": (lag, width) for phase in "eo" for slicer in ("hi", "mid", "lo", "err")}
    windows["ck_e"] = windows["ck_o"] = (80e-12, UI)
    if late is not None:
        windows[late] = (lag + 20e-12, width)
    return windows


def delayed(seconds):
    return np.exp(-2j * np.pi * FREQ * seconds)


def one_code_eye(response, opens, closes, delay):
    edges, folded = corner.slicer_pulses(FREQ, FLAT, [response], window_eye.boxcar(opens, closes))
    return distortion.eye_scan(edges, folded[0], [delay], LEVELS)[0]


# boxcar

@pytest.mark.parametrize("opens, closes", [(0.0, UI), (100.3e-12, 600.3e-12), (-20.7e-12, 180.2e-12)])
def test_boxcar_has_unit_area_and_its_centre_between_the_edges(opens, closes):
    aperture = window_eye.boxcar(opens, closes)
    assert aperture.gain == pytest.approx(1, abs=1e-9)
    assert aperture.centroid == pytest.approx((opens + closes) / 2, abs=1e-15)


def test_boxcar_on_a_one_ui_symbol_samples_its_full_and_half_height():
    time, output = link.pulse_response(FREQ, FLAT)
    edges, folded = latch.linear_front_end(time, output, window_eye.boxcar(START, START + UI))
    assert np.interp(0.0, edges, folded) == pytest.approx(INSIDE, abs=2e-3)
    assert np.interp(UI / 2, edges, folded) == pytest.approx(0.5, abs=2e-3)
    assert np.interp(-UI / 2, edges, folded) == pytest.approx(0.5, abs=2e-3)
    assert np.interp(2 * UI, edges, folded) == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("opens, closes", [(1e-10, 1e-10), (2e-10, 1e-10), (float("nan"), 1e-10), (0, float("inf"))])
def test_garbled_window_raises(opens, closes):
    with pytest.raises(ValueError):
        window_eye.boxcar(opens, closes)


# eye through the window

def test_aligned_window_gives_the_full_eye_and_half_a_ui_off_closes_it():
    # a delay of CENTRE puts the clock edge on the symbol's first 50% point
    spacing = LEVELS[1] - LEVELS[0]
    aligned = one_code_eye(FLAT, 0.0, UI, CENTRE)
    assert aligned == pytest.approx([spacing * INSIDE - 2 * LEVELS[-1] * 2 * SPILL] * 3, abs=0.01 * spacing)
    shifted = one_code_eye(FLAT, UI / 2, 3 * UI / 2, CENTRE)
    assert shifted == pytest.approx([spacing / 2 - 2 * LEVELS[-1] / 2] * 3, abs=0.01 * spacing)


def test_a_window_half_a_ui_late_moves_the_best_delay_half_a_ui_early():
    delays = CENTRE + 1e-12 * np.arange(-300, 301, 5)
    for lag in (0.0, UI / 2):
        scans = window_eye.eye_scans(FREQ, FLAT, [FLAT], LEVELS, [(lag, lag + UI)], delays)
        _, delay, _ = window_eye.best(scans, delays)
        assert delay == pytest.approx(CENTRE - lag, abs=2.5e-12)


def test_each_code_keeps_its_own_delay():
    # two codes that differ only by 20 ps of delay must give best delays 20 ps apart
    delays = CENTRE + 1e-12 * np.arange(-100, 101)
    scans = window_eye.eye_scans(FREQ, FLAT, [delayed(0.0), delayed(20e-12)], LEVELS, [(0.0, UI)], delays)
    for code in (0, 1):
        worst = scans[code].min(axis=(0, 2))
        assert delays[int(np.argmax(worst))] == pytest.approx(CENTRE + 20e-12 * code, abs=1e-12)


# choice of code and delay

def scans_of(worst_by_code, windows=2, delays=3):
    """Scans whose eyes are worst_by_code[code] at the middle delay, and lower elsewhere."""
    scans = np.full((len(worst_by_code), windows, delays, 3), 1.0)
    for code, value in enumerate(worst_by_code):
        scans[code, :, delays // 2, :] = value + 0.1
        scans[code, 0, delays // 2, 1] = value
    return scans


@pytest.mark.parametrize("reverse", [False, True])
def test_best_code_is_picked_first_or_last(reverse):
    values = [0.01, 0.02, 0.05]
    if reverse:
        values = values[::-1]
    delays = np.array([-1e-12, 0.0, 1e-12])
    scans = scans_of(values, delays=3) - 2.0
    scans[:, :, 1, :] += 2.0
    code, delay, eye = window_eye.best(scans, delays)
    assert code == (0 if reverse else 2)
    assert delay == 0.0
    assert eye == pytest.approx(0.05)


@pytest.mark.parametrize("window", [0, 1])
def test_worst_window_sets_the_eye_in_both_orders(window):
    delays = np.array([0.0])
    scans = np.full((1, 2, 1, 3), 0.05)
    scans[0, window, 0, 2] = 0.03
    assert window_eye.best(scans, delays)[2] == pytest.approx(0.03)


def test_scans_of_the_wrong_shape_or_not_finite_raise():
    delays = np.array([0.0, 1e-12])
    with pytest.raises(ValueError):
        window_eye.best(np.zeros((2, 1, 3, 3)), delays)
    with pytest.raises(ValueError):
        window_eye.best(np.zeros((0, 1, 2, 3)), delays)
    bad = np.zeros((2, 1, 2, 3))
    bad[1, 0, 1, 0] = np.nan
    with pytest.raises(ValueError):
        window_eye.best(bad, delays)


# windows from the clock window deck

def test_window_edges_put_the_lag_after_the_pin_high_centre():
    edges = window_eye.window_edges(found(lag=111e-12, width=495e-12))
    assert len(edges) == 8
    opens, closes = edges["mid_o"]
    assert opens == pytest.approx(UI / 2 + 111e-12 - 247.5e-12)
    assert closes == pytest.approx(UI / 2 + 111e-12 + 247.5e-12)


@pytest.mark.parametrize("change", [
    lambda windows: windows.pop("err_o"),
    lambda windows: windows.update(hi_e=(float("nan"), UI)),
    lambda windows: windows.update(lo_e=(1e-10, -UI)),
    lambda windows: windows.update(mid_e="late"),
])
def test_a_missing_or_garbled_window_raises(change):
    windows = found()
    change(windows)
    with pytest.raises(ValueError):
        window_eye.window_edges(windows)


def test_figures_take_the_latest_channel_and_the_applied_delay():
    ctle = [FLAT * 0.8, FLAT]
    applied = CENTRE + 60e-12
    on_time = window_eye.figures(FREQ, FLAT, ctle, 3.0, found(lag=0.0), applied=applied, reach=20e-12)
    assert on_time["model_window_code"] == 1
    assert on_time["model_window_level_ratio"] == 3.0
    assert on_time["model_window_delay_ps"] == pytest.approx(1e12 * (applied - 20e-12))
    assert on_time["model_window_eye_mv"] > on_time["model_window_fixed_eye_mv"] > 0
    late = window_eye.figures(FREQ, FLAT, ctle, 3.0, found(lag=0.0, late="lo_o"), applied=applied, reach=20e-12)
    assert late["model_window_eye_mv"] < on_time["model_window_eye_mv"]
    assert late["model_window_fixed_eye_mv"] < on_time["model_window_fixed_eye_mv"]
    assert late["model_window_fixed_code"] == 1


def test_the_delays_are_centred_on_the_lane_delay():
    delays = window_eye.delay_range()
    assert delays[delays.size // 2] == pytest.approx(lane.CLOCK_DELAY_LONG)
    assert delays[0] == pytest.approx(lane.CLOCK_DELAY_LONG - window_eye.REACH)
    assert delays.size == 101
