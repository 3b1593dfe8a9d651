import numpy as np
import pytest

from drupa4 import channel, pulse


@pytest.fixture(scope="module")
def long_route(tmp_path_factory):
    folder = tmp_path_factory.mktemp("long")
    freq, response = channel.ac_response("long", 0, 40e9, 4001, folder=folder)
    time, output = channel.pulse_transient("long", stop=10e-9, folder=folder)
    return freq, response, time, output


def test_transient_pulse_matches_fft_of_ac(long_route):
    freq, response, time, output = long_route
    fft_time, fft_output = pulse.pulse_response(freq, response)
    fft_peak = np.argmax(fft_output)
    peak = np.argmax(output)
    assert output[peak] == pytest.approx(fft_output[fft_peak], rel=0.005)
    assert time[peak] == pytest.approx(fft_time[fft_peak], abs=2e-12)
    assert np.max(np.abs(np.interp(time, fft_time, fft_output) - output)) < 0.01 * output[peak]


def test_long_pulse_peaks_after_the_route_delay(long_route):
    _, _, time, output = long_route
    assert 1.5e-9 < time[np.argmax(output)] < 2.0e-9
    assert 0.4 < np.max(output) < 0.8


@pytest.mark.parametrize("route, delay", [("short", 0.5e-9), ("long", 1.5e-9)])
def test_loss_rises_smoothly_and_delay_holds(tmp_path, route, delay):
    freq, response = channel.ac_response(route, 10e6, 10e9, 50, sweep="dec", folder=tmp_path)
    loss = -20 * np.log10(np.abs(response))
    assert np.all(np.diff(loss) > 0)
    at = {f: np.interp(f, freq, loss) for f in (1e9, 4e9)}
    assert 2.0 < at[4e9] / at[1e9] < 4.0

    phase = np.unwrap(np.angle(response))
    assert -np.interp(1e9, freq, phase) / (2 * np.pi * 1e9) == pytest.approx(delay, abs=5e-12)


def test_unknown_route_raises():
    with pytest.raises(ValueError):
        channel.netlist("nokit")


def test_failing_deck_raises(tmp_path):
    with pytest.raises(RuntimeError):
        channel.run_ngspice("broken deck\nr1 a 0 1k\nxmissing a 0 nosuchsubcircuit\n.op\n.end\n", tmp_path)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 2 3\n4 nan 6\n", "1 2\n3 4\n"])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_complex(path)


def test_missing_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_complex(tmp_path / "absent.txt")
