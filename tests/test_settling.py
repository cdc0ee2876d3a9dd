# ======================================================================
# test_settling.py  behavioural settling run and its readers
# ======================================================================

import json
import math
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import settling  # noqa: E402
from measure import MeasureError  # noqa: E402
from settling import (Digital, Fit, SettlingError, center_sequence, duty_cycle, phase_errors,  # noqa: E402
                      read_events, settle)

PS = 1e-12
PERIOD_600 = 1e6 / 600


def line_fit(base=260.0, fine=15.0, period_ps=PERIOD_600, **changes):
    """Equal fine steps, coarse steps of eight, matched replica (loop = path + 350 ps)."""
    path = [base + fine * code for code in range(256)]
    interpolator = [100.0 + fine * step for step in range(8)]
    fit = Fit(corner="test", vdd_v=1.2, period_ps=period_ps, path_rise_ps=path, path_fall_ps=path,
              pi_rise_ps=interpolator, pi_fall_ps=interpolator, t_rx_ps=150.0, t_rxr_ps=150.0,
              t_dqdrv_ps=200.0, t_repdrv_ps=200.0, pd_offset_ps=0.0, t_pd_ps=50.0, t_div_ps=300.0,
              t_clock_to_output_ps=220.0, retime_fine_ps=60.0, retime_coarse_ps=60.0)
    return replace(fit, **changes)


@pytest.fixture(scope="module")
def logic():
    assert settling.LOGIC.is_file(), f"{settling.LOGIC} is missing: run make cosim before the tests"
    return settling.LOGIC


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def test_fit_one_period_code_at_70_4():
    fit = line_fit(base=260.6)
    assert fit.one_period_code() == pytest.approx(70.4, abs=0.01)
    assert fit.crossing_code() == 70


def test_fit_detector_offset_moves_the_crossing_up():
    assert line_fit(base=260.6, pd_offset_ps=30.0).one_period_code() == pytest.approx(72.4, abs=0.01)
    assert line_fit(base=260.6, pd_offset_ps=30.0).crossing_code() == 72


@pytest.mark.parametrize("name, value", [
    ("path_rise_ps", [300.0] * 255),
    ("pi_fall_ps", [100.0] * 9),
    ("path_fall_ps", [300.0] * 255 + [math.nan]),
    ("t_rx_ps", math.nan),
    ("t_dqdrv_ps", -5.0),
    ("pi_rise_ps", [100.0] * 7 + [-1.0]),
    ("t_div_ps", "300"),
    ("corner", ""),
])
def test_garbled_fit_fails(name, value):
    with pytest.raises(ValueError):
        line_fit(**{name: value})


def test_fit_with_line_shorter_than_interpolator_fails():
    with pytest.raises(ValueError, match="not longer"):
        line_fit(base=50.0)


def test_fit_json_round_trip_and_missing_field(tmp_path):
    fit = line_fit()
    fit.to_json(tmp_path / "fit.json")
    assert Fit.from_json(tmp_path / "fit.json") == fit

    fields = asdict(fit)
    del fields["retime_fine_ps"]
    (tmp_path / "short.json").write_text(json.dumps(fields))
    with pytest.raises(ValueError, match="retime_fine_ps"):
        Fit.from_json(tmp_path / "short.json")
    (tmp_path / "broken.json").write_text("{ not json")
    with pytest.raises(ValueError):
        Fit.from_json(tmp_path / "broken.json")
    with pytest.raises(ValueError):
        Fit.from_json(tmp_path / "absent.json")


def test_settle_refuses_before_any_simulation(tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(ValueError, match="fit_400"):
        settle(line_fit(), folder, cases=("reset_400",))
    with pytest.raises(ValueError, match="unknown cases"):
        settle(line_fit(), folder, cases=("reset_500",))
    with pytest.raises(ValueError, match="crossing"):
        settle(line_fit(base=110.0, fine=1.0), folder, cases=("reset_600",))
    with pytest.raises(ValueError, match="600 MHz"):
        settle(line_fit(period_ps=2500.0), folder, cases=("reset_600",))
    with pytest.raises(ValueError, match="400 MHz"):
        settle(line_fit(), folder, cases=("reset_400",), fit_400=line_fit())
    assert not folder.exists()


def test_run_past_its_time_limit_fails(logic, tmp_path):
    with pytest.raises(SettlingError, match="ran past"):
        settling.run_cases([settling.Case("slow", line_fit())], tmp_path, minutes=0.002)


def test_missing_logic_library_fails(tmp_path):
    with pytest.raises(SettlingError, match="make cosim"):
        settle(line_fit(), tmp_path, cases=("reset_600",), logic=tmp_path / "nolib.so")


# ----------------------------------------------------------------------
# Event records and the phase-error reader
# ----------------------------------------------------------------------

def eprint_text(nodes):
    """An ngspice eprint table of {name: [(time, level), ...]}."""
    names = list(nodes)
    times = sorted({0.0} | {when for changes in nodes.values() for when, _ in changes})
    levels = {name: 0 for name in names}
    rows = []
    for when in times:
        for name in names:
            for change, level in nodes[name]:
                if change == when:
                    levels[name] = level
        rows.append(f"{when:.12e}    " + "    ".join(f"{levels[name]}s" for name in names))
    return ("\n**** Results Data ****\n\nTime or Step\n" + "\n".join(names) + "\n\n\n"
            + "\n".join(rows) + "\n\n\n\n**** Messages ****\n")


def clock(start, period, count):
    return [(start + index * period / 2, 1 - index % 2) for index in range(2 * count)]


@pytest.mark.parametrize("skew_ps", [7.3, -7.3])
def test_phase_error_of_a_synthetic_record(tmp_path, skew_ps):
    period = PERIOD_600 * PS
    path = tmp_path / "record.events"
    path.write_text(eprint_text({"ck": clock(1e-9, period, 20),
                                 "dq": clock(1e-9 + period + skew_ps * PS, period, 20)}))
    nodes = read_events(path, ["ck", "dq"])
    errors = phase_errors(nodes["ck"].edges(), nodes["dq"].edges(), period) / PS
    assert np.isnan(errors[0])
    assert errors[1:] == pytest.approx(np.full(19, skew_ps), abs=0.1)


def test_phase_error_marks_a_missing_dq_edge():
    period = PERIOD_600 * PS
    ck = 1e-9 + np.arange(6) * period
    dq = np.delete(ck + 20 * PS, 3)
    errors = phase_errors(ck, dq, period) / PS
    assert np.isnan(errors[3])
    assert errors[[0, 1, 2, 4, 5]] == pytest.approx(np.full(5, 20.0), abs=0.01)


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError):
        phase_errors(np.array([1e-9]), np.array([]), PERIOD_600 * PS)


@pytest.mark.parametrize("text, why", [
    ("nothing here\n", "no eprint table"),
    ("Time or Step\nck\nclk\n\n0.0 0s 0s\n", "nodes"),
    ("Time or Step\nck\ndq\n\n0.0 0s 0s\nnan? 1s 0s\n", "not an event row"),
    ("Time or Step\nck\ndq\n\n0.0 0s 0s\n1e-9 1s\n", "expected a time"),
    ("Time or Step\nck\ndq\n\n2e-9 0s 0s\n1e-9 1s 0s\n", "backwards"),
    ("Time or Step\nck\ndq\n\n**** Messages ****\n", "no events"),
])
def test_garbled_event_record_fails(tmp_path, text, why):
    path = tmp_path / "garbled.events"
    path.write_text(text)
    with pytest.raises(MeasureError, match=why):
        read_events(path, ["ck", "dq"])


def test_lost_ck_pulse_fails_the_record():
    period = PERIOD_600 * PS
    ck = clock(1e-9, period, 40)
    del ck[21:23]
    logic = clock(2e-9, 8 * period, 4)
    nodes = {name: Digital(np.array([0.0] + [when for when, _ in changes]),
                           np.array([0] + [level for _, level in changes]))
             for name, changes in (("ck", ck), ("clk_logic", logic))}
    stop = 2e-9 + 32 * period
    with pytest.raises(MeasureError, match="lost"):
        settling.check_clocks(nodes, period, stop)
    nodes["ck"] = Digital(np.array([0.0] + [when for when, _ in clock(1e-9, period, 40)]),
                          np.array([0] + [level for _, level in clock(1e-9, period, 40)]))
    settling.check_clocks(nodes, period, stop)


def test_clk_logic_that_stops_early_fails_the_record():
    # Every edge lies on the grid, but the record of clk_logic ends two
    # logic cycles before the run does.
    period = PERIOD_600 * PS
    ck = clock(1e-9, period, 60)
    logic = clock(2e-9, 8 * period, 4)
    nodes = {name: Digital(np.array([0.0] + [when for when, _ in changes]),
                           np.array([0] + [level for _, level in changes]))
             for name, changes in (("ck", ck), ("clk_logic", logic))}
    settling.check_clocks(nodes, period, 2e-9 + 32 * period)
    with pytest.raises(settling.LostEdgesError, match="stops"):
        settling.check_clocks(nodes, period, 2e-9 + 48 * period)


def pulses(rises, period):
    """A node high for half a period from each rising edge."""
    times = np.sort(np.concatenate(([0.0], rises, np.asarray(rises) + period / 2)))
    return Digital(times, np.concatenate(([0], np.tile([1, 0], len(rises)))))


def line_record(codes, line_codes, offset_ps=0.0):
    """CK, and DQ leaving at the forward delay of line_codes[k] in logic cycle k; clk_logic edges and codes."""
    period = PERIOD_600 * PS
    fit = line_fit()
    edges = 2e-9 + np.arange(len(codes) + 1) * 8 * period
    ck = 1e-9 + np.arange(8 * len(codes) + 8) * period
    cycle = np.clip(np.searchsorted(edges, ck, side="right") - 1, 0, len(codes) - 1)
    dq = ck + (fit.forward_ps[np.asarray(line_codes)[cycle]] + offset_ps) * PS
    return fit, period, {"ck": pulses(ck, period), "dq": pulses(dq, period)}, edges[:-1], np.asarray(codes)


@pytest.mark.parametrize("offset_ps", [0.0, 0.6, -0.6])
def test_line_that_follows_the_code_passes(offset_ps):
    codes = [40, 41, 40, 42, 41, 56, 41]
    settling.check_line_follows_code(*line_record(codes, codes, offset_ps))


@pytest.mark.parametrize("offset_ps", [1.5, -1.5])
def test_line_off_its_forward_delay_either_way_fails(offset_ps):
    codes = [40, 41, 40, 42]
    with pytest.raises(settling.LostEdgesError, match="off its forward delay"):
        settling.check_line_follows_code(*line_record(codes, codes, offset_ps))


def test_code_change_that_never_reaches_the_line_fails():
    # The logic moves on from code 48, and the plant's line stays on it.
    codes = [16, 32, 48, 64, 80, 96]
    with pytest.raises(settling.LostEdgesError, match="not on code 64"):
        settling.check_line_follows_code(*line_record(codes, [16, 32, 48, 48, 48, 48]))


def test_logic_cycle_without_dq_edges_fails():
    fit, period, nodes, edges, codes = line_record([40, 41, 40, 41], [40, 41, 40, 41])
    rises = nodes["dq"].edges("rising")
    nodes["dq"] = pulses(rises[(rises < edges[1]) | (rises > edges[2])], period)
    with pytest.raises(settling.LostEdgesError, match="no DQ edge"):
        settling.check_line_follows_code(fit, period, nodes, edges, codes)


def test_missing_event_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_events(tmp_path / "absent.events", ["ck"])


@pytest.mark.parametrize("high, expected", [(0.4, 40.0), (0.6, 60.0)])
def test_duty_cycle_known_answer(high, expected):
    period = PERIOD_600 * PS
    starts = 1e-9 + np.arange(40) * period
    times = np.sort(np.concatenate(([0.0], starts, starts + high * period)))
    levels = np.concatenate(([0], np.tile([1, 0], 40)))
    assert duty_cycle(Digital(times, levels), 32) == pytest.approx(expected, abs=0.01)


def test_duty_cycle_needs_enough_cycles():
    period = PERIOD_600 * PS
    starts = np.arange(10) * period
    times = np.sort(np.concatenate((starts, starts + period / 2)))
    assert duty_cycle(Digital(times, np.tile([1, 0], 10)), 32) is None


# ----------------------------------------------------------------------
# Tracking code
# ----------------------------------------------------------------------

def test_center_sequence_places_moves_both_ways():
    # restore at 65: c, c + 1 pairs, a move up applies 67 at once
    codes = np.array([16, 65, 66, 65, 67, 66, 67, 66, 66, 65, 66, 65])
    assert list(center_sequence(codes, 1)) == [65, 65, 65, 66, 66, 66, 66, 65, 65, 65, 65]


# Code sequences of the model's controller restored at k = 7 against a
# detector that reads every code above a fixed one late
def test_center_sequence_follows_slews_both_ways():
    codes = np.array([70, 71, 70, 70, 69, 70, 69, 68, 67, 66, 65, 64, 63, 64, 65, 64, 65])
    centers = [70, 70, 70, 69, 69, 69, 69, 68, 68, 67, 66, 65, 64, 64, 64, 64, 64]
    assert list(center_sequence(codes, 0)) == centers
    codes = np.array([70, 71, 70, 72, 71, 72, 71, 73, 74, 75, 76, 77, 75, 76, 75, 76, 75])
    centers = [70, 70, 70, 71, 71, 71, 71, 72, 72, 73, 74, 75, 75, 75, 75, 75, 75]
    assert list(center_sequence(codes, 0)) == centers


def test_center_sequence_holds_c_at_the_ends():
    codes = np.array([4, 5, 4, 4, 3, 4, 3, 2, 1, 0, 0, 0, 1, 0, 1, 0, 1])
    centers = [4, 4, 4, 3, 3, 3, 3, 2, 2, 1, 0, 0, 0, 0, 0, 0, 0]
    assert list(center_sequence(codes, 0)) == centers
    codes = np.array([250, 251, 250, 252, 251, 252, 251, 253, 254, 255, 255, 254, 255, 254, 255, 254, 255])
    centers = [250, 250, 250, 251, 251, 251, 251, 252, 252, 253, 254, 254, 254, 254, 254, 254, 254]
    assert list(center_sequence(codes, 0)) == centers


def test_center_sequence_refuses_a_broken_alternation():
    with pytest.raises(MeasureError):
        center_sequence(np.array([70, 71, 70, 75, 70]), 0)
    with pytest.raises(MeasureError):
        center_sequence(np.array([70, 71, 70, 69, 68, 64]), 0)
    with pytest.raises(MeasureError):
        center_sequence(np.array([]), 0)


# ----------------------------------------------------------------------
# Loop runs
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def locked_runs(logic, tmp_path_factory):
    # Falling edges 33.3 ps slower than rising ones make DQ high 52 % of CK
    fit = line_fit(base=260.6)
    fit = replace(fit, path_fall_ps=[delay + 33.3 for delay in fit.path_rise_ps])
    return settle(fit, tmp_path_factory.mktemp("settling"),
                  cases=("reset_600", "restore_below", "restore_above"), jobs=2)


def test_search_locks_at_70(locked_runs):
    result = locked_runs["reset_600"]
    assert result.lock_code == 70
    assert not result.search_fail and not result.lol
    assert result.lock_held_ck >= 32
    assert 100 < result.lock_ck < 304
    assert result.final_code == 70
    # forward delay 1660 and 1675 ps against 1666.7, alternately
    assert result.held_phase_error_ps() == pytest.approx((1660.6 + 1675.6) / 2 - PERIOD_600, abs=0.05)
    assert result.dq_duty_pct == pytest.approx(52.0, abs=0.01)


@pytest.mark.parametrize("name, start", [("restore_below", 65), ("restore_above", 75)])
def test_restores_settle_without_limit_cycle(locked_runs, name, start):
    result = locked_runs[name]
    assert result.restore_code == start
    assert result.final_code in (70, 71)
    assert result.locked and not result.lol
    assert result.quiet_cycles >= 16
    # A counted move, a dropped pair, a second agreeing pair that starts the
    # slew, its blank cycle, then a move every logic cycle: 11 logic cycles
    assert 11 * 8 - 8 <= result.settle_ck <= 11 * 8 + 8
    assert result.centers[0] == start
    assert np.all(np.abs(np.diff(result.centers)) <= 1)


def test_carry_at_lock_moves_no_edge_off_its_code(logic, tmp_path):
    # Lock alternates 71 = (8, 7) and 72 = (9, 0), a carry on every change.
    # Every locked DQ edge must sit at the delay of one of the two codes.
    fit = line_fit(base=260.6 - 1.5 * 15)
    result = settle(fit, tmp_path, cases=("reset_600",))["reset_600"]
    assert result.lock_code == 71
    locked = result.phase_error_ps[-64:]
    expected = fit.forward_ps[[71, 72]] - PERIOD_600
    assert np.all(np.min(np.abs(locked[:, None] - expected[None, :]), axis=1) < 0.01)


def test_detector_offset_moves_the_lock_up(logic, tmp_path):
    # fbclk must trail rxclk by 30 ps (two fine steps) before q reads late
    result = settle(line_fit(base=260.6, pd_offset_ps=30.0), tmp_path, cases=("reset_600",))["reset_600"]
    assert result.lock_code == 72


def test_crossing_below_the_guard_band_raises_search_fail(logic, tmp_path):
    fit = line_fit(base=260.6 + 65 * 15)
    assert fit.crossing_code() == 5
    result = settle(fit, tmp_path, cases=("reset_600",))["reset_600"]
    assert result.search_fail
    assert not result.locked
    assert result.status >> 2 & 1


def test_crossing_in_the_first_segment_above_the_guard_band_locks(logic, tmp_path):
    fit = line_fit(base=260.6 + 60 * 15)
    assert fit.crossing_code() == 10
    result = settle(fit, tmp_path, cases=("reset_600",))["reset_600"]
    assert result.locked and not result.search_fail
    assert result.lock_code == 10
