# ======================================================================
# test_model.py  phase-domain loop model and its bench
# ======================================================================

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

CORNERS = ["tt_1p20V_27C", "ss_1p14V_105C", "ff_1p26V_m40C"]
FREQUENCIES = [400, 600]


def locked_controller(params, update_k=3):
    controller = Controller(update_k=update_k)
    run_loop(params, controller, 256, stop_at_lock=True)
    assert controller.lock
    return controller


# ----------------------------------------------------------------------
# Quantised line
# ----------------------------------------------------------------------

def test_budget_line_at_typical():
    params = Params.from_budget("tt_1p20V_27C", 600)
    table = params.loop_delay_table()
    assert params.period_ps == pytest.approx(1666.667, abs=0.001)
    assert table[0] == pytest.approx(610.0)
    assert table[1] - table[0] == pytest.approx(15.0)
    assert table[8] - table[0] == pytest.approx(120.0)
    assert table[255] == pytest.approx(610.0 + 31 * 120 + 7 * 15)


@pytest.mark.parametrize("corner, d0, coarse", [("ss", 1020.0, 190.0), ("ff", 400.0, 75.0)])
def test_budget_slow_and_fast(corner, d0, coarse):
    table = Params.from_budget(corner, 400).loop_delay_table()
    assert table[0] == pytest.approx(d0)
    assert table[16] - table[8] == pytest.approx(coarse)


def test_nonuniform_stages_and_nonlinear_fine():
    coarse = [100.0 + 10 * i for i in range(32)]
    fine = [0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 0.9]
    params = Params(period_ps=2000, d0_ps=500, coarse_ps=coarse, fine_fraction=fine)
    table = params.loop_delay_table()
    assert table[3 * 8] == pytest.approx(500 + 100 + 110 + 120)
    assert table[3 * 8 + 1] - table[3 * 8] == pytest.approx(0.2 * 130)
    assert table[3 * 8 + 6] - table[3 * 8] == pytest.approx(0.8 * 130)


def test_forward_delay_adds_offset():
    params = replace(Params.from_budget("tt", 600), offset_ps=12.0)
    np.testing.assert_allclose(params.forward_delay_table() - params.loop_delay_table(), 12.0)


def test_temperature_and_supply_scale_delays():
    params = Params.from_budget("tt", 600)
    hot = params.loop_delay_table(temp_c=params.temp_ref_c + 100)
    low = params.loop_delay_table(vdd_v=params.vdd_ref_v - 0.1)
    base = params.loop_delay_table()
    np.testing.assert_allclose(hot / base, 1 + 100 * params.temp_coeff_per_c)
    np.testing.assert_allclose(low / base, 1 - 0.1 * params.supply_coeff_per_v)
    assert hot[0] > base[0] and low[0] > base[0]


def test_json_round_trip(tmp_path):
    params = replace(Params.from_budget("ss", 400), offset_ps=-7.5, pd_offset_ps=3.0)
    path = tmp_path / "params.json"
    params.to_json(path)
    assert Params.from_json(path) == params


@pytest.mark.parametrize("text", ["{", "[1, 2]", '{"period_ps": 1}', '{"colour": 1}',
                                  '{"period_ps": 1666, "d0_ps": 600, "coarse_ps": [100, 100]}',
                                  '{"period_ps": NaN, "d0_ps": 600, "coarse_ps": [100]}'])
def test_bad_json_raises(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        Params.from_json(path)


def test_missing_json_raises(tmp_path):
    with pytest.raises(ValueError):
        Params.from_json(tmp_path / "none.json")


def test_unknown_corner_raises():
    with pytest.raises(ValueError):
        Params.from_budget("nokit_1p20V_27C", 600)


# ----------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------

def test_detector_late_and_early():
    params = Params.from_budget("tt", 500)
    assert params.detector(2010.0) == 1
    assert params.detector(1990.0) == 0
    assert params.detector(990.0) == 1
    assert params.detector(1010.0) == 0


def test_detector_offset_moves_lock_point():
    params = replace(Params.from_budget("tt", 500), pd_offset_ps=20.0)
    assert params.detector(2010.0) == 0
    assert params.detector(2030.0) == 1


# ----------------------------------------------------------------------
# Lock from reset
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fck", FREQUENCIES)
def test_lock_within_512_cycles_never_harmonic(corner, fck):
    params = Params.from_budget(corner, fck)
    result = lock_from_reset(params)
    assert result.locked
    assert result.lock_ck_cycles <= 512
    assert not result.harmonic and not result.end_of_line
    assert result.lock_code == params.crossing_code()
    table = params.loop_delay_table()
    assert table[result.lock_code] < params.period_ps <= table[result.lock_code + 1]


@pytest.mark.parametrize("corner", CORNERS)
def test_lock_time_follows_decision_latency(corner):
    params = Params.from_budget(corner, 600)
    segment = params.crossing_code() // 16 + 1
    result = lock_from_reset(params)
    edges = (dll_model.RESET_SYNC_CYCLES + dll_model.STARTUP_CYCLES + segment + 2 + 4 * 2)
    assert result.lock_ck_cycles == CK_PER_LOGIC * edges


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fck", FREQUENCIES)
def test_random_starts_give_no_false_lock(corner, fck):
    assert random_starts(Params.from_budget(corner, fck), 64, seed=1) == (0, 0)


def test_restore_near_a_harmonic_is_counted_harmonic():
    params = Params.from_budget("ss", 600)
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
    base = Params.from_budget("tt", 250)
    return replace(base, d0_ps=base.period_ps - 15.0 * code - 7.0)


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
    params = Params.from_budget("tt", 200)
    assert lock_from_reset(params).search_fail


@pytest.mark.parametrize("code", [27, 223])
def test_crossings_near_the_ends_lock(code):
    result = lock_from_reset(plant_with_crossing(code))
    assert result.locked and result.lock_code == code


@pytest.mark.parametrize("code", [224, 239])
def test_crossing_below_the_top_bound_locks(code):
    result = lock_from_reset(plant_with_crossing(code))
    assert result.locked and result.lock_code == code


# ----------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("offset", [-5, 5])
def test_restore_settles_without_cycling(corner, offset):
    params = Params.from_budget(corner, 600)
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


def test_alternation_holds_each_code_16_of_32():
    params = Params.from_budget("ss", 600)
    controller = locked_controller(params)
    trace = run_loop(params, controller, 200)
    assert np.all(trace.center == trace.center[0])
    per_ck = np.repeat(trace.code, CK_PER_LOGIC)
    low = (per_ck == trace.center[0]).astype(int)
    high = (per_ck == trace.center[0] + 1).astype(int)
    assert np.all(low + high == 1)
    windows_low = np.convolve(low, np.ones(32, dtype=int), mode="valid")
    assert np.all(windows_low == 16)


@pytest.mark.parametrize("update_k", [0, 3, 7])
def test_update_interval_sets_move_rate(update_k):
    params = Params.from_budget("tt", 600)
    lock_code = params.crossing_code()
    controller = Controller(update_k=update_k)
    controller.restore(lock_code - 3)
    pairs = 1 << update_k
    trace = run_loop(params, controller, 3 + 3 * 2 * (pairs + 1) + 2 * pairs)
    moves = np.flatnonzero(np.diff(trace.center)) + 1
    assert moves.size == 3
    assert moves[0] == 3
    np.testing.assert_array_equal(np.diff(moves), 2 * (pairs + 1))


def test_large_drift_raises_loss_of_lock():
    params = Params.from_budget("tt", 600)
    controller = locked_controller(params, update_k=0)
    run_loop(params, controller, 200, temp_start_c=params.temp_ref_c + 80)
    assert controller.lol and not controller.lock
    assert controller.state == State.TRACK


def test_loss_of_lock_with_auto_relock_searches_again():
    params = Params.from_budget("tt", 600)
    controller = locked_controller(params, update_k=0)
    controller.auto_relock = True
    run_loop(params, controller, 200, temp_start_c=params.temp_ref_c + 80)
    assert controller.lol
    assert controller.lock
    assert controller.center == params.crossing_code(temp_c=params.temp_ref_c + 80)


def test_guard_band_raises_loss_of_lock():
    params = plant_with_crossing(20)
    controller = locked_controller(params, update_k=0)
    trace = run_loop(params, controller, 300, temp_start_c=params.temp_ref_c + 30)
    first = int(np.argmax(trace.lol))
    assert trace.lol[first]
    assert trace.center[first] == GUARD_LOW - 1
    assert np.count_nonzero(np.diff(trace.center[:first + 1])) < LOL_RUN


# ----------------------------------------------------------------------
# Temperature ramp
# ----------------------------------------------------------------------

def test_ramp_skew_inside_limit_at_slow_corner():
    result = temperature_ramp(Params.from_budget("ss", 600))
    assert not result.loss_of_lock
    assert -60 < result.skew_low_ps < 0 < result.skew_high_ps < 60
    assert result.code_high - result.code_low > 10


def test_ramp_skew_carries_offset_sign():
    params = Params.from_budget("tt", 600)
    plain = temperature_ramp(params, -40, -20)
    late = temperature_ramp(replace(params, offset_ps=30.0), -40, -20)
    lowest, highest = 30 * params.scale(-40), 30 * params.scale(-20)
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
    cycles = [300, 200] if order == 0 else [200, 300]
    lows = [-20.0, -35.0] if order == 0 else [-35.0, -20.0]
    highs = [25.0, 15.0] if order == 0 else [15.0, 25.0]
    settles = {-5: 96, 5: 128} if order == 0 else {-5: 128, 5: 96}
    calls = iter(range(2))
    ramp_calls = iter([0, 0, 1, 1])

    def fake_lock(params):
        index = next(calls)
        return Fake(locked=True, lock_ck_cycles=cycles[index], lock_code=40 + index)

    def fake_ramp(params, update_k):
        index = next(ramp_calls)
        return Fake(skew_low_ps=lows[index], skew_high_ps=highs[index], loss_of_lock=False)

    monkeypatch.setattr(model_bench, "lock_from_reset", fake_lock)
    monkeypatch.setattr(model_bench, "random_starts", lambda params, count, seed: (order, 0))
    monkeypatch.setattr(model_bench, "temperature_ramp", fake_ramp)
    monkeypatch.setattr(model_bench, "restore_settle",
                        lambda params, steps, update_k: Fake(settle_ck_cycles=settles[steps]))
    figures = model_bench.bench_figures(Params.from_budget("tt", 600))
    assert figures["lock_cycles"] == 300
    assert figures["false_locks"] == 2 * order
    assert figures["ramp_skew_low_ps"] == -35.0
    assert figures["ramp_skew_high_ps"] == 25.0
    assert figures["settle_cycles"] == 128


def test_bench_command_prints_figures():
    environment = dict(os.environ, SIGNOFF_CORNER="ss_1p14V_105C")
    run = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")],
                         capture_output=True, text=True, env=environment, timeout=120)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert int(figures["lock_cycles"]) == 192
    assert int(figures["false_locks"]) == 0
    assert float(figures["ramp_skew_low_ps"]) < 0 < float(figures["ramp_skew_high_ps"])
    assert int(figures["settle_cycles"]) == 152


def test_bench_without_corner_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CORNER"}
    run = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")],
                         capture_output=True, text=True, env=environment, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""


def test_bench_with_unlockable_line_fails(tmp_path):
    path = tmp_path / "params.json"
    replace(Params.from_budget("tt", 600), d0_ps=5000.0).to_json(path)
    run = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py"),
                          "--params", str(path)], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "lock" in run.stderr


# ----------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------

def test_fast_line_at_400_mhz_locks():
    params = Params.from_budget("ff_1p26V_m40C", 400)
    faster = replace(params, d0_ps=params.d0_ps * 0.99,
                     coarse_ps=tuple(delay * 0.99 for delay in params.coarse_ps))
    assert lock_from_reset(faster).locked
