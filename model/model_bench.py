#!/usr/bin/env python3
# ======================================================================
# model_bench.py  loop model figures at one corner and frequency
# ======================================================================

import argparse
import math
import sys
import time

import numpy as np

from dll_model import (ModelError, Params, lock_from_reset, random_starts,
                       restore_settle, temperature_ramp)

RANDOM_STARTS   = 64
RANDOM_SEED     = 1
RAMP_INTERVALS  = (3, 7)
RAMPS           = (("up", -40.0, 105.0), ("down", 105.0, -40.0))
RESET_TEMPS_C   = (-40.0, 27.0, 105.0)
SETTLE_STEPS    = 5


def temp_name(temp_c):
    return f"{'m' if temp_c < 0 else ''}{abs(temp_c):g}c"


def bench_figures(params):
    """Figures of the model rows for one set of measured parameters at one frequency.

    A loop that does not lock gives no lock, ramp skew or settling figure,
    so its rows fail; the reason goes to stderr.
    """
    figures = {}
    lock = lock_from_reset(params)
    figures["locked"] = int(lock.locked)
    if lock.locked:
        figures["lock_cycles"] = lock.lock_ck_cycles
        figures["lock_code"] = lock.lock_code
    else:
        print(f"model_bench: no lock from reset ({'search_fail' if lock.search_fail else 'time-out'}), "
              f"crossing at code {params.crossing_code()}", file=sys.stderr)
    figures["false_locks"], figures["search_fails"] = random_starts(params, RANDOM_STARTS, RANDOM_SEED)
    figures.update(reset_figures(params))
    figures.update(ramp_figures(params))

    for name, steps in (("settle_from_below_cycles", -SETTLE_STEPS), ("settle_from_above_cycles", SETTLE_STEPS)):
        try:
            figures[name] = restore_settle(params, steps, update_k=0).settle_ck_cycles
        except ModelError as error:
            print(f"model_bench: restore {steps:+d} steps: {error}", file=sys.stderr)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return figures


# ----------------------------------------------------------------------
# Lock from reset across temperature
# ----------------------------------------------------------------------

def reset_figures(params):
    """Lock code and CK cycles to lock from reset at each temperature, or search_fail.

    The line's spare in mean coarse steps at each end, and whether the lock
    lies within two of them, go with each temperature.
    """
    figures = {}
    for temp in RESET_TEMPS_C:
        name = f"reset_{temp_name(temp)}"
        result = lock_from_reset(params, temp_c=temp)
        crossing = params.crossing_code(temp_c=temp)
        if params.coarse_step_ps(temp_c=temp) > 0:
            spare_low, spare_high = params.line_spare_steps(temp_c=temp)
            figures[f"{name}_spare_low_steps"] = float(spare_low)
            figures[f"{name}_spare_high_steps"] = float(spare_high)
        else:
            print(f"model_bench: the line has no coarse step at {temp:g} C, so no spare", file=sys.stderr)
        figures[f"{name}_search_fail"] = int(result.search_fail)
        if result.locked:
            figures[f"{name}_lock_code"] = result.lock_code
            figures[f"{name}_lock_cycles"] = result.lock_ck_cycles
            figures[f"{name}_end_of_line"] = int(result.end_of_line)
            if result.end_of_line:
                print(f"model_bench: lock from reset at {temp:g} C on code {result.lock_code} lies within "
                      f"two coarse steps of the end of the line (spare {spare_low:.2f} / {spare_high:.2f})",
                      file=sys.stderr)
        else:
            print(f"model_bench: no lock from reset at {temp:g} C "
                  f"({'search_fail' if result.search_fail else 'time-out'}), crossing at code {crossing}",
                  file=sys.stderr)
        if crossing is not None:
            figures[f"{name}_crossing_code"] = crossing
    return figures


# ----------------------------------------------------------------------
# Temperature ramps
# ----------------------------------------------------------------------

def ramp_figures(params):
    """Losses of lock and locked skew extremes over both ramps at every update interval.

    Each ramp also gets its own figures. The skew rows get a figure only
    when every ramp has at least one locked window.
    """
    figures = {}
    losses, lows, highs = 0, [], []
    complete = True
    for direction, start, stop in RAMPS:
        for update_k in RAMP_INTERVALS:
            name = f"ramp_{direction}_k{update_k}"
            where = f"model_bench: ramp {start:g} to {stop:g} C at k = {update_k}"
            try:
                ramp = temperature_ramp(params, start, stop, update_k=update_k)
            except ModelError as error:
                print(f"{where}: {error}", file=sys.stderr)
                complete = False
                losses = None
                continue
            if losses is not None:
                losses += ramp.losses
            figures[f"{name}_losses"] = ramp.losses
            if ramp.loss_temps_c:
                figures[f"{name}_first_loss_c"] = ramp.loss_temps_c[0]
            if not ramp.start_locked:
                reason = "search_fail" if ramp.start_search_fail else "time-out"
                print(f"{where}: no lock from reset at {start:g} C ({reason}), counted as one loss and no skew",
                      file=sys.stderr)
                complete = False
                continue
            figures[f"{name}_code_low"] = ramp.code_low
            figures[f"{name}_code_high"] = ramp.code_high
            if not ramp.windows:
                reason = (f"lock lost at {ramp.loss_temps_c[0]:.1f} C before a 32-CK window was complete"
                          if ramp.loss_temps_c else "no 32-CK window with lock high")
                print(f"{where}: {reason}, so no skew", file=sys.stderr)
                complete = False
                continue
            figures[f"{name}_skew_low_ps"] = ramp.skew_low_ps
            figures[f"{name}_skew_high_ps"] = ramp.skew_high_ps
            lows.append(ramp.skew_low_ps)
            highs.append(ramp.skew_high_ps)
            if ramp.losses:
                print(f"{where}: lock lost at {ramp.loss_temps_c[0]:.1f} C, skew taken from the "
                      f"{ramp.windows} windows with lock high", file=sys.stderr)

    if losses is not None:
        figures["ramp_lock_losses"] = losses
    if complete:
        figures["ramp_skew_low_ps"] = min(lows)
        figures["ramp_skew_high_ps"] = max(highs)
    return figures


# ----------------------------------------------------------------------
# Parameters and the decks that measured them
# ----------------------------------------------------------------------

def parameter_lines(result, params):
    """Each model parameter as a figure, beside the deck that measured it."""
    table = params.loop_delay_table()
    coarse = params.coarse_step_ps()
    steps = np.diff(table)
    lines = [("period_ps", params.period_ps, "the run's fck_mhz"),
             ("loop_code0_ps", table[0], "main.sp, second code-0 edge, replica corrected"),
             ("loop_code8_ps", table[8], "main.sp, last code-8 edge, replica corrected"),
             ("loop_code255_ps", table[-1], "main.sp, stage delays of the edge that entered at stage 31, "
                                            "fine 7 at coarse 0, interpolator with the line full"),
             ("coarse_step_ps", coarse, "main.sp, mean of the 31 coarse steps"),
             ("fine_step_min_ps", steps.min(), "main.sp, all 255 steps of the table"),
             ("fine_step_max_ps", steps.max(), "main.sp, all 255 steps of the table"),
             ("replica_mismatch_ps", params.offset_ps, "main.sp, last code-8 edge"),
             ("pd_offset_ps", params.pd_offset_ps, "detector.sp, bisection from q low and q high"),
             ("pd_hysteresis_ps", result.detector.hysteresis * 1e12, "detector.sp")]
    for temp in params.drift_temp_c:
        name = temp_name(temp)
        drift = params.loop_delay_table(temp_c=temp)
        deck = f"main.sp, moved by temp_{name}.sp against static.sp"
        lines += [(f"loop_code0_ps_{name}", drift[0], deck),
                  (f"loop_code255_ps_{name}", drift[-1], deck),
                  (f"replica_mismatch_ps_{name}", params.offset_at(temp_c=temp), deck)]
    ends = sorted(set(params.drift_temp_c) | {params.temp_ref_c})
    if len(ends) > 1:
        low, high = ends[0], ends[-1]
        span = (params.loop_delay_table(temp_c=high) - params.loop_delay_table(temp_c=low)) / (high - low)
        lines += [("temp_coeff_code0_ppm_per_c", span[0] / table[0] * 1e6, "the -40 and 105 C runs"),
                  ("temp_coeff_code255_ppm_per_c", span[-1] / table[-1] * 1e6, "the -40 and 105 C runs"),
                  ("temp_coeff_mismatch_ps_per_c",
                   (params.offset_at(temp_c=high) - params.offset_at(temp_c=low)) / (high - low),
                   "the -40 and 105 C runs")]
    if params.supply_table_ps_per_v:
        supply = np.array(params.supply_table_ps_per_v)
        lines += [("supply_coeff_code0_per_v", supply[0] / table[0], "vdd_low.sp and vdd_high.sp, +-20 mV"),
                  ("supply_coeff_code255_per_v", supply[-1] / table[-1], "vdd_low.sp and vdd_high.sp, +-20 mV"),
                  ("supply_coeff_mismatch_ps_per_v", params.supply_offset_ps_per_v, "vdd_low.sp and vdd_high.sp")]
    return lines


def measured(fck_mhz=None):
    """This corner's characterisation at the run's frequency."""
    import characterise
    corner = characterise.corner_from_environment()
    if fck_mhz is None and "fck_mhz" not in corner.params:
        raise ValueError("no fck_mhz from signoff")
    period = 1e-6 / float(fck_mhz or corner.params["fck_mhz"])
    return characterise.measure_blocks(corner, period, resolution=characterise.MODEL_RESOLUTION)


def main():
    parser = argparse.ArgumentParser(description="DLL loop model bench")
    parser.add_argument("--params", help="model parameters (JSON) instead of a characterisation")
    arguments = parser.parse_args()

    import characterise
    try:
        if arguments.params:
            params, lines, cpu = Params.from_json(arguments.params), [], {}
        else:
            result = measured()
            params = result.params()
            params.to_json(characterise.corner_from_environment().folder / "model_params.json")
            lines, cpu = parameter_lines(result, params), dict(result.cpu_seconds)
            print(f"resolution: {result.resolution.describe(result.period)}")
        start = time.process_time()
        figures = bench_figures(params)
        cpu["model"] = time.process_time() - start
    except (ModelError, ValueError, RuntimeError, characterise.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value, deck in lines:
        print(f"{name} = {value:.6g}    {deck}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in cpu.items():
        print(f"cpu_seconds_{name} = {seconds:.1f}")
    print(f"cpu_seconds = {characterise.process_cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
