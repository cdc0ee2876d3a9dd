#!/usr/bin/env python3
# ======================================================================
# settling.py  behavioural settling run fitted to one corner
# ======================================================================

import argparse
import json
import math
import os
import resource
import subprocess
import sys
import threading
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PLANT_SOURCE = ROOT / "benches" / "behavioural" / "plant.sv"
PLANT_NETLIST = ROOT / "benches" / "behavioural" / "plant.cir"
LOGIC = ROOT / "build" / "cosim" / "dll_ctrl_cosim.so"

CODES         = 256
FINE_STEPS    = 8
CK_PER_LOGIC  = 8
RESTORE_STEPS = 5

# Controller stand-in
CK_START        = 1e-9
DIVIDER_RELEASE = 2e-9
RESET_RELEASE   = 5e-9
REGISTER_SETUP  = 5e-9
CTRL_RESTORE_K0 = 0x09       # enable, restore, k = 0
ADDR_CTRL       = 0
ADDR_STATUS     = 1
ADDR_OVERRIDE   = 3

# Run lengths in CK
RESET_CYCLES   = 448
RESTORE_CYCLES = 450

# The plant's outputs leave its d_cosim instance this late, and the plant
# schedules clk_logic and pdq that much early to keep their timing.
OUTPUT_DELAY_PS = 1.0

# Icarus rounds every edge to 1 fs
EDGE_TOLERANCE = 1e-14
DIVIDER_NUDGE_PS = 0.5

# The plant's DQ leaves within 0.01 ps of the fit's forward delay; the
# fitted tables' smallest step is 8.2 ps (ff, code 183 to 184)
LINE_TOLERANCE_PS = 1.0

# Figures of the locked window are taken over the last CK cycles
HELD_CK = 32

EVENTS = ["ck", "dq", "clk_logic", "pdq", "lock", "lol", "reg_req", "reg_ack"] + \
         [f"code{bit}" for bit in range(8)] + [f"rd{bit}" for bit in range(8)]


class SettlingError(RuntimeError):
    pass


# ======================================================================
# Fit
# ======================================================================

@dataclass(frozen=True)
class Fit:
    """Blocks of one corner at one CK frequency, as the loop sees them.

    Times are in ps and rising edges unless a name says otherwise.

    corner              label of the corner, for the report
    vdd_v               supply (V)
    period_ps           CK period that the tables were measured at
    path_rise_ps        rxclk rising to dllclk rising (pi + line), codes 0 to 255
    path_fall_ps        the same for falling edges
    pi_rise_ps          rxclk rising to linein rising, fine codes 0 to 7
    pi_fall_ps          rxclk falling to linein falling, fine codes 0 to 7
    t_rx_ps             CK crossing to rxclk (forward receiver)
    t_rxr_ps            replica driver output crossing to fbclk (rx')
    t_dqdrv_ps          dllclk to DQ into 1 pF
    t_repdrv_ps         dllclk to the replica driver output crossing
    pd_offset_ps        detector aperture offset: q reads 1 (fbclk late) when
                        fbclk rises more than this after rxclk rises
    t_pd_ps             fbclk rising to q
    t_div_ps            rxclk falling to the clk_logic edge it makes
    t_clock_to_output_ps  clk_logic rising to code at the retime inputs
                        (kit flop clock to output and its buffer)
    retime_fine_ps      linein falling to fine[6:0] settled at pi
    retime_coarse_ps    linein falling to sel[31:0] settled at the line
    """

    corner: str
    vdd_v: float
    period_ps: float
    path_rise_ps: tuple
    path_fall_ps: tuple
    pi_rise_ps: tuple
    pi_fall_ps: tuple
    t_rx_ps: float
    t_rxr_ps: float
    t_dqdrv_ps: float
    t_repdrv_ps: float
    pd_offset_ps: float
    t_pd_ps: float
    t_div_ps: float
    t_clock_to_output_ps: float
    retime_fine_ps: float
    retime_coarse_ps: float

    def __post_init__(self):
        tables = {"path_rise_ps": CODES, "path_fall_ps": CODES,
                  "pi_rise_ps": FINE_STEPS, "pi_fall_ps": FINE_STEPS}
        for name, length in tables.items():
            try:
                values = tuple(float(value) for value in getattr(self, name))
            except (TypeError, ValueError):
                raise ValueError(f"{name} must be a sequence of numbers") from None
            if len(values) != length:
                raise ValueError(f"{name} needs {length} entries, got {len(values)}")
            object.__setattr__(self, name, values)

        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("corner must be a non-empty label")
        scalars = [name for name in self.__dataclass_fields__ if name not in tables and name != "corner"]
        for name in scalars:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{name} must be a number, got {value!r}")
            object.__setattr__(self, name, float(value))

        every = [getattr(self, name) for name in scalars]
        for name in tables:
            every += list(getattr(self, name))
        if not all(math.isfinite(value) for value in every):
            raise ValueError("the fit holds NaN or infinite values")

        positive = [name for name in scalars if name != "pd_offset_ps"]
        negative = [name for name in positive if getattr(self, name) <= 0]
        negative += [name for name in tables if min(getattr(self, name)) <= 0]
        if negative:
            raise ValueError(f"delays must be positive: {', '.join(negative)}")

        # Each edge must leave the interpolator before the line can delay it
        for code in range(CODES):
            for edge in ("rise", "fall"):
                path = getattr(self, f"path_{edge}_ps")[code]
                pi = getattr(self, f"pi_{edge}_ps")[code % FINE_STEPS]
                if path <= pi:
                    raise ValueError(f"path_{edge}_ps[{code}] = {path:g} is not longer than "
                                     f"pi_{edge}_ps[{code % FINE_STEPS}] = {pi:g}")
        if self.t_pd_ps <= OUTPUT_DELAY_PS or self.t_div_ps <= OUTPUT_DELAY_PS:
            raise ValueError(f"t_pd_ps and t_div_ps must exceed {OUTPUT_DELAY_PS:g} ps")
        if self.t_pd_ps + self.pd_offset_ps <= OUTPUT_DELAY_PS:
            raise ValueError("the detector reads rxclk after q: t_pd_ps + pd_offset_ps is too small")

    # ------------------------------------------------------------------
    # Loop tables
    # ------------------------------------------------------------------

    @property
    def frequency_mhz(self):
        return 1e6 / self.period_ps

    @property
    def loop_ps(self):
        """rxclk to fbclk, rising edges, every code."""
        return np.array(self.path_rise_ps) + self.t_repdrv_ps + self.t_rxr_ps

    @property
    def forward_ps(self):
        """CK to DQ, rising edges, every code."""
        return self.t_rx_ps + np.array(self.path_rise_ps) + self.t_dqdrv_ps

    def detector(self, code):
        """q of a steady code: 1 when fbclk rises while rxclk is high."""
        late = (self.loop_ps[code] - self.pd_offset_ps) % self.period_ps
        return int(late < self.period_ps / 2)

    def crossing_code(self):
        """Lowest c with q(c) = 0 and q(c + 1) = 1, or None."""
        for code in range(CODES - 1):
            if self.detector(code) == 0 and self.detector(code + 1) == 1:
                return code
        return None

    def one_period_code(self):
        """Code at which the loop delay is one period, interpolated, or None."""
        target = self.period_ps + self.pd_offset_ps
        loop = self.loop_ps
        above = np.flatnonzero(loop >= target)
        if above.size == 0 or above[0] == 0:
            return None
        high = int(above[0])
        return high - 1 + (target - loop[high - 1]) / (loop[high] - loop[high - 1])

    # ------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such fit file")
        try:
            fields = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not valid JSON ({error})") from None
        if not isinstance(fields, dict):
            raise ValueError(f"{path}: expected a JSON object")
        known = set(cls.__dataclass_fields__)
        if set(fields) != known:
            missing, unknown = sorted(known - set(fields)), sorted(set(fields) - known)
            raise ValueError(f"{path}: missing fields {missing}, unknown fields {unknown}")
        return cls(**fields)

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    def plusargs(self):
        scalars = {"period": self.period_ps, "t_rx": self.t_rx_ps, "t_rxr": self.t_rxr_ps,
                   "t_dqdrv": self.t_dqdrv_ps, "t_repdrv": self.t_repdrv_ps,
                   "pd_offset": self.pd_offset_ps, "t_pd": self.t_pd_ps, "t_div": self.t_div_ps,
                   "retime_fine": self.retime_fine_ps, "retime_coarse": self.retime_coarse_ps}
        return [f"+{name}={value:.6f}" for name, value in scalars.items()]

    def table_text(self):
        values = self.path_rise_ps + self.path_fall_ps + self.pi_rise_ps + self.pi_fall_ps
        return "\n".join(f"{value:.6f}" for value in values) + "\n"


# ======================================================================
# Cases
# ======================================================================

@dataclass(frozen=True)
class Case:
    """One run: from reset release, or from a restore to restore_code at k = 0."""

    name: str
    fit: Fit
    restore_code: int = None
    ck_cycles: int = None

    def __post_init__(self):
        if not self.name.replace("_", "").isalnum() or self.name != self.name.lower():
            raise ValueError(f"case name {self.name!r} must be lower-case letters, digits and _")
        if self.restore_code is not None and not 0 <= self.restore_code < CODES:
            raise ValueError(f"{self.name}: restore code {self.restore_code} is outside 0 to 255")
        if self.ck_cycles is None:
            object.__setattr__(self, "ck_cycles", RESTORE_CYCLES if self.restore_code is not None
                               else RESET_CYCLES)

    @property
    def period(self):
        return self.fit.period_ps * 1e-12

    @property
    def stop(self):
        return RESET_RELEASE + self.ck_cycles * self.period

    def transactions(self):
        """Register requests as (time, write, address, data)."""
        logic = CK_PER_LOGIC * self.period
        items = []
        if self.restore_code is not None:
            items.append((RESET_RELEASE + 4 * logic, 1, ADDR_OVERRIDE, self.restore_code))
            items.append((RESET_RELEASE + 8 * logic, 1, ADDR_CTRL, CTRL_RESTORE_K0))
        items.append((self.stop - 12 * logic, 0, ADDR_STATUS, 0))
        return items

    @property
    def status_time(self):
        return self.stop - 2 * CK_PER_LOGIC * self.period

    @property
    def restore_time(self):
        return self.transactions()[1][0] if self.restore_code is not None else None


def controller_text(case):
    """d_source lines: div_rstb rst_n reg_req reg_we reg_a0..2 reg_d0..7."""
    changes = {0.0: {}, DIVIDER_RELEASE: {0: 1}, RESET_RELEASE: {1: 1}}
    request = 0
    for when, write, address, data in case.transactions():
        setup = changes.setdefault(when - REGISTER_SETUP, {})
        setup[3] = write
        for bit in range(3):
            setup[4 + bit] = (address >> bit) & 1
        for bit in range(8):
            setup[7 + bit] = (data >> bit) & 1
        request ^= 1
        changes.setdefault(when, {})[2] = request

    state = [0] * 15
    lines = []
    for when in sorted(changes):
        for index, value in changes[when].items():
            state[index] = value
        lines.append(f"{when:.9e} " + " ".join(f"{value}s" for value in state))
    return "\n".join(lines) + "\n"


def ck_text(case):
    """d_source lines for CK: low until CK_START, then an edge every half period, each from its count."""
    count = int(np.floor((case.stop - CK_START) / (case.period / 2))) + 1
    lines = ["0.000000000000e+00 0s"]
    lines += [f"{CK_START + edge * case.period / 2:.12e} {(edge + 1) % 2}s" for edge in range(count)]
    return "\n".join(lines) + "\n"


def deck_text(case):
    fit = case.fit
    args = " ".join(f'"{arg}"' for arg in ["../plant.vvp", f"+ck_start={CK_START * 1e12:.3f}",
                                             f"+output_delay={OUTPUT_DELAY_PS:.3f}"] + fit.plusargs())
    lines = [f"* {case.name}  behavioural loop at {fit.corner}, {fit.frequency_mhz:.0f} MHz",
             "",
             f".param vdd = {fit.vdd_v:g}",
             "",
             "* Each co-simulation needs an irreversible index of its own",
             f".model plant_model d_cosim simulation=\"ivlng\" delay={OUTPUT_DELAY_PS:g}p irreversible=2",
             f"+ sim_args=[{args}]",
             f".model logic_model d_cosim simulation=\"../logic.so\" delay={fit.t_clock_to_output_ps:.4f}p irreversible=1",
             f".model controller_model d_source input_file=\"{case.name}.controller\"",
             f".model ck_model d_source input_file=\"{case.name}.ck\"",
             "",
             f".include \"{PLANT_NETLIST}\"",
             "",
             ".control",
             "set num_threads=1",
             "option numdgt=12",
             f"tran 1p {case.stop:.6e} 0 {case.period / 4:.4e}",
             f"eprint {' '.join(EVENTS)} > {case.name}.events",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# ======================================================================
# Event records
# ======================================================================

@dataclass(frozen=True)
class Digital:
    """A logic node as its change times (s) and the levels from each (0, 1, or -1 unknown)."""

    time: np.ndarray
    level: np.ndarray

    def at(self, when):
        index = np.searchsorted(self.time, when, side="right") - 1
        return np.where(index >= 0, self.level[np.maximum(index, 0)], 0)

    def edges(self, edge="rising"):
        before, after = self.level[:-1], self.level[1:]
        if edge == "rising":
            found = (before == 0) & (after == 1)
        else:
            found = (before == 1) & (after == 0)
        return self.time[1:][found]


def read_events(path, names):
    """Nodes of an ngspice eprint table, each as a Digital."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such event record")
    lines = path.read_text(errors="replace").splitlines()
    try:
        head = next(number for number, line in enumerate(lines) if line.strip() == "Time or Step")
    except StopIteration:
        raise MeasureError(f"{path}: no eprint table") from None

    header, number = [], head + 1
    while number < len(lines) and lines[number].strip():
        header.append(lines[number].strip().lower())
        number += 1
    if header != [name.lower() for name in names]:
        raise MeasureError(f"{path}: nodes {header}, expected {list(names)}")

    rows = []
    for number in range(number, len(lines)):
        fields = lines[number].split()
        if not fields:
            continue
        if fields[0].startswith("****"):
            break
        try:
            when = float(fields[0])
        except ValueError:
            raise MeasureError(f"{path}:{number + 1}: not an event row: {lines[number][:60]}") from None
        if len(fields) != len(names) + 1 or not math.isfinite(when):
            raise MeasureError(f"{path}:{number + 1}: expected a time and {len(names)} levels")
        rows.append((when, [{"0": 0, "1": 1}.get(token[0], -1) for token in fields[1:]]))
    if not rows:
        raise MeasureError(f"{path}: the eprint table holds no events")

    times = np.array([when for when, _ in rows])
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{path}: event times run backwards")
    levels = np.array([values for _, values in rows])
    nodes = {}
    for column, name in enumerate(names):
        level = levels[:, column]
        keep = np.concatenate(([True], level[1:] != level[:-1]))
        nodes[name] = Digital(times[keep], level[keep])
    return nodes


def phase_errors(ck_edges, dq_edges, period):
    """DQ rising edge less the nearest CK rising edge, one value a CK edge.

    A CK edge with no DQ edge within half a period gets NaN.
    """
    ck_edges = np.asarray(ck_edges, dtype=float)
    dq_edges = np.asarray(dq_edges, dtype=float)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period must be positive, got {period}")
    if ck_edges.size == 0 or dq_edges.size == 0:
        raise MeasureError(f"{ck_edges.size} CK and {dq_edges.size} DQ rising edges, need both")
    if not (np.all(np.isfinite(ck_edges)) and np.all(np.isfinite(dq_edges))):
        raise MeasureError("edge times contain NaN")

    after = np.clip(np.searchsorted(dq_edges, ck_edges), 0, dq_edges.size - 1)
    before = np.clip(after - 1, 0, dq_edges.size - 1)
    late, early = dq_edges[after] - ck_edges, dq_edges[before] - ck_edges
    nearest = np.where(np.abs(late) < np.abs(early), late, early)
    return np.where(np.abs(nearest) <= period / 2, nearest, np.nan)


def duty_cycle(node, cycles):
    """Mean high time over period of the last complete cycles, in percent, or None."""
    rising, falling = node.edges("rising"), node.edges("falling")
    if rising.size < cycles + 1:
        return None
    starts, stops = rising[-cycles - 1:-1], rising[-cycles:]
    falls = falling[np.clip(np.searchsorted(falling, starts), 0, falling.size - 1)] if falling.size else starts
    if np.any(falls <= starts) or np.any(falls >= stops):
        return None
    return float(np.mean((falls - starts) / (stops - starts)) * 100)


class LostEdgesError(MeasureError):
    """The co-simulation link lost edges: plant outputs missing from the record, or code changes never delivered to the plant."""


def check_clocks(nodes, period, stop):
    """CK and clk_logic must run unbroken to the end of the run, or the co-simulation lost edges."""
    ck = nodes["ck"].edges("rising")
    spacing = np.diff(ck)
    if ck.size < 2 or np.max(np.abs(spacing - period)) > EDGE_TOLERANCE:
        raise LostEdgesError("CK rising edges are not one a period: the plant lost output edges")
    logic = nodes["clk_logic"].edges("rising")
    spacing = np.diff(logic)
    if logic.size < 2 or np.max(np.abs(spacing - CK_PER_LOGIC * period)) > EDGE_TOLERANCE:
        raise LostEdgesError("clk_logic rising edges are not one every eight CK")
    if logic[-1] < stop - (CK_PER_LOGIC + 1) * period:
        raise LostEdgesError(f"clk_logic stops at {logic[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns: "
                             "the plant lost output edges")


def check_line_follows_code(fit, period, nodes, edges, codes):
    """The last DQ edge of each logic cycle must leave at the fit's forward delay of that cycle's code.

    A code change that the link never delivers leaves the plant's line on
    an older code, with every output edge still on its grid.
    """
    ck = nodes["ck"].edges("rising")
    dq = nodes["dq"].edges("rising")
    period_ps = period * 1e12
    for cycle in range(len(codes) - 1):
        last = dq[dq < edges[cycle + 1]]
        if last.size == 0 or last[-1] <= edges[cycle]:
            raise LostEdgesError(f"no DQ edge in the logic cycle from {edges[cycle] * 1e9:.3f} ns")
        before = ck[ck <= last[-1]]
        if before.size == 0:
            raise LostEdgesError(f"no CK edge before the DQ edge at {last[-1] * 1e9:.3f} ns")
        measured = (last[-1] - before[-1]) * 1e12
        expected = fit.forward_ps[codes[cycle]]
        error = (measured - expected + period_ps / 2) % period_ps - period_ps / 2
        if abs(error) > LINE_TOLERANCE_PS:
            raise LostEdgesError(f"the plant's line is not on code {codes[cycle]} at {last[-1] * 1e9:.3f} ns: "
                                 f"DQ leaves {error:+.2f} ps off its forward delay, so a code change was lost")


# ======================================================================
# Results
# ======================================================================

@dataclass
class CaseResult:
    """Figures of one case. Times are in CK cycles and phase errors in ps.

    start_time is the rst_n release, or the clk_logic edge that applies
    the restored code (s). codes holds the applied code half a logic cycle
    after each clk_logic rising edge, and centers the tracking code c from
    the start of tracking (the end of the SAR, or the restore). ck_edges
    are the CK rising edges (s) that phase_error_ps belongs to.
    """

    name: str
    corner: str
    frequency_mhz: float
    restore_code: int
    one_period_code: float
    start_time: float
    lock_code: int
    lock_ck: float
    lock_held_ck: float
    lol: bool
    search_fail: bool
    status: int
    codes: np.ndarray = field(repr=False)
    centers: np.ndarray = field(repr=False)
    settle_ck: float = None
    final_code: int = None
    quiet_cycles: int = 0
    ck_edges: np.ndarray = field(default=None, repr=False)
    phase_error_ps: np.ndarray = field(default=None, repr=False)
    dq_duty_pct: float = None
    cpu_seconds: float = 0.0

    @property
    def locked(self):
        return self.lock_code is not None

    def held_phase_error_ps(self, cycles=HELD_CK):
        """Mean phase error over the last CK cycles of the run, if all have one."""
        last = self.phase_error_ps[-cycles:]
        if last.size < cycles or not np.all(np.isfinite(last)):
            return None
        return float(np.mean(last))

    def figures(self):
        values = {"lock_code": self.lock_code, "lock_ck": self.lock_ck,
                  "lock_held_ck": self.lock_held_ck, "lol": int(self.lol),
                  "search_fail": int(self.search_fail), "settle_ck": self.settle_ck,
                  "final_code": self.final_code, "quiet_cycles": self.quiet_cycles,
                  "phase_error_mean_ps": self.held_phase_error_ps() if self.locked else None,
                  "dq_duty_pct": self.dq_duty_pct if self.locked else None,
                  "cpu_seconds": self.cpu_seconds}
        return {name: value for name, value in values.items() if value is not None}

    def report(self):
        title = f"{self.name}: {self.corner}, {self.frequency_mhz:.0f} MHz, "
        title += f"restore at {self.restore_code}" if self.restore_code is not None else "from reset"
        if self.one_period_code is not None:
            title += f", one-period code {self.one_period_code:.2f}"
        lines = [title]
        for name, value in self.figures().items():
            text = f"{value:.2f}" if isinstance(value, float) else f"{value}"
            lines.append(f"{self.name}_{name} = {text}")
        lines.append(f"{self.name} code, one a logic cycle: " + " ".join(str(int(code)) for code in self.codes))
        errors = " ".join("-" if not np.isfinite(error) else f"{error:.1f}" for error in self.phase_error_ps)
        lines.append(f"{self.name} DQ-CK phase error a CK, ps: {errors}")
        return "\n".join(lines)


def center_sequence(codes, start):
    """c for every logic cycle from start, the cycle that applies a restored c.

    Tracking applies c, then c + 1. A single move applies the new c + 1 at
    once. A slew steps the applied code one a cycle, one below c going
    down and two above it going up after a first cycle one nearer, and
    resumes with c. An up move and the start of an up slew apply the same
    code, and the next cycle tells them apart.
    """
    codes = [int(code) for code in codes[start:]]
    if not codes:
        raise MeasureError("no logic cycle to follow")
    center = codes[0]
    centers = [center]
    mode, high, blank = "track", True, False
    for index, code in enumerate(codes[1:], 1):
        following = codes[index + 1] if index + 1 < len(codes) else None
        if mode == "track" and not high:
            ok = code == center
            high = True
        elif mode == "track":
            high = False
            if code == center + 1:
                ok = True
            elif code == center:
                ok, center = True, center - 1
            elif code == center - 1:
                ok, center, mode, blank = True, center - 1, "down", True
            elif code == center + 2:
                ok = True
                center += 1
                if following is not None and following > center:
                    mode, blank = "up", True
            else:
                ok = False
        elif mode == "down":
            if blank:
                ok, blank = code == max(center - 1, 0), False
            elif code == max(center - 2, 0) and center > 0:
                ok, center = True, center - 1
            else:
                ok, mode, high = code == center, "track", True
        else:
            if blank:
                ok, blank = code == min(center + 2, 255), False
            elif code == min(center + 3, 255):
                ok, center = True, center + 1
            else:
                ok, mode, high = code == center, "track", True
        if not ok:
            raise MeasureError(f"the code leaves the tracking pattern at logic cycle {start + index}")
        centers.append(center)
    return np.array(centers)


def read_case(case, path):
    fit = case.fit
    period = case.period
    nodes = read_events(path, EVENTS)
    if nodes["ck"].time[-1] < case.stop - period:
        raise MeasureError(f"{path}: the record ends at {nodes['ck'].time[-1] * 1e9:.1f} ns "
                           f"of {case.stop * 1e9:.1f}")
    check_clocks(nodes, period, case.stop)

    # Code half a logic cycle after each clk_logic rising edge
    edges = nodes["clk_logic"].edges("rising")
    samples = edges + CK_PER_LOGIC * period / 2
    keep = samples < case.stop
    edges, samples = edges[keep], samples[keep]
    bits = [nodes[f"code{bit}"].at(samples) for bit in range(8)]
    if any(np.any(bit < 0) for bit in bits):
        raise MeasureError(f"{case.name}: the code is unknown at a logic cycle")
    codes = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    check_line_follows_code(fit, period, nodes, edges, codes)

    # STATUS read, checked against its acknowledge
    if nodes["reg_ack"].at(case.status_time) != nodes["reg_req"].at(case.status_time):
        raise MeasureError(f"{case.name}: the STATUS read was not acknowledged")
    status = sum(int(nodes[f"rd{bit}"].at(case.status_time)) << bit for bit in range(8))

    # Start of the count and of tracking
    lock_high = nodes["lock"].at(samples) == 1
    if case.restore_code is None:
        start_time = RESET_RELEASE
        tracking = np.flatnonzero(lock_high)
        start = int(tracking[0]) if tracking.size else None
    else:
        later = [k for k in np.flatnonzero((samples > case.restore_time) & (codes == case.restore_code))
                 if k + 1 < codes.size and codes[k + 1] == case.restore_code + 1]
        if not later:
            raise MeasureError(f"{case.name}: the restored code {case.restore_code} never appears")
        start = int(later[0])
        start_time = edges[start]

    # Lock
    lock_rise = nodes["lock"].edges("rising")
    lock_fall = nodes["lock"].edges("falling")
    lock_code = lock_ck = None
    lock_held = 0.0
    if lock_rise.size:
        t_lock = lock_rise[0]
        first = int(np.searchsorted(samples, t_lock))
        if first + 1 < codes.size:
            lock_code = int(min(codes[first], codes[first + 1]))
        lock_ck = (t_lock - start_time) / period
        falls = lock_fall[lock_fall > t_lock]
        lock_held = ((falls[0] if falls.size else case.stop) - t_lock) / period

    # c from the start of tracking
    centers = np.array([], dtype=int)
    settle = final = None
    quiet = 0
    if start is not None and codes.size - start >= 4:
        centers = center_sequence(codes, start)
        moves = np.flatnonzero(np.diff(centers)) + 1
        last = int(moves[-1]) if moves.size else 0
        settle = (edges[start + last] - edges[start]) / period
        final = int(centers[-1])
        quiet = int(centers.size - 1 - last)

    ck_edges = nodes["ck"].edges("rising")
    errors = phase_errors(ck_edges, nodes["dq"].edges("rising"), period)
    return CaseResult(case.name, fit.corner, fit.frequency_mhz, case.restore_code, fit.one_period_code(),
                      start_time, lock_code, lock_ck, lock_held, bool(np.any(nodes["lol"].level == 1)),
                      bool(status >> 2 & 1), status, codes, centers, settle, final, quiet,
                      ck_edges, errors * 1e12, duty_cycle(nodes["dq"], HELD_CK))


# ======================================================================
# Runs
# ======================================================================

def prepare(folder, logic):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logic = Path(logic).resolve()
    if not logic.is_file():
        raise SettlingError(f"{logic} is missing: run make cosim")
    for path in (PLANT_SOURCE, PLANT_NETLIST):
        if not path.is_file():
            raise SettlingError(f"{path} is missing")
    link = folder / "logic.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(logic)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "plant.vvp"), str(PLANT_SOURCE)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SettlingError(f"iverilog failed on {PLANT_SOURCE.name}: {done.stderr.strip()}")
    return folder


def run_one(case, folder, minutes):
    """Writes and runs one case deck; returns its CPU seconds."""
    case_folder = folder / case.name
    case_folder.mkdir(exist_ok=True)
    (case_folder / "plant.tables").write_text(case.fit.table_text())
    (case_folder / f"{case.name}.controller").write_text(controller_text(case))
    (case_folder / f"{case.name}.ck").write_text(ck_text(case))
    deck = case_folder / f"{case.name}.cir"
    deck.write_text(deck_text(case))
    log = case_folder / f"{case.name}.log"
    (case_folder / f"{case.name}.events").unlink(missing_ok=True)

    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=case_folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SettlingError(f"{case.name}: ngspice ran past {minutes} minutes, see {log}")

    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "warning" in line.lower()
           or "message:" in line.lower() or "simulation(s) aborted" in line.lower()
           or "time reversal" in line.lower()]
    if process.returncode != 0 or bad or "plant: fit loaded" not in text:
        reason = bad[0] if bad else (f"exit {process.returncode}" if process.returncode
                                     else "the plant did not load its fit")
        raise SettlingError(f"{case.name}: ngspice failed ({reason.strip()}), see {log}")
    return usage.ru_utime + usage.ru_stime


def run_cases(cases, folder, jobs=1, logic=LOGIC, minutes=10):
    """Runs cases, at most jobs at a time, and returns their results by name."""
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise ValueError("case names must be unique")
    if not 1 <= jobs <= 2:
        raise ValueError("jobs must be 1 or 2")
    folder = prepare(folder, logic)

    results, failures = {}, []

    def attempt(case):
        cpu = run_one(case, folder, minutes)
        result = read_case(case, folder / case.name / f"{case.name}.events")
        result.cpu_seconds = cpu
        return result

    # The d_cosim link to Icarus can drop every later clk_logic edge, or
    # every later code change into the plant, for some divider delays (one
    # case failed from 532.369 to 532.62 ps and passed on either side), so
    # a shift of half a ps avoids it. The divider delay only places the
    # logic's clock, so such a case is run once more with it
    # DIVIDER_NUDGE_PS later, and said so.
    def work(case):
        try:
            try:
                results[case.name] = attempt(case)
            except LostEdgesError as error:
                nudged = replace(case, fit=replace(case.fit, t_div_ps=case.fit.t_div_ps + DIVIDER_NUDGE_PS))
                print(f"{case.name}: {error}; run again with the divider {DIVIDER_NUDGE_PS:g} ps later",
                      file=sys.stderr)
                results[case.name] = attempt(nudged)
        except (SettlingError, MeasureError) as error:
            failures.append(str(error))

    pending = list(cases)
    while pending:
        batch, pending = pending[:jobs], pending[jobs:]
        threads = [threading.Thread(target=work, args=(case,)) for case in batch]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    if failures:
        raise SettlingError("; ".join(failures))
    return {name: results[name] for name in names}


# ======================================================================
# Settling run of one corner
# ======================================================================

CORNER_CASES = ("reset_600", "reset_400", "restore_below", "restore_above")


def settle(fit, folder, cases=CORNER_CASES, fit_400=None, jobs=1, logic=LOGIC):
    """Corner cases on the fitted blocks: search from reset and restores at k = 0.

    fit holds the 600 MHz tables and fit_400 the 400 MHz ones. The
    restores start five fine steps below and above the lock code of
    reset_600, or of the fit's crossing when that case is not run or
    finds none. Returns the results by case name.
    """
    unknown = [name for name in cases if name not in CORNER_CASES]
    if unknown:
        raise ValueError(f"unknown cases {unknown}, expected some of {list(CORNER_CASES)}")
    if not isinstance(fit, Fit) or abs(fit.frequency_mhz - 600) > 1:
        raise ValueError("fit must be a Fit at 600 MHz")
    if "reset_400" in cases and (not isinstance(fit_400, Fit) or abs(fit_400.frequency_mhz - 400) > 1):
        raise ValueError("reset_400 needs fit_400, a Fit at 400 MHz")
    if fit.crossing_code() is None:
        raise ValueError(f"the {fit.corner} fit has no one-period crossing at {fit.frequency_mhz:.0f} MHz")

    searches = [Case("reset_600", fit) if name == "reset_600" else Case("reset_400", fit_400)
                for name in cases if name.startswith("reset")]
    results = run_cases(searches, folder, jobs=jobs, logic=logic) if searches else {}

    restores = [name for name in cases if name.startswith("restore")]
    if restores:
        found = results.get("reset_600")
        center = found.lock_code if found is not None and found.locked else fit.crossing_code()
        offsets = {"restore_below": -RESTORE_STEPS, "restore_above": RESTORE_STEPS}
        runs = [Case(name, fit, restore_code=center + offsets[name]) for name in restores]
        results.update(run_cases(runs, folder, jobs=jobs, logic=logic))
    return {name: results[name] for name in cases}


# ======================================================================
# Command line
# ======================================================================

def main(argv):
    parser = argparse.ArgumentParser(description="Behavioural settling run at one corner")
    parser.add_argument("fit")
    parser.add_argument("folder")
    parser.add_argument("--fit-400", dest="fit_400")
    parser.add_argument("--cases", nargs="+", default=list(CORNER_CASES))
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        fit = Fit.from_json(options.fit)
        fit_400 = Fit.from_json(options.fit_400) if options.fit_400 else None
        results = settle(fit, options.folder, options.cases, fit_400, options.jobs)
    except (ValueError, SettlingError, MeasureError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        return 1
    for result in results.values():
        print(result.report())
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime - began.ru_utime - began.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
