# ======================================================================
# characterise.py  path delays of the analog top per code
# ======================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dll_model import Params
from measure import MeasureError, crossings, differential_crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "dll_analog.spice"

CK_SWING = 0.2
CK_EDGE = 50e-12
CK_SOURCE_OHMS = 50
DQ_LOAD = 1e-12
STEPS_PER_CK = 50


class SimulationError(RuntimeError):
    pass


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
BENCH_KIT_CELLS = ["sg13g2_buf_1", "sg13g2_dfrbpq_1"]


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


def deck_head(corner, title):
    return [f"* {title}", f".include \"{corner.header}\"", f".include \"{corner.netlist}\"",
            f".include \"{kit_cells(corner)}\"", f".include \"{TOP}\""]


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


def running_ck_lines(period, cm=0.6):
    """A running 50 % CK pair through the source resistors."""
    high = f"{period / 2 - CK_EDGE:.6e}"
    return [f"vckp ckp_src 0 pulse({cm - CK_SWING:g} {cm + CK_SWING:g} 0 {CK_EDGE:g} {CK_EDGE:g} {high} {period:.6e})",
            f"vckn ckn_src 0 pulse({cm + CK_SWING:g} {cm - CK_SWING:g} 0 {CK_EDGE:g} {CK_EDGE:g} {high} {period:.6e})",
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


PROBES = ["v(ckp)", "v(ckn)", "v(xdll.rxclk)", "v(xdll.linein)", "v(xdll.dllclk)", "v(dq)",
          "v(xdll.repp)", "v(xdll.repn)", "v(xdll.fbclk)"]
NAMES = ["ckp", "ckn", "rxclk", "linein", "dllclk", "dq", "repp", "repn", "fbclk"]


def read_probes(path, names):
    """wrdata columns under short names, in the order they were written."""
    waves = read_wrdata(path, single_scale=True)
    if len(waves) != len(names):
        raise MeasureError(f"{path}: {len(waves)} vectors, expected {len(names)}")
    return dict(zip(names, waves.values()))


def run(deck_text, folder, stem, minutes=30):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(deck_text)
    with open(log, "w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck.name}: ngspice ran past {minutes} minutes")
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck.name}: ngspice failed ({bad[0] if bad else 'exit ' + str(done.returncode)}), see {log}")
    return log


# ----------------------------------------------------------------------
# Line delays on isolated pulses
# ----------------------------------------------------------------------

# Each code is measured on a lone CK pulse, far enough from the next that
# every edge has left the line, so the one-period ambiguity of a running
# clock cannot alias a long delay. The pulse before loads the code into
# retime on its falling edge, as in the running loop. The replica driver
# is AC-coupled and needs a 50 % clock, so it is measured apart.

@dataclass
class LineDelays:
    code: int
    t_rx: float
    t_pi_line: float
    t_dqdrv: float


def pulse_delays(corner, codes, stem, width=0.8333e-9, spacing=10e-9, vdd=None, cm=0.6, tmax=None):
    vdd = corner.vdd if vdd is None else vdd
    tmax = 2 * width / STEPS_PER_CK if tmax is None else tmax
    first = 2e-9
    starts = [first + index * spacing for index in range(len(codes) + 1)]
    edges = [edge for start in starts for edge in ((start, 1), (start + width, 0))]
    schedule = [(0.0, codes[0])] + [(starts[index] - spacing / 2, code) for index, code in enumerate(codes) if index]
    stop = starts[-1] + spacing
    lines = deck_head(corner, f"line delays {stem}")
    lines += [f"vdda vdda 0 {vdd:g}", f"vdd vdd 0 {vdd:g}", f"vrstb rstb 0 {vdd:g}"]
    lines += ck_lines(edges, cm) + code_lines(schedule, vdd) + top_instance()
    lines += CONTROL_HEAD + [f"tran 5p {stop:.4e} 0 {tmax:.3e}", f"wrdata {stem}.txt {' '.join(PROBES)}", ".endc", ".end"]
    run("\n".join(lines) + "\n", corner.folder, stem)
    waves = read_probes(corner.folder / f"{stem}.txt", NAMES)
    return [delays_of_pulse(waves, start, spacing, vdd, code) for start, code in zip(starts[1:], codes)]


def _first_after(edges, time, limit):
    later = edges[(edges >= time) & (edges < limit)]
    if later.size == 0:
        raise MeasureError(f"no edge between {time * 1e9:.3f} and {limit * 1e9:.3f} ns")
    return float(later[0])


def delays_of_pulse(waves, start, spacing, vdd, code):
    half = vdd / 2
    time = waves["ckp"].time
    ck = differential_crossings(time, waves["ckp"].value, waves["ckn"].value, "rising")
    rising = {name: crossings(time, waves[name].value, half, "rising") for name in ("rxclk", "dllclk", "dq")}
    limit = start + spacing * 0.9
    t_ck = _first_after(ck, start - 0.1e-9, limit)
    t_rxclk = _first_after(rising["rxclk"], t_ck, limit)
    t_dllclk = _first_after(rising["dllclk"], t_rxclk, limit)
    t_dq = _first_after(rising["dq"], t_dllclk, limit)
    return LineDelays(code, t_rxclk - t_ck, t_dllclk - t_rxclk, t_dq - t_dllclk)


# ----------------------------------------------------------------------
# Replica delays on a running clock
# ----------------------------------------------------------------------

REPLICA_SETTLE = 45e-9     # five time constants of the replica coupling
REPLICA_CYCLES = 6


@dataclass
class ReplicaDelays:
    t_rx: float
    t_dqdrv: float
    t_repdrv: float
    t_rxr: float

    @property
    def mismatch(self):
        return (self.t_rx - self.t_rxr) + (self.t_dqdrv - self.t_repdrv)


def _mean_delay(start_edges, stop_edges, period, what):
    """Mean delay from each start edge to the next stop edge, within one period."""
    delays = []
    for edge in start_edges:
        later = stop_edges[(stop_edges >= edge) & (stop_edges < edge + period)]
        if later.size == 0:
            raise MeasureError(f"{what}: no edge within a period of {edge * 1e9:.3f} ns")
        delays.append(later[0] - edge)
    if not delays:
        raise MeasureError(f"{what}: no edges in the window")
    return float(np.mean(delays))


def replica_delays(corner, period, stem, code=0, vdd=None, cm=0.6):
    vdd = corner.vdd if vdd is None else vdd
    stop = REPLICA_SETTLE + (REPLICA_CYCLES + 1) * period
    lines = deck_head(corner, f"replica delays {stem}")
    lines += [f"vdda vdda 0 {vdd:g}", f"vdd vdd 0 {vdd:g}", f"vrstb rstb 0 {vdd:g}"]
    lines += running_ck_lines(period, cm) + code_lines([(0.0, code)], vdd) + top_instance()
    lines += CONTROL_HEAD + [f"tran 5p {stop:.4e} 0 {period / STEPS_PER_CK:.3e}", f"wrdata {stem}.txt {' '.join(PROBES)}",
              ".endc", ".end"]
    run("\n".join(lines) + "\n", corner.folder, stem)
    waves = read_probes(corner.folder / f"{stem}.txt", NAMES)
    time = waves["ckp"].time
    half = vdd / 2
    window = (REPLICA_SETTLE, REPLICA_SETTLE + REPLICA_CYCLES * period)
    ck = differential_crossings(time, waves["ckp"].value, waves["ckn"].value, "rising")
    rep = differential_crossings(time, waves["repp"].value, waves["repn"].value, "rising")
    rising = {name: crossings(time, waves[name].value, half, "rising") for name in ("rxclk", "dllclk", "dq", "fbclk")}

    def inside(edges):
        return edges[(edges >= window[0]) & (edges < window[1])]

    return ReplicaDelays(_mean_delay(inside(ck), rising["rxclk"], period, "rx"),
                         _mean_delay(inside(rising["dllclk"]), rising["dq"], period, "dqdrv"),
                         _mean_delay(inside(rising["dllclk"]), rep, period, "repdrv"),
                         _mean_delay(inside(rep), rising["fbclk"], period, "rx'"))


# ----------------------------------------------------------------------
# Line summary
# ----------------------------------------------------------------------

RANGE_CODES = [0, 8, 16, 128, 129, 130, 131, 132, 133, 134, 135, 136, 240, 248, 255]
MODEL_CODES = [0, 8, 16, 32, 64, 128, 129, 130, 131, 132, 133, 134, 135, 136, 248]


@dataclass
class LineSummary:
    delays: dict
    replica: ReplicaDelays

    def loop(self, code):
        return self.delays[code].t_pi_line + self.replica.t_repdrv + self.replica.t_rxr

    def forward(self, code):
        return self.replica.t_rx + self.delays[code].t_pi_line + self.replica.t_dqdrv

    @property
    def coarse_step(self):
        return (self.loop(248) - self.loop(0)) / 31

    @property
    def fine_steps(self):
        return np.diff([self.loop(code) for code in range(128, 137)])

    def spare_low(self, period):
        return (period - self.loop(0)) / self.coarse_step

    def spare_high(self, period):
        return (self.loop(255) - period) / self.coarse_step


def line_summary(corner, period, codes=RANGE_CODES, stem="line"):
    found = pulse_delays(corner, codes, stem, width=period / 2)
    replica = replica_delays(corner, period, f"{stem}_replica")
    return LineSummary({delay.code: delay for delay in found}, replica)


# ----------------------------------------------------------------------
# Model parameters from the measured line
# ----------------------------------------------------------------------

def params_from_line(line, period):
    fine = [line.loop(code) - line.loop(128) for code in range(128, 136)]
    step = line.loop(136) - line.loop(128)
    return Params(period_ps=period * 1e12, d0_ps=line.loop(0) * 1e12,
                  coarse_ps=[line.coarse_step * 1e12] * 32,
                  fine_fraction=[value / step for value in fine],
                  offset_ps=line.replica.mismatch * 1e12)


def lock_code_estimate(line, period):
    codes = sorted(line.delays)
    delays = [line.loop(code) for code in codes]
    return int(round(np.interp(period, delays, codes)))
