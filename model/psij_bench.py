#!/usr/bin/env python3
# ======================================================================
# psij_bench.py  forward-path jitter from supply ripple
# ======================================================================

import numpy as np

import characterise as ch
from measure import MeasureError, crossings, differential_crossings, skew

SETTLE_TIME    = 10e-9
STEPS_PER_CK   = 200          # ripple run, maximum step a CK over this
ESTIMATE_STEPS = 100          # lock-code runs
ESTIMATE_CKS   = 8
ESTIMATE_CODES = (0, 64)
ESTIMATE_SKIP  = 3            # CK edges left out while the stages settle
ESTIMATE_EDGES = 2
LOAD_CKS       = 4

FORWARD_NETS = ["vdd", "vdll", "pbias", "nbias", "pbiasl", "ckp", "ckn", "rxclk", "rxclk_b", "linein", "dllclk",
                "dq"]


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def forward_delay(time, ckp, ckn, dq, vdd, period, skip=ESTIMATE_SKIP, count=ESTIMATE_EDGES):
    """Mean CK-to-DQ rising delay over edges skip to skip + count - 1, paired by counting from the first CK edge."""
    ck = differential_crossings(time, ckp, ckn, "rising")
    out = crossings(time, dq, vdd / 2, "rising", minimum=0)
    delays = ch.chain(ck, out, skip + count, 0, 4 * ch.STAGES * period, "CK to DQ")
    return float(np.mean(delays[skip:]))


def lock_code(codes, delays, period):
    """Code whose forward delay is one period, interpolated between two codes.

    At lock the replica path is one period, and the forward path differs
    from it only by the replica mismatch.
    """
    (low, low_delay), (high, high_delay) = sorted(zip(codes, delays))
    if low == high or not np.all(np.isfinite([low_delay, high_delay])):
        raise MeasureError(f"lock code: unusable delays {delays} at codes {codes}")
    slope = (high_delay - low_delay) / (high - low)
    if slope <= 0:
        raise MeasureError(f"lock code: the forward delay does not grow from code {low} to {high}")
    code = int(round(low + (period - low_delay) / slope))
    if not 0 <= code < ch.CODES:
        raise MeasureError(f"lock code: one period falls at code {code}, off the line")
    return code


def ripple_jitter(time, ckp, ckn, dq, vdd, period, settle, ripple_hz):
    """DQ against the nearest CK edge over one ripple period after settle; returns the Skew."""
    ck = differential_crossings(time, ckp, ckn, "rising")
    out = crossings(time, dq, vdd / 2, "rising")
    window = ck[(ck > settle) & (ck < time[-1] - period)]
    return skew(window, out, window=period / 2, mode="nearest", minimum_pairs=int(0.9 / ripple_hz / period))


# ----------------------------------------------------------------------
# Forward-path deck
# ----------------------------------------------------------------------

def forward_deck(corner, period, code, stop, steps, stem, supply, state=None, options=ch.SIM_OPTIONS):
    """rx, pi, line and dqdrv on bias and vreg, each block loaded by the next stages of the analog top.

    The code is static, so every sel and fine pin sits on a kit tie cell
    as retime's output would hold it. The replica, detector, divider and
    retime are left out and only their input gates load the path.
    """
    vdd = corner.vdd
    text = corner.netlist.read_text()
    lines = ch.deck_head(corner, f"forward path, code {code}, {stem}", top=False)
    lines += [f".options {options}", supply, f"vrstb rstb 0 {vdd:g}"]

    # Bias and regulator; pi and line draw through vload
    lines += ["xbias vdd 0 vdll_reg pbias nbias pbiasl bias",
              "xvreg vdd 0 vdll_reg nbias vreg",
              "vload vdll_reg vdll 0"]

    # Forward path
    sel = " ".join(f"sel{stage}" for stage in range(ch.STAGES))
    fine = " ".join(f"fine{bit}" for bit in range(ch.FINE_STEPS - 1))
    lines += ch.running_ck_lines(period, delay=ch.CK_START)
    lines += ["xrx   ckp ckn rxclk rxclk_b pbias nbias vdd 0 rx",
              f"xpi   rxclk {fine} linein pbiasl nbias vdll 0 pi",
              f"xline linein {sel} dllclk pbiasl nbias vdll 0 line",
              "xdq   dllclk dq vdd 0 dqdrv",
              f"cdq   dq 0 {float(corner.params.get('cload_pf', 1)) * 1e-12:g}"]
    lines += ch.code_pin_lines([code], [0.0], [0.0], vdd)

    # Next stages left out of the deck
    rails = {"vdd": "vdd", "vss": "0"}
    lines += ch.port_loads(text, "pd", {"d": "rxclk"}, rails, "pd")
    lines += ch.port_loads(text, "div8", {"clk": "rxclk_b"}, rails, "div8")
    lines += ch.port_loads(text, "retime", {"clk": "linein"}, rails, "retime")
    lines += ch.port_loads(text, "repdrv", {"in": "dllclk"}, rails, "repdrv")
    lines += ch.top_loads(FORWARD_NETS)

    if state:
        lines += ch.state_lines(None, state, vdd)
    else:
        lines.append(f".nodeset v(nbias)=0.45 v(pbias)={vdd - 0.58:.6g}")
    lines += [f"* maximum step {steps:.0f} a CK: {period / steps * 1e12:.2f} ps"] + ch.CONTROL_HEAD
    lines += [f"tran 1p {stop:.6e} 0 {period / steps:.4e}",
              f"wrdata {stem}.txt v(ckp) v(ckn) v(dq) i(vload)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_forward(corner, period, code, stop, steps, stem, supply, state=None):
    log = ch.run_path(corner, stem, lambda start, options: forward_deck(
        corner, period, code, stop, steps, stem, supply, state, options))
    waves = ch.read_probes(corner.folder / f"{stem}.txt", ["ckp", "ckn", "dq", "load"])
    return waves, log


def settled_load(corner, period, waves):
    """Mean current into pi and line over the last whole CK of a run."""
    time = waves["load"].time
    return ch.cycle_mean(waves["load"], time[-1] - period * 1.01, period)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    corner = ch.corner_from_environment()
    period = 1e-6 / float(corner.params.get("fck_mhz", 600))
    ripple_v = float(corner.params.get("ripple_mv", 20)) * 1e-3
    ripple_hz = float(corner.params.get("ripple_mhz", 10)) * 1e6
    vdd = corner.vdd
    steady = f"vdd vdd 0 {vdd:g}"
    here = ch.Condition("corner", corner.temp, vdd)

    # The regulator takes about 200 ns to catch up when CK starts, so every
    # timed run starts it at the load that a short run from rest drew.
    waves, log = run_forward(corner, period, ESTIMATE_CODES[0], ch.CK_START + LOAD_CKS * period, 50, "load", steady)
    start = ch.operating_point(log)
    load = settled_load(corner, period, waves)

    # Forward delay at two codes, interpolated to one period
    delays, loads = [], []
    for code in ESTIMATE_CODES:
        state = ch.regulator_state(corner, here, load, start)
        waves, _ = run_forward(corner, period, code, ch.CK_START + ESTIMATE_CKS * period, ESTIMATE_STEPS,
                               f"code{code}", steady, state)
        delays.append(forward_delay(waves["dq"].time, waves["ckp"].value, waves["ckn"].value, waves["dq"].value,
                                    vdd, period))
        loads.append(settled_load(corner, period, waves))
        load = loads[-1]
    code = lock_code(ESTIMATE_CODES, delays, period)
    for estimate, delay in zip(ESTIMATE_CODES, delays):
        print(f"forward_code{estimate}_ps = {delay * 1e12:.2f}")
    print(f"code = {code}")

    # Ripple run over one whole ripple period after settling. The ripple
    # starts on a rising zero crossing, so the regulator's filtered
    # reference sees the nominal supply.
    state = ch.regulator_state(corner, here, float(np.interp(code, ESTIMATE_CODES, loads)), start)
    stop = SETTLE_TIME + 1.0 / ripple_hz + 2 * period
    ripple = f"vdd vdd 0 sin({vdd:g} {ripple_v:g} {ripple_hz:g} 0)"
    waves, _ = run_forward(corner, period, code, stop, STEPS_PER_CK, "psij", ripple, state)
    measured = ripple_jitter(waves["dq"].time, waves["ckp"].value, waves["ckn"].value, waves["dq"].value, vdd,
                             period, SETTLE_TIME, ripple_hz)
    print(f"edges = {measured.differences.size}")
    print(f"skew_mean_ps = {measured.mean * 1e12:.2f}")
    print(f"jitter_pp_ps = {np.ptp(measured.differences) * 1e12:.2f}")
    print(f"cpu_seconds = {ch.process_cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    ch.bench_exit(main, "psij")
