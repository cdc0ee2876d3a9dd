# ======================================================================
# test_flow.py  Report parsing of the OpenROAD flow bench
# ======================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# The reports and the route log among tests/cases/flow_* were written by
# flow_bench.py on one state of rtl/dll_ctrl.sv. flow_setup_violated.rpt is
# trimmed from such a report, with a late arrival on its second path.


def case(name):
    return (CASES / name).read_text()


def paths(text):
    """Path blocks of an OpenSTA report, each from its Startpoint line."""
    blocks = text.split("Startpoint:")
    assert blocks[0].strip() == ""
    return ["Startpoint:" + block for block in blocks[1:]]


# ----------------------------------------------------------------------
# Slack reports
# ----------------------------------------------------------------------

def test_setup_report_gives_least_slack():
    # Recovery paths at 3.557 ns come first, the worst setup path second
    assert flow_bench.worst_slack(case("flow_setup_slow.rpt")) == pytest.approx(1.624)


def test_hold_report_gives_least_slack():
    # Removal paths at 0.236 ns come first, register hold at 0.126 ns second
    assert flow_bench.worst_slack(case("flow_hold_fast.rpt")) == pytest.approx(0.126)


def test_violated_slack_is_negative_and_wins():
    assert flow_bench.worst_slack(case("flow_setup_violated.rpt")) == pytest.approx(-0.087)


@pytest.mark.parametrize("name, worst", [("flow_setup_slow.rpt", 1.624),
                                         ("flow_hold_fast.rpt", 0.126),
                                         ("flow_setup_violated.rpt", -0.087)])
def test_worst_slack_in_both_orders(name, worst):
    blocks = paths(case(name))
    assert len(blocks) >= 2
    assert flow_bench.worst_slack("".join(blocks)) == pytest.approx(worst)
    assert flow_bench.worst_slack("".join(reversed(blocks))) == pytest.approx(worst)


def test_report_without_paths_fails():
    with pytest.raises(FlowError, match="no slack"):
        flow_bench.worst_slack("No paths found.\n")


def test_empty_report_fails():
    with pytest.raises(FlowError, match="no slack"):
        flow_bench.worst_slack("")


def test_garbled_slack_value_fails():
    text = case("flow_setup_slow.rpt").replace("1.624   slack (MET)", "1.6x4   slack (MET)")
    with pytest.raises(FlowError, match="unparsed"):
        flow_bench.worst_slack(text)


def test_cut_slack_line_fails():
    text = case("flow_hold_fast.rpt").replace("0.126   slack (MET)", "0.126   slack (ME")
    with pytest.raises(FlowError, match="unparsed"):
        flow_bench.worst_slack(text)


def test_sign_against_verdict_fails():
    text = case("flow_setup_violated.rpt").replace("-0.087   slack (VIOLATED)", "0.087   slack (VIOLATED)")
    with pytest.raises(FlowError, match="marked"):
        flow_bench.worst_slack(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow_bench.read_report(tmp_path / "setup_slow.rpt")


# ----------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------

def test_route_log_gives_last_count():
    # Iterations count 446, 157, 138, 18 and then 0
    assert flow_bench.route_violations(case("flow_route.log")) == 0


def test_route_log_nonzero_last_count():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow_bench.route_violations(text) == 3


def test_unfinished_route_fails():
    text = case("flow_route.log")
    text = text[:text.index("Complete detail routing")]
    with pytest.raises(FlowError, match="did not complete"):
        flow_bench.route_violations(text)


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# ----------------------------------------------------------------------
# Cell, annotation and constraint reports
# ----------------------------------------------------------------------

def test_cell_report():
    cells, area = flow_bench.cell_figures(case("flow_cells.rpt"))
    assert cells == 1185
    assert area == pytest.approx(15526.2)


def test_cell_report_missing_area_fails():
    with pytest.raises(FlowError, match="missing"):
        flow_bench.cell_figures("cells 1185\n")


def test_cell_report_garbled_fails():
    with pytest.raises(FlowError, match="unparsed"):
        flow_bench.cell_figures("cells 1185\narea_um2 15526.2.1\n")


def test_annotation_with_dummy_loads_only():
    flow_bench.check_annotation(case("flow_annotation.rpt"))


def test_unannotated_net_fails():
    text = case("flow_annotation.rpt").replace("Found 4 unannotated", "Found 5 unannotated")
    with pytest.raises(FlowError, match="5 unannotated"):
        flow_bench.check_annotation(text)


def test_partial_annotation_fails():
    text = case("flow_annotation.rpt").replace("Found 0 partially", "Found 2 partially")
    with pytest.raises(FlowError, match="2 partially"):
        flow_bench.check_annotation(text)


def test_annotation_without_open_count_fails():
    text = case("flow_annotation.rpt").replace("Found 4 outputs without a net.", "")
    with pytest.raises(FlowError, match="open count"):
        flow_bench.check_annotation(text)


def test_check_setup_clean():
    flow_bench.check_clean("\n")


def test_check_setup_warning_fails():
    with pytest.raises(FlowError, match="unclocked"):
        flow_bench.check_clean("Warning: There are 2 unclocked register/latch pins.\n")


# ----------------------------------------------------------------------
# Bench exit
# ----------------------------------------------------------------------

def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow_bench.tool_env()


def test_failed_flow_exits_nonzero(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert flow_bench.main(["--out", str(tmp_path / "run")]) == 1


# ----------------------------------------------------------------------
# Committed clock-to-code path
# ----------------------------------------------------------------------

def test_code_path_check_passes_on_the_committed_netlist(monkeypatch, tmp_path):
    committed = flow_bench.code_path.OUTPUT.read_text()
    monkeypatch.setattr(flow_bench.code_path, "build", lambda results, kit: committed)
    flow_bench.check_code_path(tmp_path, {"PDK_ROOT": "/kit"}, tmp_path)
    assert (tmp_path / "code_path.spice").read_text() == committed


def test_stale_code_path_fails(monkeypatch, tmp_path):
    committed = flow_bench.code_path.OUTPUT.read_text()
    stale = committed.replace("sg13g2_buf_8", "sg13g2_buf_4", 1)
    monkeypatch.setattr(flow_bench.code_path, "build", lambda results, kit: stale)
    with pytest.raises(FlowError, match="not the routed design"):
        flow_bench.check_code_path(tmp_path, {"PDK_ROOT": "/kit"}, tmp_path)


def test_code_path_that_cannot_be_traced_fails(monkeypatch, tmp_path):
    def broken(results, kit):
        raise flow_bench.code_path.PathError("sta exited 1")
    monkeypatch.setattr(flow_bench.code_path, "build", broken)
    with pytest.raises(FlowError, match="code path"):
        flow_bench.check_code_path(tmp_path, {"PDK_ROOT": "/kit"}, tmp_path)
