import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from drupa4 import blocks, firstcut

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

def measuring_cycles():
    return aperture.WARMUP + len(aperture.plan([aperture.DC_STEPS] + [aperture.IMPULSE_STEPS] * aperture.PER_CHANNEL))


def test_each_value_is_set_after_the_decision_it_depends_on():
    order = aperture.plan([aperture.DC_STEPS] + [aperture.IMPULSE_STEPS] * aperture.PER_CHANNEL)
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


def test_deck_names_its_solver():
    text = aperture.deck("header.spice", "netlist.spice", [], 1.8, aperture.OFFSETS[:8], "klu")
    assert ".options method=gear klu" in text
    text = aperture.deck("header.spice", "netlist.spice", [], 1.8, aperture.OFFSETS[:8], "sparse")
    assert ".options method=gear\n" in text
    with pytest.raises(blocks.BlockError):
        aperture.deck("header.spice", "netlist.spice", [], 1.8, aperture.OFFSETS[:8], "nokit")


class FakeSession:
    """ngspice replaced by linear slicers with a boxcar hs behind the pins, and pins lagging by LEAD."""

    START = 85e-12
    LEAD = 3e-12
    THRESHOLD = 1.2e-3

    def __init__(self, folder):
        self.folder = Path(folder)
        self.time = 0.0
        self.stop = 0.0
        self.history = {}
        self.pending = {}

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
            elif line.startswith("alter @vimpp_"):
                name = words[1][len("@vimpp_"):].split("[")[0]
                self.pending.setdefault(name, {})["pulse"] = (2 * float(words[5]), float(words[6]))
                self.history.setdefault(name, []).append((self.time, dict(self.pending[name])))
            elif line.startswith("wrdata pins.dat"):
                self.write_pins()
        return []

    def write_pins(self):
        time = np.arange(0, self.time, 1e-12)
        columns = [time]
        for shift in (0.0, aperture.PERIOD / 2):
            begin = aperture.CLOCK_DELAY + shift + self.LEAD
            phase = np.mod(time - begin, aperture.PERIOD)
            rise = np.clip(phase / aperture.CLOCK_EDGE, 0, 1)
            fall = np.clip(1 - (phase - aperture.PERIOD / 2) / aperture.CLOCK_EDGE, 0, 1)
            columns.append(np.where(time < begin, 0.0, 1.8 * np.where(phase < aperture.PERIOD / 2, rise, fall)))
        columns.append(np.full(time.size, 1.8))
        rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(*columns))
        (self.folder / "pins.dat").write_text("time v(ck_a) v(ckb_a) v(vdd)\n" + rows + "\n")

    def decision(self, name, phase):
        cycle = round((self.time - aperture.SETTLED - aperture.pin_edge(0, phase)) / aperture.PERIOD)
        edge = aperture.pin_edge(cycle, phase)
        state = [values for moment, values in self.history[name] if moment < edge][-1]
        level = state["level_p"] - state["level_n"]
        amplitude, start = state["pulse"]
        middle = start + aperture.IMPULSE_EDGE / 2 + aperture.WIDTH / 2 + cycle * aperture.PERIOD - edge
        opens = self.LEAD + self.START
        overlap = max(0.0, min(middle + aperture.WIDTH / 2, opens + UI) - max(middle - aperture.WIDTH / 2, opens))
        return int(level + amplitude * overlap / UI - self.THRESHOLD > 0)

    def values(self, expressions):
        found = []
        for expression in expressions[:-1]:
            tag = expression[len("v(t_"):-1]
            phase, number = tag[0], tag[-1]
            found.append(1.8 * self.decision(f"a{phase}{number}", phase))
        return found + [1.8]

    def close(self):
        pass


def test_bench_bisects_a_boxcar_behind_the_pins(tmp_path, monkeypatch):
    monkeypatch.setattr(aperture, "Session", FakeSession)
    result = aperture.run("header.spice", "netlist.spice", [], "tt", tmp_path)
    assert result.offsets == pytest.approx(aperture.OFFSETS - FakeSession.LEAD, abs=1e-14)
    assert result.flip_levels == pytest.approx(FakeSession.THRESHOLD, abs=0.125e-3)
    start = FakeSession.START
    inside = (result.offsets - aperture.WIDTH / 2 >= start) & (result.offsets + aperture.WIDTH / 2 <= start + UI)
    assert result.hs[inside] == pytest.approx(1 / UI, rel=0.03)
    outside = (result.offsets + aperture.WIDTH / 2 <= start) | (result.offsets - aperture.WIDTH / 2 >= start + UI)
    assert np.all(result.hs[outside] == 0)
    assert blocks.integral(result.offsets, result.hs) == pytest.approx(1.0, rel=0.03)
    assert blocks.centroid(result.offsets, result.hs) == pytest.approx(start + UI / 2, abs=3e-12)


# the file handed to the model

DAC_FLIPS = {-256: -0.5911, -33: -0.0685, 33: 0.0707, 255: 0.5901}


def record():
    freq = blocks.FREQ_STEP * np.arange(round(blocks.FREQ_STOP / blocks.FREQ_STEP) + 1)
    flat = np.ones(freq.size, complex)
    result = blocks.ApertureResult(offsets=20e-12 + 40e-12 * np.arange(16), hs=np.full(16, 1.5e9), width=40e-12,
                                   bias=5e-3, flip_levels=np.zeros(16), amplitudes=np.ones(16),
                                   resolution=np.zeros(16))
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
