# ======================================================================
# test_measure.py  known-answer tests of the measurement library
# ======================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12

# Waveforms of tests/cases/edges.sp: b trails a by 120 ps, 1.6 ns period,
# midpoint rising at 225 ps and falling at 825 ps, 1 kohm on 1.2 V.
A_RISING = np.array([225, 1825, 3425]) * PS
A_FALLING = np.array([825, 2425, 4025]) * PS


def square(period, high, cycles, delay=0.0, step=None, edge=1e-12):
    """Sampled square wave, 0 to 1 V, with linear edges of the given width."""
    step = step or period / 400
    time = np.arange(0, cycles * period + period, step)
    phase = np.mod(time - delay, period)
    value = np.clip(phase / edge, 0, 1) * (phase < high) \
        + np.clip(1 - (phase - high) / edge, 0, 1) * (phase >= high)
    return time, value


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------

def test_named_file_gives_header_names():
    waveforms = measure.read_wrdata(CASES / "edges_named.txt")
    assert list(waveforms) == ["v(a)", "v(b)", "i(vdd)"]
    assert waveforms["v(a)"].time.size == waveforms["i(vdd)"].value.size


def test_plain_file_matches_named_file():
    named = measure.read_wrdata(CASES / "edges_named.txt")
    plain = measure.read_wrdata(CASES / "edges_plain.txt", names=["v(a)", "v(b)", "i(vdd)"])
    for name in named:
        np.testing.assert_array_equal(named[name].value, plain[name].value)


def test_plain_file_default_names():
    waveforms = measure.read_wrdata(CASES / "edges_plain.txt")
    assert list(waveforms) == ["vector1", "vector2", "vector3"]


def test_read_vector_by_name():
    current = measure.read_vector(CASES / "edges_named.txt", "I(VDD)")
    assert current.value[0] == pytest.approx(-1.2e-3)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "nan.txt",
                                  "odd_columns.txt"])
def test_bad_file_raises(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


def test_unknown_vector_raises():
    with pytest.raises(MeasureError):
        measure.read_vector(CASES / "edges_named.txt", "v(c)")


def test_wrong_name_count_raises():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "edges_plain.txt", names=["v(a)", "v(b)"])


def test_scrambled_time_columns_raise(tmp_path):
    rows = (CASES / "edges_plain.txt").read_text().splitlines()
    fields = rows[5].split()
    fields[2] = "9.9e-9"
    rows[5] = " ".join(fields)
    path = tmp_path / "scrambled.txt"
    path.write_text("\n".join(rows))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def test_rising_and_falling_crossings_from_file():
    a = measure.read_vector(CASES / "edges_named.txt", "v(a)")
    np.testing.assert_allclose(measure.crossings(a.time, a.value, 0.6, "rising"), A_RISING,
                               atol=0.01 * PS)
    np.testing.assert_allclose(measure.crossings(a.time, a.value, 0.6, "falling"), A_FALLING,
                               atol=0.01 * PS)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 1.0, 1.0])
    assert measure.crossings(time, value, 0.6)[0] == pytest.approx(1.5)
    assert measure.crossings(time, value, 0.1)[0] == pytest.approx(0.5)


def test_differential_crossing_sign():
    time = np.linspace(0, 1, 101)
    positive = time
    negative = 1 - time
    assert measure.differential_crossings(time, positive, negative, "rising")[0] == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.differential_crossings(time, positive, negative, "falling")


def test_no_crossing_raises():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossings(time, np.full(11, 0.2), 0.6)


def test_nan_sample_raises():
    time = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        measure.crossings(time, np.array([0, 1, np.nan, 0, 1.0]), 0.5)


def test_bad_edge_name_raises():
    with pytest.raises(MeasureError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1.0, "up")


# ----------------------------------------------------------------------
# Pairing and skew
# ----------------------------------------------------------------------

def test_skew_of_late_signal_is_positive():
    waveforms = measure.read_wrdata(CASES / "edges_named.txt")
    a, b = waveforms["v(a)"], waveforms["v(b)"]
    a_edges = measure.crossings(a.time, a.value, 0.6)
    b_edges = measure.crossings(b.time, b.value, 0.6)
    late = measure.skew(a_edges, b_edges)
    early = measure.skew(b_edges, a_edges)
    assert late.mean == pytest.approx(120 * PS, abs=0.01 * PS)
    assert early.mean == pytest.approx(-120 * PS, abs=0.01 * PS)
    assert late.differences.size == 3


def test_nearest_pairing_keeps_early_edges():
    reference = np.array([0.0, 1000.0, 2000.0, 3000.0])
    other = reference - 30.0
    result = measure.skew(reference, other)
    np.testing.assert_allclose(result.differences, -30.0)


def test_next_pairing_measures_delay_past_half_period():
    reference = np.array([0.0, 1000.0, 2000.0])
    other = reference + 700.0
    result = measure.skew(reference, other, mode="next")
    assert result.mean == pytest.approx(700.0)
    nearest = measure.skew(reference, other)
    np.testing.assert_allclose(nearest.differences, [-300.0, -300.0])


def test_unequal_differences_average():
    reference = np.array([0.0, 1000.0, 2000.0, 3000.0])
    other = reference + np.array([10.0, 30.0, -20.0, 40.0])
    result = measure.skew(reference, other)
    assert result.mean == pytest.approx(15.0)
    np.testing.assert_allclose(result.differences, [10, 30, -20, 40])


def test_skew_without_pairs_raises():
    with pytest.raises(MeasureError):
        measure.skew(np.array([0.0, 1000.0]), np.array([450.0]), window=100.0)


def test_skew_with_nan_edge_raises():
    with pytest.raises(MeasureError):
        measure.skew(np.array([0.0, np.nan]), np.array([10.0, 1010.0]))


# ----------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------

def test_duty_cycle_from_file_is_high_fraction():
    a = measure.read_vector(CASES / "edges_named.txt", "v(a)")
    duty = measure.duty_cycle(a.time, a.value, 0.6)
    assert duty.mean_pct == pytest.approx(37.5, abs=0.01)
    inverted = measure.duty_cycle(a.time, 1.2 - a.value, 0.6)
    assert inverted.mean_pct == pytest.approx(62.5, abs=0.01)


@pytest.mark.parametrize("highs", [(0.4, 0.6), (0.6, 0.4)])
def test_duty_cycle_extremes_either_order(highs):
    time_parts, value_parts = [], []
    for cycle, high in enumerate(highs * 2):
        time, value = square(1.0, high, 1, step=0.001)
        keep = time < 1.0
        time_parts.append(time[keep] + cycle)
        value_parts.append(value[keep])
    time = np.concatenate(time_parts + [np.array([4.0, 4.001])])
    value = np.concatenate(value_parts + [np.array([0.0, 1.0])])
    duty = measure.duty_cycle(time, value, 0.5)
    assert duty.min_pct == pytest.approx(40.0, abs=0.2)
    assert duty.max_pct == pytest.approx(60.0, abs=0.2)
    assert duty.mean_pct == pytest.approx(50.0, abs=0.2)


def test_duty_cycle_single_edge_raises():
    time = np.linspace(0, 1, 11)
    value = (time > 0.5).astype(float)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, value, 0.5)


# ----------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------

@pytest.mark.parametrize("errors", [(0.0, 10.0, -20.0, 5.0), (5.0, -20.0, 10.0, 0.0)])
def test_jitter_against_ideal_period(errors):
    period = 1000.0
    edges = 300.0 + period * np.arange(4) + np.array(errors)
    jitter = measure.edge_jitter(edges, period)
    assert jitter.peak_to_peak == pytest.approx(30.0)
    centred = np.array(errors) - np.mean(errors)
    assert jitter.rms == pytest.approx(np.sqrt(np.mean(centred ** 2)))


def test_jitter_of_offset_period_is_a_ramp():
    edges = 1010.0 * np.arange(5)
    jitter = measure.edge_jitter(edges, 1000.0)
    assert jitter.peak_to_peak == pytest.approx(40.0)


def test_jitter_with_missing_edge_raises():
    edges = np.array([0.0, 1000.0, 3000.0, 4000.0])
    with pytest.raises(MeasureError):
        measure.edge_jitter(edges, 1000.0)


def test_jitter_with_too_few_edges_raises():
    with pytest.raises(MeasureError):
        measure.edge_jitter(np.array([0.0, 1000.0]), 1000.0)


# ----------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------

def test_power_of_resistive_load_from_file():
    current = measure.read_vector(CASES / "edges_named.txt", "i(vdd)")
    power = measure.average_power(current.time, current.value, 1.2, 1e-9, 4e-9)
    assert power == pytest.approx(1.44e-3, rel=1e-6)


@pytest.mark.parametrize("levels", [(-1e-3, -3e-3), (-3e-3, -1e-3)])
def test_power_averages_unequal_halves(levels):
    time = np.array([0.0, 1.0, 1.0, 2.0])
    current = np.array([levels[0], levels[0], levels[1], levels[1]])
    assert measure.average_power(time, current, 1.2, 0.0, 2.0) == pytest.approx(2.4e-3)


def test_power_window_inside_run():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([-1e-3, -3e-3, -1e-3])
    assert measure.average_power(time, current, 1.0, 0.5, 1.5) == pytest.approx(2.5e-3)


def test_power_with_source_sign_reversed_raises():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.average_power(time, np.array([1e-3, 1e-3]), 1.2, 0.0, 1.0)


def test_power_window_outside_run_raises():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.average_power(time, np.array([-1e-3, -1e-3]), 1.2, 0.5, 2.0)


def test_power_with_nan_current_raises():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.average_power(time, np.array([-1e-3, np.nan, -1e-3]), 1.2, 0.0, 2.0)
