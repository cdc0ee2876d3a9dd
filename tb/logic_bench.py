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
import shutil
import subprocess
import sys
from pathlib import Path

from plant import (PlantError, corner_plant, crossing_plant, inverted_codes, line_params, lock_code,
                   model_lock_ck, write_plants)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dll_ctrl.sv"
LOGIC_TB = ROOT / "tb" / "logic_tb.sv"
RESET_TB = ROOT / "tb" / "reset_tb.sv"

CASE_SECONDS = 60
LOCK_LIMIT_CK = 512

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

    def add(self, word, a=0, b=0, c=0):
        self.lines.append(f"{word} {int(a)} {int(b)} {int(c)}")
        return self

    def reset(self, running=True):
        return self.add("reset", 4, 1 if running else 0)

    def run(self, cycles):
        return self.add("run", cycles)

    def mark(self):
        return self.add("mark")

    def plant(self, index):
        return self.add("plant", index)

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

    def lol(self, limit_ck, lock_level=2):
        return self.add("lol", limit_ck, -1, lock_level)

    def hold(self, cycles, lol_level=0):
        return self.add("hold", cycles, lol_level)

    def levels(self, cycles, lock_level, lol_level):
        return self.add("levels", cycles, lock_level, lol_level)

    def code(self, value, cycles):
        return self.add("code", value, cycles)

    def flips(self, code, least):
        return self.add("flips", code, least)


def checked_lock_code(params):
    code = lock_code(params)
    if code is None:
        raise PlantError("plant has no one-period point")
    return code


# ======================================================================
# Cases
# ======================================================================

def lock_from_reset_cases():
    for corner in ("tt", "ss", "ff"):
        for fck in (400, 600):
            params = corner_plant(corner, fck)
            code = checked_lock_code(params)
            case = Case(f"lock_{corner}_{fck}", params).reset()
            case.lock(LOCK_LIMIT_CK, model_lock_ck(params), 0)
            case.read(STATUS, status(TRACK, LOCK)).range(LOCKCODE, code - 1, code + 1)
            case.hold(64).read(CTRL, CTRL_RESET)
            yield case


def crossing_cases():
    for code, corner, fck in ((27, "ss", 600), (224, "ff", 400), (235, "ff", 400)):
        params = crossing_plant(code, corner, fck)
        if checked_lock_code(params) != code:
            raise PlantError(f"crossing plant for code {code} crosses elsewhere")
        case = Case(f"crossing_{code}", params).reset()
        case.lock(LOCK_LIMIT_CK, model_lock_ck(params), 0)
        case.range(LOCKCODE, code - 1, code + 1).hold(32)
        yield case


def failed_search_cases():
    short_line = line_params(400, 400.0, 60.0, 1.0, 27.0, 1.20)
    if lock_code(short_line) is not None:
        raise PlantError("the short line has a one-period point")
    first_segment = crossing_plant(8, "ss", 600)
    for name, params in (("no_crossing", short_line), ("first_segment", first_segment)):
        case = Case(name, params).reset()
        case.levels(64, 0, 0).read(STATUS, status(STOP, SEARCH_FAIL))
        case.write(CLEAR, 0).read(STATUS, status(STOP))
        case.levels(32, 0, 0).read(STATUS, status(STOP))
        yield case


def reset_access_cases():
    params = corner_plant("tt", 600)
    model_ck = model_lock_ck(params)

    # Three accesses, the last a write, leave reg_req high across the reset
    case = Case("reset_odd_accesses", params).reset()
    case.lock(LOCK_LIMIT_CK, model_ck, 0)
    case.write(OVERRIDE, 0x55).read(OVERRIDE, 0x55).write(CTRL, ctrl(5, AUTO_RELOCK))
    case.reset().run(4).ack()
    case.read(CTRL, CTRL_RESET).read(OVERRIDE, 0)
    case.lock(LOCK_LIMIT_CK, model_ck, 0)
    yield case

    # A write of enable = 0 is still waiting for its acknowledge
    case = Case("reset_posted_write", params).reset()
    case.write(OVERRIDE, 0x55).read(OVERRIDE, 0x55).post(CTRL, 0)
    case.reset(running=False).run(4).ack()
    case.lock(LOCK_LIMIT_CK, model_ck, 0)
    case.read(CTRL, CTRL_RESET).read(OVERRIDE, 0)
    yield case


def settling_cases():
    params = corner_plant("tt", 600)
    code = checked_lock_code(params)
    for name, start in (("settle_below", code - 5), ("settle_above", code + 5)):
        case = Case(name, params).reset().lock(LOCK_LIMIT_CK)
        case.write(OVERRIDE, start).write(CTRL, ctrl(0, RESTORE)).mark()
        case.lock(LOCK_LIMIT_CK, -1, 0).hold(64).range(CODE, code, code)
        yield case


def half_period_cases():
    params = corner_plant("tt", 400)
    half = inverted_codes(params)[0]
    code = checked_lock_code(params)
    if half >= code:
        raise PlantError("the 0.5 T point is not below the one-period point")
    for relock in (False, True):
        flags = (RESTORE, AUTO_RELOCK) if relock else (RESTORE,)
        case = Case("half_period_relock" if relock else "half_period", params).reset()
        case.lock(LOCK_LIMIT_CK)
        case.write(OVERRIDE, half).write(CTRL, ctrl(3, *flags)).mark()
        case.lol(1024, 0)
        if relock:
            case.mark().lock(LOCK_LIMIT_CK, -1, 0).range(LOCKCODE, code - 1, code + 1)
            case.read(STATUS, status(TRACK, LOCK, LOL)).hold(32, 1)
        else:
            case.range(CODE, half, half).read(STATUS, status(TRACK, LOL))
            case.levels(128, 0, 1).range(CODE, half, half)
        yield case


def one_and_half_period_cases():
    slow = corner_plant("tt", 400)
    fast = corner_plant("tt", 600)
    code = checked_lock_code(slow)
    if code not in inverted_codes(fast):
        raise PlantError("the 400 MHz lock code is not a 1.5 T point at 600 MHz")
    fast_code = checked_lock_code(fast)
    for relock in (False, True):
        case = Case("one_and_half_relock" if relock else "one_and_half", slow, fast).reset()
        case.lock(LOCK_LIMIT_CK, model_lock_ck(slow), 0)
        if relock:
            case.write(CTRL, ctrl(3, AUTO_RELOCK))
        case.plant(1).mark().lol(1024)
        if relock:
            case.mark().lock(LOCK_LIMIT_CK, -1, 0).range(LOCKCODE, fast_code - 1, fast_code + 1)
            case.read(STATUS, status(TRACK, LOCK, LOL)).hold(32, 1)
        else:
            case.range(CODE, code, code).read(STATUS, status(TRACK, LOL))
            case.levels(128, 0, 1).range(CODE, code, code)
        yield case


def noise_case():
    # Lock point midway between c and c + 1, so that both votes flip
    params = crossing_plant(60, "tt", 600)
    code = checked_lock_code(params)
    fine_ps = params.coarse_ps[0] / 8
    case = Case("noisy_votes", params).reset()
    case.lock(LOCK_LIMIT_CK, model_lock_ck(params), 0).write(CTRL, ctrl(0))
    case.noise(fine_ps / 2, 1).mark().levels(4096, 1, 0)
    case.flips(code, 100).flips(code + 1, 100)
    case.range(CODE, code - 1, code + 1).read(STATUS, status(TRACK, LOCK))
    yield case


def override_cases():
    params = corner_plant("tt", 600)
    code = checked_lock_code(params)

    case = Case("override_restore", params).reset().lock(LOCK_LIMIT_CK)
    case.write(OVERRIDE, code + 3).write(CTRL, ctrl(3, OVERRIDE_ON)).run(2)
    case.code(code + 3, 32).read(STATUS, status(HOLD)).levels(16, 0, 0)
    case.write(CTRL, ctrl(3, RESTORE)).mark()
    case.lock(1024, -1, 0).range(CODE, code, code).hold(32)
    yield case

    case = Case("override_search", params).reset().lock(LOCK_LIMIT_CK)
    case.write(OVERRIDE, 200).write(CTRL, ctrl(3, OVERRIDE_ON)).run(2)
    case.code(200, 16).write(CTRL, ctrl(3)).mark()
    case.lock(LOCK_LIMIT_CK, -1, 0).range(LOCKCODE, code - 1, code + 1).hold(32)
    yield case


def loss_of_lock_cases():
    # A base delay step of 12 fine steps makes a run of moves down
    params = corner_plant("tt", 600)
    fine_ps = params.coarse_ps[0] / 8
    drifted = corner_plant("tt", 600, base_shift_ps=12 * fine_ps)
    code = checked_lock_code(params)
    drifted_code = checked_lock_code(drifted)
    for relock in (False, True):
        case = Case("run_of_eight_relock" if relock else "run_of_eight", params, drifted).reset()
        case.lock(LOCK_LIMIT_CK, model_lock_ck(params), 0)
        if relock:
            case.write(CTRL, ctrl(3, AUTO_RELOCK))
        case.plant(1).mark().lol(2048).range(CODE, code - 8, code - 8)
        if relock:
            case.mark().lock(LOCK_LIMIT_CK, -1, 0)
            case.range(LOCKCODE, drifted_code - 1, drifted_code + 1).hold(32, 1)
        else:
            case.run(256).range(CODE, drifted_code - 1, drifted_code + 1).levels(64, 0, 1)
        yield case

    # From code 20 the loop enters the guard band below 16 within five moves
    params = crossing_plant(20, "tt", 600)
    drifted = crossing_plant(12, "tt", 600)
    for relock in (False, True):
        case = Case("guard_band_relock" if relock else "guard_band", params, drifted).reset()
        case.lock(LOCK_LIMIT_CK, model_lock_ck(params), 0)
        if relock:
            case.write(CTRL, ctrl(3, AUTO_RELOCK))
        case.plant(1).mark().lol(2048).range(CODE, 15, 15)
        if relock:
            case.run(64).read(STATUS, status(STOP, LOL, SEARCH_FAIL)).levels(32, 0, 1)
        else:
            case.run(256).range(CODE, 11, 13).read(STATUS, status(TRACK, LOL)).levels(64, 0, 1)
        yield case


def register_case():
    params = corner_plant("tt", 600)
    code = checked_lock_code(params)
    case = Case("registers", params).reset().run(4)
    case.read(CTRL, CTRL_RESET).read(STATUS, 0, 0xC7).read(CODE, 0).read(OVERRIDE, 0)
    case.read(LOCKCODE, 0).read(CLEAR, 0).read(6, 0).read(7, 0)
    case.write(OVERRIDE, 0xA5).read(OVERRIDE, 0xA5).write(OVERRIDE, 0x5A).read(OVERRIDE, 0x5A)
    case.lock(LOCK_LIMIT_CK, model_lock_ck(params), 0)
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
              settling_cases, half_period_cases, one_and_half_period_cases, noise_case,
              override_cases, loss_of_lock_cases, register_case)
    return [case for group in groups for case in group()]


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
    return notes, fails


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
            report.append(f"{case.name:22s} {'fail' if fails else 'pass'}  {'; '.join(notes)}")
            for line in fails:
                report.append(f"{'':22s} {line}")
        unknowns = run_reset_test(images["reset_tb"], out)
    except (BenchError, PlantError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    (out / "logic_bench.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report), file=sys.stderr)
    print(f"failures = {failed}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
