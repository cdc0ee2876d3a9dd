#!/usr/bin/env python3
# ======================================================================
# range_bench.py  line range, steps and replica mismatch
# ======================================================================

import numpy as np

import characterise as ch

SUPPLY_STEP = 0.020
SUPPLY_MHZ  = 600


def main():
    corner = ch.corner_from_environment()
    fck_mhz = float(corner.params.get("fck_mhz", 600))
    period = 1e-6 / fck_mhz
    line = ch.line_summary(corner, period)

    # Range rows
    print(f"period_ps = {period * 1e12:.2f}")
    print(f"loop_code0_ps = {line.loop(0) * 1e12:.2f}")
    print(f"loop_code255_ps = {line.loop(255) * 1e12:.2f}")
    print(f"coarse_step_ps = {line.coarse_step * 1e12:.2f}")
    fine = line.fine_steps
    print(f"fine_step_mean_ps = {np.mean(fine) * 1e12:.2f}")
    print(f"fine_step_min_ps = {np.min(fine) * 1e12:.2f}")
    print(f"fine_step_max_ps = {np.max(fine) * 1e12:.2f}")
    print(f"spare_low_steps = {line.spare_low(period):.3f}")
    print(f"spare_high_steps = {line.spare_high(period):.3f}")

    # Replica mismatch, on a running clock
    replica = line.replica
    print(f"t_rx_ps = {replica.t_rx * 1e12:.2f}")
    print(f"t_rxr_ps = {replica.t_rxr * 1e12:.2f}")
    print(f"t_dqdrv_ps = {replica.t_dqdrv * 1e12:.2f}")
    print(f"t_repdrv_ps = {replica.t_repdrv * 1e12:.2f}")
    print(f"rx_minus_rxr_ps = {(replica.t_rx - replica.t_rxr) * 1e12:.2f}")
    print(f"dqdrv_minus_repdrv_ps = {(replica.t_dqdrv - replica.t_repdrv) * 1e12:.2f}")
    print(f"replica_mismatch_ps = {replica.mismatch * 1e12:.2f}")
    print(f"t_pi_line_ps = {line.delays[128].t_pi_line * 1e12:.2f}")

    # Block delays at vdd +-20 mV, at the supply-jitter frequency only
    if fck_mhz != SUPPLY_MHZ:
        return 0
    for sign, label in ((-1, "m20mv"), (1, "p20mv")):
        vdd = corner.vdd + sign * SUPPLY_STEP
        shifted = ch.pulse_delays(corner, [128], f"supply_{label}", width=period / 2, vdd=vdd)[0]
        shifted_replica = ch.replica_delays(corner, period, f"supply_{label}_replica", vdd=vdd)
        print(f"t_rx_ps_{label} = {shifted_replica.t_rx * 1e12:.2f}")
        print(f"t_pi_line_ps_{label} = {shifted.t_pi_line * 1e12:.2f}")
        print(f"t_dqdrv_ps_{label} = {shifted_replica.t_dqdrv * 1e12:.2f}")
        print(f"t_repdrv_ps_{label} = {shifted_replica.t_repdrv * 1e12:.2f}")
        print(f"t_rxr_ps_{label} = {shifted_replica.t_rxr * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    ch.bench_exit(main, "range")
