# ======================================================================
# test_model.py  phase-domain loop model and its bench
# ======================================================================

import json
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import dll_model  # noqa: E402
import model_bench  # noqa: E402
from controller import CK_PER_LOGIC, GUARD_LOW, Controller, State  # noqa: E402
from dll_model import (ModelError, Params, lock_falls, lock_from_reset, locked_window_means,  # noqa: E402
                       random_starts, restore_settle, run_loop, temperature_ramp)

# Test lines: replica plus entry delay, coarse step, reference temperature
# and supply. The drift is a uniform relative coefficient, applied as whole
# tables at -40 and 105 C so the model interpolates as it does for a
# measured corner.
#
#          base_ps  coarse_ps  temp_c  vdd_v
LINES = {
    "tt": (  610.0,    120.0,    27.0,  1.20),
    "ss": ( 1020.0,    190.0,   105.0,  1.14),
    "ff": (  400.0,     75.0,   -40.0,  1.26),
}
TEMP_COEFF = 0.0015
CORNERS = ["tt", "ss", "ff"]
FREQUENCIES = [400, 600]


def plant(corner, fck_mhz, coeff=TEMP_COEFF, offset_ps=0.0, **changes):
    base, coarse, temp, vdd = LINES[corner]
    reference = Params(period_ps=1e6 / fck_mhz, d0_ps=base, coarse_ps=(coarse,) * 32,
                       fine_fraction=tuple(step / 8 for step in range(8)), temp_ref_c=temp, vdd_ref_v=vdd)
    table = reference.loop_delay_table()
    ends = [end for end in (-40.0, 105.0) if end != temp]
    fields = dict(period_ps=1e6 / fck_mhz, table_ps=tuple(table), temp_ref_c=temp, vdd_ref_v=vdd,
                  offset_ps=offset_ps,
                  drift_temp_c=tuple(ends),
                  drift_table_ps=tuple(tuple(table * (1 + coeff * (end - temp))) for end in ends),
                  drift_offset_ps=tuple(offset_ps * (1 + coeff * (end - temp)) for end in ends))
    fields.update(changes)
    return Params(**fields)


def locked_controller(params, update_k=3):
    controller = Controller(update_k=update_k)
    run_loop(params, controller, 256, stop_at_lock=True)
    assert controller.lock
    return controller


# ----------------------------------------------------------------------
# Quantised line
# ----------------------------------------------------------------------

def test_line_from_parts():
    coarse = [100.0 + 10 * i for i in range(32)]
    fine = [0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 0.9]
    params = Params(period_ps=2000, d0_ps=500, coarse_ps=coarse, fine_fraction=fine, temp_ref_c=27, vdd_ref_v=1.2)
    table = params.loop_delay_table()
    assert table[3 * 8] == pytest.approx(500 + 100 + 110 + 120)
    assert table[3 * 8 + 1] - table[3 * 8] == pytest.approx(0.2 * 130)
    assert table[3 * 8 + 6] - table[3 * 8] == pytest.approx(0.8 * 130)


def test_table_given_whole_is_kept():
    table = 700.0 + 15.0 * np.arange(256)
    table[40:48] += 200.0
    params = Params(period_ps=2000, table_ps=table, temp_ref_c=27, vdd_ref_v=1.2)
    np.testing.assert_allclose(params.loop_delay_table(), table)
    assert params.coarse_step_ps() == pytest.approx((table[248] - table[0]) / 31)


@pytest.mark.parametrize("changes", [
    dict(table_ps=(100.0,) * 256, d0_ps=500.0),
    dict(table_ps=(100.0,) * 255),
    dict(table_ps=(100.0,) * 255 + (float("nan"),)),
    dict(table_ps=(100.0,) * 255 + (-1.0,)),
    dict(d0_ps=500.0, coarse_ps=(100.0,) * 31, fine_fraction=(0.0,) * 8),
    dict(table_ps=(100.0,) * 256, drift_temp_c=(-40.0,), drift_table_ps=(), drift_offset_ps=(0.0,)),
    dict(table_ps=(100.0,) * 256, drift_temp_c=(27.0,), drift_table_ps=((100.0,) * 256,), drift_offset_ps=(0.0,)),
    dict(table_ps=(100.0,) * 256, supply_table_ps_per_v=(1.0,) * 10),
    dict(),
])
def test_bad_params_raise(changes):
    with pytest.raises(ValueError):
        Params(period_ps=2000, temp_ref_c=27, vdd_ref_v=1.2, **changes)


def test_forward_delay_adds_offset():
    params = plant("tt", 600, offset_ps=12.0)
    np.testing.assert_allclose(params.forward_delay_table() - params.loop_delay_table(), 12.0)


@pytest.mark.parametrize("corner", CORNERS)
def test_temperature_interpolates_between_measured_tables(corner):
    params = plant(corner, 600, offset_ps=-10.0)
    base = params.loop_delay_table()
    temp = params.temp_ref_c
    for target in (-40.0, 0.0, 60.0, 105.0):
        np.testing.assert_allclose(params.loop_delay_table(temp_c=target) / base, 1 + TEMP_COEFF * (target - temp))
        assert params.offset_at(temp_c=target) == pytest.approx(-10.0 * (1 + TEMP_COEFF * (target - temp)))


def test_temperature_follows_each_segment():
    table = np.full(256, 1000.0)
    params = Params(period_ps=2000, table_ps=table, temp_ref_c=27, vdd_ref_v=1.2, drift_temp_c=(105.0, -40.0),
                    drift_table_ps=(tuple(table + 78.0), tuple(table - 134.0)), drift_offset_ps=(5.0, -3.0))
    assert params.loop_delay_table(temp_c=66.0)[9] == pytest.approx(1039.0)
    assert params.loop_delay_table(temp_c=-6.5)[9] == pytest.approx(1000.0 - 67.0)
    assert params.loop_delay_table(temp_c=125.0)[9] == pytest.approx(1098.0)
    assert params.offset_at(temp_c=66.0) == pytest.approx(2.5)
    assert params.offset_at(temp_c=-40.0) == pytest.approx(-3.0)


def test_supply_table_moves_delay_and_offset():
    table = np.full(256, 1000.0)
    params = Params(period_ps=2000, table_ps=table, temp_ref_c=27, vdd_ref_v=1.2,
                    supply_table_ps_per_v=np.full(256, -2400.0), supply_offset_ps_per_v=100.0)
    assert params.loop_delay_table(vdd_v=1.18)[0] == pytest.approx(1048.0)
    assert params.loop_delay_table(vdd_v=1.22)[0] == pytest.approx(952.0)
    assert params.offset_at(vdd_v=1.22) == pytest.approx(2.0)


def test_stepper_matches_tables():
    params = plant("tt", 600, offset_ps=7.0)
    stepper = params.delay_stepper(-40.0, 0.5)
    for cycle, code in ((0, 3), (100, 200), (300, 77)):
        temp = -40.0 + 0.5 * cycle
        loop, forward = stepper(cycle, code)
        assert loop == pytest.approx(params.loop_delay_table(temp_c=temp)[code])
        assert forward == pytest.approx(params.forward_delay_table(temp_c=temp)[code])


def test_json_round_trip(tmp_path):
    params = plant("ss", 400, offset_ps=-7.5, pd_offset_ps=3.0)
    path = tmp_path / "params.json"
    params.to_json(path)
    assert Params.from_json(path) == params


@pytest.mark.parametrize("text", ["{", "[1, 2]", '{"period_ps": 1}', '{"colour": 1}',
                                  '{"period_ps": 1666, "temp_ref_c": 27, "vdd_ref_v": 1.2, "table_ps": [100, 100]}',
                                  '{"period_ps": NaN, "temp_ref_c": 27, "vdd_ref_v": 1.2, "d0_ps": 600}'])
def test_bad_json_raises(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        Params.from_json(path)


def test_missing_json_raises(tmp_path):
    with pytest.raises(ValueError):
        Params.from_json(tmp_path / "none.json")


# ----------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------

def test_detector_late_and_early():
    params = plant("tt", 500)
    assert params.detector(2010.0) == 1
    assert params.detector(1990.0) == 0
    assert params.detector(990.0) == 1
    assert params.detector(1010.0) == 0


def test_detector_offset_moves_lock_point():
    params = plant("tt", 500, pd_offset_ps=20.0)
    assert params.detector(2010.0) == 0
    assert params.detector(2030.0) == 1


# ----------------------------------------------------------------------
# Lock from reset
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fck", FREQUENCIES)
def test_lock_within_512_cycles_never_harmonic(corner, fck):
    params = plant(corner, fck)
    result = lock_from_reset(params)
    assert result.locked
    assert result.lock_ck_cycles <= 512
    assert not result.harmonic and not result.end_of_line
    assert result.lock_code == params.crossing_code()
    table = params.loop_delay_table()
    assert table[result.lock_code] < params.period_ps <= table[result.lock_code + 1]


@pytest.mark.parametrize("corner", CORNERS)
def test_lock_time_follows_decision_latency(corner):
    params = plant(corner, 600)
    segment = params.crossing_code() // 16 + 1
    result = lock_from_reset(params)
    edges = (dll_model.RESET_SYNC_CYCLES + dll_model.STARTUP_CYCLES + segment + 2 + 4 * 2)
    assert result.lock_ck_cycles == CK_PER_LOGIC * edges


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fck", FREQUENCIES)
def test_random_starts_give_no_false_lock(corner, fck):
    assert random_starts(plant(corner, fck), 64, seed=1) == (0, 0)


def test_restore_near_a_harmonic_is_counted_harmonic():
    params = plant("ss", 600)
    table = params.loop_delay_table()
    second = int(np.flatnonzero(table > 2 * params.period_ps)[0]) - 1
    controller = Controller(update_k=0)
    controller.restore(second + 3)
    run_loop(params, controller, 64)
    assert controller.lock
    harmonic, _ = dll_model.classify_lock(params, controller.center)
    assert harmonic


# ----------------------------------------------------------------------
# Range search failures
# ----------------------------------------------------------------------

def plant_with_crossing(code):
    """Typical line at 250 MHz whose one-period crossing sits just above code."""
    base, coarse, temp, vdd = LINES["tt"]
    period = 4000.0
    return Params(period_ps=period, d0_ps=period - 15.0 * code - 7.0, coarse_ps=(coarse,) * 32,
                  fine_fraction=tuple(step / 8 for step in range(8)), temp_ref_c=temp, vdd_ref_v=vdd)


@pytest.mark.parametrize("code", [0, 5, 7, 8, 9])
def test_crossing_below_the_lock_range_fails(code):
    params = plant_with_crossing(code)
    assert params.crossing_code() == code
    result = lock_from_reset(params)
    assert not result.locked and result.search_fail


@pytest.mark.parametrize("code", [237, 238, 239, 245])
def test_crossing_above_the_lock_range_fails(code):
    params = plant_with_crossing(code)
    assert params.crossing_code() == code
    assert lock_from_reset(params).search_fail


def test_no_crossing_fails():
    assert lock_from_reset(plant("tt", 200)).search_fail


@pytest.mark.parametrize("code", [10, 12, 15, 27, 223, 224, 236])
def test_crossings_near_the_ends_lock(code):
    result = lock_from_reset(plant_with_crossing(code))
    assert result.locked and result.lock_code == code


# ----------------------------------------------------------------------
# End of line, judged by delay
# ----------------------------------------------------------------------

def line_with_spare(low_steps=None, high_steps=None, fck=600):
    """Straight line of 200 ps coarse steps with code 0, or code 255, the given coarse steps from the period."""
    period = 1e6 / fck
    coarse = 200.0
    table = np.arange(256) * coarse / 8
    if high_steps is None:
        table = table + period - low_steps * coarse
    else:
        table = table + period + high_steps * coarse - table[-1]
    return Params(period_ps=period, table_ps=tuple(table), temp_ref_c=-40.0, vdd_ref_v=1.14)


@pytest.mark.parametrize("low, expected", [(1.8, True), (2.2, False)])
def test_lock_near_code_0_is_end_of_line_by_delay(low, expected):
    params = line_with_spare(low)
    assert params.line_spare_steps()[0] == pytest.approx(low)
    result = lock_from_reset(params)
    # Code 14 locks at 1.8 steps, clear of the logic's guard band
    assert result.locked and result.lock_code == int(low * 8)
    assert result.end_of_line == expected and not result.harmonic
    assert random_starts(params, 8, seed=1) == ((8, 0) if expected else (0, 0))


@pytest.mark.parametrize("high, expected", [(1.8, True), (2.2, False)])
def test_lock_near_code_255_is_end_of_line_by_delay(high, expected):
    params = line_with_spare(high_steps=high, fck=150)
    assert params.line_spare_steps()[1] == pytest.approx(high)
    code = params.crossing_code()
    assert dll_model.classify_lock(params, code) == (False, expected)


def test_line_spare_known_answers():
    params = line_with_spare(3.0)
    low, high = params.line_spare_steps()
    assert low == pytest.approx(3.0)
    assert high == pytest.approx(255 / 8 - 3.0)


def test_line_spare_of_a_flat_line_raises():
    flat = Params(period_ps=1666.7, table_ps=(1000.0,) * 256, temp_ref_c=27.0, vdd_ref_v=1.2)
    with pytest.raises(ModelError):
        flat.line_spare_steps()


# ----------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("offset", [-5, 5])
def test_restore_settles_without_cycling(corner, offset):
    params = plant(corner, 600)
    lock_code = params.crossing_code()
    result = restore_settle(params, offset, update_k=0)
    steps = np.diff(result.center)
    assert result.final_code == lock_code
    assert np.all(steps * np.sign(-offset) >= 0)
    assert np.count_nonzero(steps) == abs(offset)
    # First pair judged 3 cycles after restore and c moved once. The next
    # pair is dropped, the one after agrees again and starts a slew, whose
    # first cycle carries the vote from before it.
    assert result.settle_ck_cycles == CK_PER_LOGIC * (abs(offset) + 6)
    assert result.lock_ck_cycles > result.settle_ck_cycles


def test_restore_outside_the_code_range_raises():
    params = plant("tt", 600)
    with pytest.raises(dll_model.ModelError):
        restore_settle(params, -params.crossing_code() - 1)


def test_alternation_holds_each_code_16_of_32():
    params = plant("ss", 600)
    controller = locked_controller(params)
    trace = run_loop(params, controller, 200)
    assert np.all(trace.center == trace.center[0])
    per_ck = np.repeat(trace.code, CK_PER_LOGIC)
    low = (per_ck == trace.center[0]).astype(int)
    high = (per_ck == trace.center[0] + 1).astype(int)
    assert np.all(low + high == 1)
    assert np.all(np.convolve(low, np.ones(32, dtype=int), mode="valid") == 16)


@pytest.mark.parametrize("update_k", [0, 3, 7])
def test_slew_follows_a_step_at_one_code_a_cycle_whatever_k(update_k):
    params = plant("tt", 600)
    controller = Controller(update_k=update_k)
    controller.restore(params.crossing_code() - 8)
    trace = run_loop(params, controller, 40)
    moves = np.flatnonzero(np.diff(trace.center)) + 1
    np.testing.assert_array_equal(moves, [3, 7] + list(range(9, 15)))
    assert trace.center[-1] == params.crossing_code()


# A delay step of 37.5 % moves the crossing 30 codes down at tt and
# 600 MHz, past the slew limit of 24 moves and clear of the guard band.
STEP_TEMP_C = 250.0


def test_large_step_raises_loss_of_lock():
    params = plant("tt", 600)
    assert params.crossing_code() - params.crossing_code(temp_c=params.temp_ref_c + STEP_TEMP_C) == 30
    controller = locked_controller(params, update_k=0)
    run_loop(params, controller, 200, temp_start_c=params.temp_ref_c + STEP_TEMP_C)
    assert controller.lol and not controller.lock
    assert controller.state == State.TRACK
    assert controller.center > GUARD_LOW


def test_loss_of_lock_with_auto_relock_searches_again():
    params = plant("tt", 600)
    controller = locked_controller(params, update_k=0)
    controller.auto_relock = True
    run_loop(params, controller, 200, temp_start_c=params.temp_ref_c + STEP_TEMP_C)
    assert controller.lol
    assert controller.lock
    assert controller.center == params.crossing_code(temp_c=params.temp_ref_c + STEP_TEMP_C)


def test_guard_band_raises_loss_of_lock():
    base = plant_with_crossing(20)
    table = base.loop_delay_table()
    hot = 70.0
    params = replace(base, drift_temp_c=(hot,), drift_table_ps=(tuple(table * (1 + TEMP_COEFF * (hot - 27))),),
                     drift_offset_ps=(0.0,))
    controller = locked_controller(params, update_k=0)
    trace = run_loop(params, controller, 300, temp_start_c=hot)
    first = int(np.argmax(trace.lol))
    assert trace.lol[first]
    assert trace.center[first] == GUARD_LOW - 1


# ----------------------------------------------------------------------
# Temperature ramp
# ----------------------------------------------------------------------

def runaway_plant(mirror=False):
    """Slow line at 600 MHz whose crossing falls from code 27 at 105 C to code 1 at -40 C.

    The loop delay grows by 18 % from 105 to 60 C and by 58 % at -40 C, so
    the crossing enters the guard band at about 11 C and lies below it at
    -40 C. The replica mismatch grows from 0 at 5 C to 200 ps at -40 C, so
    any skew taken after the loss is far outside +-60 ps. Mirrored, the
    same line is laid over 65 - t.
    """
    base = plant("ss", 600, coeff=0.0)
    table = np.array(base.table_ps)
    temps = (105.0, 60.0, 5.0, -40.0)
    if mirror:
        temps = tuple(65.0 - temp for temp in temps)
    return replace(base, temp_ref_c=temps[0], drift_temp_c=temps[1:],
                   drift_table_ps=(tuple(table * 1.18), tuple(table * 1.4), tuple(table * 1.58)),
                   drift_offset_ps=(0.0, 0.0, 200.0))


def dip_plant():
    """Slow line at 400 MHz locked near code 62 at both ends, out of reach near room temperature.

    The loop delay rises from its end value at 50 and 4 C to 2.2 times it
    from 40 down to 14 C, which puts the crossing at code 4, and the
    replica mismatch peaks at 200 ps at 27 C, after the loss of lock in
    either direction.
    """
    base = plant("ss", 400, coeff=0.0)
    table = tuple(base.table_ps)
    slow = tuple(np.array(table) * 2.2)
    return replace(base, drift_temp_c=(50.0, 40.0, 27.0, 14.0, 4.0, -40.0),
                   drift_table_ps=(table, slow, slow, slow, table, table),
                   drift_offset_ps=(0.0, 0.0, 200.0, 0.0, 0.0, 0.0))


def test_locked_windows_known_means():
    skew = [0.0, 0.0, 0.0, 0.0, 8.0, 8.0, 8.0, 8.0]
    means, starts = locked_window_means(skew, [True] * 8, 4)
    np.testing.assert_allclose(means, [0.0, 2.0, 4.0, 6.0, 8.0])
    np.testing.assert_array_equal(starts, [0, 1, 2, 3, 4])


def test_locked_windows_straddling_a_loss_are_excluded():
    skew = [1.0, 2.0, 3.0, 4.0, 5.0, 90.0, 90.0, 90.0, 90.0, 90.0]
    lock = [True] * 5 + [False] * 5
    means, starts = locked_window_means(skew, lock, 4)
    np.testing.assert_allclose(means, [2.5, 3.5])
    np.testing.assert_array_equal(starts, [0, 1])


def test_locked_windows_need_lock_in_every_cycle():
    skew = np.arange(10.0)
    lock = np.array([False, True, True, True, True, False, True, True, True, True])
    means, starts = locked_window_means(skew, lock, 4)
    np.testing.assert_allclose(means, [2.5, 7.5])
    np.testing.assert_array_equal(starts, [1, 6])
    assert locked_window_means(skew, np.zeros(10, dtype=bool), 4)[0].size == 0
    assert locked_window_means(skew[:3], lock[:3], 4)[0].size == 0


@pytest.mark.parametrize("skew, lock, window", [
    ([1.0, 2.0, 3.0], [True, True], 2),
    ([[1.0, 2.0]], [[True, True]], 1),
    ([1.0, 2.0, 3.0], [1, 1, 1], 2),
    ([1.0, 2.0, 3.0], [True, True, True], 0),
    ([1.0, float("nan"), 3.0], [True, True, True], 2),
])
def test_locked_windows_refuse_garbled_traces(skew, lock, window):
    with pytest.raises(ModelError):
        locked_window_means(skew, lock, window)


def test_unlocked_nan_is_not_read():
    means, _ = locked_window_means([1.0, 3.0, float("nan")], [True, True, False], 2)
    np.testing.assert_allclose(means, [2.0])


def test_lock_falls_counts_falls_not_rises():
    np.testing.assert_array_equal(lock_falls(np.array([True, False, False, True, True, False])), [0, 4])
    np.testing.assert_array_equal(lock_falls(np.array([False, True, True])), [])
    with pytest.raises(ModelError):
        lock_falls(np.array([1, 0]))


def test_ramp_skew_inside_limit_at_slow_corner():
    result = temperature_ramp(plant("ss", 600))
    assert result.start_locked and result.losses == 0 and result.loss_temps_c == ()
    assert result.windows == result.ck_cycles // CK_PER_LOGIC - 3
    assert -60 < result.skew_low_ps < 0 < result.skew_high_ps < 60
    assert result.code_high - result.code_low > 10


@pytest.mark.parametrize("start, stop", [(-40.0, 105.0), (105.0, -40.0)])
def test_ramp_without_drift_gives_the_dither_mean(start, stop):
    params = plant("tt", 600, coeff=0.0, offset_ps=9.0)
    code = params.crossing_code()
    result = temperature_ramp(params, start, stop, rate_c_per_ms=400.0)
    table = params.forward_delay_table()
    expected = (table[code] + table[code + 1]) / 2 - params.period_ps
    assert result.losses == 0 and result.code_low == result.code_high == code
    assert result.skew_low_ps == pytest.approx(expected)
    assert result.skew_high_ps == pytest.approx(expected)


def test_ramp_skew_carries_offset_sign():
    plain = temperature_ramp(plant("tt", 600), -40, -20)
    late = temperature_ramp(plant("tt", 600, offset_ps=30.0), -40, -20)
    lowest, highest = 30 * (1 + TEMP_COEFF * (-40 - 27)), 30 * (1 + TEMP_COEFF * (-20 - 27))
    for shift in (late.skew_low_ps - plain.skew_low_ps, late.skew_high_ps - plain.skew_high_ps):
        assert lowest - 0.01 <= shift <= highest + 0.01


@pytest.mark.parametrize("update_k", [3, 7])
def test_ramp_loses_lock_and_takes_no_skew_after_it(update_k):
    result = temperature_ramp(runaway_plant(), 105.0, -40.0, rate_c_per_ms=200.0, update_k=update_k)
    trace = result.trace
    assert result.start_locked
    assert result.losses == 1
    assert 8.0 < result.loss_temps_c[0] < 13.0
    fall = int(lock_falls(np.append(trace.lock, trace.controller.lock))[0])
    assert trace.center[fall + 1] == GUARD_LOW - 1

    means, starts = locked_window_means(trace.skew_ps, trace.lock, 4)
    assert result.windows == means.size == fall - 2
    assert starts[-1] + 4 == fall + 1
    # The locked windows stay within about a fine step, which the line's
    # growth stretches to 33 ps by the loss
    assert -40.0 < result.skew_low_ps < 0.0 < result.skew_high_ps < 40.0
    every = np.convolve(trace.skew_ps, np.ones(4) / 4, mode="valid")
    assert every.max() > 150.0


def test_ramp_directions_mirror():
    down = temperature_ramp(runaway_plant(), 105.0, -40.0, rate_c_per_ms=200.0, update_k=3)
    up = temperature_ramp(runaway_plant(mirror=True), -40.0, 105.0, rate_c_per_ms=200.0, update_k=3)
    assert up.losses == down.losses == 1
    assert up.loss_temps_c[0] == pytest.approx(65.0 - down.loss_temps_c[0])
    assert up.loss_temps_c[0] > 50.0
    assert up.windows == down.windows
    assert up.skew_low_ps == pytest.approx(down.skew_low_ps)
    assert up.skew_high_ps == pytest.approx(down.skew_high_ps)


@pytest.mark.parametrize("mirror, start, stop", [(False, -40.0, 105.0), (True, 105.0, -40.0)])
def test_failed_first_lock_counts_one_loss(mirror, start, stop):
    params = runaway_plant(mirror)
    assert params.crossing_code(temp_c=start) < GUARD_LOW
    result = temperature_ramp(params, start, stop, rate_c_per_ms=200.0)
    assert not result.start_locked and result.start_search_fail
    assert result.losses == 1 and result.loss_temps_c == (start,)
    assert result.windows == 0 and result.skew_low_ps is None and result.skew_high_ps is None


@pytest.mark.parametrize("changes", [dict(stop_c=-40.0), dict(rate_c_per_ms=0.0), dict(window_ck=12)])
def test_ramp_refuses_bad_settings(changes):
    settings = dict(start_c=-40.0, stop_c=105.0) | changes
    with pytest.raises(ModelError):
        temperature_ramp(plant("tt", 600), **settings)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

class Fake:
    def __init__(self, **fields):
        self.__dict__.update(fields)


def fake_ramp_result(low, high, losses):
    return Fake(start_locked=True, start_search_fail=False, losses=losses, loss_temps_c=(20.0,) * losses,
                windows=100, skew_low_ps=low, skew_high_ps=high, code_low=30, code_high=60)


@pytest.mark.parametrize("order", [0, 1])
def test_bench_picks_worst_in_either_order(monkeypatch, order):
    ramps = {(-40.0, 3): (-20.0, 25.0, 0), (-40.0, 7): (-35.0, 15.0, 1),
             (105.0, 3): (-12.0, 31.0, 0), (105.0, 7): (-5.0, 10.0, 2)}
    if order:
        ramps = {(105.0 if start < 0 else -40.0, update_k): value for (start, update_k), value in ramps.items()}
    calls = []

    def fake_ramp(params, start, stop, update_k):
        calls.append((start, stop, update_k))
        return fake_ramp_result(*ramps[start, update_k])

    monkeypatch.setattr(model_bench, "lock_from_reset",
                        lambda params, temp_c=None: Fake(locked=True, lock_ck_cycles=300, lock_code=40,
                                                         search_fail=False, end_of_line=False))
    monkeypatch.setattr(model_bench, "random_starts", lambda params, count, seed: (order, 0))
    monkeypatch.setattr(model_bench, "temperature_ramp", fake_ramp)
    monkeypatch.setattr(model_bench, "restore_settle",
                        lambda params, steps, update_k: Fake(settle_ck_cycles=96 if steps < 0 else 128))
    figures = model_bench.bench_figures(plant("tt", 600))
    assert sorted(calls) == [(-40.0, 105.0, 3), (-40.0, 105.0, 7), (105.0, -40.0, 3), (105.0, -40.0, 7)]
    assert figures["lock_cycles"] == 300
    assert figures["false_locks"] == order
    assert figures["ramp_skew_low_ps"] == -35.0
    assert figures["ramp_skew_high_ps"] == 31.0
    assert figures["ramp_lock_losses"] == 3
    up, down = ("up", "down") if order == 0 else ("down", "up")
    assert figures[f"ramp_{up}_k7_skew_low_ps"] == -35.0
    assert figures[f"ramp_{down}_k3_skew_high_ps"] == 31.0
    assert figures[f"ramp_{down}_k7_losses"] == 2
    assert figures["settle_from_above_cycles"] == 128


def test_bench_counts_a_ramp_that_loses_lock():
    params = dip_plant()
    assert params.crossing_code(temp_c=27.0) < GUARD_LOW
    figures = model_bench.ramp_figures(params)
    assert figures["ramp_lock_losses"] == 4
    for name in ("ramp_up_k3", "ramp_up_k7", "ramp_down_k3", "ramp_down_k7"):
        assert figures[f"{name}_losses"] == 1
        assert 12.0 < figures[f"{name}_first_loss_c"] < 42.0
        assert figures[f"{name}_code_low"] < GUARD_LOW
    assert figures["ramp_up_k3_first_loss_c"] < 27.0 < figures["ramp_down_k3_first_loss_c"]

    # The mismatch peaks at 200 ps after the loss, so skew read from an
    # unlocked window would show
    assert -60.0 < figures["ramp_skew_low_ps"] < 0.0 < figures["ramp_skew_high_ps"] < 60.0


def test_bench_counts_failed_first_locks(monkeypatch):
    monkeypatch.setattr(model_bench, "temperature_ramp",
                        lambda *arguments, **settings: temperature_ramp(*arguments, rate_c_per_ms=200.0, **settings))
    figures = model_bench.ramp_figures(runaway_plant())
    assert figures["ramp_lock_losses"] == 4
    assert figures["ramp_up_k3_losses"] == figures["ramp_up_k7_losses"] == 1
    assert figures["ramp_up_k3_first_loss_c"] == -40.0
    assert "ramp_up_k3_skew_low_ps" not in figures and "ramp_up_k3_code_low" not in figures
    assert figures["ramp_down_k3_losses"] == 1 and figures["ramp_down_k3_skew_high_ps"] < 30.0
    assert "ramp_skew_low_ps" not in figures and "ramp_skew_high_ps" not in figures


def test_bench_without_ramp_figures_when_a_ramp_raises(monkeypatch):
    def broken(params, start, stop, update_k):
        if start > 0 and update_k == 7:
            raise dll_model.ModelError("skew is not finite in a locked window")
        return fake_ramp_result(-10.0, 10.0, 0)

    monkeypatch.setattr(model_bench, "temperature_ramp", broken)
    figures = model_bench.ramp_figures(plant("tt", 600))
    assert "ramp_lock_losses" not in figures and "ramp_skew_low_ps" not in figures
    assert figures["ramp_up_k7_losses"] == 0


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_bench_prints_lock_from_reset_at_each_temperature(corner):
    params = plant(corner, 600)
    figures = model_bench.reset_figures(params)
    for temp, name in ((-40.0, "m40c"), (27.0, "27c"), (105.0, "105c")):
        result = lock_from_reset(params, temp_c=temp)
        assert figures[f"reset_{name}_search_fail"] == 0
        assert figures[f"reset_{name}_lock_code"] == result.lock_code == params.crossing_code(temp_c=temp)
        assert figures[f"reset_{name}_lock_cycles"] == result.lock_ck_cycles
        assert figures[f"reset_{name}_end_of_line"] == 0
        low, high = params.line_spare_steps(temp_c=temp)
        assert figures[f"reset_{name}_spare_low_steps"] == low and figures[f"reset_{name}_spare_high_steps"] == high
    assert figures["reset_m40c_lock_code"] > figures["reset_27c_lock_code"] > figures["reset_105c_lock_code"]
    assert figures["reset_m40c_spare_low_steps"] > figures["reset_105c_spare_low_steps"]


def test_bench_prints_the_spare_and_end_of_line_when_cold():
    params = line_with_spare(1.8)
    figures = model_bench.reset_figures(params)
    for name in ("m40c", "27c", "105c"):
        assert figures[f"reset_{name}_spare_low_steps"] == pytest.approx(1.8)
        assert figures[f"reset_{name}_end_of_line"] == 1


def test_bench_prints_search_fail_when_cold():
    figures = model_bench.reset_figures(runaway_plant())
    assert figures["reset_m40c_search_fail"] == 1
    assert "reset_m40c_lock_code" not in figures and "reset_m40c_lock_cycles" not in figures
    assert figures["reset_m40c_crossing_code"] == 1
    assert figures["reset_105c_search_fail"] == 0 and figures["reset_105c_lock_code"] == 27


def test_bench_without_lock_prints_no_lock_figures():
    params = replace(plant("tt", 600), table_ps=tuple(np.full(256, 5000.0)), drift_temp_c=(), drift_table_ps=(),
                     drift_offset_ps=())
    figures = model_bench.bench_figures(params)
    assert figures["locked"] == 0
    assert "lock_cycles" not in figures and "ramp_skew_low_ps" not in figures
    assert "reset_27c_spare_low_steps" not in figures and "reset_27c_end_of_line" not in figures
    assert figures["false_locks"] == 64
    assert figures["ramp_lock_losses"] == 4


def run_bench(*arguments, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py"), *arguments],
                          capture_output=True, text=True, env=environment, timeout=300)


def test_bench_command_prints_figures(tmp_path):
    path = tmp_path / "params.json"
    params = plant("ss", 600)
    params.to_json(path)
    run = run_bench("--params", str(path))
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    segment = params.crossing_code() // 16 + 1
    assert int(figures["lock_cycles"]) == CK_PER_LOGIC * (2 + 8 + segment + 2 + 4 * 2)
    assert int(figures["false_locks"]) == 0
    assert float(figures["ramp_skew_low_ps"]) < 0 < float(figures["ramp_skew_high_ps"])
    assert int(figures["ramp_lock_losses"]) == 0
    assert int(figures["reset_m40c_lock_code"]) == params.crossing_code(temp_c=-40.0)
    assert int(figures["reset_105c_search_fail"]) == 0
    assert int(figures["settle_from_below_cycles"]) == restore_settle(params, -5, update_k=0).settle_ck_cycles
    assert float(figures["cpu_seconds"]) > 0


def test_bench_without_signoff_or_params_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = run_bench(environment=environment)
    assert run.returncode != 0
    assert run.stdout == ""


def test_bench_with_garbled_params_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"period_ps": 1666.7}))
    run = run_bench("--params", str(path))
    assert run.returncode != 0
    assert run.stdout == ""


# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

def test_fast_line_at_400_mhz_locks():
    params = plant("ff", 400)
    faster = replace(params, table_ps=tuple(np.array(params.table_ps) * 0.99))
    assert lock_from_reset(faster).locked
