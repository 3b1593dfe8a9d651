import contextlib
import fcntl
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from drupa4 import cores, memory

ROOT = Path(__file__).resolve().parents[1]
WAIT_S = 10.0


def waiters(folder):
    return len(list(Path(folder).glob("wait-*")))


def until(condition):
    deadline = time.monotonic() + WAIT_S
    while not condition():
        if time.monotonic() > deadline:
            raise AssertionError("timed out")
        time.sleep(0.01)


class Waiter(threading.Thread):
    """Takes a slot of a full pool, notes its name in order, and holds the slot a moment."""

    def __init__(self, name, rank, folder, order, total=1):
        super().__init__(daemon=True)
        self.label, self.rank, self.folder, self.order, self.total = name, rank, folder, order, total

    def run(self):
        with cores.slot(self.rank, total=self.total, folder=self.folder):
            self.order.append(self.label)
            time.sleep(0.05)


def served(folder, arrivals):
    """Order in which waiters, arriving in the given order, get the one slot once it is freed."""
    order = []
    threads = []
    with cores.slot(cores.OTHER, total=1, folder=folder):
        for name, rank in arrivals:
            threads.append(Waiter(name, rank, folder, order))
            threads[-1].start()
            until(lambda: waiters(folder) == len(threads))
    for thread in threads:
        thread.join(WAIT_S)
        assert not thread.is_alive()
    return order


def test_slot_is_exclusive(tmp_path):
    with cores.slot(total=2, folder=tmp_path) as first:
        with cores.slot(total=2, folder=tmp_path) as second:
            assert {first, second} == {0, 1}
            order = []
            late = Waiter("late", cores.OTHER, tmp_path, order, total=2)
            late.start()
            until(lambda: waiters(tmp_path) == 1)
            time.sleep(3 * cores.POLL_S)
            assert order == []
        late.join(WAIT_S)
        assert order == ["late"]
    assert waiters(tmp_path) == 0


@pytest.mark.parametrize("arrivals", [[("other", cores.OTHER), ("lane", cores.LANE)],
                                      [("lane", cores.LANE), ("other", cores.OTHER)]])
def test_highest_rank_first(tmp_path, arrivals):
    assert served(tmp_path, arrivals) == ["lane", "other"]


@pytest.mark.parametrize("arrivals", [[("other", cores.OTHER), ("model", cores.MODEL)],
                                      [("model", cores.MODEL), ("other", cores.OTHER)]])
def test_model_before_other(tmp_path, arrivals):
    assert served(tmp_path, arrivals) == ["model", "other"]


def test_equal_ranks_by_arrival(tmp_path):
    arrivals = [("first", cores.MODEL), ("second", cores.MODEL), ("third", cores.MODEL)]
    assert served(tmp_path, arrivals) == ["first", "second", "third"]


def test_dead_waiter_is_skipped(tmp_path):
    script = ("import sys\nfrom drupa4 import cores\n"
              "with cores.slot(cores.LANE, total=1, folder=sys.argv[1]):\n    pass\n")
    order = []
    with cores.slot(cores.OTHER, total=1, folder=tmp_path):
        process = subprocess.Popen([sys.executable, "-c", script, str(tmp_path)], cwd=ROOT)
        until(lambda: waiters(tmp_path) == 1)
        process.send_signal(signal.SIGKILL)
        process.wait()
        (tmp_path / f"wait-{process.pid}-0-0").write_text(f"{cores.LANE} 0 {process.pid}\n")
        late = Waiter("other", cores.OTHER, tmp_path, order)
        late.start()
        until(lambda: any(path.name.startswith(f"wait-{os.getpid()}-") for path in tmp_path.glob("wait-*")))
    late.join(WAIT_S)
    assert order == ["other"]
    assert waiters(tmp_path) == 0


def test_garbled_waiter_fails(tmp_path):
    path = tmp_path / "wait-garbled"
    with open(path, "w") as handle:
        handle.write("lane early\n")
        handle.flush()
        fcntl.flock(handle, fcntl.LOCK_EX)
        with pytest.raises(ValueError, match="unparsed waiter"):
            with cores.slot(total=1, folder=tmp_path):
                pass


@pytest.mark.parametrize("text", ["0", "-2", "", "eight", "2.5"])
def test_bad_count_variable_fails(text):
    with pytest.raises(ValueError):
        cores.count({"DRUPA4_CORES": text})


def test_count_from_variable_or_machine():
    assert cores.count({"DRUPA4_CORES": "3"}) == 3
    assert cores.count({}) == os.cpu_count()


@pytest.mark.parametrize("total", [0, -1, 1.5, True])
def test_bad_count_fails(tmp_path, total):
    with pytest.raises(ValueError):
        with cores.slot(total=total, folder=tmp_path):
            pass


def test_unknown_rank_fails(tmp_path):
    with pytest.raises(ValueError):
        with cores.slot(7, total=1, folder=tmp_path):
            pass


def test_runner_takes_memory_then_core(tmp_path, monkeypatch):
    events = []

    def recorder(name):
        class Hold:
            def __enter__(self):
                events.append(f"{name} taken")

            def __exit__(self, *error):
                events.append(f"{name} freed")
        return lambda *words, **options: Hold()

    def simulate(command, **options):
        events.append(f"{' '.join(command)} in {options['cwd']}")
        assert options["env"]["SPICE_USERINIT_DIR"] == str(ROOT / "drupa4" / "ngspice")
        return subprocess.CompletedProcess(command, 0, "printed", None)

    monkeypatch.setattr(memory, "slot", recorder("memory"))
    monkeypatch.setattr(cores, "slot", recorder("core"))
    monkeypatch.setattr(cores.subprocess, "run", simulate)
    result = cores.ngspice(tmp_path, "deck.sp", merged=True, memory_slot=True)
    assert result.stdout == "printed"
    assert events == ["memory taken", "core taken", f"ngspice -b deck.sp in {tmp_path}", "core freed",
                      "memory freed"]
    events.clear()
    cores.ngspice(tmp_path, "deck.sp")
    assert events == ["core taken", f"ngspice -b deck.sp in {tmp_path}", "core freed"]


def test_runner_uses_the_process_rank(tmp_path, monkeypatch):
    ranks = []
    original = cores.register

    def register(folder, rank):
        ranks.append(rank)
        return original(folder, rank)

    monkeypatch.setenv("DRUPA4_CORES_DIR", str(tmp_path))
    monkeypatch.setenv("DRUPA4_CORES", "1")
    monkeypatch.setattr(cores, "RANK", cores.LANE)
    monkeypatch.setattr(cores, "register", register)
    monkeypatch.setattr(cores.subprocess, "run", lambda command, **options: subprocess.CompletedProcess(command, 0, "", ""))
    cores.ngspice(tmp_path, "deck.sp")
    assert ranks == [cores.LANE]


def test_aperture_session_holds_a_slot_while_its_process_lives(tmp_path, monkeypatch):
    from drupa4 import aperture

    monkeypatch.setenv("DRUPA4_CORES_DIR", str(tmp_path / "cores"))
    monkeypatch.setenv("DRUPA4_CORES", "1")
    started = subprocess.Popen
    monkeypatch.setattr(aperture.subprocess, "Popen",
                        lambda command, **options: started(["sh", "-c", "read line"], **options))
    session = aperture.Session(tmp_path)
    assert cores.held(tmp_path / "cores" / "core0")
    session.close()
    assert session.process.returncode == 0
    assert not cores.held(tmp_path / "cores" / "core0")


def test_chain_starts_at_once_beside_full_cores_and_others_wait_below_them(tmp_path):
    order = []
    with cores.slot(cores.OTHER, total=1, folder=tmp_path):
        with cores.slot(cores.CHAIN, total=1, folder=tmp_path):
            late = Waiter("other", cores.OTHER, tmp_path, order)
            late.start()
            until(lambda: waiters(tmp_path) == 1)
            time.sleep(3 * cores.POLL_S)
            assert order == []
        time.sleep(3 * cores.POLL_S)
        assert order == []
    late.join(WAIT_S)
    assert order == ["other"]


def test_chain_waits_once_the_extra_slots_are_held(tmp_path):
    order = []
    with contextlib.ExitStack() as stack:
        for _ in range(1 + cores.EXTRA):
            stack.enter_context(cores.slot(cores.CHAIN, total=1, folder=tmp_path))
        late = Waiter("chain", cores.CHAIN, tmp_path, order)
        late.start()
        until(lambda: waiters(tmp_path) == 1)
        time.sleep(3 * cores.POLL_S)
        assert order == []
    late.join(WAIT_S)
    assert order == ["chain"]


@pytest.mark.parametrize("rank, expected", [(cores.LANE, cores.CHAIN), (cores.MODEL, cores.MODEL),
                                            (cores.OTHER, cores.OTHER)])
def test_only_the_lane_bench_runs_its_chain_ahead(monkeypatch, rank, expected):
    monkeypatch.setattr(cores, "RANK", rank)
    assert cores.chain() == expected
