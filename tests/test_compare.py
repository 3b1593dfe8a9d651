import numpy as np
import pytest

from drupa4 import compare, lane, transmitter

VDD = 1.8
PERIOD = 4e-9
STEP = 50e-12


def demux_waves(received, loads, swap_bits=False, swap_phases=False, err_flip=None):
    """Waveforms of an ideal pair of demultiplexers loading eight symbols a clk250 period."""
    time = STEP * np.arange(round(loads * PERIOD / STEP))
    load_index = np.minimum(np.floor(time / PERIOD + 1e-9).astype(int), loads - 1)
    clk250 = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    waves = {"time": time, "clk250": clk250}
    rows_even = np.zeros((loads, 8), dtype=int)
    rows_odd = np.zeros((loads, 8), dtype=int)
    for n in range(loads):
        for j in range(4):
            first, second = received[8 * n + 2 * j], received[8 * n + 2 * j + 1]
            if swap_phases:
                first, second = second, first
            for rows, level in ((rows_even, first), (rows_odd, second)):
                msb, lsb = transmitter.LEVEL_BITS[level]
                if swap_bits:
                    msb, lsb = lsb, msb
                rows[n, 2 * j], rows[n, 2 * j + 1] = lsb, msb
    for i in range(8):
        waves[f"data_e{i}"] = VDD * rows_even[load_index, i]
        waves[f"data_o{i}"] = VDD * rows_odd[load_index, i]
    err_e = rows_even[:, 7].copy()
    err_o = rows_odd[:, 7].copy()
    if err_flip is not None:
        err_e[err_flip] ^= 1
    waves["err_e"] = VDD * err_e[load_index]
    waves["err_o"] = VDD * err_o[load_index]
    return waves


def stream(offset, loads=24):
    sent = transmitter.symbols(170)
    received = np.array([sent[i - offset] if 0 <= i - offset < sent.size else -3
                         for i in range(8 * loads)])
    return sent, received


@pytest.mark.parametrize("offset", [5, 12])
def test_clean_stream(offset):
    sent, received = stream(offset)
    result = compare.compare(demux_waves(received, 24), VDD, sent)
    assert (result.symbol_errors, result.symbols, result.err_mismatches) == (0, 127, 0)
    assert result.offset == offset


def test_planted_symbol_error_counted_once():
    sent, received = stream(7)
    received = received.copy()
    received[7 + 32 + 40] = -received[7 + 32 + 40]
    result = compare.compare(demux_waves(received, 24), VDD, sent)
    assert result.symbol_errors == 1
    assert result.offset == 7


def test_error_before_compared_symbols_is_not_counted():
    sent, received = stream(7)
    received = received.copy()
    received[7 + 10] = -received[7 + 10]
    assert compare.compare(demux_waves(received, 24), VDD, sent).symbol_errors == 0


def caught(waves, sent):
    try:
        return compare.compare(waves, VDD, sent).symbol_errors > 20
    except ValueError:
        return True


def test_swapped_gray_bits_are_caught():
    sent, received = stream(6)
    assert caught(demux_waves(received, 24, swap_bits=True), sent)


def test_wrong_even_odd_order_is_caught():
    sent, received = stream(6)
    assert caught(demux_waves(received, 24, swap_phases=True), sent)


def test_error_slicer_mismatch_counted():
    sent, received = stream(6)
    assert compare.compare(demux_waves(received, 24, err_flip=[10]), VDD, sent).err_mismatches == 1
    assert compare.compare(demux_waves(received, 24, err_flip=[1]), VDD, sent).err_mismatches == 0


def test_no_alignment_raises():
    sent, _ = stream(0)
    rng = np.random.default_rng(3)
    noise = rng.choice([-3, -1, 1, 3], size=8 * 24)
    with pytest.raises(ValueError, match="no alignment"):
        compare.compare(demux_waves(noise, 24), VDD, sent)


def test_short_stream_raises():
    sent, received = stream(0, loads=10)
    with pytest.raises(ValueError):
        compare.compare(demux_waves(received, 10), VDD, sent)


def test_missing_vector_raises():
    sent, received = stream(5)
    waves = demux_waves(received, 24)
    del waves["data_o3"]
    with pytest.raises(ValueError, match="data_o3"):
        compare.compare(waves, VDD, sent)


def test_clock_that_never_falls_raises():
    sent, received = stream(5)
    waves = demux_waves(received, 24)
    waves["clk250"] = np.full_like(waves["time"], VDD)
    with pytest.raises(ValueError):
        compare.compare(waves, VDD, sent)


def write_wrdata(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[n] for n in names)):
            handle.write(" ".join(f"{v:.6e}" for v in row) + "\n")


def test_waveform_file_round_trip(tmp_path):
    sent, received = stream(9)
    path = tmp_path / "lane.dat"
    write_wrdata(path, demux_waves(received, 24))
    result = compare.compare(lane.read_waveforms(path), VDD, sent)
    assert (result.symbol_errors, result.offset) == (0, 9)


def test_garbled_waveform_file_raises(tmp_path):
    sent, received = stream(9)
    path = tmp_path / "lane.dat"
    write_wrdata(path, demux_waves(received, 24))
    lines = path.read_text().splitlines()
    lines[200] = lines[200][: len(lines[200]) // 2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        lane.read_waveforms(path)
    lines[200] = lines[201].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        lane.read_waveforms(path)
    with pytest.raises(FileNotFoundError):
        lane.read_waveforms(tmp_path / "absent.dat")
