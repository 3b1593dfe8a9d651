import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import clkbuf_deck as bench  # noqa: E402
import clkbuf_startup  # noqa: E402
import clkbuf_timing  # noqa: E402
import demux4_path  # noqa: E402
import tspc_timing  # noqa: E402

VDD = 1.8
STEP = 1e-12


def square(time, period, delay, high=None, vdd=VDD):
    """A clock with instant edges: rising at delay + k period, high for `high`."""
    high = period / 2 if high is None else high
    phase = (time - delay) % period
    return np.where((time >= delay) & (phase < high), vdd, 0.0)


def ramp_steps(time, moments, first=0.0, edge=20e-12, vdd=VDD):
    """A data line that toggles at each moment with a linear edge, starting at `first`."""
    wave = np.full_like(time, first)
    level = first
    for moment in moments:
        target = vdd - level
        inside = (time >= moment - edge / 2) & (time <= moment + edge / 2)
        after = time > moment + edge / 2
        wave[inside] = level + (target - level) * (time[inside] - moment + edge / 2) / edge
        wave[after] = target
        level = target
    return wave


# figures

def test_figures_reads_meas_and_print_lines():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000",
        "insertion_rise_e    =  6.656496e-11 targ=  8.571699e-09 trig=  8.505134e-09",
        "supply_clkbuf = -3.1e-03",
        "supply_clkbuf = -3.3e-03",
    ])
    values = bench.figures(text, ["insertion_rise_e", "supply_clkbuf"])
    assert values["insertion_rise_e"] == pytest.approx(66.56496e-12)
    assert values["supply_clkbuf"] == pytest.approx(-3.3e-3)


def test_figures_missing_name_raises():
    with pytest.raises(bench.BenchError, match="rst_lead_e"):
        bench.figures("insertion_rise_e = 1e-11\n", ["insertion_rise_e", "rst_lead_e"])


def test_figures_garbled_value_raises():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures("window_e = failed\n", ["window_e"])


# bisect

def test_bisect_finds_a_step_from_either_side():
    assert bench.bisect(lambda x: x >= 0.37, 0.0, 1.0, 1e-4) == pytest.approx(0.37, abs=1e-4)
    assert bench.bisect(lambda x: x <= -0.21, 0.5, -1.0, 1e-4) == pytest.approx(-0.21, abs=1e-4)


def test_bisect_refuses_ends_on_the_wrong_side():
    with pytest.raises(bench.BenchError):
        bench.bisect(lambda x: True, 0.0, 1.0, 1e-3)
    with pytest.raises(bench.BenchError):
        bench.bisect(lambda x: False, 0.0, 1.0, 1e-3)


# edges

def test_edges_interpolates_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert bench.edges(time, wave, 0.9, True) == pytest.approx([0.5])
    assert bench.edges(time, wave, 0.9, False) == pytest.approx([2.5])
    assert bench.edges(time, wave, 0.45, False) == pytest.approx([2.75])


def test_edges_rejects_mismatched_vectors():
    with pytest.raises(bench.BenchError):
        bench.edges(np.arange(3.0), np.zeros(4), 0.9, True)


def test_latest_before():
    moments = np.array([1.0, 2.0, 3.0])
    assert bench.latest_before(moments, 2.5) == 2.0
    assert bench.latest_before(moments, 2.0) == 2.0
    with pytest.raises(bench.BenchError):
        bench.latest_before(moments, 0.5)


# flop margins

def test_flop_margins_known_answer():
    time = np.arange(0, 6e-9, STEP)
    clock = square(time, 1e-9, 0.5e-9)
    # data moves 300 ps before the edge at 2.5 ns and 120 ps after the edge at 3.5 ns
    data = ramp_steps(time, [2.2e-9, 3.62e-9])
    setup, hold = demux4_path.flop_margins(time, clock, data, VDD, setup=50e-12, hold=20e-12, start=1e-9)
    assert setup == pytest.approx(0.3e-9 - 50e-12, abs=2e-12)
    assert hold == pytest.approx(0.12e-9 - 20e-12, abs=2e-12)


def test_flop_margins_on_falling_edges():
    time = np.arange(0, 6e-9, STEP)
    clock = square(time, 1e-9, 0.5e-9)
    data = ramp_steps(time, [2.8e-9])
    setup, hold = demux4_path.flop_margins(time, clock, data, VDD, setup=0.0, hold=0.0, start=1e-9,
                                           clock_rises=False)
    assert setup == pytest.approx(0.2e-9, abs=2e-12)
    assert hold == pytest.approx(0.8e-9, abs=2e-12)


def test_flop_margins_needs_a_clock():
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(bench.BenchError):
        demux4_path.flop_margins(time, np.zeros_like(time), np.zeros_like(time), VDD, 0.0, 0.0, 0.0)


def path_waves(msb_e, lsb_e):
    """Every vector stage_margins reads, even data moving 400 ps ahead of its edge, odd 400 ps."""
    time = np.arange(0, 8e-9, STEP)
    even, odd = ramp_steps(time, [2.1e-9]), ramp_steps(time, [2.6e-9])
    waves = {"time": time, "v(ck_e)": square(time, 1e-9, 0.5e-9), "v(ck_o)": square(time, 1e-9, 1.0e-9),
             "v(xdemux_e.shiftclock)": square(time, 1e-9, 0.5e-9),
             "v(xdemux_o.shiftclock)": square(time, 1e-9, 1.0e-9),
             "v(xdemux_e.loadclock)": square(time, 4e-9, 1.0e-9), "v(xdemux_o.loadclock)": square(time, 4e-9, 1.5e-9),
             "v(ld_e)": square(time, 4e-9, 1.0e-9), "v(ld_o)": square(time, 4e-9, 1.5e-9),
             "v(clk250)": square(time, 4e-9, 1.6e-9), "v(xclkbuf.count_b)": even, "v(xclkbuf.count1)": even}
    for phase, data in (("e", even), ("o", odd)):
        for node in ["msb", "lsb", "err"] + [f"data_{phase}{i}" for i in range(8)] + [f"err_out_{phase}"]:
            name = f"v({node}_{phase})" if node in ("msb", "lsb", "err") else f"v({node})"
            waves[name] = data
        for node in demux4_path.SHIFT:
            waves[f"v(xdemux_{phase}.{node})"] = data
    waves["v(msb_e)"] = ramp_steps(time, [msb_e])
    waves["v(lsb_e)"] = ramp_steps(time, [lsb_e])
    return waves


def test_stage_margins_picks_the_worst_in_either_order():
    for msb_e, lsb_e in ((2.4e-9, 1.7e-9), (1.7e-9, 2.4e-9)):
        groups = demux4_path.stage_margins(path_waves(msb_e, lsb_e), VDD, 0.0, 0.0, 1e-9)
        setup, hold = groups["shift_first"]
        assert setup == pytest.approx(0.1e-9, abs=2e-12)
        assert hold == pytest.approx(0.2e-9, abs=2e-12)


def test_stage_margins_subtracts_setup_and_hold():
    groups = demux4_path.stage_margins(path_waves(2.1e-9, 2.1e-9), VDD, 60e-12, 30e-12, 1e-9)
    setup, hold = groups["shift_first"]
    assert setup == pytest.approx(0.4e-9 - 60e-12, abs=2e-12)
    assert hold == pytest.approx(0.6e-9 - 30e-12, abs=2e-12)


# decision timing

def test_decision_launch_is_the_latest_delay():
    time = np.arange(0, 6e-9, STEP)
    sa = square(time, 1e-9, 0.3e-9)
    t_mid = ramp_steps(time, [1.42e-9, 2.45e-9, 3.38e-9])
    waves = {"time": time, "v(sa_e)": sa, "v(t_mid_e)": t_mid}
    assert demux4_path.decision_launch(waves, VDD, "e", 1e-9) == pytest.approx(0.15e-9, abs=2e-12)


def test_decision_launch_without_decisions_raises():
    time = np.arange(0, 3e-9, STEP)
    waves = {"time": time, "v(sa_e)": square(time, 1e-9, 0.3e-9), "v(t_mid_e)": np.zeros_like(time)}
    with pytest.raises(bench.BenchError):
        demux4_path.decision_launch(waves, VDD, "e", 0.0)


def test_thermometer_gives_the_gray_bits():
    expected = {-3: (0, 0, 0), -1: (0, 0, 1), 1: (0, 1, 1), 3: (1, 1, 1)}
    for level, bits in expected.items():
        assert demux4_path.thermometer(level) == bits
        t_hi, t_mid, t_lo = bits
        assert (t_mid, t_lo ^ t_hi) == {-3: (0, 0), -1: (0, 1), 1: (1, 1), 3: (1, 0)}[level]


# load clocks and start-up

def clock_waves(load_delay_e=200e-12, load_delay_o=210e-12, divider_delay=190e-12, stop=40e-9, start_at=0.0):
    time = np.arange(0, stop, STEP)
    ck = square(time, 1e-9, 0.5e-9)
    count1 = square(time, 4e-9, 0.5e-9 + divider_delay + start_at)
    clk250 = square(time, 4e-9, 1.5e-9 + divider_delay + start_at)
    ld_e = square(time, 4e-9, 1.0e-9 + load_delay_e + start_at)
    ld_o = square(time, 4e-9, 1.5e-9 + load_delay_o + start_at)
    return {"time": time, "v(ck)": ck, "v(count1)": count1, "v(clk250)": clk250, "v(ld_e)": ld_e,
            "v(ld_o)": ld_o}


def test_load_clock_relations_known_answer():
    relations = clkbuf_timing.load_clock_relations(clock_waves(), VDD, 8e-9)
    assert relations["ld_e_after_ck_fall"] == pytest.approx(200e-12, abs=2e-12)
    assert relations["ld_o_after_ck_rise"] == pytest.approx(210e-12, abs=2e-12)
    assert relations["clk250_fall_after_ck_rise"] == pytest.approx(190e-12, abs=2e-12)
    assert relations["sample_after_ld_e"] == pytest.approx(2.49e-9, abs=2e-12)
    assert relations["sample_after_ld_o"] == pytest.approx(1.98e-9, abs=2e-12)
    assert relations["ld_e_dip"] == pytest.approx(0.0)


def test_load_clock_relations_swapped_phases_move():
    swapped = clock_waves(load_delay_e=210e-12 + 0.5e-9, load_delay_o=200e-12 - 0.5e-9)
    relations = clkbuf_timing.load_clock_relations(swapped, VDD, 8e-9)
    assert relations["sample_after_ld_e"] < relations["sample_after_ld_o"]


def test_load_clock_relations_missing_vector_raises():
    waves = clock_waves()
    del waves["v(ld_o)"]
    with pytest.raises(KeyError):
        clkbuf_timing.load_clock_relations(waves, VDD, 8e-9)


def test_settled_finds_where_the_divider_turns_regular():
    waves = clock_waves(stop=clkbuf_startup.RUN)
    clk250 = waves["v(clk250)"].copy()
    time = waves["time"]

    # an extra pulse early on, so the steady count starts at the rise after it
    clk250[(time > 4.2e-9) & (time < 4.5e-9)] = VDD
    waves["v(clk250)"] = clk250
    start, _ = clkbuf_startup.settled(waves, VDD)
    assert start == pytest.approx(5.69e-9, abs=2e-12)


def test_settled_rejects_a_divide_by_two():
    time = np.arange(0, clkbuf_startup.RUN, STEP)
    waves = clock_waves(stop=clkbuf_startup.RUN)
    waves["v(clk250)"] = square(time, 2e-9, 0.69e-9)
    with pytest.raises(bench.BenchError):
        clkbuf_startup.settled(waves, VDD)


# dynamic hold

def test_drift_is_the_largest_move_from_the_start():
    assert tspc_timing.drift(np.array([1.8, 1.79, 1.75, 1.77])) == pytest.approx(0.05)
    assert tspc_timing.drift(np.array([-0.1, -0.08, -0.12])) == pytest.approx(0.02)
