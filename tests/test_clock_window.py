import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clock_window as bench  # noqa: E402
from drupa4 import lane  # noqa: E402

VDD = 1.8
STEP = 0.5e-12
EDGE = 50e-12
STOP = 7e-9


def trapezoid(time, first_rise, high, period=bench.PERIOD, edge=EDGE, vdd=VDD):
    """A clock of straight edges whose rising 50% points lie at first_rise + k period, high for `high`."""
    phase = (time - first_rise + edge / 2) % period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((high + edge - phase) / edge, 0, 1)
    wave = vdd * np.minimum(rising, falling)
    return np.where(time >= first_rise - edge / 2, wave, 0.0)


def steering(time, pin_rise, opening, closing, period=bench.PERIOD):
    """The integrator's local clock: low from opening after each pin rise to closing after each pin fall."""
    high = period / 2 - opening + closing
    return VDD - trapezoid(time, pin_rise + opening, high, period)


def waves(lags=None, pin_rise=0.6e-9, strongarm=None):
    """Waveforms of every probe, each channel's window opened 80 ps and closed 2 lag - 80 ps after the pin.

    Each phase's StrongARM clock rises 200 ps after its pin falls unless strongarm gives another delay.
    """
    time = np.arange(0, STOP, STEP)
    lags = lags or {}
    strongarm = strongarm or {}
    found = {"time": time, "v(supply)": np.full_like(time, VDD)}
    for phase, pin in bench.PHASES:
        rise = pin_rise + (bench.PERIOD / 2 if phase == "o" else 0.0)
        found[f"v({pin})"] = trapezoid(time, rise, bench.PERIOD / 2)
        found[f"v(xafe.ck_{phase})"] = trapezoid(time, rise + 70e-12, bench.PERIOD / 2)
        delay = strongarm.get(phase, 200e-12)
        found[bench.strongarm_clock(phase)] = trapezoid(time, rise + bench.PERIOD / 2 + delay, bench.PERIOD / 2)
        for slicer in bench.SLICERS:
            lag = lags.get(f"{slicer}_{phase}", 100e-12)
            found[bench.local_clock(phase, slicer)] = steering(time, rise, 80e-12, 2 * lag - 80e-12)
    return found


# one window with a known answer

def test_window_centre_and_width_to_the_picosecond():
    time = np.arange(0, STOP, STEP)
    pin = trapezoid(time, 0.6e-9, bench.PERIOD / 2)
    clock = steering(time, 0.6e-9, 80e-12, 130e-12)
    lags, widths = bench.windows(time, pin, clock, VDD, 2.5e-9)
    assert lags == pytest.approx(105e-12, abs=0.5e-12)
    assert widths == pytest.approx(550e-12, abs=0.5e-12)
    assert len(lags) == 4


def test_active_high_clock_measures_its_high_half():
    time = np.arange(0, STOP, STEP)
    pin = trapezoid(time, 0.6e-9, bench.PERIOD / 2)
    clock = trapezoid(time, 0.67e-9, 0.49e-9)
    lags, widths = bench.windows(time, pin, clock, VDD, 2.5e-9, active_low=False)
    assert lags == pytest.approx(65e-12, abs=0.5e-12)
    assert widths == pytest.approx(490e-12, abs=0.5e-12)


def test_a_window_of_the_wrong_sense_fails():
    time = np.arange(0, STOP, STEP)
    pin = trapezoid(time, 0.6e-9, bench.PERIOD / 2)
    clock = steering(time, 0.6e-9, 80e-12, 130e-12)
    with pytest.raises(bench.ClockError, match="no window opens"):
        bench.windows(time, pin, VDD - clock, VDD, 2.5e-9)
    with pytest.raises(bench.ClockError):
        bench.windows(time, pin, clock, VDD, 2.5e-9, active_low=False)


def test_a_pin_of_the_other_phase_fails():
    time = np.arange(0, STOP, STEP)
    pin = trapezoid(time, 1.1e-9, bench.PERIOD / 2)
    clock = steering(time, 0.6e-9, 80e-12, 130e-12)
    with pytest.raises(bench.ClockError):
        bench.windows(time, pin, clock, VDD, 2.5e-9)


def test_a_clock_that_stops_fails():
    time = np.arange(0, STOP, STEP)
    pin = trapezoid(time, 0.6e-9, bench.PERIOD / 2)
    clock = np.where(time < 3.5e-9, steering(time, 0.6e-9, 80e-12, 130e-12), VDD)
    with pytest.raises(bench.ClockError, match="no window opens"):
        bench.windows(time, pin, clock, VDD, 2.5e-9)


def test_too_few_windows_fail():
    time = np.arange(0, 3.8e-9, STEP)
    pin = trapezoid(time, 0.6e-9, bench.PERIOD / 2)
    clock = steering(time, 0.6e-9, 80e-12, 130e-12)
    with pytest.raises(bench.ClockError, match="two or more"):
        bench.windows(time, pin, clock, VDD, 2.5e-9)


def test_a_value_that_is_not_finite_fails():
    time = np.arange(0, STOP, STEP)
    pin = trapezoid(time, 0.6e-9, bench.PERIOD / 2)
    clock = steering(time, 0.6e-9, 80e-12, 130e-12)
    clock[5000] = np.nan
    with pytest.raises(bench.ClockError, match="not finite"):
        bench.windows(time, pin, clock, VDD, 2.5e-9)


# the whole deck's probes

def test_figures_of_known_windows():
    values, late, early = bench.figures(bench.measure(waves({"lo_o": 130e-12, "mid_e": 90e-12})))
    assert values["window_lag_ps"] == pytest.approx(130, abs=0.5)
    assert values["window_lag_min_ps"] == pytest.approx(90, abs=0.5)
    assert values["window_lag_spread_ps"] == pytest.approx(40, abs=0.5)
    assert values["window_lag_e_ps"] == pytest.approx(100, abs=0.5)
    assert values["window_lag_o_ps"] == pytest.approx(130, abs=0.5)
    assert values["insertion_ps"] == pytest.approx(70, abs=0.5)
    assert (late, early) == ("lo_o", "mid_e")


def test_the_latest_window_wins_in_either_phase():
    for lags, name in (({"hi_e": 140e-12, "err_o": 120e-12}, "hi_e"),
                       ({"hi_e": 120e-12, "err_o": 140e-12}, "err_o")):
        values, late, _ = bench.figures(bench.measure(waves(lags)))
        assert late == name
        assert values["window_lag_ps"] == pytest.approx(140, abs=0.5)


def test_the_earliest_window_wins_in_either_order():
    for lags, name in (({"lo_e": 60e-12, "hi_o": 70e-12}, "lo_e"), ({"lo_e": 70e-12, "hi_o": 60e-12}, "hi_o")):
        values, _, early = bench.figures(bench.measure(waves(lags)))
        assert early == name
        assert values["window_lag_min_ps"] == pytest.approx(60, abs=0.5)


def test_a_missing_probe_fails():
    found = waves()
    del found[bench.local_clock("o", "mid")]
    with pytest.raises(bench.ClockError, match="xquad_o.xinteg_mid"):
        bench.measure(found)


def test_a_missing_channel_fails():
    found = bench.measure(waves())
    del found["err_e"]
    with pytest.raises(bench.ClockError, match="err_e"):
        bench.figures(found)


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "clocks.txt"
    path.write_text("time v(ck)\n0 0\n1e-12 zero\n2e-12 1.8\n")
    with pytest.raises(ValueError, match="unparsed"):
        lane.read_waveforms(path)


def test_deck_instantiates_rx_afe_with_every_probe(tmp_path):
    text = bench.deck(tmp_path / "header.spice", tmp_path / "netlist.spice", [tmp_path / "rx_afe.spice"], "out.txt")
    assert text.splitlines()[0].startswith("drupa4 clock path")
    assert f".include {tmp_path / 'header.spice'}" in text
    assert "+ rx_afe" in text
    for probe in bench.probes():
        assert probe in text


# steering clocks against the StrongARM clock

def test_steering_margin_of_known_edges():
    # closings at 2 lag - 80 ps after the pin falls: 120 ps by default, 180 ps for hi_o
    found = bench.steering(waves({"hi_o": 130e-12}))
    values = bench.steering_figures(found)
    assert values["steer_margin_e_ps"] == pytest.approx(80, abs=0.5)
    assert values["steer_margin_o_ps"] == pytest.approx(20, abs=0.5)
    assert values["steer_margin_ps"] == pytest.approx(20, abs=0.5)
    assert found["o"][1] == "hi_o"


def test_steering_margin_follows_the_strongarm_clock():
    values = bench.steering_figures(bench.steering(waves(strongarm={"e": 150e-12, "o": 230e-12})))
    assert values["steer_margin_e_ps"] == pytest.approx(30, abs=0.5)
    assert values["steer_margin_o_ps"] == pytest.approx(110, abs=0.5)
    assert values["steer_margin_ps"] == pytest.approx(30, abs=0.5)


def test_a_local_clock_after_the_strongarm_clock_is_negative():
    values = bench.steering_figures(bench.steering(waves({"lo_e": 160e-12})))
    assert values["steer_margin_e_ps"] == pytest.approx(-40, abs=0.5)
    assert values["steer_margin_ps"] == pytest.approx(-40, abs=0.5)


def test_the_latest_local_clock_of_a_phase_wins_in_either_order():
    for lags, name in (({"hi_e": 125e-12, "err_e": 115e-12}, "hi_e"),
                       ({"hi_e": 115e-12, "err_e": 125e-12}, "err_e")):
        found = bench.steering(waves(lags))
        assert found["e"][1] == name
        assert 1e12 * found["e"][0] == pytest.approx(30, abs=0.5)
        assert 1e12 * found["o"][0] == pytest.approx(80, abs=0.5)


def test_the_smaller_phase_sets_the_margin_in_either_order():
    for lags, phase in (({"mid_e": 130e-12, "mid_o": 120e-12}, "e"), ({"mid_e": 120e-12, "mid_o": 130e-12}, "o")):
        values = bench.steering_figures(bench.steering(waves(lags)))
        assert values["steer_margin_ps"] == pytest.approx(20, abs=0.5)
        assert values[f"steer_margin_{phase}_ps"] == pytest.approx(20, abs=0.5)


def test_a_swapped_local_clock_edge_is_caught():
    # inverted, the local clock rises where the next window opens, 580 ps after the pin falls
    found = waves()
    found[bench.local_clock("e", "mid")] = VDD - found[bench.local_clock("e", "mid")]
    found_e = bench.steering(found)["e"]
    assert 1e12 * found_e[0] == pytest.approx(-380, abs=0.5)
    assert found_e[1] == "mid_e"


def test_the_worst_cycle_sets_the_margin():
    found = waves()
    name = bench.local_clock("o", "lo")
    late = waves({"lo_o": 135e-12})[name]
    time = found["time"]
    found[name] = np.where((time > 4.6e-9) & (time < 5.4e-9), late, found[name])
    values = bench.steering_figures(bench.steering(found))
    assert values["steer_margin_o_ps"] == pytest.approx(10, abs=0.5)


def test_a_missing_strongarm_clock_fails():
    found = waves()
    del found[bench.strongarm_clock("o")]
    with pytest.raises(bench.ClockError, match="sa_o"):
        bench.steering(found)


def test_a_stopped_local_clock_fails():
    found = waves()
    name = bench.local_clock("e", "err")
    found[name] = np.where(found["time"] < 4e-9, found[name], 0.0)
    with pytest.raises(bench.ClockError, match="err_e rises 0 times"):
        bench.steering(found)


def test_a_stopped_strongarm_clock_fails():
    found = waves()
    found[bench.strongarm_clock("e")] = np.zeros_like(found["time"])
    with pytest.raises(bench.ClockError, match="two or more"):
        bench.steering(found)


def test_a_garbled_local_clock_fails():
    found = waves()
    found[bench.local_clock("o", "hi")][7000] = np.inf
    with pytest.raises(bench.ClockError, match="not finite"):
        bench.steering(found)


def test_a_phase_without_a_margin_fails():
    found = bench.steering(waves())
    del found["o"]
    with pytest.raises(bench.ClockError, match="phase o"):
        bench.steering_figures(found)
