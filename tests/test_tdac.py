import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from drupa4 import slicer_deck as bench  # noqa: E402
import tdac_retime  # noqa: E402
from drupa4 import kit, tdac  # noqa: E402

CODES = (-256, -1, 0, 1, 31, 32, 95, 96, 255)


def test_error_known_answer_and_sign():
    assert tdac_retime.error_lsb(1.5e-3, 1.0e-3, 1.0e-3, 2.0e-3) == pytest.approx(0.5)
    assert tdac_retime.error_lsb(1.0e-3, 1.5e-3, 1.0e-3, 2.0e-3) == pytest.approx(-0.5)
    assert tdac_retime.error_lsb(3.0e-3, 1.0e-3, 1.0e-3, 1.5e-3) == pytest.approx(4.0)


def test_error_refuses_an_empty_or_reversed_lsb():
    with pytest.raises(bench.BenchError):
        tdac_retime.error_lsb(1.0e-3, 1.0e-3, 2.0e-3, 2.0e-3)
    with pytest.raises(bench.BenchError):
        tdac_retime.error_lsb(1.0e-3, 1.0e-3, 2.0e-3, 1.0e-3)


def test_lead_times_put_each_line_inside_the_window_before():
    leads = tdac_retime.lead_times(4, {"seg7": 0.15e-9, "bin0": 0.35e-9})
    assert leads["seg7"] == pytest.approx(0.6e-9)
    assert leads["bin0"] == pytest.approx(0.4e-9)
    for lead in leads.values():
        arrival = bench.change_time(4) - lead
        assert bench.window_end(3) - bench.PERIOD / 2 < arrival < bench.window_end(3)


def changed_lines(before, after):
    return {line for line, old, new in zip(tdac.LINES, tdac.line_levels(before), tdac.line_levels(after))
            if old != new}


def test_skewed_steps_move_exactly_the_changing_lines():
    assert set(tdac_retime.SIGN_STEP) == changed_lines(-1, 0) == {"seg7", *(f"bin{b}" for b in range(5))}
    assert set(tdac_retime.SEGMENT_STEP) == changed_lines(31, 32) == {"seg8", *(f"bin{b}" for b in range(5))}
    assert set(tdac_retime.WIDE) == changed_lines(0, 32) == {"seg8"}


def test_skewed_steps_lead_with_their_segment():
    for arrivals, segment in ((tdac_retime.SIGN_STEP, "seg7"), (tdac_retime.SEGMENT_STEP, "seg8")):
        assert arrivals[segment] == min(arrivals.values())
        assert sorted(arrivals.values())[1] > arrivals[segment]
        assert max(arrivals.values()) < bench.PERIOD / 2


def test_code_lines_skew_only_the_named_lines():
    text = bench.code_lines("tt", "c", [-1, 0], early={"seg7": 0.2e-9})
    rows = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    assert len(rows) == 20
    seg7 = rows["vlinecseg7"].split("pwl(")[1].rstrip(")").split()
    bin0 = rows["vlinecbin0"].split("pwl(")[1].rstrip(")").split()
    # points: rest, then each code's step as (before, after) pairs
    assert float(seg7[8]) == pytest.approx(float(bin0[8]) - 0.2e-9)
    assert float(seg7[7]) == pytest.approx(0.0) and float(seg7[9]) == pytest.approx(1.8)
    assert float(bin0[7]) == pytest.approx(1.8) and float(bin0[9]) == pytest.approx(0.0)
    with pytest.raises(bench.BenchError):
        bench.code_lines("tt", "c", [0], early={8: 0.2e-9})
    with pytest.raises(bench.BenchError):
        bench.code_lines("tt", "c", [0, 256])


@pytest.mark.parametrize("code, segments, binary", [
    (-256, 0, [0, 0, 0, 0, 0]),
    (-1, 7, [1, 1, 1, 1, 1]),
    (0, 8, [0, 0, 0, 0, 0]),
    (31, 8, [1, 1, 1, 1, 1]),
    (32, 9, [0, 0, 0, 0, 0]),
    (255, 15, [1, 1, 1, 1, 1]),
    (-106, 4, [0, 1, 1, 0, 1]),
])
def test_line_levels_known_answers(code, segments, binary):
    levels = tdac.line_levels(code)
    assert levels == [1] * segments + [0] * (15 - segments) + binary
    # units steered to idacp
    assert 32 * sum(levels[:15]) + sum(bit << b for b, bit in enumerate(levels[15:])) == code + 256


@pytest.mark.parametrize("code", [256, -257, 1.0, True, "0"])
def test_line_levels_refuse_a_code_out_of_range(code):
    with pytest.raises((ValueError, TypeError)):
        tdac.line_levels(code)


def differential_units(tmp_path, codes):
    """Units steered to idacp less those to idacn at each code, from one operating point a code."""
    vdd = kit.CORNERS["tt"].vdd
    lines = ["tdac codes", kit.header("tt"), f".include {ROOT / 'spice' / 'tdac.spice'}", f"vdd vdd 0 {vdd}",
             "vck ck 0 0", "vp idacp 0 0.4", "vn idacn 0 0.4", "iref 0 iunit 15u"]
    lines += [f"v{line} {line} 0 0" for line in tdac.LINES]
    lines += ["xdac " + " ".join(tdac.LINES) + " idacp idacn iunit ck vdd 0 tdac", ".control"]
    for code in codes:
        lines += [f"alter v{line} dc = {level * vdd}" for line, level in zip(tdac.LINES, tdac.line_levels(code))]
        lines += ["op", f"echo code {code} $&i(vp) $&i(vn)"]
    lines += [".endc", ".end", ""]
    deck = tmp_path / "codes.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "drupa4" / "ngspice")))
    assert result.returncode == 0, result.stdout + result.stderr
    rows = {int(code): (-float(p), -float(n)) for code, p, n in
            re.findall(r"^code (\S+) (\S+) (\S+)$", result.stdout, re.MULTILINE)}
    assert sorted(rows) == sorted(codes)
    return rows


def test_segmented_codes_steer_two_k_plus_one_units(tmp_path):
    rows = differential_units(tmp_path, CODES)
    totals = [p + n for p, n in rows.values()]
    unit = totals[0] / 511
    assert max(totals) - min(totals) < 0.002 * totals[0]
    for code, (p, n) in rows.items():
        assert (p - n) / unit == pytest.approx(2 * code + 1, abs=0.02 * abs(2 * code + 1) + 0.05), code


def latch_run(tmp_path, corner, sources, measures):
    """One tdac with idacp and idacn at 0.4 V, ck low for the first 1.475 ns and then a 1 ns clock."""
    vdd = kit.corner_named(corner).vdd
    lines = ["tdac line latches", kit.header(corner), f".include {ROOT / 'spice' / 'tdac.spice'}",
             f"vdd vdd 0 {vdd}", "vp idacp 0 0.4", "vn idacn 0 0.4", "iref 0 iunit 15u",
             f"vck ck 0 pulse(0 {vdd} 1.475n 50p 50p 450p 1n)"]
    for line in tdac.LINES:
        if line in sources:
            points = " ".join(f"{time}n {level * vdd:.4g}" for time, level in sources[line])
            lines += [f"v{line} {line}_source 0 pwl({points})", f"r{line} {line}_source {line} 1k"]
        else:
            lines.append(f"v{line} {line} 0 0")
    lines += ["xdac " + " ".join(tdac.LINES) + " idacp idacn iunit ck vdd 0 tdac", ".tran 1p 4.6n", ".control",
              "run", *measures, ".endc", ".end", ""]
    deck = tmp_path / f"latch_{corner}.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "drupa4" / "ngspice")))
    assert result.returncode == 0, result.stdout + result.stderr
    return vdd, bench.figures(result.stdout, [measure.split()[2] for measure in measures])


def test_line_reaches_both_switches_in_the_reset_half_at_ss(tmp_path):
    # seg0 rises and falls at the middle of a reset half; ck rises through vdd/2 at 2.5 and 3.5 ns
    sources = {"seg0": [(0, 0), (2.225, 0), (2.275, 1), (3.225, 1), (3.275, 0)]}
    half = kit.corner_named("ss").vdd / 2
    measures = [f"meas tran held_up when v(xdac.held_seg0)={half} rise=1",
                f"meas tran inverse_down when v(xdac.inverse_seg0)={half} fall=1",
                f"meas tran held_down when v(xdac.held_seg0)={half} fall=1",
                f"meas tran inverse_up when v(xdac.inverse_seg0)={half} rise=1"]
    _, found = latch_run(tmp_path, "ss", sources, measures)
    assert 2.25e-9 < found["held_up"] < found["inverse_down"] < 2.45e-9
    assert 3.25e-9 < found["held_down"] < found["inverse_up"] < 3.45e-9


def test_held_lines_keep_their_levels_while_the_inputs_toggle_at_ff_hot(tmp_path):
    # bin0 held high and seg14 held low through the window from 3.5 to 3.975 ns, each line toggling inside it
    sources = {"bin0": [(0, 1), (3.53, 1), (3.58, 0), (3.93, 0), (3.96, 1)],
               "seg14": [(0, 0), (3.53, 0), (3.58, 1), (3.93, 1), (3.96, 0)]}
    measures = ["meas tran high_min min v(xdac.held_bin0) from=3.5n to=3.975n",
                "meas tran low_max max v(xdac.held_seg14) from=3.5n to=3.975n",
                "meas tran inverse_high_max max v(xdac.inverse_bin0) from=3.5n to=3.975n",
                "meas tran inverse_low_min min v(xdac.inverse_seg14) from=3.5n to=3.975n"]
    vdd, found = latch_run(tmp_path, "ff_hot_1v89", sources, measures)
    assert found["high_min"] > 0.9 * vdd
    assert found["low_max"] < 0.1 * vdd
    assert found["inverse_high_max"] < 0.05 * vdd
    assert found["inverse_low_min"] > 0.95 * vdd


# Listed miss. This deck holds idacp and idacn at ideal sources and ends its window on ck's falling
# edge, so its carry follows the latch edges' charge. With equal pass devices it read 0.64 LSB at
# tt, 0.39 LSB with the window closed 30 ps later and 1.03 LSB with it opened 50 ps earlier and
# closed 100 ps later, where the dac bench's clocked carry read 1.27 LSB. With the pass nfets at
# 0.72 um it reads 0.36 LSB, and the dac bench 0.98 LSB.
@pytest.mark.xfail(strict=True, reason="the deck's carry moves against the dac bench's clocked carry")
def test_window_charge_steps_by_about_one_lsb_across_the_midscale_carry(tmp_path):
    # charge steered in one window with the lines held
    vdd = kit.CORNERS["tt"].vdd
    lines = ["tdac window charge", kit.header("tt"), f".include {ROOT / 'spice' / 'tdac.spice'}",
             f"vdd vdd 0 {vdd}", "vp idacp 0 0.4", "vn idacn 0 0.4", "iref 0 iunit 15u",
             f"vck ck 0 pulse(0 {vdd} 1.475n 50p 50p 450p 1n)"]
    lines += [f"v{line} {line} 0 0" for line in tdac.LINES]
    lines += ["xdac " + " ".join(tdac.LINES) + " idacp idacn iunit ck vdd 0 tdac", ".control"]
    codes = (-33, -1, 0, 33)
    for code in codes:
        lines += [f"alter v{line} dc = {level * vdd}" for line, level in zip(tdac.LINES, tdac.line_levels(code))]
        lines += ["tran 2p 4.1n", "meas tran qp integ i(vp) from=3.5n to=4.0n",
                  "meas tran qn integ i(vn) from=3.5n to=4.0n", f"echo code {code} $&qp $&qn"]
    lines += [".endc", ".end", ""]
    deck = tmp_path / "window.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "drupa4" / "ngspice")))
    assert result.returncode == 0, result.stdout + result.stderr
    charge = {int(code): float(n) - float(p) for code, p, n in
              re.findall(r"^code (\S+) (\S+) (\S+)$", result.stdout, re.MULTILINE)}
    assert sorted(charge) == sorted(codes)
    lsb = (charge[33] - charge[-33]) / 66
    assert lsb == pytest.approx(2 * 0.34e-6 * 0.5e-9, rel=0.25)
    assert 0.5 < (charge[0] - charge[-1]) / lsb < 1.1
