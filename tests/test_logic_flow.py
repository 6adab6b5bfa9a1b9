"""Logic block flow figures"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_flow  # noqa: E402
from logic_flow import FlowError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def without_line(text, start):
    lines = [line for line in text.splitlines(keepends=True) if not line.startswith(start)]
    assert len(lines) < len(text.splitlines()), f"no line starts with {start!r}"
    return "".join(lines)


# Timing reports

def test_slow_corner_slacks():
    print("slow corner of a routed run: setup 2.1172 ns on SLEEP to hdr_off, hold 1.8053 ns on the reset removal")
    setup, hold = logic_flow.parse_timing(case("seqflow_sta_slow.log"))
    assert setup == pytest.approx(2.1172, abs=1e-4)
    assert hold == pytest.approx(1.8053, abs=1e-4)


def test_fast_corner_slacks():
    print("fast corner of the same run: setup 4.6062 ns, hold 0.1997 ns")
    setup, hold = logic_flow.parse_timing(case("seqflow_sta_fast.log"))
    assert setup == pytest.approx(4.6062, abs=1e-4)
    assert hold == pytest.approx(0.1997, abs=1e-4)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_of_either_corner_order(order):
    print(f"corners timed in the order {order}: setup is worst at slow, hold at fast")
    parsed = {"slow": logic_flow.parse_timing(case("seqflow_sta_slow.log")),
              "fast": logic_flow.parse_timing(case("seqflow_sta_fast.log"))}
    slacks = {corner: parsed[corner] for corner in order}
    (setup, setup_corner), (hold, hold_corner) = logic_flow.worst(slacks)
    assert (setup, setup_corner) == (pytest.approx(2.1172, abs=1e-4), "slow")
    assert (hold, hold_corner) == (pytest.approx(0.1997, abs=1e-4), "fast")
    assert logic_flow.figure_lines(slacks, 0, 0) == ["setup_slack_ns = 2.117", "hold_slack_ns = 0.200",
                                                  "violations = 0"]


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_follows_the_values_not_the_names(order):
    print(f"slack values swapped between the corners, order {order}")
    values = {"slow": (4.5, -0.25), "fast": (-1.5, 3.0)}
    slacks = {corner: values[corner] for corner in order}
    assert logic_flow.worst(slacks) == ((-1.5, "fast"), (-0.25, "slow"))
    assert logic_flow.figure_lines(slacks, 2, 1) == ["setup_slack_ns = -1.500", "hold_slack_ns = -0.250",
                                                  "violations = 3"]


def test_unconstrained_run_fails():
    print("a run without constraints: check_setup warns and every slack is INF")
    with pytest.raises(FlowError, match="OpenSTA reported"):
        logic_flow.parse_timing(case("seqflow_sta_unconstrained.log"))


def test_infinite_slack_fails():
    print("INF slack with an otherwise clean report")
    text = case("seqflow_sta_slow.log").replace("worst slack min 1.8053", "worst slack min INF")
    with pytest.raises(FlowError, match="no path is constrained"):
        logic_flow.parse_timing(text)


@pytest.mark.parametrize("start, message", [
    ("worst slack min", "no worst min slack"),
    ("worst slack max", "no worst max slack"),
    ("check_setup end", "no complete check_setup section"),
    ("electrical begin", "no complete electrical section"),
])
def test_incomplete_timing_report_fails(start, message):
    print(f"timing report without its '{start}' line")
    with pytest.raises(FlowError, match=message):
        logic_flow.parse_timing(without_line(case("seqflow_sta_fast.log"), start))


def test_garbled_timing_report_fails():
    print("slack that is not a number, and a slack given twice")
    text = case("seqflow_sta_fast.log")
    with pytest.raises(FlowError, match="not a number"):
        logic_flow.parse_timing(text.replace("worst slack max 4.6062", "worst slack max 4.60.62"))
    with pytest.raises(FlowError, match="twice"):
        logic_flow.parse_timing(text + "worst slack min 0.5000\n")


def test_unclean_check_setup_fails():
    print("check_setup lists an unconstrained endpoint")
    text = case("seqflow_sta_slow.log").replace("check_setup begin\n", "check_setup begin\n  hdr_off\n")
    with pytest.raises(FlowError, match="check_setup is not clean"):
        logic_flow.parse_timing(text)


# Routing reports

def test_clean_route():
    print("the routed run: an empty DRC report, 2 then 0 violations logged, no antenna net")
    assert logic_flow.violations(case("seqflow_drc_clean.rpt"), case("seqflow_route_clean.log")) == (0, 0)


def test_seven_markers_after_two_passes():
    print("an obstructed route: 12 then 7 violations logged, 7 markers in the report")
    assert logic_flow.parse_drc(case("seqflow_drc_seven.rpt")) == 7
    assert logic_flow.violations(case("seqflow_drc_seven.rpt"), case("seqflow_route_seven.log")) == (7, 0)


def test_antenna_nets_are_counted():
    print("the last antenna check finds 2 nets, after an earlier one found 5")
    clean = "Found 0 net violations."
    head, _, rest = case("seqflow_route_clean.log").partition(clean)
    middle, _, tail = rest.rpartition(clean)
    log = head + "Found 5 net violations." + middle + "Found 2 net violations." + tail
    assert logic_flow.violations(case("seqflow_drc_clean.rpt"), log) == (0, 2)
    assert logic_flow.figure_lines({"slow": (1.0, 1.0)}, 0, 2)[2] == "violations = 2"


def test_report_and_log_must_agree():
    print("the seven-marker report against a log that ends with 0 violations")
    with pytest.raises(FlowError, match="holds 7 markers, but the router logged 0"):
        logic_flow.violations(case("seqflow_drc_seven.rpt"), case("seqflow_route_clean.log"))


def test_truncated_drc_report_fails():
    print("a DRC report cut off inside its second marker")
    with pytest.raises(FlowError, match="ends inside a marker"):
        logic_flow.parse_drc(case("seqflow_drc_truncated.rpt"))


def test_garbled_drc_report_fails():
    print("a DRC report with a foreign line, and one with a marker that has no bbox")
    text = case("seqflow_drc_seven.rpt")
    with pytest.raises(FlowError, match="line 1 is not understood"):
        logic_flow.parse_drc(text.replace("violation type: Short", "violation Short", 1))
    with pytest.raises(FlowError, match="has no bbox"):
        logic_flow.parse_drc(without_line(text, "\tbbox = (37.8800, 24.2400)"))


def test_route_log_without_counts_fails():
    print("route logs without the router's count or the antenna check")
    log = case("seqflow_route_seven.log")
    with pytest.raises(FlowError, match="no violation count"):
        logic_flow.parse_route_log(without_line(log, "[INFO DRT-0199]"))
    with pytest.raises(FlowError, match="no antenna check"):
        logic_flow.parse_route_log(without_line(log, "[INFO ANT-0002]"))


def test_missing_report_fails(tmp_path):
    print("a report that the flow did not write")
    with pytest.raises(FlowError, match="can't read"):
        logic_flow.read(tmp_path / "5_route_drc.rpt")


# Script

def test_script_fails_without_the_flow(tmp_path):
    print("the script with FLOW_HOME pointing at an empty folder")
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_flow.py"), "hoiram_sequencer"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert " = " not in result.stdout


def test_script_fails_without_a_design(tmp_path):
    print("the script with no design name, and with a design that has no folder under flow/")
    for arguments in ([], ["nokit_design"]):
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_flow.py"), *arguments], cwd=ROOT,
                                env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run")),
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "flow/" in result.stderr
        assert " = " not in result.stdout
