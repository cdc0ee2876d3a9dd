# ======================================================================
# plant.py  Loop model plants for the logic testbench
# ======================================================================

import math
import random
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from controller import CK_PER_LOGIC, CODES, FINE_STEPS, LOL_INVERTED, STAGES, Controller  # noqa: E402
from dll_model import Params  # noqa: E402

# Line figures per corner. The ss base delay is the revision B target of
# replica (0.52 ns) plus interpolator and line entry (0.65 ns), and tt and
# ff scale it with their coarse step. Detector offsets are the first-cut
# pd testbench figures. ss_cold is the ss line at -40 C as the range bench
# reads it on transistors, whose step from code 7 to 8 (entry 0 driving
# the output NAND directly) is about four fine steps long.
#
#               base_ps  coarse_ps  pd_offset_ps  temp_c  vdd_v
LINES = {
    "tt":      (  739.0,    120.0,        1.0,     27.0,  1.20),
    "ss":      ( 1170.0,    190.0,        3.6,    105.0,  1.14),
    "ff":      (  462.0,     75.0,       -0.7,    -40.0,  1.26),
    "ss_cold": ( 1250.0,    225.0,        3.6,    -40.0,  1.14),
}
FIRST_STEPS_PS = {"ss_cold": 103.5}


class PlantError(RuntimeError):
    pass


# ======================================================================
# Plants
# ======================================================================

class Plant:
    """A model line and the detector that reads it, in whole fs.

    The detector reads q = 1 while the feedback edge falls in rxclk's high
    phase, so rxclk's duty places the half-period point. Integer fs keep
    the reads here and in logic_tb.sv identical.
    """

    def __init__(self, params, duty=0.5):
        if not 0.0 < duty < 1.0:
            raise PlantError(f"rxclk duty {duty} lies outside 0 to 1")
        self.params = params
        self.duty = duty
        self.period_fs = round(params.period_ps * 1000)
        self.offset_fs = round(params.pd_offset_ps * 1000)
        self.high_fs = round(duty * self.period_fs)
        self.delays_fs = [round(delay * 1000) for delay in params.loop_delay_table()]
        if params.coarse_ps:
            self.fine_ps = params.coarse_ps[0] / FINE_STEPS
        else:
            self.fine_ps = statistics.median(after - before for before, after
                                             in zip(self.delays_fs, self.delays_fs[1:])) / 1000

    def read(self, code, shift_fs=0):
        phase = (self.delays_fs[code] + shift_fs - self.offset_fs) % self.period_fs
        return int(phase < self.high_fs)

    def reads(self, shift_fs=0):
        return [self.read(code, shift_fs) for code in range(CODES)]

    def skew_fs(self, code, shift_fs=0):
        """Forward delay minus the period. The plants carry no replica mismatch."""
        return self.delays_fs[code] + shift_fs - self.period_fs


def delay_above_base(position, coarse_ps, first_step_ps=None):
    """Loop delay at a code, or a fraction of the way to the next, less that of code 0."""
    fine_ps = coarse_ps / FINE_STEPS
    if first_step_ps is None or position <= FINE_STEPS - 1:
        return position * fine_ps
    if position >= FINE_STEPS:
        return position * fine_ps + first_step_ps - fine_ps
    return (FINE_STEPS - 1) * fine_ps + (position - FINE_STEPS + 1) * first_step_ps


def line_params(fck_mhz, base_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v, first_step_ps=None):
    """The one place where the bench builds the model's Params."""
    common = dict(period_ps=1e6 / fck_mhz, offset_ps=0.0, pd_offset_ps=pd_offset_ps, temp_ref_c=temp_c,
                  vdd_ref_v=vdd_v)
    if first_step_ps is not None:
        table = tuple(base_ps + delay_above_base(code, coarse_ps, first_step_ps) for code in range(CODES))
        return Params(table_ps=table, **common)
    return Params(d0_ps=base_ps,
                  coarse_ps=(coarse_ps,) * STAGES,
                  fine_fraction=tuple(step / FINE_STEPS for step in range(FINE_STEPS)),
                  **common)


def line_plant(fck_mhz, base_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v, duty=0.5, first_step_ps=None):
    return Plant(line_params(fck_mhz, base_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v, first_step_ps), duty)


def corner_plant(corner, fck_mhz, base_shift_ps=0.0, duty=0.5):
    base_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v = LINES[corner]
    return line_plant(fck_mhz, base_ps + base_shift_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v, duty,
                      FIRST_STEPS_PS.get(corner))


def crossing_plant(code, corner, fck_mhz, base_shift_ps=0.0, duty=0.5, fraction=0.5):
    """A corner's line with the one-period point a fraction of the step above code."""
    base_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v = LINES[corner]
    first_step_ps = FIRST_STEPS_PS.get(corner)
    base_ps = 1e6 / fck_mhz + pd_offset_ps - delay_above_base(code + fraction, coarse_ps, first_step_ps)
    return line_plant(fck_mhz, base_ps + base_shift_ps, coarse_ps, pd_offset_ps, temp_c, vdd_v, duty,
                      first_step_ps)


# ======================================================================
# Detector reads
# ======================================================================

def lock_code(plant, shift_fs=0):
    """Lowest c read early with c + 1 read late, the one-period point."""
    reads = plant.reads(shift_fs)
    for code in range(CODES - 1):
        if reads[code] == 0 and reads[code + 1] == 1:
            return code
    return None


def inverted_codes(plant):
    """Every c read late with c + 1 read early, the half-period points."""
    reads = plant.reads()
    return [code for code in range(CODES - 1) if reads[code] == 1 and reads[code + 1] == 0]


# ======================================================================
# Schedules
# ======================================================================

@dataclass(frozen=True)
class Switch:
    """At a logic cycle, the plant in use changes."""
    tick: int
    plant: int


@dataclass(frozen=True)
class Ramp:
    """At a logic cycle, the delay shift starts a straight ramp to a new value."""
    tick: int
    shift_fs: int
    cycles: int


@dataclass
class Trace:
    """Levels after each logic edge. The skew is that of the code the edge applies."""
    code: list
    center: list
    lock: list
    lol: list
    skew_fs: list
    controller: Controller


def ramp_shift(start_fs, stop_fs, elapsed, cycles):
    """The shift a ramp gives elapsed cycles after its start, truncated as in logic_tb.sv."""
    done = min(max(elapsed, 0), cycles)
    step = abs(stop_fs - start_fs) * done // cycles
    return start_fs + (step if stop_fs >= start_fs else -step)


def run_schedule(plants, cycles, update_k=3, auto_relock=False, events=(), sigma_fs=0, seed=0):
    """The model's controller from reset release on a schedule of plants and ramps.

    Tick t is the logic cycle after the t-th edge from reset release. An
    event at tick t acts on the detector reads of that cycle onwards, as
    the commands of logic_tb.sv do at its falling clock edge. With sigma_fs
    given, every read sees Gaussian delay noise from its own seeded source,
    not the testbench's.
    """
    if sigma_fs < 0 or not math.isfinite(sigma_fs):
        raise PlantError(f"noise must be a finite number of fs, at least 0, got {sigma_fs}")
    noise = random.Random(seed)
    controller = Controller(update_k=update_k, auto_relock=auto_relock)
    schedule = sorted(events, key=lambda event: event.tick)
    plant = plants[0]
    ramp_start, ramp_from, ramp_to, ramp_cycles = 0, 0, 0, 1
    trace = Trace([], [], [], [], [], controller)
    for tick in range(cycles + 1):
        while schedule and schedule[0].tick == tick:
            event = schedule.pop(0)
            if isinstance(event, Switch):
                plant = plants[event.plant]
            else:
                ramp_from = ramp_shift(ramp_from, ramp_to, tick - ramp_start, ramp_cycles)
                ramp_start, ramp_to, ramp_cycles = tick, event.shift_fs, event.cycles
        if schedule and schedule[0].tick < tick:
            raise PlantError(f"event at tick {schedule[0].tick} lies in the past")
        shift = ramp_shift(ramp_from, ramp_to, tick - ramp_start, ramp_cycles)
        if tick > 0:
            trace.skew_fs.append(plant.skew_fs(controller.code, shift))
        if tick == cycles:
            break
        jitter = round(noise.gauss(0.0, sigma_fs)) if sigma_fs else 0
        controller.edge(plant.read(controller.code, shift + jitter))
        trace.code.append(controller.code)
        trace.center.append(controller.center)
        trace.lock.append(controller.lock)
        trace.lol.append(controller.lol)
    return trace


def first_rise(levels, after=0):
    """Tick of the first rise of a level after a tick, or None."""
    for index in range(max(after, 0), len(levels)):
        if levels[index] and (index == 0 or not levels[index - 1]):
            return index + 1
    return None


def skew_settle_ck(skews_fs, limit_fs):
    """CK from a mark to the end of the last logic cycle whose skew lies outside the limit.

    skews_fs holds the skew of each logic cycle after the mark's edge, cycle
    j lasting from 8 j to 8 (j + 1) CK after it. The logic testbench
    computes the same figure.
    """
    if limit_fs <= 0 or not skews_fs:
        raise PlantError("a skew limit and at least one logic cycle are needed")
    outside = [index for index, skew in enumerate(skews_fs, 1) if abs(skew) > limit_fs]
    return (outside[-1] + 1) * CK_PER_LOGIC if outside else 0


def model_lock_ck(plant, update_k=3, limit_cycles=128):
    """CK cycles from reset release to lock in the model's controller."""
    trace = run_schedule([plant], limit_cycles, update_k)
    tick = first_rise(trace.lock)
    if tick is None:
        raise PlantError("the model does not lock on this plant")
    return tick * CK_PER_LOGIC


# ======================================================================
# Detector noise at the lock point
# ======================================================================

def inverted_pair_probability(fraction, sigma_steps, position=0):
    """Probability that a pair reads as an inverted split under Gaussian delay noise.

    The one-period point lies fraction of a fine step above the lock code
    c, the pair is (c + position, c + position + 1), and sigma_steps is the
    noise in fine steps.
    """
    def late(code_offset):
        distance = code_offset - fraction
        return 0.5 * math.erfc(-distance / (sigma_steps * math.sqrt(2.0)))

    return late(position) * (1.0 - late(position + 1))


def run_trip_rate(probability, length=LOL_INVERTED):
    """Trips a pair of a counter of pairs in a row that restarts after each trip.

    The counter is a Markov chain on 0 to length - 1, with an inverted pair
    moving it up by one and any other pair returning it to 0. The rate is
    the stationary probability of length - 1 times the probability of one
    more inverted pair.
    """
    if not 0.0 <= probability <= 1.0 or length < 1:
        raise PlantError(f"bad pair probability {probability} or run length {length}")
    states = [1.0]
    for _ in range(length - 1):
        states.append(states[-1] * probability)
    total = math.fsum(states)
    return states[-1] / total * probability


def inverted_trip_per_pair(sigma_ps, fine_ps, placements=101, positions=(-2, -1, 0, 1, 2)):
    """Worst trip rate of the inverted-split rule over the lock point's place in its step.

    c holds still through a run of inverted splits, so each position of
    the pair against the lock point is a chain of its own, and the worst of
    every position and placement bounds the rate.
    """
    for name, value in (("sigma", sigma_ps), ("fine step", fine_ps)):
        if not math.isfinite(value) or value <= 0.0:
            raise PlantError(f"{name} must be a positive number of ps, got {value}")
    if placements < 2:
        raise PlantError("at least two placements are needed")
    worst = 0.0
    for index in range(placements):
        fraction = index / (placements - 1)
        for position in positions:
            probability = inverted_pair_probability(fraction, sigma_ps / fine_ps, position)
            worst = max(worst, run_trip_rate(probability))
    return worst


# ======================================================================
# Plant file
# ======================================================================

def write_plants(path, plants):
    """Period, detector offset and rxclk high time, then delay and read of every code, all in fs."""
    lines = [str(len(plants))]
    for plant in plants:
        lines.append(f"{plant.period_fs} {plant.offset_fs} {plant.high_fs}")
        for delay, read in zip(plant.delays_fs, plant.reads()):
            lines.append(f"{delay} {read}")
    Path(path).write_text("\n".join(lines) + "\n")
