#!/usr/bin/env python3
# ======================================================================
# line_code_bench.py  code changes on a running clock, routed code timing
# ======================================================================

import os
import re
from pathlib import Path

import numpy as np

import characterise as ch
from measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "line_code.sp"

BITS = 8
CK_CM = 0.9            # V, where the receiver's low phase and the fine window are shortest
CK_SWING = 0.2         # V on each leg
CK_DELAY = 0.3e-9      # first CK fall
RELEASE_LEAD = 0.15e-9 # divider reset released this long before the first CK fall
PORT_WIRE = 5e-15      # code port to retime
MAX_STEP = 10e-12

# The divider's first edge comes within three CK of the release, and the
# routed path within 3 ns of it at the slow corner.
TIMING_CK = 3
TIMING_TAIL = 3e-9

DEFAULT_COARSE = 3
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


# ----------------------------------------------------------------------
# Routed code timing
# ----------------------------------------------------------------------

def probes():
    names = ["rxclk_b", "clk_logic"]
    for bit in range(BITS):
        names += [f"q_rise{bit}", f"q_fall{bit}", f"rise{bit}", f"fall{bit}"]
    return names


def node(name):
    return f"xlogic.{name}" if name.startswith("q_") else name


def timing_deck(corner, period):
    """rx, div8 and the routed clock-to-code path on a running clock, each port loaded as a code pin."""
    vdd = corner.vdd
    text = corner.netlist.read_text()
    lines = ch.deck_head(corner, "routed code timing", top=False)
    lines += [".options method=trap"]
    supply, _ = ch.supply_lines(corner, vdd)
    lines += supply
    lines += ck_lines(period)
    lines += ["xrx    ckp ckn rxclk rxclk_b pbias nbias vdd 0 rx",
              f"vrstb  rstb 0 pwl(0 0 {CK_DELAY - 0.2e-9:.4e} 0 {CK_DELAY - RELEASE_LEAD:.4e} {vdd:g})",
              "xdiv   rxclk_b rstb clk_logic vdd 0 div8",
              "xlogic clk_logic rstb " + " ".join(f"rise{bit}" for bit in range(BITS)) + " " +
              " ".join(f"fall{bit}" for bit in range(BITS)) + " vdd 0 code_path"]
    rails = {"vdd": "vdd", "vss": "0"}
    lines += ch.port_loads(text, "pi", {"in": "rxclk"}, {"vdd": "vdll", "vss": "0"}, "pi")
    lines += ch.port_loads(text, "pd", {"d": "rxclk"}, rails, "pd")
    lines += ch.top_loads(["vdd", "vdll", "pbias", "nbias", "pbiasl", "ckp", "ckn", "rxclk", "rxclk_b"])
    for bit in range(BITS):
        for copy in ("rise", "fall"):
            lines += [f"cw_{copy}{bit} {copy}{bit} 0 {PORT_WIRE:g}"]
            lines += ch.port_loads(text, "retime", {f"code{bit}": f"{copy}{bit}"}, rails, f"{copy}{bit}")
        # the falling copy starts at 1
        lines.append(f".ic v(xlogic.q_fall{bit})={vdd:g} v(xlogic.xfall{bit}.net5)={vdd:g} "
                     f"v(xlogic.xfall{bit}.net1)=0 v(xlogic.xfall{bit}.net2)=0")
    stop = CK_DELAY + TIMING_CK * period + TIMING_TAIL
    lines += ch.CONTROL_HEAD
    lines += [f"tran 10p {stop:.6e} 0 {MAX_STEP:.4e}",
              f"wrdata timing.txt {' '.join(f'v({node(name)})' for name in probes())}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ck_lines(period):
    """CK through 50 ohm, starting high so that its first edge is a fall at CK_DELAY."""
    high, low = CK_CM + CK_SWING, CK_CM - CK_SWING
    width = f"{period / 2 - ch.CK_EDGE:.6e}"
    return [f"vckp ckp_src 0 pulse({high:g} {low:g} {CK_DELAY:.4e} {ch.CK_EDGE:g} {ch.CK_EDGE:g} {width} {period:.6e})",
            f"vckn ckn_src 0 pulse({low:g} {high:g} {CK_DELAY:.4e} {ch.CK_EDGE:g} {ch.CK_EDGE:g} {width} {period:.6e})",
            f"rckp ckp_src ckp {ch.CK_SOURCE_OHMS}", f"rckn ckn_src ckn {ch.CK_SOURCE_OHMS}"]


def only_crossing(wave, level, polarity, after, what):
    """The one crossing of wave at level after a time; none or more than one fails."""
    found = crossings(wave.time, wave.value, level, polarity, minimum=0)
    found = found[found > after]
    if found.size != 1:
        raise MeasureError(f"{what}: {found.size} {polarity} crossings after the logic edge, not one")
    return float(found[0])


def code_timing(waves, vdd, period):
    """Each code bit's routed times from the rxclk_b rise that launched the first logic edge, in s.

    Returns the launch time, clk_logic's delay, and for each bit and edge the
    flop output's mid crossing, its 20 to 80 % ramp stretched to the full
    swing, and the code port's mid crossing. Each copy must cross exactly
    once after the logic edge and stay at its old level before it.
    """
    launch_edges = crossings(waves["rxclk_b"].time, waves["rxclk_b"].value, vdd / 2, "rising")
    logic = crossings(waves["clk_logic"].time, waves["clk_logic"].value, vdd / 2, "rising")
    if logic.size == 0:
        raise MeasureError("code timing: clk_logic never rose")
    clock = float(logic[0])
    launch = ch.edge_before(launch_edges, clock, period, "code timing, clk_logic rising")

    timing = {"launch": launch, "clk_logic": clock - launch}
    for edge, polarity, start in (("rise", "rising", 0.0), ("fall", "falling", vdd)):
        flop, ramp, port = [], [], []
        for bit in range(BITS):
            for name in (f"q_{edge}{bit}", f"{edge}{bit}"):
                wave = waves[name]
                before = wave.value[wave.time < clock]
                if before.size == 0 or np.max(np.abs(before - start)) > 0.1 * vdd:
                    raise MeasureError(f"code timing: {name} left its old level before the logic edge")
            q = waves[f"q_{edge}{bit}"]
            low = only_crossing(q, 0.2 * vdd, polarity, clock, f"q_{edge}{bit} at 20 %")
            high = only_crossing(q, 0.8 * vdd, polarity, clock, f"q_{edge}{bit} at 80 %")
            flop.append(only_crossing(q, vdd / 2, polarity, clock, f"q_{edge}{bit}") - launch)
            ramp.append(abs(high - low) / 0.6)
            port.append(only_crossing(waves[f"{edge}{bit}"], vdd / 2, polarity, clock, f"{edge}{bit}") - launch)
        timing[edge] = {"flop": np.array(flop), "ramp": np.array(ramp), "port": np.array(port)}
    return timing


def timing_lines(timing):
    """The routed times as deck parameters, in s."""
    lines = []
    for edge, short in (("rise", "r"), ("fall", "f")):
        for bit in range(BITS):
            lines += [f".csparam tq_{short}{bit} = {timing[edge]['flop'][bit]:.6e}",
                      f".csparam ramp_{short}{bit} = {timing[edge]['ramp'][bit]:.6e}",
                      f".csparam tp_{short}{bit} = {timing[edge]['port'][bit]:.6e}"]
    return lines


# ----------------------------------------------------------------------
# Code-change deck
# ----------------------------------------------------------------------

def change_deck(corner, period, coarse, timing):
    body = DECK.read_text()
    lines = ch.deck_head(corner, f"code changes at coarse {coarse}", top=False)
    lines += [f".param fck_mhz = {1e-6 / period:.6g}", f".param coarse = {coarse}"]
    lines += timing_lines(timing)
    return "\n".join(lines) + "\n" + body


def deck_figures(log):
    """name = number lines that the deck printed."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{log}: unparsed figure: {line.strip()}") from None
    return figures


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    corner = ch.corner_from_environment()
    period = 1e-6 / float(corner.params.get("fck_mhz", 600))
    coarse = int(float(os.environ.get("SIGNOFF_COARSE", DEFAULT_COARSE)))
    if not 0 <= coarse <= 30:
        raise ValueError(f"coarse {coarse} leaves no carry inside the line")

    ch.run(timing_deck(corner, period), corner.folder, "timing")
    waves = ch.read_probes(corner.folder / "timing.txt", probes())
    timing = code_timing(waves, corner.vdd, period)
    log = ch.run(change_deck(corner, period, coarse, timing), corner.folder, "change")
    figures = deck_figures(log)
    if "extra_edges" not in figures:
        raise MeasureError(f"{log}: the deck gave no figures")

    ports = np.concatenate([timing["rise"]["port"], timing["fall"]["port"]])
    print(f"clk_logic_after_rxclk_b_ps = {timing['clk_logic'] * 1e12:.2f}")
    print(f"code_first_after_rxclk_b_ps = {ports.min() * 1e12:.2f}")
    print(f"code_last_after_rxclk_b_ps = {ports.max() * 1e12:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_seconds = {ch.process_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ch.bench_exit(main, "line_code")
