"""rx_ctrl under Icarus through cocotb: tdac lines, the build, the case runs, the training trace and its settling."""

import json
import resource
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from drupa4 import cores, tdac
from drupa4.model import frontend, latch, statistics

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "cocotb"
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "rtl" / "cocotb"
TOP = "rx_ctrl"
STATES = ("RESET", "TRIM", "LEVEL", "SCAN", "ADAPT", "FAIL")
ADAPT = STATES.index("ADAPT")
DATA_CHANNELS = (0, 1, 2, 4, 5, 6)
TOLERANCE = 8e-3
WORDS = 12000
SEGMENTS = tdac.SEGMENTS
BINARY_BITS = tdac.BINARY
SEGMENT_UNITS = 1 << BINARY_BITS
MIDSCALE = -tdac.LOWEST


def tdac_lines(code):
    """Segment and binary lines of a signed code as integers, segment k and bit b in bit k and b."""
    levels = tdac.line_levels(code)
    segments = sum(level << k for k, level in enumerate(levels[:SEGMENTS]))
    binary = sum(level << b for b, level in enumerate(levels[SEGMENTS:]))
    return segments, binary


def line_code(segments, binary):
    """Signed code of the units that a tdac steers to idacp from its lines: 32 a segment and the binary units.

    ValueError when the segment lines are not a thermometer or a value does not fit its lines.
    """
    for name, value, width in (("segment", segments, SEGMENTS), ("binary", binary, BINARY_BITS)):
        if isinstance(value, bool) or int(value) != value or not 0 <= value < 1 << width:
            raise ValueError(f"{name} lines {value!r} do not fit {width} bits")
    segments, binary = int(segments), int(binary)
    if segments & (segments + 1):
        raise ValueError(f"segment lines {segments:015b} are not a thermometer")
    return SEGMENT_UNITS * segments.bit_length() + binary - MIDSCALE


def cpu_seconds():
    """CPU time of this process and of every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def sources():
    return [ROOT / "rtl" / name for name in (ROOT / "rtl" / "rx_ctrl.f").read_text().split()]


def build(folder=BUILD):
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    with cores.slot():
        get_runner("icarus").build(sources=sources(), hdl_toplevel=TOP, build_dir=folder, timescale=("1ps", "1ps"),
                                   build_args=["-g2012"], always=True, log_file=folder / "build.log")
    return folder


def run(built, module, test_dir, parameters, cases=None, environment=None, seed=1):
    """One cocotb run of a test module on a parameter set; returns the JUnit file of its results."""
    from cocotb_tools.runner import get_runner

    # the runner hands the simulator this process's sys.path, not PYTHONPATH
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.append(path)
    test_dir = Path(test_dir).resolve()
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    results.unlink(missing_ok=True)
    settings = {"RX_CTRL_PARAMETERS": str(Path(parameters).resolve())}
    settings.update(environment or {})
    with cores.slot():
        get_runner("icarus").test(
            test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=Path(built).resolve(),
            test_dir=test_dir, extra_env=settings, test_filter=cases, seed=seed, results_xml=str(results),
            log_file=test_dir / "test.log")
    return results


def count(results):
    """Cases run and failed, from a JUnit file."""
    results = Path(results)
    if not results.is_file():
        raise RuntimeError(f"{results} was not written")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    ran = failed = 0
    for case in cases:
        ran += 1
        failed += any(child.tag in ("failure", "error") for child in case)
    if ran == 0:
        raise RuntimeError(f"{results} lists no case")
    return ran, failed


def parameter_sets(folder=CASES):
    """Parameter sets from block measurements where any exist, otherwise the synthetic ones."""
    sets = sorted(Path(folder).glob("frontend_*.json"))
    measured = [path for path in sets if not path.stem.startswith("frontend_synthetic_")]
    return measured or sets


def synthetic(parameters):
    return parameters.source.startswith("synthetic")


@dataclass
class Trace:
    """rx_ctrl sampled once a word clock from the start bit: state, CTLE code, the codes of its lines, Lt and Lb."""
    corner: str
    route: str
    state: np.ndarray
    ctle: np.ndarray
    codes: np.ndarray
    top: np.ndarray
    bottom: np.ndarray

    @property
    def words(self):
        return self.state.size


def validate_trace(record):
    if not isinstance(record, dict):
        raise ValueError("a trace must be a JSON object")
    for key in ("corner", "route"):
        if not isinstance(record.get(key), str) or not record[key]:
            raise ValueError(f"trace has no {key}")
    arrays = {}
    for key in ("state", "ctle", "codes", "top", "bottom"):
        if key not in record:
            raise ValueError(f"trace has no {key}")
        try:
            arrays[key] = np.asarray(record[key], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"trace {key} is not an array of numbers") from None
        if not np.all(np.isfinite(arrays[key])):
            raise ValueError(f"trace {key} holds a non-finite value")
    words = arrays["state"].size
    if words == 0 or arrays["state"].ndim != 1:
        raise ValueError("trace holds no word")
    for key in ("ctle", "top", "bottom"):
        if arrays[key].shape != (words,):
            raise ValueError(f"trace {key} has shape {arrays[key].shape}, not ({words},)")
    if arrays["codes"].shape != (words, len(frontend.CHANNELS)):
        raise ValueError(f"trace codes have shape {arrays['codes'].shape}, not ({words}, {len(frontend.CHANNELS)})")
    for key in ("state", "ctle", "codes"):
        if np.any(arrays[key] != np.round(arrays[key])):
            raise ValueError(f"trace {key} holds a value that is not an integer")
    if arrays["state"].min() < 0 or arrays["state"].max() >= len(STATES):
        raise ValueError("trace state holds an unknown state")
    if arrays["ctle"].min() < 0 or arrays["ctle"].max() >= frontend.CTLE_CODES:
        raise ValueError("trace ctle holds a code outside 0 to 15")
    low, high = frontend.CODE_LIMITS
    if arrays["codes"].min() < low or arrays["codes"].max() > high:
        raise ValueError(f"trace codes lie outside {low} to {high}")
    return Trace(record["corner"], record["route"], arrays["state"].astype(int), arrays["ctle"].astype(int),
                 arrays["codes"].astype(int), arrays["top"], arrays["bottom"])


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no trace at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not valid JSON: {error}") from None
    return validate_trace(record)


def train(parameters, folder, words=WORDS, seed=1, offsets=None, built=None):
    """Bring-up and adaptation of rx_ctrl in Icarus on one parameter set, traced for words word clocks.

    offsets (volts, one a channel) replace those of the set. built names a
    folder where rx_ctrl is already compiled; otherwise it is compiled in folder.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if offsets is not None:
        parameters = replace(parameters, offsets=np.asarray(offsets, float))
    path = folder / "parameters.json"
    frontend.write(path, parameters, "drupa4.logic.train")
    binary = Path(built) if built is not None else build(folder / "build")
    trace = folder / "trace.json"
    trace.unlink(missing_ok=True)
    results = run(binary, "train_rx_ctrl", folder / "run", path, seed=seed,
                  environment={"RX_CTRL_WORDS": str(words), "RX_CTRL_TRACE": str(trace.resolve())})
    _, failed = count(results)
    if failed:
        raise RuntimeError(f"training on {parameters.corner} {parameters.route} failed, see {results.parent}")
    return read_trace(trace)


def words_per_state(trace):
    """Word clocks spent in each state before ADAPT, or in all if ADAPT never came."""
    reached = np.nonzero(trace.state == ADAPT)[0]
    end = reached[0] if reached.size else trace.words
    return {name: int(np.count_nonzero(trace.state[:end] == index)) for index, name in enumerate(STATES)
            if index != ADAPT}


def adapt_word(trace):
    reached = np.nonzero(trace.state == ADAPT)[0]
    return int(reached[0]) if reached.size else None


def optimum_thresholds(parameters, ctle_code):
    """The model's eye-centre thresholds (hi, mid, lo) of both phases at a CTLE code, slicer-referred volts."""
    rows = []
    for cursors in parameters.cursors[int(ctle_code)]:
        rows.append(statistics.centred_thresholds(cursors, parameters.main, parameters.levels)[::-1])
    return np.array(rows)


def threshold_errors(trace, parameters):
    """Applied less optimum threshold of hi, mid, lo of each phase, each word clock, in volts.

    A channel's applied threshold is that of its code less its offset, so the
    error is against the noise-free slicer input.
    """
    channels = list(DATA_CHANNELS)
    applied = latch.threshold(trace.codes[:, channels], parameters.lsb, parameters.zero, parameters.cubic) \
        - parameters.offsets[channels]
    optimum = np.array([optimum_thresholds(parameters, code).reshape(-1) for code in range(frontend.CTLE_CODES)])
    return applied - optimum[trace.ctle]


def _worst(errors):
    errors = np.asarray(errors, float)
    if errors.ndim != 2 or errors.shape[0] == 0 or errors.shape[1] == 0:
        raise ValueError("errors must hold at least one threshold at one word clock")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold a non-finite value")
    return np.max(np.abs(errors), axis=1)


def settle_words(errors, tolerance=TOLERANCE):
    """Word clocks until every threshold stays within tolerance to the end; None if the last word is outside."""
    worst = _worst(errors)
    outside = np.nonzero(worst > tolerance)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == worst.size - 1:
        return None
    return int(outside[-1] + 1)


def settle_error(errors, words):
    """Largest threshold error from word clock words to the end."""
    worst = _worst(errors)
    if words is None or not 0 <= words < worst.size:
        raise ValueError(f"no word clock {words} in a trace of {worst.size}")
    return float(np.max(worst[words:]))


@dataclass
class Settling:
    words: int
    error: float
    settled: bool


def settling(errors, tolerance=TOLERANCE):
    """Settle words and error of one trace; one that never settles gives its length and its largest error."""
    words = settle_words(errors, tolerance)
    if words is None:
        return Settling(len(errors), float(np.max(_worst(errors))), False)
    return Settling(words, settle_error(errors, words), True)


def combined(results):
    """Settling of several traces together: the latest settle and the largest error."""
    results = list(results)
    if not results:
        raise ValueError("no trace to combine")
    return Settling(max(result.words for result in results), max(result.error for result in results),
                    all(result.settled for result in results))


def trained_settling(trace, parameters, tolerance=TOLERANCE):
    """Settling of one training run; a run that never reaches ADAPT has not settled, however close it ends."""
    errors = threshold_errors(trace, parameters)
    if adapt_word(trace) is None:
        return Settling(trace.words, float(np.max(_worst(errors))), False)
    return settling(errors, tolerance)
