import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from drupa4 import lane, transmitter

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane as bench  # noqa: E402

BURN = "import time\nwhile time.process_time() < {seconds}:\n    pass\n"


def test_ctle_bits_known_answer_and_range():
    assert lane.ctle_bits(6) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        lane.ctle_bits(16)


def test_afe_ports_carry_twenty_lines_a_channel():
    ports = lane.afe_ports()
    assert len(ports) == 10 + 8 * 20 + 16 + 5
    assert ports[10:12] == ["hi_e_seg0", "hi_e_seg1"]
    assert ports[10 + 19] == "hi_e_bin4"
    assert ports[10 + 7 * 20] == "roam_o_seg0"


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
    # mid at 0 and roam following it: segments 0 to 7 high, the binary lines low
    assert "vroam_e_seg7 roam_e_seg7_drive 0 {vdd}" in lines
    assert "vroam_e_seg8 roam_e_seg8_drive 0 0" in lines
    assert "vroam_e_bin0 roam_e_bin0_drive 0 0" in lines
    # lo at -106, word 150: segments 0 to 3 high, binary 10110
    assert "vlo_o_seg3 lo_o_seg3_drive 0 {vdd}" in lines
    assert "vlo_o_seg4 lo_o_seg4_drive 0 0" in lines
    assert [f"vlo_o_bin{b} lo_o_bin{b}_drive 0 {level}" in lines for b, level in
            enumerate(["0", "{vdd}", "{vdd}", "0", "{vdd}"])] == [True] * 5


def test_record_round_trip_and_missing_key(tmp_path):
    path = tmp_path / "run.json"
    lane.write_record(path, run="x", corner="tt", clock_delay=1e-9, ctle_code=3, standins=[])
    assert lane.read_record(path)["ctle_code"] == 3
    lane.write_record(path, run="x", corner="tt")
    with pytest.raises(ValueError):
        lane.read_record(path)


def deck_lines(plan):
    codes = lane.Codes(4, {"hi": 106, "mid": 0, "lo": -106}, "manual")
    return lane.deck(plan, codes, "h.spice", "n.spice", [], "lane.dat").splitlines()


def test_step_control_from_plan():
    plan = lane.Plan(maxstep=8e-12, tstep=2e-12, chgtol=3e-15, reltol=4e-3)
    lines = deck_lines(plan)
    options = [line for line in lines if line.startswith(".options")]
    assert options == [".options method=gear klu chgtol=3.000e-15 reltol=4.000e-03"]
    tran = [line.split() for line in lines if line.startswith(".tran")]
    assert len(tran) == 1
    assert [float(word) for word in tran[0][1:]] == pytest.approx([2e-12, plan.stop, 0, 8e-12])
    assert not any("chgtol" in line for line in deck_lines(lane.Plan(chgtol=None)))


def test_save_covers_every_written_vector():
    lines = deck_lines(lane.Plan())
    first = next(i for i, line in enumerate(lines) if line.startswith(".save"))
    saved = lines[first].split()[1:]
    for line in lines[first + 1:]:
        if not line.startswith("+ "):
            break
        saved += line.split()[1:]
    used = set()
    for line in lines:
        if line.startswith("let "):
            used.update(re.findall(r"[vi]\([^()]+\)", line))
    assert used == set(saved)
    assert len(saved) == len(set(saved))
    assert {"i(vvdd)", "v(xafe.xquad_e.intp_mid)", "v(xafe.xquad_e.intn_mid)", "v(xafe.sa_e)"} <= used


def test_save_lines_known_answer_and_empty():
    assert lane.save_lines(["v(a)", "-i(vb)", "v(a) - v(c)"]) == [".save v(a) i(vb) v(c)"]
    with pytest.raises(ValueError):
        lane.save_lines(["time", ""])


@pytest.mark.parametrize("settings", [{"method": "euler"}, {"maxstep": 0.0}, {"tstep": 10e-12, "maxstep": 5e-12},
                                      {"chgtol": -1e-15}, {"solver": "dense"}, {"reltol": 0.0},
                                      {"reltol": 0.05}])
def test_garbled_step_control_fails(settings):
    with pytest.raises(ValueError):
        lane.Plan(**settings)


def test_cpu_seconds_counts_self_and_finished_children():
    before = bench.cpu_seconds()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=0.4)], check=True)
    start = time.process_time()
    while time.process_time() - start < 0.2:
        pass
    spent = bench.cpu_seconds() - before
    assert 0.6 <= spent < 0.85


def test_earlier_blocks_of_another_corner_fail(tmp_path):
    subprocess.run([sys.executable, str(Path(__file__).resolve().parent / "cases" / "synthetic_blocks.py"),
                    str(tmp_path / "blocks.json"), "ss"], check=True)
    with pytest.raises(ValueError, match="corner ss"):
        bench.trained_codes("tt", tmp_path, lane.CLOCK_DELAY_LONG, tmp_path / "blocks.json")
    with pytest.raises(FileNotFoundError):
        bench.trained_codes("tt", tmp_path, lane.CLOCK_DELAY_LONG, tmp_path / "missing.json")


def test_earlier_blocks_refused_under_signoff(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                   "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(Path(bench.__file__)), "--blocks", str(tmp_path / "blocks.json")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not allowed under signoff" in done.stderr


def synthetic_scan(tmp_path):
    from drupa4.model import corner, inputs

    subprocess.run([sys.executable, str(Path(__file__).resolve().parent / "cases" / "synthetic_blocks.py"),
                    str(tmp_path / "blocks.json"), "tt"], check=True)
    return corner, corner.scan(inputs.read(tmp_path / "blocks.json"), "long", lane.CLOCK_DELAY_LONG)


def test_model_figures_at_the_best_and_the_trained_code(tmp_path):
    corner, scanned = synthetic_scan(tmp_path)
    best = corner.settle(scanned, lane.CLOCK_DELAY_LONG)
    for step in (1, -1):
        trained = corner.settle(scanned, lane.CLOCK_DELAY_LONG, code=best.choice.code + step)
        figures = bench.model_figures(best, trained)
        assert figures["model_code"] == best.choice.code
        assert figures["model_eye_worst_mv"] == pytest.approx(1e3 * best.choice.worst)
        assert figures["model_ber_exponent"] == pytest.approx(best.ber_exponent)
        assert figures["trained_eye_worst_mv"] == pytest.approx(1e3 * trained.choice.worst)
        assert figures["trained_eye_worst_mv"] < figures["model_eye_worst_mv"]
        assert figures["trained_ber_exponent"] == pytest.approx(trained.ber_exponent)


def test_model_figures_at_two_delays_fail(tmp_path):
    corner, scanned = synthetic_scan(tmp_path)
    best = corner.settle(scanned, lane.CLOCK_DELAY_LONG)
    other = corner.settle(scanned, lane.CLOCK_DELAY_LONG + 5e-12, code=best.choice.code)
    with pytest.raises(ValueError, match="one clock delay"):
        bench.model_figures(best, other)
