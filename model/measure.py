# ======================================================================
# measure.py  edge, skew, duty, jitter and power from ngspice output
# ======================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    value: np.ndarray


@dataclass(frozen=True)
class Skew:
    mean: float
    differences: np.ndarray


@dataclass(frozen=True)
class Duty:
    mean_pct: float
    min_pct: float
    max_pct: float
    cycles_pct: np.ndarray


@dataclass(frozen=True)
class Jitter:
    peak_to_peak: float
    rms: float
    errors: np.ndarray


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _checked_trace(time, value, what="waveform"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise MeasureError(f"{what}: time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise MeasureError(f"{what}: needs at least 2 samples, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{what}: contains NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{what}: time runs backwards (several data sets in one file?)")
    return time, value


def _checked_edges(edges, minimum, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what}: edge times must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what}: edge times contain NaN")
    if edges.size < minimum:
        raise MeasureError(f"{what}: needs at least {minimum} edges, found {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what}: edge times must rise strictly")
    return edges


def _finite(result, what):
    if not np.isfinite(result):
        raise MeasureError(f"{what}: result is not finite")
    return float(result)


# ----------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------

def read_wrdata(path, names=None, single_scale=False):
    """Vectors of a wrdata file as {name: Waveform}.

    Default wrdata writes a time column before every vector. With
    single_scale (ngspice 'set wr_singlescale') one time column leads.
    Names come from a wr_vecnames header, else from names, else
    vector1, vector2 and so on.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    header = None
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows or header is not None:
                raise MeasureError(f"{path}:{number}: not a numeric row: {line.strip()[:60]}")
            header = [field.lower() for field in fields]
    if not rows:
        raise MeasureError(f"{path}: holds no data")

    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows have unequal numbers of columns")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: contains NaN or infinite values")

    if single_scale:
        if width < 2:
            raise MeasureError(f"{path}: needs a time column and at least one vector")
        time = table[:, 0]
        columns = [table[:, i] for i in range(1, width)]
        header_names = header[1:] if header else None
    else:
        if width % 2:
            raise MeasureError(f"{path}: odd column count {width}, not time-value pairs")
        time = table[:, 0]
        for i in range(2, width, 2):
            if not np.array_equal(table[:, i], time):
                raise MeasureError(f"{path}: column {i + 1} is not the time scale of column 1")
        columns = [table[:, i] for i in range(1, width, 2)]
        header_names = header[1::2] if header else None

    if header_names is not None and len(header_names) != len(columns):
        raise MeasureError(f"{path}: header names {len(header_names)} vectors, data has {len(columns)}")
    if names is not None:
        names = [name.lower() for name in names]
        if len(names) != len(columns):
            raise MeasureError(f"{path}: {len(names)} names given, file has {len(columns)} vectors")
        if header_names is not None and names != header_names:
            raise MeasureError(f"{path}: header names {header_names} differ from {names}")
    else:
        names = header_names or [f"vector{i + 1}" for i in range(len(columns))]

    waveforms = {}
    for name, column in zip(names, columns):
        checked_time, checked_value = _checked_trace(time, column, f"{path} {name}")
        waveforms[name] = Waveform(checked_time, checked_value)
    return waveforms


def read_vector(path, name, single_scale=False):
    waveforms = read_wrdata(path, single_scale=single_scale)
    key = name.lower()
    if key not in waveforms:
        raise MeasureError(f"{path}: no vector {name}, has {sorted(waveforms)}")
    return waveforms[key]


# ----------------------------------------------------------------------
# Threshold crossings
# ----------------------------------------------------------------------

def crossings(time, value, threshold, edge="rising", minimum=1):
    """Times at which value crosses threshold, linearly interpolated."""
    time, value = _checked_trace(time, value)
    if not np.isfinite(threshold):
        raise MeasureError("threshold is not finite")
    if edge not in ("rising", "falling"):
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")

    above = value >= threshold
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    if index.size < minimum:
        raise MeasureError(f"{index.size} {edge} crossings of {threshold:g}, need {minimum}")

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def differential_crossings(time, positive, negative, edge="rising", minimum=1):
    """Crossings of positive - negative through zero (rising: positive goes above)."""
    time, positive = _checked_trace(time, positive, "positive leg")
    _, negative = _checked_trace(time, negative, "negative leg")
    return crossings(time, positive - negative, 0.0, edge, minimum)


# ----------------------------------------------------------------------
# Edge pairing and skew
# ----------------------------------------------------------------------

def pair_edges(reference, other, window=None, mode="nearest"):
    """Pairs each reference edge with one edge of the other signal.

    nearest: the other edge closest in time, either side, within window
    (default half the median reference spacing), so skew keeps its sign.
    next: the first other edge at or after the reference edge, within
    window (default the median reference spacing), for delays.
    Returns the paired reference and other edge times.
    """
    reference = _checked_edges(reference, 1, "reference")
    other = _checked_edges(other, 1, "other")
    if mode not in ("nearest", "next"):
        raise MeasureError(f"mode must be 'nearest' or 'next', not {mode!r}")
    if window is None:
        if reference.size < 2:
            raise MeasureError("pairing window needs 2 reference edges or an explicit window")
        spacing = float(np.median(np.diff(reference)))
        window = spacing / 2 if mode == "nearest" else spacing
    if not (np.isfinite(window) and window > 0):
        raise MeasureError(f"pairing window must be positive, got {window}")

    after = np.searchsorted(other, reference, side="left")
    if mode == "next":
        candidate = np.clip(after, 0, other.size - 1)
        valid = after < other.size
    else:
        before = np.clip(after - 1, 0, other.size - 1)
        after_clipped = np.clip(after, 0, other.size - 1)
        distance_before = np.abs(reference - other[before])
        distance_after = np.abs(other[after_clipped] - reference)
        candidate = np.where(distance_after < distance_before, after_clipped, before)
        valid = np.ones(reference.size, dtype=bool)

    difference = other[candidate] - reference
    valid &= np.abs(difference) <= window
    paired_reference = reference[valid]
    paired_other = other[candidate[valid]]
    if np.unique(paired_other).size != paired_other.size:
        raise MeasureError("one edge paired with two reference edges; narrow the window")
    return paired_reference, paired_other


def skew(reference, other, window=None, mode="nearest", minimum_pairs=1):
    """Signed skew other - reference over paired edges (positive: other late)."""
    paired_reference, paired_other = pair_edges(reference, other, window, mode)
    if paired_reference.size < minimum_pairs:
        raise MeasureError(f"skew: {paired_reference.size} edge pairs, need {minimum_pairs}")
    differences = paired_other - paired_reference
    return Skew(_finite(np.mean(differences), "skew"), differences)


# ----------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------

def duty_cycle(time, value, threshold, minimum_cycles=1):
    """High time over period, per rising-to-rising cycle, in percent."""
    rising = crossings(time, value, threshold, "rising", minimum=2)
    falling = crossings(time, value, threshold, "falling", minimum=1)

    starts, stops = rising[:-1], rising[1:]
    following = np.searchsorted(falling, starts, side="right")
    has_fall = following < falling.size
    fall = falling[np.clip(following, 0, falling.size - 1)]
    complete = has_fall & (fall < stops)
    if np.count_nonzero(complete) < minimum_cycles:
        raise MeasureError(f"duty cycle: {np.count_nonzero(complete)} complete cycles, need {minimum_cycles}")

    cycles = 100.0 * (fall[complete] - starts[complete]) / (stops[complete] - starts[complete])
    return Duty(_finite(np.mean(cycles), "duty cycle"),
                float(np.min(cycles)), float(np.max(cycles)), cycles)


# ----------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------

def edge_jitter(edges, period, minimum_edges=3):
    """Time interval error of edges against an ideal clock of the given period.

    The ideal clock's phase is the one that zeroes the mean error. Every
    edge must fall in its own period, so a missing or extra edge fails.
    """
    edges = _checked_edges(edges, minimum_edges, "jitter")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"jitter: period must be positive, got {period}")

    index = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise MeasureError("jitter: edges are not one a period (missing or extra edge)")
    errors = edges - index * period
    errors = errors - np.mean(errors)
    return Jitter(_finite(np.ptp(errors), "jitter"),
                  _finite(np.sqrt(np.mean(errors ** 2)), "jitter"), errors)


# ----------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------

def average_power(time, current, supply, start, stop):
    """Mean power delivered by a supply source over [start, stop].

    current is the ngspice source current i(vdd), which is negative while
    the source delivers power, so power is -v * i. supply is the source
    voltage, a number or a trace on the same time points.
    """
    time, current = _checked_trace(time, current, "supply current")
    if np.ndim(supply) == 0:
        if not np.isfinite(supply):
            raise MeasureError("supply voltage is not finite")
        voltage = np.full_like(current, float(supply))
    else:
        _, voltage = _checked_trace(time, supply, "supply voltage")
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError(f"power window [{start}, {stop}] is empty or not finite")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"power window [{start}, {stop}] lies outside the run "
                           f"[{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    power = -voltage * current
    window_power = np.concatenate((np.interp([start], time, power), power[inside],
                                   np.interp([stop], time, power)))
    energy = np.sum(np.diff(window_time) * (window_power[1:] + window_power[:-1]) / 2)
    mean_power = _finite(energy / (stop - start), "power")
    if mean_power <= 0:
        raise MeasureError(f"power: supply absorbs {mean_power:.3g} W on average; "
                           "the current is expected as ngspice's source current")
    return mean_power
