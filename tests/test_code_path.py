# ======================================================================
# test_code_path.py  routed clock-to-code path netlist of dll_ctrl
# ======================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import code_path as cp  # noqa: E402
from code_path import PathError  # noqa: E402

# report_net output as OpenSTA prints it, behind the markers that the
# generator's script puts out; the figures are typed in from one run.
NETS = """NET clknet_4_9_0_clk_logic
Net clknet_4_9_0_clk_logic
 Pin capacitance: 0.0152-0.0190
 Wire capacitance: 0.0155-0.0155
 Total capacitance: 0.0307-0.0345
 Number of drivers: 1
 Number of loads: 3
 Number of pins: 4

Driver pins
 clkbuf_4_9_0_clk_logic/X output (sg13g2_buf_16)

Load pins
 code[0]$_DFFE_PN0P_/CLK input (sg13g2_dfrbpq_1) 0.0025-0.0032
 state[0]$_DFFE_PN1P_/CLK input (sg13g2_dfrbpq_1) 0.0025-0.0032
 state[1]$_DFFE_PN0P_/CLK input (sg13g2_dfrbpq_1) 0.0025-0.0032
NET code[0]
Net code[0]
 Pin capacitance: 0.0100
 Wire capacitance: 0.0016
 Total capacitance: 0.0116

Driver pins
 output18/X output (sg13g2_buf_1)

Load pins
 code[0] output port pin 0.0100
"""


def test_parse_nets_known_answer():
    nets = cp.parse_nets(NETS, ["clknet_4_9_0_clk_logic", "code[0]"])
    clock = nets["clknet_4_9_0_clk_logic"]
    assert clock["wire"] == pytest.approx(0.0155)
    assert [pin for pin, _, _ in clock["loads"]] == ["code[0]$_DFFE_PN0P_/CLK", "state[0]$_DFFE_PN1P_/CLK",
                                                     "state[1]$_DFFE_PN0P_/CLK"]
    assert clock["loads"][0][1] == "sg13g2_dfrbpq_1"
    assert clock["loads"][0][2] == pytest.approx(0.00285)
    assert nets["code[0]"]["wire"] == pytest.approx(0.0016)
    assert nets["code[0]"]["loads"] == [("code[0]", None, pytest.approx(0.0100))]


def test_parse_nets_missing_net_fails():
    with pytest.raises(PathError):
        cp.parse_nets(NETS, ["clknet_4_9_0_clk_logic", "net17"])


def test_parse_nets_garbled_load_fails():
    with pytest.raises(PathError):
        cp.parse_nets(NETS.replace("0.0025-0.0032", "0.0025 to 0.0032", 1), ["clknet_4_9_0_clk_logic"])


# ----------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------

def point(pin, cell, net=None, instance=None):
    found = {"pin": pin, "cell": cell, "instance": instance if instance is not None else pin.split("/")[0]}
    if net:
        found["net"] = net
    return found


def report(bit=0, tree_cell="sg13g2_buf_8", data=None):
    clock = [point("clk_logic", "dll_ctrl", instance=""),
             point("root/A", tree_cell, "clk_logic"), point("root/X", tree_cell, "clk_root"),
             point("leaf/A", "sg13g2_buf_16", "clk_root"), point("leaf/X", "sg13g2_buf_16", "clk_leaf"),
             point(f"flop{bit}/CLK", "sg13g2_dfrbpq_1", "clk_leaf")]
    data = data or [point(f"flop{bit}/Q", "sg13g2_dfrbpq_1", f"q{bit}"), point(f"out{bit}/A", "sg13g2_buf_1", f"q{bit}"),
                    point(f"out{bit}/X", "sg13g2_buf_1", f"code[{bit}]"),
                    point(f"code[{bit}]", "dll_ctrl", instance="")]
    return {"checks": [{"source_clock": "clk_logic", "endpoint": f"code[{bit}]",
                        "source_clock_path": clock, "source_path": data}]}


def test_stages_known_answer():
    found = cp.stages(report(), 0)
    assert found["tree"] == [("root", "sg13g2_buf_8", "clk_logic", "clk_root"),
                             ("leaf", "sg13g2_buf_16", "clk_root", "clk_leaf")]
    assert found["flop"] == ("flop0", "sg13g2_dfrbpq_1")
    assert found["clock_net"] == "clk_leaf"
    assert (found["q_net"], found["buffer"], found["port_net"]) == ("q0", ("out0", "sg13g2_buf_1"), "code[0]")


def test_stages_gate_in_the_clock_tree_fails():
    with pytest.raises(PathError):
        cp.stages(report(tree_cell="sg13g2_and2_1"), 0)


def test_stages_logic_after_the_flop_fails():
    data = [point("flop0/Q", "sg13g2_dfrbpq_1", "q0"), point("gate/A", "sg13g2_inv_1", "q0"),
            point("gate/Y", "sg13g2_inv_1", "n1"), point("out0/A", "sg13g2_buf_1", "n1"),
            point("out0/X", "sg13g2_buf_1", "code[0]"), point("code[0]", "dll_ctrl", instance="")]
    with pytest.raises(PathError):
        cp.stages(report(data=data), 0)


def test_stages_other_endpoint_fails():
    with pytest.raises(PathError):
        cp.stages(report(bit=1), 0)


def test_split_reports_needs_one_report_a_bit():
    text = "\n".join('{"checks": [{"a": {"b": 1}}]}' for _ in range(cp.BITS))
    assert len(cp.split_reports("Warning: x\n" + text)) == cp.BITS
    with pytest.raises(PathError):
        cp.split_reports(text.rsplit("\n", 1)[0])


# ----------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------

def test_lumped_load_keeps_what_is_not_simulated():
    loads = cp.parse_nets(NETS, ["clknet_4_9_0_clk_logic"])["clknet_4_9_0_clk_logic"]
    kept = {"code[0]$_DFFE_PN0P_/CLK"}
    assert cp.lumped("n", loads, kept) == pytest.approx(15.5 + 2 * 2.85)
    assert cp.lumped("n", loads, kept, extra=0.00285) == pytest.approx(15.5 + 2.85)


def test_lumped_load_below_zero_fails():
    loads = cp.parse_nets(NETS, ["clknet_4_9_0_clk_logic"])["clknet_4_9_0_clk_logic"]
    with pytest.raises(PathError):
        cp.lumped("n", loads, set(), extra=0.03)


def test_netlist_repeats_the_path_and_takes_the_second_root_off_the_port():
    paths = [cp.stages(report(), 0)]
    nets = cp.parse_nets(NETS.replace("clknet_4_9_0_clk_logic", "clk_leaf").replace("code[0]$_DFFE_PN0P_", "flop0"),
                         ["clk_leaf"])
    nets["clk_logic"] = {"wire": 0.027, "loads": [("root/A", "sg13g2_buf_8", 0.0086)]}
    nets["clk_root"] = {"wire": 0.03, "loads": [("leaf/A", "sg13g2_buf_16", 0.017),
                                                ("other/A", "sg13g2_buf_16", 0.017)]}
    nets["q0"] = {"wire": 0.006, "loads": [("out0/A", "sg13g2_buf_1", 0.0022), ("x/A", "sg13g2_inv_1", 0.003)]}
    nets["code[0]"] = {"wire": 0.0016, "loads": [("code[0]", None, 0.01)]}
    lines = cp.netlist(paths, nets).splitlines()
    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}
    assert instances["xroot_rise"][:2] == ["clk_root_rise", "clk_logic"]
    assert instances["xroot_fall"][:2] == ["clk_root_fall", "clk_logic"]
    assert instances["xrise0"][:4] == ["q_rise0", "clk_leaf_rise", "vdd", "rstb"]
    assert instances["xfall0"][:4] == ["q_fall0", "clk_leaf_fall", "vss", "vdd"]
    caps = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("c_")}
    # two other flops and the wire on each copy of the leaf
    assert caps["c_clk_leaf_rise"] == caps["c_clk_leaf_fall"] == f"{15.5 + 2 * 2.85:.2f}f"
    assert caps["c_clk_root_rise"] == "47.00f"
    # the port's wire less the second root's pin
    assert caps["c_clk_logic"] == f"{27 - 8.6:.2f}f"
    assert caps["c_q_rise0"] == caps["c_q_fall0"] == "9.00f"
    assert caps["c_rise0"] == caps["c_code0"] == "1.60f"


def test_netlist_with_two_roots_fails():
    paths = [cp.stages(report(), 0)]
    second = cp.stages(report(), 0)
    second["tree"] = [("root2", "sg13g2_buf_8", "clk_logic", "clk_root")] + second["tree"][1:]
    with pytest.raises(PathError):
        cp.netlist(paths + [second], {})


# ----------------------------------------------------------------------
# Comparison with the committed netlist
# ----------------------------------------------------------------------

COMMITTED = """* banner
.subckt code_path clk_logic vss
xroot clk_root clk_logic vdd vss sg13g2_buf_8
c_clk_logic               clk_logic                  vss 27.08f
c_q_rise1                 q_rise1                    vss 40.38f
.ends code_path
"""


def test_differences_none_for_the_same_netlist():
    assert cp.differences(COMMITTED, COMMITTED) == []


def test_differences_ignore_small_load_changes_both_ways():
    for new in ("27.40f", "26.76f"):
        assert cp.differences(COMMITTED.replace("27.08f", new), COMMITTED) == []


def test_differences_report_a_load_beyond_tolerance():
    found = cp.differences(COMMITTED.replace("40.38f", "43.00f"), COMMITTED)
    assert found == ["c_q_rise1: 43.00 fF against 40.38 fF"]


def test_differences_report_another_cell():
    found = cp.differences(COMMITTED.replace("sg13g2_buf_8", "sg13g2_buf_16"), COMMITTED)
    assert len(found) == 1 and "sg13g2_buf_16" in found[0]


def test_differences_report_a_missing_line():
    assert cp.differences(COMMITTED.replace("c_q_rise1                 q_rise1                    vss 40.38f\n", ""),
                          COMMITTED)


def test_committed_netlist_has_every_bit():
    text = (ROOT / "benches" / "code_path.spice").read_text()
    assert "Generated by flow/code_path.py" in text
    for bit in range(cp.BITS):
        assert f"xrise{bit} " in text and f"xfall{bit} " in text and f"xout{bit} " in text
    assert "_rise " in text and "_fall " in text
