import pytest

from drupa4 import memory


def test_total_from_meminfo(tmp_path):
    path = tmp_path / "meminfo"
    path.write_text("MemFree:         1000 kB\nMemTotal:       24696060 kB\n")
    assert memory.total_gb(path) == pytest.approx(23.552, abs=1e-3)


@pytest.mark.parametrize("text", ["MemFree: 1000 kB\n", "MemTotal: 24696060\n", "MemTotal: lots kB\n", ""])
def test_garbled_meminfo_fails(tmp_path, text):
    path = tmp_path / "meminfo"
    path.write_text(text)
    with pytest.raises(ValueError):
        memory.total_gb(path)


def test_slot_count():
    assert memory.slots(23.55) == 6
    assert memory.slots(8.0) == 1
    assert memory.slots(64.0) == 20
    with pytest.raises(ValueError):
        memory.slots(0.0)


def test_held_slot_is_not_given_twice(tmp_path):
    with memory.slot(count=2, folder=tmp_path) as first:
        with memory.slot(count=2, folder=tmp_path) as second:
            assert (first, second) == (0, 1)
    with memory.slot(count=2, folder=tmp_path) as again:
        assert again == 0
