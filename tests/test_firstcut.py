from pathlib import Path

import numpy as np
import pytest

from drupa4 import firstcut

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.linspace(0, 500e9, 100001)
FLAT = np.ones_like(FREQ, dtype=complex)
UI = 500e-12
SWING = firstcut.SWING


def echo(size, delay=UI):
    return 1 + size * np.exp(-2j * np.pi * FREQ * delay)


def test_channel_without_isi_gives_two_thirds_of_the_outer_level():
    choice = firstcut.choose(FREQ, FLAT, [FLAT], edge=0)
    assert choice.outer_level == pytest.approx(SWING, rel=0.005)
    for eye in choice.eyes:
        assert eye == pytest.approx(2 / 3 * choice.outer_level, rel=0.01)
    upper, middle, lower = choice.threshold_volts
    assert middle == pytest.approx(0, abs=1e-9)
    assert upper == pytest.approx(2 / 3 * choice.outer_level, rel=1e-9)
    assert lower == pytest.approx(-2 / 3 * choice.outer_level, rel=1e-9)
    assert choice.thresholds == (158, 0, -158)
    assert choice.sample_time == pytest.approx(UI / 2, abs=1e-12)


@pytest.mark.parametrize("size", [0.05, -0.08])
def test_one_post_cursor_costs_twice_its_size(size):
    clean = firstcut.choose(FREQ, FLAT, [FLAT], edge=0)
    dirty = firstcut.choose(FREQ, FLAT, [echo(size)], edge=0)
    assert clean.eyes[1] - dirty.eyes[1] == pytest.approx(2 * abs(size) * SWING, abs=1e-3)
    assert dirty.outer_level == pytest.approx(clean.outer_level, rel=1e-3)


def test_sampling_time_follows_the_channel_delay():
    delay = 1.0e-9
    choice = firstcut.choose(FREQ, np.exp(-2j * np.pi * FREQ * delay), [FLAT], edge=0)
    assert choice.sample_time == pytest.approx(delay + UI / 2, abs=1e-12)


def test_thresholds_scale_with_the_dac_step():
    choice = firstcut.choose(FREQ, FLAT, [FLAT], edge=0, lsb=4e-3)
    assert choice.thresholds == (83, 0, -83)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_code_is_picked_first_or_last(reverse):
    sizes = 0.01 * np.arange(1, 17)
    if reverse:
        sizes = sizes[::-1]
    choice = firstcut.choose(FREQ, FLAT, [echo(size) for size in sizes], edge=0)
    assert choice.code == (15 if reverse else 0)
    assert choice.worst_eyes[choice.code] == pytest.approx(max(choice.worst_eyes))
    assert np.all(np.diff(choice.worst_eyes) > 0) == reverse


@pytest.mark.parametrize("levels, smallest", [((-1, -0.4, 0.3, 1), 2), ((-1, -0.3, 0.4, 1), 0)])
def test_worst_eye_is_the_smallest_of_three(levels, smallest):
    choice = firstcut.choose(FREQ, FLAT, [FLAT], edge=0, levels=levels)
    assert int(np.argmin(choice.eyes)) == smallest
    assert choice.worst_eyes[0] == pytest.approx(min(choice.eyes))
    assert choice.eyes[smallest] == pytest.approx(0.6 * SWING, rel=0.01)


@pytest.mark.parametrize("channel_response, ctle_responses", [
    (FLAT, [FLAT[:-1]]),
    (FLAT[:-1], [FLAT]),
    (np.where(FREQ > 5e9, np.nan, 1.0), [FLAT]),
    (FLAT, []),
    (FLAT, FLAT),
])
def test_garbled_input_raises(channel_response, ctle_responses):
    with pytest.raises(ValueError):
        firstcut.choose(FREQ, channel_response, ctle_responses)


def test_stand_in_deck_runs_and_reads_back(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    load = "cloadp outp 0 100f\ncloadn outn 0 100f"
    freq, channel_response, ctle_responses = firstcut.run_ac(
        tmp_path, header, ROOT / "benches" / "beh" / "ctle_beh.spice", route="long",
        term="rx_term_beh", ctle="ctle_beh", bias=None, load=load, codes=[0, 15], points=200)
    assert ctle_responses.shape == (2, freq.size)
    nyquist = np.argmin(np.abs(freq - 1e9))
    assert 20 * np.log10(abs(channel_response[nyquist])) == pytest.approx(-8.0, abs=0.5)
    assert abs(ctle_responses[0][0]) == pytest.approx(0.8, rel=0.01)
    assert abs(ctle_responses[1][nyquist]) > 2 * abs(ctle_responses[0][nyquist])


def test_missing_netlist_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(FileNotFoundError):
        firstcut.run_ac(tmp_path, header, tmp_path / "absent.spice", bias=None)
