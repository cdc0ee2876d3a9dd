#!/usr/bin/env python3
# ======================================================================
# range_bench.py  line range, steps and replica mismatch
# ======================================================================

import os

import numpy as np

import characterise as ch

# The replica mismatch is also read with CK at the ends of its common-mode
# range, at 600 MHz only.
COMMON_MODES    = (0.3, 0.6, 0.9)
COMMON_MODE_MHZ = 600


def fine_figures(table, edge):
    """Worst fine step and DNL over every code step of a loop table, NaN codes left out."""
    steps = np.diff(table)
    steps = steps[np.isfinite(steps)]
    measured = np.flatnonzero(np.isfinite(table))
    if steps.size == 0:
        raise ch.MeasureError(f"no {edge} fine step was measured")
    mean = (table[measured[-1]] - table[measured[0]]) / (measured[-1] - measured[0])
    return {f"fine_step_min_ps_{edge}": steps.min() * 1e12,
            f"fine_step_max_ps_{edge}": steps.max() * 1e12,
            f"fine_dnl_min_{edge}": steps.min() / mean - 1,
            f"fine_dnl_max_{edge}": steps.max() / mean - 1,
            f"fine_steps_{edge}": steps.size}


def range_figures(result):
    """The range rows and their supporting figures, from a characterisation.

    pi_full_line_ps is the interpolator's change at fine 0 from coarse 0 to
    coarse 31, through the bias that it shares with the line's stages, and
    line_input_by_fine_ps the spread of the code-0 line delay over the
    fine codes, through the shape of the interpolator's output edge.
    """
    period = result.period
    table = result.loop_table()
    coarse = (table[ch.CODES - ch.FINE_STEPS] - table[0]) / (ch.STAGES - 1)
    line = result.line
    figures = {"period_ps": period * 1e12,
               "loop_code0_ps": table[0] * 1e12,
               "loop_code255_ps": table[-1] * 1e12,
               "coarse_step_ps": coarse * 1e12,
               "spare_low_steps": (period - table[0]) / coarse,
               "spare_high_steps": (table[-1] - period) / coarse}

    # Fine steps. The interpolator's own steps are the figures to compare
    # between frequencies; the table's steps add the carry at every coarse code.
    for fine, step in enumerate(np.diff(line.pi_rise), start=1):
        figures[f"pi_step_{fine}_ps"] = step * 1e12
    figures["pi_full_line_ps"] = (line.pi_full - line.pi_rise[0]) * 1e12
    figures["line_input_by_fine_ps"] = np.ptp(line.zero_rise) * 1e12
    figures.update(fine_figures(table, "rise"))
    figures.update(fine_figures(result.loop_table("fall"), "fall"))
    figures["falling_edges_clean"] = line.falling_clean

    # Stages, and the replica at coarse 1 and up against coarse 0
    figures["stage_min_ps"] = line.stage_rise.min() * 1e12
    figures["stage_max_ps"] = line.stage_rise.max() * 1e12
    replica = result.replica
    here = line.replica
    figures["replica_coarse0_minus_coarse1_ps"] = ((here.t_repdrv + here.t_rxr)
                                                   - (replica.t_repdrv + replica.t_rxr)) * 1e12
    figures["line_code8_ps"] = line.one_rise * 1e12
    figures.update({"t_rx_ps": replica.t_rx * 1e12, "t_rxr_ps": replica.t_rxr * 1e12,
                    "t_dqdrv_ps": replica.t_dqdrv * 1e12, "t_repdrv_ps": replica.t_repdrv * 1e12,
                    "rx_minus_rxr_ps": (replica.t_rx - replica.t_rxr) * 1e12,
                    "dqdrv_minus_repdrv_ps": (replica.t_dqdrv - replica.t_repdrv) * 1e12,
                    "replica_mismatch_ps": replica.mismatch * 1e12,
                    "replica_offset_mv": line.replica_offset * 1e3,
                    "replica_level_low_mv": result.reference.replica_low * 1e3,
                    "replica_level_high_mv": result.reference.replica_high * 1e3,
                    "replica_settle_ns": result.reference.settle * 1e9,
                    "vdll_v": result.vdll, "regulated": int(result.regulated)})
    if result.common_modes:
        for cm in sorted({ch.CK_CM, *(run.condition.cm for run in result.common_modes)}):
            moved = result.replica_at_common_mode(cm)
            name = f"cm{cm:g}".replace(".", "p")
            figures[f"replica_mismatch_{name}_ps"] = moved.mismatch * 1e12
            figures[f"rx_minus_rxr_{name}_ps"] = (moved.t_rx - moved.t_rxr) * 1e12
    if result.regulated:
        figures["vdll_load_ua"] = result.reference.load * 1e6
    figures.update({f"cpu_seconds_{name}": seconds for name, seconds in result.cpu_seconds.items()})
    figures["cpu_seconds"] = ch.process_cpu_seconds()
    return figures


def check_figures(characterised, static, name):
    """The characterisation's replica delays against a long static run's, in ps, under name."""
    path = (characterised.t_repdrv + characterised.t_rxr) * 1e12
    static_path = (static.t_repdrv + static.t_rxr) * 1e12
    figures = {f"{name}_replica_path_ps": path,
               f"{name}_static_path_ps": static_path,
               f"{name}_path_difference_ps": path - static_path,
               f"{name}_rxr_difference_ps": (characterised.t_rxr - static.t_rxr) * 1e12,
               f"{name}_mismatch_ps": characterised.mismatch * 1e12,
               f"{name}_static_mismatch_ps": static.mismatch * 1e12,
               f"{name}_mismatch_difference_ps": (characterised.mismatch - static.mismatch) * 1e12}
    if not all(np.isfinite(value) for value in figures.values()):
        raise ch.MeasureError(f"{name}: a replica delay is not finite")
    return figures


def main():
    corner = ch.corner_from_environment()
    if "fck_mhz" not in corner.params:
        raise ch.SimulationError("no fck_mhz from signoff")
    fck_mhz = float(corner.params["fck_mhz"])
    period = 1e-6 / fck_mhz
    resolution = ch.MODEL_RESOLUTION
    common_modes = COMMON_MODES if fck_mhz == COMMON_MODE_MHZ else ()
    result = ch.measure_blocks(corner, period, drifts=False, detector=False, resolution=resolution,
                               common_modes=common_modes)
    print(f"resolution: {resolution.describe(period)}")
    figures = range_figures(result)

    # Long static runs of the replica, outside CI
    # Code 8 is where the replica is read, and the lock code where the loop
    # sits, which code 8 stands for.
    count = os.environ.get("SIGNOFF_REPLICA_CHECK_CK")
    if count:
        here = ch.Condition("corner", corner.temp, corner.vdd)
        state = ch.regulator_state(corner, here, result.reference.load, result.reference.start) \
            if result.regulated else None
        lock = ch.lock_code_estimate(result, period)
        figures["check_lock_code"] = lock
        for name, code in (("check_code8", ch.FINE_STEPS), ("check_lock", lock)):
            static = ch.long_static_run(corner, here, period, period / resolution.main_step, code, state=state,
                                        start=result.reference.start, count=int(round(float(count))),
                                        stem=f"long_static_{code}")
            figures.update(check_figures(result.replica, static, name))
        figures["cpu_seconds"] = ch.process_cpu_seconds()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    ch.bench_exit(main, "range")
