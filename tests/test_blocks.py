import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from drupa4 import blocks

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import aperture  # noqa: E402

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


# sensitivity from flip amplitudes

def test_sensitivity_known_answer():
    hs = blocks.sensitivity([1e-3, 1e-3], -5e-3, [0.1, math.inf], 40e-12)
    assert hs[0] == pytest.approx(6e-3 / (0.1 * 40e-12))
    assert hs[1] == 0


def test_sensitivity_rejects_garbled_input():
    with pytest.raises(blocks.BlockError):
        blocks.sensitivity([-6e-3], -5e-3, [0.1], 40e-12)
    with pytest.raises(blocks.BlockError):
        blocks.sensitivity([1e-3, 1e-3], -5e-3, [0.1], 40e-12)
    with pytest.raises(blocks.BlockError):
        blocks.sensitivity([1e-3], -5e-3, [-0.1], 40e-12)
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


@pytest.mark.parametrize("start", [80e-12, 110e-12])
def test_bisected_boxcar_comes_back_with_unit_area_and_its_centre(start):
    width = 40e-12
    offsets = 20e-12 + width * np.arange(16)
    dc_decide, impulse_decide = slicer(boxcar(start), 1.1e-3)
    dc, impulses = {}, {}
    for index, offset in enumerate(offsets):
        dc[index] = blocks.Successive(-4.5e-3, 27.5e-3, 12)
        impulses[index] = blocks.Successive(1e-3, 1.0, 12, geometric=True, limit=1.0)
        for _ in range(12):
            dc[index].update(dc_decide(dc[index].candidate()))
            impulses[index].update(impulse_decide(offset, impulses[index].candidate(), -5e-3, width))
    result = blocks.aperture_result(offsets, width, 5e-3, dc, impulses)
    inside = (offsets >= start) & (offsets < start + UI)
    assert np.all(result.hs[~inside] == 0)
    assert result.hs[inside] == pytest.approx(1 / UI, rel=0.01)
    assert blocks.integral(result.offsets, result.hs) == pytest.approx(width * inside.sum() / UI, rel=0.01)
    assert blocks.centroid(result.offsets, result.hs) == pytest.approx(offsets[inside].mean(), abs=1e-13)


def test_normalisation_divides_by_the_dc_gain():
    width = 40e-12
    offsets = 20e-12 + width * np.arange(16)
    dc_decide, impulse_decide = slicer(boxcar(60e-12), 0.0, gain=0.8)
    dc, impulses = {}, {}
    for index, offset in enumerate(offsets):
        dc[index] = blocks.Successive(-4.5e-3, 27.5e-3, 12)
        impulses[index] = blocks.Successive(1e-3, 1.0, 12, geometric=True, limit=1.0)
        for _ in range(12):
            dc[index].update(dc_decide(dc[index].candidate()))
            impulses[index].update(impulse_decide(offset, impulses[index].candidate(), -5e-3, width))
    result = blocks.aperture_result(offsets, width, 5e-3, dc, impulses)
    assert np.max(result.hs) == pytest.approx(1 / UI, rel=0.01)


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
    response = blocks.with_dc([0.5 + 0.01j, 0.4 + 0.1j])
    assert response.tolist() == [0.5, 0.5 + 0.01j, 0.4 + 0.1j]
    with pytest.raises(blocks.BlockError):
        blocks.uniform_grid([5e6, 10e6, 16e6], 5e6)
    with pytest.raises(blocks.BlockError):
        blocks.uniform_grid([10e6, 15e6], 5e6)


def test_printed_value():
    assert blocks.printed("x\nresidual = 2.5e-02\n", "residual") == pytest.approx(0.025)
    with pytest.raises(blocks.BlockError):
        blocks.printed("residual = nan\n", "residual")
    with pytest.raises(blocks.BlockError):
        blocks.printed("other = 1\n", "residual")


# the bench's schedule

def test_each_value_is_set_after_the_decision_it_depends_on():
    schedule = aperture.events(aperture.WARMUP + 2 * aperture.STEPS)
    read = {}
    for time, kind, phase, cycle in schedule:
        if kind == "read":
            read[(phase, cycle)] = time
        elif cycle >= aperture.WARMUP + 2:
            assert read[(phase, cycle - 2)] < time
    for phase in aperture.PHASES:
        cycle = aperture.WARMUP
        assert read[(phase, cycle)] - aperture.pin_edge(cycle, phase) > 2 * UI
        assert read[(phase, cycle)] < aperture.pin_edge(cycle + 2, phase) - UI / 2


def test_offsets_alternate_phases_and_fill_both_decks():
    assert [aperture.slot(index)[1:] for index in range(4)] == [("e", 0), ("o", 0), ("e", 1), ("o", 1)]
    assert len({aperture.slot(index) for index in range(aperture.CHANNELS)}) == aperture.CHANNELS
    halves = [aperture.OFFSETS[half::aperture.HALVES] for half in range(aperture.HALVES)]
    assert sorted(np.concatenate(halves).tolist()) == sorted(aperture.OFFSETS.tolist())
    assert aperture.OFFSETS.size == 16


# the file handed to the model

def record():
    freq = 25e6 * np.arange(801)
    flat = np.ones(freq.size, complex)
    result = blocks.ApertureResult(offsets=20e-12 + 40e-12 * np.arange(16), hs=np.full(16, 1.5e9), width=40e-12,
                                   bias=5e-3, flip_levels=np.zeros(16), amplitudes=np.ones(16),
                                   resolution=np.zeros(16))
    return blocks.record("tt", freq, 0.5 * flat, 0.8 * flat, np.array([flat] * 16), 0,
                         np.linspace(-0.7, 0.7, 29), np.linspace(-0.5, 0.5, 29), result, 2.17e-3, 1.1e-3, 0.03,
                         "python3 -m drupa4.blocks --corner tt --out x.json")


def test_record_round_trip(tmp_path):
    path = tmp_path / "tt.json"
    blocks.write(path, record())
    back = blocks.read(path)
    assert back["aperture"]["hs_per_s"][3] == pytest.approx(1.5e9)
    assert back["channel"]["short"]["re"][0] == pytest.approx(0.8)
    assert back["source"]["netlist"] == "schematic"


@pytest.mark.parametrize("change, message", [
    (lambda data: data["aperture"].pop("hs_per_s"), "missing key aperture.hs_per_s"),
    (lambda data: data["channel"]["long"]["im"].pop(), "shape"),
    (lambda data: data["ctle"]["re"][4].__setitem__(7, float("nan")), "not finite"),
    (lambda data: data["freq_hz"].__setitem__(5, 126e6), "uniform"),
    (lambda data: data.__setitem__("freq_hz", data["freq_hz"][:-10]), "20 GHz"),
    (lambda data: data["ctle"].__setitem__("codes", list(range(1, 17))), "0 to 15"),
    (lambda data: data["ctle_dc"].__setitem__("input_v", list(np.linspace(-0.5, 0.5, 29))), "0.6"),
    (lambda data: data["aperture"].__setitem__("offset_s", data["aperture"]["offset_s"][:15]), "shape"),
    (lambda data: data["dac"].__setitem__("lsb_v", -1e-3), "positive"),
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
