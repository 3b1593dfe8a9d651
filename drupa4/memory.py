"""Memory slots for decks that hold a whole bank of slicer channels.

Every kit transistor instance carries its own copies of the binned models, so a deck with eight
slicer channels takes about 2.7 GB once read (the lane bench at tt peaked at 2.68 GB on the tdac
with 143 transistors, against 4.07 GB for the hs(t) deck with the tdac's own decoder). Runs started
side by side by the sign-off take a slot before such a deck and wait while every slot is held, so
that they fit the machine's memory. The reserve covers the decks that take no slot, which reached
about 4 GB together (dac, retime and the model's dac decks) when five slots of the earlier decks ran
out of memory.
"""

import contextlib
import fcntl
import os
import tempfile
import time
from pathlib import Path

DECK_GB = 2.9
RESERVE_GB = 6.0
POLL_S = 2.0


def total_gb(meminfo="/proc/meminfo"):
    with open(meminfo) as handle:
        for line in handle:
            name, _, rest = line.partition(":")
            if name == "MemTotal":
                words = rest.split()
                if len(words) != 2 or words[1] != "kB":
                    raise ValueError(f"{meminfo}: unparsed MemTotal line {line.strip()!r}")
                return int(words[0]) / 2**20
    raise ValueError(f"{meminfo} has no MemTotal line")


def slots(total, deck=DECK_GB, reserve=RESERVE_GB):
    """Decks that fit beside the reserve, at least one."""
    if not total > 0:
        raise ValueError(f"memory of {total} GB")
    return max(1, int((total - reserve) // deck))


def place():
    return Path(os.environ.get("DRUPA4_SLOTS") or Path(tempfile.gettempdir()) / f"drupa4-slots-{os.getuid()}")


def try_lock(path):
    """An open handle holding an exclusive lock on path, or None where another holds it."""
    handle = open(path, "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


@contextlib.contextmanager
def slot(count=None, folder=None):
    """Hold one of count lock files while the block runs."""
    count = count or slots(total_gb())
    folder = Path(folder or place())
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = try_lock(folder / f"slot{index}")
            if handle is None:
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL_S)
