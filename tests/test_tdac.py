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
from drupa4 import kit  # noqa: E402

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


def test_lead_times_put_each_bit_inside_the_window_before():
    leads = tdac_retime.lead_times(4, {8: 0.15e-9, 0: 0.35e-9})
    assert leads[8] == pytest.approx(0.6e-9)
    assert leads[0] == pytest.approx(0.4e-9)
    for lead in leads.values():
        arrival = bench.change_time(4) - lead
        assert bench.window_end(3) - bench.PERIOD / 2 < arrival < bench.window_end(3)


def test_skewed_steps_lead_with_their_top_bit():
    for arrivals in (tdac_retime.SIGN_STEP, tdac_retime.SEGMENT_STEP):
        top = max(arrivals)
        assert arrivals[top] == min(arrivals.values())
        assert max(arrivals.values()) < bench.PERIOD / 2


def differential_units(tmp_path, codes):
    """Units steered to idacp less those to idacn at each code, from one operating point a code."""
    vdd = kit.CORNERS["tt"].vdd
    lines = ["tdac codes", kit.header("tt"), f".include {ROOT / 'spice' / 'tdac.spice'}", f"vdd vdd 0 {vdd}",
             "vck ck 0 0", "vp idacp 0 0.4", "vn idacn 0 0.4", "iref 0 iunit 15u"]
    lines += [f"vcode{k} code{k} 0 0" for k in range(9)]
    lines += ["xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 idacp idacn iunit ck vdd 0 tdac", ".control"]
    for code in codes:
        lines += [f"alter vcode{k} dc = {bit * vdd}" for k, bit in enumerate(bench.code_bits(code))]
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
