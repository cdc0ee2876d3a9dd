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
from controller import CK_PER_LOGIC, GUARD_LOW, LOL_RUN, Controller, State  # noqa: E402
from dll_model import (Params, lock_from_reset, random_starts, restore_settle, run_loop,  # noqa: E402
                       temperature_ramp)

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


def test_crossing_in_first_segment_fails():
    params = plant_with_crossing(8)
    assert params.crossing_code() == 8
    result = lock_from_reset(params)
    assert not result.locked and result.search_fail


def test_crossing_above_last_bound_fails():
    params = plant_with_crossing(245)
    assert params.crossing_code() == 245
    assert lock_from_reset(params).search_fail


def test_no_crossing_fails():
    assert lock_from_reset(plant("tt", 200)).search_fail


@pytest.mark.parametrize("code", [27, 223, 224, 239])
def test_crossings_near_the_ends_lock(code):
    result = lock_from_reset(plant_with_crossing(code))
    assert result.locked and result.lock_code == code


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
    # First pair judged 3 cycles after restore, then a dropped pair and a
    # fresh pair, 4 cycles, for every further move.
    assert result.settle_ck_cycles == CK_PER_LOGIC * (4 * abs(offset) - 1)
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
def test_update_interval_sets_move_rate(update_k):
    params = plant("tt", 600)
    controller = Controller(update_k=update_k)
    controller.restore(params.crossing_code() - 3)
    pairs = 1 << update_k
    trace = run_loop(params, controller, 3 + 3 * 2 * (pairs + 1) + 2 * pairs)
    moves = np.flatnonzero(np.diff(trace.center)) + 1
    assert moves.size == 3
    assert moves[0] == 3
    np.testing.assert_array_equal(np.diff(moves), 2 * (pairs + 1))


def test_large_drift_raises_loss_of_lock():
    params = plant("tt", 600)
    controller = locked_controller(params, update_k=0)
    run_loop(params, controller, 200, temp_start_c=params.temp_ref_c + 78)
    assert controller.lol and not controller.lock
    assert controller.state == State.TRACK


def test_loss_of_lock_with_auto_relock_searches_again():
    params = plant("tt", 600)
    controller = locked_controller(params, update_k=0)
    controller.auto_relock = True
    run_loop(params, controller, 200, temp_start_c=params.temp_ref_c + 78)
    assert controller.lol
    assert controller.lock
    assert controller.center == params.crossing_code(temp_c=params.temp_ref_c + 78)


def test_guard_band_raises_loss_of_lock():
    base = plant_with_crossing(20)
    table = base.loop_delay_table()
    hot = 57.0
    params = replace(base, drift_temp_c=(hot,), drift_table_ps=(tuple(table * (1 + TEMP_COEFF * (hot - 27))),),
                     drift_offset_ps=(0.0,))
    controller = locked_controller(params, update_k=0)
    trace = run_loop(params, controller, 300, temp_start_c=hot)
    first = int(np.argmax(trace.lol))
    assert trace.lol[first]
    assert trace.center[first] == GUARD_LOW - 1
    assert np.count_nonzero(np.diff(trace.center[:first + 1])) < LOL_RUN


# ----------------------------------------------------------------------
# Temperature ramp
# ----------------------------------------------------------------------

def test_ramp_skew_inside_limit_at_slow_corner():
    result = temperature_ramp(plant("ss", 600))
    assert not result.loss_of_lock
    assert -60 < result.skew_low_ps < 0 < result.skew_high_ps < 60
    assert result.code_high - result.code_low > 10


def test_ramp_without_drift_holds_its_code():
    params = plant("tt", 600, coeff=0.0)
    result = temperature_ramp(params, -40, 105)
    assert result.code_high - result.code_low <= 1


def test_ramp_skew_carries_offset_sign():
    plain = temperature_ramp(plant("tt", 600), -40, -20)
    late = temperature_ramp(plant("tt", 600, offset_ps=30.0), -40, -20)
    lowest, highest = 30 * (1 + TEMP_COEFF * (-40 - 27)), 30 * (1 + TEMP_COEFF * (-20 - 27))
    for shift in (late.skew_low_ps - plain.skew_low_ps, late.skew_high_ps - plain.skew_high_ps):
        assert lowest - 0.01 <= shift <= highest + 0.01


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

class Fake:
    def __init__(self, **fields):
        self.__dict__.update(fields)


@pytest.mark.parametrize("order", [0, 1])
def test_bench_picks_worst_in_either_order(monkeypatch, order):
    lows = [-20.0, -35.0] if order == 0 else [-35.0, -20.0]
    highs = [25.0, 15.0] if order == 0 else [15.0, 25.0]
    ramps = iter(range(2))

    def fake_ramp(params, start, stop, update_k):
        index = next(ramps)
        return Fake(skew_low_ps=lows[index], skew_high_ps=highs[index], loss_of_lock=False)

    monkeypatch.setattr(model_bench, "lock_from_reset",
                        lambda params: Fake(locked=True, lock_ck_cycles=300, lock_code=40, search_fail=False))
    monkeypatch.setattr(model_bench, "random_starts", lambda params, count, seed: (order, 0))
    monkeypatch.setattr(model_bench, "temperature_ramp", fake_ramp)
    monkeypatch.setattr(model_bench, "restore_settle",
                        lambda params, steps, update_k: Fake(settle_ck_cycles=96 if steps < 0 else 128))
    figures = model_bench.bench_figures(plant("tt", 600))
    assert figures["lock_cycles"] == 300
    assert figures["false_locks"] == order
    assert figures["ramp_skew_low_ps"] == -35.0
    assert figures["ramp_skew_high_ps"] == 25.0
    assert figures["settle_from_above_cycles"] == 128


def test_bench_without_lock_prints_no_lock_figures():
    params = replace(plant("tt", 600), table_ps=tuple(np.full(256, 5000.0)), drift_temp_c=(), drift_table_ps=(),
                     drift_offset_ps=())
    figures = model_bench.bench_figures(params)
    assert figures["locked"] == 0
    assert "lock_cycles" not in figures and "ramp_skew_low_ps" not in figures
    assert figures["false_locks"] == 64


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
    assert int(figures["settle_from_below_cycles"]) == 152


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
