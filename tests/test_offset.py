import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
from drupa4 import slicer_deck as bench  # noqa: E402

LSB = 2.05e-3
NOMINAL_LSB = 2.11e-3


def bisect_flip(flip, low=-0.128, high=0.128, steps=9):
    search = offset.Bisection(low, high, steps)
    for _ in range(steps):
        search.update(1 if search.level() > flip else 0)
    return search.result()


def trim(offset_volts, lsb=LSB, limit=offset.TRIM_LIMIT):
    """Search against a channel whose flip at code k is offset + (k + 1/2) LSB, inputs at zero."""
    search = offset.TrimSearch(limit)
    steps = 0
    while not search.done():
        code = search.code()
        decision = 1 if 0 > offset_volts + (code + 0.5) * lsb else 0
        search.update([decision] * 5)
        steps += 1
    return search, steps


def test_bisection_known_flip_in_both_signs():
    for flip in (0.0123, -0.0123, 0.0917):
        assert abs(bisect_flip(flip) - flip) <= 0.25e-3


def test_bisection_without_a_flip_in_its_bracket_fails():
    with pytest.raises(bench.BenchError, match="no flip"):
        bisect_flip(0.2)
    with pytest.raises(bench.BenchError, match="no flip"):
        bisect_flip(-0.2)


def test_bisection_rejects_garbled_and_missing_decisions():
    search = offset.Bisection(-0.1, 0.1, 3)
    with pytest.raises(bench.BenchError):
        search.update(2)
    with pytest.raises(bench.BenchError):
        search.update(None)
    search.update(1)
    with pytest.raises(bench.BenchError, match="stopped after 1"):
        search.result()
    search.update(0)
    search.update(0)
    with pytest.raises(bench.BenchError):
        search.update(1)
    with pytest.raises(bench.BenchError):
        offset.Bisection(0.1, -0.1, 3)


def test_trim_search_finds_the_lowest_code_decided_zero():
    search, steps = trim(0.0200)
    assert search.result() == -10
    assert not search.at_limit()
    assert steps <= offset.trim_steps()
    search, _ = trim(-0.0200)
    assert search.result() == 10


def test_trim_search_covers_64_mv_and_flags_80_mv_in_both_signs():
    for sign in (1, -1):
        assert not trim(sign * 0.064, lsb=1.94e-3)[0].at_limit()
    low, _ = trim(0.080, lsb=2.28e-3)
    high, _ = trim(-0.080, lsb=2.28e-3)
    assert low.result() == -34 and low.at_limit()
    assert high.result() == 33 and high.at_limit()
    assert trim(-0.064, lsb=1.94e-3)[0].result() == 33


def test_trim_search_takes_the_majority():
    search = offset.TrimSearch()
    first = search.code()
    search.update([1, 0, 1, 0, 1])
    assert search.low == first + 1
    search = offset.TrimSearch()
    search.update([0, 1, 0, 1, 0])
    assert search.high == first


def test_trim_search_rejects_garbled_decisions_and_an_unfinished_result():
    search = offset.TrimSearch()
    with pytest.raises(bench.BenchError):
        search.update([])
    with pytest.raises(bench.BenchError):
        search.update([1, 2, 1])
    with pytest.raises(bench.BenchError, match="ended between"):
        search.result()


def test_trim_steps():
    assert offset.trim_steps(33) == 7
    assert offset.trim_steps(1) == 3


def drive(sequence, channel, skip=None):
    """Decisions arrive one window late, as in the transient: window k is asked for before k - 1 is decided."""
    for cycle in range(sequence.cycles):
        sequence.setting(cycle)
        if cycle >= 1 and cycle - 1 != skip:
            sequence.record(cycle - 1, channel(*sequence.settings[cycle - 1]))
    sequence.record(sequence.cycles - 1, channel(*sequence.settings[sequence.cycles - 1]))
    return sequence.finish()


def linear_channel(offset_volts, lsb=LSB):
    return lambda step, code: 1 if step > offset_volts + (code + 0.5) * lsb else 0


@pytest.mark.parametrize("offset_volts", [0.0207, -0.0331])
def test_sequence_measures_offset_trims_and_measures_the_residual(offset_volts):
    sequence = offset.Sequence(NOMINAL_LSB)
    pretrim, residual, code = drive(sequence, linear_channel(offset_volts))
    assert abs(pretrim - (offset_volts + 0.5 * LSB)) <= 0.5e-3
    expected = min(k for k in range(-34, 34) if offset_volts + (k + 0.5) * LSB > 0)
    assert code == expected
    assert abs(residual - (offset_volts + (code + 0.5) * LSB)) <= 0.25e-3
    assert -0.25e-3 < residual < LSB + 0.25e-3


def test_sequence_holds_the_bench_step_at_zero_while_trimming():
    sequence = offset.Sequence(NOMINAL_LSB)
    drive(sequence, linear_channel(0.0107))
    first, stop = sequence.phases["trim"]
    assert all(sequence.settings[cycle][0] == 0.0 for cycle in range(first, stop))
    assert {sequence.settings[cycle][1] for cycle in range(first, stop)} != {0}


def test_sequence_refuses_a_window_that_needs_an_undecided_one():
    sequence = offset.Sequence(NOMINAL_LSB)
    with pytest.raises(bench.BenchError, match="before it was decided"):
        drive(sequence, linear_channel(0.01), skip=4)


def test_sequence_rejects_an_even_majority_and_repeated_decisions():
    with pytest.raises(bench.BenchError):
        offset.Sequence(NOMINAL_LSB, majority=4)
    sequence = offset.Sequence(NOMINAL_LSB)
    sequence.record(0, 1)
    with pytest.raises(bench.BenchError):
        sequence.record(0, 1)
    with pytest.raises(bench.BenchError):
        sequence.record(1, 0.5)


def test_edge_value_steps_with_linear_edges():
    changes = [0.0, 1.0, 2.0]
    levels = [0.0, 1.0, 3.0]
    value = lambda moment: offset.edge_value(changes, levels.__getitem__, moment, edge=0.2)  # noqa: E731
    assert value(0.5) == 0.0
    assert value(1.0) == pytest.approx(0.5)
    assert value(1.2) == 1.0
    assert value(1.95) == pytest.approx(1.5)
    assert value(5.0) == 3.0


def test_window_average_known_answers():
    assert offset.window_average([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5, 1.5) == pytest.approx(1.0)
    times = [k / 1000 for k in range(1001)]
    assert offset.window_average(times, [t * t for t in times], 0.0, 1.0) == pytest.approx(1 / 3, rel=1e-5)
    assert offset.window_average(times, [-t for t in times], 0.0, 0.5) == pytest.approx(-0.25)
    with pytest.raises(bench.BenchError):
        offset.window_average([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)
    with pytest.raises(bench.BenchError):
        offset.window_average([0.0, 1.0], [0.0, 1.0], 0.5, 0.5)


def test_code_levels_follow_the_tdac_lines():
    assert offset.code_levels(0, 1.8) == [1.8] * 8 + [0.0] * 7 + [0.0] * 5
    assert offset.code_levels(-1, 1.8) == [1.8] * 7 + [0.0] * 8 + [1.8] * 5
    assert offset.code_levels(1, 1.8) == [1.8] * 8 + [0.0] * 7 + [1.8] + [0.0] * 4
    # word 222: six segments, binary 11110
    assert offset.code_levels(-34, 1.0) == [1] * 6 + [0] * 9 + [0, 1, 1, 1, 1]
    assert len(offset.CODE_SOURCES) == 20 and offset.CODE_SOURCES[15] == "vlinebin0"
    with pytest.raises(bench.BenchError):
        offset.code_levels(256, 1.8)


def test_switch_comes_from_rx_afe():
    text = offset.switch_lines()
    assert text.startswith(".subckt short_switch")
    assert "wshortp=" in text and "xshortp " in text and "xshortinvn " in text


def test_switch_missing_from_rx_afe_fails(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "rx_afe.spice").write_text(".subckt rx_afe a b vdd vss\n+ w=1\nr1 a b 1k\n.ends rx_afe\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="no short switch"):
        offset.switch_lines()


def test_deck_defines_every_external_source():
    deck = offset.channel_deck("tt", 1.8)
    for name in offset.INJECTION_SOURCES + offset.CODE_SOURCES:
        assert any(line.startswith(f"{name} ") and line.endswith("external") for line in deck.splitlines())
    assert "rshort shortdrive short_en 1k" in deck and "vshort shortdrive 0 1.8" in deck


def test_sender_holds_zero_outside_its_interval():
    lines = offset.sender_lines(1.8, 10e-9, 20e-9)
    positive = next(line for line in lines.splitlines() if line.startswith("vtxp"))
    pairs = positive.split("PWL(")[1].rstrip(")").split()
    values = [(float(pairs[k]), float(pairs[k + 1])) for k in range(0, len(pairs), 2)]
    assert values[0] == (0.0, 0.0)
    assert all(value == 0.0 for moment, value in values if moment <= 10e-9)
    assert values[-1][1] == 0.0 and values[-1][0] == pytest.approx(20e-9 + 60e-12)
    assert any(abs(value) == pytest.approx(0.5) for _, value in values)


def test_release_parsing():
    assert offset.release("** ngspice-45 : Circuit level simulation program") == "45"
    with pytest.raises(bench.BenchError):
        offset.release("no version here")


def run_script(tmp_path, body):
    script = tmp_path / "session.py"
    script.write_text("\n".join([
        "import sys",
        f"sys.path.insert(0, {str(ROOT / 'benches')!r})",
        f"sys.path.insert(0, {str(ROOT)!r})",
        "import offset",
        "from drupa4 import slicer_deck as bench",
        f"session = offset.Session({str(tmp_path / 'session.log')!r})",
        body,
    ]))
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=120)


def test_session_follows_an_external_source(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nvin in 0 dc 0 external\nr1 in out 1k\nc1 out 0 1p\n.end\n")
    result = run_script(tmp_path, "\n".join([
        "points = []",
        "session.sources = {'vin': lambda moment: 1.0 if moment > 1e-9 else 0.0}",
        "session.watch = ['out']",
        "session.on_point = lambda moment, values: points.append((moment, values[0]))",
        f"session.command('source {deck}')",
        "session.command('tran 10p 3n')",
        "print(max(value for moment, value in points if moment < 1e-9), points[-1][1])",
    ]))
    assert result.returncode == 0, result.stderr
    before, after = (float(word) for word in result.stdout.split())
    assert abs(before) < 1e-6
    assert after == pytest.approx(1 - 2.718281828 ** -2, abs=0.01)


def test_session_fails_on_a_broken_deck_and_on_a_failing_source(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nvin in 0 dc 0 external\nxmissing in 0 nosuchsubcircuit\n.end\n")
    result = run_script(tmp_path, f"session.command('source {deck}')\nsession.command('tran 10p 1n')")
    assert result.returncode != 0 and "BenchError" in result.stderr
    good = tmp_path / "rc.sp"
    good.write_text("rc\nvin in 0 dc 0 external\nr1 in out 1k\nc1 out 0 1p\n.end\n")
    result = run_script(tmp_path, "\n".join([
        "def fail(moment):",
        "    raise bench.BenchError('source broke')",
        "session.sources = {'vin': fail}",
        f"session.command('source {good}')",
        "session.command('tran 10p 1n')",
    ]))
    assert result.returncode != 0 and "source broke" in result.stderr


def test_sequence_beyond_the_trim_range_flags_the_limit_and_still_measures():
    sequence = offset.Sequence(NOMINAL_LSB)
    pretrim, residual, code = drive(sequence, linear_channel(0.090))
    assert code == -34 and sequence.trim.at_limit()
    assert abs(residual - (0.090 - 33.5 * LSB)) <= 0.25e-3


def test_peak_takes_the_largest_magnitude_in_either_order():
    assert offset.peak([0, 1, 2, 3], [0.1, -0.7, 0.3, 0.9], 0, 2) == pytest.approx(0.7)
    assert offset.peak([0, 1, 2, 3], [0.3, 0.7, -0.1, 0.9], 0, 2) == pytest.approx(0.7)
    assert offset.peak([3, 2, 1, 0], [0.9, 0.3, -0.7, 0.1], 0, 2) == pytest.approx(0.7)
    with pytest.raises(bench.BenchError):
        offset.peak([0, 1], [0.1, 0.2], 5, 6)


def test_missing_channel_or_shared_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="short.spice"):
        offset.sender_lines(1.8, 10e-9, 20e-9)
    monkeypatch.setattr(offset.shutil, "which", lambda name: None)
    with pytest.raises(bench.BenchError, match="not on the path"):
        offset.library_path()
    monkeypatch.setattr(offset.shutil, "which", lambda name: str(tmp_path / "bin" / "ngspice"))
    with pytest.raises(bench.BenchError, match="missing"):
        offset.library_path()


def test_sequence_finds_the_residual_with_an_lsb_a_quarter_low():
    lsb = 0.75 * NOMINAL_LSB
    sequence = offset.Sequence(NOMINAL_LSB)
    pretrim, residual, code = drive(sequence, linear_channel(0.060, lsb))
    assert code == -34 and sequence.trim.at_limit()
    assert abs(residual - (0.060 - 33.5 * lsb)) <= 0.25e-3


def test_sequence_outvotes_a_code_that_settles_for_two_windows():
    channel = linear_channel(0.0207)
    last = {"code": 0, "age": 0}

    def settling(step, code):
        if code != last["code"]:
            last.update(code=code, age=0)
        last["age"] += 1
        return 1 - channel(step, code) if last["age"] <= 2 and step == 0.0 else channel(step, code)

    sequence = offset.Sequence(NOMINAL_LSB)
    _, _, code = drive(sequence, settling)
    assert code == min(k for k in range(-34, 34) if 0.0207 + (k + 0.5) * LSB > 0)
    assert sequence.minority >= 2
