# ======================================================================
# test_controller.py  Inverted split rule and logic bench plumbing
# ======================================================================

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402
from controller import LOL_INVERTED, Controller, State  # noqa: E402
from plant import corner_plant, crossing_plant, inverted_codes, lock_code, write_plants  # noqa: E402

BENCH = ROOT / "tb" / "logic_bench.py"


def reads_of(plant, sigma_ps=0.0, rng=None):
    if sigma_ps == 0.0:
        return plant.read
    return lambda code: plant.read(code, round(rng.gauss(0.0, sigma_ps) * 1000))


def step(controller, reads, cycles):
    """Runs logic cycles and returns the (lock, lol) levels after each edge."""
    levels = []
    for _ in range(cycles):
        controller.edge(reads(controller.code))
        levels.append((controller.lock, controller.lol))
    return levels


def locked(plant, update_k=3, auto_relock=False):
    controller = Controller(update_k=update_k, auto_relock=auto_relock)
    step(controller, reads_of(plant), 64)
    assert controller.lock and controller.center == lock_code(plant)
    return controller


# ----------------------------------------------------------------------
# Half-period starts
# ----------------------------------------------------------------------

# Inverted splits count on every pair whatever k is. The first pair is
# judged on the third edge after the restore and the twelfth 22 edges later.
@pytest.mark.parametrize("update_k", [0, 3, 7])
def test_restore_at_half_period_raises_loss_of_lock(update_k):
    plant = corner_plant("tt", 400)
    half = inverted_codes(plant)[0]
    assert half < lock_code(plant)
    controller = Controller(update_k=update_k)
    controller.restore(half)
    levels = step(controller, reads_of(plant), 2 * LOL_INVERTED + 2)
    assert [lol for _, lol in levels].index(True) + 1 == 3 + 2 * (LOL_INVERTED - 1)
    assert not any(lock for lock, _ in levels)
    assert controller.lol and controller.state == State.TRACK
    assert controller.center == half


def test_restore_at_half_period_relocks_at_one_period():
    plant = corner_plant("tt", 400)
    controller = Controller(update_k=3, auto_relock=True)
    controller.restore(inverted_codes(plant)[0])
    step(controller, reads_of(plant), 160)
    assert controller.lol and controller.lock
    assert controller.center == lock_code(plant)


def test_frequency_step_to_one_and_half_periods_raises_loss_of_lock():
    slow, fast = corner_plant("tt", 400), corner_plant("tt", 600)
    controller = locked(slow)
    code = controller.center
    assert code in inverted_codes(fast)
    levels = step(controller, reads_of(fast), 40)
    assert controller.lol and not controller.lock
    assert controller.center == code
    first = [lol for _, lol in levels].index(True)
    assert all(lock for lock, _ in levels[:first])


def test_frequency_step_to_one_and_half_periods_relocks():
    slow, fast = corner_plant("tt", 400), corner_plant("tt", 600)
    controller = locked(slow, auto_relock=True)
    step(controller, reads_of(fast), 160)
    assert controller.lol and controller.lock
    assert controller.center == lock_code(fast)


# ----------------------------------------------------------------------
# Count of inverted splits
# ----------------------------------------------------------------------

def inverted_reads(center):
    return lambda code: 1 if code == center else 0


def test_twelfth_inverted_split_in_a_row_drops_lock():
    plant = corner_plant("tt", 600)
    controller = locked(plant, update_k=7)
    counts = []
    while not controller.lol:
        step(controller, inverted_reads(controller.center), 1)
        counts.append(controller.inverted)
        assert len(counts) < 2 * LOL_INVERTED + 4
    assert max(counts) == LOL_INVERTED - 1
    assert not controller.lock


def test_lock_split_clears_the_inverted_count():
    plant = corner_plant("tt", 600)
    controller = locked(plant, update_k=0)
    while controller.inverted < LOL_INVERTED - 1:
        step(controller, inverted_reads(controller.center), 1)
    step(controller, reads_of(plant), 8)
    assert controller.inverted == 0
    assert controller.lock and not controller.lol


def test_restore_never_locks_on_an_inverted_split():
    plant = corner_plant("tt", 600)
    controller = Controller(update_k=0)
    controller.restore(lock_code(plant))
    levels = step(controller, inverted_reads(controller.center), 4)
    assert not any(lock for lock, _ in levels)


# ----------------------------------------------------------------------
# Detector noise at the lock point
# ----------------------------------------------------------------------

@pytest.mark.parametrize("update_k", [0, 3, 7])
def test_noisy_votes_at_lock_keep_lock(update_k):
    plant = crossing_plant(60, "tt", 600)
    code = lock_code(plant)
    controller = locked(plant, update_k=update_k)
    rng = random.Random(1)
    noisy = reads_of(plant, plant.fine_ps / 2, rng)
    clean = reads_of(plant)
    flips = {code: 0, code + 1: 0}
    for _ in range(4096):
        applied = controller.code
        read = noisy(applied)
        if applied in flips and read != clean(applied):
            flips[applied] += 1
        controller.edge(read)
        assert controller.lock and not controller.lol
    assert min(flips.values()) > 100
    assert abs(controller.center - code) <= 1


# ----------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------

def bench_environment():
    return {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}


def test_plant_file_holds_delays_and_reads_in_fs(tmp_path):
    plant = corner_plant("tt", 600)
    path = tmp_path / "plant.txt"
    write_plants(path, [plant, corner_plant("tt", 400, duty=0.488)])
    lines = path.read_text().splitlines()
    assert lines[0] == "2"
    assert lines[1] == "1666667 1000 833334"
    assert lines[2] == "739000 1"
    assert lines[3] == "754000 1"
    code = lock_code(plant)
    assert lines[2 + code] == f"{739000 + 15000 * code} 0"
    assert lines[3 + code] == f"{739000 + 15000 * (code + 1)} 1"
    assert lines[258] == "2500000 1000 1220000"
    assert len(lines) == 2 * 257 + 1


def test_run_output_is_parsed():
    count, notes, fails = logic_bench.parse_done("case", ["note lock 192 CK", "fail line 3 (read): x",
                                                          "done 1"])
    assert count == [1] and notes == ["lock 192 CK"] and fails == ["line 3 (read): x"]
    assert logic_bench.parse_done("reset", ["done 0 1204"])[0] == [0, 1204]


@pytest.mark.parametrize("lines", [[], ["note lock 192 CK"], ["done 0", "done 0"], ["done x"],
                                   ["VVP ERROR: width mismatch", "done 0"], ["error no plant file"]])
def test_garbled_or_unfinished_run_is_an_error(lines):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_done("case", lines)


def test_bench_runs_one_case(tmp_path):
    run = subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path), "--case", "lock_tt_600"],
                         capture_output=True, text=True, timeout=120, env=bench_environment())
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(figures) == ["failures", "cases", "reset_unknowns", "inverted_trip_per_pair", "cpu_seconds"]
    assert figures["failures"] == "0" and figures["cases"] == "2" and figures["reset_unknowns"] == "0"
    assert float(figures["inverted_trip_per_pair"]) < 1e-12
    assert float(figures["cpu_seconds"]) > 0
    assert "lock 192 CK" in (tmp_path / "logic_bench.txt").read_text()


def test_bench_counts_a_failing_case(tmp_path):
    case = logic_bench.Case("wrong_code", corner_plant("tt", 600)).reset()
    case.lock(logic_bench.LOCK_LIMIT_CK).range(logic_bench.LOCKCODE, 0, 0)
    image = logic_bench.build(tmp_path)["logic_tb"]
    notes, fails = logic_bench.run_case(image, tmp_path, case)
    assert len(fails) == 1 and "reads 61, expected 0 to 0" in fails[0]


@pytest.mark.parametrize("choices, failed", [((0x21,), False), ((0x34, 0x36), True), ((0x34, 0x21), False),
                                             ((0x21, 0x34), False)])
def test_status_read_is_judged_against_its_choices(tmp_path, choices, failed):
    case = logic_bench.Case("status_choice", corner_plant("tt", 600)).reset()
    case.lock(logic_bench.LOCK_LIMIT_CK).status_in(*choices)
    image = logic_bench.build(tmp_path)["logic_tb"]
    notes, fails = logic_bench.run_case(image, tmp_path, case)
    assert "address 1 reads 33" in notes
    assert fails == (["STATUS reads 0x21, expected one of 0x34, 0x36"] if failed else [])


def test_status_judgement_without_its_read_is_an_error():
    case = logic_bench.Case("status_choice", corner_plant("tt", 600)).reset().status_in(0x21)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge_status(case, ["lock 192 CK"])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge_status(case, ["address 1 reads 33", "address 1 reads 33"])


def test_unknown_command_is_an_error(tmp_path):
    case = logic_bench.Case("bad", corner_plant("tt", 600)).reset().add("jump", 1)
    image = logic_bench.build(tmp_path)["logic_tb"]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_case(image, tmp_path, case)


def garbled_run(tmp_path, edit_plant=None, case_text="reset 4 1 0 0\n"):
    image = logic_bench.build(tmp_path)["logic_tb"]
    folder = tmp_path / "cases" / "garbled"
    folder.mkdir(parents=True)
    write_plants(folder / "plant.txt", [corner_plant("tt", 600)])
    if edit_plant:
        lines = (folder / "plant.txt").read_text().splitlines()
        (folder / "plant.txt").write_text("\n".join(edit_plant(lines)) + "\n")
    (folder / "case.txt").write_text(case_text)
    return logic_bench.parse_done("garbled", logic_bench.simulate(image, folder, ["+plant=plant.txt",
                                                                                 "+case=case.txt"]))


def drop_high_time(lines):
    lines[1] = " ".join(lines[1].split()[:2])
    return lines


def swap_a_read(lines):
    delay, read = lines[2].split()
    lines[2] = f"{delay} {1 - int(read)}"
    return lines


@pytest.mark.parametrize("edit", [drop_high_time, swap_a_read, lambda lines: lines[:100]])
def test_garbled_plant_file_is_an_error(tmp_path, edit):
    with pytest.raises(logic_bench.BenchError):
        garbled_run(tmp_path, edit)


@pytest.mark.parametrize("text", ["reset 4 1 0\n", "reset 4 1 0 0\nat 2 0 0 0\nat 1 0 0 0\n",
                                  "reset 4 1 0 0\nswitch 3 0 0 0\n", "reset 4 1 0 0\nramp 1000 0 0 0\n"])
def test_garbled_case_line_is_an_error(tmp_path, text):
    with pytest.raises(logic_bench.BenchError):
        garbled_run(tmp_path, case_text=text)


def test_bench_without_icarus_fails(tmp_path):
    environment = bench_environment()
    environment["PATH"] = str(Path(sys.executable).parent)
    run = subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path)],
                         capture_output=True, text=True, timeout=60, env=environment)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "iverilog" in run.stderr
