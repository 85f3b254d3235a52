import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
PATHS = (CASES / "flow_paths.rpt").read_text()
ENDPOINTS = (CASES / "flow_endpoints.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()


def swapped(text):
    """The same report with its two paths in the other order."""
    first, second = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    return second + first


# PATH REPORTS

def test_worst_path_is_the_violated_one():
    worst = flow.worst_path(PATHS, "max")
    assert worst["slack"] == pytest.approx(-0.02)
    assert worst["start"] == "regs.mode[0]$_DFFE_PN1P_"
    assert worst["end"] == "ser32.rest[3]$_DFF_PN0_"


def test_worst_path_in_either_order():
    assert flow.worst_path(swapped(PATHS), "max")["slack"] == pytest.approx(-0.02)
    assert [path["slack"] for path in flow.paths(swapped(PATHS))] == pytest.approx([-0.02, 0.04])


def test_worst_path_keeps_the_sign():
    flipped = PATHS.replace("-0.02   slack (VIOLATED)", "0.02   slack (MET)")
    assert flow.worst_path(flipped, "max")["slack"] == pytest.approx(0.02)


def test_path_of_the_wrong_type_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_path(PATHS, "min")


def test_path_without_slack_fails():
    truncated = PATHS[:PATHS.rindex("slack (VIOLATED)") - 30]
    with pytest.raises(flow.ReportError):
        flow.paths(truncated)


def test_slack_against_its_mark_fails():
    with pytest.raises(flow.ReportError):
        flow.paths(PATHS.replace("-0.02   slack (VIOLATED)", "-0.02   slack (MET)"))


@pytest.mark.parametrize("text", ["", "No paths found.\n", "garbage\n"])
def test_empty_or_garbled_path_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.paths(text)


# ENDPOINT REPORTS

def test_port_delays_read_the_arrival_column():
    assert flow.port_delays(ENDPOINTS, ["d[0]", "d[3]", "d[7]"]) == pytest.approx([1.431, 1.377, 1.482])


def test_missing_port_fails():
    with pytest.raises(flow.ReportError):
        flow.port_delays(ENDPOINTS, ["d[0]", "d[1]"])


def test_endpoint_row_that_does_not_add_up_fails():
    with pytest.raises(flow.ReportError):
        flow.endpoints(ENDPOINTS.replace("1.482   0.118", "1.482   0.236"))


def test_garbled_endpoint_row_fails():
    with pytest.raises(flow.ReportError):
        flow.endpoints(ENDPOINTS.replace("d[3] (output)                          1.600   1.377",
                                         "d[3] (output)                          1.600   x.377"))


def test_no_failing_endpoints_is_an_empty_list_only_when_allowed():
    assert flow.endpoints("No paths found.\n", allow_empty=True) == []
    with pytest.raises(flow.ReportError):
        flow.endpoints("No paths found.\n")
    with pytest.raises(flow.ReportError):
        flow.endpoints("", allow_empty=True)


# ROUTING, DERATE, STAGES

def test_route_violations_take_the_last_count():
    assert flow.route_violations(ROUTE_LOG) == 0
    assert flow.route_violations(ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")) == 3


def test_unfinished_routing_fails():
    unfinished = ROUTE_LOG[:ROUTE_LOG.index("[INFO DRT-0198]")]
    with pytest.raises(flow.ReportError):
        flow.route_violations(unfinished)
    with pytest.raises(flow.ReportError):
        flow.route_violations("")


def test_derate_is_the_smaller_side():
    assert flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == pytest.approx(5)
    assert flow.derate_pct("set_timing_derate -late 1.0500\nset_timing_derate -early 0.9800\n") == pytest.approx(2)
    assert flow.derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0300\n") == pytest.approx(3)


@pytest.mark.parametrize("sdc", ["", "set_timing_derate -early 0.9500\n",
                                 "set_timing_derate -early 0.9500 -cell_delay\nset_timing_derate -late 1.0500\n"])
def test_missing_or_partial_derate_fails(sdc):
    with pytest.raises(flow.ReportError):
        flow.derate_pct(sdc)


def test_stage_table():
    lines = [f"{stage} 10 {index} 1" for index, stage in enumerate(flow.STAGES)]
    table = flow.stage_times("\n".join(lines))
    assert table["synth"] == (10.0, 1.0)
    assert table["timing_fast"] == (10.0, len(flow.STAGES))


def test_stage_table_with_a_missing_stage_or_garbled_line_fails():
    lines = [f"{stage} 10 2 1" for stage in flow.STAGES]
    with pytest.raises(flow.ReportError):
        flow.stage_times("\n".join(lines[:-1]))
    with pytest.raises(flow.ReportError):
        flow.stage_times("\n".join(lines + ["route 10 2"]))


def test_counts():
    assert flow.counts("cells = 10134\nflops = 1239\n") == {"cells": 10134, "flops": 1239}
    with pytest.raises(flow.ReportError):
        flow.counts("cells = 10134\n")


def test_second_routing_after_antenna_repair_counts():
    rerouted = ROUTE_LOG + "[INFO DRT-0195] Start 0th optimization iteration.\n" \
        "[INFO DRT-0199]   Number of violations = 8.\n"
    with pytest.raises(flow.ReportError):
        flow.route_violations(rerouted)
    assert flow.route_violations(rerouted + "[INFO DRT-0198] Complete detail routing.\n") == 8


# STROBE DELAY

STROBE = (CASES / "flow_cmp_clk.rpt").read_text()


def launched_a_cycle_later(text):
    return (text.replace("   0.000    0.000   clock ck312 (rise edge)", "   3.200    3.200   clock ck312 (rise edge)", 1)
            .replace("            1.808   data arrival time", "            5.008   data arrival time")
            .replace("           -1.808   data arrival time", "           -5.008   data arrival time"))


def test_strobe_delay_from_the_launching_edge():
    assert flow.strobe_delay(STROBE) == pytest.approx(1.808)
    assert flow.strobe_delay(launched_a_cycle_later(STROBE)) == pytest.approx(1.808)


@pytest.mark.parametrize("change", [("clock ck312 (rise edge)", "clock ck312 (fall edge)"),
                                    ("clock ck312 (rise edge)", "clock clk_word (rise edge)"),
                                    ("^ ck312 (in)", "^ clkbuf_0_ck312/A (sg13g2_buf_16)"),
                                    ("            1.808   data arrival time\n", ""),
                                    ("-1.808   data arrival time", "-1.708   data arrival time"),
                                    ("Endpoint: cmp_clk", "Endpoint: cmp_swap")])
def test_strobe_report_that_is_not_the_strobe_fails(change):
    with pytest.raises(flow.ReportError):
        flow.strobe_delay(STROBE.replace(*change))


@pytest.mark.parametrize("text", ["", "No paths found.\n"])
def test_empty_strobe_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.strobe_delay(text)


def test_two_strobe_paths_fail():
    with pytest.raises(flow.ReportError):
        flow.strobe_delay(STROBE + STROBE)


# CHECK_SETUP

CHECK_CLEAN = (CASES / "flow_check_setup_clean.rpt").read_text()
CHECK_FAILING = (CASES / "flow_check_setup_failing.rpt").read_text()
CHECK_GARBLED = (CASES / "flow_check_setup_garbled.rpt").read_text()


def test_forwarded_clock_alone_passes():
    findings = flow.setup_findings(CHECK_CLEAN)
    assert findings == [("output delay", "clk_word"), ("unconstrained", "clk_word")]
    assert flow.unexpected_findings(findings) == []


def test_empty_check_passes():
    assert flow.setup_findings("end of check_setup\n") == []


def test_every_other_finding_counts():
    unexpected = flow.unexpected_findings(flow.setup_findings(CHECK_FAILING))
    assert unexpected == [("input delay", "rst_n"),
                          ("unclocked", "host_word[12]$_DFF_PN0_/CLK"),
                          ("unclocked", "host_word[13]$_DFF_PN0_/CLK"),
                          ("unconstrained", "host_word[12]$_DFF_PN0_/D"),
                          ("unconstrained", "host_word[13]$_DFF_PN0_/D")]


def test_exception_is_the_clock_port_in_its_own_findings_only():
    assert flow.unexpected_findings([("unclocked", "clk_word"), ("output delay", "cmp_clk")]) == \
        [("unclocked", "clk_word"), ("output delay", "cmp_clk")]


@pytest.mark.parametrize("text", [
    "",
    CHECK_GARBLED,
    CHECK_CLEAN.replace("end of check_setup\n", ""),
    CHECK_CLEAN + "end of check_setup\n",
    CHECK_CLEAN.replace("There is 1 unconstrained endpoint.", "There are 2 unconstrained endpoints."),
    CHECK_CLEAN.replace("There is 1 unconstrained endpoint.", "There are 1 unconstrained endpoint."),
    CHECK_CLEAN.replace("There is 1 unconstrained endpoint.", "There are 0 unconstrained endpoints."),
    "  clk_word\n" + CHECK_CLEAN,
    CHECK_FAILING.replace("  host_word[13]$_DFF_PN0_/D\n", ""),
])
def test_garbled_check_setup_fails(text):
    with pytest.raises(flow.ReportError):
        flow.setup_findings(text)
