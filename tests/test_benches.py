# ======================================================================
# test_benches.py  known-answer tests of the bench measurements
# ======================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise as ch  # noqa: E402
import loop_bench as lb  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = 1 / 600e6
VDD = 1.2


def square(time, period, delay, high=0.5, edge=20e-12, low_level=0.0, high_level=VDD):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip(1 - (phase - high * period) / edge, 0, 1)
    shape = np.where(phase < high * period, rise, fall)
    return low_level + (high_level - low_level) * shape


# ----------------------------------------------------------------------
# Replica delays on a running clock
# ----------------------------------------------------------------------

def test_mean_delay_known_answer():
    starts = np.arange(5) * PERIOD
    stops = starts + 150 * PS
    assert ch._mean_delay(starts, stops, PERIOD, "x") == pytest.approx(150 * PS, abs=0.01 * PS)


def test_mean_delay_takes_the_next_edge_not_the_previous():
    starts = np.arange(1, 6) * PERIOD
    stops = np.concatenate(([starts[0] - 100 * PS], starts + 300 * PS))
    assert ch._mean_delay(starts, stops, PERIOD, "x") == pytest.approx(300 * PS, abs=0.01 * PS)


def test_mean_delay_missing_edge_fails():
    starts = np.arange(5) * PERIOD
    stops = starts[:3] + 100 * PS
    with pytest.raises(MeasureError):
        ch._mean_delay(starts, stops, PERIOD, "x")


def test_mean_delay_empty_window_fails():
    with pytest.raises(MeasureError):
        ch._mean_delay(np.array([]), np.array([1e-9]), PERIOD, "x")


def test_replica_mismatch_signs():
    late_forward = ch.ReplicaDelays(t_rx=160 * PS, t_dqdrv=210 * PS, t_repdrv=200 * PS, t_rxr=150 * PS)
    assert late_forward.mismatch == pytest.approx(20 * PS)
    late_replica = ch.ReplicaDelays(t_rx=150 * PS, t_dqdrv=200 * PS, t_repdrv=210 * PS, t_rxr=160 * PS)
    assert late_replica.mismatch == pytest.approx(-20 * PS)


# ----------------------------------------------------------------------
# Line summary and lock code
# ----------------------------------------------------------------------

def summary(d0=600 * PS, coarse=150 * PS, fine=None, replica=400 * PS):
    fine = fine or [coarse / 8] * 8
    delays = {}
    for code in ch.RANGE_CODES:
        stage, step = divmod(code, 8)
        line = d0 + stage * coarse + sum(fine[:step])
        delays[code] = ch.LineDelays(code, 100 * PS, line, 200 * PS)
    return ch.LineSummary(delays, ch.ReplicaDelays(100 * PS, 200 * PS, replica / 2, replica / 2))


def test_line_summary_steps_and_spares():
    line = summary()
    assert line.coarse_step == pytest.approx(150 * PS)
    assert np.allclose(line.fine_steps, 150 * PS / 8)
    assert line.loop(0) == pytest.approx(1000 * PS)
    assert line.spare_low(PERIOD) == pytest.approx((PERIOD - 1000 * PS) / (150 * PS))
    assert line.spare_high(PERIOD) == pytest.approx((line.loop(255) - PERIOD) / (150 * PS))


def test_spares_follow_the_period():
    line = summary()
    assert line.spare_low(2.5e-9) > line.spare_low(PERIOD)
    assert line.spare_high(2.5e-9) < line.spare_high(PERIOD)


def test_lock_code_estimate_interpolates():
    line = summary()
    expected = (PERIOD - 1000 * PS) / (150 * PS / 8)
    assert abs(ch.lock_code_estimate(line, PERIOD) - expected) <= 0.5


def test_params_from_line_carry_the_measured_numbers():
    uneven = [10 * PS, 30 * PS, 10 * PS, 30 * PS, 10 * PS, 30 * PS, 10 * PS, 20 * PS]
    line = summary(fine=uneven, coarse=150 * PS)
    params = ch.params_from_line(line, PERIOD)
    assert params.d0_ps == pytest.approx(1000)
    assert params.coarse_ps[0] == pytest.approx(150, rel=1e-6)
    assert params.fine_fraction[1] == pytest.approx(10 / 150)
    assert params.fine_fraction[2] == pytest.approx(40 / 150)
    assert params.offset_ps == pytest.approx(-100)


# ----------------------------------------------------------------------
# CK source
# ----------------------------------------------------------------------

def test_ck_legs_are_complementary_about_the_common_mode():
    positive, negative = ch.ck_points([(1e-9, 1), (2e-9, 0)], cm=0.3)
    for (time_p, level_p), (time_n, level_n) in zip(positive, negative):
        assert time_p == time_n
        assert level_p + level_n == pytest.approx(0.6)
    assert max(level for _, level in positive) == pytest.approx(0.5)
    assert min(level for _, level in positive) == pytest.approx(0.1)


# ----------------------------------------------------------------------
# Loop waveforms
# ----------------------------------------------------------------------

def write_loop(path, skew, lock_at, cycles=120, codes=None, drop_lock=None):
    time = np.arange(0, cycles * PERIOD, PERIOD / 200)
    ck = square(time, PERIOD, 0.0, low_level=0.4, high_level=0.8)
    ckn = 1.2 - ck
    dq = square(time, PERIOD, skew)
    lock = np.where(time > lock_at, VDD, 0.0)
    if drop_lock is not None:
        lock = np.where(time > drop_lock, 0.0, lock)
    lol = np.zeros_like(time)
    clk_logic = square(time, 8 * PERIOD, 0.0)
    logic_cycle = np.floor(time / (8 * PERIOD)).astype(int)
    codes = codes or [40]
    code = np.array([codes[min(cycle, len(codes) - 1)] for cycle in logic_cycle])
    current = -np.full_like(time, 5e-3)
    columns = [time, ck, ckn, dq, lock, lol, clk_logic, current] + [((code >> bit) & 1) * VDD for bit in range(8)]
    header = "time v(ckp) v(ckn) v(dq) v(lock_a) v(lol_a) v(clk_logic_t) i(vdda) " + \
        " ".join(f"v(code{bit})" for bit in range(8))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


def test_loop_skew_sign_and_size(tmp_path):
    late = lb.loop_figures(write_loop(tmp_path / "late.txt", 25 * PS, 20e-9), VDD, PERIOD)[0]
    early = lb.loop_figures(write_loop(tmp_path / "early.txt", -25 * PS, 20e-9), VDD, PERIOD)[0]
    assert late["skew_mean_ps"] == pytest.approx(25, abs=1)
    assert early["skew_mean_ps"] == pytest.approx(-25, abs=1)


def test_loop_lock_held_and_power(tmp_path):
    figures = lb.loop_figures(write_loop(tmp_path / "loop.txt", 0, 40 * PERIOD), VDD, PERIOD)[0]
    assert figures["lock_held_cycles"] == pytest.approx(80, abs=0.1)
    assert figures["analog_mw"] == pytest.approx(6.0, rel=0.01)


def test_loop_lock_dropped_before_the_end_counts_zero(tmp_path):
    path = write_loop(tmp_path / "drop.txt", 0, 20 * PERIOD, drop_lock=100 * PERIOD)
    assert lb.loop_figures(path, VDD, PERIOD)[0]["lock_held_cycles"] == 0


def test_loop_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        lb.loop_figures(tmp_path / "none.txt", VDD, PERIOD)


def test_settle_counts_to_the_last_move_up():
    samples = np.arange(12) * 8 * PERIOD
    sequence = np.array([0, 0, 30, 31, 30, 32, 31, 32, 31, 33, 32, 33])
    assert lb.settle_cycles(samples, sequence, 30, PERIOD) == pytest.approx(56)


def test_settle_counts_to_the_last_move_down():
    samples = np.arange(10) * 8 * PERIOD
    sequence = np.array([0, 40, 41, 40, 40, 39, 40, 39, 40, 39])
    assert lb.settle_cycles(samples, sequence, 40, PERIOD) == pytest.approx(24)


def test_settle_without_a_move_is_zero():
    samples = np.arange(8) * 8 * PERIOD
    sequence = np.array([0, 35, 36, 35, 36, 35, 36, 35])
    assert lb.settle_cycles(samples, sequence, 35, PERIOD) == 0


def test_settle_without_the_restored_code_fails():
    samples = np.arange(6) * 8 * PERIOD
    with pytest.raises(MeasureError):
        lb.settle_cycles(samples, np.array([0, 0, 7, 8, 7, 8]), 30, PERIOD)
