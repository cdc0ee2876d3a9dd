#!/usr/bin/env python3
# ======================================================================
# logic_bench.py  Logic testbench and reset test of dll_ctrl
# ======================================================================
"""Usage: logic_bench.py [--out DIR] [--case NAME ...]

Under signoff the bench works in $SIGNOFF_DIR. A failing case is counted in
the figure failures. A missing tool, a build error, a crash, a time-out or an
unparsed line ends the bench with a non-zero exit.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from plant import (CK_PER_LOGIC, PlantError, Ramp, Switch, corner_plant, crossing_plant, first_rise,
                   inverted_codes, inverted_trip_per_pair, line_plant, lock_code, model_lock_ck,
                   run_schedule, skew_settle_ck, write_plants)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dll_ctrl.sv"
LOGIC_TB = ROOT / "tb" / "logic_tb.sv"
RESET_TB = ROOT / "tb" / "reset_tb.sv"

CASE_SECONDS = 60
LOCK_LIMIT_CK = 512

# Tracking targets
LOL_LIMIT_CK    = 256
RELOCK_LIMIT_CK = 512
SKEW_LIMIT_PS   = 40.0
SKEW_SETTLE_CK  = 512
SKEW_WINDOW     = 96          # logic cycles judged after each ramp
RAMP_CYCLES     = 4096        # temperature ramp of the slow line
NOISY_CYCLES    = 20000       # search and tracking under noise near the lock floor
TRIP_LIMIT      = 1e-12       # inverted-split trips a pair under noise

# A -60 mV step in 200 ns at tt moves the loop delay by 185 ps at 600 MHz,
# and by as much of the loop delay at 400 MHz.
SUPPLY_STEP_PS = 185.0
SUPPLY_STEP_NS = 200.0

# Register map
CTRL, STATUS, CODE, OVERRIDE, LOCKCODE, CLEAR = range(6)
ENABLE, AUTO_RELOCK, OVERRIDE_ON, RESTORE = 0x01, 0x02, 0x04, 0x08
LOCK, LOL, SEARCH_FAIL = 0x01, 0x02, 0x04
TRACK, HOLD, STOP = 4, 5, 6
CTRL_RESET = ENABLE | 3 << 4


class BenchError(RuntimeError):
    pass


def ctrl(k=3, *flags):
    value = ENABLE | k << 4
    for flag in flags:
        value |= flag
    return value


def status(state, *flags):
    value = state << 3
    for flag in flags:
        value |= flag
    return value


# ======================================================================
# Case description
# ======================================================================

class Case:
    """Plants and the command lines that logic_tb.sv runs on them."""

    def __init__(self, name, *plants):
        self.name = name
        self.plants = list(plants)
        self.lines = []
        self.status_choices = []

    def add(self, word, a=0, b=0, c=0, d=0):
        self.lines.append(f"{word} {int(a)} {int(b)} {int(c)} {int(d)}")
        return self

    def reset(self, running=True):
        return self.add("reset", 4, 1 if running else 0)

    def run(self, cycles):
        return self.add("run", cycles)

    def mark(self):
        return self.add("mark")

    def at(self, cycle):
        return self.add("at", cycle)

    def switch(self, index):
        return self.add("switch", index)

    def ramp(self, shift_fs, cycles):
        return self.add("ramp", shift_fs, cycles)

    def skew(self, limit_ps, cycles, limit_ck, model_ck=-1):
        return self.add("skew", round(limit_ps * 1000), cycles, limit_ck, model_ck)

    def relock(self, limit_ck, model_ck=-1):
        return self.add("relock", limit_ck, model_ck)

    def force_lock(self):
        return self.add("force_lock")

    def noise(self, sigma_ps, seed):
        return self.add("noise", round(sigma_ps * 1000), seed)

    def write(self, addr, data):
        return self.add("write", addr, data)

    def post(self, addr, data):
        return self.add("post", addr, data)

    def read(self, addr, value, mask=0xFF):
        return self.add("read", addr, value, mask)

    def range(self, addr, low, high):
        return self.add("range", addr, low, high)

    def ack(self):
        return self.add("ack")

    def lock(self, limit_ck, model_ck=-1, lock_level=2):
        return self.add("lock", limit_ck, model_ck, lock_level)

    def lol(self, limit_ck, lock_level=2, model_ck=-1):
        return self.add("lol", limit_ck, model_ck, lock_level)

    def hold(self, cycles, lol_level=0):
        return self.add("hold", cycles, lol_level)

    def levels(self, cycles, lock_level, lol_level):
        return self.add("levels", cycles, lock_level, lol_level)

    def code(self, value, cycles):
        return self.add("code", value, cycles)

    def flips(self, code, least):
        return self.add("flips", code, least)

    def status_in(self, *values):
        """STATUS must read one of values, judged by the bench from the read's note."""
        self.status_choices.append(values)
        return self.range(STATUS, 0, 0xFF)


def checked_lock_code(plant):
    code = lock_code(plant)
    if code is None:
        raise PlantError("plant has no one-period point")
    return code


def model_rise_ck(levels, start, what):
    tick = first_rise(levels, start)
    if tick is None:
        raise PlantError(f"the model shows no {what} after cycle {start}")
    return tick


def locked_start(case, plant, update_k, flags=()):
    """Reset, CTRL written during the start-up wait, and lock from the search."""
    case.reset().run(4).write(CTRL, ctrl(update_k, *flags))
    case.lock(LOCK_LIMIT_CK, model_lock_ck(plant, update_k), 0)
    return model_lock_ck(plant, update_k) // CK_PER_LOGIC


# ======================================================================
# Cases: search and lock
# ======================================================================

def lock_from_reset_cases():
    for corner, fck in (("tt", 400), ("tt", 600), ("ss", 400), ("ss", 600), ("ff", 400), ("ff", 600),
                        ("ss_cold", 600)):
        plant = corner_plant(corner, fck)
        code = checked_lock_code(plant)
        case = Case(f"lock_{corner}_{fck}", plant).reset()
        case.lock(LOCK_LIMIT_CK, model_lock_ck(plant), 0)
        case.read(STATUS, status(TRACK, LOCK)).range(LOCKCODE, code - 1, code + 1)
        case.hold(64).read(CTRL, CTRL_RESET)
        yield case


def crossing_cases():
    # The lock range runs from c = 10 to c + 1 = 237. Codes 10 to 15 lie in
    # the first scan segment, above the long step from code 7 to 8 on the
    # cold line.
    for name, code, corner, fck in (("crossing_27", 27, "ss", 600), ("crossing_224", 224, "ff", 400),
                                    ("crossing_235", 235, "ff", 400), ("crossing_236", 236, "ff", 400),
                                    ("crossing_10", 10, "ss", 600), ("crossing_12", 12, "ss", 600),
                                    ("crossing_15", 15, "ss", 600), ("crossing_cold_10", 10, "ss_cold", 600),
                                    ("crossing_cold_13", 13, "ss_cold", 600)):
        plant = crossing_plant(code, corner, fck)
        if checked_lock_code(plant) != code:
            raise PlantError(f"crossing plant for code {code} crosses elsewhere")
        case = Case(name, plant).reset()
        case.lock(LOCK_LIMIT_CK, model_lock_ck(plant), 0)
        case.range(LOCKCODE, code - 1, code + 1).hold(32)
        yield case


def failed_search_cases():
    short_line = line_plant(400, 400.0, 60.0, 1.0, 27.0, 1.20)
    if lock_code(short_line) is not None:
        raise PlantError("the short line has a one-period point")
    # Crossings in the first segment below the lock range, first_segment_cold_7
    # on the long step from code 7 to 8
    below = [(name, crossing_plant(code, corner, 600)) for name, code, corner
             in (("first_segment", 5, "ss"), ("first_segment_0", 0, "ss"), ("first_segment_7", 7, "ss"),
                 ("first_segment_cold_7", 7, "ss_cold"), ("crossing_8", 8, "ss"), ("crossing_9", 9, "ss"),
                 ("crossing_cold_8", 8, "ss_cold"), ("crossing_cold_9", 9, "ss_cold"))]
    for name, plant in [("no_crossing", short_line)] + below:
        case = Case(name, plant).reset()
        case.levels(64, 0, 0).read(STATUS, status(STOP, SEARCH_FAIL))
        case.write(CLEAR, 0).read(STATUS, status(STOP))
        case.levels(32, 0, 0).read(STATUS, status(STOP))
        yield case

    # Crossings from 237 up are found by the scan, and their c + 1 lies
    # above the lock range
    for code in (237, 238, 239):
        top = crossing_plant(code, "ff", 400)
        if checked_lock_code(top) != code:
            raise PlantError(f"the top crossing plant for code {code} crosses elsewhere")
        case = Case(f"crossing_{code}", top).reset()
        case.levels(64, 0, 0).read(STATUS, status(STOP, SEARCH_FAIL)).levels(32, 0, 0)
        yield case


def reset_access_cases():
    plant = corner_plant("tt", 600)
    model_ck = model_lock_ck(plant)

    # Three accesses, the last a write, leave reg_req high across the reset
    case = Case("reset_odd_accesses", plant).reset()
    case.lock(LOCK_LIMIT_CK, model_ck, 0)
    case.write(OVERRIDE, 0x55).read(OVERRIDE, 0x55).write(CTRL, ctrl(5, AUTO_RELOCK))
    case.reset().run(4).ack()
    case.read(CTRL, CTRL_RESET).read(OVERRIDE, 0)
    case.lock(LOCK_LIMIT_CK, model_ck, 0)
    yield case

    # A write of enable = 0 is still waiting for its acknowledge
    case = Case("reset_posted_write", plant).reset()
    case.write(OVERRIDE, 0x55).read(OVERRIDE, 0x55).post(CTRL, 0)
    case.reset(running=False).run(4).ack()
    case.lock(LOCK_LIMIT_CK, model_ck, 0)
    case.read(CTRL, CTRL_RESET).read(OVERRIDE, 0)
    yield case


# ======================================================================
# Cases: restores
# ======================================================================

def settling_cases():
    plant = corner_plant("tt", 600)
    code = checked_lock_code(plant)
    for name, start in (("settle_below", code - 5), ("settle_above", code + 5)):
        case = Case(name, plant).reset().lock(LOCK_LIMIT_CK)
        case.write(OVERRIDE, start).write(CTRL, ctrl(0, RESTORE)).mark()
        case.lock(LOCK_LIMIT_CK, -1, 0).hold(64).range(CODE, code, code)
        yield case


def restore_guard_cases():
    # A restore locks at its first lock split with c from 10 to 236, and a
    # lock split outside that range raises loss of lock instead.
    for name, code, corner, fck, locks in (("restore_0", 0, "tt", 600, False), ("restore_7", 7, "tt", 600, False),
                                           ("restore_8", 8, "tt", 600, False), ("restore_9", 9, "tt", 600, False),
                                           ("restore_10", 10, "tt", 600, True), ("restore_15", 15, "tt", 600, True),
                                           ("restore_16", 16, "tt", 600, True),
                                           ("restore_cold_7", 7, "ss_cold", 600, False),
                                           ("restore_cold_8", 8, "ss_cold", 600, False),
                                           ("restore_cold_10", 10, "ss_cold", 600, True),
                                           ("restore_236", 236, "ff", 400, True),
                                           ("restore_237", 237, "ff", 400, False),
                                           ("restore_238", 238, "ff", 400, False),
                                           ("restore_239", 239, "ff", 400, False),
                                           ("restore_244", 244, "ff", 400, False)):
        plant = crossing_plant(code, corner, fck)
        if checked_lock_code(plant) != code:
            raise PlantError(f"crossing plant for code {code} crosses elsewhere")
        case = Case(name, plant).reset().run(64).write(CLEAR, 0)
        case.write(OVERRIDE, code).write(CTRL, ctrl(3, RESTORE)).mark()
        if locks:
            case.lock(LOCK_LIMIT_CK, -1, 0).range(CODE, code, code).read(STATUS, status(TRACK, LOCK))
        else:
            case.lol(LOL_LIMIT_CK, 0).range(CODE, code, code).read(STATUS, status(TRACK, LOL))
            case.levels(64, 0, 1).range(CODE, code, code)
        yield case

    # From far below, inside the guard band or not, the loop slews up and
    # locks at one period
    plant = corner_plant("tt", 600)
    code = checked_lock_code(plant)
    for start in (8, 7):
        case = Case(f"restore_{start}_outside", plant).reset().lock(LOCK_LIMIT_CK)
        case.write(OVERRIDE, start).write(CTRL, ctrl(3, RESTORE)).mark()
        case.lock(1024, -1, 0).range(CODE, code, code).hold(32)
        yield case


def stranded_restore_cases():
    # Restores that can never reach a lock split: on the ff line at 600 MHz
    # codes 0 to 39 lie below the 0.5 T point, so c runs down to code 0, and
    # with the point on the cold line's long step c settles at 7. Both raise
    # loss of lock, and auto-relock starts a search.
    fast = corner_plant("ff", 600)
    gap = crossing_plant(7, "ss_cold", 600)
    if inverted_codes(fast)[0] <= 10 or checked_lock_code(gap) != 7:
        raise PlantError("the stranded restore plants do not strand the restore")
    for name, plant, start, rest in (("restore_ff_10", fast, 10, 0), ("restore_cold_gap_9", gap, 9, 7)):
        for relock in (False, True):
            flags = (RESTORE, AUTO_RELOCK) if relock else (RESTORE,)
            case = Case(name + ("_relock" if relock else ""), plant).reset().run(64).write(CLEAR, 0)
            case.write(OVERRIDE, start).write(CTRL, ctrl(3, *flags)).mark()
            case.lol(LOL_LIMIT_CK, 0)
            if not relock:
                case.range(CODE, rest, rest).read(STATUS, status(TRACK, LOL)).levels(64, 0, 1)
            elif plant is fast:
                code = checked_lock_code(fast)
                case.relock(RELOCK_LIMIT_CK).range(LOCKCODE, code - 1, code + 1)
                case.read(STATUS, status(TRACK, LOCK, LOL)).hold(32, 1)
            else:
                case.levels(64, 0, 1).read(STATUS, status(STOP, LOL, SEARCH_FAIL))
            yield case


def half_period_cases():
    plant = corner_plant("tt", 400)
    half = inverted_codes(plant)[0]
    code = checked_lock_code(plant)
    if half >= code:
        raise PlantError("the 0.5 T point is not below the one-period point")
    for relock in (False, True):
        flags = (RESTORE, AUTO_RELOCK) if relock else (RESTORE,)
        case = Case("half_period_relock" if relock else "half_period", plant).reset()
        case.lock(LOCK_LIMIT_CK)
        case.write(OVERRIDE, half).write(CTRL, ctrl(3, *flags)).mark()
        case.lol(LOL_LIMIT_CK, 0)
        if relock:
            case.relock(RELOCK_LIMIT_CK).range(LOCKCODE, code - 1, code + 1)
            case.read(STATUS, status(TRACK, LOCK, LOL)).hold(32, 1)
        else:
            case.range(CODE, half, half).read(STATUS, status(TRACK, LOL))
            case.levels(128, 0, 1).range(CODE, half, half)
        yield case


def override_cases():
    plant = corner_plant("tt", 600)
    code = checked_lock_code(plant)

    case = Case("override_restore", plant).reset().lock(LOCK_LIMIT_CK)
    case.write(OVERRIDE, code + 3).write(CTRL, ctrl(3, OVERRIDE_ON)).run(2)
    case.code(code + 3, 32).read(STATUS, status(HOLD)).levels(16, 0, 0)
    case.write(CTRL, ctrl(3, RESTORE)).mark()
    case.lock(1024, -1, 0).range(CODE, code, code).hold(32)
    yield case

    case = Case("override_search", plant).reset().lock(LOCK_LIMIT_CK)
    case.write(OVERRIDE, 200).write(CTRL, ctrl(3, OVERRIDE_ON)).run(2)
    case.code(200, 16).write(CTRL, ctrl(3)).mark()
    case.lock(LOCK_LIMIT_CK, -1, 0).range(LOCKCODE, code - 1, code + 1).hold(32)
    yield case


# ======================================================================
# Cases: steps of the plant while locked
# ======================================================================

# The plant changes this many logic cycles after lock, and each case takes
# the phase of its first PHASES cycles that the model finds slowest.
SETTLE_CYCLES = 16
PHASES        = 16


def worst_switch(plants, update_k, relock, lock_tick, cycles, holds=None):
    """(switch tick, trace) of the model's latest loss of lock over the phases.

    With holds given, only phases whose loss of lock finds c still at that
    code are taken.
    """
    worst = None
    for offset in range(PHASES):
        tick = lock_tick + SETTLE_CYCLES + offset
        trace = run_schedule(plants, tick + cycles, update_k, relock, [Switch(tick, 1)])
        lol = model_rise_ck(trace.lol, tick, "loss of lock")
        if holds is not None and trace.center[lol - 1] != holds:
            continue
        if worst is None or lol - tick > worst[0]:
            worst = (lol - tick, tick, trace)
    if worst is None:
        raise PlantError(f"no phase of the change holds c at {holds}")
    return worst[1], worst[2]


def resting_code(trace, plant):
    """Where the model's tracker rests after the change without relock.

    It can rest only at a split of the new plant, a lock split or an
    inverted one, and which it reaches depends on the pairs that straddle
    the change.
    """
    code = trace.center[-1]
    reads = plant.reads()
    if any(center != code for center in trace.center[-32:]) or reads[code] == reads[code + 1]:
        raise PlantError(f"the model's tracker does not rest at a split, c = {code}")
    return code


def clock_change_cases():
    for corner in ("tt", "ss"):
        for low_to_high in (True, False):
            first, second = (400, 600) if low_to_high else (600, 400)
            for duty in (0.488, 0.512):
                for update_k in (0, 3, 7):
                    for relock in (False, True):
                        yield clock_change_case(corner, first, second, duty, update_k, relock)


def clock_change_case(corner, first, second, duty, update_k, relock):
    old, new = corner_plant(corner, first, duty=duty), corner_plant(corner, second, duty=duty)
    name = f"clock_{corner}_{first}_{second}_duty{round(duty * 1000)}_k{update_k}" + ("_relock" if relock else "")
    case = Case(name, old, new)
    flags = (AUTO_RELOCK,) if relock else ()
    lock_tick = locked_start(case, old, update_k, flags)
    tick, trace = worst_switch([old, new], update_k, relock, lock_tick, 160)
    lol = model_rise_ck(trace.lol, tick, "loss of lock")
    case.at(tick).switch(1).lol(LOL_LIMIT_CK, 1, (lol - tick) * CK_PER_LOGIC)
    if relock:
        relocked = model_rise_ck(trace.lock, lol, "relock")
        target = checked_lock_code(new)
        case.relock(RELOCK_LIMIT_CK, (relocked - lol) * CK_PER_LOGIC)
        case.range(LOCKCODE, target - 1, target + 1).read(STATUS, status(TRACK, LOCK, LOL)).hold(32, 1)
    else:
        final = resting_code(trace, new)
        case.run(96).range(CODE, final, final).read(STATUS, status(TRACK, LOL)).levels(64, 0, 1)
    return case


def supply_step_cases():
    for fck in (600, 400):
        for update_k in (0, 3, 7):
            yield supply_step_case(fck, update_k)

    # The step is specified at tt. At ss and 600 MHz it moves c from 21 to
    # 13, which stays clear of the guard band.
    for update_k in (0, 3, 7):
        yield supply_step_case(600, update_k, "ss")


def supply_step_case(fck, update_k, corner="tt"):
    """The loop delay ramps by the supply step and back, each over 200 ns."""
    plant = corner_plant(corner, fck)
    name = f"supply_step_{fck}_k{update_k}" if corner == "tt" else f"supply_step_{corner}_{fck}_k{update_k}"
    case = Case(name, plant)
    lock_tick = locked_start(case, plant, update_k)
    step_fs = round(SUPPLY_STEP_PS * 1000 * plant.period_fs / 1666667)
    cycles = round(SUPPLY_STEP_NS * 1000 / (plant.period_fs / 1000 * CK_PER_LOGIC))
    up = lock_tick + SETTLE_CYCLES + 5
    down = up + SKEW_WINDOW + 8
    trace = run_schedule([plant], down + SKEW_WINDOW + 1, update_k,
                         events=[Ramp(up, step_fs, cycles), Ramp(down, 0, cycles)])
    for start, shift in ((up, step_fs), (down, 0)):
        settle = skew_settle_ck(trace.skew_fs[start:start + SKEW_WINDOW], SKEW_LIMIT_PS * 1000)
        case.at(start).ramp(shift, cycles).skew(SKEW_LIMIT_PS, SKEW_WINDOW, SKEW_SETTLE_CK, settle)
    case.read(STATUS, status(TRACK, LOCK))
    return case


def one_and_half_period_cases():
    slow = corner_plant("tt", 400)
    fast = corner_plant("tt", 600)
    code = checked_lock_code(slow)
    if code not in inverted_codes(fast):
        raise PlantError("the 400 MHz lock code is not a 1.5 T point at 600 MHz")
    fast_code = checked_lock_code(fast)

    # At most phases a pair that straddles the change moves c off the
    # 1.5 T point and the slew runs on. Held, c stays there and the
    # inverted splits drop lock.
    for held in (False, True):
        for relock in (False, True):
            name = "one_and_half" + ("_held" if held else "") + ("_relock" if relock else "")
            case = Case(name, slow, fast)
            flags = (AUTO_RELOCK,) if relock else ()
            lock_tick = locked_start(case, slow, 3, flags)
            tick, trace = worst_switch([slow, fast], 3, relock, lock_tick, 160, code if held else None)
            lol = model_rise_ck(trace.lol, tick, "loss of lock")
            case.at(tick).switch(1).lol(LOL_LIMIT_CK, 1, (lol - tick) * CK_PER_LOGIC)
            if relock:
                relocked = model_rise_ck(trace.lock, lol, "relock")
                case.relock(RELOCK_LIMIT_CK, (relocked - lol) * CK_PER_LOGIC)
                case.range(LOCKCODE, fast_code - 1, fast_code + 1)
                case.read(STATUS, status(TRACK, LOCK, LOL)).hold(32, 1)
            else:
                final = resting_code(trace, fast)
                if held and final != code:
                    raise PlantError(f"the held 1.5 T case rests at {final}, not {code}")
                case.run(96).range(CODE, final, final).read(STATUS, status(TRACK, LOL))
                case.levels(128, 0, 1).range(CODE, final, final)
            yield case


def slew_limit_cases():
    # A delay step of 40 fine steps is longer than any supply step
    plant = corner_plant("tt", 600)
    drifted = corner_plant("tt", 600, base_shift_ps=40 * plant.fine_ps)
    drifted_code = checked_lock_code(drifted)
    for relock in (False, True):
        case = Case("slew_limit_relock" if relock else "slew_limit", plant, drifted)
        flags = (AUTO_RELOCK,) if relock else ()
        lock_tick = locked_start(case, plant, 3, flags)
        tick, trace = worst_switch([plant, drifted], 3, relock, lock_tick, 160)
        lol = model_rise_ck(trace.lol, tick, "loss of lock")
        case.at(tick).switch(1).lol(LOL_LIMIT_CK, 1, (lol - tick) * CK_PER_LOGIC)
        if relock:
            relocked = model_rise_ck(trace.lock, lol, "relock")
            case.relock(RELOCK_LIMIT_CK, (relocked - lol) * CK_PER_LOGIC)
            case.range(LOCKCODE, drifted_code - 1, drifted_code + 1).hold(32, 1)
        else:
            case.run(64).range(CODE, drifted_code, drifted_code).levels(64, 0, 1)
        yield case


def guard_band_cases():
    # A step from code 20 down to 4, from 12 down across the long step to 5,
    # or from 235 up to 243 crosses into the guard band
    for name, corner, fck, start, end in (("guard_band", "tt", 600, 20, 4),
                                          ("guard_band_cold", "ss_cold", 600, 12, 5),
                                          ("guard_band_top", "ff", 400, 235, 243)):
        plant, drifted = crossing_plant(start, corner, fck), crossing_plant(end, corner, fck)
        for relock in (False, True):
            case = Case(name + ("_relock" if relock else ""), plant, drifted)
            flags = (AUTO_RELOCK,) if relock else ()
            lock_tick = locked_start(case, plant, 3, flags)
            tick, trace = worst_switch([plant, drifted], 3, relock, lock_tick, 160)
            lol = model_rise_ck(trace.lol, tick, "loss of lock")
            case.at(tick).switch(1).lol(LOL_LIMIT_CK, 1, (lol - tick) * CK_PER_LOGIC)
            if relock:
                case.run(64).read(STATUS, status(STOP, LOL, SEARCH_FAIL)).levels(32, 0, 1)
            else:
                case.run(64).range(CODE, end, end).read(STATUS, status(TRACK, LOL)).levels(64, 0, 1)
            yield case


def cold_ramp_cases():
    # The slow line from 105 C, code 17, to -40 C, code 12, and back. The
    # delay ramps by the same amount at every code, about 130 times as fast
    # as 20 C/ms, which still asks c for one move in some 800 cycles.
    cold = corner_plant("ss_cold", 600)
    hot = crossing_plant(17, "ss_cold", 600)
    shift_fs = cold.delays_fs[0] - hot.delays_fs[0]
    hot_code = checked_lock_code(hot)
    cold_code = lock_code(hot, shift_fs)
    if cold_code != checked_lock_code(cold):
        raise PlantError(f"the ramped line crosses at {cold_code}, the cold line elsewhere")
    for update_k in (3, 7):
        case = Case(f"ramp_cold_k{update_k}", hot)
        lock_tick = locked_start(case, hot, update_k)
        case.at(lock_tick + SETTLE_CYCLES).ramp(shift_fs, RAMP_CYCLES).levels(RAMP_CYCLES + 64, 1, 0)
        case.range(CODE, cold_code, cold_code).ramp(0, RAMP_CYCLES).levels(RAMP_CYCLES + 64, 1, 0)
        case.range(CODE, hot_code, hot_code).read(STATUS, status(TRACK, LOCK))
        yield case


def end_of_range_cases():
    # Every code read late, or every code read early
    held_late = line_plant(400, 100.0, 10.0, 1.0, 27.0, 1.20)
    held_early = line_plant(400, 1300.0, 5.0, 1.0, 27.0, 1.20)
    if set(held_late.reads()) != {1} or set(held_early.reads()) != {0}:
        raise PlantError("the held plants do not read one way")

    for name, plant, end in (("end_low", crossing_plant(20, "tt", 600), 0),
                             ("end_high", crossing_plant(235, "ff", 400), 254)):
        held = held_late if end == 0 else held_early
        case = Case(name, plant, held)
        lock_tick = locked_start(case, plant, 3)
        tick, trace = worst_switch([plant, held], 3, False, lock_tick, 160)
        lol = model_rise_ck(trace.lol, tick, "loss of lock")
        case.at(tick).switch(1).lol(LOL_LIMIT_CK, 1, (lol - tick) * CK_PER_LOGIC)
        case.run(96).range(CODE, end, end).read(STATUS, status(TRACK, LOL)).levels(64, 0, 1)
        yield case

    # A restore that reaches either end raises loss of lock once. The guard
    # band drops lock before either end, so lock is then forced there.
    for name, held, end in (("end_low_forced", held_late, 0), ("end_high_forced", held_early, 254)):
        case = Case(name, held).reset()
        case.levels(64, 0, 0).read(STATUS, status(STOP, SEARCH_FAIL)).write(CLEAR, 0)
        case.write(OVERRIDE, end).write(CTRL, ctrl(3, RESTORE)).mark()
        case.lol(LOL_LIMIT_CK, 0).range(CODE, end, end).read(STATUS, status(TRACK, LOL)).write(CLEAR, 0)
        case.levels(64, 0, 0).range(CODE, end, end).read(STATUS, status(TRACK))
        case.force_lock().mark().lol(4 * CK_PER_LOGIC, 2).range(CODE, end, end).levels(32, 0, 1)
        yield case


def noise_cases():
    # Lock point midway between c and c + 1, so that both votes flip
    plant = crossing_plant(60, "tt", 600)
    code = checked_lock_code(plant)
    for update_k in (0, 3, 7):
        case = Case(f"noisy_votes_k{update_k}", plant)
        locked_start(case, plant, update_k)
        case.noise(plant.fine_ps / 2, 1 + update_k).mark().levels(4096, 1, 0)
        case.flips(code, 100).flips(code + 1, 100)
        case.range(CODE, code - 1, code + 1).read(STATUS, status(TRACK, LOCK))
        yield case


def noisy_floor_cases():
    # The one-period point midway between codes 8 and 9, 9 and 10, or 10 and
    # 11 on the cold line, noisy from reset with auto-relock. A search there
    # may end in search_fail or in lock, but lock must not rise and fall
    # over and over: the run ends stopped without lock, or locked with no
    # loss of lock at all.
    for code in (8, 9, 10):
        plant = crossing_plant(code, "ss_cold", 600)
        if checked_lock_code(plant) != code:
            raise PlantError(f"crossing plant for code {code} crosses elsewhere")
        for update_k in (0, 3):
            case = Case(f"noisy_crossing_{code}_k{update_k}", plant).reset()
            case.noise(plant.fine_ps / 2, code).run(4).write(CTRL, ctrl(update_k, AUTO_RELOCK))
            case.levels(NOISY_CYCLES, 2, 2)
            case.status_in(status(STOP, SEARCH_FAIL), status(STOP, LOL, SEARCH_FAIL), status(TRACK, LOCK))
            yield case


def register_case():
    plant = corner_plant("tt", 600)
    code = checked_lock_code(plant)
    case = Case("registers", plant).reset().run(4)
    case.read(CTRL, CTRL_RESET).read(STATUS, 0, 0xC7).read(CODE, 0).read(OVERRIDE, 0)
    case.read(LOCKCODE, 0).read(CLEAR, 0).read(6, 0).read(7, 0)
    case.write(OVERRIDE, 0xA5).read(OVERRIDE, 0xA5).write(OVERRIDE, 0x5A).read(OVERRIDE, 0x5A)
    case.lock(LOCK_LIMIT_CK, model_lock_ck(plant), 0)
    case.read(STATUS, status(TRACK, LOCK)).range(LOCKCODE, code, code).range(CODE, code - 1, code + 1)

    # Read-only registers ignore writes
    case.write(STATUS, 0xFF).read(STATUS, status(TRACK, LOCK))
    case.write(LOCKCODE, 0).range(LOCKCODE, code, code)
    case.write(CODE, 0).range(CODE, code - 1, code + 1)

    # Reserved bit and restore strobe read 0
    case.write(CTRL, 0xF1).read(CTRL, 0x71)
    case.write(CTRL, ctrl(7, AUTO_RELOCK, OVERRIDE_ON) & ~ENABLE)
    case.read(CTRL, 0x76).read(STATUS, 0)
    case.write(CTRL, CTRL_RESET).mark().lock(LOCK_LIMIT_CK, -1, 0).range(LOCKCODE, code, code)
    case.write(CTRL, ctrl(3, RESTORE)).read(CTRL, CTRL_RESET)
    yield case


def all_cases():
    groups = (lock_from_reset_cases, crossing_cases, failed_search_cases, reset_access_cases,
              settling_cases, restore_guard_cases, stranded_restore_cases, half_period_cases,
              one_and_half_period_cases, clock_change_cases, supply_step_cases, slew_limit_cases,
              guard_band_cases, cold_ramp_cases, end_of_range_cases, noise_cases, noisy_floor_cases,
              override_cases, register_case)
    return [case for group in groups for case in group()]


def noise_trip_rate():
    """Inverted-split trips a pair for the noise cases' plant and noise."""
    plant = crossing_plant(60, "tt", 600)
    return inverted_trip_per_pair(plant.fine_ps / 2, plant.fine_ps)


# ======================================================================
# Build and run
# ======================================================================

def build(out):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    images = {}
    for name, bench in (("logic_tb", LOGIC_TB), ("reset_tb", RESET_TB)):
        image = out / f"{name}.vvp"
        run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(bench), str(RTL)],
                             capture_output=True, text=True, timeout=120)
        (out / f"{name}.build.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not image.is_file():
            raise BenchError(f"{name} build failed:\n{run.stderr.strip()}")
        images[name] = image
    return images


def simulate(image, folder, plusargs):
    try:
        run = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True,
                             cwd=folder, timeout=CASE_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder.name}: simulation timed out after {CASE_SECONDS} s") from None
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{folder.name}: vvp exited with {run.returncode}")
    return run.stdout.splitlines()


def parse_done(name, lines):
    """(failure count, notes, fail lines) from a run's output."""
    notes, fails, done = [], [], []
    for line in lines:
        word = line.split(" ", 1)[0]
        if word == "note":
            notes.append(line[5:])
        elif word == "fail":
            fails.append(line[5:])
        elif word == "done" and re.fullmatch(r"done \d+( \d+)?", line):
            done.append(line)
        elif word == "error":
            raise BenchError(f"{name}: {line[6:]}")
        else:
            raise BenchError(f"{name}: unparsed line {line!r}")
    if len(done) != 1:
        raise BenchError(f"{name}: the run did not finish")
    return [int(field) for field in done[0].split()[1:]], notes, fails


def run_case(image, out, case):
    folder = out / "cases" / case.name
    folder.mkdir(parents=True, exist_ok=True)
    write_plants(folder / "plant.txt", case.plants)
    (folder / "case.txt").write_text("\n".join(case.lines) + "\n")
    lines = simulate(image, folder, ["+plant=plant.txt", "+case=case.txt"])
    (count,), notes, fails = parse_done(case.name, lines)
    if count != len(fails):
        raise BenchError(f"{case.name}: {count} failures counted, {len(fails)} printed")
    return notes, fails + judge_status(case, notes)


def judge_status(case, notes):
    """Fail lines for STATUS reads of status_in() that gave none of their values."""
    if not case.status_choices:
        return []
    reads = [int(match.group(1)) for note in notes
             if (match := re.fullmatch(rf"address {STATUS} reads (\d+)", note))]
    if len(reads) != len(case.status_choices):
        raise BenchError(f"{case.name}: {len(reads)} STATUS reads for {len(case.status_choices)} judgements")
    return [f"STATUS reads 0x{value:02x}, expected one of {', '.join(f'0x{choice:02x}' for choice in choices)}"
            for value, choices in zip(reads, case.status_choices) if value not in choices]


def run_reset_test(image, out):
    unknowns = 0
    for start in ("running", "stopped"):
        folder = out / f"reset_{start}"
        folder.mkdir(parents=True, exist_ok=True)
        lines = simulate(image, folder, [f"+start={start}"])
        (count, edges), notes, fails = parse_done(f"reset_{start}", lines)
        if fails or edges == 0:
            raise BenchError(f"reset_{start}: no edges checked")
        unknowns += count
    return unknowns


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ======================================================================
# Main
# ======================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic testbench and reset test of dll_ctrl")
    parser.add_argument("--out", help="run folder when not under signoff")
    parser.add_argument("--case", action="append", help="run only the named cases")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or args.out or str(ROOT / "build" / "logic" / "bench")
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        images = build(out)
        cases = all_cases()
        if args.case:
            unknown = set(args.case) - {case.name for case in cases}
            if unknown:
                raise BenchError(f"unknown cases {sorted(unknown)}")
            cases = [case for case in cases if case.name in args.case]
        report = []
        failed = 0
        for case in cases:
            notes, fails = run_case(images["logic_tb"], out, case)
            failed += bool(fails)
            report.append(f"{case.name:28s} {'fail' if fails else 'pass'}  {'; '.join(notes)}")
            for line in fails:
                report.append(f"{'':28s} {line}")

        # The noise cases run some thousand pairs, so the trip rate of the
        # inverted-split rule is judged from its pair probabilities.
        trip_rate = noise_trip_rate()
        trip_ok = trip_rate < TRIP_LIMIT
        failed += not trip_ok
        report.append(f"{'inverted_trip_rate':28s} {'pass' if trip_ok else 'fail'}  "
                      f"{trip_rate:.3g} a pair against {TRIP_LIMIT:g}")
        unknowns = run_reset_test(images["reset_tb"], out)
    except (BenchError, PlantError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    (out / "logic_bench.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report), file=sys.stderr)
    print(f"failures = {failed}")
    print(f"cases = {len(cases) + 1}")
    print(f"reset_unknowns = {unknowns}")
    print(f"inverted_trip_per_pair = {trip_rate:.3g}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
