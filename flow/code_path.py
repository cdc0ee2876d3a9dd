#!/usr/bin/env python3
# ======================================================================
# code_path.py  routed clock-to-code path of dll_ctrl as SPICE
# ======================================================================
"""Usage: code_path.py [--results DIR] [--out FILE] [--check]

Reads the routed netlist and SPEF of the flow with OpenSTA and writes the
cells between the clk_logic port and each code port (clock-tree buffers,
code flop, output buffer) as one SPICE subcircuit, with every other load
of their nets lumped from the SPEF's wire and Liberty's pin capacitance.
The cells come twice, one copy taking a 1 and one a 0, so one logic edge
gives both edges of every bit. --check compares a fresh result with the
committed file instead of writing it.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "flow" / "orfs" / "results" / "ihp-sg13g2" / "dll_ctrl" / "base"
OUTPUT = ROOT / "benches" / "code_path.spice"
SDC = ROOT / "flow" / "dll_ctrl.sdc"
TYPICAL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

BITS = 8
CLOCK_PORT = "clk_logic"
FLOP_CELLS = ("sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2")
BUFFER = re.compile(r"^sg13g2_buf_\d+$")

# A fresh result may differ from the committed one by this much a net
CAP_TOLERANCE_FF = 0.5
CAP_TOLERANCE_REL = 0.03

NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)"
PIN_LINE = re.compile(r"^\s*(\S+)\s+(input|output)\s+(?:\((\S+)\)|port pin)\s+" + NUMBER +
                      r"(?:-" + NUMBER + r")?\s*$")
WIRE_LINE = re.compile(r"^\s*Wire capacitance:\s*" + NUMBER + r"(?:-" + NUMBER + r")?\s*$")


class PathError(RuntimeError):
    pass


# ======================================================================
# OpenSTA
# ======================================================================

def sta(script, folder, env=None):
    path = Path(folder) / "query.tcl"
    path.write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)],
                            capture_output=True, text=True, env=env)
    if result.returncode != 0:
        raise PathError(f"sta exited {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def design_lines(results, kit_root):
    lib = Path(kit_root) / TYPICAL_LIB
    netlist, spef = Path(results) / "6_final.v", Path(results) / "6_final.spef"
    for path in (lib, netlist, spef, SDC):
        if not path.is_file():
            raise PathError(f"{path}: missing")
    return [f"read_liberty {lib}", f"read_verilog {netlist}", "link_design dll_ctrl",
            f"read_spef {spef}", f"read_sdc {SDC}", "set_propagated_clock [all_clocks]"]


def path_reports(results, kit_root, folder):
    """The longest clk_logic to code[bit] path of each bit, as OpenSTA's JSON."""
    lines = design_lines(results, kit_root)
    for bit in range(BITS):
        lines.append(f"report_checks -to [get_ports {{code[{bit}]}}] -path_delay max -format json")
    return split_reports(sta("\n".join(lines) + "\n", folder))


def split_reports(text):
    """The JSON documents that follow one another in OpenSTA's output, BITS of them."""
    reports, depth, start = [], 0, None
    for index, char in enumerate(text):
        if char == "{":
            if depth == 0:
                start = index
            depth += 1
        elif char == "}" and depth:
            depth -= 1
            if depth == 0:
                reports.append(json.loads(text[start:index + 1]))
    if len(reports) != BITS:
        raise PathError(f"sta gave {len(reports)} path reports, {BITS} wanted")
    return reports


def net_reports(results, kit_root, nets, folder):
    """Wire capacitance and load pins of each net, in pF, from report_net."""
    lines = design_lines(results, kit_root)
    for net in nets:
        lines += [f'puts "NET {net}"', f"report_net -digits 5 {{{net}}}"]
    return parse_nets(sta("\n".join(lines) + "\n", folder), nets)


def parse_nets(text, nets):
    """{net: {"wire": pF, "loads": [(pin, cell, pF)]}} from report_net text behind NET markers."""
    found, current, section = {}, None, None
    for line in text.splitlines():
        if line.startswith("NET "):
            current = line[4:].strip()
            found[current] = {"wire": None, "loads": []}
            section = None
            continue
        if current is None:
            continue
        stripped = line.strip()
        if stripped in ("Driver pins", "Load pins"):
            section = stripped
            continue
        match = WIRE_LINE.match(line)
        if match:
            found[current]["wire"] = middle(match)
            continue
        match = PIN_LINE.match(line)
        if match and section == "Load pins":
            found[current]["loads"].append((match.group(1), match.group(3), middle(match, 4)))
        elif section == "Load pins" and stripped and not stripped.startswith(("Net ", "Pin ", "Wire ", "Total ",
                                                                              "Number ")):
            raise PathError(f"report_net: unparsed load line for {current}: {stripped}")
    for net in nets:
        if net not in found or found[net]["wire"] is None or not found[net]["loads"]:
            raise PathError(f"report_net gave no wire or loads for {net}")
    return found


def middle(match, first=1):
    low = float(match.group(first))
    high = float(match.group(first + 1)) if match.group(first + 1) else low
    return (low + high) / 2


# ======================================================================
# Path
# ======================================================================

def stages(report, bit):
    """Clock-tree buffers (instance, cell, in net, out net), flop, Q net, output buffer, port net."""
    checks = report.get("checks")
    if not checks or len(checks) != 1:
        raise PathError(f"code[{bit}]: no single path")
    check = checks[0]
    if check.get("source_clock") != CLOCK_PORT or check.get("endpoint") != f"code[{bit}]":
        raise PathError(f"code[{bit}]: path not from {CLOCK_PORT}")

    tree, inputs = [], {}
    for point in check["source_clock_path"]:
        instance, pin = point.get("instance"), point["pin"]
        if not instance:
            continue
        if pin.endswith("/A"):
            inputs[instance] = point["net"]
        elif pin.endswith("/X"):
            if not BUFFER.match(point["cell"]) or instance not in inputs:
                raise PathError(f"code[{bit}]: clock path holds {point['cell']} {instance}")
            tree.append((instance, point["cell"], inputs[instance], point["net"]))
    clock_pin = check["source_clock_path"][-1]
    if not clock_pin["pin"].endswith("/CLK") or clock_pin["cell"] not in FLOP_CELLS:
        raise PathError(f"code[{bit}]: clock path ends at {clock_pin['pin']}")
    if not tree or tree[0][2] != CLOCK_PORT:
        raise PathError(f"code[{bit}]: clock tree does not start at {CLOCK_PORT}")

    data = check["source_path"]
    if len(data) != 4 or not data[0]["pin"].endswith("/Q") or not data[1]["pin"].endswith("/A") \
            or not data[2]["pin"].endswith("/X") or not BUFFER.match(data[2]["cell"]):
        raise PathError(f"code[{bit}]: data path is not flop, buffer, port")
    return {"tree": tree, "flop": (data[0]["instance"], data[0]["cell"]), "clock_net": clock_pin["net"],
            "q_net": data[0]["net"], "buffer": (data[2]["instance"], data[2]["cell"]), "port_net": data[2]["net"]}


def lumped(net, loads, kept, extra=0.0):
    """Wire plus every load pin not simulated as a transistor, less extra, in fF."""
    value = loads["wire"] + sum(cap for pin, _, cap in loads["loads"] if pin not in kept) - extra
    if value < 0:
        raise PathError(f"{net}: the flop copies need more load than the net's other pins carry")
    return value * 1e3


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def netlist(paths, nets):
    """The subcircuit text."""
    buffers, kept = {}, set()
    for path in paths:
        for instance, cell, net_in, net_out in path["tree"]:
            buffers[instance] = (cell, net_in, net_out)
            kept.add(f"{instance}/A")
        kept.add(f"{path['flop'][0]}/CLK")
    root = [instance for instance, (_, net_in, _) in buffers.items() if net_in == CLOCK_PORT]
    if len(root) != 1:
        raise PathError(f"{len(root)} clock-tree roots on {CLOCK_PORT}, not one")
    root_pin = next(cap for pin, _, cap in nets[CLOCK_PORT]["loads"] if pin == f"{root[0]}/A")

    ports = ["clk_logic", "rstb"] + [f"rise{bit}" for bit in range(BITS)] + \
            [f"fall{bit}" for bit in range(BITS)] + ["vdd", "vss"]
    lines = ["* ======================================================================",
             "* code_path.spice  routed clock-to-code path of dll_ctrl",
             "* ======================================================================",
             "",
             "* Generated by flow/code_path.py from the routed netlist and SPEF of",
             "* the flow (make flow, then python3 flow/code_path.py); not edited.",
             "* The clock tree, code flops and output buffers come twice, each with",
             "* every other load of its nets lumped: in the rise copy each flop takes",
             "* a 1 out of reset, in the fall copy a 0 from a state of 1 that the",
             "* bench sets. The second root's pin stands in for part of the port's",
             "* wire, so clk_logic carries its routed load.",
             "",
             f".subckt code_path {' '.join(ports)}"]
    for copy, data, reset in (("rise", "vdd", "rstb"), ("fall", "vss", "vdd")):
        lines += ["", f"* {copy} copy, clock tree"]
        for instance in sorted(buffers, key=lambda name: (len(name), name)):
            cell, net_in, net_out = buffers[instance]
            net_in = net_in if net_in == CLOCK_PORT else f"{spice_name(net_in)}_{copy}"
            lines.append(f"x{spice_name(instance) + '_' + copy:<28} {spice_name(net_out) + '_' + copy:<30} "
                         f"{net_in:<30} vdd vss {cell}")
        lines += ["", f"* {copy} copy, code flops and output buffers"]
        for bit, path in enumerate(paths):
            clock = f"{spice_name(path['clock_net'])}_{copy}"
            lines += [f"x{copy}{bit:<24} q_{copy}{bit:<23} {clock:<30} {data} {reset} vdd vss {path['flop'][1]}",
                      f"xout_{copy}{bit:<20} {copy}{bit:<25} q_{copy}{bit:<28} vdd vss {path['buffer'][1]}"]
        lines += ["", f"* {copy} copy, lumped loads"]
        for net in [net_out for *_, net_out in buffers.values()]:
            cap = lumped(net, nets[net], kept)
            lines.append(f"c_{spice_name(net) + '_' + copy:<27} {spice_name(net) + '_' + copy:<30} vss {cap:.2f}f")
        for bit, path in enumerate(paths):
            q_cap = lumped(path["q_net"], nets[path["q_net"]], {f"{path['buffer'][0]}/A"})
            port_cap = nets[path["port_net"]]["wire"] * 1e3
            lines += [f"c_q_{copy}{bit:<23} q_{copy}{bit:<28} vss {q_cap:.2f}f",
                      f"c_{copy}{bit:<25} {copy}{bit:<30} vss {port_cap:.2f}f"]
    cap = lumped(CLOCK_PORT, nets[CLOCK_PORT], kept, root_pin)
    lines += ["", "* clock port", f"c_{CLOCK_PORT:<27} {CLOCK_PORT:<30} vss {cap:.2f}f"]
    lines += ["", ".ends code_path", "",
              "* The output buffers and port wires alone, for code driven from sources",
              f".subckt code_drive {' '.join(f'q{bit}' for bit in range(BITS))} "
              f"{' '.join(f'code{bit}' for bit in range(BITS))} vdd vss"]
    for bit, path in enumerate(paths):
        lines.append(f"xout{bit:<25} code{bit:<26} q{bit:<29} vdd vss {path['buffer'][1]}")
    for bit, path in enumerate(paths):
        port_cap = nets[path["port_net"]]["wire"] * 1e3
        lines.append(f"c_code{bit:<23} code{bit:<26} vss {port_cap:.2f}f")
    lines += [".ends code_drive"]
    return "\n".join(lines) + "\n"


def build(results, kit_root):
    with tempfile.TemporaryDirectory() as folder:
        paths = [stages(report, bit) for bit, report in enumerate(path_reports(results, kit_root, folder))]
        names = {CLOCK_PORT}
        for path in paths:
            names.update(net_out for *_, net_out in path["tree"])
            names.update((path["q_net"], path["port_net"]))
        nets = net_reports(results, kit_root, sorted(names), folder)
    return netlist(paths, nets)


# ======================================================================
# Comparison
# ======================================================================

CAP_LINE = re.compile(r"^(c_\S+)\s+(\S+)\s+vss\s+([0-9.]+)f$")


def differences(fresh, committed):
    """Lines in which a fresh netlist departs from the committed one."""
    found = []
    new_lines = [line for line in fresh.splitlines() if line and not line.startswith("*")]
    old_lines = [line for line in committed.splitlines() if line and not line.startswith("*")]
    if len(new_lines) != len(old_lines):
        return [f"{len(new_lines)} lines against {len(old_lines)}"]
    for new, old in zip(new_lines, old_lines):
        new_cap, old_cap = CAP_LINE.match(new), CAP_LINE.match(old)
        if new_cap and old_cap and new_cap.group(1, 2) == old_cap.group(1, 2):
            a, b = float(new_cap.group(3)), float(old_cap.group(3))
            if abs(a - b) > max(CAP_TOLERANCE_FF, CAP_TOLERANCE_REL * abs(b)):
                found.append(f"{new_cap.group(1)}: {a:.2f} fF against {b:.2f} fF")
        elif new.split() != old.split():
            found.append(f"'{new.strip()}' against '{old.strip()}'")
    return found


# ======================================================================
# Main
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="routed clock-to-code path of dll_ctrl as SPICE")
    parser.add_argument("--results", default=str(RESULTS), help="folder of 6_final.v and 6_final.spef")
    parser.add_argument("--out", default=str(OUTPUT), help="netlist to write or compare")
    parser.add_argument("--check", action="store_true", help="compare with the file instead of writing it")
    args = parser.parse_args(argv)

    kit_root = os.environ.get("PDK_ROOT")
    try:
        if not kit_root:
            raise PathError("PDK_ROOT is not set")
        text = build(args.results, kit_root)
        if args.check:
            committed = Path(args.out)
            if not committed.is_file():
                raise PathError(f"{committed}: missing")
            found = differences(text, committed.read_text())
            if found:
                raise PathError(f"{committed} differs from the routed design: " + "; ".join(found[:5]))
            print(f"{committed}: matches the routed design")
        else:
            Path(args.out).write_text(text)
            print(f"wrote {args.out}")
    except (PathError, OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"code_path: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
