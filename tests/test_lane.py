import pytest

from drupa4 import lane, transmitter


def test_code_bits_twos_complement():
    assert lane.code_bits(0) == [0] * 9
    assert lane.code_bits(-1) == [1] * 9
    assert lane.code_bits(106) == [0, 1, 0, 1, 0, 1, 1, 0, 0]
    assert lane.code_bits(-256) == [0] * 8 + [1]
    with pytest.raises(ValueError):
        lane.code_bits(256)
    with pytest.raises(ValueError):
        lane.ctle_bits(16)


@pytest.mark.parametrize("delay", [1.2e-9, 1.75e-9, 2.3e-9])
def test_clock_edge_half_a_symbol_before_window_centre(delay):
    plan = lane.Plan(clock_delay=delay)
    crossing = plan.clock_start + lane.CLOCK_EDGE / 2
    centre = plan.start + delay
    cycles = (centre - transmitter.UNIT_INTERVAL / 2 - crossing) / lane.CLOCK_PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert 0 <= plan.clock_start < lane.CLOCK_PERIOD


def test_plan_covers_compared_symbols():
    plan = lane.Plan()
    first, last = plan.window
    assert last - first == pytest.approx(127 * transmitter.UNIT_INTERVAL)
    assert plan.symbols.size * transmitter.UNIT_INTERVAL >= plan.stop - plan.start


def test_deck_includes_header_and_netlist(tmp_path):
    codes = lane.Codes(4, {"hi": 106, "mid": 0, "lo": -106}, "manual")
    text = lane.deck(lane.Plan(), codes, tmp_path / "h.spice", tmp_path / "n.spice", [tmp_path / "afe.spice"],
                     tmp_path / "lane.dat")
    lines = text.splitlines()
    assert lines[1] == f".include {tmp_path / 'h.spice'}"
    assert lines[2] == f".include {tmp_path / 'n.spice'}"
    assert "vsensep choutp padp 0" in lines
    assert "vroam_e8 roam_e8_drive 0 0" in lines
    assert "vlo_o8 lo_o8_drive 0 {vdd}" in lines


def test_record_round_trip_and_missing_key(tmp_path):
    path = tmp_path / "run.json"
    lane.write_record(path, run="x", corner="tt", clock_delay=1e-9, ctle_code=3, standins=[])
    assert lane.read_record(path)["ctle_code"] == 3
    lane.write_record(path, run="x", corner="tt")
    with pytest.raises(ValueError):
        lane.read_record(path)
