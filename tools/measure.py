# ------------------------------------------------------------------------------
# measure.py    edge, phase-error and lock measurements
# ------------------------------------------------------------------------------
"""Measurements on ngspice transient output.

Waveforms come from `wrdata` with wr_singlescale and wr_vecnames set: one
header line of vector names, then one row per time point.
"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short to hold a waveform")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: first line must name the vectors, starting with time")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named vectors")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def vector(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no vector {name} in the waveform (has {', '.join(sorted(waves))})")
    return waves[key]


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("a frequency needs two edges or more")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, div_edges):
    """Per reference edge, t(div) - t(ref) to the nearest divider edge.

    Positive means the divider is late. Reference edges without a divider
    edge within half a reference period are an error, because the loop then
    has slipped a cycle.
    """
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if ref_edges.size < 2 or div_edges.size < 1:
        raise MeasureError("phase errors need two reference edges and one divider edge")
    half = 0.5 * float(np.median(np.diff(ref_edges)))
    errors = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) > half:
            raise MeasureError(f"no divider edge within half a period of the reference edge at {edge:.4e} s")
        errors.append(nearest - edge)
    return np.array(errors)


def cycle_counts(out_edges, div_edges):
    """Output rising edges in each divider period."""
    out_edges, div_edges = np.asarray(out_edges, float), np.asarray(div_edges, float)
    if div_edges.size < 2:
        raise MeasureError("cycle counts need two divider edges")
    for name, edges in (("output", out_edges), ("divider", div_edges)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"the {name} edges must be finite and rising in time")
    return np.array([np.count_nonzero((out_edges >= start) & (out_edges < stop))
                     for start, stop in zip(div_edges[:-1], div_edges[1:])])


def level_at(time, value, when):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if not when >= time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4e} s lies outside the run")
    return float(np.interp(when, time, value))


def lock_decision(errors, counts, ratio, ta_levels, lock_level, vdd, window=20e-12, cycles=32):
    """1 when the last cycles hold the ratio, stay in the window with the TA on, and lock is high."""
    errors, counts, ta_levels = np.asarray(errors), np.asarray(counts), np.asarray(ta_levels)
    if errors.size < cycles or counts.size < cycles or ta_levels.size < cycles:
        raise MeasureError(f"the run holds fewer than {cycles} reference cycles")
    ratio_held = bool(np.all(counts[-cycles:] == ratio))
    in_window = bool(np.all(np.abs(errors[-cycles:]) <= window))
    ta_on = bool(np.all(ta_levels[-cycles:] > vdd / 2))
    lock_high = lock_level > vdd / 2
    return int(ratio_held and in_window and ta_on and lock_high)


def static_phase_error(errors, cycles=32):
    """Mean error of the last cycles, signed: positive when the divider is late."""
    errors = np.asarray(errors, float)
    if errors.size < cycles:
        raise MeasureError(f"static phase error needs {cycles} cycles, the run has {errors.size}")
    return float(np.mean(errors[-cycles:]))


def block_means(errors, block=16, count=2):
    """Means of the last count blocks of block cycles each, the earliest first."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < block * count:
        raise MeasureError(f"{count} blocks of {block} cycles need {block * count} cycles, the run has {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("block means need finite errors")
    tail = errors[errors.size - block * count:]
    return [float(np.mean(tail[index * block:(index + 1) * block])) for index in range(count)]


def average(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"average window {start:.4e} to {stop:.4e} s lies outside the run")
    keep = (time >= start) & (time <= stop)
    inside = np.concatenate(([start], time[keep], [stop]))
    levels = np.interp(inside, time, value)
    return float(np.trapezoid(levels, inside) / (stop - start))


def period_average(time, value, edges, start, stop):
    """Average of value over the whole periods between the first and last rising edge inside [start, stop]."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two edges between {start:.4e} and {stop:.4e} s to average over")
    return average(time, value, inside[0], inside[-1])


def lock_judgement(errors, levels, vdd, window, count, before=0.0, must_rise=True):
    """The lock output over a run, judged against the phase errors.

    levels holds the lock output after each compared edge, before its
    highest level ahead of the first compared edge. Lock must stay low until
    count in-window cycles have followed the last out-of-window cycle, and
    once high it must not fall. With must_rise, it must be high at the end.
    Returns (ok, first high index or -1, last out-of-window index or -1).
    """
    errors, levels = np.asarray(errors, float), np.asarray(levels, float)
    if errors.size == 0 or errors.size != levels.size:
        raise MeasureError("the lock judgement needs one lock level for each compared cycle")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(levels)) and np.isfinite(before)):
        raise MeasureError("the lock judgement needs finite errors and levels")
    high = levels > vdd / 2
    outside = np.nonzero(np.abs(errors) > window)[0]
    last_out = int(outside[-1]) if outside.size else -1
    rise = int(np.argmax(high)) if high.any() else -1
    early = bool(np.any(high[:last_out + count + 1])) if last_out + count + 1 > 0 else False
    fell = rise >= 0 and not bool(np.all(high[rise:]))
    ok = before <= vdd / 2 and not early and not fell and (bool(high[-1]) or not must_rise)
    return int(ok), rise, last_out
