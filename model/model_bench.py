#!/usr/bin/env python3
# ======================================================================
# model_bench.py  loop model figures at one corner
# ======================================================================

import argparse
import math
import os
import sys

from dll_model import (ModelError, Params, lock_from_reset, random_starts,
                       restore_settle, temperature_ramp)

FREQUENCIES_MHZ = (400, 600)
SETTLE_MHZ      = 600
SETTLE_STEPS    = 5
RANDOM_STARTS   = 64
RANDOM_SEED     = 1
RAMP_INTERVALS  = (3, 7)


def bench_figures(params):
    """Figures of the model rows for one set of block parameters."""
    figures = {}
    lock_cycles = []
    false_locks = 0
    search_fails = 0
    skew_low = []
    skew_high = []
    losses = 0

    for fck in FREQUENCIES_MHZ:
        at_fck = params.at_frequency(fck)

        lock = lock_from_reset(at_fck)
        if not lock.locked:
            raise ModelError(f"no lock from reset at {fck} MHz")
        lock_cycles.append(lock.lock_ck_cycles)
        figures[f"lock_code_{fck}"] = lock.lock_code

        false, fails = random_starts(at_fck, RANDOM_STARTS, RANDOM_SEED)
        false_locks += false
        search_fails += fails

        for update_k in RAMP_INTERVALS:
            ramp = temperature_ramp(at_fck, update_k=update_k)
            skew_low.append(ramp.skew_low_ps)
            skew_high.append(ramp.skew_high_ps)
            losses += int(ramp.loss_of_lock)

    settle = params.at_frequency(SETTLE_MHZ)
    below = restore_settle(settle, -SETTLE_STEPS, update_k=0)
    above = restore_settle(settle, SETTLE_STEPS, update_k=0)

    figures.update({
        "lock_cycles":              max(lock_cycles),
        "false_locks":              false_locks,
        "search_fails":             search_fails,
        "ramp_skew_low_ps":         min(skew_low),
        "ramp_skew_high_ps":        max(skew_high),
        "ramp_loss_of_lock":        losses,
        "settle_from_below_cycles": below.settle_ck_cycles,
        "settle_from_above_cycles": above.settle_ck_cycles,
        "settle_cycles":            max(below.settle_ck_cycles, above.settle_ck_cycles),
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return figures


def measured_params():
    """Line and replica of this corner's transistors, at the settling frequency."""
    import characterise
    corner = characterise.corner_from_environment()
    period = 1e-6 / SETTLE_MHZ
    line = characterise.line_summary(corner, period, codes=characterise.MODEL_CODES)
    return characterise.params_from_line(line, period)


def main():
    parser = argparse.ArgumentParser(description="DLL loop model bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--params", help="measured parameters (JSON) instead of the budget")
    arguments = parser.parse_args()

    try:
        if arguments.params:
            params = Params.from_json(arguments.params)
        elif os.environ.get("SIGNOFF_NETLIST"):
            params = measured_params()
        elif arguments.corner:
            params = Params.from_budget(arguments.corner, SETTLE_MHZ)
        else:
            raise ValueError("no corner: set SIGNOFF_CORNER or pass --corner")
        figures = bench_figures(params)
    except (ModelError, ValueError, RuntimeError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = f"{value:.2f}" if isinstance(value, float) else f"{value}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
