import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

from drupa4 import slicer_deck as bench  # noqa: E402


def step_simulator(thresholds):
    def simulate(plan):
        return {key: [1 if level > thresholds[key] else 0 for level in levels] for key, levels in plan.items()}
    return simulate


def test_flip_bracket_known_answer():
    assert bench.flip_bracket([0.0, 1.0, 2.0, 3.0], [0, 0, 1, 1]) == (1.0, 2.0)


def test_flip_bracket_sorts_levels_given_in_either_order():
    assert bench.flip_bracket([3.0, 2.0, 1.0, 0.0], [1, 1, 0, 0]) == (1.0, 2.0)


def test_flip_bracket_rejects_a_reversal():
    with pytest.raises(bench.BenchError, match="not monotonic"):
        bench.flip_bracket([0.0, 1.0, 2.0, 3.0], [0, 1, 0, 1])


def test_flip_bracket_rejects_no_flip():
    with pytest.raises(bench.BenchError):
        bench.flip_bracket([0.0, 1.0], [1, 1])
    with pytest.raises(bench.BenchError):
        bench.flip_bracket([0.0, 1.0], [0, 0])


def test_flip_bracket_rejects_unpaired_input():
    with pytest.raises(bench.BenchError):
        bench.flip_bracket([0.0, 1.0], [0])


def test_search_finds_thresholds_of_both_signs():
    thresholds = {255: 0.5312, -256: -0.4987, 0: 0.00104}
    starts = {255: 0.54, -256: -0.54, 0: 0.001}
    brackets = bench.search(step_simulator(thresholds), starts, 0.016, 3, 8)
    for key, (low, high) in brackets.items():
        assert low < thresholds[key] < high
        assert high - low < 2e-4


def test_search_moves_to_a_threshold_outside_the_first_staircase():
    brackets = bench.search(step_simulator({1: 0.075}), {1: 0.0}, 0.016, 3, 8)
    low, high = brackets[1]
    assert low < 0.075 < high


def test_search_fails_when_no_flip_is_reachable():
    with pytest.raises(bench.BenchError, match="no flip"):
        bench.search(step_simulator({1: 5.0}), {1: 0.0}, 0.016, 3, 8)


def test_search_rejects_a_short_answer():
    def simulate(plan):
        return {key: [0] for key in plan}
    with pytest.raises(bench.BenchError):
        bench.search(simulate, {1: 0.0}, 0.016, 3, 8)


def test_line_levels_segments_then_binary():
    assert bench.line_levels(1) == [1] * 8 + [0] * 7 + [1, 0, 0, 0, 0]
    assert bench.line_levels(-1) == [1] * 7 + [0] * 8 + [1] * 5
    assert bench.line_levels(-256) == [0] * 20
    assert bench.line_levels(255) == [1] * 20
    with pytest.raises(bench.BenchError):
        bench.line_levels(256)
    with pytest.raises(bench.BenchError):
        bench.line_levels(0.5)


def test_guess_is_odd_about_minus_half():
    vdd = 1.8
    assert bench.guess(255, vdd) == pytest.approx(255.5 * 2.17e-3)
    assert bench.guess(-256, vdd) == pytest.approx(-255.5 * 2.17e-3)
    assert bench.guess(0, vdd) == pytest.approx(1.085e-3)
    assert bench.guess(1, 1.71) - bench.guess(0, 1.71) == pytest.approx(2.0615e-3)


def test_decision_reads_levels_and_rejects_the_middle():
    assert bench.decision(1.79, 1.8) == 1
    assert bench.decision(0.01, 1.8) == 0
    with pytest.raises(bench.BenchError):
        bench.decision(0.9, 1.8)


def test_figures_reads_the_last_value_and_fails_on_missing_or_garbled():
    text = "gain = 0.5\nnoise line\ngain = 0.6\n"
    assert bench.figures(text, ["gain"]) == {"gain": 0.6}
    with pytest.raises(bench.BenchError, match="droop"):
        bench.figures(text, ["gain", "droop"])
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.figures("gain = 0.5x\n", ["gain"])


def test_staircase_holds_and_steps():
    text = bench.staircase([1e-9, 2e-9], [1.0, 2.0], 0.5)
    values = [float(field) for field in text.split()]
    assert values[:2] == [0.0, 0.5]
    assert values[-1] == 2.0
    times = values[0::2]
    assert times == sorted(times)


def test_crossing_delays_known_answer_and_order():
    step = 1e-12
    times = [k * step for k in range(2001)]
    reference = [0.0 if t < 0.5e-9 else 1.0 for t in times]
    signal = [0.0 if t < 0.8e-9 else 1.0 for t in times]
    delays = bench.crossing_delays(times, reference, signal, 0.5, [(0.0, 2e-9)])
    assert delays[0] == pytest.approx(0.3e-9, abs=2e-12)
    with pytest.raises(bench.BenchError):
        bench.crossing_delays(times, signal, reference, 0.5, [(0.7e-9, 2e-9)])


def test_read_columns_rejects_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-12 1.5 1e-12 2.5\n")
    times, (first, second) = bench.read_columns(good, 2)
    assert times == [0.0, 1e-12]
    assert second == [2.0, 2.5]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(bad, 2)
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "missing.txt", 2)


def test_gain_and_droop_known_answer_and_sign():
    import integ_gain
    high = {"node_p": 1.409, "node_n": 1.403}
    low = {"node_p": 1.403, "node_n": 1.409}
    gain, droop = integ_gain.gain_and_droop(high, low, 0.01, 1.8)
    assert gain == pytest.approx(0.6)
    assert droop == pytest.approx(0.394)
    assert integ_gain.gain_and_droop(high, high, 0.01, 1.8)[0] == pytest.approx(0.0)
    swapped, _ = integ_gain.gain_and_droop(low, high, 0.01, 1.8)
    assert swapped == pytest.approx(-0.6)
    with pytest.raises(ValueError):
        integ_gain.gain_and_droop(high, low, 0.0, 1.8)


def test_op_settings_put_the_error_slicer_threshold_on_the_top_level():
    import integ_op
    settings = integ_op.settings(1.8)
    assert settings["topcode"] == (255, pytest.approx(0.5544, abs=1e-4))
    code, level = settings["toplevel"]
    assert level == 0.4
    lsb = 2.17e-3
    assert abs(bench.guess(code, 1.8) - 0.4) <= lsb / 2


def test_flip_bracket_takes_a_narrow_reversal_as_the_flip_band():
    assert bench.flip_bracket([0.0, 1.0, 1.05, 2.0], [0, 1, 0, 1], tolerance=0.1) == (1.0, 1.05)
    with pytest.raises(bench.BenchError, match="not monotonic"):
        bench.flip_bracket([0.0, 1.0, 1.5, 2.0], [0, 1, 0, 1], tolerance=0.1)


def subckt_ports(path, name):
    lines = (bench.ROOT / "spice" / path).read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return [word for word in words if "=" not in word]


def instance(path, name):
    """Nets of an instance line and its continuations, the cell name last."""
    lines = (bench.ROOT / "spice" / path).read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.split()[:1] == [name])
    words = lines[start].split("$")[0].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_quad_lines_drive_one_channel_of_a_quad():
    text = bench.quad_lines("c", 0, "_odd", inputs=("cinp", "cinn"))
    cell, load = text.splitlines()
    words = cell.split()
    assert words[0] == "xcchannel" and words[-1] == "quad_channel"
    assert words[1:9] == ["cinp", "cinn", "ck_odd", "sa_odd", "rst_odd", "integ_bias", "iunit0", "iunit7"]
    assert words[9:29] == bench.tdac.port_names("c")
    assert words[29] == "cq"
    assert len(words) - 2 == len(subckt_ports("quad_channel.spice", "quad_channel"))
    assert load.split()[:3] == ["xcload", "cq", "ck_odd"]
    assert load.split()[-1] == "tspc"


def test_quad_lines_refuse_the_idle_reference_and_a_missing_one():
    with pytest.raises(bench.BenchError):
        bench.quad_lines("c", bench.IDLE_UNIT)
    with pytest.raises(bench.BenchError):
        bench.quad_lines("c", 8)


def test_unit_lines_load_the_idle_reference_like_a_tdac_reference():
    assert "xspare7 iunit7 iunit7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=44 mult=44" in bench.unit_lines({0, 2})


def test_driven_channel_sits_on_the_mid_ports_of_the_quad():
    quad = subckt_ports("quad.spice", "quad")
    nets = instance("quad_channel.spice", "xquad")
    assert nets[-1] == "quad" and len(nets) - 1 == len(quad)
    placed = dict(zip(quad, nets))
    assert placed["idacp_mid"] == "idacp" and placed["idacn_mid"] == "idacn"
    assert placed["t_mid"] == "q"
    assert {placed[f"idacp_{name}"] for name in ("hi", "lo", "err")} == {"idacp_hi", "idacp_lo", "idacp_err"}
    tdac_nets = instance("quad_channel.spice", "xdac")
    assert tdac_nets[20:22] == ["idacp", "idacn"] and tdac_nets[22] == "iunit"


def test_inner_nets_are_those_of_the_driven_channel_in_the_quad():
    assert bench.inner("c0", "intp") == "xc0channel.xquad.intp_mid"
    text = (bench.ROOT / "spice" / "quad.spice").read_text()
    assert " intp_mid intn_mid " in text
    assert "xinteg_mid " in text


def test_quad_channel_holds_its_tdac_ahead_of_the_quad():
    body = [line.split()[0] for line in (bench.ROOT / "spice" / "quad_channel.spice").read_text().splitlines()
            if line[:1].lower() == "x"]
    assert body[:2] == ["xdac", "xquad"]


def multiplier(line):
    found = [word for word in line.split() if word.startswith("m=")]
    return int(found[0][2:]) if found else 1


@pytest.mark.parametrize("name", ["hi", "lo", "err"])
def test_idle_channels_steer_the_units_and_switches_of_their_code(name):
    lines = (bench.ROOT / "spice" / "quad_channel.spice").read_text().splitlines()
    heading = next(line for line in lines if line.startswith(f"* {name} channel at code "))
    code = int(heading.split()[-1])
    levels = bench.tdac.line_levels(code)
    devices = {line.split()[0]: line for line in lines if line.endswith(f"_{name}") or f"_{name} " in line}
    count = {device: multiplier(line) for device, line in devices.items()}
    assert count[f"xunitp_{name}"] == code + 256
    assert count[f"xunitp_{name}"] + count[f"xunitn_{name}"] == 511
    segments, binary = sum(levels[:15]), sum(levels[15:])
    assert (count[f"xsegp_{name}"], count[f"xbinp_{name}"]) == (segments, binary)
    assert (count[f"xsegn_{name}"], count[f"xbinn_{name}"]) == (15 - segments, 5 - binary)
    assert (count[f"xsegpoff_{name}"], count[f"xbinpoff_{name}"]) == (15 - segments, 5 - binary)
    assert (count[f"xsegnoff_{name}"], count[f"xbinnoff_{name}"]) == (segments, binary)
    on = devices[f"xsegp_{name}"].split()
    assert on[1:4] == [f"idacp_{name}", "vdd", f"drainp_{name}"]
    off = devices[f"xsegpoff_{name}"].split()
    assert off[1:4] == [f"idacp_{name}", "vss", f"drainn_{name}"]
    assert devices[f"xunitp_{name}"].split()[2] == "iunit_idle"


def width(line):
    return next(word for word in line.split() if word.startswith("w="))


@pytest.mark.parametrize("name", ["hi", "lo", "err"])
def test_idle_channels_load_ck_as_the_tdac_does(name):
    tdac = {line.split()[0]: line for line in (bench.ROOT / "spice" / "tdac.spice").read_text().splitlines()
            if line.startswith("x")}
    idle = {line.split()[0]: line for line in (bench.ROOT / "spice" / "quad_channel.spice").read_text().splitlines()
            if line.startswith("x")}
    assert width(idle[f"xckbn_{name}"]) == width(tdac["xckbn"])
    assert width(idle[f"xckbp_{name}"]) == width(tdac["xckbp"])
    passes = [device for device in tdac if device.startswith("xpassn_")]
    assert len(passes) == 20 and multiplier(idle[f"xpassn_{name}"]) == 20
    assert {width(tdac[device]) for device in passes} == {width(idle[f"xpassn_{name}"])}
    assert {width(tdac[device.replace("xpassn_", "xpassp_")]) for device in passes} == {width(idle[f"xpassp_{name}"])}


def test_signoff_netlist_comes_ahead_of_the_parents(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    lines = bench.includes().splitlines()
    assert lines[0] == ".include /run/cells.spice"
    assert [line.rsplit("/", 1)[1] for line in lines[1:]] == ["slicer.spice", "quad_channel.spice", "quad.spice"]
    monkeypatch.delenv("SIGNOFF_NETLIST")
    names = [line.rsplit("/", 1)[1] for line in bench.includes().splitlines()]
    assert names[-3:] == ["slicer.spice", "quad_channel.spice", "quad.spice"] and "integ.spice" in names[:-3]


def test_the_hs_deck_instantiates_the_one_channel_slicer_with_its_ports():
    from drupa4 import aperture
    ports = subckt_ports("slicer.spice", "slicer")
    assert ports[6:8] == ["iunit", "seg0"] and ports[-4:] == ["q", "qb", "vdd", "vss"]
    instances = [line.split() for line in aperture.group_lines("a", 1.8) if line.split()[-1:] == ["slicer"]]
    assert len(instances) == 8
    for words in instances:
        assert len(words) - 2 == len(ports)
        assert words[7].startswith("iunit_") and words[8].startswith("code_")
