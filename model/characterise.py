# ======================================================================
# characterise.py  block decks and the measured loop parameters
# ======================================================================

import os
import re
import resource
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, differential_crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "dll_analog.spice"

CK_CM          = 0.6
CK_SWING       = 0.2
CK_EDGE        = 50e-12
CK_SOURCE_OHMS = 50
CK_START       = 0.2e-9
DQ_LOAD        = 1e-12

STAGES         = 32
FINE_STEPS     = 8
CODES          = STAGES * FINE_STEPS

# Until the regulator cell exists, pi and line sit on a source this far
# below vdd, the middle of the regulator's planned drop at ss.
VDLL_DROP      = 0.070

# Source stepping finds the operating point of the block decks, where gmin
# stepping fails on the line, and KLU takes a quarter off its cost. From a
# finished run's operating point at another temperature Newton needs a few
# hundred iterations, which still costs less than source stepping. A deck
# whose operating point fails from a finished run's is run again from
# scratch, then with ngspice's defaults. At -40 C KLU's source stepping
# fails on the replica driver's resistors (a singular matrix at their
# thermal node), so a deck that failed from a finished run's operating
# point steps its sources without KLU.
SIM_OPTIONS      = "gminsteps=0 klu"
OP_LADDER        = ((True, SIM_OPTIONS + " itl1=400"), (False, SIM_OPTIONS), (False, "gminsteps=0"), (False, ""))
REFERENCE_COARSE = 4           # static code of the reference and drift runs
TEMP_ENDS        = (-40.0, 105.0)
SUPPLY_STEP      = 0.020
DRIVER_EDGE      = 50e-12      # code source edges into the kit drivers
DRIVER_LEAD      = 60e-12      # source edge start before the pin should switch
CHANGE_GUARD     = 40e-12

IP_CELLS = ("bias", "vreg", "rx", "pi", "line", "retime", "dqdrv", "repdrv", "pd", "div8")


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Resolution
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Resolution:
    """Time steps and code holds of one characterisation, chosen by its bench.

    main_step       maximum step of the main run, s
    static_steps    maximum step of the reference and drift runs, steps a CK
    hold            CK edges each fine code is held, the last one read
    pd_steps        bisection steps of the detector aperture in its 32 ps bracket
    """
    main_step: float
    static_steps: float
    hold: int
    pd_steps: int

    def describe(self, period):
        return (f"main run at a {self.main_step * 1e12:.1f} ps maximum step ({period / self.main_step:.0f} a CK), "
                f"each fine code read on its edge {self.hold}, reference and drift runs at "
                f"{self.static_steps:g} steps a CK")


# The error of a delay grows as the square of the step, and the stage
# delays add theirs up along the line: at 16.7 ps the table is 2.5 to 4 ps
# long at code 0 and up to 23 ps at the top, at 8.3 ps 0.6 to 1.6 ps and
# up to 9 ps. Interpolator steps stay within 0.35 ps at 16.7 ps. A fine
# code read on its first edge is up to 1 ps slow at fine 1 to 3. Each
# drift run is compared with a static run at the corner of the same step,
# so their coarse step cancels, and the reference run only plans. The
# range bench takes the model bench's resolution, so that the two print
# one table. The loop bench sets its own (loop_bench.py): its main run at
# the step of the transistor deck that its model is judged against.
MODEL_RESOLUTION = Resolution(main_step=16.7e-12, static_steps=50, hold=1, pd_steps=6)


def process_cpu_seconds():
    """User and system time of this process and the runs it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_exit(main, name):
    """Run a bench's main and exit non-zero, with the cause, when it cannot measure."""
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, KeyError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


# ----------------------------------------------------------------------
# Corner from the sign-off environment
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    params: dict = field(default_factory=dict)


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                 "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    params = {key[len("SIGNOFF_"):].lower(): value for key, value in os.environ.items()
              if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):].lower() in ("fck_mhz", "cload_pf", "ripple_mv", "ripple_mhz")}
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                  params)


# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BENCH_KIT_CELLS = ["sg13g2_buf_1", "sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_tiehi", "sg13g2_tielo"]


def kit_cells(corner):
    """Kit cells that the benches use and the netlist lacks, as one include file."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", corner.netlist.read_text()))
    wanted = [name for name in BENCH_KIT_CELLS if name.lower() not in {item.lower() for item in defined}]
    library = KIT_CELLS.read_text()
    found = []
    for name in wanted:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", library)
        if not match:
            raise SimulationError(f"{KIT_CELLS}: no cell {name}")
        found.append(match.group(0))
    path = corner.folder / "bench_kit_cells.spice"
    path.write_text("\n".join(found) + "\n")
    return path


def deck_head(corner, title, header=None, top=True):
    header = corner.header if header is None else header
    lines = [f"* {title}", f".include \"{header}\"", f".include \"{corner.netlist}\"",
             f".include \"{kit_cells(corner)}\""]
    return lines + ([f".include \"{TOP}\""] if top else [])


def pwl(points):
    text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"pwl({text})"


def ck_points(edges, cm, swing=CK_SWING, edge=CK_EDGE):
    """Differential CK legs from (time, level) edge list; level 1 is CK_P high."""
    positive, negative = [(0.0, cm - swing)], [(0.0, cm + swing)]
    level = 0
    for time, new in edges:
        if new == level:
            continue
        start, stop = (cm - swing, cm + swing) if new else (cm + swing, cm - swing)
        positive += [(time, start), (time + edge, stop)]
        negative += [(time, 2 * cm - start), (time + edge, 2 * cm - stop)]
        level = new
    return positive, negative


def ck_lines(edges, cm):
    positive, negative = ck_points(edges, cm)
    return [f"vckp ckp_src 0 {pwl(positive)}", f"vckn ckn_src 0 {pwl(negative)}",
            f"rckp ckp_src ckp {CK_SOURCE_OHMS}", f"rckn ckn_src ckn {CK_SOURCE_OHMS}"]


def running_ck_lines(period, cm=CK_CM, delay=0.0):
    """A running 50 % CK pair through the source resistors."""
    high = f"{period / 2 - CK_EDGE:.6e}"
    return [f"vckp ckp_src 0 pulse({cm - CK_SWING:g} {cm + CK_SWING:g} {delay:.6e} {CK_EDGE:g} {CK_EDGE:g} {high} {period:.6e})",
            f"vckn ckn_src 0 pulse({cm + CK_SWING:g} {cm - CK_SWING:g} {delay:.6e} {CK_EDGE:g} {CK_EDGE:g} {high} {period:.6e})",
            f"rckp ckp_src ckp {CK_SOURCE_OHMS}", f"rckn ckn_src ckn {CK_SOURCE_OHMS}"]


CONTROL_HEAD = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]


def code_lines(schedule, vdd, supply="vdd"):
    """Code bits from (time, code) steps, each through a kit buffer as the logic drives them."""
    lines = []
    for bit in range(8):
        points, level = [], (schedule[0][1] >> bit) & 1
        points.append((0.0, level * vdd))
        for time, code in schedule[1:]:
            new = (code >> bit) & 1
            if new != level:
                points += [(time, level * vdd), (time + 100e-12, new * vdd)]
                level = new
        lines.append(f"vcode{bit} code{bit}_src 0 {pwl(points)}")
        lines.append(f"xcodebuf{bit} code{bit} code{bit}_src {supply} 0 sg13g2_buf_1")
    return lines


def top_instance(supply="vdda"):
    codes = " ".join(f"code{bit}" for bit in range(8))
    # The beta multiplier has a zero-current solution too. Its start-up from
    # a supply ramp is the bias bench's case; here the DC solution is steered.
    return [f"xdll ckp ckn dq rstb clk_logic pdq {codes} {supply} 0 dll_analog",
            ".nodeset v(xdll.nbias)=0.45 v(xdll.pbias)={vdd-0.58}",
            f"cdq dq 0 {DQ_LOAD:g}",
            "xpdload pdq_buf pdq vdd 0 sg13g2_buf_1",
            "xclkload clk_logic_buf clk_logic vdd 0 sg13g2_buf_1"]


def read_probes(path, names):
    """wrdata columns under short names, in the order they were written."""
    waves = read_wrdata(path, single_scale=True)
    if len(waves) != len(names):
        raise MeasureError(f"{path}: {len(waves)} vectors, expected {len(names)}")
    return dict(zip(names, waves.values()))


def run(deck_text, folder, stem, minutes=30):
    """Runs a deck in folder; returns its log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{stem}.sp"
    deck.write_text(deck_text)
    return ngspice(deck, folder, stem, minutes)


# CPU seconds of the ngspice runs of the step that this thread is timing
_ledger = threading.local()


def ngspice(deck, folder, stem, minutes):
    log = folder / f"{stem}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        # The run is reaped by wait4, which gives its own CPU time even while
        # other threads of the bench run decks of their own.
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if hasattr(_ledger, "seconds"):
        _ledger.seconds += usage.ru_utime + usage.ru_stime
    if process.returncode == -signal.SIGKILL:
        raise SimulationError(f"{deck.name}: ngspice ran past {minutes} minutes")
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if process.returncode != 0 or bad:
        raise SimulationError(f"{deck.name}: ngspice failed ({bad[0] if bad else 'exit ' + str(process.returncode)}), "
                              f"see {log}")
    return log


# ======================================================================
# Block decks
# ======================================================================

def subckt_ports(text, name):
    """Port names of a subcircuit in netlist text, or None."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)$", joined)
    if not match:
        return None
    return [port.lower() for port in match.group(1).split() if "=" not in port]


def instance(name, cell, ports, nets):
    """An instance line that connects each port to the deck net of the same name."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SimulationError(f"cell {cell} has ports {missing} that the block decks do not know")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


@dataclass(frozen=True)
class Condition:
    name: str
    temp: float
    vdd: float
    cm: float = CK_CM


def condition_header(corner, condition):
    """The corner's header, with the condition's temperature."""
    if condition.temp == corner.temp:
        return corner.header
    text = corner.header.read_text()
    if not re.search(r"(?im)^\.temp\s", text):
        raise SimulationError(f"{corner.header}: no .temp line to change")
    path = corner.folder / f"header_{condition.name}.spice"
    path.write_text(re.sub(r"(?im)^\.temp\s.*$", f".temp {condition.temp:g}", text))
    return path


def supply_lines(corner, vdd):
    """Supplies, bias and the pi and line supply; returns (lines, regulated)."""
    text = corner.netlist.read_text()
    nets = {"vdd": "vdd", "vss": "0", "vdll": "vdll", "pbias": "pbias", "nbias": "nbias", "pbiasl": "pbiasl"}
    bias = subckt_ports(text, "bias")
    if bias is None:
        raise SimulationError(f"{corner.netlist}: no bias cell")
    vreg = subckt_ports(text, "vreg")
    regulator = {**nets, "vdll": "vdll_reg"} if vreg else nets
    lines = [f"vdd vdd 0 {vdd:.6g}", instance("xbias", "bias", bias, regulator)]
    if "pbiasl" not in bias:
        lines.append("vpbiasl pbias pbiasl 0")
    if vreg:
        lines += [instance("xvreg", "vreg", vreg, regulator),
                  "* pi and line draw through this source, which the reference run reads",
                  "vload vdll_reg vdll 0"]
    else:
        lines += ["* no regulator cell yet: pi and line take a source at vdd - 70 mV",
                  f"vvdll vdll 0 {vdd - VDLL_DROP:.6g}"]
    # The bias has a zero-current solution and the loaded regulator a second
    # one near 0.8 V, and at ff the reference run's operating point found
    # neither without a guess for vdll as well.
    guess = f" v(vdll_reg)={vdd - VDLL_DROP:.6g}" if vreg else ""
    lines.append(f".nodeset v(nbias)=0.45 v(pbias)={vdd - 0.58:.6g}{guess}")
    return lines, bool(vreg)


REGULATOR_DROP = (0.02, 0.15)  # vdd - vdll of a regulator that settled where it should, V
SUPPLY_NODES   = ("vdll", "vdll_reg", "pbias", "nbias", "pbiasl", "xbias.", "xvreg.")


def regulator_state(corner, condition, load, start=None):
    """Node voltages of bias and regulator carrying a DC load, to start a deck in that state.

    From rest the regulator takes about 200 ns to catch up with the load
    that pi and line draw once the clock runs, and vdll sags by 15 mV in
    the first 25 ns. A deck that starts its regulator at the running load
    keeps vdll within about 1 mV instead. The bias nodes come along as a
    guess for the operating point at the condition's temperature.

    The loaded operating point has a second solution near 0.8 V, which a
    deck found from scratch at -40 C, so the finished run's supply nodes
    steer it and vdll is checked.
    """
    lines = deck_head(corner, f"regulator at {load * 1e6:.0f} uA, {condition.name}",
                      condition_header(corner, condition), top=False)
    supply, regulated = supply_lines(corner, condition.vdd)
    if not regulated:
        raise SimulationError("no regulator cell to start loaded")
    # KLU refuses a nodeset on the resistors' thermal nodes, so this small deck does without.
    # The load fades out 0.25 V below vdd, far under any regulated level. As a
    # constant sink it gave the operating point a second solution with vdll
    # near 0.64 V at ss, -40 C and 289 uA, which the solver found.
    fade = f"0.5 * (1 + tanh((v(vdll) - {condition.vdd - 0.25:.6g}) / 0.02))"
    lines += [".options gminsteps=0"] + supply + [f"bload vdll 0 i = {load:.6g} * {fade}"]
    lines += state_lines({node: value for node, value in (start or {}).items()
                          if node == "vdd" or node.startswith(SUPPLY_NODES)}, None, condition.vdd, held={"vdd"})
    lines += [".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
    log = run("\n".join(lines) + "\n", corner.folder, f"regulator_{condition.name}")
    state = {}
    for match in re.finditer(r"(?m)^\s*(?:v\()?([a-z0-9_.]+)\)?\s*=\s*(\S+)\s*$", log.read_text(errors="replace")):
        node = match.group(1)
        if node in ("vdll", "vdll_reg", "pbias", "nbias", "pbiasl") or node.startswith(("xvreg.", "xbias.")):
            try:
                state[node] = float(match.group(2))
            except ValueError:
                continue
    if "vdll" not in state or not any(node.startswith("xvreg.") for node in state):
        raise SimulationError(f"regulator_{condition.name}: no regulator node voltages printed, see {log}")
    drop = condition.vdd - state["vdll"]
    if not REGULATOR_DROP[0] < drop < REGULATOR_DROP[1]:
        raise SimulationError(f"regulator_{condition.name}: vdll settled {drop * 1e3:.0f} mV below vdd, see {log}")
    return state


def top_loads(nets):
    """Wire loads and dummy gates of the analog top on nets that a block deck has."""
    text = re.sub(r"\n\+", " ", TOP.read_text())
    match = re.search(r"(?ims)^\.subckt\s+dll_analog\b.*?$(.*?)^\.ends", text)
    if not match:
        raise SimulationError(f"{TOP}: no dll_analog subcircuit")
    known = {net: net for net in nets}
    known["vss"] = "0"
    lines = []
    for line in match.group(1).splitlines():
        tokens = line.split("$")[0].split(";")[0].split()
        if not tokens or tokens[0].startswith("*") or tokens[0][0].lower() not in "cxr":
            continue
        if tokens[0][0].lower() == "x":
            plain = [token for token in tokens[1:] if "=" not in token]
            cell = plain[-1].lower()
            if cell in IP_CELLS:
                continue
            nodes = plain[:-1]
        else:
            nodes = tokens[1:3]
        if all(node.lower() in known for node in nodes):
            mapped = [known[node.lower()] for node in nodes]
            lines.append(" ".join([f"{tokens[0]}_top"] + mapped + tokens[1 + len(nodes):]))
    return lines


def subckt_bodies(text):
    """Subcircuits of a netlist as {name: (ports, body lines)}, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)$(.*?)^\.ends", joined):
        ports = [port.lower() for port in match.group(2).split() if "=" not in port]
        found[match.group(1).lower()] = (ports, match.group(3).splitlines())
    return found


def port_loads(text, cell, nets, supplies, prefix):
    """Gate-only copies of the devices on some ports of a cell, and its own capacitors there.

    nets maps the cell's ports to deck nets, supplies its other ports that
    the copies may tie to. Every MOS whose gate the ports reach, through
    any depth of subcircuits, is repeated with drain and source on its own
    bulk, so the deck net carries the gate load of the real next stage
    without the circuit behind it.
    """
    cells = subckt_bodies(text)
    if cell not in cells:
        raise SimulationError(f"no {cell} cell in the netlist")
    lines = []

    def walk(name, mapping, path):
        ports, body = cells[name]
        local = {port: mapping.get(port) for port in ports}
        for line in body:
            tokens = line.split("$")[0].split()
            if not tokens or tokens[0].startswith("*"):
                continue
            kind = tokens[0][0].lower()
            if kind == "c" and len(tokens) >= 4:
                ends = [local.get(node.lower()) for node in tokens[1:3]]
                if ends[0] in targets and ends[1] in rails or ends[1] in targets and ends[0] in rails:
                    lines.append(f"{tokens[0]}_{path} {ends[0]} {ends[1]} {' '.join(tokens[3:])}")
            if kind != "x":
                continue
            plain = [token for token in tokens[1:] if "=" not in token]
            child, nodes = plain[-1].lower(), [node.lower() for node in plain[:-1]]
            if child in cells:
                inner = {port: local.get(node) for port, node in zip(cells[child][0], nodes)}
                if any(net in targets for net in inner.values()):
                    walk(child, inner, f"{path}_{tokens[0][1:]}")
            elif child.startswith("sg13_") and len(nodes) == 4 and local.get(nodes[1]) in targets:
                bulk = local.get(nodes[3])
                if bulk not in rails:
                    raise SimulationError(f"{cell}: {tokens[0]} has its bulk on {nodes[3]}, not on a supply")
                parameters = " ".join(token for token in tokens[1:] if "=" in token)
                lines.append(f"{tokens[0]}_{path} {bulk} {local[nodes[1]]} {bulk} {bulk} {plain[-1]} {parameters}")

    targets = set(nets.values())
    rails = set(supplies.values())
    walk(cell, {**nets, **supplies}, prefix)
    if not lines:
        raise SimulationError(f"{cell}: no gate found on {', '.join(nets)}")
    return lines


def fine_levels(code):
    return [int(bit < code % FINE_STEPS) for bit in range(FINE_STEPS - 1)]


def sel_levels(code):
    return [int(stage == code // FINE_STEPS) for stage in range(STAGES)]


def code_pin_lines(codes, sel_times, fine_times, vdd):
    """sel and fine pins from kit inverters, one code for each CK rising edge.

    A pin that never changes is tied to a kit tie cell. sel_times[n] and
    fine_times[n] are the times at which the pins of edge n's code switch.
    """
    lines = ["xtiehi code_high vdd 0 sg13g2_tiehi", "xtielo code_low vdd 0 sg13g2_tielo"]
    pins = [(f"sel{stage}", [sel_levels(code)[stage] for code in codes], sel_times) for stage in range(STAGES)]
    pins += [(f"fine{bit}", [fine_levels(code)[bit] for code in codes], fine_times) for bit in range(FINE_STEPS - 1)]
    for pin, levels, times in pins:
        if len(set(levels)) == 1:
            lines.append(f"v{pin}_tie {pin} {'code_high' if levels[0] else 'code_low'} 0")
            continue
        # The driver inverts, so its source carries the complement.
        points = [(0.0, (1 - levels[0]) * vdd)]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                start = times[index] - DRIVER_LEAD
                points += [(start, (1 - levels[index - 1]) * vdd), (start + DRIVER_EDGE, (1 - levels[index]) * vdd)]
        lines += [f"v{pin}_src {pin}_src 0 {pwl(points)}", f"x{pin}_drv {pin} {pin}_src vdd 0 sg13g2_inv_1"]
    return lines


BLOCK_NETS = ["vdd", "vdll", "pbias", "nbias", "pbiasl", "ckp", "ckn", "rxclk", "rxclk_b", "linein", "dllclk",
              "dq", "repp", "repn", "fbclk", "fbclk_b", "pdq", "clk_logic"]


def path_blocks(corner):
    """The forward path and the replica, each block loaded as in the analog top."""
    sel = " ".join(f"sel{stage}" for stage in range(STAGES))
    fine = " ".join(f"fine{bit}" for bit in range(FINE_STEPS - 1))
    lines = ["xrx    ckp ckn rxclk rxclk_b pbias nbias vdd 0 rx",
             f"xpi    rxclk {fine} linein pbiasl nbias vdll 0 pi",
             f"xline  linein {sel} dllclk pbiasl nbias vdll 0 line",
             "xdq    dllclk dq vdd 0 dqdrv",
             f"cdq    dq 0 {DQ_LOAD:g}",
             "xrep   dllclk ckp ckn repp repn vdd 0 repdrv",
             "xrxr   repp repn fbclk fbclk_b pbias nbias vdd 0 rx",
             "xpd    rxclk fbclk pdq vdd 0 pd",
             "xdiv   rxclk_b vdd clk_logic vdd 0 div8",
             "xpdload pdq_buf pdq vdd 0 sg13g2_buf_1",
             "xclkload clk_logic_buf clk_logic vdd 0 sg13g2_buf_1"]
    lines += port_loads(corner.netlist.read_text(), "retime", {"clk": "linein"}, {"vdd": "vdd", "vss": "0"},
                        "retime")
    return lines + top_loads(BLOCK_NETS)


PATH_PROBES = ["ckp", "ckn", "rxclk", "linein", "dllclk", "dq", "repp", "repn", "fbclk", "vdll"]


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice printed in a log."""
    text = Path(log).read_text(errors="replace")
    start = text.find("Initial Transient Solution")
    if start < 0:
        raise SimulationError(f"{log}: no initial transient solution")
    voltages = {}
    for line in text[start:].splitlines()[5:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            break
        if "#" not in fields[0]:
            voltages[fields[0]] = value
    if not voltages:
        raise SimulationError(f"{log}: the initial transient solution is empty")
    return voltages


def held_by_regulator(node):
    return node in ("vdll", "vdll_reg") or node.startswith("xvreg.")


def state_lines(start, state, vdd, held=()):
    """Nodesets from a finished run's operating point, and the regulator's loaded state.

    The operating point is scaled to this supply. The regulator's nodes
    start at their loaded voltages, and its deck's bias nodes replace the
    finished run's as a guess.
    """
    state = state or {}
    guess = {}
    if start:
        scale = vdd / start["vdd"]
        guess = {node: value * scale for node, value in start.items() if not node.endswith("_src")}
    loaded = {node: value for node, value in state.items() if held_by_regulator(node)}
    guess.update({node: value for node, value in state.items() if node not in loaded})
    lines = [f".nodeset v({node})={value:.6g}" for node, value in guess.items()
             if node not in held and node not in loaded]
    lines += [f".ic v({node})={value:.6g}" for node, value in loaded.items()]
    return lines


def path_deck(corner, condition, period, codes, sel_times, fine_times, stop, probes, stem, steps,
              precharge=None, stops=(), tail=0.0, start=None, options=SIM_OPTIONS, state=None, currents=()):
    """One running-clock deck of the forward path and replica.

    With stops, the run halts at each ngspice stop condition in turn and
    ends tail after the last; stop is then only the longest it may run.
    currents are source currents written after the probes.
    """
    vdd = condition.vdd
    lines = deck_head(corner, f"block characterisation, {condition.name}, {stem}",
                      condition_header(corner, condition), top=False)
    lines += [f".options {options}"]
    supply, _ = supply_lines(corner, vdd)
    lines += supply + running_ck_lines(period, cm=condition.cm, delay=CK_START) + path_blocks(corner)
    lines += code_pin_lines(codes, sel_times, fine_times, vdd)
    held = {"vdd", "vdll", "ckp_src", "ckn_src"} | ({"repp", "repn"} if precharge else set())
    lines += state_lines(start, state, vdd, held)
    if precharge:
        # The replica driver's coupling settles over tens of ns. Its outputs
        # start from the levels that the reference run found, so a short run is settled.
        lines.append(f".ic v(repp)={precharge[0]:.6g} v(repn)={precharge[1]:.6g}")
    step = period / steps
    lines += [f"* maximum step {steps:.0f} a CK: {step * 1e12:.2f} ps"] + CONTROL_HEAD
    if stops:
        lines += [stops[0], f"tran 1p {stop:.6e} 0 {step:.4e}"]
        for condition_line in stops[1:]:
            lines += ["delete all", condition_line, "resume"]
        lines += ["delete all", "let t_last = time[length(time)-1]", f"let t_end = t_last + {tail:.6e}",
                  "stop when time > $&t_end", "resume"]
    else:
        lines.append(f"tran 1p {stop:.6e} 0 {step:.4e}")
    columns = [f"v({probe})" for probe in probes] + [f"i({source})" for source in currents]
    lines += [f"wrdata {stem}.txt {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_path(corner, stem, build, start=None, ladder=OP_LADDER):
    """Runs a path deck built by build(start, options), stepping down a ladder while its operating point fails."""
    if start:
        ladder = [(use, options) for use, options in ladder if use or "klu" not in options]
    else:
        ladder = [(use, options) for use, options in ladder if not use]
    for number, (use, options) in enumerate(ladder):
        try:
            return run(build(start if use else None, options), corner.folder, stem)
        except SimulationError as error:
            log = corner.folder / f"{stem}.log"
            text = log.read_text(errors="replace")
            if number == len(ladder) - 1 or "operating point" not in text:
                raise error
            log.rename(corner.folder / f"{stem}.failed{number}.log")


# ======================================================================
# Edge analysis
# ======================================================================

def chain(start, stop, count, lower, upper, what):
    """Delays from the n-th start edge to the n-th stop edge after the first start."""
    later = stop[stop > start[0]]
    if start.size < count or later.size < count:
        raise MeasureError(f"{what}: {min(start.size, later.size)} edges, need {count}")
    delays = later[:count] - start[:count]
    bad = np.flatnonzero((delays <= lower) | (delays >= upper))
    if bad.size:
        raise MeasureError(f"{what}: delay of edge {bad[0]} is {delays[bad[0]] * 1e12:.1f} ps, "
                           f"outside {lower * 1e12:.0f} to {upper * 1e12:.0f} ps")
    return delays


@dataclass(frozen=True)
class PathEdges:
    """Edge times of one path deck, for one polarity of the CK edge.

    Index n is the n-th CK edge of that polarity from the start of the run.
    """
    ck: np.ndarray
    rxclk: np.ndarray
    linein: np.ndarray
    dllclk: np.ndarray
    dq: np.ndarray


def path_edges(waves, vdd, vdll, period, count, polarity):
    """The first count edges of the forward path, paired by counting from the first CK edge."""
    time = waves["ckp"].time
    ck = differential_crossings(time, waves["ckp"].value, waves["ckn"].value, polarity)
    ck = ck[ck > CK_START]
    rxclk = crossings(time, waves["rxclk"].value, vdd / 2, polarity, minimum=0)
    linein = crossings(time, waves["linein"].value, vdll / 2, polarity, minimum=0)
    dllclk = crossings(time, waves["dllclk"].value, vdll / 2, polarity, minimum=0)
    dq = crossings(time, waves["dq"].value, vdd / 2, polarity, minimum=0)
    t_rx = chain(ck, rxclk, count, 0, period / 2, f"rx {polarity}")
    rx_edges = ck[:count] + t_rx
    t_pi = chain(rx_edges, linein, count, 0, period, f"pi {polarity}")
    li_edges = rx_edges + t_pi
    t_line = chain(li_edges, dllclk, count, 0, 40e-9, f"line {polarity}")
    dl_edges = li_edges + t_line
    t_dq = chain(dl_edges, dq, count, 0, period / 2, f"dqdrv {polarity}")
    return PathEdges(ck[:count], rx_edges, li_edges, dl_edges, dl_edges + t_dq)


def replica_edge(waves, vdd, period, dllclk_edge, polarity):
    """(t_repdrv, t_rx') of one dllclk edge: dllclk to the replica crossing, and on to fbclk."""
    time = waves["repp"].time
    found = differential_crossings(time, waves["repp"].value, waves["repn"].value, polarity, minimum=0)
    later = found[(found > dllclk_edge) & (found < dllclk_edge + period / 2)]
    if later.size == 0:
        raise MeasureError(f"repdrv {polarity}: no replica crossing within half a period of dllclk")
    crossing = float(later[0])
    fbclk = crossings(time, waves["fbclk"].value, vdd / 2, polarity, minimum=0)
    fbclk = fbclk[(fbclk > crossing) & (fbclk < crossing + period / 2)]
    if fbclk.size == 0:
        raise MeasureError(f"rx' {polarity}: no fbclk edge within half a period of the replica crossing")
    return crossing - dllclk_edge, float(fbclk[0]) - crossing


def replica_residual(waves, start, stop):
    """Mean of repp - repn over one cycle, from a dllclk edge to the next, V.

    The coupling capacitors carry no DC, so a settled pair has no mean
    difference over a whole cycle, whatever the duty and edge shapes.
    """
    time = waves["repp"].time
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the replica offset needs a cycle from {start * 1e9:.3f} ns inside the run")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, time, waves["repp"].value) - np.interp(grid, time, waves["repn"].value)))


# ----------------------------------------------------------------------
# Replica start levels
# ----------------------------------------------------------------------

# The replica outputs settle with one time constant, about 12 ns. Each
# crossing is followed by a fast kick of about 30 mV from rx' and the
# driver's cross-couple, which is gone after a sixth of a CK, so the decay
# is read on the rest of each plateau. Started about 20 mV off their
# settled levels on each leg, they read the replica path 8 to 10 ps long
# on the first edge and still 1 to 2.6 ps long on the eleventh.
REPLICA_GUESS   = 0.17         # first guess of each output's distance from CK's common mode at t = 0, V
REPLICA_CYCLES  = 3            # dllclk cycles run, the first one left out since the line starts from rest
REPLICA_PLATEAU = (0.15, 0.42)  # of a CK after a replica crossing, where the decay is read


def settled_replica(waves, period, dllclk_edges, precharge, cm=CK_CM, cycles=REPLICA_CYCLES):
    """Settled replica levels from a run that precharged repp and repn; returns (low, high, settle).

    low and high are the offsets of repp and repn from cm just before the
    first rising dllclk edge, once settled, and settle the decay time
    constant. The network is linear and has a single pole, so a run
    started off its settled state carries a residual that decays as
    exp(-t / settle) from t = 0, and on each leg the mean over a whole
    cycle is the residual alone. The residual at t = 0 is taken off the
    precharge and brought forward to the first edge.
    """
    time, positive, negative = waves["repp"].time, waves["repp"].value, waves["repn"].value
    edges = np.asarray(dllclk_edges, dtype=float)
    if edges.size < cycles + 1 or time[-1] < edges[cycles]:
        raise MeasureError(f"the replica levels need {cycles} dllclk cycles")
    rising = differential_crossings(time, positive, negative, "rising", minimum=0)

    # Time constant from the droop of every plateau
    taus = []
    for index in range(1, cycles):
        found = rising[(rising > edges[index]) & (rising < edges[index] + period / 2)]
        if found.size == 0:
            raise MeasureError(f"no replica crossing after dllclk edge {index}")
        for start in (found[0], found[0] + period / 2):
            early, late = start + REPLICA_PLATEAU[0] * period, start + REPLICA_PLATEAU[1] * period
            if late > time[-1]:
                continue
            for value in (positive, negative):
                first, last = np.interp(early, time, value) - cm, np.interp(late, time, value) - cm
                if first * last <= 0 or abs(last) >= abs(first):
                    raise MeasureError("a replica plateau does not decay towards the common mode")
                taus.append((late - early) / np.log(first / last))
    settle = float(np.median(taus))

    # Residual at t = 0, one estimate a cycle
    levels = []
    for value, start in zip((positive, negative), precharge):
        found = []
        for index in range(1, cycles):
            begin, end = edges[index], edges[index + 1]
            mean = np.mean(np.interp(np.linspace(begin, end, 4001), time, value)) - cm
            decay = settle / (end - begin) * (1 - np.exp(-(end - begin) / settle))
            found.append(mean * np.exp(begin / settle) / decay)
        levels.append((start - np.mean(found) - cm) * np.exp(-edges[0] / settle))
    if not levels[0] < 0 < levels[1]:
        raise MeasureError("the settled replica levels do not lie either side of the common mode")
    return levels[0], levels[1], settle


def stage_times(waves, vdll, start, stages, period, polarity):
    """Crossing times of y[stages[0]] down to y[stages[-1]] for one edge that entered the line at start.

    Each node's crossing is looked for from a quarter period before the
    crossing of the node above it, so a stage that is bypassed shows as a
    delay near zero and not as a missing edge.
    """
    edge = "falling" if polarity == "rising" else "rising"
    times, last = [], start
    for stage in stages:
        node = waves[f"y{stage}"]
        found = crossings(node.time, node.value, vdll / 2, edge, minimum=0)
        found = found[found > last - period / 4]
        if found.size == 0 or found[0] - last > period / 2:
            raise MeasureError(f"no {edge} edge on y{stage} within half a period of the stage above")
        last = float(found[0])
        times.append(last)
    return np.array(times)


# ======================================================================
# Runs
# ======================================================================

@dataclass(frozen=True)
class ReplicaDelays:
    """CK to rxclk, dllclk to DQ, dllclk to the replica crossing, and on to fbclk."""
    t_rx: float
    t_dqdrv: float
    t_repdrv: float
    t_rxr: float

    @property
    def mismatch(self):
        return (self.t_rx - self.t_rxr) + (self.t_dqdrv - self.t_repdrv)


# ----------------------------------------------------------------------
# Static runs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class StaticRun:
    """The first CK edge of a run at the static code REFERENCE_COARSE * 8, in s.

    line runs from linein to dllclk, entry from linein to the entry stage's
    output, stage is the mean delay of the stages between the entry and
    stage 1, which drives the larger output NAND. The falling fields hold
    only in a run that went on past the falling edge. replica_low,
    replica_high and settle (the settled offsets of repp and repn from the
    common mode before the first rising dllclk edge, in V, and their decay
    time constant, for precharging) and load (the mean current that pi and
    the line drew from a regulator over the first cycle, in A) hold only in
    a calibrating run, and the replica delays only in a run that read
    them. start is the run's operating point.
    """
    condition: Condition
    t_rx: float
    t_pi: float
    line: float
    entry: float
    stage: float
    t_dqdrv: float
    vdll: float
    start: dict = field(repr=False, default_factory=dict)
    t_rx_fall: float = float("nan")
    t_pi_fall: float = float("nan")
    replica_low: float = float("nan")
    replica_high: float = float("nan")
    settle: float = float("nan")
    t_repdrv: float = float("nan")
    t_rxr: float = float("nan")
    load: float = float("nan")

    @property
    def replica(self):
        return ReplicaDelays(self.t_rx, self.t_dqdrv, self.t_repdrv, self.t_rxr)

    @property
    def replica_levels(self):
        return self.replica_low, self.replica_high


def cycle_mean(wave, start, period):
    """Mean of a waveform over the period from start."""
    if wave.time[-1] < start + period:
        raise MeasureError(f"the run ends {(start + period - wave.time[-1]) * 1e12:.0f} ps short of a whole cycle")
    grid = np.linspace(start, start + period, 2001)
    return float(np.mean(np.interp(grid, wave.time, wave.value)))


def static_probes(coarse):
    return PATH_PROBES + [f"xline.y{stage}" for stage in range(coarse, 0, -1)]


def precharge_guess(cm=CK_CM):
    """repp and repn at t = 0 before the replica levels are known."""
    return cm - REPLICA_GUESS, cm + REPLICA_GUESS


def precharge_levels(levels, settle, first_edge, cm=CK_CM, scale=1.0):
    """repp and repn at t = 0 such that they sit at their settled levels about cm when dllclk first rises.

    levels are the settled offsets from the common mode before the first
    rising edge, scale their ratio at another supply.
    """
    grow = scale * np.exp(first_edge / settle)
    return cm + levels[0] * grow, cm + levels[1] * grow


def static_run(corner, condition, period, stem, steps, precharge=None, start=None, falling=True, state=None,
               calibrate=False):
    """A rising CK edge at a static code, and the falling one after it if asked, run until the replica answered.

    A precharged run reads the replica on its first edge. A calibrating
    run goes on for REPLICA_CYCLES dllclk cycles and finds the replica's
    settled levels from its residual.
    """
    code = REFERENCE_COARSE * FINE_STEPS
    probes = static_probes(REFERENCE_COARSE)
    half = condition.vdd / 2
    node = "fbclk" if precharge and not calibrate else "dq"
    stops = [f"stop when v({node}) > {half:g}"] + ([f"stop when v({node}) < {half:g}"] if falling else [])
    tail = (REPLICA_CYCLES - 0.25) * period if calibrate else period / 4
    currents = ["vload"] if calibrate and supply_lines(corner, condition.vdd)[1] else []
    log = run_path(corner, stem, lambda start, options: path_deck(
        corner, condition, period, [code], [0.0], [0.0], CK_START + (12 + REPLICA_CYCLES) * period, probes, stem,
        steps, precharge=precharge, stops=stops, tail=tail, start=start, options=options, state=state,
        currents=currents), start)
    names = PATH_PROBES + [f"y{stage}" for stage in range(REFERENCE_COARSE, 0, -1)] + currents
    waves = read_probes(corner.folder / f"{stem}.txt", names)
    vdll = float(np.mean(waves["vdll"].value))
    rising = path_edges(waves, condition.vdd, vdll, period, 1, "rising")
    stages = stage_times(waves, vdll, rising.linein[0], range(REFERENCE_COARSE, 0, -1), period, "rising")
    fields = dict(t_rx=rising.rxclk[0] - rising.ck[0], t_pi=rising.linein[0] - rising.rxclk[0],
                  line=rising.dllclk[0] - rising.linein[0], entry=stages[0] - rising.linein[0],
                  stage=(stages[-2] - stages[0]) / (REFERENCE_COARSE - 2),
                  t_dqdrv=rising.dq[0] - rising.dllclk[0], vdll=vdll)
    if currents:
        fields["load"] = cycle_mean(waves["vload"], rising.ck[0], period)
    if falling:
        down = path_edges(waves, condition.vdd, vdll, period, 1, "falling")
        fields.update(t_rx_fall=down.rxclk[0] - down.ck[0], t_pi_fall=down.linein[0] - down.rxclk[0])
    if calibrate:
        dllclk = crossings(waves["dllclk"].time, waves["dllclk"].value, vdll / 2, "rising", minimum=1)
        fields.update(zip(("replica_low", "replica_high", "settle"),
                          settled_replica(waves, period, dllclk, precharge, condition.cm)))
    elif precharge:
        fields.update(zip(("t_repdrv", "t_rxr"), replica_edge(waves, condition.vdd, period, rising.dllclk[0],
                                                              "rising")))
    return StaticRun(condition, start=operating_point(log), **{key: float(value) for key, value in fields.items()})


# ----------------------------------------------------------------------
# Main run
# ----------------------------------------------------------------------

# Every measured edge follows an edge of the same code. A starved stage
# remembers how long ago its last edge passed, and a code that changed
# every CK moved the stage delays by about 2 ps each at ss and the first
# fine steps by up to 6 ps at ff. The interpolator shares its bias with
# the line's stages, so its delay also waits for the line to fill.
#
#   coarse 1, hold, at least 2 line at coarse 1, replica at coarse 1 and up
#   code 0, two edges          line input to output at code 0, replica at coarse 0
#   fine 1 to 7, hold each     interpolator and code-0 line at each fine code
#   coarse 31, two edges       the second passes every stage: entry, stages, exit
#   coarse 31 until full       interpolator at fine 0 with every stage switching
#
# Coarse 0 and coarse 1 are read on edges of their own. At coarse 0 entry 0
# drives the output NAND's narrow B input, so dllclk leaves with another
# edge shape than at every other coarse code, and at ss the DQ driver
# answers it about 15 ps and the replica path about 22 ps later. At coarse 1 the edge enters
# next to y1, which carries the output NAND's A input, twice an x NAND, so
# the entry from linein to y1 is slower than the one to y31 that the
# travelling edge reads.
#
# Coarse 1 comes first, since its replica delay stands for every lock code
# and the replica outputs start at its settled levels. Every code change
# moves one dllclk edge against the other once, which leaves the replica
# outputs a residual of their swing times the move over the 12 ns time
# constant. The fine steps to code 7 and the carry to code 8 left 4.5 mV on
# each leg, and read the replica path 1.8 ps short at tt.

@dataclass(frozen=True)
class Schedule:
    """Codes of the main run, one for each CK rising edge, and the edges that are measured."""
    codes: list
    zero: int           # code 0, replica at coarse 0
    fine: list          # fine codes 0 to 7 at coarse 0
    one: int            # coarse 1, fine 0, replica at coarse 1 and up
    travel: int         # the edge that passes every stage
    full: int           # coarse 31, fine 0, the line full


def main_schedule(period, reference, hold):
    top = (STAGES - 1) * FINE_STEPS
    codes = [FINE_STEPS] * max(hold, 2)
    one = len(codes) - 1
    zero = one + 2
    codes += [0, 0] + [fine for fine in range(1, FINE_STEPS) for _ in range(hold)]
    codes += [top, top]
    travel = len(codes) - 1
    line = reference.line + (STAGES - 1 - REFERENCE_COARSE) * reference.stage
    codes += [top] * int(np.ceil(line / period))
    fine = [zero] + [zero + hold * step for step in range(1, FINE_STEPS)]
    return Schedule(codes, zero, fine, one, travel, len(codes) - 1)


def change_times(codes, period, reference):
    """Times at which the sel and fine pins of each edge's code should switch.

    fine switches after linein has fallen and before rxclk rises, sel while
    the entry clock is low. Both windows come from the reference run; where
    the fine window is shut, the rising edge is kept whole.
    """
    sel_times, fine_times = [0.0], [0.0]
    tree = max(reference.entry - reference.stage, 0.0)
    for index in range(1, len(codes)):
        ck_rise = CK_START + index * period + CK_EDGE / 2
        rx_rise = ck_rise + reference.t_rx
        rx_fall = ck_rise - period / 2 + reference.t_rx_fall
        pi_fall = reference.t_pi_fall + (codes[index - 1] % FINE_STEPS) * reference.stage / FINE_STEPS
        pi_rise = reference.t_pi + (codes[index] % FINE_STEPS) * reference.stage / FINE_STEPS
        linein_fall, linein_rise = rx_fall + pi_fall, rx_rise + pi_rise
        sel_times.append((linein_fall + linein_rise) / 2 + tree)
        if rx_rise - linein_fall > 2 * CHANGE_GUARD:
            fine_times.append((linein_fall + rx_rise) / 2)
        else:
            fine_times.append(rx_rise - CHANGE_GUARD)
    return sel_times, fine_times


def switch_delay(waves, vdd, pin, planned, polarity):
    """Mean time from the planned switching times to the pin's own crossings."""
    found = crossings(waves[pin].time, waves[pin].value, vdd / 2, polarity, minimum=0)
    delays = [found[found > time - DRIVER_LEAD][0] - time for time in planned
              if np.any(found > time - DRIVER_LEAD)]
    if not delays:
        raise MeasureError(f"{pin}: no {polarity} switch seen")
    return float(np.mean(delays))


@dataclass(frozen=True)
class LineRun:
    """Steady-code delays of the main run at the corner, in s.

    pi_rise and pi_fall hold rxclk to linein and zero_rise and zero_fall
    linein to dllclk for fine codes 0 to 7 at coarse 0. pi_full is the
    interpolator at code 248 once every stage of the line switches. entry
    runs from linein to y31, stage[i - 1] from y[i + 1] to y[i] for i = 1
    to 30, and exit from y1 to dllclk, all on the edge that entered at
    stage 31. one_rise and one_fall run from linein to dllclk at code 8.
    replica and replica_fall are read at code 0, replica_one and
    replica_one_fall at code 8, which stands for every code from 8 up.
    replica_offset is the mean of repp - repn over the cycle that ends at
    the code-8 edge read, in V, which a settled pair holds at zero.
    falling_clean counts falling edges whose code held while they crossed;
    the others are NaN.
    """
    pi_rise: np.ndarray
    pi_fall: np.ndarray
    pi_full: float
    pi_full_fall: float
    zero_rise: np.ndarray
    zero_fall: np.ndarray
    entry_rise: float
    entry_fall: float
    stage_rise: np.ndarray
    stage_fall: np.ndarray
    exit_rise: float
    exit_fall: float
    one_rise: float
    one_fall: float
    replica: ReplicaDelays
    replica_fall: ReplicaDelays
    replica_one: ReplicaDelays
    replica_one_fall: ReplicaDelays
    replica_offset: float
    falling_clean: int
    vdll: float

    def line(self, edge="rise"):
        """linein to dllclk of every coarse code at fine 0.

        Codes 0 and 1 are read on their own edges. From code 2 up the edge
        enters as at stage 31 and passes stages 1 to coarse - 1, whose
        delays include the heavy load of y1 once.
        """
        zero, one, entry, stage, last = (
            (self.zero_rise, self.one_rise, self.entry_rise, self.stage_rise, self.exit_rise) if edge == "rise"
            else (self.zero_fall, self.one_fall, self.entry_fall, self.stage_fall, self.exit_fall))
        below = np.cumsum(stage)
        return np.concatenate(([zero[0], one], entry + below + last))

    def replica_at(self, edge="rise"):
        """Replica delays that stand for coarse 1 and up, where every corner locks."""
        return self.replica_one if edge == "rise" else self.replica_one_fall

    def path(self, edge="rise"):
        """rxclk to dllclk by coarse and fine code, 32 by 8.

        The fine codes are measured at coarse 0, where the line's input tree
        answers each one as it does at every coarse code. The interpolator
        shares its bias with the line's stages and slows or speeds as more
        of them switch, so its change from coarse 0 to the full line is
        spread in proportion to the coarse code.
        """
        pi, zero, full = ((self.pi_rise, self.zero_rise, self.pi_full) if edge == "rise"
                          else (self.pi_fall, self.zero_fall, self.pi_full_fall))
        fine = pi + zero - zero[0]
        share = np.arange(STAGES) / (STAGES - 1)
        return self.line(edge)[:, None] + fine[None, :] + (full - pi[0]) * share[:, None]

    def loop_path(self, edge="rise"):
        """path(), with coarse 0 moved by its replica's own delay against coarse 1 and up.

        Added to replica_at()'s t_repdrv + t_rx', it gives the loop delay of
        every code, coarse 0 included. The forward path at coarse 0 then
        takes the replica's change for the DQ driver's, which no corner's
        lock code uses.
        """
        here, there = (self.replica, self.replica_one) if edge == "rise" else (self.replica_fall,
                                                                                 self.replica_one_fall)
        path = self.path(edge).copy()
        path[0] += (here.t_repdrv + here.t_rxr) - (there.t_repdrv + there.t_rxr)
        return path


def main_run(corner, condition, period, reference, precharge, steps, hold, stem="main", state=None):
    plan = main_schedule(period, reference, hold)
    codes, count = plan.codes, len(plan.codes)
    sel_times, fine_times = change_times(codes, period, reference)
    travel = reference.line + (STAGES - 1 - REFERENCE_COARSE) * reference.stage
    stop = max(CK_START + plan.travel * period + reference.t_rx + reference.t_pi + travel,
               CK_START + plan.full * period + reference.t_rx + reference.t_pi + reference.stage) + 0.75 * period
    stages = [f"y{stage}" for stage in range(STAGES - 1, 0, -1)]
    pins = ["sel0", "sel31", "fine0", "fine6"]
    run_path(corner, stem, lambda start, options: path_deck(
        corner, condition, period, codes, sel_times, fine_times, stop,
        PATH_PROBES + [f"xline.{node}" for node in stages] + pins, stem, steps, precharge=precharge,
        start=start, options=options, state=state), reference.start)
    waves = read_probes(corner.folder / f"{stem}.txt", PATH_PROBES + stages + pins)
    vdd = condition.vdd
    vdll = float(np.mean(waves["vdll"].value))
    rising = path_edges(waves, vdd, vdll, period, plan.travel + 1, "rising")
    falling = path_edges(waves, vdd, vdll, period, plan.travel + 1, "falling")

    # The interpolator sees every edge, the line only those it has passed by the end
    time = waves["ckp"].time
    ck = differential_crossings(time, waves["ckp"].value, waves["ckn"].value, "rising")
    ck = ck[ck > CK_START][:count]
    rx = ck + chain(ck, crossings(time, waves["rxclk"].value, vdd / 2, "rising"), count, 0, period / 2, "rx rising")
    linein = rx + chain(rx, crossings(time, waves["linein"].value, vdll / 2, "rising"), count, 0, period, "pi rising")
    ck_fall = differential_crossings(time, waves["ckp"].value, waves["ckn"].value, "falling")
    ck_fall = ck_fall[ck_fall > CK_START][:count]
    rx_fall = ck_fall + chain(ck_fall, crossings(time, waves["rxclk"].value, vdd / 2, "falling"), count, 0,
                              period / 2, "rx falling")
    linein_fall = rx_fall + chain(rx_fall, crossings(time, waves["linein"].value, vdll / 2, "falling"), count,
                                  0, period, "pi falling")

    # Code pins switched inside their windows
    leave = next(index for index in range(1, count) if codes[index - 1] // FINE_STEPS == 0
                 and codes[index] // FINE_STEPS != 0)
    top = codes.index((STAGES - 1) * FINE_STEPS)
    sel_delay = np.mean([switch_delay(waves, vdd, "sel0", [sel_times[leave]], "falling"),
                         switch_delay(waves, vdd, "sel31", [sel_times[top]], "rising")])
    switched = [next(index for index in range(1, count) if fine_levels(codes[index])[bit]
                     and not fine_levels(codes[index - 1])[bit]) for bit in (0, FINE_STEPS - 2)]
    fine_delay = np.mean([switch_delay(waves, vdd, "fine0", [fine_times[switched[0]]], "rising"),
                          switch_delay(waves, vdd, "fine6", [fine_times[switched[1]]], "rising")])
    tree = max(reference.entry - reference.stage, 0.0)
    clean = np.ones(count, dtype=bool)
    for index in range(1, count):
        if codes[index] == codes[index - 1]:
            continue
        sel_at, fine_at = sel_times[index] + sel_delay, fine_times[index] + fine_delay
        if sel_at > linein[index] or fine_at > rx[index]:
            raise MeasureError(f"the code of edge {index} switched after the edge entered")
        if sel_at < linein_fall[index - 1] + tree or fine_at < linein_fall[index - 1]:
            clean[index - 1] = False

    def falling_or_nan(values, index):
        return float(values[index]) if clean[index] else np.nan

    # Interpolator and code-0 line by fine code, and the interpolator with the line full
    pi_rise = linein[plan.fine] - rx[plan.fine]
    pi_fall = np.array([falling_or_nan(linein_fall - rx_fall, index) for index in plan.fine])
    zero_rise = rising.dllclk[plan.fine] - rising.linein[plan.fine]
    zero_fall = np.array([falling_or_nan(falling.dllclk - falling.linein, index) for index in plan.fine])

    # The edge that passes every stage
    travel_rise = stage_times(waves, vdll, rising.linein[plan.travel], range(STAGES - 1, 0, -1), period, "rising")
    travel_fall = stage_times(waves, vdll, falling.linein[plan.travel], range(STAGES - 1, 0, -1), period, "falling")

    # Replica on the second code-0 edge and on the last code-8 edge
    def replicas(index):
        rep_rise = replica_edge(waves, vdd, period, rising.dllclk[index], "rising")
        rep_fall = replica_edge(waves, vdd, period, falling.dllclk[index], "falling")
        return (ReplicaDelays(rising.rxclk[index] - rising.ck[index],
                              rising.dq[index] - rising.dllclk[index], *rep_rise),
                ReplicaDelays(falling.rxclk[index] - falling.ck[index],
                              falling.dq[index] - falling.dllclk[index], *rep_fall))

    replica, replica_fall = replicas(plan.zero)
    replica_one, replica_one_fall = replicas(plan.one)
    replica_offset = replica_residual(waves, rising.dllclk[plan.one - 1], rising.dllclk[plan.one])

    return LineRun(pi_rise=pi_rise, pi_fall=pi_fall,
                   pi_full=float(linein[plan.full] - rx[plan.full]),
                   pi_full_fall=falling_or_nan(linein_fall - rx_fall, plan.full),
                   zero_rise=zero_rise, zero_fall=zero_fall,
                   entry_rise=float(travel_rise[0] - rising.linein[plan.travel]),
                   entry_fall=float(travel_fall[0] - falling.linein[plan.travel]),
                   stage_rise=np.diff(travel_rise)[::-1], stage_fall=np.diff(travel_fall)[::-1],
                   exit_rise=float(rising.dllclk[plan.travel] - travel_rise[-1]),
                   exit_fall=float(falling.dllclk[plan.travel] - travel_fall[-1]),
                   one_rise=float(rising.dllclk[plan.one] - rising.linein[plan.one]),
                   one_fall=falling_or_nan(falling.dllclk - falling.linein, plan.one),
                   replica=replica, replica_fall=replica_fall, replica_one=replica_one,
                   replica_one_fall=replica_one_fall, replica_offset=replica_offset,
                   falling_clean=int(np.count_nonzero(clean)), vdll=vdll)


# ----------------------------------------------------------------------
# Long static run of the replica
# ----------------------------------------------------------------------

CHECK_CK = 22                  # CK edges of the long static run, the last one read


def long_static_run(corner, condition, period, steps, code=FINE_STEPS, state=None, start=None, count=CHECK_CK,
                    stem="long_static"):
    """Replica delays on the last of count CK edges at a static code, the replica started from its first guess.

    The run does not use the reference run's settled levels, so it checks
    them: by the last edge the guess's residual has decayed for about three
    time constants.
    """
    codes = [code] * count
    stop = CK_START + (count + 1.5) * period
    run_path(corner, stem, lambda start, options: path_deck(
        corner, condition, period, codes, [0.0] * count, [0.0] * count, stop, PATH_PROBES, stem, steps,
        precharge=precharge_guess(condition.cm), start=start, options=options, state=state), start)
    waves = read_probes(corner.folder / f"{stem}.txt", PATH_PROBES)
    vdll = float(np.mean(waves["vdll"].value))
    rising = path_edges(waves, condition.vdd, vdll, period, count, "rising")
    last = count - 1
    t_repdrv, t_rxr = replica_edge(waves, condition.vdd, period, rising.dllclk[last], "rising")
    return ReplicaDelays(rising.rxclk[last] - rising.ck[last], rising.dq[last] - rising.dllclk[last], t_repdrv, t_rxr)


# ----------------------------------------------------------------------
# Detector aperture
# ----------------------------------------------------------------------

PD_CK_STEPS = 200          # maximum step, steps a CK
PD_BRACKET = 16e-12
PD_NARROW  = 4e-12            # half width of the second side's bracket, around the first threshold
PD_PRESET  = 100e-12
PD_START   = 0.3e-9


def detector_deck(corner, period, stem, bisections):
    """pd alone, its inputs from kit inverters, bisecting the skew that flips q."""
    vdd = corner.vdd
    lines = deck_head(corner, f"detector aperture, {stem}", top=False)
    lines += [".param skew = 0", f".param pre = {-PD_PRESET:g}", f"vdd vdd 0 {vdd:.6g}"]

    # Sources are inverted by the kit drivers. clk's first edge presets q,
    # the next two sit at the trial skew from d's edges.
    data, clock = [(0.0, vdd)], [("0", vdd)]
    for cycle in range(3):
        start = PD_START + cycle * period
        data += [(start, vdd), (start + CK_EDGE, 0.0), (start + period / 2, 0.0), (start + period / 2 + CK_EDGE, vdd)]
        shift = "skew" if cycle else "pre"
        clock += [(f"{{{start:.6e}+{shift}}}", vdd), (f"{{{start + CK_EDGE:.6e}+{shift}}}", 0.0),
                  (f"{{{start + period / 2:.6e}+{shift}}}", 0.0), (f"{{{start + period / 2 + CK_EDGE:.6e}+{shift}}}", vdd)]
    lines += [f"vd dsrc 0 {pwl(data)}",
              "vclk csrc 0 pwl(" + " ".join(f"{time} {value:.6g}" for time, value in clock) + ")",
              f"rd dsrc dbuf {CK_SOURCE_OHMS}", f"rclk csrc cbuf {CK_SOURCE_OHMS}",
              "xdrvd rxclk dbuf vdd 0 sg13g2_inv_4", "xdrvc fbclk cbuf vdd 0 sg13g2_inv_4",
              "xpd rxclk fbclk pdq vdd 0 pd", "xpdload pdq_buf pdq vdd 0 sg13g2_buf_1"]
    lines += top_loads(["vdd", "rxclk", "fbclk", "pdq"])

    # rxclk carries the interpolator's input as fbclk carries its copy in
    # the top, or the two pins differ by the head's load (12 ps at ss).
    lines += port_loads(corner.netlist.read_text(), "pi", {"in": "rxclk"}, {"vdd": "vdd", "vss": "0"}, "pi")

    # q is read after the second trial edge, once from q low and once from
    # q high. The pin skew of the last trial sets the threshold at the pins.
    # Results are declared before the first run so that they outlive its plot.
    read = PD_START + 2.4 * period
    step = period / PD_CK_STEPS
    lines += [f"* maximum step {PD_CK_STEPS} a CK: {step * 1e12:.2f} ps"] + CONTROL_HEAD[:2]
    lines += [f"let {name} = 0" for name in ("lo", "hi", "mid", "n", "qv", "td", "tc", "pin0", "pin1",
                                             "source0", "source1", "threshold0", "threshold1")]
    def bisect(low, high, steps):
        return [f"let lo = {low}", f"let hi = {high}", "let n = 0",
                f"while n lt {steps}",
                "  let mid = (lo + hi) / 2", "  set value = \"$&mid\"", "  alterparam skew=$value", "  reset",
                f"  tran 1p {read:.6e} 0 {step:.4e}",
                "  let qv = v(pdq)[length(time)-1]",
                f"  if qv gt {vdd / 2:g}", "    let hi = mid", "  else", "    let lo = mid", "  end",
                "  let n = n + 1", "end"]

    # The second side searches near the first threshold with two steps
    # fewer, and again over the whole bracket if it ends at an edge.
    narrow = bisections - int(round(np.log2(PD_BRACKET / PD_NARROW)))
    edge = PD_NARROW * (1 - 0.5 ** (narrow - 1))
    for side, preset in enumerate((-PD_PRESET, PD_PRESET)):
        lines.append(f"alterparam pre={preset:.6e}")
        if side == 0:
            lines += bisect(f"{-PD_BRACKET:.6e}", f"{PD_BRACKET:.6e}", bisections)
        else:
            lines += bisect(f"threshold0 - {PD_NARROW:.6e}", f"threshold0 + {PD_NARROW:.6e}", narrow)
            lines += [f"if abs((lo + hi) / 2 - threshold0) gt {edge:.6e}"]
            lines += ["  " + line for line in bisect(f"{-PD_BRACKET:.6e}", f"{PD_BRACKET:.6e}", bisections)]
            lines += ["end"]
        lines += ["let td = -1", "let tc = -1",
                  f"meas tran td when v(rxclk)={vdd / 2:g} rise=3",
                  f"meas tran tc when v(fbclk)={vdd / 2:g} rise=3",
                  "if td lt 0", "  echo \"detector: data edge not found\"", "end",
                  "if tc lt 0", "  echo \"detector: clock edge not found\"", "end",
                  f"let pin{side} = tc - td", f"let source{side} = mid", f"let threshold{side} = (lo + hi) / 2"]
    lines += [f"echo \"pd_{name}{side} = $&{name}{side}\"" for side in (0, 1) for name in ("pin", "source", "threshold")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Detector:
    """clk minus d skew at the pd pins at which q turns, mean of both starting states, and their difference, s."""
    offset: float
    hysteresis: float


def detector_run(corner, period, bisections, stem="detector"):
    log = run(detector_deck(corner, period, stem, bisections), corner.folder, stem)
    text = log.read_text(errors="replace")
    if "edge not found" in text:
        raise MeasureError(f"{stem}: a detector edge was not found, see {log}")
    values = {}
    for name in ("pin", "source", "threshold"):
        for side in (0, 1):
            match = re.search(rf"^pd_{name}{side} = (\S+)", text, re.MULTILINE)
            if not match:
                raise MeasureError(f"{stem}: pd_{name}{side} not printed, see {log}")
            values[f"{name}{side}"] = float(match.group(1))
    pins = []
    for side in (0, 1):
        if abs(values[f"threshold{side}"]) > PD_BRACKET * (1 - 0.5 ** (bisections - 1)):
            raise MeasureError(f"{stem}: the detector threshold lies outside +-{PD_BRACKET * 1e12:.0f} ps")
        pins.append(values[f"threshold{side}"] + values[f"pin{side}"] - values[f"source{side}"])
    return Detector((pins[0] + pins[1]) / 2, abs(pins[0] - pins[1]))


# ----------------------------------------------------------------------
# Detector, divider and retime timing
# ----------------------------------------------------------------------

# The code holds TIMING_CODES[0] from the operating point and moves to each
# next one for the next linein falling edge: a carry, where every fine bit
# falls and sel moves within its predecode group, then every fine bit rises
# and sel moves in both groups.
TIMING_CODES  = (7, 8, 127)
TIMING_STEPS  = 50             # maximum step, steps a CK; the figures are 0.1 to 0.7 ns
TIMING_WINDOW = 1.2e-9         # longest retime settle looked for after a sampling edge
TIMING_PROBES = ["rxclk", "linein", "fbclk", "pdq", "clk_logic", "vdll"] + \
                [f"fine{bit}" for bit in range(FINE_STEPS - 1)] + [f"sel{stage}" for stage in range(STAGES)]
TIMING_START  = ("xbias.", "xvreg.", "xrx.", "xrxr.", "pbias", "nbias", "pbiasl", "vdll")

# Without the line, ngspice's own gmin stepping finds this deck's operating
# point, where source stepping fails on retime's latches.
TIMING_LADDER = ((True, ""), (False, ""))


@dataclass(frozen=True)
class Timing:
    """Delays of the detector, divider and retime that the settling run takes, in s.

    t_pd_rise and t_pd_fall run from fbclk rising to q rising and falling,
    t_div from rxclk falling to the clk_logic rising edge it makes through
    div8, and retime_fine and retime_coarse from linein falling to the last
    crossing of fine[6:0] and of sel[31:0], the worst of the code changes.
    """
    t_pd_rise: float
    t_pd_fall: float
    t_div: float
    retime_fine: float
    retime_coarse: float

    @property
    def t_pd(self):
        return (self.t_pd_rise + self.t_pd_fall) / 2

    def fit_ps(self):
        """The figures under the names of the settling run's fit, in ps."""
        return {"t_pd_ps": self.t_pd * 1e12, "t_div_ps": self.t_div * 1e12,
                "retime_fine_ps": self.retime_fine * 1e12, "retime_coarse_ps": self.retime_coarse * 1e12}


def timing_schedule(period, reference, codes=TIMING_CODES):
    """Times at which the code bus moves to each code after the first, and the divider's release.

    Each change falls half a period after the linein falling edge that the
    reference run predicts before it, so retime samples it on the next one.
    """
    linein_fall = CK_START + CK_EDGE / 2 + period / 2 + reference.t_rx_fall + reference.t_pi_fall
    changes = [0.0]
    for index in range(1, len(codes)):
        fine = codes[index - 1] % FINE_STEPS
        changes.append(linein_fall + (index - 1) * period + fine * reference.stage / FINE_STEPS + period / 2)
    release = CK_START + CK_EDGE / 2 + reference.t_rx + period / 4
    return changes, release


def timing_deck(corner, period, codes, changes, release, stop, stem, start=None, options=SIM_OPTIONS, state=None):
    """rx, pi, retime, pd and div8 on a running clock, each loaded as in the analog top.

    rx' takes a replica pair that rises an eighth of a period after and then
    before rxclk, so q toggles on every fbclk edge. The line is present as
    the gate load of its input and select pins.
    """
    vdd = corner.vdd
    text = corner.netlist.read_text()
    lines = deck_head(corner, f"detector, divider and retime timing, {stem}", top=False)
    lines += [f".options {options}"]
    supply, _ = supply_lines(corner, vdd)
    lines += supply + running_ck_lines(period, delay=CK_START)

    edges = []
    for cycle in range(int(np.ceil((stop - CK_START) / period)) + 1):
        rise = CK_START + cycle * period + (period if cycle % 2 == 0 else -period) / 8
        edges += [(rise, 1), (rise + period / 2, 0)]
    positive, negative = ck_points(edges, CK_CM)
    lines += [f"vrepp repp_src 0 {pwl(positive)}", f"vrepn repn_src 0 {pwl(negative)}",
              f"rrepp repp_src repp {CK_SOURCE_OHMS}", f"rrepn repn_src repn {CK_SOURCE_OHMS}"]

    fine = " ".join(f"fine{bit}" for bit in range(FINE_STEPS - 1))
    ports = subckt_ports(text, "retime")
    if ports is None:
        raise SimulationError(f"{corner.netlist}: no retime cell")
    nets = {"clk": "linein", "vdd": "vdd", "vss": "0", **{f"code{bit}": f"code{bit}" for bit in range(8)},
            **{f"sel{stage}": f"sel{stage}" for stage in range(STAGES)},
            **{f"fine{bit}": f"fine{bit}" for bit in range(FINE_STEPS - 1)}}
    lines += ["xrx    ckp ckn rxclk rxclk_b pbias nbias vdd 0 rx",
              "xrxr   repp repn fbclk fbclk_b pbias nbias vdd 0 rx",
              f"xpi    rxclk {fine} linein pbiasl nbias vdll 0 pi",
              instance("xret", "retime", ports, nets),
              "xpd    rxclk fbclk pdq vdd 0 pd",
              "xdiv   rxclk_b rstb clk_logic vdd 0 div8",
              "xpdload pdq_buf pdq vdd 0 sg13g2_buf_1",
              "xclkload clk_logic_buf clk_logic vdd 0 sg13g2_buf_1",
              f"vrst rst_src 0 {pwl([(0.0, 0.0), (release, 0.0), (release + DRIVER_EDGE, vdd)])}",
              "xrstbuf rstb rst_src vdd 0 sg13g2_buf_1"]
    lines += code_lines(list(zip(changes, codes)), vdd)
    line_nets = {"in": "linein", **{f"sel{stage}": f"sel{stage}" for stage in range(STAGES)}}
    lines += port_loads(text, "line", line_nets, {"vdd": "vdll", "vss": "0"}, "line")
    lines += top_loads(["vdd", "vdll", "pbias", "nbias", "pbiasl", "ckp", "ckn", "rxclk", "rxclk_b", "linein",
                        "repp", "repn", "fbclk", "fbclk_b", "pdq", "clk_logic"])
    lines += state_lines({node: value for node, value in (start or {}).items()
                          if node == "vdd" or node.startswith(TIMING_START)}, state, vdd, held={"vdd"})

    step = period / TIMING_STEPS
    lines += [f"* maximum step {TIMING_STEPS} a CK: {step * 1e12:.2f} ps"] + CONTROL_HEAD
    lines += [f"tran 1p {stop:.6e} 0 {step:.4e}",
              f"wrdata {stem}.txt {' '.join(f'v({probe})' for probe in TIMING_PROBES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_before(edges, time, span, what):
    """The last of edges within span before time."""
    before = edges[(edges < time) & (edges > time - span)]
    if before.size == 0:
        raise MeasureError(f"{what}: no edge within {span * 1e12:.0f} ps before {time * 1e9:.3f} ns")
    return float(before[-1])


def settle_time(waves, pins, threshold, edge, window, previous, wanted, what):
    """Last crossing of any pin within window after edge.

    Every pin must sit at its wanted level at the end of the window, and
    each one that changes must cross inside it.
    """
    last = None
    for pin, before, level in zip(pins, previous, wanted):
        wave = waves[pin]
        found = np.concatenate([crossings(wave.time, wave.value, threshold, polarity, minimum=0)
                                for polarity in ("rising", "falling")])
        found = found[(found > edge) & (found < edge + window)]
        if found.size:
            last = max(last or 0.0, float(found.max()) - edge)
        elif before != level:
            raise MeasureError(f"{what}: {pin} did not move after the sampling edge")
        if (np.interp(edge + window, wave.time, wave.value) > threshold) != bool(level):
            raise MeasureError(f"{what}: {pin} is not {'high' if level else 'low'} "
                               f"{window * 1e12:.0f} ps after the sampling edge")
    if last is None:
        raise MeasureError(f"{what}: no pin moved after the sampling edge")
    return last


def timing_figures(waves, vdd, vdll, period, codes, changes):
    """Timing from the waves of a timing deck, changes[k] being when the code bus moved to codes[k]."""
    # The first decision starts from whatever state the operating point
    # left in the latch, which can sit between the rails, so it is skipped.
    fbclk = crossings(waves["fbclk"].time, waves["fbclk"].value, vdd / 2, "rising", minimum=2)
    pd = {}
    for polarity in ("rising", "falling"):
        found = crossings(waves["pdq"].time, waves["pdq"].value, vdd / 2, polarity, minimum=0)
        found = found[found > fbclk[1]]
        if found.size == 0:
            raise MeasureError(f"pd: q has no {polarity} edge")
        pd[polarity] = float(np.mean([time - edge_before(fbclk, time, period / 2, f"pd q {polarity}")
                                      for time in found]))

    rxclk = crossings(waves["rxclk"].time, waves["rxclk"].value, vdd / 2, "falling")
    logic = crossings(waves["clk_logic"].time, waves["clk_logic"].value, vdd / 2, "rising")
    t_div = logic[0] - edge_before(rxclk, logic[0], period, "div8 clk_logic rising")

    linein = crossings(waves["linein"].time, waves["linein"].value, vdll / 2, "falling")
    window = min(0.9 * period, TIMING_WINDOW)
    fine_pins = [f"fine{bit}" for bit in range(FINE_STEPS - 1)]
    sel_pins = [f"sel{stage}" for stage in range(STAGES)]
    fine, coarse = [], []
    for index in range(1, len(codes)):
        later = linein[linein > changes[index]]
        if later.size == 0:
            raise MeasureError(f"retime: no linein falling edge after the change to code {codes[index]}")
        what = f"retime, code {codes[index - 1]} to {codes[index]}"
        fine.append(settle_time(waves, fine_pins, vdd / 2, later[0], window, fine_levels(codes[index - 1]),
                                fine_levels(codes[index]), what))
        coarse.append(settle_time(waves, sel_pins, vdd / 2, later[0], window, sel_levels(codes[index - 1]),
                                  sel_levels(codes[index]), what))
    return Timing(pd["rising"], pd["falling"], float(t_div), float(max(fine)), float(max(coarse)))


def timing_run(corner, period, reference, stem="timing", state=None):
    changes, release = timing_schedule(period, reference)
    stop = changes[-1] + period / 2 + reference.stage + min(0.9 * period, TIMING_WINDOW)
    run_path(corner, stem, lambda start, options: timing_deck(
        corner, period, TIMING_CODES, changes, release, stop, stem, start=start, options=options, state=state),
        reference.start, TIMING_LADDER)
    waves = read_probes(corner.folder / f"{stem}.txt", TIMING_PROBES)
    vdll = float(np.mean(waves["vdll"].value))
    return timing_figures(waves, corner.vdd, vdll, period, TIMING_CODES, changes)



# ======================================================================
# Characterisation
# ======================================================================

@dataclass(frozen=True)
class Drift:
    """Loop table and forward offset at one temperature or supply, in s."""
    condition: Condition
    loop: np.ndarray            # rxclk to fbclk, all 256 codes, rising edges
    offset: float               # forward minus loop delay
    static: StaticRun


@dataclass(frozen=True)
class Characterisation:
    """Everything the loop model takes from one corner, at one CK period.

    Delays are in s and belong to rising edges unless named fall. A code is
    coarse * 8 + fine. The loop delay D(code) runs from rxclk to fbclk, the
    forward delay F(code) from CK to DQ:

        D(code) = t_pi(fine) + t_line(coarse) + t_repdrv + t_rx'
        F(code) = t_rx + t_pi(fine) + t_line(coarse) + t_dqdrv

    corner, period, temp, vdd   where it was measured
    regulated                   True when a regulator cell fed pi and line
    vdll                        mean pi and line supply of the main run, V
    line                        steady-code delays of the main run (LineRun)
    reference                   the static reference run at the corner (StaticRun)
    detector                    aperture offset and hysteresis of pd (Detector)
    drifts                      Drift at -40 and 105 C and at vdd +- 20 mV
    cpu_seconds                 ngspice CPU time of each run, by name
    timing                      pd, div8 and retime delays (Timing, in s; its fit_ps() in ps), or None
    resolution                  time steps and holds of the runs (Resolution)
    static                      the static run at the corner that drift and common-mode runs compare with, or None
    common_modes                static runs with CK at other common modes (StaticRun)
    """
    corner: str
    period: float
    temp: float
    vdd: float
    regulated: bool
    vdll: float
    line: LineRun
    reference: StaticRun
    detector: Detector
    drifts: tuple
    cpu_seconds: dict
    timing: Timing = None
    resolution: Resolution = None
    static: StaticRun = None
    common_modes: tuple = ()

    @property
    def replica(self):
        """Replica delays at coarse 1 and up, rising edge."""
        return self.line.replica_at()

    def loop_table(self, edge="rise"):
        """D(code), all 256 codes."""
        replica = self.line.replica_at(edge)
        return self.line.loop_path(edge).ravel() + replica.t_repdrv + replica.t_rxr

    def forward_table(self, edge="rise"):
        """F(code), all 256 codes."""
        return self.loop_table(edge) + self.line.replica_at(edge).mismatch

    def fine_steps(self, coarse, edge="rise"):
        """The eight steps from code coarse * 8, the last one the carry to the next coarse code."""
        table = self.loop_table(edge)
        start = coarse * FINE_STEPS
        return np.diff(table[start:start + FINE_STEPS + 1])

    def replica_at_common_mode(self, cm):
        """Replica delays at coarse 1 and up with CK at common mode cm.

        The main run's delays move by the change between the static run at
        cm and the corner's own, which share their time step.
        """
        if cm == CK_CM:
            return self.replica
        found = [run for run in self.common_modes if run.condition.cm == cm]
        if not found or self.static is None:
            raise MeasureError(f"no static run with CK at {cm:g} V common mode")
        here, there = self.static.replica, found[0].replica
        return ReplicaDelays(*(getattr(self.replica, name) + getattr(there, name) - getattr(here, name)
                               for name in ("t_rx", "t_dqdrv", "t_repdrv", "t_rxr")))

    def drift(self, name):
        found = [drift for drift in self.drifts if drift.condition.name == name]
        return found[0] if found else None

    def params(self):
        """The loop model's parameters, in ps."""
        from dll_model import Params
        temps = sorted((drift for drift in self.drifts
                        if drift.condition.vdd == self.vdd and drift.condition.temp != self.temp),
                       key=lambda drift: drift.condition.temp)
        high, low = self.drift("vdd_high"), self.drift("vdd_low")
        supply = {}
        if high and low:
            span = high.condition.vdd - low.condition.vdd
            supply = dict(supply_table_ps_per_v=tuple((high.loop - low.loop) * 1e12 / span),
                          supply_offset_ps_per_v=(high.offset - low.offset) * 1e12 / span)
        return Params(period_ps=self.period * 1e12,
                      table_ps=tuple(self.loop_table() * 1e12),
                      offset_ps=self.replica.mismatch * 1e12,
                      pd_offset_ps=self.detector.offset * 1e12,
                      temp_ref_c=self.temp, vdd_ref_v=self.vdd,
                      drift_temp_c=tuple(drift.condition.temp for drift in temps),
                      drift_table_ps=tuple(tuple(drift.loop * 1e12) for drift in temps),
                      drift_offset_ps=tuple(drift.offset * 1e12 for drift in temps),
                      **supply)


def drift_conditions(corner):
    conditions = [Condition(f"temp_{'m' if temp < 0 else ''}{abs(temp):g}c", temp, corner.vdd)
                  for temp in TEMP_ENDS if temp != corner.temp]
    return conditions + [Condition("vdd_low", corner.temp, corner.vdd - SUPPLY_STEP),
                         Condition("vdd_high", corner.temp, corner.vdd + SUPPLY_STEP)]


def drift_of(line, base, static):
    """Loop table and offset at a drift condition, from its static run against the corner's.

    The fixed part of the line moves as the static code's path did, and the
    part above it scales with the stage delay. The replica delays and the
    offset move by their change between the two static runs, which share
    their time step.
    """
    scale = static.stage / base.stage
    path = line.loop_path()
    fixed = path[REFERENCE_COARSE, 0]
    shift = (static.t_pi + static.line) - (base.t_pi + base.line)
    here = line.replica_at()
    replica = here.t_repdrv + here.t_rxr + (static.t_repdrv + static.t_rxr) - (base.t_repdrv + base.t_rxr)
    loop = (path + shift + (path - fixed) * (scale - 1)).ravel() + replica
    offset = here.mismatch + static.replica.mismatch - base.replica.mismatch
    return Drift(static.condition, loop, offset, static)


def measure_blocks(corner, period, resolution, drifts=True, detector=True, timing=False, jobs=1, common_modes=()):
    """Measure the blocks of this corner at one CK period; returns a Characterisation.

    After the reference run, up to jobs decks run at a time. Each of
    common_modes other than CK_CM adds a static run with CK at that common
    mode, which the corner's own static run is then compared with.
    """
    cpu = {}

    def timed(name, step, *args, **keywords):
        _ledger.seconds = 0.0
        try:
            return step(*args, **keywords)
        finally:
            cpu[name] = _ledger.seconds
            del _ledger.seconds

    here = Condition("corner", corner.temp, corner.vdd)
    reference = timed("reference", static_run, corner, here, period, "reference", resolution.static_steps,
                      precharge=precharge_guess(), calibrate=True)
    regulated = supply_lines(corner, corner.vdd)[1]

    # Later decks start the regulator at the load that the reference run drew.
    states = {}

    def loaded(condition):
        if regulated and condition.name not in states:
            states[condition.name] = timed(f"regulator_{condition.name}", regulator_state, corner, condition,
                                           reference.load, reference.start)
        return states.get(condition.name)

    # The replica outputs start where the reference run says they settle.
    first = CK_START + CK_EDGE / 2 + reference.t_rx + reference.t_pi
    one_line = reference.line - (REFERENCE_COARSE - 1) * reference.stage
    precharge = precharge_levels(reference.replica_levels, reference.settle, first + one_line)
    conditions = [here] + (drift_conditions(corner) if drifts else [])
    shifted = [Condition(f"cm_{cm:g}".replace(".", "p"), corner.temp, corner.vdd, cm)
               for cm in common_modes if cm != CK_CM]
    statics = (conditions if drifts or shifted else []) + shifted
    for condition in conditions:
        loaded(condition)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        line = pool.submit(timed, "main", main_run, corner, here, period, reference, precharge,
                           period / resolution.main_step, resolution.hold, state=loaded(here))
        pd = pool.submit(timed, "detector", detector_run, corner, period, resolution.pd_steps) if detector else None
        logic = pool.submit(timed, "timing", timing_run, corner, period, reference, state=loaded(here)) \
            if timing else None

        # Drift and common-mode runs compare with a static run at the corner of their own step.
        static = {}
        for condition in statics:
            name = "static" if condition is here else condition.name
            static[condition.name] = pool.submit(
                timed, name, static_run, corner, condition, period, name, resolution.static_steps,
                start=reference.start, state=loaded(here if condition in shifted else condition), falling=False,
                precharge=precharge_levels(reference.replica_levels, reference.settle, first + reference.line,
                                           condition.cm, condition.vdd / corner.vdd))
        line = line.result()
        pd = pd.result() if pd else Detector(float("nan"), float("nan"))
        logic = logic.result() if logic else None
        static = {name: future.result() for name, future in static.items()}

    found = [drift_of(line, static[here.name], static[condition.name]) for condition in conditions[1:]]
    moved = tuple(static[condition.name] for condition in shifted)
    return Characterisation(corner.name, period, corner.temp, corner.vdd, regulated, line.vdll, line, reference, pd,
                            tuple(found), cpu, logic, resolution, static.get(here.name), moved)


def lock_code_estimate(characterisation, period):
    """Highest code whose rising loop delay is still below the period."""
    table = characterisation.loop_table()
    below = np.flatnonzero(table < period)
    if below.size == 0:
        raise MeasureError("every code's loop delay exceeds the period")
    return int(below[-1])
