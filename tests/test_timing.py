import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import timing  # noqa: E402

CASES = ROOT / "tests" / "cases"
REPORT = (CASES / "timing_sta.txt").read_text()
STAT = (CASES / "timing_stat.txt").read_text()


def blocks(text):
    """Head, path blocks and tail of a report, split at each Startpoint line."""
    head, rest = text.split("Startpoint:", 1)
    paths = ["Startpoint:" + block for block in rest.split("Startpoint:")]
    last, tail = paths[-1].split("section endpoints", 1)
    paths[-1] = last
    return head, paths, "section endpoints" + tail


def test_canned_report_gives_its_worst_slacks_and_counts():
    figures = timing.figures(REPORT, STAT)
    assert figures["setup_slack"] == pytest.approx(-0.240)
    assert figures["hold_slack"] == pytest.approx(0.587)
    assert figures["cells"] == 1859
    assert figures["unconstrained_endpoints"] == 0
    assert figures["tied_endpoints"] == 1
    assert figures["endpoints"] == 6
    assert figures["setup_failing_endpoints"] == 1
    assert figures["hold_failing_endpoints"] == 0


def test_failing_endpoints_are_counted_apart_for_setup_and_hold():
    report = REPORT.replace("endpoint u_deser.older_q_reg_7/D 1.702 0.587 0", "endpoint u_deser.older_q_reg_7/D -0.100 0.587 0")
    report = report.replace("endpoint word_o[0] 4.850 2.000 0", "endpoint word_o[0] 4.850 -0.010 0")
    with pytest.raises(timing.ReportError, match="worst min path 0.587 against worst endpoint -0.010"):
        timing.figures(report, STAT)
    report = report.replace("endpoint word_o[0] 4.850 -0.010 0", "endpoint word_o[0] 4.850 2.000 0")
    figures = timing.figures(report, STAT)
    assert (figures["setup_failing_endpoints"], figures["hold_failing_endpoints"]) == (2, 0)


def test_worst_of_unequal_paths_in_both_orders():
    head, paths, tail = blocks(REPORT)
    for order in (paths, paths[::-1], [paths[2], paths[0], paths[3], paths[1]]):
        figures = timing.figures(head + "".join(order) + tail, STAT)
        assert figures["setup_slack"] == pytest.approx(-0.240)
        assert figures["hold_slack"] == pytest.approx(0.587)


def test_endpoint_order_does_not_move_the_worst():
    head, endpoints = REPORT.split("section endpoints\n")
    lines, end = endpoints.split("section end")
    reordered = "\n".join(reversed(lines.strip().splitlines())) + "\n"
    figures = timing.figures(head + "section endpoints\n" + reordered + "section end" + end, STAT)
    assert figures["setup_slack"] == pytest.approx(-0.240)
    assert figures["hold_slack"] == pytest.approx(0.587)


def test_a_slack_of_the_wrong_sign_fails():
    garbled = REPORT.replace("-0.240   slack (VIOLATED)", " 0.240   slack (MET)")
    with pytest.raises(timing.ReportError, match="slack 0.24 against -0.240"):
        timing.figures(garbled, STAT)


def test_a_violated_mark_on_a_positive_slack_fails():
    garbled = REPORT.replace("2.699   slack (MET)", "2.699   slack (VIOLATED)")
    with pytest.raises(timing.ReportError, match="marked VIOLATED"):
        timing.figures(garbled, STAT)


def test_a_setup_path_read_as_hold_fails():
    head, paths, tail = blocks(REPORT)
    paths[3] = paths[3].replace("Path Type: max", "Path Type: min")
    with pytest.raises(timing.ReportError, match="min path from u_seq.state_q_reg_2"):
        timing.figures(head + "".join(paths) + tail, STAT)


def test_setup_and_hold_are_not_swapped():
    figures = timing.figures(REPORT, STAT)
    assert figures["setup_slack"] < 0 < figures["hold_slack"]
    assert figures["hold_slack"] != pytest.approx(0.837)


def test_a_worst_path_missing_from_the_listing_fails():
    head, paths, tail = blocks(REPORT)
    with pytest.raises(timing.ReportError, match="worst max path 2.699 against worst endpoint -0.240"):
        timing.figures(head + "".join(paths[:3]) + tail, STAT)


def test_an_unconstrained_endpoint_is_counted():
    report = REPORT.replace("endpoint word_o[0] 4.850 2.000 0", "endpoint word_o[0] INF INF 0")
    figures = timing.figures(report, STAT)
    assert figures["unconstrained_endpoints"] == 1
    assert figures["tied_endpoints"] == 1


def test_endpoint_values_are_read_as_numbers():
    rows = timing.endpoints(["endpoint a/D 1.5e-01 INF 0", "endpoint b/D -2 3.25 1"])
    assert rows == [("a/D", 0.15, math.inf, False), ("b/D", -2.0, 3.25, True)]


@pytest.mark.parametrize("cut", ["section paths", "section endpoints", "section end"])
def test_a_missing_section_fails(cut):
    with pytest.raises(timing.ReportError):
        timing.figures(REPORT.replace(cut + "\n", "", 1), STAT)


def test_sections_out_of_order_fail():
    head, endpoints = REPORT.split("section endpoints\n")
    swapped = "section endpoints\n" + endpoints.replace("section end", "section paths") + head.replace(
        "section paths\n", "") + "section end\n"
    with pytest.raises(timing.ReportError, match="where 'paths' was due"):
        timing.figures(swapped, STAT)


def test_a_garbled_endpoint_line_fails():
    garbled = REPORT.replace("endpoint short_q_reg/D -0.240 0.900 0", "endpoint short_q_reg/D -0.24O 0.900 0")
    with pytest.raises(timing.ReportError, match="unparsed endpoint line"):
        timing.figures(garbled, STAT)


def test_a_report_without_endpoints_fails():
    head = REPORT.split("section endpoints\n")[0]
    with pytest.raises(timing.ReportError, match="no endpoint"):
        timing.figures(head + "section endpoints\nsection end\n", STAT)


def test_a_path_without_its_slack_fails():
    garbled = REPORT.replace("0.837   slack (MET)", "0.837   slack")
    with pytest.raises(timing.ReportError, match="no slack line"):
        timing.figures(garbled, STAT)


def test_a_path_without_its_arrival_fails():
    head, paths, tail = blocks(REPORT)
    paths[0] = "\n".join(line for line in paths[0].splitlines() if "data arrival time" not in line) + "\n"
    with pytest.raises(timing.ReportError, match="lacks its type, required or arrival time"):
        timing.figures(head + "".join(paths) + tail, STAT)


def test_a_report_without_hold_paths_fails():
    head, paths, tail = blocks(REPORT)
    with pytest.raises(timing.ReportError, match="no min path"):
        timing.figures(head + "".join(paths[2:]) + tail, STAT)


def test_an_error_from_sta_fails():
    with pytest.raises(timing.ReportError, match="sta reported"):
        timing.figures("Error: rx_ctrl.sdc, 5 pin not found.\n" + REPORT, STAT)


def test_empty_reports_fail():
    with pytest.raises(timing.ReportError):
        timing.figures("", STAT)
    with pytest.raises(timing.ReportError, match="0 cell counts"):
        timing.figures(REPORT, "")


def test_cell_count_reads_either_stat_format_and_refuses_two():
    assert timing.cell_count("   Number of cells:              17046\n") == 17046
    assert timing.cell_count(STAT) == 1859
    with pytest.raises(timing.ReportError, match="2 cell counts"):
        timing.cell_count(STAT + STAT)
    with pytest.raises(timing.ReportError, match="no cell"):
        timing.cell_count("        0        - cells\n".replace("-", "0"))


def test_slow_corner_run_keeps_the_clock_buffer_and_times_every_endpoint(tmp_path):
    for tool in ("yosys", "sta"):
        assert shutil.which(tool), f"{tool} is not installed"
    for name in ("PDK_ROOT", "FLOW_HOME"):
        assert name in os.environ, f"{name} is not set"
    figures = timing.run_corner("ss", tmp_path, ROOT / "rtl" / "rx_ctrl.f", ROOT / "flow" / "rx_ctrl.sdc")
    netlist = (tmp_path / "rx_ctrl.v").read_text()
    assert re.search(r"sky130_fd_sc_hd__clkbuf_4 \\u_clk125_buffer\.u_cell ", netlist)
    # cells that the platform keeps out of the flow
    assert not re.search(r"sky130_fd_sc_hd__(lpflow|probe)", netlist)
    assert figures["unconstrained_endpoints"] == 0
    assert figures["endpoints"] > 2000
