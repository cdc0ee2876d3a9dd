#!/usr/bin/env python3
# ======================================================================
# psij_bench.py  forward-path jitter from supply ripple
# ======================================================================


import numpy as np

import characterise as ch
from measure import crossings, differential_crossings, skew

SETTLE_TIME  = 15e-9
STEPS_PER_CK = 200


def ripple_deck(corner, period, code, ripple_v, ripple_hz, stop):
    vdd = corner.vdd
    lines = ch.deck_head(corner, "forward path with supply ripple")
    # The ripple starts with CK on a rising zero crossing, so the operating
    # point and vreg's filtered reference see the nominal supply.
    lines += [f"vdda vdda 0 sin({vdd:g} {ripple_v:g} {ripple_hz:g} 0)",
              f"vdd vdd 0 {vdd:g}", f"vrstb rstb 0 {vdd:g}"]
    lines += ch.running_ck_lines(period) + ch.code_lines([(0.0, code)], vdd, supply="vdda") + ch.top_instance()
    lines += ch.CONTROL_HEAD + [f"tran 2p {stop:.6e} 0 {period / STEPS_PER_CK:.4e}",
              "wrdata psij.txt v(ckp) v(ckn) v(dq)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = ch.corner_from_environment()
    period = 1e-6 / float(corner.params.get("fck_mhz", 600))
    ripple_v = float(corner.params.get("ripple_mv", 20)) * 1e-3
    ripple_hz = float(corner.params.get("ripple_mhz", 10)) * 1e6

    # Code at the one-period point
    blocks = ch.measure_blocks(corner, period, drifts=False, detector=False)
    code = ch.lock_code_estimate(blocks, period)
    print(f"code = {code}")

    # Ripple run, one whole ripple period after settling
    stop = SETTLE_TIME + 1.0 / ripple_hz + 2 * period
    ch.run(ripple_deck(corner, period, code, ripple_v, ripple_hz, stop), corner.folder, "psij", minutes=40)
    waves = ch.read_probes(corner.folder / "psij.txt", ["ckp", "ckn", "dq"])
    time = waves["dq"].time
    ck = differential_crossings(time, waves["ckp"].value, waves["ckn"].value, "rising")
    dq = crossings(time, waves["dq"].value, corner.vdd / 2, "rising")
    window = ck[(ck > SETTLE_TIME) & (ck < time[-1] - period)]
    measured = skew(window, dq, window=period / 2, mode="nearest",
                    minimum_pairs=int(0.9 / ripple_hz / period))
    print(f"edges = {measured.differences.size}")
    print(f"skew_mean_ps = {measured.mean * 1e12:.2f}")
    print(f"jitter_pp_ps = {np.ptp(measured.differences) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    ch.bench_exit(main, "psij")
