#!/usr/bin/env python3
# ======================================================================
# closure.py  behavioural loop on the architecture's typical delays
# ======================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

from measure import MeasureError  # noqa: E402
from settling import Case, Fit, SettlingError, run_cases  # noqa: E402

# ======================================================================
# Fits
# ======================================================================

# Typical steps are 120 ps coarse and 15 ps fine. The fast set keeps
# 9 ps fine steps on a shorter base, for the top of the line at 400 MHz.
TYPICAL = dict(base=260.0, pi=100.0, fine=15.0, t_rx=150.0, t_dqdrv=200.0)
FAST    = dict(base=150.0, pi=70.0, fine=9.0, t_rx=100.0, t_dqdrv=130.0)


def straight_fit(frequency_mhz, base, pi, fine, t_rx, t_dqdrv, shift=0.0, replica_shift=0.0,
                 corner="typical"):
    """A line with equal fine steps and coarse steps of eight; the replica matches unless shifted."""
    path = [base + shift + fine * code for code in range(256)]
    interpolator = [pi + fine * step for step in range(8)]
    return Fit(corner=corner, vdd_v=1.2, period_ps=1e6 / frequency_mhz,
               path_rise_ps=path, path_fall_ps=path, pi_rise_ps=interpolator, pi_fall_ps=interpolator,
               t_rx_ps=t_rx, t_rxr_ps=t_rx, t_dqdrv_ps=t_dqdrv, t_repdrv_ps=t_dqdrv + replica_shift,
               pd_offset_ps=0.0, t_pd_ps=50.0, t_div_ps=300.0, t_clock_to_output_ps=220.0,
               retime_fine_ps=60.0, retime_coarse_ps=60.0)


# ======================================================================
# Cases
# ======================================================================

@dataclass(frozen=True)
class Closure:
    case: Case
    expect: str
    title: str


CLOSURES = [
    Closure(Case("tt_600", straight_fit(600, **TYPICAL)), "lock",
            "600 MHz, search from reset"),
    Closure(Case("tt_400", straight_fit(400, **TYPICAL)), "lock",
            "400 MHz, search from reset"),
    Closure(Case("low_end", straight_fit(600, **TYPICAL, shift=750.0)), "lock",
            "600 MHz, line 750 ps late, crossing near code 20"),
    Closure(Case("high_end", straight_fit(400, **FAST, corner="fast steps")), "lock",
            "400 MHz, fast-corner steps, crossing near code 235"),
    Closure(Case("top_end", straight_fit(400, **FAST, replica_shift=-90.0, corner="fast steps")), "fail",
            "400 MHz, fast-corner steps, replica 90 ps early, crossing near code 245"),
    Closure(Case("restore_below", straight_fit(600, **TYPICAL), restore_code=65), "restore",
            "600 MHz, restore at 65 with k = 0"),
    Closure(Case("restore_above", straight_fit(600, **TYPICAL), restore_code=75), "restore",
            "600 MHz, restore at 75 with k = 0"),
]

# ======================================================================
# Verdict
# ======================================================================

HELD_CK      = 32
QUIET_CYCLES = 16


def judge(closure, result):
    x = result.one_period_code
    if closure.expect == "fail":
        ok = result.search_fail and not result.locked
        return ok, "search_fail raised, no lock" if ok else "expected search_fail"
    if not result.locked:
        return False, "search_fail" if result.search_fail else "no lock"
    if result.lol:
        return False, "lol raised"
    if result.lock_held_ck < HELD_CK:
        return False, f"lock held {result.lock_held_ck:.0f} CK"
    if result.quiet_cycles < QUIET_CYCLES:
        return False, f"c still moving {result.quiet_cycles} logic cycles before the end"
    code = result.final_code
    if abs(code + 0.5 - x) > 1:
        return False, f"c = {code} against {x:.2f}"
    return True, f"c = {code}, alternates {code} / {code + 1}"


def main(argv):
    parser = argparse.ArgumentParser(description="Behavioural closure on typical delays")
    parser.add_argument("folder")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    try:
        results = run_cases([closure.case for closure in CLOSURES], options.folder, jobs=options.jobs)
    except (SettlingError, MeasureError, ValueError) as error:
        print(f"behavioural closure failed: {error}", file=sys.stderr)
        return 1

    print("CK cycles count from the rst_n release, or from the restore. x is the one-period code.")
    print(f"{'case':<14} {'x':>7} {'lock':>5} {'CK to lock':>10} {'held CK':>8} {'fail':>5} "
          f"{'settle CK':>9} {'error ps':>8} {'CPU s':>6}  verdict")
    failures = 0
    for closure in CLOSURES:
        result = results[closure.case.name]
        ok, why = judge(closure, result)
        failures += not ok
        error = result.held_phase_error_ps() if result.locked else None
        print(f"{closure.case.name:<14} {result.one_period_code:7.2f} "
              f"{result.lock_code if result.locked else '-':>5} "
              f"{f'{result.lock_ck:.1f}' if result.locked else '-':>10} "
              f"{f'{result.lock_held_ck:.0f}' if result.locked else '-':>8} "
              f"{int(result.search_fail):>5} "
              f"{f'{result.settle_ck:.0f}' if result.settle_ck is not None else '-':>9} "
              f"{f'{error:.1f}' if error is not None else '-':>8} "
              f"{result.cpu_seconds:6.1f}  {'pass' if ok else 'FAIL'}: {why}")
    for closure in CLOSURES:
        print(f"{closure.case.name}: {closure.title}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
