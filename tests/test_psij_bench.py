# ======================================================================
# test_psij_bench.py  known-answer tests of the psij bench figures
# ======================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import psij_bench as pb  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = 1 / 600e6
VDD = 1.2
STEP = PERIOD / 400


def square(time, period, delay, edge=20e-12, low_level=0.0, high_level=VDD):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip(1 - (phase - period / 2) / edge, 0, 1)
    shape = np.where(phase < period / 2, rise, fall)
    return low_level + (high_level - low_level) * shape


def clock_pair(time):
    ckp = square(time, PERIOD, 0.0, low_level=0.4, high_level=0.8)
    return ckp, 1.2 - ckp


# ----------------------------------------------------------------------
# Forward delay
# ----------------------------------------------------------------------

def test_forward_delay_counts_from_the_first_ck_edge():
    # DQ trails each CK edge by 1.3 periods, so edge n of DQ is CK edge n's
    time = np.arange(0, 12 * PERIOD, STEP)
    ckp, ckn = clock_pair(time)
    dq = np.where(time > 1.3 * PERIOD, square(time, PERIOD, 1.3 * PERIOD), 0.0)
    delay = pb.forward_delay(time, ckp, ckn, dq, VDD, PERIOD)
    assert delay == pytest.approx(1.3 * PERIOD, abs=0.5 * PS)


def test_forward_delay_fails_without_enough_dq_edges():
    time = np.arange(0, 12 * PERIOD, STEP)
    ckp, ckn = clock_pair(time)
    dq = np.where(time > 9 * PERIOD, square(time, PERIOD, 0.3 * PERIOD), 0.0)
    with pytest.raises(MeasureError):
        pb.forward_delay(time, ckp, ckn, dq, VDD, PERIOD)


# ----------------------------------------------------------------------
# Lock code
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_lock_code_interpolates_to_one_period(order):
    # 1000 ps at code 0 and 2600 ps at code 64: 25 ps a code, one period at 26.67
    codes, delays = (0, 64), (1000 * PS, 2600 * PS)
    assert pb.lock_code(codes[::order], delays[::order], PERIOD) == 27


def test_lock_code_refuses_a_falling_delay():
    with pytest.raises(MeasureError):
        pb.lock_code((0, 64), (2600 * PS, 1000 * PS), PERIOD)


def test_lock_code_refuses_a_point_off_the_line():
    with pytest.raises(MeasureError):
        pb.lock_code((0, 64), (1800 * PS, 2600 * PS), PERIOD)


def test_lock_code_refuses_a_missing_delay():
    with pytest.raises(MeasureError):
        pb.lock_code((0, 64), (1000 * PS, float("nan")), PERIOD)


# ----------------------------------------------------------------------
# Ripple jitter
# ----------------------------------------------------------------------

def test_ripple_jitter_reads_peak_to_peak_and_sign():
    # CK crosses 10 ps into its 20 ps edge; DQ steps 25 ps after that, plus
    # 20 ps p-p of sine at a twelfth of CK, so edges land on its peaks
    ripple_hz = 50e6
    time = np.arange(0, 40 * PERIOD, 0.25 * PS)
    ckp, ckn = clock_pair(time)
    count = int(40 * PERIOD / PERIOD) + 1
    edges = np.arange(count) * PERIOD + 35 * PS + 10 * PS * np.sin(2 * np.pi * ripple_hz * np.arange(count) * PERIOD)
    dq = np.zeros_like(time)
    for edge in edges:
        dq = np.where((time >= edge) & (time < edge + PERIOD / 2), VDD, dq)
    measured = pb.ripple_jitter(time, ckp, ckn, dq, VDD, PERIOD, 5 * PERIOD, ripple_hz)
    assert measured.mean == pytest.approx(25 * PS, abs=2 * PS)
    assert np.ptp(measured.differences) == pytest.approx(20 * PS, abs=1.5 * PS)


def test_ripple_jitter_fails_on_a_short_record():
    ripple_hz = 10e6
    time = np.arange(0, 20 * PERIOD, STEP)
    ckp, ckn = clock_pair(time)
    dq = square(time, PERIOD, 10 * PS)
    with pytest.raises(MeasureError):
        pb.ripple_jitter(time, ckp, ckn, dq, VDD, PERIOD, 5 * PERIOD, ripple_hz)
