"""Peak-distortion eyes of the three thresholds, the voltage and timing budget, and the choice of code and delay."""

from dataclasses import dataclass, field

import numpy as np

from drupa4.firstcut import peak_distortion
from drupa4.model.latch import ideal_sampler

THRESHOLDS = ("hi", "mid", "lo")

# residual offset after trim at the specification's limit, and the tracker's
# spread from the fractional-step run of design review R4
RESIDUAL_OFFSET = 8e-3
TRACKING = 5e-3

# the one delay stays within 45 ps of each corner's own best: the drift row allows 50 ps, and a
# few ps are kept for the spread of hs(t) bisected anew in each run
PHASE_REACH = 45e-12


@dataclass
class Budget:
    """Threshold errors against half the worst eye; drift is half the eye lost at the applied delay."""
    half_lsb: float
    residual_offset: float = RESIDUAL_OFFSET
    tracking: float = TRACKING
    drift: float = 0.0

    @property
    def errors(self):
        return self.residual_offset + self.half_lsb + self.tracking


@dataclass
class Choice:
    """Code and eyes at the applied delay, and the corner's own best code and delay for comparison."""
    code: int
    delay: float
    eyes: tuple
    own_code: int
    own_delay: float
    own_eye: float
    early: float
    late: float
    budget: Budget
    worst_by_code: np.ndarray = field(repr=False)

    @property
    def worst(self):
        return min(self.eyes)

    @property
    def margin(self):
        return self.worst / 2 - self.budget.errors


def eyes(cursors, main, levels):
    """Worst-case eyes of the hi, mid and lo thresholds for slicer-referred cursors and symbol levels.

    Each eye is its level spacing times the main cursor, less twice the largest
    level times the sum of the other cursors' magnitudes.
    """
    cursors = np.asarray(cursors, float)
    others = np.delete(cursors, main)
    rising, _ = peak_distortion(cursors[main], others, levels)
    return tuple(float(eye) for eye in rising[::-1])


def eye_scan(edges, folded, delays, levels):
    """Worst-case eyes (hi, mid, lo) at each clock delay."""
    cursors, main = ideal_sampler(edges, folded, np.asarray(delays, float))
    return np.array([eyes(row, main, levels) for row in cursors])


def reach(delays, margins, index):
    """Delays from delays[index] to the nearest one on each side where the margin goes negative."""
    if margins[index] < 0:
        return 0.0, 0.0
    below = np.nonzero(margins[:index] < 0)[0]
    above = np.nonzero(margins[index:] < 0)[0]
    first = below[-1] + 1 if below.size else 0
    last = index + above[0] - 1 if above.size else delays.size - 1
    return float(delays[index] - delays[first]), float(delays[last] - delays[index])


def choose(delays, scans, half_lsb, applied=None, residual_offset=RESIDUAL_OFFSET, tracking=TRACKING, code=None):
    """CTLE code and clock delay with the largest worst eye, and its budget.

    scans[code] holds the eyes at each delay. Without an applied delay the
    code and delay are the corner's own optimum. With one, the code is the best
    at that delay, or the code given, and half the eye lost against the
    corner's own optimum is the drift line of the budget.
    """
    delays = np.asarray(delays, float)
    scans = np.asarray(scans, float)
    if scans.ndim != 3 or scans.shape[1:] != (delays.size, len(THRESHOLDS)) or scans.shape[0] == 0:
        raise ValueError(f"eye scans {scans.shape} must be codes x {delays.size} delays x 3 eyes")
    worst = scans.min(axis=2)
    own_code, own_index = (int(value) for value in np.unravel_index(int(np.argmax(worst)), worst.shape))
    if code is not None and (applied is None or isinstance(code, bool) or int(code) != code
                             or not 0 <= code < scans.shape[0]):
        raise ValueError(f"code {code!r} needs an applied delay and must be one of the {scans.shape[0]} scanned")
    if applied is None:
        code, index = own_code, own_index
    else:
        index = int(np.argmin(np.abs(delays - applied)))
        if abs(delays[index] - applied) > 0.5 * (delays[1] - delays[0]) + 1e-15:
            raise ValueError(f"applied delay {applied:g} s lies outside the scanned delays")
        code = int(np.argmax(worst[:, index])) if code is None else int(code)
    own_eye = worst[own_code, own_index]
    budget = Budget(half_lsb, residual_offset, tracking, (own_eye - worst[code, index]) / 2)
    early, late = reach(delays, worst[code] / 2 - budget.errors, index)
    return Choice(code, float(delays[index]), tuple(float(eye) for eye in scans[code, index]),
                  own_code, float(delays[own_index]), float(own_eye), early, late, budget, worst.max(axis=1))


def common_delay(corners, reach=PHASE_REACH):
    """One clock delay for every corner, with the largest worst-corner margin.

    corners holds (delays, scans, errors) of each corner. At each delay a corner
    takes its own best code there, as the logic's scan would. Only delays within
    reach of every corner's own best delay are candidates.
    """
    if not corners:
        raise ValueError("no corner to choose a delay for")
    grids = [np.round(np.asarray(delays) / 1e-12).astype(int) for delays, _, _ in corners]
    shared = grids[0]
    for grid in grids[1:]:
        shared = np.intersect1d(shared, grid)
    if shared.size == 0:
        raise ValueError("the corners' delay scans do not overlap")
    margins, near = [], np.ones(shared.size, bool)
    for grid, (_, scans, errors) in zip(grids, corners):
        worst = np.asarray(scans).min(axis=2).max(axis=0)
        margins.append(worst[np.searchsorted(grid, shared)] / 2 - errors)
        near &= np.abs(shared - grid[int(np.argmax(worst))]) <= round(reach / 1e-12)
    if not near.any():
        raise ValueError(f"no delay lies within {1e12 * reach:.0f} ps of every corner's own best delay")
    margins = np.array(margins)
    candidates = np.nonzero(near)[0]
    index = int(candidates[np.argmax(margins[:, candidates].min(axis=0))])
    return 1e-12 * shared[index], margins[:, index]
