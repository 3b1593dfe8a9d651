"""Block measurements of one corner, as the transistor benches hand them to the model."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drupa4.model import latch

CORNERS = ("tt", "ss", "ff")
ROUTES = ("long", "short")
CODES = 16
APERTURE_POINTS = 16
TOP_FREQUENCY = 20e9
# one period of the measured grid, 1 us, holds twice the pulse span that the model sums
LARGEST_FREQUENCY_STEP = 1e6
DC_SPAN = 0.6
LOW_FREQUENCY_STEP = 0.1


@dataclass
class Blocks:
    corner: str
    vdd: float
    freq: np.ndarray
    channels: dict
    ctle: np.ndarray
    dc_input: np.ndarray
    dc_output: np.ndarray
    dc_code: int
    aperture_offsets: np.ndarray
    aperture: np.ndarray
    impulse_width: float
    bias: float
    lsb: float
    zero: float
    cubic: float
    dac_codes: tuple
    dac_thresholds: np.ndarray
    short_residual: float
    source: str


def _field(record, path):
    value = record
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ValueError(f"block measurements have no {path}")
        value = value[key]
    return value


def _number(record, path, positive=False):
    value = _field(record, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{path} must be positive, not {value}")
    return float(value)


def _vector(record, path, length=None):
    value = _field(record, path)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{path} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{path} must be a list of at least two numbers")
    if length is not None and array.size != length:
        raise ValueError(f"{path} holds {array.size} values, not {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{path} holds a non-finite value")
    return array


def _complex(record, path, length):
    return _vector(record, f"{path}.re", length) + 1j * _vector(record, f"{path}.im", length)


def _low_end(path, response):
    """The value at 0 Hz must continue the response, because the pulse's area comes from it.

    A coupling capacitor's zero at 0 Hz would spread its charge over the whole
    FFT window as a baseline under every cursor.
    """
    if abs(abs(response[0]) - abs(response[1])) > LOW_FREQUENCY_STEP * abs(response[1]):
        raise ValueError(f"{path} at 0 Hz does not continue its first frequency point")
    return response


def _frequency_grid(record):
    freq = _vector(record, "freq_hz")
    step = np.diff(freq)
    if freq[0] != 0:
        raise ValueError(f"freq_hz must start at 0 Hz, not {freq[0]:g}")
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0]:
        raise ValueError("freq_hz is not a uniform rising grid")
    if step[0] > LARGEST_FREQUENCY_STEP * (1 + 1e-9) or freq[-1] < TOP_FREQUENCY * (1 - 1e-9):
        raise ValueError(f"freq_hz must reach {TOP_FREQUENCY:g} Hz in steps of at most {LARGEST_FREQUENCY_STEP:g} Hz")
    return freq


def _source(record, corner):
    """The source as text, from a string or from the command, corner and netlist that made the file."""
    source = _field(record, "source")
    if isinstance(source, dict):
        parts = [source.get(key) for key in ("command", "corner", "netlist")]
        if not all(isinstance(part, str) and part.strip() for part in parts):
            raise ValueError("source must give the command, corner and netlist that made the file")
        if parts[1] != corner:
            raise ValueError(f"source names corner {parts[1]!r} in a file of corner {corner!r}")
        return f"{parts[2]} at {parts[1]}, {parts[0]}"
    if not isinstance(source, str) or not source.strip():
        raise ValueError("source must name the command and corner that made the file")
    return source


def validate(record):
    """Blocks from a decoded JSON record, or ValueError naming the first fault."""
    if not isinstance(record, dict):
        raise ValueError("block measurements must be a JSON object")
    corner = _field(record, "corner")
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    source = _source(record, corner)

    freq = _frequency_grid(record)
    channels = {route: _low_end(f"channel.{route}", _complex(record, f"channel.{route}", freq.size))
                for route in ROUTES}

    codes = _field(record, "ctle.codes")
    if codes != list(range(CODES)):
        raise ValueError(f"ctle.codes must be 0 to {CODES - 1} in order")
    ctle = []
    for part in ("re", "im"):
        rows = _field(record, f"ctle.{part}")
        if not isinstance(rows, list) or len(rows) != CODES:
            raise ValueError(f"ctle.{part} must hold one row a code")
        ctle.append([_vector({"row": row}, "row", freq.size) for row in rows])
    ctle = np.array(ctle[0]) + 1j * np.array(ctle[1])
    for code, response in enumerate(ctle):
        _low_end(f"ctle code {code}", response)

    dc_input = _vector(record, "ctle_dc.input_v")
    dc_output = _vector(record, "ctle_dc.output_v", dc_input.size)
    if np.any(np.diff(dc_input) <= 0) or dc_input[0] > -DC_SPAN or dc_input[-1] < DC_SPAN:
        raise ValueError(f"ctle_dc.input_v must rise through at least -{DC_SPAN} to +{DC_SPAN} V")
    dc_code = _field(record, "ctle_dc.code")
    if dc_code not in range(CODES) or isinstance(dc_code, bool):
        raise ValueError(f"ctle_dc.code {dc_code!r} is not a CTLE code")

    offsets = _vector(record, "aperture.offset_s", APERTURE_POINTS)
    aperture = _vector(record, "aperture.hs_per_s", APERTURE_POINTS)
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("aperture.offset_s must rise")

    dac_codes = _field(record, "dac.codes")
    if dac_codes != list(latch.TRANSFER_CODES):
        raise ValueError(f"dac.codes must be {', '.join(map(str, latch.TRANSFER_CODES))} in that order")
    dac_thresholds = _vector(record, "dac.threshold_v", len(dac_codes))
    lsb, cubic = latch.fit_transfer(dac_codes, dac_thresholds)

    return Blocks(
        corner=corner,
        vdd=_number(record, "vdd", positive=True),
        freq=freq,
        channels=channels,
        ctle=ctle,
        dc_input=dc_input,
        dc_output=dc_output,
        dc_code=int(dc_code),
        aperture_offsets=offsets,
        aperture=aperture,
        impulse_width=_number(record, "aperture.impulse_width_s", positive=True),
        bias=_number(record, "aperture.bias_v"),
        lsb=lsb,
        zero=_number(record, "dac.zero_v"),
        cubic=cubic,
        dac_codes=tuple(dac_codes),
        dac_thresholds=dac_thresholds,
        short_residual=_number(record, "short_residual"),
        source=source,
    )


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no block measurements at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    return validate(record)
