# ======================================================================
# test_tracking.py  Slew, loss of lock and guard band of the controller
# ======================================================================

import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402
from controller import (C_MAX, CK_PER_LOGIC, GUARD_HIGH, GUARD_LOW, LOCK_HIGH, LOCK_LOW,  # noqa: E402
                        LOL_INVERTED, LOL_SLEW, Controller, State)
from plant import (PlantError, Ramp, Switch, corner_plant, crossing_plant, first_rise,  # noqa: E402
                   inverted_codes, inverted_pair_probability, inverted_trip_per_pair, line_plant, lock_code,
                   ramp_shift, run_schedule, run_trip_rate, skew_settle_ck)

LOL_LIMIT_CK    = 256
RELOCK_LIMIT_CK = 512
SKEW_LIMIT_FS   = 40000
SETTLE_LIMIT_CK = 512
PHASES          = 16


def lock_tick(plant, update_k=3):
    trace = run_schedule([plant], 128, update_k)
    tick = first_rise(trace.lock)
    assert tick is not None
    return tick


def held_plants():
    late = line_plant(400, 100.0, 10.0, 1.0, 27.0, 1.20)
    early = line_plant(400, 1300.0, 5.0, 1.0, 27.0, 1.20)
    assert set(late.reads()) == {1} and set(early.reads()) == {0}
    return late, early


def step(controller, read, cycles):
    for _ in range(cycles):
        controller.edge(read(controller.code))


# ----------------------------------------------------------------------
# Plants and schedules
# ----------------------------------------------------------------------

def test_detector_reads_late_just_past_one_period():
    plant = corner_plant("tt", 600)
    past = plant.period_fs + plant.offset_fs - plant.delays_fs[0]
    assert plant.read(0, past + 1) == 1
    assert plant.read(0, past - 1) == 0


@pytest.mark.parametrize("duty, expected", [(0.488, 0), (0.512, 1)])
def test_duty_moves_the_half_period_point(duty, expected):
    plant = corner_plant("tt", 600, duty=duty)
    assert plant.high_fs == round(duty * 1666667)
    # Phase 820 ps lies between 48.8 and 51.2 % of the period
    shift = 820000 + plant.offset_fs - plant.delays_fs[0]
    assert plant.read(0, shift) == expected


def test_bad_duty_fails():
    with pytest.raises(PlantError):
        corner_plant("tt", 600, duty=1.0)


@pytest.mark.parametrize("start, stop, elapsed, expected", [
    (0, 185000, -3, 0), (0, 185000, 0, 0), (0, 185000, 7, 86333), (0, 185000, 15, 185000),
    (0, 185000, 40, 185000), (185000, 0, 7, 98667), (0, -90000, 1, -6000)])
def test_ramp_shift_truncates_towards_zero(start, stop, elapsed, expected):
    assert ramp_shift(start, stop, elapsed, 15) == expected


def test_switch_acts_on_the_reads_of_its_own_tick():
    plant = corner_plant("tt", 600)
    late, _ = held_plants()
    tick = lock_tick(plant) + 20
    trace = run_schedule([plant, late], tick + 1, events=[Switch(tick, 1)])
    controller = Controller()
    for index in range(tick + 1):
        controller.edge((plant if index < tick else late).read(controller.code))
    assert controller.sync == 1 and trace.controller.sync == 1
    assert trace.controller.code == controller.code


def test_event_in_the_past_fails():
    plant = corner_plant("tt", 600)
    with pytest.raises(PlantError):
        run_schedule([plant], 40, events=[Switch(-1, 0)])


def test_schedule_noise_is_seeded_and_flips_reads():
    plant = crossing_plant(60, "tt", 600)
    clean = run_schedule([plant], 400)
    noisy = run_schedule([plant], 400, sigma_fs=round(plant.fine_ps * 500), seed=5)
    again = run_schedule([plant], 400, sigma_fs=round(plant.fine_ps * 500), seed=5)
    assert noisy.code == again.code and noisy.code != clean.code
    assert set(clean.center[-200:]) == {60} and len(set(noisy.center[-200:])) > 1


@pytest.mark.parametrize("sigma_fs", [-1, float("nan"), float("inf")])
def test_schedule_refuses_bad_noise(sigma_fs):
    with pytest.raises(PlantError):
        run_schedule([corner_plant("tt", 600)], 40, sigma_fs=sigma_fs)


@pytest.mark.parametrize("skews, expected", [([50000, 0, -50000, 0], 32), ([0, -50000, 0, 50000], 40),
                                             ([40000, -40000, 0], 0), ([0, 0, 40001], 32)])
def test_skew_settle_known_answers(skews, expected):
    assert skew_settle_ck(skews, 40000) == expected


@pytest.mark.parametrize("skews, limit", [([], 40000), ([0, 1], 0)])
def test_skew_settle_refuses_bad_input(skews, limit):
    with pytest.raises(PlantError):
        skew_settle_ck(skews, limit)


def test_first_rise_after_a_tick():
    levels = [False, True, True, False, False, True]
    assert first_rise(levels) == 2
    assert first_rise(levels, 2) == 6
    assert first_rise([False, False]) is None


# ----------------------------------------------------------------------
# Trip rate of the inverted-split rule under detector noise
# ----------------------------------------------------------------------

def test_pair_probability_known_answer():
    # Half a fine step rms, lock point midway: each code flips with Q(1)
    q1 = 0.5 * math.erfc(1 / math.sqrt(2))
    assert inverted_pair_probability(0.5, 0.5) == pytest.approx(q1 * q1, rel=1e-12)
    assert inverted_pair_probability(0.5, 0.5) == pytest.approx(0.025171, rel=1e-4)
    # One code below the split c + 1 is nearly always early
    q3 = 0.5 * math.erfc(3 / math.sqrt(2))
    assert inverted_pair_probability(0.5, 0.5, -1) == pytest.approx(q3 * (1 - q1), rel=1e-12)


def test_pair_probability_matches_the_plant_detector():
    plant = crossing_plant(60, "tt", 600)
    rng = random.Random(3)
    sigma_fs = plant.fine_ps / 2 * 1000
    pairs = 40000
    inverted = 0
    for _ in range(pairs):
        low = plant.read(60, round(rng.gauss(0.0, sigma_fs)))
        high = plant.read(61, round(rng.gauss(0.0, sigma_fs)))
        inverted += low == 1 and high == 0
    expected = inverted_pair_probability(0.5, 0.5)
    assert abs(inverted / pairs - expected) < 4 * math.sqrt(expected / pairs)


@pytest.mark.parametrize("probability, length, expected", [(0.5, 1, 0.5), (0.5, 2, 1 / 6), (0.0, 12, 0.0),
                                                           (1.0, 3, 1 / 3)])
def test_run_trip_rate_known_answers(probability, length, expected):
    assert run_trip_rate(probability, length) == pytest.approx(expected, rel=1e-12)


def test_run_trip_rate_is_the_chain_stationary_rate():
    probability, length = 0.3, 5
    state = [1.0] + [0.0] * (length - 1)
    trips = 0.0
    for _ in range(4000):
        new = [0.0] * length
        trips = state[-1] * probability
        for index, weight in enumerate(state):
            new[0] += weight * (1 - probability)
            if index + 1 < length:
                new[index + 1] += weight * probability
        new[0] += trips
        state = new
    assert run_trip_rate(probability, length) == pytest.approx(trips, rel=1e-9)


def test_trip_rate_of_twelve_against_four_in_a_row():
    probability = inverted_pair_probability(0.5, 0.5)
    assert run_trip_rate(probability, 4) > 1e-7
    assert run_trip_rate(probability, LOL_INVERTED) < 1e-12


def test_trip_rate_takes_the_worst_placement_and_position():
    rate = inverted_trip_per_pair(7.5, 15.0)
    assert rate == pytest.approx(run_trip_rate(inverted_pair_probability(0.5, 0.5)), rel=1e-12)
    assert inverted_trip_per_pair(7.5, 15.0, positions=(-1, 0)) == inverted_trip_per_pair(7.5, 15.0, positions=(0, -1))
    assert inverted_trip_per_pair(7.5, 15.0, positions=(-1,)) < rate
    # Twice the noise is far worse, and the rate follows sigma over the step
    assert inverted_trip_per_pair(15.0, 15.0) > 1e3 * rate
    assert inverted_trip_per_pair(3.75, 7.5) == pytest.approx(rate, rel=1e-12)


@pytest.mark.parametrize("sigma, fine", [(0.0, 15.0), (-1.0, 15.0), (7.5, 0.0), (float("nan"), 15.0),
                                         (7.5, float("inf"))])
def test_trip_rate_refuses_bad_input(sigma, fine):
    with pytest.raises(PlantError):
        inverted_trip_per_pair(sigma, fine)


def test_run_trip_rate_refuses_bad_input():
    with pytest.raises(PlantError):
        run_trip_rate(1.5)
    with pytest.raises(PlantError):
        run_trip_rate(0.5, 0)


def test_bench_noise_rate_is_below_its_limit():
    assert logic_bench.noise_trip_rate() < logic_bench.TRIP_LIMIT


# ----------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------

@pytest.mark.parametrize("update_k", [0, 3, 7])
@pytest.mark.parametrize("fck", [600, 400])
def test_supply_step_keeps_lock_and_skew_settles(fck, update_k):
    plant = corner_plant("tt", fck)
    step_fs = round(185000 * plant.period_fs / 1666667)
    cycles = {600: 15, 400: 10}[fck]
    start = lock_tick(plant, update_k) + 21
    back = start + 104
    trace = run_schedule([plant], back + 100, update_k, events=[Ramp(start, step_fs, cycles), Ramp(back, 0, cycles)])
    assert all(trace.lock[start - 1:]) and not any(trace.lol)
    for ramp in (start, back):
        settle = skew_settle_ck(trace.skew_fs[ramp:ramp + 96], SKEW_LIMIT_FS)
        assert 0 < settle <= SETTLE_LIMIT_CK
    assert trace.center[back - 1] == lock_code(corner_plant("tt", fck, base_shift_ps=step_fs / 1000))
    assert trace.center[-1] == lock_code(plant)


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_step_at_the_slow_corner_stays_clear_of_the_guard_band(sign):
    plant = corner_plant("ss", 600)
    assert lock_code(plant) == 21
    step_fs = sign * round(185000 * plant.period_fs / 1666667)
    lowest = []
    for offset in range(PHASES):
        start = lock_tick(plant) + 16 + offset
        back = start + 104
        trace = run_schedule([plant], back + 100, events=[Ramp(start, step_fs, 15), Ramp(back, 0, 15)])
        assert all(trace.lock[start - 1:]) and not any(trace.lol)
        lowest.append(min(trace.center[start:]))
    assert min(lowest) >= GUARD_LOW
    if sign > 0:
        assert min(lowest) == 13


def test_bench_supply_step_is_the_tested_one():
    case = logic_bench.supply_step_case(400, 3)
    ramps = [line.split() for line in case.lines if line.startswith("ramp")]
    assert ramps == [["ramp", "277500", "10", "0", "0"], ["ramp", "0", "10", "0", "0"]]


# ----------------------------------------------------------------------
# Slew
# ----------------------------------------------------------------------

def shifted_run(shift_steps, update_k=3, auto_relock=False, offset=0, cycles=160):
    plant = corner_plant("tt", 600)
    moved = corner_plant("tt", 600, base_shift_ps=shift_steps * plant.fine_ps)
    tick = lock_tick(plant, update_k) + 16 + offset
    trace = run_schedule([plant, moved], tick + cycles, update_k, auto_relock, [Switch(tick, 1)])
    return plant, moved, tick, trace


@pytest.mark.parametrize("update_k", [0, 3, 7])
@pytest.mark.parametrize("shift_steps", [12, -12])
def test_step_of_twelve_codes_is_followed_with_lock_held(shift_steps, update_k):
    plant, moved, tick, trace = shifted_run(shift_steps, update_k)
    assert not any(trace.lol) and all(trace.lock[tick:])
    target = lock_code(moved)
    assert trace.center[-1] == target
    arrived = trace.center.index(target, tick)
    # Two agreeing pairs, then one code a logic cycle
    assert arrived - tick <= abs(shift_steps) + 12


# A longer delay moves the one-period point down. The probe runs one code
# below c going down and two above it going up.
@pytest.mark.parametrize("shift_steps", [12, -12, 40, -40])
def test_slew_overshoot_is_at_most_two_codes(shift_steps):
    _, moved, tick, trace = shifted_run(shift_steps)
    target = lock_code(moved)
    applied = trace.code[tick:]
    if shift_steps > 0:
        assert min(applied) == target - 1
    else:
        assert max(applied) == target + 2
    assert trace.center[-1] == target


def test_slew_moves_c_every_logic_cycle():
    _, moved, tick, trace = shifted_run(40)
    centers = trace.center[tick:]
    moves = [index for index in range(1, len(centers)) if centers[index] != centers[index - 1]]
    steps = [centers[index] - centers[index - 1] for index in moves]
    assert set(steps) == {-1}
    # One blank cycle at the start of the slew, then a move every cycle
    gaps = [moves[index] - moves[index - 1] for index in range(1, len(moves))]
    assert gaps.count(1) >= len(gaps) - 2


@pytest.mark.parametrize("update_k", [0, 3, 7])
@pytest.mark.parametrize("shift_steps", [40, -40])
def test_slew_of_24_moves_drops_lock(shift_steps, update_k):
    worst = 0
    for offset in range(PHASES):
        _, moved, tick, trace = shifted_run(shift_steps, update_k, offset=offset)
        lol = first_rise(trace.lol, tick)
        assert lol is not None and all(trace.lock[tick:lol - 1])
        worst = max(worst, lol - tick)
        assert trace.center[-1] == lock_code(moved)
        assert trace.controller.state == State.TRACK
    assert worst * CK_PER_LOGIC <= LOL_LIMIT_CK


def test_slew_limit_counts_every_slew_cycle():
    # At k = 7 the first agreeing pair is not counted, so the first move of
    # c starts the slew, and lock drops on its 24th cycle.
    _, _, tick, trace = shifted_run(40, update_k=7)
    first_move = next(index for index in range(tick, len(trace.center))
                      if trace.center[index] != trace.center[index - 1])
    assert trace.center[first_move + 1] == trace.center[first_move]
    assert first_rise(trace.lol, tick) - 1 - first_move == LOL_SLEW - 1


def test_single_agreeing_pair_moves_c_only_when_counted():
    # A one-code step: at k = 0 the first agreeing pair moves c, at k = 7 the
    # second one starts a slew of one code, a pair later.
    arrivals = {}
    for update_k in (0, 7):
        plant, moved, tick, trace = shifted_run(-1, update_k)
        assert not any(trace.lol)
        arrivals[update_k] = trace.center.index(lock_code(moved), tick)
    assert arrivals[7] - arrivals[0] == 2


# ----------------------------------------------------------------------
# Clock changes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("auto_relock", [False, True])
@pytest.mark.parametrize("update_k", [0, 3, 7])
@pytest.mark.parametrize("duty", [0.488, 0.512])
@pytest.mark.parametrize("first, second", [(400, 600), (600, 400)])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_clock_change_drops_lock_and_relocks(corner, first, second, duty, update_k, auto_relock):
    old, new = corner_plant(corner, first, duty=duty), corner_plant(corner, second, duty=duty)
    start = lock_tick(old, update_k) + 16
    for offset in range(PHASES):
        tick = start + offset
        trace = run_schedule([old, new], tick + 160, update_k, auto_relock, [Switch(tick, 1)])
        lol = first_rise(trace.lol, tick)
        assert lol is not None and (lol - tick) * CK_PER_LOGIC <= LOL_LIMIT_CK
        assert all(trace.lock[tick - 1:lol - 1])
        if auto_relock:
            relock = first_rise(trace.lock, lol)
            assert relock is not None and (relock - lol) * CK_PER_LOGIC <= RELOCK_LIMIT_CK
            assert trace.controller.lock_code in range(lock_code(new) - 1, lock_code(new) + 2)
            assert trace.center[-1] == lock_code(new)
        else:
            assert not any(trace.lock[lol - 1:])
            rest = trace.center[-1]
            reads = new.reads()
            assert reads[rest] != reads[rest + 1] and trace.center[-32:] == [rest] * 32


# ----------------------------------------------------------------------
# Guard band and the ends of the code range
# ----------------------------------------------------------------------

def test_lock_range_lies_two_codes_inside_the_guard_bands():
    assert (LOCK_LOW, LOCK_HIGH) == (GUARD_LOW + 2, GUARD_HIGH - 3) == (10, 237)


# The first pair after a restore is stale, so its first split is judged
# on the third edge.
@pytest.mark.parametrize("code, corner, fck", [(0, "tt", 600), (7, "tt", 600), (8, "tt", 600), (9, "tt", 600),
                                               (7, "ss_cold", 600), (8, "ss_cold", 600), (9, "ss_cold", 600),
                                               (237, "ff", 400), (238, "ff", 400), (239, "ff", 400),
                                               (244, "ff", 400)])
def test_restore_outside_the_lock_range_raises_loss_of_lock(code, corner, fck):
    plant = crossing_plant(code, corner, fck)
    assert lock_code(plant) == code
    controller = Controller(update_k=0)
    controller.restore(code)
    levels = [(controller.lock, controller.lol)]
    for _ in range(256 // CK_PER_LOGIC):
        step(controller, plant.read, 1)
        levels.append((controller.lock, controller.lol))
    assert not any(lock for lock, _ in levels)
    assert [lol for _, lol in levels].index(True) == 3
    assert controller.center == code and not controller.lock_pending
    assert controller.state == State.TRACK


@pytest.mark.parametrize("code, corner, fck", [(10, "tt", 600), (15, "tt", 600), (10, "ss_cold", 600),
                                               (12, "ss_cold", 600), (236, "ff", 400)])
def test_restore_inside_the_lock_range_locks_at_once(code, corner, fck):
    plant = crossing_plant(code, corner, fck)
    assert lock_code(plant) == code
    controller = Controller(update_k=0)
    controller.restore(code)
    step(controller, plant.read, 2)
    assert not controller.lock
    step(controller, plant.read, 1)
    assert controller.lock and not controller.lol and controller.center == code


# Restores that never reach a lock split: codes 0 to 39 of the ff line at
# 600 MHz lie below its 0.5 T point, and the cold line's one-period point
# on the step from code 7 to 8 lies below the lock range.
def stranded_runs(name, auto_relock):
    plant, start = {"ff": (corner_plant("ff", 600), 10), "gap": (crossing_plant(7, "ss_cold", 600), 9)}[name]
    controller = Controller(update_k=3, auto_relock=auto_relock)
    controller.restore(start)
    levels = []
    for _ in range(512 // CK_PER_LOGIC):
        step(controller, plant.read, 1)
        levels.append((controller.lock, controller.lol, controller.center))
    return plant, controller, levels


@pytest.mark.parametrize("name, rest", [("ff", 0), ("gap", 7)])
def test_stranded_restore_raises_loss_of_lock(name, rest):
    plant, controller, levels = stranded_runs(name, False)
    if name == "ff":
        assert inverted_codes(plant)[0] > 10
    else:
        assert lock_code(plant) == 7
    lol = [lol for _, lol, _ in levels].index(True) + 1
    assert lol * CK_PER_LOGIC <= LOL_LIMIT_CK
    assert not any(lock for lock, _, _ in levels)
    assert levels[lol - 1][2] == rest and controller.center == rest
    assert controller.state == State.TRACK and not controller.lock_pending


def test_stranded_restore_on_the_fast_line_relocks_at_one_period():
    plant, controller, levels = stranded_runs("ff", True)
    lol = [lol for _, lol, _ in levels].index(True) + 1
    relock = [lock for lock, _, _ in levels].index(True) + 1
    assert lol * CK_PER_LOGIC <= LOL_LIMIT_CK and (relock - lol) * CK_PER_LOGIC <= RELOCK_LIMIT_CK
    assert controller.lock and controller.lock_code == lock_code(plant)


def test_stranded_restore_in_the_gap_ends_in_search_fail():
    _, controller, levels = stranded_runs("gap", True)
    assert not any(lock for lock, _, _ in levels)
    assert controller.lol and controller.search_fail and controller.state == State.FAIL


def test_restore_inside_the_guard_band_locks_outside_it():
    plant = corner_plant("tt", 600)
    controller = Controller(update_k=3)
    controller.restore(GUARD_LOW - 1)
    cycles = 0
    while not controller.lock:
        step(controller, plant.read, 1)
        cycles += 1
        assert controller.center >= GUARD_LOW - 1 and not controller.lol and cycles < 128
    assert controller.center == lock_code(plant)


@pytest.mark.parametrize("corner, fck, low, high, lol_center", [("tt", 600, 20, 4, GUARD_LOW - 1),
                                                                ("ss_cold", 600, 12, 5, GUARD_LOW - 1),
                                                                ("ff", 400, 235, 243, GUARD_HIGH - 1)])
def test_slew_into_the_guard_band_drops_lock(corner, fck, low, high, lol_center):
    plant, drifted = crossing_plant(low, corner, fck), crossing_plant(high, corner, fck)
    tick = lock_tick(plant) + 16
    trace = run_schedule([plant, drifted], tick + 96, events=[Switch(tick, 1)])
    lol = first_rise(trace.lol, tick)
    assert lol is not None and trace.center[lol - 1] == lol_center
    assert trace.center[-1] == high


@pytest.mark.parametrize("crossing, end", [(20, 0), (235, C_MAX)])
def test_votes_held_one_way_run_to_the_end_with_loss_of_lock(crossing, end):
    corner, fck = ("tt", 600) if crossing < 128 else ("ff", 400)
    plant = crossing_plant(crossing, corner, fck)
    held = held_plants()[0 if end == 0 else 1]
    tick = lock_tick(plant) + 16
    trace = run_schedule([plant, held], tick + 96, events=[Switch(tick, 1)])
    assert first_rise(trace.lol, tick) is not None
    assert trace.center[-32:] == [end] * 32 and not trace.lock[-1]


@pytest.mark.parametrize("auto_relock", [False, True])
@pytest.mark.parametrize("end", [0, C_MAX])
def test_agreeing_vote_at_either_end_drops_lock(end, auto_relock):
    held = held_plants()[0 if end == 0 else 1]
    controller = Controller(update_k=3, auto_relock=auto_relock)
    controller.restore(end)
    step(controller, held.read, 3)
    assert controller.lol and not controller.lock and not controller.lock_pending
    if auto_relock:
        assert controller.state == State.WAIT
        step(controller, held.read, 64)
        assert controller.search_fail and not controller.lock
        return

    # Raised once, then the guard band keeps lock away from the ends, so it
    # is set here
    controller.lol = False
    step(controller, held.read, 64)
    assert not controller.lol and controller.center == end
    controller.lock = True
    step(controller, held.read, 2)
    assert controller.lol and not controller.lock
    assert controller.state == State.TRACK


@pytest.mark.parametrize("code, locked", [(236, True), (237, False), (238, False), (239, False)])
def test_sar_refuses_c_plus_one_above_the_lock_range(code, locked):
    plant = crossing_plant(code, "ff", 400)
    assert lock_code(plant) == code
    trace = run_schedule([plant], 128)
    controller = trace.controller
    assert controller.lock == locked and controller.search_fail == (not locked)
    assert not any(trace.lol)
    if locked:
        assert controller.lock_code == code
    else:
        assert controller.state == State.FAIL and controller.lock_code is None


# ----------------------------------------------------------------------
# First scan segment and the long first coarse step
# ----------------------------------------------------------------------

def test_cold_line_has_its_long_step_from_code_7_to_8():
    plant = corner_plant("ss_cold", 600)
    steps = [after - before for before, after in zip(plant.delays_fs, plant.delays_fs[1:])]
    assert plant.delays_fs[0] == 1250000
    assert steps[7] == 103500
    assert set(steps[:7]) == set(steps[8:]) == {28125}
    assert plant.fine_ps == pytest.approx(28.125)
    assert lock_code(plant) == 12


@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.9])
def test_crossing_on_the_long_step_lies_inside_it(fraction):
    plant = crossing_plant(7, "ss_cold", 600, fraction=fraction)
    point = plant.period_fs + plant.offset_fs
    assert point - plant.delays_fs[7] == pytest.approx(fraction * 103500, abs=1)
    assert lock_code(plant) == 7


@pytest.mark.parametrize("code, corner", [(10, "ss"), (12, "ss"), (15, "ss"), (10, "ss_cold"), (13, "ss_cold")])
def test_crossing_in_the_first_segment_locks(code, corner):
    plant = crossing_plant(code, corner, 600)
    assert lock_code(plant) == code
    trace = run_schedule([plant], 128)
    controller = trace.controller
    assert controller.lock and controller.lock_code == code and not controller.search_fail
    assert first_rise(trace.lock) * CK_PER_LOGIC <= 512


@pytest.mark.parametrize("code, corner", [(0, "ss"), (5, "ss"), (7, "ss"), (8, "ss"), (9, "ss"), (7, "ss_cold"),
                                          (8, "ss_cold"), (9, "ss_cold")])
def test_crossing_below_the_lock_range_fails_the_search(code, corner):
    plant = crossing_plant(code, corner, 600)
    assert lock_code(plant) == code
    trace = run_schedule([plant], 128)
    controller = trace.controller
    assert controller.search_fail and controller.state == State.FAIL
    assert not any(trace.lock) and controller.lock_code is None


@pytest.mark.parametrize("update_k", [3, 7])
def test_cold_ramp_keeps_lock(update_k):
    cold = corner_plant("ss_cold", 600)
    hot = crossing_plant(17, "ss_cold", 600)
    shift = cold.delays_fs[0] - hot.delays_fs[0]
    assert lock_code(hot) == 17 and lock_code(hot, shift) == lock_code(cold) == 12
    start = lock_tick(hot, update_k) + 16
    back = start + logic_bench.RAMP_CYCLES + 64
    end = back + logic_bench.RAMP_CYCLES + 64
    trace = run_schedule([hot], end, update_k, events=[Ramp(start, shift, logic_bench.RAMP_CYCLES),
                                                       Ramp(back, 0, logic_bench.RAMP_CYCLES)])
    assert all(trace.lock[start - 1:]) and not any(trace.lol)
    assert trace.center[back - 1] == 12 and trace.center[-1] == 17
    assert min(trace.center[start:]) >= 11


# ----------------------------------------------------------------------
# Noisy votes near the lock floor
# ----------------------------------------------------------------------

NOISY_SEEDS = range(8)


def noisy_floor_run(code, update_k, seed):
    plant = crossing_plant(code, "ss_cold", 600)
    assert lock_code(plant) == code
    trace = run_schedule([plant], logic_bench.NOISY_CYCLES, update_k, True, sigma_fs=round(plant.fine_ps * 500),
                         seed=seed)
    falls = sum(1 for before, after in zip(trace.lock, trace.lock[1:]) if before and not after)
    return trace.controller, falls


# The search may end in search_fail or in lock, but lock must not rise and
# fall over and over.
@pytest.mark.parametrize("update_k", [0, 3])
@pytest.mark.parametrize("code", [8, 9, 10])
def test_noisy_search_near_the_floor_ends_without_lock_or_held(code, update_k):
    locked = 0
    for seed in NOISY_SEEDS:
        controller, falls = noisy_floor_run(code, update_k, seed)
        stopped = controller.search_fail and controller.state == State.FAIL and not controller.lock
        held = controller.lock and not controller.lol and falls == 0
        assert stopped or held
        assert falls <= 1
        locked += held
    if code == 8:
        assert locked == 0
    if code == 10:
        assert locked >= len(NOISY_SEEDS) // 2


def test_bench_runs_the_noisy_floor_cases():
    cases = {case.name: case for case in logic_bench.noisy_floor_cases()}
    assert sorted(cases) == sorted(f"noisy_crossing_{code}_k{update_k}" for code in (8, 9, 10) for update_k in (0, 3))
    for case in cases.values():
        assert any(line.startswith("noise ") and int(line.split()[1]) > 0 for line in case.lines)
        writes = [int(line.split()[2]) for line in case.lines if line.startswith(f"write {logic_bench.CTRL} ")]
        assert writes and all(value & logic_bench.AUTO_RELOCK for value in writes)
        assert case.status_choices == [(0x34, 0x36, 0x21)]
