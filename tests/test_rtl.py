import dataclasses
import importlib.util
import re
import shutil
import subprocess
import sys
import types
from xml.etree.ElementTree import ParseError
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

from drupa4 import compare, transmitter
from drupa4.model import frontend

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL_FILES = [ROOT / "rtl" / name for name in (ROOT / "rtl" / "rx_ctrl.f").read_text().split()]
LATCH_CELLS = re.compile(r"\$\w*(dlatch|DLATCH|_SR_)\w*", re.IGNORECASE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def make(*arguments, timeout=300):
    tool("make")
    return subprocess.run(["make", "-s", "-C", str(ROOT), *arguments], capture_output=True, text=True,
                          timeout=timeout)


def loads_of(bits):
    """Even and odd demultiplexer loads of a bit stream, in the word order of drupa4.compare."""
    count = bits.size // 16
    even = np.zeros((count, 8), dtype=np.uint8)
    odd = np.zeros((count, 8), dtype=np.uint8)
    for n in range(count):
        for j in range(compare.DEPTH):
            first = 16 * n + 4 * j
            even[n, 2 * j:2 * j + 2] = bits[first:first + 2]
            odd[n, 2 * j:2 * j + 2] = bits[first + 2:first + 4]
    return even, odd


def run_word_bench(folder, even, odd):
    """Words that rx_ctrl makes of the given loads, as one bit stream with the earliest bit first."""
    tool("iverilog")
    tool("vvp")
    weights = 1 << np.arange(8)
    lines = [f"{int(o @ weights):02x}{int(e @ weights):02x}" for e, o in zip(even, odd)]
    (folder / "loads.hex").write_text("\n".join(lines) + "\n")
    binary = folder / "word.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary), "-s", "rx_ctrl_word",
                    *map(str, RTL_FILES), str(ROOT / "tb" / "smoke" / "rx_ctrl_word.sv")],
                   check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary), f"+loads={folder / 'loads.hex'}", f"+count={len(lines)}"],
                            capture_output=True, text=True, timeout=120, check=True)
    if "ERROR" in result.stdout:
        raise RuntimeError(result.stdout)
    words = [int(value, 16) for value in re.findall(r"^word (\S+)$", result.stdout, re.MULTILINE)]
    if not words:
        raise RuntimeError("the word bench printed no word")
    return np.array([(word >> k) & 1 for word in words for k in range(32)], dtype=np.uint8)


def test_verilator_lint_is_clean():
    tool("verilator")
    result = make("lint-verilator")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr


def test_synthesis_has_no_latch_and_reports_cells(tmp_path):
    tool("yosys")
    result = make("lint-synth", f"RTL_BUILD={tmp_path}")
    assert result.returncode == 0, result.stdout + result.stderr
    stat = (tmp_path / "synth_stat.txt").read_text()
    cells = re.search(r"^\s+(\d+)\s+cells", stat, re.MULTILINE)
    assert cells and int(cells.group(1)) > 1000
    assert not LATCH_CELLS.search(stat)
    print(f"rx_ctrl: {cells.group(1)} cells after synth")


@pytest.mark.parametrize("case", ["rtl_latch_comb", "rtl_latch_level"])
def test_synthesis_check_fails_on_a_latch(tmp_path, case):
    tool("yosys")
    result = make("lint-synth", f"RTL_FILES={CASES / (case + '.sv')}", f"RTL_TOP={case}", f"RTL_BUILD={tmp_path}")
    assert result.returncode != 0


def test_icarus_compiles_rx_ctrl(tmp_path):
    tool("iverilog")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "rx_ctrl.vvp"), "-s", "rx_ctrl",
                             *map(str, RTL_FILES)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "error" not in result.stderr.lower()


def test_word_carries_the_bits_in_time_order(tmp_path):
    bits = transmitter.prbs7(16 * 40)
    even, odd = loads_of(bits)
    sent = transmitter.symbols(8 * 40)
    assert np.array_equal(compare.assemble(even, odd), sent)

    received = run_word_bench(tmp_path, even, odd)
    expected = bits[32:32 + 512]
    matches = [d for d in range(0, received.size - expected.size + 1, 2)
               if np.array_equal(received[d:d + expected.size], expected)]
    assert len(matches) == 1
    assert (matches[0] - 32) % 16 == 0


def test_word_bench_fails_without_its_loads(tmp_path):
    tool("iverilog")
    with pytest.raises((RuntimeError, subprocess.CalledProcessError)):
        run_word_bench(tmp_path, np.zeros((0, 8), dtype=np.uint8), np.zeros((0, 8), dtype=np.uint8))


def test_smoke_bench_trains_and_flags(tmp_path):
    tool("iverilog")
    result = make("smoke", f"RTL_BUILD={tmp_path}", timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "FAIL" not in result.stdout


def bench_module(name):
    tool("iverilog")
    path = ROOT / "tb" / "cocotb" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"cocotb_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_reads_the_package_constants():
    constants = bench_module("rx_ctrl_bench").package_constants()
    assert constants["AddrStatus"] == 0x04 and constants["AddrTrim0"] == 0x60 and constants["AddrPrbsErr"] == 0x24
    assert constants["StAdapt"] == 4 and constants["StFail"] == 5 and constants["CtrlStart"] == 0


def test_bench_channels_follow_the_package_order():
    bench = bench_module("rx_ctrl_bench")
    constants = bench.package_constants()
    for index, channel in enumerate(bench.CHANNELS):
        slicer, phase = channel.split("_")
        assert constants[f"Ch{slicer.capitalize()}{phase.upper()}"] == index


def test_rx_ctrl_drives_20_lines_a_channel_and_no_code():
    channels = bench_module("rx_ctrl_bench").CHANNELS
    text = (ROOT / "rtl" / "rx_ctrl.sv").read_text()
    ports = re.findall(r"^\s*output\s+logic\s+\[(\d+):0\]\s+(seg|bin)_(\w+)_o\b", text, re.MULTILINE)
    expected = [(width, kind, channel) for channel in channels for kind, width in (("seg", "14"), ("bin", "4"))]
    assert ports == expected
    assert not re.search(r"\bcode_\w+_o\b", text)


def test_bench_rejects_a_package_without_addresses(tmp_path):
    garbled = tmp_path / "pkg.sv"
    garbled.write_text("package rx_ctrl_pkg;\n  localparam logic [7:0] AddrCtrl = 8'h00;\nendpackage\n")
    with pytest.raises(ValueError, match="AddrStatus"):
        bench_module("rx_ctrl_bench").package_constants(garbled)


def test_expected_trim_in_both_signs():
    bench = bench_module("rx_ctrl_bench")
    parameters = types.SimpleNamespace(lsb=2e-3, zero=1e-3, cubic=0.0)
    assert bench.expected_trim(0.0, parameters) == 0
    assert bench.expected_trim(20e-3, parameters) == 10
    assert bench.expected_trim(-20e-3, parameters) == -10
    assert bench.expected_trim(1.5e-3, parameters) == 1


def test_expected_trim_through_the_transfer():
    bench = bench_module("rx_ctrl_bench")
    # with a cubic term of 1e-4 code 28 lies at 61.4 mV and code 27 at 58.9 mV
    parameters = types.SimpleNamespace(lsb=2e-3, zero=1e-3, cubic=1e-4)
    assert bench.expected_trim(60e-3, parameters) == 28
    assert bench.expected_trim(-60e-3, parameters) == -28
    linear = types.SimpleNamespace(lsb=2e-3, zero=1e-3, cubic=0.0)
    assert bench.expected_trim(60e-3, linear) == 30
    with pytest.raises(ValueError):
        bench.expected_trim(2.0, linear)
    # a compressive transfer of -3e-6 puts code 163 at 301.0 mV and code 162 at 299.5 mV
    compressive = types.SimpleNamespace(lsb=2e-3, zero=1e-3, cubic=-3e-6)
    assert bench.expected_trim(0.3, compressive) == 163
    assert bench.expected_trim(-0.3, compressive) == -163
    assert bench.expected_trim(0.3, linear) == 150
    with pytest.raises(ValueError):
        bench.expected_trim(0.42, compressive)


def test_cubic_register_rounds_to_its_unit_and_keeps_its_sign():
    bench = bench_module("rx_ctrl_bench")
    assert bench.cubic_register(1.0e-6) == 1074
    assert bench.cubic_register(-2.68e-7) == -288
    assert bench.cubic_register(-2.0e-6) == -2147
    assert bench.cubic_register(2.0e-6) == 2147
    assert bench.cubic_register(0.0) == 0
    assert bench.cubic_register(-4096 * 2.0 ** -30) == -4096
    for cubic in (4096 * 2.0 ** -30, -4097 * 2.0 ** -30):
        with pytest.raises(ValueError):
            bench.cubic_register(cubic)


def test_route_and_corner_sets_are_found_or_refused(tmp_path):
    bench = bench_module("rx_ctrl_bench")
    lane = clamp_lane()
    for route in ("long", "short"):
        frontend.write(tmp_path / f"frontend_tt_{route}.json", dataclasses.replace(lane, route=route), "test")
    assert bench.route_parameters("tt", "short", tmp_path).route == "short"
    assert bench.corner_parameters("tt", tmp_path).cubic == pytest.approx(1e-6)
    with pytest.raises(ValueError, match="ss short"):
        bench.route_parameters("ss", "short", tmp_path)
    frontend.write(tmp_path / "frontend_tt_short.json", dataclasses.replace(lane, cubic=2e-6), "test")
    with pytest.raises(ValueError, match="differ"):
        bench.corner_parameters("tt", tmp_path)


def bench_cases():
    sys.path.insert(0, str(ROOT / "tb" / "cocotb"))
    try:
        return bench_module("test_rx_ctrl")
    finally:
        sys.path.remove(str(ROOT / "tb" / "cocotb"))


def test_midpoint_errors_against_a_linear_transfer():
    cases = bench_cases()
    parameters = types.SimpleNamespace(lsb=1.0, zero=0.0, cubic=0.0)
    # levels at +6 and -6 put the thresholds at 4, 2, 0, -2, -4
    assert cases.midpoint_errors([4, 2, 0, -2, -4], 6, 6, parameters) == pytest.approx([0, 0, 0, 0, 0])
    assert cases.midpoint_errors([5, 2, 0, -2, -4], 6, 6, parameters) == pytest.approx([1, 0, 0, 0, 0])
    assert cases.midpoint_errors([4, 2, 0, -2, -5], 6, 6, parameters) == pytest.approx([0, 0, 0, 0, -1])
    # levels at +9 and -3 move every threshold up by 3
    assert cases.midpoint_errors([4, 2, 0, -2, -4], 9, 3, parameters) == pytest.approx([-3, -3, -3, -3, -3])


def test_midpoint_errors_through_a_cubic_transfer():
    cases = bench_cases()
    parameters = types.SimpleNamespace(lsb=1.0, zero=0.0, cubic=0.01)
    # level codes 10 and 10 lie at +-20; the upper threshold's midpoint at 40/3 is code 7.77
    errors = cases.midpoint_errors([8, 0, 0, 0, -8], 10, 10, parameters)
    assert errors[0] == pytest.approx(8 * 1.64 - 40 / 3)
    assert errors[4] == pytest.approx(-errors[0])
    assert errors[2] == pytest.approx(0)


def test_switched_units_weigh_segments_and_bits():
    cases = bench_cases()
    assert cases.switched_units((0x7F, 31), (0xFF, 0)) == 63
    assert cases.switched_units((0xFF, 0), (0x7F, 31)) == 63
    assert cases.switched_units((0, 0), (0x7FFF, 31)) == 511
    assert cases.switched_units((0xFF, 1), (0xFF, 2)) == 3
    assert cases.switched_units((0xFF, 16), (0xFF, 16)) == 0


def clamp_lane(main_best=0.3, main_over=0.5, isi=0.01):
    cursors = np.zeros((16, 2, 3))
    cursors[:, :, 1] = 0.4
    cursors[:, :, 2] = 0.05
    cursors[5, :, 1], cursors[5, :, 2] = main_best, isi
    cursors[12:, :, 1] = main_over
    return frontend.Parameters(
        corner="tt", route="short", source="test", delay=1e-9, lsb=2e-3, zero=1e-3, cubic=1e-6,
        offsets=np.zeros(8), short_residual=0.0, noise=0.0, outer_scale=1.0, main=1, cursors=cursors,
        pad_cursors=np.zeros((2, 3)), swing=1.0)


def test_beyond_the_clamp_lifts_the_over_equalising_tables():
    cases = bench_cases()
    lane = clamp_lane()
    lifted = cases.beyond_the_clamp(lane, 12, 5, margin=1.1)
    top = 1e-3 + 2e-3 * 255 * (1 + 1e-6 * 255 ** 2)
    inner = lane.levels[-1] * (lifted.cursors[12, :, 1] - lifted.cursors[12, :, 2])
    assert inner.min() == pytest.approx(1.1 * top)
    # from code 12 up the tables are the best code's, lifted by each code's own main cursor
    ratio = lifted.cursors[12:, :, 2] / lifted.cursors[12:, :, 1]
    assert ratio == pytest.approx(np.full((4, 2), 0.01 / 0.3))
    # the other codes keep their shape and only scale
    assert lifted.cursors[5, 0, 2] / lifted.cursors[5, 0, 1] == pytest.approx(0.01 / 0.3)
    assert lifted.cursors[7] / lifted.cursors[7, 0, 1] == pytest.approx(lane.cursors[7] / 0.4)


def test_beyond_the_clamp_refuses_a_best_code_that_would_not_fit():
    cases = bench_cases()
    with pytest.raises(AssertionError, match="code 5"):
        cases.beyond_the_clamp(clamp_lane(main_best=0.45, main_over=0.5), 12, 5, margin=1.1)


def junit(folder, cases):
    body = "".join(f'<testcase name="case{k}">{inner}</testcase>' for k, inner in enumerate(cases))
    path = folder / "results.xml"
    path.write_text(f'<testsuites><testsuite name="rx_ctrl">{body}</testsuite></testsuites>')
    return path


def test_runner_counts_failures_and_errors(tmp_path):
    run = bench_module("run")
    assert run.count(junit(tmp_path, ["", "<failure/>", ""])) == (3, 1)
    assert run.count(junit(tmp_path, ["<error/>", "<failure/>"])) == (2, 2)


def test_runner_fails_on_missing_or_empty_results(tmp_path):
    run = bench_module("run")
    with pytest.raises(RuntimeError):
        run.count(tmp_path / "absent.xml")
    with pytest.raises(RuntimeError):
        run.count(junit(tmp_path, []))
    (tmp_path / "garbled.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(ParseError):
        run.count(tmp_path / "garbled.xml")


SPLIT_NAMES = ["m.test_reset_a", "m.test_bring_up_b/code=0", "m.test_bring_up_b/code=15", "m.test_trim_c",
               "m.test_trim_d", "m.test_level_tracker_e/fine=True", "m.test_tdac_f"]


def test_runner_gives_every_long_case_a_run_of_its_own():
    run = bench_module("run")
    parts = run.split(SPLIT_NAMES)
    assert parts == [["m.test_reset_a"], ["m.test_bring_up_b/code=0"], ["m.test_bring_up_b/code=15"],
                     ["m.test_trim_c", "m.test_trim_d"], ["m.test_level_tracker_e/fine=True"], ["m.test_tdac_f"]]
    assert run.split(SPLIT_NAMES, run.BRING_UP_CASES) == parts[:3]
    assert run.split(list(reversed(SPLIT_NAMES)), "trim|tdac") == [["m.test_tdac_f", "m.test_trim_d", "m.test_trim_c"]]
    with pytest.raises(RuntimeError):
        run.split(SPLIT_NAMES, "test_clamp")
    with pytest.raises(RuntimeError):
        run.split([])


def test_runner_filter_takes_exactly_the_named_cases():
    run = bench_module("run")
    pattern = run.exactly(["m.test_bring_up_b/code=1", "m.test_level_tracker_e/start=-20"])
    assert re.search(pattern, "m.test_bring_up_b/code=1")
    assert re.search(pattern, "m.test_level_tracker_e/start=-20")
    for other in ("m.test_bring_up_b/code=15", "xm.test_bring_up_b/code=1", "m.test_level_tracker_e/start=20"):
        assert not re.search(pattern, other)


def test_runner_finds_the_cases_of_the_bench_in_order():
    run = bench_module("run")
    names = run.case_names()
    assert len(names) == 56
    assert names[0] == "test_rx_ctrl.test_reset_has_no_unknown_output"
    assert names.index("test_rx_ctrl.test_level_tracker_on_a_17mv_cloud/fine=True/start=-20") \
        < names.index("test_rx_ctrl.test_level_tracker_on_a_17mv_cloud/fine=True/start=20")
    assert sum(len(part) for part in run.split(names, run.BRING_UP_CASES)) == 6
    assert len(run.split(names)) == 38


def test_runner_part_fails_on_a_count_other_than_chosen(tmp_path, monkeypatch):
    run = bench_module("run")

    def fake_run(built, module, folder, parameters, cases):
        (folder / "misses.txt").write_text("m.test_a: wide\n")
        return junit(folder, ["", "<failure/>"])

    monkeypatch.setattr(run.logic, "run", fake_run)
    assert run.run_part(tmp_path, "set.json", tmp_path, ["m.test_a", "m.test_b"]) == (2, 1, ["m.test_a: wide"])
    with pytest.raises(RuntimeError):
        run.run_part(tmp_path, "set.json", tmp_path, ["m.test_a", "m.test_b", "m.test_c"])
    with pytest.raises(RuntimeError):
        run.run_part(tmp_path, "set.json", tmp_path, ["m.test_a"])


def test_noisy_median_of_the_top_cloud():
    cases = bench_cases()
    assert cases.noisy_median([0.29, 0.31], 2e-3) == pytest.approx(0.30, abs=1e-6)
    # three quarters at 0.30 V: a third of those must lie above the median, which is 0.43 sigma up
    assert cases.noisy_median([0.30, 0.30, 0.30, 0.36], 1e-3) == pytest.approx(0.30 + 1e-3 * ndtri(2 / 3), abs=1e-6)
    assert cases.noisy_median([0.36, 0.30, 0.30, 0.30], 1e-3) == pytest.approx(0.30 + 1e-3 * ndtri(2 / 3), abs=1e-6)
    assert cases.noisy_median([0.24, 0.30, 0.30, 0.30], 1e-3) == pytest.approx(0.30 - 1e-3 * ndtri(2 / 3), abs=1e-6)
    # three atoms 6 mV apart with 2 mV noise: the median leans from the middle one towards the heavier side
    lean = cases.noisy_median([0.294, 0.300, 0.300, 0.306, 0.306], 2e-3)
    assert 0.300 < lean < 0.303
    with pytest.raises(AssertionError):
        cases.noisy_median([], 2e-3)


class FakeHandle:
    def __init__(self, text):
        self._name = "line"
        self._handle = types.SimpleNamespace(get_signal_val_binstr=lambda: text)


def test_bench_reads_signal_strings_as_integers():
    bench = bench_module("rx_ctrl_bench")
    assert bench.unsigned_value(FakeHandle("0110")) == 6
    assert bench.unsigned_value(FakeHandle("1110")) == 14
    assert bench.signed_value(FakeHandle("1110")) == -2
    assert bench.signed_value(FakeHandle("0110")) == 6
    assert bench.signed_value(FakeHandle("100000000")) == -256


@pytest.mark.parametrize("text", ["01x0", "z", "", "0102"])
def test_bench_refuses_an_unknown_bit(text):
    with pytest.raises(AssertionError):
        bench_module("rx_ctrl_bench").unsigned_value(FakeHandle(text))
