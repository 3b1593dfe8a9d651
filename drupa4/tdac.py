"""The tdac's 20 steering lines for a signed 9-bit code."""

import operator

SEGMENTS = 15
BINARY = 5
LINES = tuple(f"seg{k}" for k in range(SEGMENTS)) + tuple(f"bin{b}" for b in range(BINARY))
LOWEST = -256
HIGHEST = 255


def line_levels(code):
    """Levels of seg0 to seg14 and bin0 to bin4, as 0 or 1, in the order of LINES.

    With u = code + 256, segment k is high while u >> 5 exceeds k and bin b is bit b of u, so a
    step of one code moves one unit of current across and the carry at 32 codes swaps the five
    binary lines for one segment.
    """
    if isinstance(code, bool):
        raise TypeError(f"code {code!r} is not an integer")
    code = operator.index(code)
    if not LOWEST <= code <= HIGHEST:
        raise ValueError(f"code {code} is outside {LOWEST} to {HIGHEST}")
    word = code - LOWEST
    segments = [int(word >> BINARY > k) for k in range(SEGMENTS)]
    return segments + [(word >> b) & 1 for b in range(BINARY)]


def port_names(prefix):
    """Net names of one channel's lines: prefix followed by each line's name."""
    return [f"{prefix}{line}" for line in LINES]
