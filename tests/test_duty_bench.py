# ======================================================================
# test_duty_bench.py  known-answer tests of the duty bench figures
# ======================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise as ch  # noqa: E402
import duty_bench as db  # noqa: E402
from measure import MeasureError, Waveform  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
PERIOD = 1 / 600e6
VDD = 1.2
EDGE = 50 * PS
START = 0.2e-9
STOP = START + 6 * PERIOD
GRID = np.arange(0.0, STOP, 2 * PS)


# ----------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------

def ramps(rises, falls, low, high):
    """Piecewise-linear signal with EDGE-wide ramps centred on the given crossings, sampled on GRID."""
    points = [(0.0, low)]
    for time, level in sorted([(time, high) for time in rises] + [(time, low) for time in falls]):
        other = low if level == high else high
        points += [(time - EDGE / 2, other), (time + EDGE / 2, level)]
    points.append((STOP, points[-1][1]))
    return np.interp(GRID, [point[0] for point in points], [point[1] for point in points])


def ck_edges():
    rises = START + PERIOD * np.arange(6)
    return rises, rises + PERIOD / 2


def clock():
    rises, falls = ck_edges()
    ckp = ramps(rises, falls, 0.4, 0.8)
    return ckp, 1.2 - ckp


def follower(rise_delays, fall_delays, low=0.0, high=VDD):
    """Output whose n-th rising and falling edges trail CK's n-th edges by the given delays."""
    rises, falls = ck_edges()
    count = min(len(rise_delays), len(fall_delays))
    return ramps(rises[:count] + np.asarray(rise_delays[:count]), falls[:count] + np.asarray(fall_delays[:count]),
                 low, high)


def duty_of(dq, cycles=1):
    ckp, ckn = clock()
    return db.settled_duty(GRID, ckp, ckn, dq, VDD, PERIOD, cycles=cycles)


# ----------------------------------------------------------------------
# Duty and delays
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rise_ps, fall_ps, duty", [(1650, 1620, 50 - 30 / 1666.667 * 100),
                                                    (1620, 1650, 50 + 30 / 1666.667 * 100)])
def test_duty_from_rise_and_fall_delays(rise_ps, fall_ps, duty):
    # The first rising edge comes 2 ps early, as from rest, and is not read
    dq = follower([(rise_ps - 2) * PS] + [rise_ps * PS] * 3, [fall_ps * PS] * 4)
    figures = duty_of(dq)
    assert figures["duty_pct"] == pytest.approx(duty, abs=0.005)
    assert figures["rise_delay_ps"] == pytest.approx(rise_ps, abs=0.1)
    assert figures["fall_delay_ps"] == pytest.approx(fall_ps, abs=0.1)


def test_threshold_is_the_middle_of_dq_swing():
    # Edges centred on 0.65 V; a vdd/2 threshold would move each by 1 ps
    dq = follower([1650 * PS] * 4, [1620 * PS] * 4, low=0.1, high=1.2)
    assert duty_of(dq)["duty_pct"] == pytest.approx(50 - 30 / 1666.667 * 100, abs=0.005)


def test_two_cycles_average():
    # The second cycle is 1 ps longer, with the same high time
    dq = follower([1650 * PS, 1650 * PS, 1651 * PS, 1652 * PS], [1620 * PS, 1620 * PS, 1621 * PS, 1623 * PS])
    figures = duty_of(dq, cycles=2)
    first = 100 * (PERIOD / 2 - 30 * PS) / PERIOD
    second = 100 * (PERIOD / 2 - 30 * PS) / (PERIOD + 1 * PS)
    assert figures["duty_pct"] == pytest.approx((first + second) / 2, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_cycles_fail_in_either_order(order):
    falls = [1620 * PS, 1620 * PS, 1625 * PS][::order] + [1620 * PS]
    dq = follower([1650 * PS] * 4, falls)
    with pytest.raises(MeasureError, match="not settled"):
        duty_of(dq, cycles=2)


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_drifting_edges_fail(edge):
    # 10 ps a CK is over the 0.5 % allowed
    drift = [1650 * PS + n * 10 * PS for n in range(4)]
    steady = [1650 * PS] * 4
    dq = follower(drift, steady) if edge == "rising" else follower(steady, drift)
    with pytest.raises(MeasureError, match=edge):
        duty_of(dq)


def test_small_swing_fails():
    dq = follower([1650 * PS] * 4, [1620 * PS] * 4, high=0.6)
    with pytest.raises(MeasureError, match="swings"):
        duty_of(dq)


def test_missing_dq_edge_fails():
    # Only the first rising and falling edges come out
    dq = follower([1650 * PS], [1620 * PS])
    with pytest.raises(MeasureError):
        duty_of(dq)


def test_ck_at_another_period_fails():
    ckp, ckn = clock()
    dq = follower([1650 * PS] * 4, [1620 * PS] * 4)
    with pytest.raises(MeasureError, match="CK runs"):
        db.settled_duty(GRID, ckp, ckn, dq, VDD, 1 / 400e6)


def test_nan_sample_fails():
    dq = follower([1650 * PS] * 4, [1620 * PS] * 4)
    dq[len(dq) // 2] = np.nan
    with pytest.raises(MeasureError):
        duty_of(dq)


# ----------------------------------------------------------------------
# Block shares
# ----------------------------------------------------------------------

def test_block_shares_known_answer():
    # rx, pi, line and dqdrv add 2, -3, 10 and -15 ps to the high phase
    rise = {"rxclk": 150, "linein": 250, "dllclk": 900, "dq": 300}
    share = {"rxclk": 2, "linein": -3, "dllclk": 10, "dq": -15}
    high = {"rxclk": VDD, "linein": 1.13, "dllclk": 1.13, "dq": VDD}
    ckp, ckn = clock()
    waves = {"ckp": Waveform(GRID, ckp), "ckn": Waveform(GRID, ckn)}
    total_rise = total_fall = 0.0
    for net in ("rxclk", "linein", "dllclk", "dq"):
        total_rise += rise[net] * PS
        total_fall += (rise[net] + share[net]) * PS
        waves[net] = Waveform(GRID, follower([total_rise] * 4, [total_fall] * 4, high=high[net]))
    levels = {net: level / 2 for net, level in high.items()}
    shares = db.block_shares(waves, levels, PERIOD)
    for net, block in (("rxclk", "rx"), ("linein", "pi"), ("dllclk", "line"), ("dq", "dqdrv")):
        assert shares[f"{block}_share_ps"] == pytest.approx(share[net], abs=0.1)


def test_block_shares_missing_edge_fails():
    ckp, ckn = clock()
    waves = {"ckp": Waveform(GRID, ckp), "ckn": Waveform(GRID, ckn)}
    for net in ("rxclk", "linein", "dllclk", "dq"):
        waves[net] = Waveform(GRID, follower([150 * PS] * 4, [150 * PS] * 4))
    waves["dllclk"] = Waveform(GRID, np.zeros_like(GRID))
    with pytest.raises(MeasureError):
        db.block_shares(waves, {net: VDD / 2 for net in waves}, PERIOD)


# ----------------------------------------------------------------------
# Rest guess
# ----------------------------------------------------------------------

def test_rest_nodes_from_log():
    nodes = db.rest_nodes(CASES / "duty_rest.log", VDD)
    assert nodes["vdll"] == pytest.approx(1.1274208984)
    assert nodes["xpi.xbit3_p_early"] == pytest.approx(0.16081974323)
    assert not any("#" in node or " " in node for node in nodes)


def test_rest_nodes_out_of_regulation_fails():
    # vdll 1.127 V is 213 mV below a 1.34 V supply
    with pytest.raises(ch.SimulationError, match="mV below"):
        db.rest_nodes(CASES / "duty_rest.log", 1.34)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "op_log.txt"])
def test_rest_nodes_without_node_voltages_fails(name):
    with pytest.raises(ch.SimulationError):
        db.rest_nodes(CASES / name, VDD)


def test_line_rest_levels():
    levels = db.line_rest_levels((CASES / "duty_line.spice").read_text())
    expected = {"entry0": 1, "entry1": 1, "entry2": 1, "y1": 1, "y2": 1, "out_stack": 0}
    for stage in ("xstage1", "xstage2"):
        expected.update({f"{stage}.mid": 0, f"{stage}.x_stack": 0, f"{stage}.y_stack": 0,
                         f"{stage}.rail_n": 0, f"{stage}.rail_p": 1})
    assert levels == expected


def test_line_rest_levels_without_line_fails():
    with pytest.raises(ch.SimulationError):
        db.line_rest_levels((CASES / "port_loads.spice").read_text())
