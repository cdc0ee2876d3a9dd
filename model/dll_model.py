# ======================================================================
# dll_model.py  sampled phase-domain model of the DLL loop
# ======================================================================

import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from controller import (BOUNDS, CK_PER_LOGIC, CODES, DECISION_CYCLES, FINE_STEPS, GUARD_HIGH, GUARD_LOW,
                        RESET_SYNC_CYCLES, STAGES, STARTUP_CYCLES, Controller)

# First-cut budget per process corner: replica (rx + dqdrv), pi at fine 0
# with line input tree and one stage, coarse step, corner temperature
# and supply. The fine step is an eighth of the coarse step.
BUDGET = {
    "tt": {"replica_ps": 350.0, "entry_ps": 260.0, "coarse_ps": 120.0, "temp_c":  27.0, "vdd_v": 1.20},
    "ss": {"replica_ps": 580.0, "entry_ps": 440.0, "coarse_ps": 190.0, "temp_c": 105.0, "vdd_v": 1.14},
    "ff": {"replica_ps": 230.0, "entry_ps": 170.0, "coarse_ps":  75.0, "temp_c": -40.0, "vdd_v": 1.26},
}

# First-cut delay drift, used until the block benches measure it. A kit
# FO4 inverter at 1.2 V drifts only +0.03 %/C from -40 to 105 C (tt), so
# +0.15 %/C is set to make the ramp exercise tracking well beyond plain
# gates, since starved stages follow their bias current. -0.75 /V is the
# mix of starved (-0.5 dV/V) and plain (-2 dV/V) stages in the loop.
TEMP_COEFF_PER_C   =  0.0015
SUPPLY_COEFF_PER_V = -0.75

LINEAR_FINE = tuple(step / FINE_STEPS for step in range(FINE_STEPS))


class ModelError(RuntimeError):
    pass


# ======================================================================
# Quantised line
# ======================================================================

@dataclass(frozen=True)
class Params:
    period_ps: float
    d0_ps: float
    coarse_ps: tuple
    fine_fraction: tuple = LINEAR_FINE
    offset_ps: float = 0.0
    pd_offset_ps: float = 0.0
    temp_coeff_per_c: float = TEMP_COEFF_PER_C
    supply_coeff_per_v: float = SUPPLY_COEFF_PER_V
    temp_ref_c: float = 27.0
    vdd_ref_v: float = 1.20

    def __post_init__(self):
        object.__setattr__(self, "coarse_ps", tuple(float(x) for x in self.coarse_ps))
        object.__setattr__(self, "fine_fraction", tuple(float(x) for x in self.fine_fraction))
        if len(self.coarse_ps) != STAGES:
            raise ValueError(f"coarse_ps needs {STAGES} stage delays, got {len(self.coarse_ps)}")
        if len(self.fine_fraction) != FINE_STEPS:
            raise ValueError(f"fine_fraction needs {FINE_STEPS} entries, got {len(self.fine_fraction)}")
        scalars = [self.period_ps, self.d0_ps, self.offset_ps, self.pd_offset_ps,
                   self.temp_coeff_per_c, self.supply_coeff_per_v, self.temp_ref_c, self.vdd_ref_v]
        if not all(math.isfinite(x) for x in scalars + list(self.coarse_ps) + list(self.fine_fraction)):
            raise ValueError("parameters contain NaN or infinite values")
        if self.period_ps <= 0 or self.d0_ps <= 0 or min(self.coarse_ps) <= 0:
            raise ValueError("period, d0 and stage delays must be positive")

    # ------------------------------------------------------------------
    # Factories
    # ------------------------------------------------------------------

    @classmethod
    def from_budget(cls, corner, fck_mhz):
        process = corner.split("_")[0].lower()
        if process not in BUDGET:
            raise ValueError(f"unknown corner {corner!r}, expected one of tt, ss, ff")
        budget = BUDGET[process]
        return cls(period_ps=1e6 / fck_mhz,
                   d0_ps=budget["replica_ps"] + budget["entry_ps"],
                   coarse_ps=(budget["coarse_ps"],) * STAGES,
                   temp_ref_c=budget["temp_c"],
                   vdd_ref_v=budget["vdd_v"])

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such parameter file")
        try:
            fields = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not valid JSON ({error})") from None
        if not isinstance(fields, dict):
            raise ValueError(f"{path}: expected a JSON object")
        known = set(cls.__dataclass_fields__)
        unknown = set(fields) - known
        if unknown:
            raise ValueError(f"{path}: unknown fields {sorted(unknown)}")
        try:
            return cls(**fields)
        except TypeError as error:
            raise ValueError(f"{path}: {error}") from None

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=2) + "\n")

    def at_frequency(self, fck_mhz):
        return replace(self, period_ps=1e6 / fck_mhz)

    # ------------------------------------------------------------------
    # Delays
    # ------------------------------------------------------------------

    def scale(self, temp_c=None, vdd_v=None):
        temp_c = self.temp_ref_c if temp_c is None else temp_c
        vdd_v = self.vdd_ref_v if vdd_v is None else vdd_v
        return (1.0 + self.temp_coeff_per_c * (temp_c - self.temp_ref_c)
                + self.supply_coeff_per_v * (vdd_v - self.vdd_ref_v))

    def loop_delay_table(self, temp_c=None, vdd_v=None):
        """D(code) from rxclk to fbclk, all 256 codes."""
        coarse = np.array(self.coarse_ps)
        entry = self.d0_ps + np.concatenate(([0.0], np.cumsum(coarse[:-1])))
        fine = np.outer(coarse, self.fine_fraction)
        return (entry[:, None] + fine).ravel() * self.scale(temp_c, vdd_v)

    def forward_delay_table(self, temp_c=None, vdd_v=None):
        """F(code) from CK to DQ."""
        return self.loop_delay_table(temp_c, vdd_v) + self.offset_ps * self.scale(temp_c, vdd_v)

    def coarse_step_ps(self, code, temp_c=None, vdd_v=None):
        return self.coarse_ps[min(code // FINE_STEPS, STAGES - 1)] * self.scale(temp_c, vdd_v)

    # ------------------------------------------------------------------
    # Detector
    # ------------------------------------------------------------------

    def detector(self, loop_delay_ps):
        """q = 1 when fbclk rises while rxclk is high, i.e. the feedback edge is late."""
        return int((loop_delay_ps - self.pd_offset_ps) % self.period_ps < self.period_ps / 2)

    def crossing_code(self, temp_c=None, vdd_v=None):
        """Lowest code c with q(c) = 0 and q(c + 1) = 1, the one-period lock point."""
        table = self.loop_delay_table(temp_c, vdd_v)
        q = [self.detector(delay) for delay in table]
        for code in range(CODES - 1):
            if q[code] == 0 and q[code + 1] == 1:
                return code
        return None


# ======================================================================
# Closed loop
# ======================================================================

@dataclass
class Trace:
    code: np.ndarray
    center: np.ndarray
    lock: np.ndarray
    lol: np.ndarray
    pd: np.ndarray
    skew_ps: np.ndarray
    controller: Controller = field(repr=False)


def run_loop(params, controller, cycles, temp_start_c=None, temp_rate_c_per_cycle=0.0,
             vdd_v=None, stop_at_lock=False):
    """Steps the loop one logic cycle at a time.

    Each logic cycle's eight CK edges see the code applied at its start.
    retime lands a new code about one CK later, which shifts a 32-CK
    window by one edge but keeps its 16/16 split.
    """
    temp_start_c = params.temp_ref_c if temp_start_c is None else temp_start_c
    reference = params.loop_delay_table().tolist()
    scale_start = params.scale(temp_start_c, vdd_v)
    scale_step = params.temp_coeff_per_c * temp_rate_c_per_cycle
    period = params.period_ps
    offset = params.offset_ps

    codes, centers, locks, losses, pds, skews = [], [], [], [], [], []
    code = controller.code
    for n in range(cycles):
        scale = scale_start + scale_step * n
        delay = reference[code] * scale
        pd = params.detector(delay)
        codes.append(code)
        centers.append(controller.center)
        locks.append(controller.lock)
        losses.append(controller.lol)
        pds.append(pd)
        skews.append(delay + offset * scale - period)

        controller.edge(pd)
        code = controller.code
        if stop_at_lock and (controller.lock or controller.search_fail):
            break

    return Trace(np.array(codes), np.array(centers), np.array(locks, dtype=bool),
                 np.array(losses, dtype=bool), np.array(pds), np.array(skews), controller)


# ======================================================================
# Experiments
# ======================================================================

@dataclass(frozen=True)
class LockResult:
    locked: bool
    search_fail: bool
    lock_ck_cycles: int
    lock_code: int
    harmonic: bool
    end_of_line: bool


@dataclass(frozen=True)
class RampResult:
    skew_low_ps: float
    skew_high_ps: float
    loss_of_lock: bool
    ck_cycles: int
    code_low: int
    code_high: int


@dataclass(frozen=True)
class SettleResult:
    start_code: int
    final_code: int
    center: np.ndarray
    code: np.ndarray
    settle_ck_cycles: int
    lock_ck_cycles: int


def classify_lock(params, lock_code, temp_c=None):
    """(harmonic, end_of_line) for a lock code c."""
    delay = params.loop_delay_table(temp_c)[lock_code]
    harmonic = bool(abs(delay - params.period_ps) > params.coarse_step_ps(lock_code, temp_c))
    end_of_line = lock_code < GUARD_LOW or lock_code >= GUARD_HIGH
    return harmonic, end_of_line


def lock_from_reset(params, update_k=3, preset_code=0, preset_sync=0, temp_c=None):
    """Reset release to lock, counted in CK cycles, range search included."""
    controller = Controller(update_k=update_k, preset_code=preset_code, preset_sync=preset_sync)
    limit = RESET_SYNC_CYCLES + STARTUP_CYCLES + 4 * BOUNDS + 4 * DECISION_CYCLES + 16
    run_loop(params, controller, limit, temp_start_c=temp_c, stop_at_lock=True)
    if not controller.lock:
        return LockResult(False, controller.search_fail, -1, -1, False, False)
    harmonic, end_of_line = classify_lock(params, controller.lock_code, temp_c)
    return LockResult(True, False, controller.lock_cycle * CK_PER_LOGIC,
                      controller.lock_code, harmonic, end_of_line)


def random_starts(params, count=64, seed=1):
    """Locks from random preset codes; returns (false locks, search fails).

    Each start presets the code register and the synchroniser at random,
    as a search started from override finds them. The random code stays
    applied until the start-up wait clears it, and its detector reads
    must not reach the scan. A start that ends in search_fail has not
    locked and counts as false too.
    """
    rng = np.random.default_rng(seed)
    codes = rng.integers(0, CODES, size=count)
    syncs = rng.integers(0, 2, size=count)
    false_locks = 0
    search_fails = 0
    for code, sync in zip(codes, syncs):
        result = lock_from_reset(params, preset_code=int(code), preset_sync=int(sync))
        if not result.locked:
            search_fails += 1
            false_locks += 1
        elif result.harmonic or result.end_of_line:
            false_locks += 1
    return false_locks, search_fails


def temperature_ramp(params, start_c=-40.0, stop_c=105.0, rate_c_per_ms=20.0, update_k=7,
                     window_ck=32):
    """Skew extremes through a temperature ramp, after a lock at start_c.

    Skew is F(code) - T, the forward delay including offset_ps, averaged
    over every window of window_ck CK cycles that starts on a logic edge.
    """
    logic_period_ms = CK_PER_LOGIC * params.period_ps * 1e-9
    ramp_cycles = int(math.ceil(abs(stop_c - start_c) / rate_c_per_ms / logic_period_ms))
    rate_per_cycle = math.copysign(rate_c_per_ms * logic_period_ms, stop_c - start_c)

    controller = Controller(update_k=update_k)
    run_loop(params, controller, 256, temp_start_c=start_c, stop_at_lock=True)
    if not controller.lock:
        raise ModelError(f"no lock at {start_c} C before the ramp")
    ramp = run_loop(params, controller, ramp_cycles, temp_start_c=start_c,
                    temp_rate_c_per_cycle=rate_per_cycle)

    window = window_ck // CK_PER_LOGIC
    means = np.convolve(ramp.skew_ps, np.ones(window) / window, mode="valid")
    if means.size == 0 or not np.all(np.isfinite(means)):
        raise ModelError("ramp produced no skew windows")
    return RampResult(float(means.min()), float(means.max()), controller.lol,
                      ramp_cycles * CK_PER_LOGIC, int(ramp.center.min()), int(ramp.center.max()))


def restore_settle(params, offset_steps, update_k=0, hold_cycles=64):
    """Restore offset_steps fine steps from the lock code and track to lock.

    Settling is the CK count from restore to the last move of c. The run
    goes on for hold_cycles logic cycles after that, and any later move
    of c is a limit cycle and raises.
    """
    lock_code = params.crossing_code()
    if lock_code is None:
        raise ModelError("the line has no one-period crossing")
    start = lock_code + offset_steps
    controller = Controller(update_k=update_k)
    controller.restore(start)
    per_step = 2 * ((1 << update_k) + 1)
    cycles = per_step * (abs(offset_steps) + 2) + hold_cycles
    trace = run_loop(params, controller, cycles)

    moves = np.flatnonzero(np.diff(trace.center))
    last_move = int(moves[-1]) + 1 if moves.size else 0
    if not controller.lock or controller.lol:
        raise ModelError(f"restore from {start} did not lock cleanly")
    if cycles - last_move < hold_cycles:
        raise ModelError(f"c still moving {cycles - last_move} cycles before the end of the run")
    final = int(trace.center[-1])
    if final not in (lock_code - 1, lock_code, lock_code + 1):
        raise ModelError(f"restore settled at {final}, lock code is {lock_code}")
    return SettleResult(start, final, trace.center, trace.code,
                        last_move * CK_PER_LOGIC, controller.lock_cycle * CK_PER_LOGIC)
