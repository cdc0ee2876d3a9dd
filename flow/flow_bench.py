#!/usr/bin/env python3
# ======================================================================
# flow_bench.py  OpenROAD flow and routed timing of dll_ctrl
# ======================================================================
"""Usage: flow_bench.py [--out DIR] [--cores N]

Runs the stock ORFS flow of the ihp-sg13g2 platform on rtl/dll_ctrl.sv
into DIR/orfs, then times the routed design with OpenSTA at the slow and
fast corners, one corner a session, and checks that benches/code_path.spice
is the routed design's clock-to-code path. Under signoff the bench works
in $SIGNOFF_DIR. A failed flow step, a missing report, an unparsed slack
line or a stale code path ends the bench with a non-zero exit.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
sys.path.insert(0, str(FLOW))

import code_path  # noqa: E402

CONFIG = FLOW / "config.mk"
SDC = FLOW / "dll_ctrl.sdc"
STA_SCRIPT = FLOW / "sta.tcl"

DESIGN = "dll_ctrl"
PLATFORM = "ihp-sg13g2"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(RuntimeError):
    pass


# ======================================================================
# Report parsing
# ======================================================================

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text(errors="replace")


def worst_slack(text, name="report"):
    """Least slack of an OpenSTA path report, in its own unit (ns)."""
    slacks = []
    for number, line in enumerate(text.splitlines(), 1):
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{name}:{number}: unparsed slack line: {line.strip()}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowError(f"{name}:{number}: unparsed slack value: {line.strip()}") from None
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{name}:{number}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{name}: no slack found")
    return min(slacks)


def route_violations(text, name="route log"):
    """Violation count after the last detailed-route iteration."""
    counts = VIOLATIONS_LINE.findall(text)
    if ROUTE_DONE not in text:
        raise FlowError(f"{name}: detailed routing did not complete")
    if not counts:
        raise FlowError(f"{name}: no violation count found")
    return int(counts[-1])


def cell_figures(text, name="cell report"):
    """Cell count and cell area from the report that sta.tcl writes."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("cells", "area_um2"):
            try:
                figures[words[0]] = float(words[1])
            except ValueError:
                raise FlowError(f"{name}: unparsed line: {line.strip()}") from None
    if set(figures) != {"cells", "area_um2"}:
        raise FlowError(f"{name}: cells or area_um2 missing")
    if figures["cells"] <= 0 or figures["area_um2"] <= 0:
        raise FlowError(f"{name}: empty design")
    return int(figures["cells"]), figures["area_um2"]


def check_annotation(text, name="annotation report"):
    """Every driver with a net carries parasitics from the SPEF."""
    counts = {}
    for key, pattern in (("unannotated", r"^Found (\d+) unannotated drivers\.$"),
                         ("partial", r"^Found (\d+) partially unannotated drivers\.$"),
                         ("open", r"^Found (\d+) outputs without a net\.$")):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name}: {key} count missing or repeated")
        counts[key] = int(found[0])
    if counts["partial"] or counts["unannotated"] != counts["open"]:
        raise FlowError(f"{name}: {counts['unannotated']} unannotated and {counts['partial']} "
                        f"partially annotated drivers, {counts['open']} outputs without a net")


def check_clean(text, name="check_setup"):
    """check_setup prints nothing for a fully constrained design."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError(f"{name}: {lines[0].strip()}")


# ======================================================================
# Runs
# ======================================================================

def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited {result.returncode} (see {log}):\n" + "\n".join(tail))


def tool_env():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")

    # yosys-abc hangs with a long TMPDIR and an unset terminal
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "xterm")
    return env


def run_flow(out, cores, env):
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    run(command, out / "flow.log", env)
    return work / "results" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base"


def run_sta(out, results, env):
    reports = out / "sta"
    if reports.exists():
        shutil.rmtree(reports)
    reports.mkdir(parents=True)
    for corner, lib in CORNER_LIBS.items():
        corner_env = dict(env,
                          FLOW_LIB=str(Path(env["PDK_ROOT"]) / KIT_LIB / lib),
                          FLOW_NETLIST=str(results / "6_final.v"),
                          FLOW_SPEF=str(results / "6_final.spef"),
                          FLOW_SDC=str(SDC),
                          FLOW_CORNER=corner,
                          FLOW_REPORTS=str(reports))
        for name in ("FLOW_LIB", "FLOW_NETLIST", "FLOW_SPEF"):
            if not Path(corner_env[name]).is_file():
                raise FlowError(f"{corner_env[name]}: missing")
        run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
            reports / f"sta_{corner}.log", corner_env)
    return reports


def check_code_path(results, env, folder):
    """The committed clock-to-code netlist must be the one this routed design gives."""
    try:
        fresh = code_path.build(results, env["PDK_ROOT"])
    except code_path.PathError as error:
        raise FlowError(f"code path: {error}") from None
    (folder / "code_path.spice").write_text(fresh)
    found = code_path.differences(fresh, code_path.OUTPUT.read_text())
    if found:
        raise FlowError(f"{code_path.OUTPUT.relative_to(ROOT)} is not the routed design's, run "
                        f"flow/code_path.py after make flow: " + "; ".join(found[:5]))


def figures(reports, logs):
    result = {}
    result["route_violations"] = route_violations(
        read_report(logs / "5_2_route.log"), "5_2_route.log")
    for corner in CORNER_LIBS:
        check_annotation(read_report(reports / f"annotation_{corner}.rpt"), f"annotation_{corner}.rpt")
        check_clean(read_report(reports / f"check_setup_{corner}.rpt"), f"check_setup_{corner}.rpt")
        for check in ("setup", "hold"):
            name = f"{check}_{corner}.rpt"
            result[f"{check}_slack_{corner}_ns"] = worst_slack(read_report(reports / name), name)
    cells, area = cell_figures(read_report(reports / "cells_slow.rpt"), "cells_slow.rpt")
    result["cells"] = cells
    result["area_um2"] = area
    return result


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ======================================================================
# Main
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD flow and routed timing of dll_ctrl")
    parser.add_argument("--out", help="run folder when not under signoff")
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES of the flow")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or args.out or str(ROOT / "build" / "flow")
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        env = tool_env()
        results, logs = run_flow(out, args.cores, env)
        reports = run_sta(out, results, env)
        values = figures(reports, logs)
        check_code_path(results, env, out)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {values['route_violations']}")
    for corner in CORNER_LIBS:
        for check in ("setup", "hold"):
            key = f"{check}_slack_{corner}_ns"
            print(f"{key} = {values[key]:.3f}")
    print(f"cells = {values['cells']}")
    print(f"area_um2 = {values['area_um2']:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
