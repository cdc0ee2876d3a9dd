# ======================================================================
# test_loop_bench.py  known-answer tests of the loop bench figures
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
from waveforms import PERIOD, PS, VDD, square  # noqa: E402


def write_loop(path, skew, lock_at, cycles=120, dq_high=0.5, codes=None, drop_lock=None, current=5e-3,
               divider_from=8 * PERIOD):
    time = np.arange(0, cycles * PERIOD, PERIOD / 400)
    ck = square(time, PERIOD, 0.0, low_level=0.4, high_level=0.8)
    ckn = 1.2 - ck
    dq = square(time, PERIOD, skew, high=dq_high)
    lock = np.where(time > lock_at, VDD, 0.0)
    if drop_lock is not None:
        lock = np.where(time > drop_lock, 0.0, lock)
    lol = np.zeros_like(time)
    # The divider runs from its release, one logic cycle after the restore
    clk_logic = np.where(time < divider_from, 0.0, square(time, 8 * PERIOD, 0.0))
    logic_cycle = np.floor(time / (8 * PERIOD)).astype(int)
    codes = codes or [40]
    code = np.array([codes[min(cycle, len(codes) - 1)] for cycle in logic_cycle])
    supply = -np.full_like(time, current)
    columns = [time, ck, ckn, dq, lock, lol, clk_logic, supply] + [((code >> bit) & 1) * VDD for bit in range(8)]
    header = "time v(ckp) v(ckn) v(dq) v(lock_a) v(lol_a) v(clk_logic_t) i(vdda) " + \
        " ".join(f"v(code{bit})" for bit in range(8))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


# ----------------------------------------------------------------------
# Window after lock
# ----------------------------------------------------------------------

@pytest.mark.parametrize("skew", [25 * PS, -25 * PS])
def test_skew_sign_and_size(tmp_path, skew):
    run = lb.read_transistor(write_loop(tmp_path / "loop.txt", skew, 20 * PERIOD), VDD, PERIOD)
    figures = lb.window_figures(run)
    assert figures["skew_mean_ps"] == pytest.approx(skew / PS, abs=0.5)
    assert figures["skew_fall_mean_ps"] == pytest.approx(skew / PS, abs=0.5)
    assert figures["dq_duty_pct"] == pytest.approx(50, abs=0.05)


def test_duty_from_a_late_falling_edge(tmp_path):
    run = lb.read_transistor(write_loop(tmp_path / "loop.txt", 0, 20 * PERIOD, dq_high=0.55), VDD, PERIOD)
    figures = lb.window_figures(run)
    assert figures["dq_duty_pct"] == pytest.approx(55, abs=0.1)
    assert figures["skew_fall_mean_ps"] == pytest.approx(0.05 * PERIOD / PS, abs=0.5)
    assert figures["skew_mean_ps"] == pytest.approx(0, abs=0.5)


def test_lock_held_power_and_logic_cycle(tmp_path):
    run = lb.read_transistor(write_loop(tmp_path / "loop.txt", 0, 40 * PERIOD), VDD, PERIOD)
    assert run.lock_rise == pytest.approx(40 * PERIOD, abs=PERIOD / 200)
    assert not run.lock_fell_after
    assert run.power_mw == pytest.approx(6.0, rel=0.01)
    assert np.mean(np.diff(run.logic_edges)) / PERIOD == pytest.approx(8, abs=1e-3)


def test_lock_dropped_is_seen(tmp_path):
    run = lb.read_transistor(write_loop(tmp_path / "loop.txt", 0, 20 * PERIOD, drop_lock=100 * PERIOD), VDD, PERIOD)
    assert run.lock_fell_after


def test_codes_read_half_a_logic_cycle_after_the_edge(tmp_path):
    run = lb.read_transistor(write_loop(tmp_path / "loop.txt", 0, 20 * PERIOD, codes=[0, 33, 34, 33, 35]),
                             VDD, PERIOD)
    assert list(run.codes[:6]) == [0, 33, 34, 33, 35, 35]


def test_divider_inside_the_first_logic_cycle_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt", 0, 20 * PERIOD, divider_from=4 * PERIOD)
    with pytest.raises(MeasureError, match="divider"):
        lb.read_transistor(path, VDD, PERIOD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        lb.read_transistor(tmp_path / "none.txt", VDD, PERIOD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time v(ckp)\n0 0.4\nnot a number\n")
    with pytest.raises(MeasureError):
        lb.read_transistor(path, VDD, PERIOD)


# ----------------------------------------------------------------------
# Code sequence
# ----------------------------------------------------------------------

def test_settle_and_first_correction_up():
    centers = np.array([33, 33, 33, 34, 34, 34, 34, 35, 35, 35, 35])
    assert lb.settle_ck(centers) == pytest.approx(56)
    assert lb.first_correction(centers) == 1


def test_settle_and_first_correction_down():
    centers = np.array([40, 40, 40, 39, 39, 39, 39])
    assert lb.settle_ck(centers) == pytest.approx(24)
    assert lb.first_correction(centers) == -1


def test_no_move_settles_at_zero():
    centers = np.array([35] * 8)
    assert lb.settle_ck(centers) == 0
    assert lb.first_correction(centers) == 0


def test_restored_code_missing_fails():
    with pytest.raises(MeasureError):
        lb.restore_index(np.array([0, 0, 7, 8, 7, 8]), 30)


# ----------------------------------------------------------------------
# Model comparison
# ----------------------------------------------------------------------

def test_compare_finds_the_lag_and_the_offset():
    model = np.repeat([-40.0, -20.0, 0.0, 0.0], 8)
    transistor = np.concatenate(([np.nan], model + 3.0))
    rms, worst, lag, count = lb.compare_phase(transistor, model)
    assert lag == 1
    assert rms == pytest.approx(3.0, abs=1e-9)
    assert worst == pytest.approx(3.0, abs=1e-9)
    assert count == model.size


@pytest.mark.parametrize("first, second", [(5.0, -9.0), (-9.0, 5.0)])
def test_compare_worst_either_order(first, second):
    model = np.zeros(16)
    transistor = model.copy()
    transistor[3], transistor[10] = first, second
    worst = lb.compare_phase(transistor, model, lags=[0])[1]
    assert worst == pytest.approx(9.0)


def test_compare_too_short_fails():
    with pytest.raises(MeasureError):
        lb.compare_phase(np.array([1.0, 2.0]), np.array([1.0, 2.0]))


# ----------------------------------------------------------------------
# Phase error at restore
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_restore_phase_error_drops_the_edge_in_flight(sign):
    errors = [-487.1 * sign] + [sign * value for value in (35.5, 34.6, 35.1, 34.7, 34.9, 34.6, 34.8)] + [59.4]
    assert lb.restore_phase_error(errors) == pytest.approx(34.8 * sign, abs=0.2)


def test_restore_phase_error_fails_without_paired_edges():
    with pytest.raises(MeasureError):
        lb.restore_phase_error([np.nan] * 5 + [30.0] * 3)


# ----------------------------------------------------------------------
# Start state
# ----------------------------------------------------------------------

def test_start_lines_put_the_replica_at_its_settled_levels_about_the_deck_common_mode(tmp_path):
    reference = ch.StaticRun(ch.Condition("corner", 27.0, 1.2), t_rx=150 * PS, t_pi=300 * PS, line=1.0e-9,
                             entry=300 * PS, stage=150 * PS, t_dqdrv=300 * PS, vdll=1.13, replica_low=-0.15,
                             replica_high=0.16, settle=12e-9)
    blocks = ch.Characterisation("tt_1p20V_27C", PERIOD, 27.0, 1.2, False, 1.13, None, reference,
                                 ch.Detector(0.0, 0.0), (), {})
    corner = ch.Corner("tt_1p20V_27C", 1.2, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    first = ch.CK_EDGE / 2 + 150 * PS + 300 * PS + 1.0e-9 - ch.REFERENCE_COARSE * 150 * PS
    for cm in (0.3, 0.9):
        line = [line for line in lb.start_lines(corner, blocks, cm) if "repp" in line][0]
        low, high = (float(part.split("=")[1]) for part in line.split()[1:])
        assert low == pytest.approx(cm - 0.15 * np.exp(first / 12e-9), abs=1e-5)
        assert high == pytest.approx(cm + 0.16 * np.exp(first / 12e-9), abs=1e-5)


# ----------------------------------------------------------------------
# Resolution of the model against its deck
# ----------------------------------------------------------------------

def tran_step(deck):
    """Maximum step of a deck's one tran line, s."""
    lines = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1, lines
    return float(lines[0].split()[4])


@pytest.mark.parametrize("fck_mhz", [600, 400])
def test_the_model_is_characterised_at_the_transistor_decks_step(tmp_path, monkeypatch, fck_mhz):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ch.ROOT / "cells" / f"{cell}.spice").read_text() for cell in ch.IP_CELLS))
    (tmp_path / "header.spice").write_text("* corner header\n")
    monkeypatch.setattr(ch, "kit_cells", lambda corner: tmp_path / "kit_cells.spice")
    corner = ch.Corner("tt_1p20V_27C", 1.2, 27.0, tmp_path / "header.spice", netlist, tmp_path)
    period = 1e-6 / fck_mhz
    loop = tran_step(lb.transistor_deck(corner, period, 46, 150 * PS, 100 * period))
    resolution = lb.loop_resolution(period)
    main = tran_step(ch.path_deck(corner, ch.Condition("corner", 27.0, 1.2), period, [0, 8], [0.0, 5e-9],
                                  [0.0, 5e-9], 10e-9, ["dq"], "main", period / resolution.main_step))
    assert main == pytest.approx(loop, rel=1e-3)
    assert loop == pytest.approx(period / lb.STEPS_PER_CK, rel=1e-3)


def test_the_loop_bench_characterises_at_its_own_resolution(tmp_path, monkeypatch):
    taken = {}

    class Stop(Exception):
        pass

    def measure_blocks(corner, period, resolution, **keywords):
        taken.update(period=period, resolution=resolution)
        raise Stop

    for name, value in {"CORNER": "tt_1p20V_27C", "VDD": "1.2", "TEMP": "27", "HEADER": "h", "NETLIST": "n",
                        "DIR": str(tmp_path), "FCK_MHZ": "600"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(lb, "COSIM", tmp_path / "header.spice")
    (tmp_path / "header.spice").write_text("* stands in for the logic image\n")
    monkeypatch.setattr(ch, "measure_blocks", measure_blocks)
    with pytest.raises(Stop):
        lb.main()
    assert taken["resolution"] == lb.loop_resolution(taken["period"])
    assert taken["resolution"].main_step == pytest.approx(1e-6 / 600 / lb.STEPS_PER_CK, rel=1e-3)
