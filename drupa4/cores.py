"""Run slots: one simulator a core across every run on the machine.

Running more simulators than cores costs CPU time and gives no throughput, so every ngspice,
shared-library transient and Icarus run takes a slot for as long as its simulator runs. A free
slot goes to the waiter of the highest rank, then to the earliest arrival. The lane bench ranks
highest because it is the sign-off run's longest chain, and the model bench comes next.

A run that needs a memory slot takes it before its core slot, never the reverse, so that a
holder of a core slot never waits for memory.
"""

import contextlib
import fcntl
import os
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from drupa4 import memory

ROOT = Path(__file__).resolve().parents[1]

OTHER, MODEL, LANE, CHAIN = 0, 1, 2, 3
RANKS = (OTHER, MODEL, LANE, CHAIN)

# the rank of this process's runs, set once by a bench's main
RANK = OTHER

# The lane bench's hs(t) session and transient are the run's longest chain, so they never wait
# behind a shorter run: they may take one of EXTRA slots beyond the cores, and every other run
# then waits until the simulators running fall back below the cores.
EXTRA = 3

POLL_S = 0.2


def count(environment=None):
    """Slots on the machine: DRUPA4_CORES, otherwise the number of cores."""
    environment = os.environ if environment is None else environment
    text = environment.get("DRUPA4_CORES")
    if text is None:
        found = os.cpu_count()
        if not found:
            raise ValueError("the number of cores is unknown; set DRUPA4_CORES")
        return found
    try:
        found = int(text)
    except ValueError:
        raise ValueError(f"DRUPA4_CORES={text!r} is not a whole number") from None
    if found < 1:
        raise ValueError(f"DRUPA4_CORES={text!r} leaves no slot")
    return found


def chain():
    """Rank of a run on the lane bench's chain of hs(t) session and transient; other benches keep theirs."""
    return CHAIN if RANK == LANE else RANK


def place():
    return Path(os.environ.get("DRUPA4_CORES_DIR") or Path(tempfile.gettempdir()) / f"drupa4-cores-{os.getuid()}")


@contextlib.contextmanager
def guard(folder):
    with open(folder / "queue.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def held(path):
    """Whether any open file holds a lock on path."""
    try:
        handle = open(path)
    except FileNotFoundError:
        return False
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def queue(folder):
    """Names of the live waiters, first served first; the files of waiters that are gone are removed.

    A waiter keeps an exclusive lock on its file while it waits, so a file whose lock is free
    belongs to a process that has gone, even where its pid has been given to another.
    """
    waiters = []
    for path in folder.glob("wait-*"):
        if not held(path):
            path.unlink(missing_ok=True)
            continue
        words = path.read_text().split()
        try:
            rank, arrival, _ = map(int, words)
        except ValueError:
            raise ValueError(f"{path}: unparsed waiter {' '.join(words)!r}") from None
        waiters.append((-rank, arrival, path.name))
    return [name for _, _, name in sorted(waiters)]


def register(folder, rank):
    """A locked waiter file holding rank, arrival and pid; made under the guard."""
    arrival = time.monotonic_ns()
    path = folder / f"wait-{os.getpid()}-{threading.get_ident()}-{arrival}"
    handle = open(path, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    handle.write(f"{rank} {arrival} {os.getpid()}\n")
    handle.flush()
    return path, handle


def free_slots(folder, total):
    """Locked handles of every slot that nobody holds."""
    found = []
    for index in range(total):
        handle = memory.try_lock(folder / f"core{index}")
        if handle is not None:
            found.append((index, handle))
    return found


def release(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


@contextlib.contextmanager
def slot(rank=None, total=None, folder=None):
    """Hold one core slot while the block runs; the index of the slot is given."""
    rank = RANK if rank is None else rank
    if rank not in RANKS:
        raise ValueError(f"rank {rank!r} is not one of {', '.join(map(str, RANKS))}")
    total = count() if total is None else total
    if isinstance(total, bool) or not isinstance(total, int) or total < 1:
        raise ValueError(f"{total!r} core slots")
    folder = Path(folder or place())
    folder.mkdir(parents=True, exist_ok=True)

    with guard(folder):
        waiter, mark = register(folder, rank)
    granted = None
    try:
        while granted is None:
            with guard(folder):
                position = queue(folder).index(waiter.name)
                free = free_slots(folder, total + EXTRA)
                room = len(free) if rank == CHAIN else len(free) - EXTRA
                if position < room:
                    granted = free.pop(0)
                    waiter.unlink()
                for _, handle in free:
                    release(handle)
            if granted is None:
                time.sleep(POLL_S)
    finally:
        if granted is None:
            with guard(folder):
                waiter.unlink(missing_ok=True)
        mark.close()

    index, handle = granted
    try:
        yield index
    finally:
        release(handle)


def environment():
    """The process environment with the project's ngspice init file."""
    return dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "drupa4" / "ngspice"))


def ngspice(folder, name, merged=False, memory_slot=False, rank=None):
    """The finished ngspice -b run of folder/name, under a core slot and after a memory slot where asked.

    stderr joins stdout where merged. The caller reads the output for its own errors.
    """
    with memory.slot() if memory_slot else contextlib.nullcontext():
        with slot(rank):
            return subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment(), stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT if merged else subprocess.PIPE, text=True)
