# ======================================================================
# test_benches.py  known-answer tests of the bench measurements
# ======================================================================

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise as ch  # noqa: E402
import measure  # noqa: E402
import range_bench as rb  # noqa: E402
from measure import MeasureError  # noqa: E402
from waveforms import PERIOD, PS, VDD, square  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------

EDGE = 40 * PS


def wave(rises, falls, low=0.0, high=VDD, stop=40e-9, start_high=False):
    """Piecewise-linear clock with EDGE-wide ramps centred on the given crossing times."""
    points = [(0.0, high if start_high else low)]
    for time, level in sorted([(time, high) for time in rises] + [(time, low) for time in falls]):
        other = low if level == high else high
        points += [(time - EDGE / 2, other), (time + EDGE / 2, level)]
    points.append((stop, points[-1][1]))
    time = np.array([point[0] for point in points])
    return measure.Waveform(time, np.array([point[1] for point in points]))


def on_grid(signal, grid):
    return measure.Waveform(grid, np.interp(grid, signal.time, signal.value))


def clock_edges(first, count, period=PERIOD):
    rises = first + period * np.arange(count)
    return rises, rises + period / 2


# ----------------------------------------------------------------------
# Edge pairing
# ----------------------------------------------------------------------

def test_chain_pairs_by_count_past_a_period():
    start = 1e-9 + PERIOD * np.arange(4)
    stop = np.concatenate(([0.5e-9], start + 2.3e-9))
    np.testing.assert_allclose(ch.chain(start, stop, 3, 0, 10e-9, "x"), 2.3e-9)


def test_chain_with_too_few_edges_fails():
    start = 1e-9 + PERIOD * np.arange(4)
    with pytest.raises(MeasureError):
        ch.chain(start, start[:2] + 0.2e-9, 3, 0, PERIOD, "x")


def test_chain_delay_out_of_range_fails():
    start = 1e-9 + PERIOD * np.arange(3)
    with pytest.raises(MeasureError):
        ch.chain(start, start + 0.9 * PERIOD, 3, 0, PERIOD / 2, "x")


def path_waves(t_rx, t_pi, t_line, t_dq, count=4):
    rises, falls = clock_edges(ch.CK_START + ch.CK_EDGE / 2, count)
    grid = np.arange(0, 15e-9, 1 * PS)
    ck = on_grid(wave(rises, falls, 0.4, 0.8), grid)
    waves = {"ckp": ck, "ckn": measure.Waveform(grid, 1.2 - ck.value),
             "rxclk": wave(rises + t_rx, falls + t_rx),
             "linein": wave(rises + t_rx + t_pi, falls + t_rx + t_pi, high=1.07),
             "dllclk": wave(rises + t_rx + t_pi + t_line, falls + t_rx + t_pi + t_line, high=1.07),
             "dq": wave(rises + t_rx + t_pi + t_line + t_dq, falls + t_rx + t_pi + t_line + t_dq)}
    return {name: on_grid(signal, grid) for name, signal in waves.items()}


def test_path_edges_known_delays_both_edges():
    waves = path_waves(150 * PS, 600 * PS, 2.3e-9, 300 * PS)
    for polarity in ("rising", "falling"):
        edges = ch.path_edges(waves, VDD, 1.07, PERIOD, 3, polarity)
        np.testing.assert_allclose(edges.rxclk - edges.ck, 150 * PS, atol=0.01 * PS)
        np.testing.assert_allclose(edges.linein - edges.rxclk, 600 * PS, atol=0.01 * PS)
        np.testing.assert_allclose(edges.dllclk - edges.linein, 2.3e-9, atol=0.01 * PS)
        np.testing.assert_allclose(edges.dq - edges.dllclk, 300 * PS, atol=0.01 * PS)


def test_path_edges_missing_output_edge_fails():
    waves = path_waves(150 * PS, 600 * PS, 2.3e-9, 300 * PS, count=2)
    with pytest.raises(MeasureError):
        ch.path_edges(waves, VDD, 1.07, PERIOD, 3, "rising")


def stage_waves(times):
    """y nodes falling at the given times (y4 first), rising half a period later."""
    return {f"y{stage}": wave([time + PERIOD / 2], [time], high=1.07, start_high=True)
            for stage, time in zip(range(4, 0, -1), times)}


def test_stage_times_known_answer():
    times = [1.2e-9, 1.42e-9, 1.64e-9, 1.925e-9]
    found = ch.stage_times(stage_waves(times), 1.07, 0.8e-9, range(4, 0, -1), PERIOD, "rising")
    np.testing.assert_allclose(found, times, atol=0.01 * PS)


def test_stage_times_bypassed_stage_reads_near_zero():
    times = [1.2e-9, 1.42e-9, 1.41e-9, 1.63e-9]
    found = ch.stage_times(stage_waves(times), 1.07, 0.8e-9, range(4, 0, -1), PERIOD, "rising")
    assert found[2] - found[1] == pytest.approx(-10 * PS, abs=0.01 * PS)


def test_stage_times_missing_edge_fails():
    waves = stage_waves([1.2e-9, 1.42e-9, 1.64e-9, 1.925e-9])
    waves["y2"] = measure.Waveform(np.array([0.0, 40e-9]), np.array([1.07, 1.07]))
    with pytest.raises(MeasureError):
        ch.stage_times(waves, 1.07, 0.8e-9, range(4, 0, -1), PERIOD, "rising")


# ----------------------------------------------------------------------
# Replica outputs
# ----------------------------------------------------------------------

def replica_waves(offset, crossing=2.0e-9, swing=0.33, fbclk_delay=150 * PS):
    """A replica pair around 0.6 V with a differential offset, one rising and one falling crossing."""
    grid = np.arange(0, 6e-9, 1 * PS)
    settled = wave([crossing], [crossing + PERIOD / 2], -swing, swing, stop=6e-9)
    diff = np.interp(grid, settled.time, settled.value) + offset
    rise = grid[np.argmax(diff > 0)]
    fall = grid[np.argmax((grid > rise) & (diff < 0))]
    return {"repp": measure.Waveform(grid, ch.CK_CM + diff / 2),
            "repn": measure.Waveform(grid, ch.CK_CM - diff / 2),
            "fbclk": on_grid(wave([rise + fbclk_delay], [fall + fbclk_delay], stop=6e-9), grid)}


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_replica_edge_reads_the_crossing_as_it_lies(offset):
    waves = replica_waves(offset)
    shift = -offset / (2 * 0.33 / EDGE)
    t_repdrv, t_rxr = ch.replica_edge(waves, VDD, PERIOD, 1.7e-9, "rising")
    assert t_repdrv == pytest.approx(0.3e-9 + shift, abs=1 * PS)
    assert t_rxr == pytest.approx(150 * PS, abs=1.5 * PS)
    t_fall, _ = ch.replica_edge(waves, VDD, PERIOD, 1.7e-9 + PERIOD / 2, "falling")
    assert t_fall == pytest.approx(0.3e-9 - shift, abs=1 * PS)


def test_replica_edge_without_crossing_or_fbclk_fails():
    waves = replica_waves(0.0)
    with pytest.raises(MeasureError):
        ch.replica_edge(waves, VDD, PERIOD, 3.5e-9, "rising")
    waves["fbclk"] = measure.Waveform(waves["fbclk"].time, np.zeros_like(waves["fbclk"].time))
    with pytest.raises(MeasureError):
        ch.replica_edge(waves, VDD, PERIOD, 1.7e-9, "rising")


@pytest.mark.parametrize("offset", [0.01, -0.02])
def test_replica_residual_is_the_mean_difference_over_a_cycle(offset):
    grid = np.arange(0, 10e-9, 1 * PS)
    diff = square(grid, PERIOD, 1e-9, high=0.55, low_level=-0.33, high_level=0.33)
    diff -= np.mean(diff[(grid >= 1e-9) & (grid < 1e-9 + 3 * PERIOD)])
    waves = {"repp": measure.Waveform(grid, ch.CK_CM + (diff + offset) / 2),
             "repn": measure.Waveform(grid, ch.CK_CM - (diff + offset) / 2)}
    assert ch.replica_residual(waves, 1e-9 + PERIOD, 1e-9 + 2 * PERIOD) == pytest.approx(offset, abs=2e-4)
    with pytest.raises(MeasureError):
        ch.replica_residual(waves, 9e-9, 9e-9 + PERIOD)


def coupled_pair(start, step=0.31, settle=12e-9, first=1.4e-9, cycles=4, high=0.51, cm=ch.CK_CM):
    """repp and repn through a single-pole coupling from a square ep, started at (start, cm + cm - start).

    Returns the waves, the dllclk rising edges and the settled offset of
    repp before a rising edge, from a run of 60 cycles.
    """
    dt = 1 * PS
    def run(count, initial):
        grid = np.arange(0, first + (count + 0.5) * PERIOD, dt)
        ep = np.where(grid < first - 1e-12, 0.0, square(grid, PERIOD, first, high=high, edge=30 * PS,
                                                        high_level=1.0))
        value = np.empty_like(grid)
        value[0] = initial - cm
        decay = np.exp(-dt / settle)
        for index in range(1, grid.size):
            value[index] = value[index - 1] * decay + step * (ep[index] - ep[index - 1])
        return grid, value
    grid, value = run(cycles, start)
    edges = first - 20 * PS + PERIOD * np.arange(cycles + 1)
    waves = {"repp": measure.Waveform(grid, cm + value), "repn": measure.Waveform(grid, cm - value)}
    long_grid, long_value = run(60, start)
    settled = float(np.interp(edges[0] + 59 * PERIOD, long_grid, long_value))
    return waves, edges, settled


@pytest.mark.parametrize("start", [0.43, 0.40])
def test_settled_replica_levels_from_a_run_off_its_settled_state(start):
    waves, edges, settled = coupled_pair(start)
    low, high, settle = ch.settled_replica(waves, PERIOD, edges, (start, 2 * ch.CK_CM - start))
    assert settle == pytest.approx(12e-9, rel=0.02)
    assert low == pytest.approx(settled, abs=0.3e-3)
    assert high == pytest.approx(-settled, abs=0.3e-3)


@pytest.mark.parametrize("high", [0.47, 0.53])
def test_settled_replica_follows_the_duty(high):
    waves, edges, settled = coupled_pair(0.43, high=high)
    low, _, _ = ch.settled_replica(waves, PERIOD, edges, (0.43, 0.77))
    assert low == pytest.approx(settled, abs=0.3e-3)
    assert settled == pytest.approx(-high * 0.31, abs=0.01)


def test_settled_replica_short_run_or_rising_plateau_fails():
    waves, edges, _ = coupled_pair(0.43, cycles=2)
    with pytest.raises(MeasureError):
        ch.settled_replica(waves, PERIOD, edges, (0.43, 0.77))
    waves, edges, _ = coupled_pair(0.43, settle=-12e-9)
    with pytest.raises(MeasureError):
        ch.settled_replica(waves, PERIOD, edges, (0.43, 0.77))


def test_precharge_levels_grow_back_over_the_wait():
    low, high = ch.precharge_levels((-0.2, 0.21), 10e-9, 2e-9)
    assert ch.CK_CM - low == pytest.approx(0.2 * np.exp(0.2))
    assert high - ch.CK_CM == pytest.approx(0.21 * np.exp(0.2))


def test_precharge_levels_follow_the_common_mode_and_the_supply():
    low, high = ch.precharge_levels((-0.2, 0.2), 10e-9, 2e-9, cm=0.3)
    assert (low + high) / 2 == pytest.approx(0.3)
    assert high - low == pytest.approx(0.4 * np.exp(0.2))
    low, high = ch.precharge_levels((-0.2, 0.2), 10e-9, 2e-9, cm=0.9, scale=1.1)
    assert (low + high) / 2 == pytest.approx(0.9)
    assert high - low == pytest.approx(0.44 * np.exp(0.2))


def test_replica_mismatch_signs():
    late_forward = ch.ReplicaDelays(t_rx=160 * PS, t_dqdrv=210 * PS, t_repdrv=200 * PS, t_rxr=150 * PS)
    assert late_forward.mismatch == pytest.approx(20 * PS)
    late_replica = ch.ReplicaDelays(t_rx=150 * PS, t_dqdrv=200 * PS, t_repdrv=210 * PS, t_rxr=160 * PS)
    assert late_replica.mismatch == pytest.approx(-20 * PS)


# ----------------------------------------------------------------------
# Line tables
# ----------------------------------------------------------------------

def line_run(stage=220 * PS, first=284 * PS, pi=None, replica=(150, 340, 345, 160), full_shift=0.0,
             input_shift=0.0, replica_zero=None):
    pi = np.array(pi if pi is not None else [640 + 24 * step for step in range(8)]) * PS
    stages = np.full(30, stage)
    stages[0] = first
    delays = ch.ReplicaDelays(*(value * PS for value in replica))
    zero_delays = ch.ReplicaDelays(*(value * PS for value in replica_zero)) if replica_zero else delays
    zero = 415 * PS + input_shift * np.arange(8) / 7
    return ch.LineRun(pi_rise=pi, pi_fall=pi + 10 * PS, pi_full=pi[0] + full_shift, pi_full_fall=pi[0] + 10 * PS,
                      zero_rise=zero, zero_fall=zero + 5 * PS, entry_rise=446 * PS, entry_fall=440 * PS,
                      stage_rise=stages, stage_fall=stages, exit_rise=171 * PS, exit_fall=175 * PS,
                      one_rise=681 * PS, one_fall=686 * PS,
                      replica=zero_delays, replica_fall=zero_delays, replica_one=delays, replica_one_fall=delays,
                      replica_offset=0.0, falling_clean=8, vdll=1.07)


def characterisation(line=None, drifts=(), period=PERIOD):
    line = line or line_run()
    reference = ch.StaticRun(ch.Condition("corner", 27.0, 1.2), t_rx=150 * PS, t_pi=650 * PS, line=1.34e-9,
                             entry=446 * PS, stage=220 * PS, t_dqdrv=340 * PS, vdll=1.13)
    return ch.Characterisation("tt_1p20V_27C", period, 27.0, 1.2, False, 1.13, line, reference,
                               ch.Detector(2 * PS, 1 * PS), tuple(drifts), {"main": 60.0, "reference": 20.0})


def test_line_composition_known_answer():
    line = line_run().line()
    assert line[0] == pytest.approx(415 * PS)
    assert line[1] == pytest.approx(681 * PS)
    assert line[2] == pytest.approx((446 + 284 + 171) * PS)
    assert line_run().line("fall")[1] == pytest.approx(686 * PS)
    assert line[5] - line[4] == pytest.approx(220 * PS)
    assert line.size == 32


def test_path_follows_the_coarse_code_and_the_line_input():
    plain = line_run().path()
    path = line_run(full_shift=6.2 * PS, input_shift=3.5 * PS).path()
    assert path.shape == (32, 8)
    np.testing.assert_allclose(path[0] - plain[0], 3.5 * PS * np.arange(8) / 7, atol=1e-18)
    np.testing.assert_allclose(path[31, 0] - plain[31, 0], 6.2 * PS)
    np.testing.assert_allclose(path[10, 7] - plain[10, 7], 6.2 * PS * 10 / 31 + 3.5 * PS)


def test_loop_and_forward_tables():
    result = characterisation()
    loop = result.loop_table()
    assert loop[0] == pytest.approx((640 + 415 + 345 + 160) * PS)
    assert loop[3 * 8 + 5] - loop[3 * 8] == pytest.approx(5 * 24 * PS)
    np.testing.assert_allclose(result.forward_table() - loop, (150 - 160 + 340 - 345) * PS)


@pytest.mark.parametrize("later", [15, -15])
def test_coarse_0_takes_its_own_replica_delay(later):
    plain = characterisation().loop_table()
    zero = (150, 340, 345 + later, 160)
    result = characterisation(line_run(replica_zero=zero))
    loop = result.loop_table()
    np.testing.assert_allclose(loop[:8] - plain[:8], later * PS, atol=1e-18)
    np.testing.assert_allclose(loop[8:], plain[8:], atol=1e-18)
    assert result.replica.t_repdrv == pytest.approx(345 * PS)


def test_fine_steps_end_with_the_carry():
    steps = characterisation().fine_steps(4)
    np.testing.assert_allclose(steps[:7], 24 * PS)
    assert steps[7] == pytest.approx((220 - 7 * 24) * PS)


def test_lock_code_estimate_is_last_code_below_the_period():
    result = characterisation()
    loop = result.loop_table()
    code = ch.lock_code_estimate(result, PERIOD)
    assert loop[code] < PERIOD <= loop[code + 1]
    with pytest.raises(MeasureError):
        ch.lock_code_estimate(result, 0.5e-9)


def static(condition, stage, line, t_pi, replica=(150, 340, 345, 160)):
    return ch.StaticRun(condition, t_rx=replica[0] * PS, t_pi=t_pi, line=line, entry=446 * PS, stage=stage,
                        t_dqdrv=replica[1] * PS, vdll=1.13, t_repdrv=replica[2] * PS, t_rxr=replica[3] * PS)


def test_drift_shifts_the_fixed_part_and_scales_the_stages():
    line = line_run(replica=(152, 343, 341, 163))
    reference = static(ch.Condition("corner", 27, 1.2), 220 * PS, 1340 * PS, 650 * PS)
    cold = static(ch.Condition("temp_m40c", -40, 1.2), 242 * PS, 1400 * PS, 670 * PS, replica=(140, 330, 338, 150))
    drift = ch.drift_of(line, reference, cold)
    path = line.loop_path()
    replica = (341 + 163 + (338 + 150) - (345 + 160)) * PS
    expected = path[10, 3] + 80 * PS + (path[10, 3] - path[4, 0]) * 0.1 + replica
    assert drift.loop[10 * 8 + 3] == pytest.approx(expected)
    assert drift.loop[4 * 8] == pytest.approx(path[4, 0] + 80 * PS + replica)
    corner_offset = (152 - 163 + 343 - 341) * PS
    assert drift.offset == pytest.approx(corner_offset + (140 - 150 + 330 - 338) * PS - (150 - 160 + 340 - 345) * PS)


def test_params_carry_measured_tables():
    line = line_run()
    reference = static(ch.Condition("corner", 27, 1.2), 220 * PS, 1340 * PS, 650 * PS)
    conditions = [ch.Condition("temp_m40c", -40, 1.2), ch.Condition("temp_105c", 105, 1.2),
                  ch.Condition("vdd_low", 27, 1.18), ch.Condition("vdd_high", 27, 1.22)]
    runs = [static(conditions[0], 242 * PS, 1400 * PS, 670 * PS), static(conditions[1], 200 * PS, 1290 * PS, 630 * PS),
            static(conditions[2], 224 * PS, 1360 * PS, 655 * PS), static(conditions[3], 216 * PS, 1320 * PS, 645 * PS)]
    result = characterisation(line, [ch.drift_of(line, reference, run) for run in runs])
    params = result.params()
    np.testing.assert_allclose(params.loop_delay_table(), result.loop_table() * 1e12)
    np.testing.assert_allclose(params.loop_delay_table(temp_c=-40), result.drifts[0].loop * 1e12)
    assert params.drift_temp_c == (-40.0, 105.0)
    assert params.pd_offset_ps == pytest.approx(2.0)
    supply = (result.drifts[3].loop - result.drifts[2].loop) * 1e12 / 0.04
    np.testing.assert_allclose(params.supply_table_ps_per_v, supply)
    assert supply[0] < 0


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def reference_for_windows(t_pi=300 * PS):
    return ch.StaticRun(ch.Condition("corner", 27, 1.2), t_rx=150 * PS, t_pi=t_pi, line=1.3e-9, entry=400 * PS,
                        stage=200 * PS, t_dqdrv=300 * PS, vdll=1.13, t_rx_fall=150 * PS, t_pi_fall=t_pi)


def test_code_changes_fall_inside_their_windows():
    codes = [0, 0, 248, 249]
    sel_times, fine_times = ch.change_times(codes, PERIOD, reference_for_windows())
    ck_rise = ch.CK_START + 3 * PERIOD + ch.CK_EDGE / 2
    linein_fall = ck_rise - PERIOD / 2 + 150 * PS + 300 * PS
    assert linein_fall < fine_times[3] < ck_rise + 150 * PS
    assert linein_fall + 200 * PS < sel_times[3] < ck_rise + 150 * PS + 300 * PS + 200 * PS


def test_shut_fine_window_keeps_the_rising_edge():
    sel_times, fine_times = ch.change_times([0, 1], PERIOD, reference_for_windows(t_pi=800 * PS))
    rx_rise = ch.CK_START + PERIOD + ch.CK_EDGE / 2 + 150 * PS
    assert fine_times[1] == pytest.approx(rx_rise - ch.CHANGE_GUARD)


def test_code_pins_tie_what_holds_and_drive_what_changes():
    lines = ch.code_pin_lines([8, 8, 9], [0.0, 1e-9, 2e-9], [0.0, 1.1e-9, 2.1e-9], VDD)
    text = "\n".join(lines)
    assert "vsel1_tie sel1 code_high 0" in text
    assert "vsel2_tie sel2 code_low 0" in text
    assert "xfine0_drv fine0 fine0_src vdd 0 sg13g2_inv_1" in text
    source = next(line for line in lines if line.startswith("vfine0_src"))
    start = 2.1e-9 - ch.DRIVER_LEAD
    assert f"{start:.6e} 1.2 {start + ch.DRIVER_EDGE:.6e} 0" in source
    assert not any(line.startswith("vfine1_src") for line in lines)


def test_top_loads_keep_wiring_on_known_nets(monkeypatch):
    monkeypatch.setattr(ch, "TOP", CASES / "top_loads.spice")
    lines = ch.top_loads(["vdd", "rxclk", "fbclk"])
    assert any(line.startswith("xmp_dpi_top vdd fbclk vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=8") for line in lines)
    assert "cw_rxclk_top rxclk 0 8f" in lines
    assert len(lines) == 2


def test_port_loads_copy_the_gates_behind_a_port():
    text = (CASES / "port_loads.spice").read_text()
    lines = ch.port_loads(text, "block", {"in": "linein", "sel": "sel3"}, {"vdd": "vdll", "vss": "0"}, "line")
    assert "xp_a_line_root vdll linein vdll vdll sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p " \
           "pd=1.88u ps=1.88u" in lines
    assert "xn_a_line_root 0 linein 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u" in lines
    assert any(line.startswith("xp_a_line_pick vdll sel3 ") for line in lines)
    assert "cw_sel_line sel3 0 2f" in lines
    assert len(lines) == 5


def test_port_loads_without_a_gate_or_a_supply_bulk_fail():
    text = (CASES / "port_loads.spice").read_text()
    assert ch.port_loads(text, "block", {"out": "dllclk"}, {"vdd": "vdll", "vss": "0"}, "line") == \
        ["cw_out_line dllclk 0 3f"]
    with pytest.raises(ch.SimulationError):
        ch.port_loads(text, "resistive", {"in": "x"}, {"vdd": "vdd", "vss": "0"}, "r")
    with pytest.raises(ch.SimulationError):
        ch.port_loads(text, "floating", {"in": "x"}, {"vdd": "vdd", "vss": "0"}, "f")
    with pytest.raises(ch.SimulationError):
        ch.port_loads(text, "nocell", {"in": "x"}, {"vdd": "vdd", "vss": "0"}, "f")


def corner_with(tmp_path, netlist):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    return ch.Corner("tt_1p20V_27C", 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_supply_lines_follow_the_bias_ports(tmp_path):
    plain = corner_with(tmp_path, ".subckt bias vdd vss pbias nbias\n.ends\n")
    lines, regulated = ch.supply_lines(plain, 1.2)
    assert "xbias vdd 0 pbias nbias bias" in lines and "vpbiasl pbias pbiasl 0" in lines
    assert any(line.startswith("vvdll vdll 0 1.13") for line in lines) and not regulated
    split = corner_with(tmp_path, ".subckt bias vdd vss vdll pbias nbias pbiasl\n.ends\n"
                                  ".subckt vreg vdd vss vdll nbias\n.ends\n")
    lines, regulated = ch.supply_lines(split, 1.2)
    assert "xbias vdd 0 vdll_reg pbias nbias pbiasl bias" in lines and "xvreg vdd 0 vdll_reg nbias vreg" in lines
    assert "vload vdll_reg vdll 0" in lines
    assert regulated and not any(line.startswith("vvdll") for line in lines)
    assert ".nodeset v(nbias)=0.45 v(pbias)=0.62 v(vdll_reg)=1.13" in lines


def test_supply_lines_unknown_port_fails(tmp_path):
    with pytest.raises(ch.SimulationError):
        ch.supply_lines(corner_with(tmp_path, ".subckt bias vdd vss iref pbias nbias\n.ends\n"), 1.2)
    with pytest.raises(ch.SimulationError):
        ch.supply_lines(corner_with(tmp_path, ".subckt rx inp inn\n.ends\n"), 1.2)


def test_regulator_state_reads_the_loaded_operating_point(monkeypatch, tmp_path):
    corner = corner_with(tmp_path, ".subckt bias vdd vss vdll pbias nbias pbiasl\n.ends\n"
                                   ".subckt vreg vdd vss vdll nbias\n.ends\n")
    log = tmp_path / "regulator.log"
    decks = []

    def fake_run(deck, folder, stem):
        decks.append(deck)
        return log

    monkeypatch.setattr(ch, "kit_cells", lambda corner: tmp_path / "kit.spice")
    monkeypatch.setattr(ch, "run", fake_run)
    log.write_text("vdd = 1.200000e+00\nvdll = 1.121268e+00\nxvreg.gate = 8.110704e-01\n"
                   "v(xvreg.zero) = 8.110754e-01\nvload#branch = 2.53e-04\npbias = 6.1e-01\n")
    start = {"vdd": 1.2, "vdll": 1.127, "xvreg.gate": 0.9, "xline.y3": 0.5}
    state = ch.regulator_state(corner, ch.Condition("corner", 27.0, 1.2), 253e-6, start)
    assert state == {"vdll": 1.121268, "xvreg.gate": 0.8110704, "xvreg.zero": 0.8110754, "pbias": 0.61}
    assert "bload vdll 0 i = 0.000253 * 0.5 * (1 + tanh((v(vdll) - 0.95) / 0.02))" in decks[0]
    assert ".nodeset v(xvreg.gate)=0.9" in decks[0] and "xline.y3" not in decks[0]
    lines = ch.state_lines({}, state, 1.2)
    assert ".ic v(xvreg.gate)=0.81107" in lines and ".nodeset v(pbias)=0.61" in lines


def test_regulator_state_without_its_nodes_fails(monkeypatch, tmp_path):
    corner = corner_with(tmp_path, ".subckt bias vdd vss vdll pbias nbias pbiasl\n.ends\n"
                                   ".subckt vreg vdd vss vdll nbias\n.ends\n")
    log = tmp_path / "regulator.log"
    log.write_text("vdd = 1.200000e+00\npbias = 6.1e-01\n")
    monkeypatch.setattr(ch, "kit_cells", lambda corner: tmp_path / "kit.spice")
    monkeypatch.setattr(ch, "run", lambda deck, folder, stem, shared=False: log)
    with pytest.raises(ch.SimulationError):
        ch.regulator_state(corner, ch.Condition("corner", 27.0, 1.2), 253e-6)
    log.write_text("vdd = 1.200000e+00\nvdll = 7.837863e-01\nxvreg.gate = 7.752732e-01\n")
    with pytest.raises(ch.SimulationError):
        ch.regulator_state(corner, ch.Condition("temp_m40c", -40.0, 1.2), 245e-6)
    plain = corner_with(tmp_path, ".subckt bias vdd vss pbias nbias\n.ends\n")
    with pytest.raises(ch.SimulationError):
        ch.regulator_state(plain, ch.Condition("corner", 27.0, 1.2), 253e-6)


def test_state_lines_keep_the_loaded_nodes_out_of_the_nodesets():
    start = {"vdd": 1.2, "vdll": 1.128, "xvreg.gate": 0.9, "xline.y3": 0.5, "ckp_src": 0.4, "xbias.n1": 0.4}
    lines = ch.state_lines(start, {"vdll": 1.121, "xvreg.gate": 0.81, "xbias.n1": 0.37}, 1.14, held={"vdd"})
    assert ".nodeset v(xline.y3)=0.475" in lines and ".nodeset v(xbias.n1)=0.37" in lines
    assert ".ic v(vdll)=1.121" in lines and ".ic v(xvreg.gate)=0.81" in lines
    assert not any(line.startswith(".nodeset v(vdd)") for line in lines)
    assert not any(line.startswith(".nodeset v(vdll)") or line.startswith(".nodeset v(xvreg.gate)")
                   or "ckp_src" in line for line in lines)


def test_cycle_mean_over_one_period_and_a_short_run_fails():
    grid = np.linspace(0, 3e-9, 3001)
    wave = measure.Waveform(grid, 250e-6 + 100e-6 * np.sin(2 * np.pi * grid / PERIOD))
    assert ch.cycle_mean(wave, 0.4e-9, PERIOD) == pytest.approx(250e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        ch.cycle_mean(wave, 2e-9, PERIOD)


def test_condition_header_changes_only_the_temperature(tmp_path):
    corner = corner_with(tmp_path, "")
    cold = ch.condition_header(corner, ch.Condition("temp_m40c", -40.0, 1.2))
    assert ".temp -40" in cold.read_text() and ".lib models.lib mos_tt" in cold.read_text()
    assert ch.condition_header(corner, ch.Condition("vdd_low", 27.0, 1.18)) == corner.header
    (tmp_path / "header.spice").write_text("* no temperature\n")
    with pytest.raises(ch.SimulationError):
        ch.condition_header(corner, ch.Condition("temp_m40c", -40.0, 1.2))


SIM_START = ch.SIM_OPTIONS + " itl1=400"


@pytest.mark.parametrize("failures, expected", [(0, [True]), (1, [True, False]), (2, [True, False, False])])
def test_run_path_steps_down_on_a_failed_operating_point(monkeypatch, tmp_path, failures, expected):
    corner = corner_with(tmp_path, "")
    tried = []

    def fake_run(deck, folder, stem):
        tried.append(deck)
        if len(tried) <= failures:
            (folder / f"{stem}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise ch.SimulationError("failed")
        return folder / f"{stem}.log"

    monkeypatch.setattr(ch, "run", fake_run)
    ch.run_path(corner, "deck", lambda start, options: (start is not None, options), start={"vdd": 1.2})
    assert [used for used, _ in tried] == expected
    assert [options for _, options in tried] == [SIM_START, "gminsteps=0", ""][:failures + 1]


def test_run_path_from_scratch_keeps_klu_first(monkeypatch, tmp_path):
    corner = corner_with(tmp_path, "")
    tried = []

    def fake_run(deck, folder, stem):
        tried.append(deck)
        if len(tried) == 1:
            (folder / f"{stem}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise ch.SimulationError("failed")
        return folder / f"{stem}.log"

    monkeypatch.setattr(ch, "run", fake_run)
    ch.run_path(corner, "deck", lambda start, options: (start is not None, options))
    assert tried == [(False, ch.SIM_OPTIONS), (False, "gminsteps=0")]


def test_run_path_gives_up_on_other_failures(monkeypatch, tmp_path):
    corner = corner_with(tmp_path, "")

    def fake_run(deck, folder, stem):
        (folder / f"{stem}.log").write_text("Error: unknown subckt\n")
        raise ch.SimulationError("failed")

    monkeypatch.setattr(ch, "run", fake_run)
    with pytest.raises(ch.SimulationError):
        ch.run_path(corner, "deck", lambda start, options: "", start={"vdd": 1.2})


def test_operating_point_from_log():
    voltages = ch.operating_point(CASES / "op_log.txt")
    assert voltages == {"vdd": 1.14, "xbias.core_n": 0.498725, "xline.y31": 1.07, "rxclk": 5.08036e-07}


def test_operating_point_missing_fails():
    with pytest.raises(ch.SimulationError):
        ch.operating_point(CASES / "garbled.txt")


def test_ck_legs_are_complementary_about_the_common_mode():
    positive, negative = ch.ck_points([(1e-9, 1), (2e-9, 0)], cm=0.3)
    for (time_p, level_p), (time_n, level_n) in zip(positive, negative):
        assert time_p == time_n
        assert level_p + level_n == pytest.approx(0.6)
    assert max(level for _, level in positive) == pytest.approx(0.5)
    assert min(level for _, level in positive) == pytest.approx(0.1)


# ----------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------

def detector_from(monkeypatch, tmp_path, text):
    log = tmp_path / "detector.log"
    log.write_text(text)
    monkeypatch.setattr(ch, "detector_deck", lambda corner, period, stem, bisections: "")
    monkeypatch.setattr(ch, "run", lambda deck, folder, stem, shared=False: log)
    return ch.detector_run(corner_with(tmp_path, ""), PERIOD, 7)


def test_detector_offset_at_the_pins(monkeypatch, tmp_path):
    found = detector_from(monkeypatch, tmp_path, (CASES / "detector_log.txt").read_text())
    assert found.offset == pytest.approx(((2.0 + 0.26) + (3.0 + 0.51)) / 2 * PS)
    assert found.hysteresis == pytest.approx(1.25 * PS)


def test_detector_threshold_at_the_bracket_fails(monkeypatch, tmp_path):
    text = (CASES / "detector_log.txt").read_text().replace("pd_threshold1 = 3.000000e-12", "pd_threshold1 = 15.9e-12")
    with pytest.raises(MeasureError):
        detector_from(monkeypatch, tmp_path, text)


def test_detector_missing_figure_fails(monkeypatch, tmp_path):
    text = (CASES / "detector_log.txt").read_text().replace("pd_pin1", "pd_pn1")
    with pytest.raises(MeasureError):
        detector_from(monkeypatch, tmp_path, text)


# ----------------------------------------------------------------------
# Detector, divider and retime timing
# ----------------------------------------------------------------------

TIMING_START = 1e-9


def timing_waves(t_pd=(90, 110), t_div=250, fine=(120, 100, 110), sel=(480, 500, 490), codes=(7, 8, 7, 128)):
    """Timing deck waves with the given delays in ps, one per q edge polarity or code change."""
    fb = TIMING_START + PERIOD * np.arange(4)
    rx_fall = TIMING_START + 0.3e-9 + PERIOD * np.arange(4)
    sample = TIMING_START + 0.8e-9 + PERIOD * np.arange(4)
    waves = {"fbclk": wave(fb, fb + PERIOD / 2),
             "pdq": wave([fb[0] + 60 * PS, fb[2] + t_pd[0] * PS], [fb[1] + t_pd[1] * PS]),
             "rxclk": wave(rx_fall - PERIOD / 2, rx_fall),
             "clk_logic": wave([rx_fall[0] + t_div * PS], []),
             "linein": wave(sample - PERIOD / 2, sample, high=1.07)}
    pins = [(f"fine{bit}", ch.fine_levels, bit, fine) for bit in range(7)]
    pins += [(f"sel{stage}", ch.sel_levels, stage, sel) for stage in range(32)]
    for pin, levels, index, delays in pins:
        states = [levels(code)[index] for code in codes]
        rises = [sample[k] + delays[k - 1] * PS for k in range(1, len(codes)) if states[k] > states[k - 1]]
        falls = [sample[k] + delays[k - 1] * PS for k in range(1, len(codes)) if states[k] < states[k - 1]]
        waves[pin] = wave(rises, falls, start_high=bool(states[0]))
    changes = [0.0] + [sample[k - 1] + PERIOD / 2 for k in range(1, len(codes))]
    return waves, list(codes), changes


def timing_of(waves, codes, changes):
    return ch.timing_figures(waves, VDD, 1.07, PERIOD, codes, changes)


@pytest.mark.parametrize("order", [1, -1])
def test_timing_known_answer_in_either_order(order):
    found = timing_of(*timing_waves(fine=(120, 100, 110)[::order], sel=(480, 500, 490)[::order]))
    assert found.t_pd_rise == pytest.approx(90 * PS, abs=0.01 * PS)
    assert found.t_pd_fall == pytest.approx(110 * PS, abs=0.01 * PS)
    assert found.t_pd == pytest.approx(100 * PS, abs=0.01 * PS)
    assert found.t_div == pytest.approx(250 * PS, abs=0.01 * PS)
    assert found.retime_fine == pytest.approx(120 * PS, abs=0.01 * PS)
    assert found.retime_coarse == pytest.approx(500 * PS, abs=0.01 * PS)
    assert found.fit_ps() == pytest.approx({"t_pd_ps": 100, "t_div_ps": 250, "retime_fine_ps": 120,
                                            "retime_coarse_ps": 500}, abs=0.01)


def test_timing_missing_q_edge_fails():
    waves, codes, changes = timing_waves()
    waves["pdq"] = wave([TIMING_START + 90 * PS], [TIMING_START + PERIOD + 110 * PS])
    with pytest.raises(MeasureError):
        timing_of(waves, codes, changes)


def test_timing_q_before_its_clock_fails():
    waves, codes, changes = timing_waves()
    waves["pdq"] = wave([TIMING_START - 90 * PS], [TIMING_START + PERIOD + 110 * PS])
    with pytest.raises(MeasureError):
        timing_of(waves, codes, changes)
    waves["pdq"] = wave([TIMING_START + PERIOD - 90 * PS], [TIMING_START + 2 * PERIOD + 110 * PS])
    with pytest.raises(MeasureError):
        timing_of(waves, codes, changes)


def test_timing_skips_the_first_decision():
    waves, codes, changes = timing_waves()
    waves["pdq"] = wave([TIMING_START + 300 * PS, TIMING_START + 2 * PERIOD + 90 * PS],
                        [TIMING_START + 150 * PS, TIMING_START + PERIOD + 110 * PS], start_high=True)
    found = timing_of(waves, codes, changes)
    assert found.t_pd_rise == pytest.approx(90 * PS, abs=0.01 * PS)
    assert found.t_pd_fall == pytest.approx(110 * PS, abs=0.01 * PS)


def test_timing_divider_without_an_edge_fails():
    waves, codes, changes = timing_waves()
    waves["clk_logic"] = wave([], [])
    with pytest.raises(MeasureError):
        timing_of(waves, codes, changes)


def test_timing_stuck_select_fails():
    waves, codes, changes = timing_waves()
    waves["sel1"] = wave([], [])
    with pytest.raises(MeasureError):
        timing_of(waves, codes, changes)


def test_timing_fine_bit_ahead_of_its_sampling_edge_fails():
    waves, codes, changes = timing_waves(fine=(-50, 100, 110))
    with pytest.raises(MeasureError):
        timing_of(waves, codes, changes)


def test_timing_schedule_changes_between_linein_edges():
    reference = reference_for_windows()
    changes, release = ch.timing_schedule(PERIOD, reference)
    assert len(changes) == len(ch.TIMING_CODES)
    first_fall = ch.CK_START + ch.CK_EDGE / 2 + PERIOD / 2 + (150 + 300) * PS
    assert changes[1] == pytest.approx(first_fall + 7 * 200 * PS / 8 + PERIOD / 2)
    assert changes[2] - changes[1] == pytest.approx(PERIOD - 7 * 200 * PS / 8)
    rx_rise = ch.CK_START + ch.CK_EDGE / 2 + 150 * PS
    assert rx_rise < release < rx_rise + PERIOD / 2


@pytest.mark.parametrize("hold", [1, 2])
def test_main_schedule_reads_the_last_edge_of_each_fine_code(hold):
    plan = ch.main_schedule(PERIOD, reference_for_windows(), hold)
    assert [plan.codes[index] for index in plan.fine] == list(range(8))
    assert all(plan.codes[index - hold + 1:index + 1] == [fine] * hold for fine, index in enumerate(plan.fine))
    assert plan.codes[plan.zero] == 0 and plan.codes[plan.travel] == plan.codes[plan.full] == 248
    assert plan.codes[plan.travel - 1] == 248
    assert plan.codes[plan.one - 1] == plan.codes[plan.one] == 8 and plan.codes[plan.one + 1] == 0
    assert plan.codes[:plan.one + 1] == [8] * (plan.one + 1)


# ----------------------------------------------------------------------
# Range figures
# ----------------------------------------------------------------------

def moved(cm, replica):
    return static(ch.Condition(f"cm_{cm}", 27, 1.2, cm), 220 * PS, 1340 * PS, 650 * PS, replica=replica)


def test_replica_at_common_mode_moves_by_the_static_runs():
    here = static(ch.Condition("corner", 27, 1.2), 220 * PS, 1340 * PS, 650 * PS, replica=(150, 340, 345, 160))
    low = moved(0.3, (146, 340, 344, 152))
    high = moved(0.9, (158, 341, 345, 161))
    result = replace(characterisation(line_run(replica=(152, 343, 341, 163))), static=here, common_modes=(low, high))
    assert result.replica_at_common_mode(0.6) == result.replica
    shifted = result.replica_at_common_mode(0.3)
    assert shifted.t_rx == pytest.approx(148 * PS) and shifted.t_rxr == pytest.approx(155 * PS)
    assert shifted.mismatch == pytest.approx(result.replica.mismatch + ((-4 + 8) + (0 + 1)) * PS)
    figures = rb.range_figures(result)
    assert figures["replica_mismatch_cm0p6_ps"] == pytest.approx(figures["replica_mismatch_ps"])
    assert figures["replica_mismatch_cm0p9_ps"] == pytest.approx((152 + 8) - (163 + 1) + (343 + 1) - 341)
    assert figures["rx_minus_rxr_cm0p3_ps"] == pytest.approx(148 - 155)
    with pytest.raises(MeasureError):
        result.replica_at_common_mode(0.45)


@pytest.mark.parametrize("sign", [1, -1])
def test_check_figures_difference_in_either_order(sign):
    characterised = ch.ReplicaDelays(150 * PS, 340 * PS, 345 * PS, 160 * PS)
    static_run = ch.ReplicaDelays(150 * PS, 340 * PS, 345 * PS, (160 - sign * 2) * PS)
    figures = rb.check_figures(characterised, static_run, "check_code8")
    assert figures["check_code8_replica_path_ps"] == pytest.approx(505)
    assert figures["check_code8_path_difference_ps"] == pytest.approx(sign * 2)
    assert figures["check_code8_rxr_difference_ps"] == pytest.approx(sign * 2)
    assert figures["check_code8_mismatch_difference_ps"] == pytest.approx(-sign * 2)


def test_check_figures_unread_delay_fails():
    characterised = ch.ReplicaDelays(150 * PS, 340 * PS, 345 * PS, 160 * PS)
    with pytest.raises(MeasureError):
        rb.check_figures(characterised, ch.ReplicaDelays(150 * PS, 340 * PS, float("nan"), 160 * PS), "check_lock")


def test_range_spares_known_answer():
    result = characterisation()
    figures = rb.range_figures(result)
    loop = result.loop_table()
    coarse = (loop[248] - loop[0]) / 31
    assert figures["spare_low_steps"] == pytest.approx((PERIOD - loop[0]) / coarse)
    assert figures["spare_high_steps"] == pytest.approx((loop[255] - PERIOD) / coarse)
    assert figures["spare_low_steps"] < figures["spare_high_steps"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_fine_step_either_order(order):
    pi = [640, 650, 690, 714, 738, 762, 786, 810] if order == 0 else [640, 680, 690, 714, 738, 762, 786, 810]
    figures = rb.range_figures(characterisation(line_run(pi=pi)))
    assert figures["fine_step_min_ps_rise"] == pytest.approx(10.0)
    assert figures["fine_step_max_ps_rise"] == pytest.approx(681 - 415 - 170, abs=1e-6)
    assert figures["pi_step_1_ps"] == pytest.approx(10.0 if order == 0 else 40.0)


def test_fine_figures_skip_unmeasured_falling_codes():
    line = line_run()
    pi_fall = line.pi_fall.copy()
    pi_fall[5:] = np.nan
    result = characterisation(replace(line, pi_fall=pi_fall))
    figures = rb.range_figures(result)
    assert figures["fine_steps_fall"] == 32 * 4
    with pytest.raises(MeasureError):
        rb.fine_figures(np.full(256, np.nan), "fall")


# ----------------------------------------------------------------------
# ngspice runs and their CPU time
# ----------------------------------------------------------------------

RC_DECK = """* rc
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran {step} {stop}
.endc
.end
"""


def test_ngspice_run_counts_its_own_cpu_time(tmp_path):
    ch._ledger.seconds = 0.0
    try:
        log = ch.run(RC_DECK.format(step="0.2n", stop="40u"), tmp_path, "rc")
        spent = ch._ledger.seconds
    finally:
        del ch._ledger.seconds
    assert log.is_file() and "rc" in log.read_text()
    assert 0.05 < spent < 30


def test_ngspice_past_its_time_limit_fails(tmp_path):
    with pytest.raises(ch.SimulationError, match="ran past"):
        ch.run(RC_DECK.format(step="0.1p", stop="100u"), tmp_path, "slow", minutes=0.01)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(ch.SimulationError, match="ngspice failed"):
        ch.run("* broken\nx1 a b nosuchcell\n.control\ntran 1n 10n\n.endc\n.end\n", tmp_path, "broken")
