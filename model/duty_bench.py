#!/usr/bin/env python3
# ======================================================================
# duty_bench.py  DQ duty cycle of the forward path, one sample
# ======================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

import characterise as ch
from measure import MeasureError, crossings, differential_crossings

# Lock codes at 600 MHz from the loop bench's settling run (commit 33ee486)
LOCK_CODES = {"tt_1p20V_27C":  46,
              "ss_1p14V_105C": 17,
              "ff_1p26V_m40C": 85}

# The regulator starts at its rest level, not at the running load, since a
# load run and a second operating point would double the run. vdll then
# sags by about 1.4 mV a CK, which lengthens the forward delay by about
# 4 ps a CK but moves the duty by only 0.006 % a CK. The first rising DQ
# edge comes out of the path at rest about 2 ps early, so the cycles read
# start at the first falling edge. Each cycle read costs about 4 CPU s.
MAX_STEP      = 20e-12
DUTY_CYCLES   = 1
STOP_MARGIN   = 0.15          # CK periods after the last edge read, for a forward delay over one period
DUTY_SPREAD   = 0.1           # most that one cycle's duty may differ from another's, %
PERIOD_ERROR  = 0.005         # most that a period may differ from the bench's, share of it
SWING_LEAST   = 0.9           # of vdd

# From no guess, plain Newton fails on this deck and gmin stepping takes
# about 600 iterations, a third of the run. A rest deck of the blocks up to
# pi (about 2 s) gives their nodes, and the line's nets are set at their
# logic levels, after which plain Newton takes about 30. Source stepping
# fails, and its fallback, the transient operating point, settles the
# regulator on its second solution near 0.9 V, so gmin stepping must stay on.
OPTIONS = "klu"
BARE_OPTIONS = "klu noopiter"

FORWARD_NETS = ["vdd", "vdll", "pbias", "nbias", "pbiasl", "ckp", "ckn", "rxclk", "rxclk_b", "linein", "dllclk",
                "dq"]
PROBES = ["ckp", "ckn", "rxclk", "linein", "dllclk", "dq", "vdll"]


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def paired_delays(reference, edges, count, period, what):
    """Delays from the first count reference edges to the output edges they start, paired by count.

    The pairing holds while every delay lies between zero and two periods.
    """
    return ch.chain(reference, edges, count, 0.0, 2 * period, what)


def clock_edges(time, ckp, ckn, period):
    """CK rising crossings, and the falling crossings after the first rising one."""
    rising = differential_crossings(time, ckp, ckn, "rising", minimum=2)
    falling = differential_crossings(time, ckp, ckn, "falling")
    falling = falling[falling > rising[0]]
    measured = float(np.median(np.diff(rising)))
    if abs(measured - period) > PERIOD_ERROR * period:
        raise MeasureError(f"duty: CK runs at {measured * 1e12:.1f} ps, not {period * 1e12:.1f} ps")
    return rising, falling, measured


def settled_duty(time, ckp, ckn, dq, vdd, period, cycles=DUTY_CYCLES):
    """DQ duty and CK-to-DQ delays over the cycles that follow the first DQ fall, as a dict of figures.

    DQ's threshold is the middle of its swing over the run. A cycle runs
    from one falling DQ edge to the next, and its duty is the high time in
    it over its length. The run must have settled: the rising and the
    falling DQ edges each one CK period apart within PERIOD_ERROR, and
    every cycle's duty within DUTY_SPREAD of every other's.
    """
    low, high = float(np.min(dq)), float(np.max(dq))
    if high - low < SWING_LEAST * vdd:
        raise MeasureError(f"duty: DQ swings {high - low:.3f} V, less than {SWING_LEAST:g} of vdd")
    ck_rise, ck_fall, ck_period = clock_edges(time, ckp, ckn, period)
    level = (low + high) / 2
    rise = paired_delays(ck_rise, crossings(time, dq, level, "rising"), cycles + 1, period, "CK to DQ rising")
    fall = paired_delays(ck_fall, crossings(time, dq, level, "falling"), cycles + 1, period, "CK to DQ falling")
    rise_times = ck_rise[:cycles + 1] + rise
    fall_times = ck_fall[:cycles + 1] + fall

    for edge, times in (("rising", rise_times), ("falling", fall_times)):
        spacing = np.diff(times)
        worst = spacing[np.argmax(np.abs(spacing - ck_period))]
        if abs(worst - ck_period) > PERIOD_ERROR * ck_period:
            raise MeasureError(f"duty: {edge} DQ edges {worst * 1e12:.1f} ps apart against CK's "
                               f"{ck_period * 1e12:.1f} ps, not settled")
    duty = 100 * (fall_times[1:] - rise_times[1:]) / np.diff(fall_times)
    if np.ptp(duty) > DUTY_SPREAD:
        raise MeasureError(f"duty: cycles from {duty.min():.3f} to {duty.max():.3f} %, not settled")
    return {"duty_pct": float(np.mean(duty)),
            "duty_spread_pct": float(np.ptp(duty)),
            "rise_delay_ps": float(np.mean(rise[1:])) * 1e12,
            "fall_delay_ps": float(np.mean(fall[1:])) * 1e12}


def block_shares(waves, levels, period, cycles=DUTY_CYCLES):
    """Time that each block adds to DQ's high phase, its falling delay less its rising delay, in ps.

    waves holds ckp, ckn and the outputs of rx, pi, line and dqdrv, and
    levels the threshold of each output. The cycles are those of
    settled_duty.
    """
    time = waves["dq"].time
    previous_rise, previous_fall, _ = clock_edges(time, waves["ckp"].value, waves["ckn"].value, period)
    count = cycles + 1
    shares = {}
    for net, block in (("rxclk", "rx"), ("linein", "pi"), ("dllclk", "line"), ("dq", "dqdrv")):
        rise = crossings(time, waves[net].value, levels[net], "rising")
        fall = crossings(time, waves[net].value, levels[net], "falling")
        rise_delays = paired_delays(previous_rise, rise, count, period, f"{block} rising")
        fall_delays = paired_delays(previous_fall, fall, count, period, f"{block} falling")
        shares[f"{block}_share_ps"] = float(np.mean(fall_delays[1:] - rise_delays[1:])) * 1e12
        previous_rise = previous_rise[:count] + rise_delays
        previous_fall = previous_fall[:count] + fall_delays
    return shares


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def duty_deck(corner, period, code, options, guess=None, rest=False):
    """rx, pi, line and dqdrv at a static code on bias and vreg, each loaded by its next stages.

    With rest, the deck holds only the blocks up to pi, with the code pins,
    and solves its operating point with CK low. Its instances come in the
    same order as in the full deck, so the sample draws the same mismatch
    for them.
    """
    vdd = corner.vdd
    text = corner.netlist.read_text()
    cload = float(corner.params.get("cload_pf", 1)) * 1e-12
    lines = ch.deck_head(corner, f"duty cycle, code {code}{', at rest' if rest else ''}", top=False)
    lines += [f".options {options}"]
    supply, regulated = ch.supply_lines(corner, vdd)
    if not regulated:
        raise ch.SimulationError("no regulator cell in the netlist")
    lines += [line for line in supply if not (guess and line.startswith(".nodeset"))]

    # Forward path
    sel = " ".join(f"sel{stage}" for stage in range(ch.STAGES))
    fine = " ".join(f"fine{bit}" for bit in range(ch.FINE_STEPS - 1))
    lines += ch.running_ck_lines(period, delay=ch.CK_START)
    lines += ["xrx   ckp ckn rxclk rxclk_b pbias nbias vdd 0 rx",
              f"xpi   rxclk {fine} linein pbiasl nbias vdll 0 pi"]
    if not rest:
        lines += [f"xline linein {sel} dllclk pbiasl nbias vdll 0 line",
                  "xdq   dllclk dq vdd 0 dqdrv",
                  f"cdq   dq 0 {cload:g}"]
    lines += ch.code_pin_lines([code], [0.0], [0.0], vdd)
    if rest:
        return "\n".join(lines + ch.CONTROL_HEAD + ["op", "print all", ".endc", ".end"]) + "\n"

    # Next stages as loads
    rails = {"vdd": "vdd", "vss": "0"}
    lines += ch.port_loads(text, "pd", {"d": "rxclk"}, rails, "pd")
    lines += ch.port_loads(text, "div8", {"clk": "rxclk_b"}, rails, "div8")
    lines += ch.port_loads(text, "retime", {"clk": "linein"}, rails, "retime")
    lines += ch.port_loads(text, "repdrv", {"in": "dllclk"}, rails, "repdrv")
    lines += ch.top_loads(FORWARD_NETS)
    lines += [f".nodeset v({node})={value:.9g}" for node, value in (guess or {}).items()]

    # Run up to the falling DQ edge that ends the last cycle read
    stop = ch.CK_START + (DUTY_CYCLES + 1.5 + STOP_MARGIN) * period
    lines += [f"* maximum step {MAX_STEP * 1e12:.0f} ps"] + ch.CONTROL_HEAD
    lines += [f"tran 1p {stop:.6e} 0 {MAX_STEP:.4e}",
              "rusage time totiter traniter tranpoints",
              f"wrdata duty.txt {' '.join(f'v({probe})' for probe in PROBES)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rest_nodes(log, vdd):
    """Node voltages that 'print all' wrote to a rest deck's log, without the devices' internal nodes.

    The log must hold vdll, in regulation, and the interpolator's nodes.
    """
    nodes = {}
    for match in re.finditer(r"(?m)^\s*([a-z0-9_.]+)\s*=\s*(\S+)\s*$", Path(log).read_text(errors="replace")):
        try:
            nodes[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    if "vdll" not in nodes or not any(node.startswith("xpi.") for node in nodes):
        raise ch.SimulationError(f"{log}: no rest node voltages")
    drop = vdd - nodes["vdll"]
    if not ch.REGULATOR_DROP[0] < drop < ch.REGULATOR_DROP[1]:
        raise ch.SimulationError(f"{log}: vdll settled {drop * 1e3:.0f} mV below vdd")
    return nodes


def line_rest_levels(text):
    """Logic level (1 on vdll, 0 at ground) of the line's nets with its input low, by name within the line.

    Every y and entry net idles high and the output stack sits at ground.
    In each stage the x NAND output and both stacks are low, and so is the
    N rail, while the P rail stays high. Nets that the netlist lacks are
    left out.
    """
    bodies = ch.subckt_bodies(text)
    if "line" not in bodies:
        raise ch.SimulationError("no line cell in the netlist")
    stage_levels = {"mid": 0, "x_stack": 0, "y_stack": 0, "rail_n": 0, "rail_p": 1}
    stage_nets = set()
    if "line_stage" in bodies:
        stage_nets = {token.lower() for line in bodies["line_stage"][1] for token in line.split()[1:]}
    levels = {}
    for line in bodies["line"][1]:
        tokens = [token.lower() for token in line.split("$")[0].split() if "=" not in token]
        if not tokens or tokens[0].startswith("*"):
            continue
        for net in tokens[1:]:
            if re.fullmatch(r"(y|entry)\d+", net):
                levels[net] = 1
            elif net == "out_stack":
                levels[net] = 0
        if tokens[0].startswith("x") and tokens[-1] == "line_stage":
            levels.update({f"{tokens[0]}.{net}": level for net, level in stage_levels.items() if net in stage_nets})
    return levels


def rest_guess(corner, period, code):
    """Node guesses for the full deck with CK low, from the rest deck and the line's logic levels.

    Nets driven by sources and the resistors' thermal nodes, which KLU
    takes no nodeset on, are left out.
    """
    log = ch.run(duty_deck(corner, period, code, OPTIONS, rest=True), corner.folder, "rest")
    solved = rest_nodes(log, corner.vdd)
    driven = re.compile(r"vdd|ckp|ckn|code_high|code_low|(sel|fine)\d+|.*_src|.*\.dt")
    guess = {node: value for node, value in solved.items() if not driven.fullmatch(node)}
    guess.update({"dllclk": 0.0, "dq": 0.0})

    high = solved["vdll"]
    for node, level in line_rest_levels(corner.netlist.read_text()).items():
        guess[f"xline.{node}"] = high if level else 0.0
    return guess


def run_deck(corner, period, code):
    """Runs the deck from the rest guess, and again from no guess where that fails; returns the log."""
    try:
        return ch.run(duty_deck(corner, period, code, OPTIONS, rest_guess(corner, period, code)), corner.folder,
                      "duty")
    except ch.SimulationError as error:
        print(f"duty: the run from the rest guess failed ({error}), running from no guess", file=sys.stderr)
        for stem in ("rest", "duty"):
            log = corner.folder / f"{stem}.log"
            if log.exists():
                log.rename(corner.folder / f"{stem}.guess.log")
    return ch.run(duty_deck(corner, period, code, BARE_OPTIONS), corner.folder, "duty")


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def lock_code(corner):
    # --at code=N in place of the table
    override = os.environ.get("SIGNOFF_CODE")
    if override:
        return int(float(override))
    if corner.name not in LOCK_CODES:
        raise ch.SimulationError(f"no lock code for corner {corner.name}")
    return LOCK_CODES[corner.name]


def main():
    corner = ch.corner_from_environment()
    period = 1e-6 / float(corner.params.get("fck_mhz", 600))
    code = lock_code(corner)
    run_deck(corner, period, code)
    waves = ch.read_probes(corner.folder / "duty.txt", PROBES)

    # Regulated supply over the cycles read
    time = waves["vdll"].time
    vdll = float(np.mean(waves["vdll"].value[time > ch.CK_START + period]))
    drop = corner.vdd - vdll
    if not ch.REGULATOR_DROP[0] < drop < ch.REGULATOR_DROP[1]:
        raise ch.SimulationError(f"vdll settled {drop * 1e3:.0f} mV below vdd")

    dq = waves["dq"].value
    figures = settled_duty(time, waves["ckp"].value, waves["ckn"].value, dq, corner.vdd, period)
    levels = {"rxclk": corner.vdd / 2, "linein": vdll / 2, "dllclk": vdll / 2, "dq": (dq.min() + dq.max()) / 2}
    figures.update(block_shares(waves, levels, period))
    print(f"code = {code}")
    print(f"vdll_drop_mv = {drop * 1e3:.2f}")
    for name in ("rise_delay_ps", "fall_delay_ps", "rx_share_ps", "pi_share_ps", "line_share_ps", "dqdrv_share_ps"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"duty_spread_pct = {figures['duty_spread_pct']:.4f}")
    print(f"duty_pct = {figures['duty_pct']:.3f}")
    print(f"cpu_seconds = {ch.process_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ch.bench_exit(main, "duty")
