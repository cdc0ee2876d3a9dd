# ======================================================================
# test_line_code_bench.py  routed code timing of the code-change bench
# ======================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import line_code_bench as lcb  # noqa: E402
from measure import MeasureError, Waveform  # noqa: E402
from waveforms import PERIOD, PS, VDD  # noqa: E402

GRID = np.arange(0, 8e-9, 1 * PS)
LAUNCH = 2.5e-9       # rxclk_b rise that launches the logic edge
CLOCK = 300 * PS      # clk_logic after it


def ramp(start, stop, centre, width):
    """start before centre - width / 2, stop after centre + width / 2, linear between."""
    share = np.clip((GRID - centre) / width + 0.5, 0, 1)
    return Waveform(GRID, start + (stop - start) * share)


def timing_waves(flop_rise, flop_fall, ramps=None, buffer=150 * PS):
    """Each bit's rising and falling copies at known times after LAUNCH."""
    ramps = ramps or [120 * PS] * 8
    rises = LAUNCH - PERIOD + PERIOD * np.arange(3)
    rxclk_b = np.zeros_like(GRID)
    for edge in rises:
        rxclk_b = np.maximum(rxclk_b, ramp(0, VDD, edge, 40 * PS).value * (GRID < edge + PERIOD / 2))
    waves = {"rxclk_b": Waveform(GRID, rxclk_b),
             "clk_logic": ramp(0, VDD, LAUNCH + CLOCK, 40 * PS)}
    for bit in range(8):
        waves[f"q_rise{bit}"] = ramp(0, VDD, LAUNCH + flop_rise[bit], ramps[bit])
        waves[f"rise{bit}"] = ramp(0, VDD, LAUNCH + flop_rise[bit] + buffer, 60 * PS)
        waves[f"q_fall{bit}"] = ramp(VDD, 0, LAUNCH + flop_fall[bit], ramps[bit])
        waves[f"fall{bit}"] = ramp(VDD, 0, LAUNCH + flop_fall[bit] + buffer, 60 * PS)
    return waves


RISE = (700 + 20 * np.arange(8)) * PS
FALL = (900 - 30 * np.arange(8)) * PS


def test_code_timing_known_answer():
    ramps = list((100 + 10 * np.arange(8)) * PS)
    timing = lcb.code_timing(timing_waves(RISE, FALL, ramps), VDD, PERIOD)
    assert timing["launch"] == pytest.approx(LAUNCH, abs=0.5 * PS)
    assert timing["clk_logic"] == pytest.approx(CLOCK, abs=0.5 * PS)
    np.testing.assert_allclose(timing["rise"]["flop"], RISE, atol=0.5 * PS)
    np.testing.assert_allclose(timing["fall"]["flop"], FALL, atol=0.5 * PS)
    np.testing.assert_allclose(timing["rise"]["port"], RISE + 150 * PS, atol=0.5 * PS)
    np.testing.assert_allclose(timing["fall"]["port"], FALL + 150 * PS, atol=0.5 * PS)
    np.testing.assert_allclose(timing["rise"]["ramp"], ramps, atol=1 * PS)
    np.testing.assert_allclose(timing["fall"]["ramp"], ramps, atol=1 * PS)


def test_code_timing_keeps_the_edges_apart():
    # Rising and falling copies of a bit at unequal times, both orders
    for rise, fall in ((RISE, FALL), (FALL, RISE)):
        timing = lcb.code_timing(timing_waves(rise, fall), VDD, PERIOD)
        np.testing.assert_allclose(timing["rise"]["flop"], rise, atol=0.5 * PS)
        np.testing.assert_allclose(timing["fall"]["flop"], fall, atol=0.5 * PS)


def test_code_timing_counts_from_the_launching_edge():
    # A logic edge a period later is launched by the next rxclk_b rise
    waves = timing_waves(RISE, FALL)
    shifted = {name: Waveform(wave.time, np.interp(wave.time - PERIOD, wave.time, wave.value, left=wave.value[0]))
               for name, wave in waves.items() if name != "rxclk_b"}
    shifted["rxclk_b"] = waves["rxclk_b"]
    timing = lcb.code_timing(shifted, VDD, PERIOD)
    assert timing["launch"] == pytest.approx(LAUNCH + PERIOD, abs=0.5 * PS)
    np.testing.assert_allclose(timing["rise"]["port"], RISE + 150 * PS, atol=0.5 * PS)


def test_copy_that_never_switches_fails():
    waves = timing_waves(RISE, FALL)
    waves["fall3"] = Waveform(GRID, np.full_like(GRID, VDD))
    with pytest.raises(MeasureError):
        lcb.code_timing(waves, VDD, PERIOD)


def test_copy_with_the_wrong_edge_fails():
    waves = timing_waves(RISE, FALL)
    waves["q_rise2"] = ramp(VDD, 0, LAUNCH + RISE[2], 120 * PS)
    with pytest.raises(MeasureError):
        lcb.code_timing(waves, VDD, PERIOD)


def test_copy_that_moves_before_the_logic_edge_fails():
    waves = timing_waves(RISE, FALL)
    waves["rise5"] = ramp(0, VDD, LAUNCH - 100 * PS, 60 * PS)
    with pytest.raises(MeasureError):
        lcb.code_timing(waves, VDD, PERIOD)


def test_glitch_after_the_edge_fails():
    waves = timing_waves(RISE, FALL)
    glitch = ramp(0, VDD, LAUNCH + 400 * PS, 20 * PS).value * (GRID < LAUNCH + 450 * PS)
    waves["q_rise0"] = Waveform(GRID, np.maximum(waves["q_rise0"].value, glitch))
    with pytest.raises(MeasureError):
        lcb.code_timing(waves, VDD, PERIOD)


def test_no_logic_edge_fails():
    waves = timing_waves(RISE, FALL)
    waves["clk_logic"] = Waveform(GRID, np.zeros_like(GRID))
    with pytest.raises(MeasureError):
        lcb.code_timing(waves, VDD, PERIOD)


def test_timing_lines_name_every_bit_and_edge():
    timing = lcb.code_timing(timing_waves(RISE, FALL), VDD, PERIOD)
    lines = lcb.timing_lines(timing)
    assert len(lines) == 48
    assert lines[0].startswith(".csparam tq_r0 = 7.0")
    assert ".csparam tp_f7 = 8.400000e-10" in lines


# ----------------------------------------------------------------------
# Deck figures
# ----------------------------------------------------------------------

def test_deck_figures_reads_named_numbers(tmp_path):
    log = tmp_path / "change.log"
    log.write_text("Note: run\nextra_edges = 0\nedge_error_steps = 0.2617\nxvreg.mirror   0.61\n")
    assert lcb.deck_figures(log) == {"extra_edges": 0.0, "edge_error_steps": 0.2617}


def test_deck_figures_garbled_number_fails(tmp_path):
    log = tmp_path / "change.log"
    log.write_text("extra_edges = nan0\n")
    with pytest.raises(MeasureError):
        lcb.deck_figures(log)
