#!/usr/bin/env python3
# ======================================================================
# loop_bench.py  split loop run: settling, transistors, model
# ======================================================================

import os
import subprocess
import sys
from dataclasses import dataclass, replace

import numpy as np

import characterise as ch
from controller import CK_PER_LOGIC, Controller
from dll_model import run_loop
from measure import MeasureError, average_power, crossings, differential_crossings, skew
from settling import Fit, center_sequence, phase_errors, settle

REGISTER_PORT = ch.ROOT / "benches" / "register_port.sv"
COSIM = ch.ROOT / "build" / "cosim" / "dll_ctrl_cosim.so"

FCK_MHZ        = 600
WINDOW_CYCLES  = 32          # skew, duty and power after the first split vote
HELD_MARGIN    = 2           # CK run on past the window
SETTLE_LIMIT   = 200         # CK from the restore before the run counts as no lock
CHUNK_CYCLES   = 40          # progress report interval
LOOP_RELTOL    = 3e-3

# Maximum step, steps a CK. At 50 a CK the DQ edges came out 10 ps late at
# tt against 200 a CK, at either reltol, and at 150 a CK 0.8 ps late, for a
# sixth less CPU time. reltol 1e-3 moved them by 0.05 ps.
STEPS_PER_CK   = 150
CK_CM          = 0.6

CHARACTERISATION_JOBS = 3


def loop_resolution(period):
    """The characterisation's resolution, its main run at the transistor deck's maximum step.

    The model and the transistor deck that it is judged against then carry
    about the same integration error. Fine codes are read on their second edge,
    and the detector's aperture is bisected in seven steps.
    """
    return ch.Resolution(main_step=period / STEPS_PER_CK, static_steps=50, hold=2, pd_steps=7)


# Restore offsets in fine steps from the settling run's lock code, at k = 0.
# The sign differs between corners so that both correction directions run.
# One step settles with a single move and a split (lock 56 CK after the
# restore), where two steps start a slew that overshoots and returns (96 CK).
START_STEPS = {"tt": -1, "ss": 1, "ff": -1}

# Controller stand-in
# It clocks the logic four times a CK through reset release and the two
# writes, with the divider held in reset, and releases the divider
# SETTLE_CK after the restore. The boot clock stops after BOOT_CK, since
# each of its edges is a breakpoint that restarts the time step.
RESET_RELEASE_CK = 2
BOOT_PER_CK      = 4
BOOT_CK          = 6         # the boot clock's length; the restore comes after about 4 CK
SETTLE_CK        = 8         # CK on the restored code before the divider runs
CTRL_RESTORE_K0 = 0x09       # enable, restore, k = 0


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


# ======================================================================
# Transistor loop
# ======================================================================

PROBES = ["v(ckp)", "v(ckn)", "v(dq)", "v(lock_a)", "v(lol_a)", "v(clk_logic_t)", "i(vdda)"] + \
         [f"v(code{bit})" for bit in range(8)]
NAMES = ["ckp", "ckn", "dq", "lock", "lol", "clk_logic", "i_vdda"] + [f"code{bit}" for bit in range(8)]


def register_port(folder):
    """Icarus image of the controller stand-in, built in the run folder."""
    image = folder / "register_port.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(REGISTER_PORT)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise ch.SimulationError(f"iverilog failed on {REGISTER_PORT.name}: {done.stderr.strip()}")
    return image


def start_lines(corner, blocks, cm=CK_CM):
    """The regulator at its running load, the bias near its point and the replica outputs settled, at t = 0.

    From rest the regulator takes about 200 ns to catch up with the load of
    a running line, and DQ drifts by 20 ps meanwhile; the replica driver's
    coupling settles over tens of ns. Both start where the characterisation
    found them, the replica outputs about the deck's own CK common mode.
    """
    reference = blocks.reference
    here = ch.Condition("corner", corner.temp, corner.vdd)
    state = ch.regulator_state(corner, here, reference.load, reference.start) if blocks.regulated else {}
    nodes = {}
    for node, value in state.items():
        inner = "vdll" if node in ("vdll", "vdll_reg") else node
        nodes[f"xdll.{inner}"] = (value, ch.held_by_regulator(node))
    lines = [f".ic v({node})={value:.6g}" for node, (value, held) in nodes.items() if held]
    lines += [f".nodeset v({node})={value:.6g}" for node, (value, held) in nodes.items() if not held]
    if "xdll.nbias" not in nodes:
        lines.append(".nodeset v(xdll.nbias)=0.45 v(xdll.pbias)={vdd-0.58}")
    first = ch.CK_EDGE / 2 + reference.t_rx + reference.t_pi + reference.line - ch.REFERENCE_COARSE * reference.stage
    low, high = ch.precharge_levels(reference.replica_levels, reference.settle, first, cm)
    lines.append(f".ic v(xdll.repp)={low:.6g} v(xdll.repn)={high:.6g}")
    return lines


def transistor_deck(corner, period, start_code, tcq, tstop, cm=CK_CM, start=()):
    vdd = corner.vdd
    codes = " ".join(f"code{bit}" for bit in range(8))
    port_out = "rst_n reg_req reg_we reg_a0 reg_a1 reg_a2 " + " ".join(f"reg_d{bit}" for bit in range(8))
    logic_in = "clk_d rst_n pd_d " + port_out.split(" ", 1)[1]
    logic_out = " ".join(f"c{bit}" for bit in range(8)) + " lock lol reg_ack " + \
        " ".join(f"rd{bit}" for bit in range(8))
    port_args = f'"register_port.vvp" "+release_ck={RESET_RELEASE_CK}" ' \
                f'"+start_code={start_code}" "+ctrl={CTRL_RESTORE_K0}" "+settle_ck={SETTLE_CK}"'

    lines = ch.deck_head(corner, "transistor loop from a restore")
    lines += [f"vdda vdda 0 {vdd:g}", f"vddl vddl 0 {vdd:g}"]
    lines += ch.running_ck_lines(period, cm)
    lines += [f"xdll ckp ckn dq rstb clk_logic pdq {codes} vdda 0 dll_analog",
              f"cdq dq 0 {ch.DQ_LOAD:g}", *start]

    # Logic clock tree and detector input
    lines += ["xclkbuf clk_logic_t clk_logic vddl 0 sg13g2_buf_1",
              "xpdbuf pdq_t pdq vddl 0 sg13g2_buf_1",
              "cw_clk_logic clk_logic_t 0 10f",
              "ain [clk_logic_t pdq_t] [clk_div pd_d] in_bridge",
              f".model in_bridge adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
              "ack [ckp_src] [ck_d] ck_bridge",
              f".model ck_bridge adc_bridge in_low={cm:g} in_high={cm:g} rise_delay=1p fall_delay=1p",
              f"vboot boot_src 0 pulse(0 {vdd:g} 0 10p 10p {period / BOOT_PER_CK / 2 - 10e-12:.6e} "
              f"{period / BOOT_PER_CK:.6e} {BOOT_PER_CK * BOOT_CK})",
              "aboot [boot_src] [boot_ck] boot_bridge",
              f".model boot_bridge adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
              "aclk [boot_clk clk_div] clk_d clk_or",
              ".model clk_or d_or rise_delay=1p fall_delay=1p",
              "arstb [div_rstb] [rstb] rstb_bridge",
              f".model rstb_bridge dac_bridge out_low=0 out_high={vdd:g} t_rise=50p t_fall=50p"]

    # Controller stand-in and co-simulated logic
    # Each co-simulation needs its own irreversible index. The logic's
    # d_cosim delay stands for its flops' clock-to-output at this corner.
    lines += [f"aport [clk_d reg_ack ck_d boot_ck] [boot_clk div_rstb {port_out}] port_model",
              f".model port_model d_cosim simulation=\"ivlng\" delay=1p irreversible=2 sim_args=[{port_args}]",
              f"actrl [{logic_in}] [{logic_out}] ctrl_model",
              f".model ctrl_model d_cosim simulation=\"{COSIM}\" delay={tcq:.4e} irreversible=1",
              f"aout [{' '.join(f'c{bit}' for bit in range(8))} lock lol] "
              f"[{' '.join(f'code{bit}_l' for bit in range(8))} lock_a lol_a] out_bridge",
              f".model out_bridge dac_bridge out_low=0 out_high={vdd:g} t_rise=40p t_fall=40p"]
    for bit in range(8):
        lines += [f"xcodebuf{bit} code{bit} code{bit}_l vddl 0 sg13g2_buf_1", f"cw_code{bit} code{bit} 0 5f"]

    # Run until lock, then on for the window
    # The run stops at every chunk to report its progress, and at the rise
    # of lock, after which it goes on for the window and its margin.
    chunk = CHUNK_CYCLES * period
    held = (WINDOW_CYCLES + HELD_MARGIN) * period
    lines += [f".option reltol={LOOP_RELTOL:g} klu"] + ch.CONTROL_HEAD + [
              "let done = 0",
              "stop when v(lock_a) > 0.6", f"stop when time > {chunk:.6e}",
              f"tran 5p {tstop:.6e} 0 {period / STEPS_PER_CK:.4e}"]
    for index in range(2, int(tstop / chunk) + 2):
        lines += ["if done = 0",
                  "  let t_now = time[length(time)-1]",
                  "  let lock_now = v(lock_a)[length(time)-1]",
                  "  echo progress at $&t_now s, lock $&lock_now",
                  "  delete all",
                  "  if lock_now > 0.6",
                  f"    let t_end = t_now + {held:.6e}",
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
    lines += [f"wrdata loop.txt {' '.join(PROBES)}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class TransistorRun:
    """Waveform landmarks of the transistor loop. Times in s."""

    period: float
    end: float
    ck_rise: np.ndarray
    ck_fall: np.ndarray
    dq_rise: np.ndarray
    dq_fall: np.ndarray
    logic_edges: np.ndarray
    codes: np.ndarray            # applied code half a logic cycle after each edge
    lock_rise: float             # None if lock never rose
    lock_fell_after: bool
    lol_seen: bool
    power_mw: float              # over the window, None without lock


def read_transistor(path, vdd, period):
    waves = ch.read_probes(path, NAMES)
    time = waves["dq"].time
    end = float(time[-1])
    half = vdd / 2
    logic_edges = crossings(time, waves["clk_logic"].value, half, "rising", minimum=2)
    # The restore is applied on the stand-in's clock before the divider runs.
    # Its logic cycle is taken as the one before the divider's first edge,
    # over which the line has run on the restored code.
    if logic_edges[0] - CK_PER_LOGIC * period < time[0]:
        raise MeasureError(f"the divider's first edge at {logic_edges[0] * 1e9:.2f} ns leaves no logic cycle "
                           "on the restored code before it")
    logic_edges = np.concatenate([[logic_edges[0] - CK_PER_LOGIC * period], logic_edges])
    samples = logic_edges + CK_PER_LOGIC * period / 2
    keep = samples < end
    logic_edges, samples = logic_edges[keep], samples[keep]
    bits = [(np.interp(samples, time, waves[f"code{bit}"].value) > half).astype(int) << bit for bit in range(8)]
    lock = waves["lock"].value > half
    rises = crossings(time, waves["lock"].value, half, "rising") if np.any(lock) else np.array([])
    lock_rise = float(rises[0]) if rises.size else None
    fell = bool(lock_rise is not None and np.any(~lock[time > lock_rise + period]))
    ck_rise = differential_crossings(time, waves["ckp"].value, waves["ckn"].value, "rising")
    power = None
    if lock_rise is not None and end - lock_rise > WINDOW_CYCLES * period:
        power = average_power(time, waves["i_vdda"].value, vdd, lock_rise, lock_rise + WINDOW_CYCLES * period) * 1e3
    return TransistorRun(period, end, ck_rise,
                         differential_crossings(time, waves["ckp"].value, waves["ckn"].value, "falling"),
                         crossings(time, waves["dq"].value, half, "rising"),
                         crossings(time, waves["dq"].value, half, "falling"),
                         logic_edges, np.sum(bits, axis=0), lock_rise, fell,
                         bool(np.any(waves["lol"].value > half)), power)


# ----------------------------------------------------------------------
# Transistor figures
# ----------------------------------------------------------------------

def restore_index(codes, start_code):
    """First logic cycle that applies the restored code."""
    found = np.flatnonzero(codes == start_code)
    if found.size == 0:
        raise MeasureError(f"the restored code {start_code} never appears")
    return int(found[0])


def settle_ck(centers):
    """CK from the first restored logic cycle to the last move of c."""
    moves = np.flatnonzero(np.diff(centers))
    return float((moves[-1] + 1) * CK_PER_LOGIC) if moves.size else 0.0


def window_figures(run):
    """Skew, duty and falling-edge skew over the window after lock rises."""
    period = run.period
    start, stop = run.lock_rise, run.lock_rise + WINDOW_CYCLES * period
    ck = run.ck_rise[(run.ck_rise > start) & (run.ck_rise <= stop)]
    rising = skew(ck, run.dq_rise, window=period / 2, mode="nearest", minimum_pairs=WINDOW_CYCLES - 1)
    ck_fall = run.ck_fall[(run.ck_fall > start) & (run.ck_fall <= stop)]
    falling = skew(ck_fall, run.dq_fall, window=period / 2, mode="nearest", minimum_pairs=WINDOW_CYCLES - 1)
    duty = 50.0 + (falling.mean - rising.mean) / period * 100
    return {"skew_mean_ps": rising.mean * 1e12, "skew_pp_ps": float(np.ptp(rising.differences)) * 1e12,
            "skew_fall_mean_ps": falling.mean * 1e12, "dq_duty_pct": duty, "skew_pairs": rising.differences.size}


def restore_phase_error(errors):
    """DQ-CK phase error of the restored code: the median over its first logic cycle.

    The first CK after the restore can still leave with the old code, and
    the median drops it.
    """
    first = np.asarray(errors[:CK_PER_LOGIC], dtype=float)
    first = first[np.isfinite(first)]
    if first.size < CK_PER_LOGIC // 2 + 1:
        raise MeasureError(f"phase error at restore: {first.size} paired CK edges in the first logic cycle")
    return float(np.median(first))


def first_correction(centers):
    """Sign of the first move of c, or 0 if none."""
    moves = np.diff(centers)
    moved = moves[moves != 0]
    return int(np.sign(moved[0])) if moved.size else 0


# ======================================================================
# Model from the same code
# ======================================================================

def model_phase_errors(params, start_code, logic_cycles):
    """Model restored at start_code, k = 0: c and the phase error of every CK."""
    controller = Controller(update_k=0)
    controller.restore(start_code)
    trace = run_loop(params, controller, logic_cycles)
    return trace.center, np.repeat(trace.skew_ps, CK_PER_LOGIC)


def compare_phase(transistor_ps, model_ps, lags=range(0, 4)):
    """rms and worst difference, CK by CK, at the lag that fits best."""
    best = None
    for lag in lags:
        count = min(transistor_ps.size - lag, model_ps.size)
        if count < CK_PER_LOGIC:
            continue
        difference = transistor_ps[lag:lag + count] - model_ps[:count]
        difference = difference[np.isfinite(difference)]
        if difference.size < CK_PER_LOGIC:
            continue
        rms = float(np.sqrt(np.mean(difference ** 2)))
        if best is None or rms < best[0]:
            best = (rms, float(np.max(np.abs(difference))), lag, difference.size)
    if best is None:
        raise MeasureError("too few CK with a phase error to compare with the model")
    return best


# ======================================================================
# Bench
# ======================================================================

def main():
    if not COSIM.is_file():
        raise ch.SimulationError(f"{COSIM} is missing: run make cosim")
    corner = ch.corner_from_environment()
    fck_mhz = float(corner.params.get("fck_mhz", FCK_MHZ))
    cm = float(os.environ.get("SIGNOFF_CK_CM", CK_CM))
    process = corner.name.split("_")[0]
    offset = int(round(float(os.environ.get("SIGNOFF_START_STEPS", START_STEPS[process]))))
    period = 1e-6 / fck_mhz

    # Blocks at this corner
    # The characterisation lies on the path to the transistor run, the
    # longest of CI, so its decks run side by side.
    blocks = ch.measure_blocks(corner, period, drifts=False, detector=True, timing=True,
                               resolution=loop_resolution(period), jobs=CHARACTERISATION_JOBS)
    params = blocks.params()
    tcq = kit_clock_to_output(corner)
    print(f"bridge_tcq_ps = {tcq * 1e12:.1f}")
    print(f"pd_offset_ps = {blocks.detector.offset * 1e12:.2f}")
    print(f"replica_mismatch_ps = {blocks.replica.mismatch * 1e12:.2f}")

    # Settling run on the fitted blocks
    # The 400 MHz search runs on the blocks measured at 600 MHz.
    fit = settling_fit(blocks, tcq)
    results = settle(fit, corner.folder / "settling", fit_400=replace(fit, period_ps=1e6 / 400))
    for result in results.values():
        print(result.report())
    found = results["reset_600"]
    if not found.locked:
        raise MeasureError("the settling run found no lock from reset at 600 MHz")
    lock_code = found.lock_code
    start_code = lock_code + offset
    print(f"settling_lock_code = {lock_code}")
    print(f"start_code = {start_code}")

    # Transistor part
    register_port(corner.folder)
    tstop = (BOOT_CK + SETTLE_CK + SETTLE_LIMIT + WINDOW_CYCLES + HELD_MARGIN) * period
    deck = transistor_deck(corner, period, start_code, tcq, tstop, cm, start_lines(corner, blocks, cm))
    ch.run(deck, corner.folder, "loop", minutes=80)
    run = read_transistor(corner.folder / "loop.txt", corner.vdd, period)

    logic_ck = float(np.mean(np.diff(run.logic_edges[1:]))) / period
    print(f"logic_cycle_ck = {logic_ck:.3f}")
    first = restore_index(run.codes, start_code)
    centers = center_sequence(run.codes, first)
    print("code sequence, one a logic cycle: " + " ".join(str(int(code)) for code in run.codes))
    restore_time = run.logic_edges[first]
    ck = run.ck_rise[run.ck_rise > restore_time]
    transistor_errors = phase_errors(ck, run.dq_rise, period) * 1e12
    print(f"phase_error_at_restore_ps = {restore_phase_error(transistor_errors):.2f}")
    print(f"first_correction = {first_correction(centers)}")
    settled = settle_ck(centers)
    print(f"settle_cycles = {settled:.1f}")
    print(f"final_code_low = {int(centers[-1])}")
    print(f"lol_seen = {int(run.lol_seen)}")

    if run.lock_rise is None or run.lock_fell_after or run.end - run.lock_rise < WINDOW_CYCLES * period:
        held = 0.0 if run.lock_rise is None else (run.end - run.lock_rise) / period
        print(f"lock_held_cycles = {0.0 if run.lock_fell_after else held:.3f}")
    else:
        print(f"lock_held_cycles = {(run.end - run.lock_rise) / period:.3f}")
        for name, value in window_figures(run).items():
            print(f"{name} = {value:.3f}")
        print(f"analog_mw = {run.power_mw:.3f}")

    # Model from the same code
    logic_cycles = transistor_errors.size // CK_PER_LOGIC
    model_centers, model_errors = model_phase_errors(params, start_code, logic_cycles)
    model_settle = settle_ck(model_centers)
    print(f"model_settle_cycles = {model_settle:.1f}")
    print(f"model_final_code_low = {int(model_centers[-1])}")
    rms, worst, lag, count = compare_phase(transistor_errors, model_errors)
    print(f"phase_rms_difference_ps = {rms:.2f}")
    print(f"phase_worst_difference_ps = {worst:.2f}")
    print(f"phase_compare_lag_ck = {lag}")
    print(f"phase_compared_ck = {count}")
    if model_settle > 0:
        print(f"settle_error_pct = {abs(settled - model_settle) / model_settle * 100:.2f}")
    else:
        print("the model did not move from the restored code, so settling cannot be compared", file=sys.stderr)
        return 1
    print("transistor DQ-CK phase error a CK, ps: " +
          " ".join("-" if not np.isfinite(error) else f"{error:.1f}" for error in transistor_errors))
    print("model DQ-CK phase error a CK, ps: " + " ".join(f"{error:.1f}" for error in model_errors))

    print(f"cpu_seconds = {ch.process_cpu_seconds():.0f}")
    return 0


def settling_fit(blocks, tcq):
    """The settling run's behavioural blocks, from this corner's characterisation.

    A falling entry that the characterisation could not read cleanly (its
    fine code changed while it crossed) takes the rising entry plus the mean
    rise-to-fall difference of the clean ones; the falling tables only feed
    the settling run's duty figure.
    """
    line, replica = blocks.line, blocks.replica

    def falling(rise, fall):
        rise, fall = np.asarray(rise) * 1e12, np.asarray(fall) * 1e12
        clean = np.isfinite(fall)
        if not np.any(clean):
            raise MeasureError("no clean falling edge in the characterisation")
        return tuple(np.where(clean, fall, rise + np.mean(fall[clean] - rise[clean])))

    path_rise = line.loop_path("rise").ravel()
    return Fit(corner=blocks.corner, vdd_v=blocks.vdd, period_ps=blocks.period * 1e12,
               path_rise_ps=tuple(path_rise * 1e12),
               path_fall_ps=falling(path_rise, line.loop_path("fall").ravel()),
               pi_rise_ps=tuple(np.asarray(line.pi_rise) * 1e12),
               pi_fall_ps=falling(line.pi_rise, line.pi_fall),
               t_rx_ps=replica.t_rx * 1e12, t_rxr_ps=replica.t_rxr * 1e12,
               t_dqdrv_ps=replica.t_dqdrv * 1e12, t_repdrv_ps=replica.t_repdrv * 1e12,
               pd_offset_ps=blocks.detector.offset * 1e12,
               t_clock_to_output_ps=tcq * 1e12,
               **blocks.timing.fit_ps())


if __name__ == "__main__":
    ch.bench_exit(main, "loop")
