import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import integ_op  # noqa: E402
from drupa4 import slicer_deck as bench  # noqa: E402


def margins(**changed):
    values = {device: 0.3 for device in integ_op.JUDGED}
    values.update(changed)
    return values


def test_worst_picks_the_lowest_judged_margin_in_either_order():
    assert integ_op.worst(margins(tailn=0.012, tailp=0.05)) == ("tailn", 0.012)
    assert integ_op.worst(margins(tailn=0.05, tailp=0.012)) == ("tailp", 0.012)


def test_worst_keeps_the_sign_of_a_device_in_triode():
    assert integ_op.worst(margins(inp=-0.041, tailn=0.009)) == ("inp", -0.041)


def test_worst_fails_on_a_missing_device():
    values = margins()
    del values["cascoden"]
    with pytest.raises(bench.BenchError, match="cascoden"):
        integ_op.worst(values)


def test_signoff_corner_keeps_the_corner_at_its_own_temperature():
    assert integ_op.signoff_corner({"SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "105"}) == "ss"
    assert integ_op.signoff_corner({"SIGNOFF_CORNER": "ff"}) == "ff"


def test_signoff_corner_names_the_crossed_corners():
    assert integ_op.signoff_corner({"SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "-40"}) == "ss_cold"
    assert integ_op.signoff_corner({"SIGNOFF_CORNER": "ff", "SIGNOFF_TEMP": "105"}) == "ff_hot_1v89"
    assert integ_op.signoff_corner({"SIGNOFF_CORNER": "ff", "SIGNOFF_TEMP": "105", "SIGNOFF_VDD": "1.71"}) == "ff_hot"


def test_signoff_corner_fails_on_an_unknown_corner_or_temperature():
    with pytest.raises(bench.BenchError):
        integ_op.signoff_corner({"SIGNOFF_CORNER": "nokit"})
    with pytest.raises(bench.BenchError):
        integ_op.signoff_corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "-40"})
    with pytest.raises(bench.BenchError):
        integ_op.signoff_corner({"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.89"})


def test_crossed_corners_take_the_supply_and_passives_of_their_process():
    cold = bench.kit.corner_named("ss_cold")
    assert (cold.process, cold.vdd, cold.temp, cold.res, cold.cap) == ("ss", 1.71, -40, "high", "high")
    assert bench.vdd_of("ff_hot_1v89") == 1.89
    assert ".temp 105" in bench.kit.header("ff_hot_1v89")
    assert bench.vdd_of("ff_hot") == 1.71
    with pytest.raises(KeyError):
        bench.kit.corner_named("nokit")


def test_drift_finds_the_largest_change_in_either_direction():
    earlier = {device: 0.1 for device in integ_op.DEVICES}
    later = dict(earlier, tailn=0.1003, inp=0.0996)
    assert integ_op.drift(later, earlier) == ("inp", pytest.approx(0.4e-3))
    assert integ_op.drift(earlier, later) == ("inp", pytest.approx(0.4e-3))
    with pytest.raises(bench.BenchError, match="no margin for tailp"):
        integ_op.drift({device: 0.1 for device in integ_op.DEVICES if device != "tailp"}, earlier)


def test_devices_are_read_in_the_driven_channel_of_the_quad():
    assert integ_op.parameter("tailn", "nfet_01v8", "vds") == \
        "@m.xcchannel.xquad.xinteg_mid.xtailn.msky130_fd_pr__nfet_01v8[vds]"
    assert integ_op.parameter("inp", "nfet_01v8_lvt", "vdsat") == \
        "@m.xcchannel.xquad.xinteg_mid.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
    assert integ_op.NODES == ("xcchannel.xquad.intp_mid", "xcchannel.xquad.intn_mid")


def test_settled_passes_a_small_change_and_fails_a_large_one_in_either_direction():
    earlier = {device: 0.1 for device in integ_op.DEVICES}
    assert integ_op.settled(dict(earlier, tailn=0.1004), earlier) == ("tailn", pytest.approx(0.4e-3))
    for value in (0.1006, 0.0994):
        with pytest.raises(bench.BenchError, match="margin of cascodep still moves by 0.60 mV"):
            integ_op.settled(dict(earlier, cascodep=value), earlier)
