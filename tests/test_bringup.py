# ======================================================================
# test_bringup.py  Bring-up library on the model's register block
# ======================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "bringup"))

import binding  # noqa: E402
from plant import LINES, corner_plant, line_params, lock_code  # noqa: E402
from registers import (ADDR_CLEAR, ADDR_CODE, ADDR_CTRL, ADDR_LOCKCODE, ADDR_OVERRIDE, ADDR_STATUS,  # noqa: E402
                       ST_HOLD, ST_IDLE, ST_STOP, ST_TRACK, RegisterBlock, RegisterError)

CORNERS = tuple(LINES)
RESTORE_K0 = 0x09


# ----------------------------------------------------------------------
# Plants and library
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    # A missing compiler is a failure, never a skip
    assert shutil.which("g++"), "g++ is needed to build the bring-up library"
    build = subprocess.run(["make", "-s", "bringup"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return binding.load()


def never_crossing(fck_mhz=600):
    """A line a quarter period past one period and only 32 ps long, read late at every code."""
    period = 1e6 / fck_mhz
    return line_params(fck_mhz, 1.25 * period, 1.0, 0.0, 27.0, 1.2)


def failed_search(library):
    bringup = binding.Bringup(RegisterBlock(never_crossing()), library)
    status, result = bringup.start(bringup.config())
    assert status == "search_fail"
    assert result.status == binding_status(search_fail=True, state=ST_STOP)
    return bringup


def binding_status(lock=False, lol=False, search_fail=False, state=0):
    return int(lock) | int(lol) << 1 | int(search_fail) << 2 | state << 3


def locked(library, corner="tt", fck_mhz=600, **config):
    plant = corner_plant(corner, fck_mhz)
    bringup = binding.Bringup(RegisterBlock(plant.params), library)
    status, result = bringup.start(bringup.config(**config))
    assert status == "ok"
    return bringup, plant, result


# ----------------------------------------------------------------------
# Register block
# ----------------------------------------------------------------------

def test_register_fields_follow_the_rtl():
    block = RegisterBlock(corner_plant("tt", 600).params)
    assert block.read(ADDR_CTRL) == 0x31
    block.write(ADDR_CTRL, 0x5A)
    assert block.read(ADDR_CTRL) == 0x52
    assert (block.controller.update_k, block.controller.auto_relock, block.override) == (5, True, False)
    block.write(ADDR_OVERRIDE, 0xA5)
    assert block.read(ADDR_OVERRIDE) == 0xA5
    assert block.read(ADDR_CLEAR) == 0


def test_override_holds_the_code_and_its_release_restarts_the_search():
    plant = corner_plant("tt", 600)
    block = RegisterBlock(plant.params)
    block.write(ADDR_OVERRIDE, 200)
    block.write(ADDR_CTRL, 0x35)
    block.step(3)
    assert block.read(ADDR_CODE) == 200
    assert block.read(ADDR_STATUS) == binding_status(state=ST_HOLD)
    block.write(ADDR_CTRL, 0x31)
    block.step(64)
    assert block.read(ADDR_STATUS) == binding_status(lock=True, state=ST_TRACK)
    assert block.read(ADDR_LOCKCODE) == lock_code(plant)


def test_enable_low_idles_and_clear_waits_for_the_next_edge():
    block = RegisterBlock(never_crossing())
    block.step(64)
    assert block.read(ADDR_STATUS) == binding_status(search_fail=True, state=ST_STOP)
    block.write(ADDR_CTRL, 0x30)
    block.write(ADDR_CLEAR, 0)
    assert block.read(ADDR_STATUS) & 0x04
    block.step(1)
    assert block.read(ADDR_STATUS) == binding_status(state=ST_IDLE)


@pytest.mark.parametrize("address, value", [(6, 0), (-1, 0), (ADDR_OVERRIDE, 256), (ADDR_OVERRIDE, -1),
                                            (ADDR_CTRL, 1.0), (ADDR_STATUS, 0), (ADDR_CODE, 0),
                                            (ADDR_LOCKCODE, 0)])
def test_register_block_refuses_a_bad_access(address, value):
    block = RegisterBlock(corner_plant("tt", 600).params)
    before = [block.read(register) for register in range(6)]
    with pytest.raises(RegisterError):
        block.write(address, value)
    assert block.writes == []
    assert [block.read(register) for register in range(6)] == before


# ----------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------

def test_status_names(library):
    bringup = binding.Bringup(RegisterBlock(corner_plant("tt", 600).params), library)
    assert [bringup.status_name(status) for status in range(10)] == list(binding.STATUS_NAMES)
    assert bringup.status_name(10) == "unknown"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("fck_mhz", [400, 600])
def test_lock_at_every_corner(library, corner, fck_mhz):
    bringup, plant, result = locked(library, corner, fck_mhz, update_k=2)
    expected = lock_code(plant)
    assert bringup.block.writes == [(ADDR_CTRL, 0x20), (ADDR_CLEAR, 1), (ADDR_CTRL, 0x21)]
    assert result.status == binding_status(lock=True, state=ST_TRACK)
    assert result.lock_code == expected
    assert result.code in (expected, expected + 1)
    assert 0 < result.cycles <= 40 and bringup.waited == result.cycles + 1


def test_lock_time_out_when_the_clock_stops(library):
    bringup = binding.Bringup(RegisterBlock(corner_plant("tt", 600).params), library)
    bringup.block.clock_running = False
    status, result = bringup.start(bringup.config(lock_cycles=1000, poll_cycles=7))
    assert status == "timeout"
    assert result.cycles == 1000 and bringup.waited == 1001
    assert result.status == binding_status(state=1)


def test_lock_time_out_on_a_short_bound(library):
    bringup = binding.Bringup(RegisterBlock(corner_plant("tt", 600).params), library)
    status, result = bringup.start(bringup.config(lock_cycles=10, poll_cycles=4))
    assert status == "timeout" and result.cycles == 10
    status, result = bringup.wait_lock(bringup.config(lock_cycles=40))
    assert status == "ok" and result.lock_code == lock_code(corner_plant("tt", 600))


# ----------------------------------------------------------------------
# Failed search
# ----------------------------------------------------------------------

def test_failed_search_restarts(library):
    bringup = failed_search(library)
    plant = corner_plant("tt", 600)
    bringup.block.params = plant.params
    bringup.block.writes.clear()
    status, result = bringup.recover(bringup.config())
    assert status == "restarted"
    assert bringup.block.writes == [(ADDR_CTRL, 0x30), (ADDR_CLEAR, 1), (ADDR_CTRL, 0x31)]
    assert result.status == binding_status(lock=True, state=ST_TRACK)
    assert result.lock_code == lock_code(plant)


def test_failed_search_restores_a_saved_code(library):
    plant = corner_plant("ss", 400)
    saved = lock_code(plant)
    bringup = failed_search(library)
    bringup.block.params = plant.params
    bringup.block.writes.clear()
    status, result = bringup.recover(bringup.config(update_k=0), saved)
    assert status == "restored"
    assert bringup.block.writes == [(ADDR_CLEAR, 1), (ADDR_OVERRIDE, saved), (ADDR_CTRL, RESTORE_K0)]
    assert result.status == binding_status(lock=True, state=ST_TRACK)
    assert result.code in (saved, saved + 1) and result.lock_code == 0
    assert bringup.read_register(ADDR_OVERRIDE) == ("ok", saved)
    assert bringup.read_register(ADDR_CTRL) == ("ok", 0x01)


def test_failed_search_that_fails_again_is_reported(library):
    bringup = failed_search(library)
    assert bringup.recover(bringup.config())[0] == "search_fail"
    status, result = bringup.recover(bringup.config(), 100)
    assert status == "lost_lock"
    assert result.status & 0x07 == binding_status(lol=True)


def test_tracking_is_enabled_after_a_restore(library):
    plant = corner_plant("tt", 400)
    bringup = failed_search(library)
    bringup.block.params = plant.params
    assert bringup.recover(bringup.config(update_k=0), lock_code(plant))[0] == "restored"
    assert bringup.enable_tracking(bringup.config(update_k=6, auto_relock=1)) == "ok"
    assert bringup.block.writes[-1] == (ADDR_CTRL, 0x63)
    assert (bringup.block.controller.update_k, bringup.block.controller.auto_relock) == (6, True)
    status, result = bringup.monitor(bringup.config(), 256)
    assert status == "ok" and result.cycles == 256
    assert result.code in (lock_code(plant), lock_code(plant) + 1)


# ----------------------------------------------------------------------
# Loss of lock
# ----------------------------------------------------------------------

@pytest.mark.parametrize("auto_relock", [0, 1])
def test_loss_of_lock_after_a_delay_step(library, auto_relock):
    bringup, plant, _ = locked(library, "tt", 600)
    assert bringup.enable_tracking(bringup.config(auto_relock=auto_relock)) == "ok"
    status, result = bringup.monitor(bringup.config(poll_cycles=4), 64)
    assert status == "ok" and result.cycles == 64

    # 600 ps is 40 fine steps, beyond the slew's 24 moves
    bringup.block.shift_ps = 600.0
    status, result = bringup.monitor(bringup.config(poll_cycles=4), 200)
    assert status == "lost_lock"
    assert result.status & 0x03 == binding_status(lol=True)
    assert result.cycles <= 40

    # lol stays set through the relock, so the search's own lock is read
    bringup.block.step(64)
    status, result = bringup.read_codes()
    assert status == "ok"
    if auto_relock:
        assert result.status == binding_status(lock=True, lol=True, state=ST_TRACK)
        assert result.lock_code == lock_code(plant, shift_fs=600000)
    else:
        assert result.status & 0x03 == binding_status(lol=True)


def test_small_delay_step_is_tracked(library):
    bringup, plant, result = locked(library, "tt", 600)
    bringup.block.shift_ps = 150.0
    status, after = bringup.monitor(bringup.config(), 200)
    assert status == "ok"
    assert after.code < result.code - 5


# ----------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("address, value, expected", [
    (6, 1, "bad_address"), (-1, 1, "bad_address"), (ADDR_STATUS, 1, "bad_address"),
    (ADDR_CODE, 1, "bad_address"), (ADDR_LOCKCODE, 1, "bad_address"),
    (ADDR_OVERRIDE, 256, "bad_value"), (ADDR_OVERRIDE, -1, "bad_value"), (ADDR_CTRL, 0x81, "bad_value")])
def test_bad_register_write_is_refused(library, address, value, expected):
    bringup = binding.Bringup(RegisterBlock(corner_plant("tt", 600).params), library)
    before = [bringup.read_register(register) for register in range(5)]
    assert bringup.write_register(address, value) == expected
    assert bringup.block.writes == []
    assert [bringup.read_register(register) for register in range(5)] == before


def test_bad_register_read_is_refused(library):
    bringup = binding.Bringup(RegisterBlock(corner_plant("tt", 600).params), library)
    assert bringup.read_register(ADDR_CLEAR) == ("bad_address", -1)
    assert bringup.read_register(6) == ("bad_address", -1)


@pytest.mark.parametrize("call, expected", [
    (lambda bringup: bringup.recover(bringup.config(), 256), "bad_value"),
    (lambda bringup: bringup.recover(bringup.config(), -2), "bad_value"),
    (lambda bringup: bringup.start(bringup.config(update_k=8)), "bad_value"),
    (lambda bringup: bringup.start(bringup.config(update_k=-1)), "bad_value"),
    (lambda bringup: bringup.start(bringup.config(auto_relock=2)), "bad_value"),
    (lambda bringup: bringup.start(bringup.config(lock_cycles=0)), "bad_argument"),
    (lambda bringup: bringup.enable_tracking(bringup.config(update_k=8)), "bad_value"),
    (lambda bringup: bringup.monitor(bringup.config(), -1), "bad_argument")])
def test_bad_argument_writes_nothing(library, call, expected):
    bringup = binding.Bringup(RegisterBlock(corner_plant("tt", 600).params), library)
    outcome = call(bringup)
    assert (outcome if isinstance(outcome, str) else outcome[0]) == expected
    assert bringup.block.writes == [] and bringup.waited == 0
    assert bringup.read_register(ADDR_CTRL) == ("ok", 0x31)
    assert bringup.read_register(ADDR_OVERRIDE) == ("ok", 0)


def test_callback_error_is_raised(library):
    block = RegisterBlock(corner_plant("tt", 600).params)
    bringup = binding.Bringup(block, library)

    def broken(address):
        raise RegisterError("bus stuck")
    block.read = broken
    with pytest.raises(binding.BindingError, match="bus stuck"):
        bringup.read_codes()
