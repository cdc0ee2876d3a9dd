# ======================================================================
# dll_model.py  sampled phase-domain model of the DLL loop
# ======================================================================

import bisect
import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from controller import (BOUNDS, C_MAX, CK_PER_LOGIC, CODES, DECISION_CYCLES, FINE_STEPS, RESET_SYNC_CYCLES,
                        STAGES, STARTUP_CYCLES, Controller)

# A lock closer than this many mean coarse steps to either end of the line
# counts as end of line, as the range rows require of the period.
LINE_SPARE_STEPS = 2


class ModelError(RuntimeError):
    pass


# ======================================================================
# Quantised line
# ======================================================================

@dataclass(frozen=True, kw_only=True)
class Params:
    """The loop as the model sees it, delays in ps.

    The loop delay of every code at the reference point is either given
    whole (table_ps) or built from a base delay, 32 stage delays and the
    interpolator's 8 fractions of a stage. Drift is given as whole loop
    tables and forward offsets at other temperatures, between which the
    model interpolates, and as the table's derivative in supply.
    """
    period_ps: float
    temp_ref_c: float
    vdd_ref_v: float
    table_ps: tuple = ()
    d0_ps: float = None
    coarse_ps: tuple = ()
    fine_fraction: tuple = ()
    offset_ps: float = 0.0
    pd_offset_ps: float = 0.0
    drift_temp_c: tuple = ()
    drift_table_ps: tuple = ()
    drift_offset_ps: tuple = ()
    supply_table_ps_per_v: tuple = ()
    supply_offset_ps_per_v: float = 0.0
    _line: dict = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        def floats(values):
            return tuple(float(value) for value in values)

        for name in ("table_ps", "coarse_ps", "fine_fraction", "drift_temp_c", "drift_offset_ps",
                     "supply_table_ps_per_v"):
            object.__setattr__(self, name, floats(getattr(self, name)))
        object.__setattr__(self, "drift_table_ps", tuple(floats(table) for table in self.drift_table_ps))

        parts = self.d0_ps is not None or self.coarse_ps or self.fine_fraction
        if self.table_ps and parts:
            raise ValueError("give the loop table or its parts, not both")
        if self.table_ps:
            table = np.array(self.table_ps)
        elif parts:
            if self.d0_ps is None or len(self.coarse_ps) != STAGES or len(self.fine_fraction) != FINE_STEPS:
                raise ValueError(f"the line needs d0_ps, {STAGES} coarse_ps and {FINE_STEPS} fine_fraction")
            if self.d0_ps <= 0 or min(self.coarse_ps) <= 0:
                raise ValueError("d0 and stage delays must be positive")
            coarse = np.array(self.coarse_ps)
            entry = self.d0_ps + np.concatenate(([0.0], np.cumsum(coarse[:-1])))
            table = (entry[:, None] + np.outer(coarse, self.fine_fraction)).ravel()
        else:
            raise ValueError("no loop table: give table_ps or d0_ps, coarse_ps and fine_fraction")

        if table.size != CODES:
            raise ValueError(f"the loop table needs {CODES} codes, got {table.size}")
        drifts = len(self.drift_temp_c)
        if len(self.drift_table_ps) != drifts or len(self.drift_offset_ps) != drifts:
            raise ValueError("drift temperatures, tables and offsets must come in equal numbers")
        if any(len(drift) != CODES for drift in self.drift_table_ps):
            raise ValueError(f"every drift table needs {CODES} codes")
        if self.temp_ref_c in self.drift_temp_c or len(set(self.drift_temp_c)) != drifts:
            raise ValueError("drift temperatures must differ from each other and from the reference")
        if self.supply_table_ps_per_v and len(self.supply_table_ps_per_v) != CODES:
            raise ValueError(f"the supply table needs {CODES} codes")
        scalars = [self.period_ps, self.temp_ref_c, self.vdd_ref_v, self.offset_ps, self.pd_offset_ps,
                   self.supply_offset_ps_per_v]
        every = scalars + list(table) + list(self.drift_temp_c) + list(self.drift_offset_ps) \
            + [value for drift in self.drift_table_ps for value in drift] + list(self.supply_table_ps_per_v)
        if not all(math.isfinite(value) for value in every):
            raise ValueError("parameters contain NaN or infinite values")
        if self.period_ps <= 0 or np.any(table <= 0):
            raise ValueError("the period and every loop delay must be positive")

        # Temperature points in order, each with its table and offset
        points = sorted([(self.temp_ref_c, table, self.offset_ps)]
                        + [(temp, np.array(drift), offset) for temp, drift, offset
                           in zip(self.drift_temp_c, self.drift_table_ps, self.drift_offset_ps)],
                        key=lambda point: point[0])
        supply = np.array(self.supply_table_ps_per_v) if self.supply_table_ps_per_v else np.zeros(CODES)
        object.__setattr__(self, "_line", {
            "temps": [point[0] for point in points],
            "tables": [point[1] for point in points],
            "lists": [point[1].tolist() for point in points],
            "offsets": [point[2] for point in points],
            "supply": supply})

    # ------------------------------------------------------------------
    # Files and frequency
    # ------------------------------------------------------------------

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
        known = {name for name in cls.__dataclass_fields__ if not name.startswith("_")}
        unknown = set(fields) - known
        if unknown:
            raise ValueError(f"{path}: unknown fields {sorted(unknown)}")
        try:
            return cls(**fields)
        except TypeError as error:
            raise ValueError(f"{path}: {error}") from None

    def to_json(self, path):
        fields = {name: value for name, value in asdict(self).items() if not name.startswith("_")}
        Path(path).write_text(json.dumps(fields, indent=2) + "\n")

    def at_frequency(self, fck_mhz):
        return replace(self, period_ps=1e6 / fck_mhz)

    # ------------------------------------------------------------------
    # Delays
    # ------------------------------------------------------------------

    def _segment(self, temp_c):
        """(index, weight) of the temperature segment, ends extended in a straight line."""
        temps = self._line["temps"]
        if len(temps) == 1:
            return 0, 0.0
        index = min(max(bisect.bisect_left(temps, temp_c) - 1, 0), len(temps) - 2)
        return index, (temp_c - temps[index]) / (temps[index + 1] - temps[index])

    def _supply(self, vdd_v):
        return 0.0 if vdd_v is None else vdd_v - self.vdd_ref_v

    def loop_delay_table(self, temp_c=None, vdd_v=None):
        """D(code) from rxclk to fbclk, all 256 codes."""
        line = self._line
        temp_c = self.temp_ref_c if temp_c is None else temp_c
        index, weight = self._segment(temp_c)
        tables = line["tables"]
        table = tables[index] if len(tables) == 1 else tables[index] + weight * (tables[index + 1] - tables[index])
        return table + line["supply"] * self._supply(vdd_v)

    def offset_at(self, temp_c=None, vdd_v=None):
        """F(code) - D(code), the replica mismatch."""
        offsets = self._line["offsets"]
        temp_c = self.temp_ref_c if temp_c is None else temp_c
        index, weight = self._segment(temp_c)
        offset = offsets[index] if len(offsets) == 1 else offsets[index] + weight * (offsets[index + 1] - offsets[index])
        return offset + self.supply_offset_ps_per_v * self._supply(vdd_v)

    def forward_delay_table(self, temp_c=None, vdd_v=None):
        """F(code) from CK to DQ."""
        return self.loop_delay_table(temp_c, vdd_v) + self.offset_at(temp_c, vdd_v)

    def coarse_step_ps(self, temp_c=None, vdd_v=None):
        """Mean coarse step over the line."""
        table = self.loop_delay_table(temp_c, vdd_v)
        return (table[CODES - FINE_STEPS] - table[0]) / (STAGES - 1)

    def line_spare_steps(self, temp_c=None, vdd_v=None):
        """(low, high) mean coarse steps from code 0's loop delay up to the period and from it to code 255's."""
        table = self.loop_delay_table(temp_c, vdd_v)
        coarse = self.coarse_step_ps(temp_c, vdd_v)
        if coarse <= 0:
            raise ModelError("the line has no mean coarse step to count the spare in")
        return (self.period_ps - table[0]) / coarse, (table[-1] - self.period_ps) / coarse

    def delay_stepper(self, temp_start_c, temp_step_c, vdd_v=None):
        """A function of (cycle, code) giving (loop delay, forward delay), for long runs."""
        line = self._line
        temps, lists, offsets = line["temps"], line["lists"], line["offsets"]
        supply = (line["supply"] * self._supply(vdd_v)).tolist()
        supply_offset = self.supply_offset_ps_per_v * self._supply(vdd_v)
        if len(temps) == 1:
            base, offset = lists[0], offsets[0] + supply_offset

            def fixed(cycle, code):
                delay = base[code] + supply[code]
                return delay, delay + offset
            return fixed

        def drifting(cycle, code):
            temp = temp_start_c + temp_step_c * cycle
            index, weight = self._segment(temp)
            low, high = lists[index][code], lists[index + 1][code]
            delay = low + weight * (high - low) + supply[code]
            offset = offsets[index] + weight * (offsets[index + 1] - offsets[index]) + supply_offset
            return delay, delay + offset
        return drifting

    # ------------------------------------------------------------------
    # Detector
    # ------------------------------------------------------------------

    def detector(self, loop_delay_ps):
        """q = 1 when fbclk rises while rxclk is high, i.e. the feedback edge is late."""
        return int((loop_delay_ps - self.pd_offset_ps) % self.period_ps < self.period_ps / 2)

    def crossing_code(self, temp_c=None, vdd_v=None):
        """Lowest code c with q(c) = 0 and q(c + 1) = 1, the one-period lock point."""
        q = [self.detector(delay) for delay in self.loop_delay_table(temp_c, vdd_v)]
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
    delays = params.delay_stepper(temp_start_c, temp_rate_c_per_cycle, vdd_v)
    period = params.period_ps

    codes, centers, locks, losses, pds, skews = [], [], [], [], [], []
    code = controller.code
    for cycle in range(cycles):
        delay, forward = delays(cycle, code)
        pd = params.detector(delay)
        codes.append(code)
        centers.append(controller.center)
        locks.append(controller.lock)
        losses.append(controller.lol)
        pds.append(pd)
        skews.append(forward - period)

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
    start_c: float
    stop_c: float
    update_k: int
    start_locked: bool
    start_search_fail: bool
    losses: int
    loss_temps_c: tuple
    windows: int
    skew_low_ps: float
    skew_high_ps: float
    ck_cycles: int
    code_low: int
    code_high: int
    trace: Trace = field(default=None, repr=False)


@dataclass(frozen=True)
class SettleResult:
    start_code: int
    final_code: int
    center: np.ndarray
    code: np.ndarray
    settle_ck_cycles: int
    lock_ck_cycles: int


def classify_lock(params, lock_code, temp_c=None):
    """(harmonic, end_of_line) for a lock code c.

    End of line is judged by delay, not by the logic's guard bands: c lies
    less than LINE_SPARE_STEPS mean coarse steps above code 0, or c + 1
    as far below code 255.
    """
    table = params.loop_delay_table(temp_c)
    coarse = params.coarse_step_ps(temp_c)
    delay = table[lock_code]
    upper = table[min(lock_code + 1, CODES - 1)]
    harmonic = bool(abs(delay - params.period_ps) > coarse)
    spare = LINE_SPARE_STEPS * coarse
    end_of_line = bool(delay - table[0] < spare or table[-1] - upper < spare)
    return harmonic, end_of_line


def search_from_reset(params, controller, temp_c=None):
    """Runs a fresh controller from reset release until lock or search_fail, at a fixed temperature."""
    limit = RESET_SYNC_CYCLES + STARTUP_CYCLES + 4 * BOUNDS + 4 * DECISION_CYCLES + 16
    run_loop(params, controller, limit, temp_start_c=temp_c, stop_at_lock=True)
    return controller.lock


def lock_from_reset(params, update_k=3, preset_code=0, preset_sync=0, temp_c=None):
    """Reset release to lock, counted in CK cycles, range search included."""
    controller = Controller(update_k=update_k, preset_code=preset_code, preset_sync=preset_sync)
    if not search_from_reset(params, controller, temp_c):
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


def locked_window_means(skew_ps, lock, window_cycles):
    """Mean skew of every window of window_cycles logic cycles with lock high in each of them.

    Returns the means and the first cycle of each window, one window per
    logic edge.
    """
    skew = np.asarray(skew_ps, dtype=float)
    held = np.asarray(lock)
    if skew.ndim != 1 or held.shape != skew.shape:
        raise ModelError("skew and lock traces must be one-dimensional and of equal length")
    if held.dtype != bool:
        raise ModelError("the lock trace must be boolean")
    if window_cycles < 1:
        raise ModelError(f"a window needs at least one logic cycle, got {window_cycles}")
    if skew.size < window_cycles:
        return np.empty(0), np.empty(0, dtype=int)
    means = np.convolve(skew, np.ones(window_cycles) / window_cycles, mode="valid")
    starts = np.flatnonzero(np.convolve(held.astype(int), np.ones(window_cycles, dtype=int),
                                        mode="valid") == window_cycles)
    if not np.all(np.isfinite(means[starts])):
        raise ModelError("skew is not finite in a locked window")
    return means[starts], starts


def lock_falls(lock):
    """Indices i at which lock is high in cycle i and low in cycle i + 1."""
    held = np.asarray(lock)
    if held.ndim != 1 or held.dtype != bool:
        raise ModelError("the lock trace must be a one-dimensional boolean array")
    return np.flatnonzero(held[:-1] & ~held[1:])


def temperature_ramp(params, start_c=-40.0, stop_c=105.0, rate_c_per_ms=20.0, update_k=7,
                     window_ck=32):
    """Skew extremes and losses of lock through a temperature ramp.

    The loop first locks from reset at start_c. Skew is F(code) - T, the
    forward delay with the replica mismatch of the ramp's temperature,
    averaged over every window of window_ck CK cycles that starts on a
    logic edge and has lock high throughout. A failed lock at start_c
    counts as one loss and gives no window.
    """
    if start_c == stop_c or rate_c_per_ms <= 0:
        raise ModelError("a ramp needs two different end temperatures and a positive rate")
    if window_ck <= 0 or window_ck % CK_PER_LOGIC:
        raise ModelError(f"the skew window must be a whole number of logic cycles, got {window_ck} CK")
    logic_period_ms = CK_PER_LOGIC * params.period_ps * 1e-9
    ramp_cycles = int(math.ceil(abs(stop_c - start_c) / rate_c_per_ms / logic_period_ms))
    rate_per_cycle = math.copysign(rate_c_per_ms * logic_period_ms, stop_c - start_c)

    controller = Controller(update_k=update_k)
    if not search_from_reset(params, controller, start_c):
        return RampResult(start_c, stop_c, update_k, False, controller.search_fail, 1, (start_c,), 0,
                          None, None, 0, None, None)

    ramp = run_loop(params, controller, ramp_cycles, temp_start_c=start_c,
                    temp_rate_c_per_cycle=rate_per_cycle)

    # The state after the last edge closes the trace, so a loss there counts
    lock = np.append(ramp.lock, controller.lock)
    falls = lock_falls(lock)
    means, _ = locked_window_means(ramp.skew_ps, ramp.lock, window_ck // CK_PER_LOGIC)
    low, high = (float(means.min()), float(means.max())) if means.size else (None, None)
    return RampResult(start_c, stop_c, update_k, True, False, int(falls.size),
                      tuple(float(start_c + rate_per_cycle * (fall + 1)) for fall in falls),
                      int(means.size), low, high, ramp_cycles * CK_PER_LOGIC,
                      int(ramp.center.min()), int(ramp.center.max()), ramp)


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
    if not 0 <= start <= C_MAX:
        raise ModelError(f"restore code {start} lies outside the code range")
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
