#!/usr/bin/env python3
# ======================================================================
# loop_bench.py  transistor loop with the co-simulated logic
# ======================================================================

import resource
import sys
import time as clock

import numpy as np

import characterise as ch
from measure import MeasureError, average_power, crossings, differential_crossings, skew
from dll_model import ModelError, restore_settle

COSIM = ch.ROOT / "build" / "cosim" / "dll_ctrl_cosim.so"

CK_PER_LOGIC   = 8
START_OFFSET   = -5          # fine steps from the lock code
HELD_CYCLES    = 40          # CK run on after lock rises
WINDOW_CYCLES  = 32          # skew and power window
MAX_CYCLES     = 480         # CK cycles before the run counts as no lock
CHUNK_CYCLES   = 40          # progress report interval
STEPS_PER_CK   = 50
LOOP_RELTOL    = 3e-3
FULL_LOOP_CORNERS = ("tt_1p20V_27C",)

# Controller stand-in. The logic takes no request in its first three
# cycles after reset (a request standing across reset is not replayed),
# and a request toggles only after the previous one has been acknowledged.
RESET_RELEASE  = 5e-9
WRITE_OVERRIDE = 50e-9
WRITE_CTRL     = 100e-9
REG_SETUP      = 5e-9
CTRL_RESTORE_K0 = 0x09       # enable, restore, k = 0
ADDR_CTRL      = 0
ADDR_OVERRIDE  = 3


# ----------------------------------------------------------------------
# Kit flop clock-to-output at the corner
# ----------------------------------------------------------------------

def kit_clock_to_output(corner):
    """sg13g2_dfrbpq_1 CLK to Q into a sg13g2_buf_1, mean of both edges."""
    vdd = corner.vdd
    lines = ch.deck_head(corner, "kit flop clock to output")
    lines += [f"vdd vdd 0 {vdd:g}",
              f"vclk clk 0 pulse(0 {vdd:g} 1n 50p 50p 2n 4n)",
              f"vd d 0 pulse(0 {vdd:g} 0.2n 50p 50p 3.8n 8n)",
              "xff q clk d vdd vdd 0 sg13g2_dfrbpq_1",
              "xload y q vdd 0 sg13g2_buf_1",
              *ch.CONTROL_HEAD,
              "tran 2p 12n 0 10p", "wrdata tcq.txt v(clk) v(q)", ".endc", ".end"]
    ch.run("\n".join(lines) + "\n", corner.folder, "tcq")
    waves = ch.read_probes(corner.folder / "tcq.txt", ["clk", "q"])
    time = waves["clk"].time
    clk = crossings(time, waves["clk"].value, vdd / 2, "rising", minimum=2)
    q_rise = crossings(time, waves["q"].value, vdd / 2, "rising")
    q_fall = crossings(time, waves["q"].value, vdd / 2, "falling")
    rise = q_rise[0] - clk[clk < q_rise[0]][-1]
    fall = q_fall[0] - clk[clk < q_fall[0]][-1]
    return (rise + fall) / 2


# ----------------------------------------------------------------------
# Loop deck
# ----------------------------------------------------------------------

def controller_lines(vdd, writes):
    """Register port stand-in: toggles reg_req with address and data held."""
    bits = {"we": [], **{f"a{i}": [] for i in range(3)}, **{f"d{i}": [] for i in range(8)}}
    request, toggle = [], 0
    for when, we, address, data in writes:
        toggle ^= 1
        request.append((when, toggle))
        bits["we"].append((when - REG_SETUP, we))
        for i in range(3):
            bits[f"a{i}"].append((when - REG_SETUP, (address >> i) & 1))
        for i in range(8):
            bits[f"d{i}"].append((when - REG_SETUP, (data >> i) & 1))

    def levels(steps):
        points, level = [(0.0, 0.0)], 0
        for when, new in steps:
            if new != level:
                points += [(when, level * vdd), (when + 50e-12, new * vdd)]
                level = new
        return ch.pwl(points)

    lines = [f"vreq req_src 0 {levels(request)}",
             f"vrst rst_src 0 {levels([(RESET_RELEASE, 1)])}"]
    lines += [f"v{name} {name}_src 0 {levels(steps)}" for name, steps in bits.items()]
    return lines


def loop_deck(corner, period, start_code, tcq, tstop):
    vdd = corner.vdd
    writes = [(WRITE_OVERRIDE, 1, ADDR_OVERRIDE, start_code), (WRITE_CTRL, 1, ADDR_CTRL, CTRL_RESTORE_K0)]
    codes = " ".join(f"code{i}" for i in range(8))
    logic_in = "clk_d rst_n pd_d reg_req reg_we reg_a0 reg_a1 reg_a2 " + " ".join(f"reg_d{i}" for i in range(8))
    sources = "clk_logic_t rst_src pdq_t req_src we_src a0_src a1_src a2_src " + " ".join(f"d{i}_src" for i in range(8))
    logic_out = " ".join(f"c{i}" for i in range(8)) + " lock lol ack " + " ".join(f"rd{i}" for i in range(8))
    lines = ch.deck_head(corner, "transistor loop with co-simulated logic")
    lines += [f"vdda vdda 0 {vdd:g}", f"vddl vddl 0 {vdd:g}",
              f"vrstb rstb 0 {ch.pwl([(0, 0), (2e-9, 0), (2.05e-9, vdd)])}"]
    lines += ch.running_ck_lines(period)
    lines += [f"xdll ckp ckn dq rstb clk_logic pdq {codes} vdda 0 dll_analog",
              ".nodeset v(xdll.nbias)=0.45 v(xdll.pbias)={vdd-0.58}",
              f"cdq dq 0 {ch.DQ_LOAD:g}"]

    # Logic clock tree and detector input
    lines += ["xclkbuf clk_logic_t clk_logic vddl 0 sg13g2_buf_1",
              "xpdbuf pdq_t pdq vddl 0 sg13g2_buf_1",
              "cw_clk_logic clk_logic_t 0 10f"]
    lines += controller_lines(vdd, writes)

    # Co-simulated logic
    # The d_cosim delay stands for the logic flops' clock-to-output at this
    # corner; the clock tree and output buffers are transistors.
    lines += [f"ain [{sources}] [{logic_in}] in_bridge",
              f".model in_bridge adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
              f"actrl [{logic_in}] [{logic_out}] ctrl_model",
              f".model ctrl_model d_cosim simulation=\"{COSIM}\" delay={tcq:.4e}",
              f"aout [{' '.join(f'c{i}' for i in range(8))} lock lol] "
              f"[{' '.join(f'code{i}_l' for i in range(8))} lock_a lol_a] out_bridge",
              f".model out_bridge dac_bridge out_low=0 out_high={vdd:g} t_rise=40p t_fall=40p"]
    for i in range(8):
        lines += [f"xcodebuf{i} code{i} code{i}_l vddl 0 sg13g2_buf_1", f"cw_code{i} code{i} 0 5f"]

    # Run until lock, then on for the held cycles
    # The run stops at every chunk to print its progress and waveforms, and
    # at the rise of lock, after which it goes on for the held cycles.
    probes = ["v(ckp)", "v(ckn)", "v(dq)", "v(lock_a)", "v(lol_a)", "v(clk_logic_t)", "i(vdda)"]
    probes += [f"v(code{i})" for i in range(8)]
    chunk = CHUNK_CYCLES * period
    # Looser reltol for this run alone: against the default it moved DQ
    # edges by 3 ps in an 8-cycle comparison and cut the CPU time by a third.
    lines += [f".option reltol={LOOP_RELTOL:g}"] + ch.CONTROL_HEAD + [
              "let done = 0",
              "stop when v(lock_a) > 0.6", f"stop when time > {chunk:.6e}",
              f"tran 5p {tstop:.6e} 0 {period / STEPS_PER_CK:.4e}"]
    for index in range(2, int(tstop / chunk) + 2):
        lines += ["if done = 0",
                  "  let t_now = time[length(time)-1]",
                  "  let lock_now = v(lock_a)[length(time)-1]",
                  "  echo progress at $&t_now s, lock $&lock_now",
                  f"  wrdata loop.txt {' '.join(probes)}",
                  "  delete all",
                  "  if lock_now > 0.6",
                  f"    let t_end = t_now + {HELD_CYCLES * period:.6e}",
                  "    stop when time > $&t_end",
                  "    resume",
                  "    let done = 1",
                  "  else",
                  f"    if t_now < {tstop - period:.6e}",
                  "      stop when v(lock_a) > 0.6",
                  f"      stop when time > {min(index * chunk, tstop):.6e}",
                  "      resume",
                  "    else",
                  "      let done = 1",
                  "    end",
                  "  end",
                  "end"]
    lines += [f"wrdata loop.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------

def code_trace(waves, vdd):
    time = waves["code0"].time
    bits = [(waves[f"code{i}"].value > vdd / 2).astype(int) << i for i in range(8)]
    return time, np.sum(bits, axis=0)


def loop_figures(path, vdd, period):
    names = ["ckp", "ckn", "dq", "lock", "lol", "clk_logic", "i_vdda"] + [f"code{i}" for i in range(8)]
    waves = ch.read_probes(path, names)
    time = waves["dq"].time
    end = time[-1]
    figures = {"cycles_simulated": end / period, "lol_seen": float(np.any(waves["lol"].value > vdd / 2))}

    # Code per logic cycle, read half a logic cycle after each logic clock edge
    clocks = crossings(time, waves["clk_logic"].value, vdd / 2, "rising")
    code_time, code = code_trace(waves, vdd)
    samples = clocks + CK_PER_LOGIC * period / 2
    samples = samples[samples < end]
    sequence = code[np.searchsorted(code_time, samples)]

    if waves["lock"].value[-1] < vdd / 2:
        figures["lock_held_cycles"] = 0.0
        return figures, samples, sequence
    t_lock = crossings(time, waves["lock"].value, vdd / 2, "rising")[-1]
    figures["lock_held_cycles"] = (end - t_lock) / period
    figures["lock_time_ns"] = t_lock * 1e9

    # Skew and power over the last 32 locked CK
    start = end - WINDOW_CYCLES * period - period / 4
    ck = differential_crossings(time, waves["ckp"].value, waves["ckn"].value, "rising")
    dq = crossings(time, waves["dq"].value, vdd / 2, "rising")
    window = ck[(ck > max(start, t_lock)) & (ck < end - period / 2)]
    measured = skew(window, dq, window=period / 2, mode="nearest", minimum_pairs=WINDOW_CYCLES - 2)
    figures["skew_mean_ps"] = measured.mean * 1e12
    figures["skew_pp_ps"] = float(np.ptp(measured.differences)) * 1e12
    figures["skew_pairs"] = float(measured.differences.size)
    figures["analog_mw"] = average_power(time, waves["i_vdda"].value, vdd, window[0], window[-1]) * 1e3
    return figures, samples, sequence


def settle_cycles(samples, sequence, start_code, period):
    """CK from the first logic cycle on the restored code to the last move of c.

    While tracking, the code alternates between c and c + 1. A move up
    applies c + 2 at once, and a move down repeats c before c - 1 appears,
    so the move is placed on the repeated code.
    """
    restored = np.flatnonzero(sequence == start_code)
    if restored.size == 0:
        raise MeasureError(f"the restored code {start_code} never appears")
    times, codes = samples[restored[0]:], sequence[restored[0]:]
    if codes.size < 4:
        raise MeasureError("too few logic cycles after restore")
    center, last = start_code, 0
    for index in range(1, codes.size):
        if codes[index] > center + 1:
            center, last = codes[index] - 1, index
        elif codes[index] < center:
            center, last = codes[index], index - 1
    return (times[last] - times[0]) / period


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    if not COSIM.is_file():
        raise ch.SimulationError(f"{COSIM} is missing: run make cosim")
    corner = ch.corner_from_environment()
    fck_mhz = float(corner.params.get("fck_mhz", 600))
    period = 1e-6 / fck_mhz
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Line and model at this corner
    line = ch.line_summary(corner, period, codes=ch.MODEL_CODES)
    params = ch.params_from_line(line, period)
    lock_code = ch.lock_code_estimate(line, period)
    start_code = lock_code + START_OFFSET
    print(f"lock_code_estimate = {lock_code}")
    print(f"start_code = {start_code}")
    try:
        model = restore_settle(params, START_OFFSET, update_k=0)
        model_settle = model.settle_ck_cycles
        print(f"model_settle_cycles = {model_settle}")
    except ModelError as error:
        model_settle = None
        print(f"model did not settle: {error}", file=sys.stderr)

    # Transistor loop
    # A 20-cycle slice took 245 CPU s at ss, so a full run would pass the
    # 30-minute line at ss and ff; there the split run is still to come.
    if corner.name not in FULL_LOOP_CORNERS:
        print(f"the transistor loop is not run at {corner.name}: only the typical corner has its full run so far",
              file=sys.stderr)
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
        print(f"cpu_seconds = {used:.0f}")
        return 0
    tcq = kit_clock_to_output(corner)
    print(f"bridge_tcq_ps = {tcq * 1e12:.1f}")
    tstop = MAX_CYCLES * period
    slice_began = clock.time()
    ch.run(loop_deck(corner, period, start_code, tcq, tstop), corner.folder, "loop", minutes=80)
    wall = clock.time() - slice_began
    figures, samples, sequence = loop_figures(corner.folder / "loop.txt", corner.vdd, period)

    print(f"loop_wall_seconds = {wall:.0f}")

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    if sequence.size:
        print("code sequence, one a logic cycle: " + " ".join(str(int(code)) for code in sequence))
        print(f"final_code_low = {int(np.min(sequence[-4:]))}")
        transistor_settle = settle_cycles(samples, sequence, start_code, period)
        print(f"settle_cycles = {transistor_settle:.1f}")
        if model_settle:
            error = abs(transistor_settle - model_settle) / model_settle * 100
            print(f"settle_error_pct = {error:.2f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    print(f"cpu_seconds = {used:.0f}")
    return 0


if __name__ == "__main__":
    ch.bench_exit(main, "loop")
