import json
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import crossed  # noqa: E402
from drupa4 import cores  # noqa: E402


def test_parse_figures_reads_print_and_meas_lines():
    text = "level_ratio = 3.014\ncm_muting_low_v     =  1.05e+00 at=  2.3e-08\nworst margin: tailp\n"
    assert crossed.parse_figures(text) == {"level_ratio": 3.014, "cm_muting_low_v": 1.05}


def test_parse_figures_keeps_the_last_print():
    assert crossed.parse_figures("lsb_mv = 2.1\nlsb_mv = 2.3\n") == {"lsb_mv": 2.3}


def test_strip_corner_removes_only_the_corner_prefix():
    figures = {"ss_cold_tcq_rise_ps": 80.0, "ss_tcq_rise_ps": 70.0, "margin_min_mv": 20.0}
    assert crossed.strip_corner(figures, "ss_cold") == {"tcq_rise_ps": 80.0, "ss_tcq_rise_ps": 70.0,
                                                        "margin_min_mv": 20.0}


def test_verdict_holds_both_bounds_and_fails_without_a_value():
    assert crossed.verdict(1.1, 1.06, 1.17)
    assert not crossed.verdict(1.18, 1.06, 1.17)
    assert not crossed.verdict(1.05, 1.06, 1.17)
    assert crossed.verdict(-3.0, None, 0)
    with pytest.raises(crossed.CrossedError):
        crossed.verdict(None, 1.0, None)


def test_a_row_of_the_slow_corner_holds_at_the_slow_crossings_only():
    assert crossed.applies(("ss",), "ss_cold")
    assert crossed.applies(("ss",), "ss_rlow")
    assert not crossed.applies(("ss",), "ff_hot")
    assert crossed.applies((), "ff_rhigh")


def record(bench, corner, figures, error=""):
    return {"bench": bench, "corner": corner, "cpu_s": 1.0, "error": error, "figures": figures}


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_table_marks_the_corner_outside_its_limit(order):
    limits = {"ctle.out_cm_v": [(1.06, 1.17, ())], "ctle.boost_top_db": [(7, None, ("ss",))]}
    bench = crossed.bench_named("ctle")
    good = {name: 1.0 for name in bench.shown} | {"out_cm_v": 1.10, "boost_top_db": 6.0}
    low = dict(good, out_cm_v=1.02, boost_top_db=9.0)
    results = {("ctle", "ff_hot"): record("ctle", "ff_hot", good), ("ctle", "ss_cold"): record("ctle", "ss_cold", low)}
    rows, misses = crossed.table_rows(results, order, limits)
    missed = {(corner, name) for _, corner, name, _ in misses}
    assert missed == {("ss_cold", "out_cm_v")}
    row = next(row for row in rows if row[1] == "ctle" and row[2] == "out_cm_v")
    assert row[4 + order.index("ss_cold")] == "1.02 miss"
    assert row[4 + order.index("ff_hot")] == "1.1"


def test_table_holds_failure_counts_at_zero_and_lists_failed_runs():
    bench = crossed.bench_named("tdac_retime")
    figures = {name: 0.0 for name, _, _ in bench.checks} | {"window_decision_changes": 1.0}
    results = {("tdac_retime", "tt"): record("tdac_retime", "tt", figures),
               ("tdac_retime", "ss"): record("tdac_retime", "ss", {}, "exit 1: no flip")}
    rows, misses = crossed.table_rows(results, ("tt", "ss", "ff"), {})
    assert ("tt", "window_decision_changes") in {(corner, name) for _, corner, name, _ in misses}
    assert ("ss", "run") in {(corner, name) for _, corner, name, _ in misses}
    row = next(row for row in rows if row[1] == "tdac_retime" and row[2] == "window_decision_changes")
    assert row[4:] == ["1 miss", "fail", "not run"]


def test_deck_text_puts_models_and_cells_after_the_title(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("probe title\nvdd vdd 0 {vdd}\n.end\n")
    text = crossed.deck_text(deck, "ff_hot").splitlines()
    assert text[0] == "probe title"
    assert ".temp 105" in text and ".param vdd=1.71" in text
    assert any(line.endswith("spice/ctle.spice") for line in text)
    assert text.index(".param vdd=1.71") < text.index("vdd vdd 0 {vdd}")


def test_deck_text_fails_without_a_title(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("\n")
    with pytest.raises(crossed.CrossedError):
        crossed.deck_text(deck, "tt")


def test_run_bench_fails_on_a_missing_or_garbled_figure(tmp_path):
    script = tmp_path / "printer.py"
    script.write_text("print('ss_cold_level_ratio = 3.01')\nprint('ss_cold_out_cm_v = garbage')\n")
    bench = crossed.Bench("ctle", "printer", script=(str(script),), shown=("level_ratio", "out_cm_v"))
    result = crossed.run_bench(bench, "ss_cold", tmp_path)
    assert result["figures"] == {"level_ratio": 3.01}
    assert "out_cm_v" in result["error"]


def test_run_bench_fails_when_the_bench_exits_non_zero(tmp_path):
    script = tmp_path / "crash.py"
    script.write_text("print('level_ratio = 3.0')\nraise SystemExit('no flip found')\n")
    bench = crossed.Bench("ctle", "crash", script=(str(script),), shown=("level_ratio",))
    result = crossed.run_bench(bench, "tt", tmp_path)
    assert result["error"].startswith("exit 1")
    assert json.loads((tmp_path / "tt" / "crash" / "result.json").read_text())["error"] == result["error"]


def test_only_a_deck_run_holds_a_core_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("DRUPA4_CORES_DIR", str(tmp_path / "cores"))
    monkeypatch.setenv("DRUPA4_CORES", "1")
    holding = []

    def run_process(command, folder, environment):
        folder.mkdir(parents=True, exist_ok=True)
        holding.append(cores.held(tmp_path / "cores" / "core0"))
        return "level_ratio = 3.0\n", 0, 0.0

    monkeypatch.setattr(crossed, "run_process", run_process)
    crossed.run_bench(crossed.Bench("ctle", "ctle", deck="benches/ctle.sp"), "tt", tmp_path)
    crossed.run_bench(crossed.Bench("ctle", "script", script=("benches/ctle.py",)), "tt", tmp_path)
    assert holding == [True, False]


def test_script_bench_takes_its_own_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("DRUPA4_CORES_DIR", str(tmp_path / "cores"))
    monkeypatch.setenv("DRUPA4_CORES", "1")
    script = tmp_path / "slotted.py"
    script.write_text("from drupa4 import cores\nwith cores.slot():\n    print('level_ratio = 3.0')\n")
    bench = crossed.Bench("ctle", "slotted", script=(str(script),), shown=("level_ratio",))
    results = []
    run = threading.Thread(target=lambda: results.append(crossed.run_bench(bench, "tt", tmp_path)), daemon=True)
    run.start()
    run.join(60)
    assert results and results[0]["figures"] == {"level_ratio": 3.0}


def test_load_results_fails_on_a_garbled_record(tmp_path):
    folder = tmp_path / "tt" / "ctle"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"bench": "ctle", "corner": "tt"}))
    with pytest.raises(crossed.CrossedError):
        crossed.load_results(tmp_path)
    (folder / "result.json").write_text("{")
    with pytest.raises(ValueError):
        crossed.load_results(tmp_path)


@pytest.mark.parametrize("slacks", [(-3.0, 12.0), (12.0, -3.0)])
def test_table_holds_every_slack_at_zero_or_more(slacks):
    figures = {"symbol_errors": 0.0, "err_mismatches": 0.0, "symbols": 80.0, "load_setup_slack_ps": slacks[0],
               "load_hold_slack_ps": slacks[1]}
    results = {("demux4_path", "ff_hot"): record("demux4_path", "ff_hot", figures)}
    _, misses = crossed.table_rows(results, ("ff_hot",), {})
    negative = "load_setup_slack_ps" if slacks[0] < 0 else "load_hold_slack_ps"
    assert [name for _, _, name, _ in misses] == [negative]
