"""Edge times, frequency, per-cycle phase error and settling from simulated waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_columns(path, names):
    """Read an ngspice wrdata file: a time column before each vector. Returns {name: (t, v)}."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no waveform file; the simulation did not finish") from None
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns in {rows.shape[0]} rows, expected {2 * len(names)} for {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: the waveform holds nan or inf")
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: (rows[:, 2 * index], rows[:, 2 * index + 1]) for index, name in enumerate(names)}


# EDGES

def crossings(time, value, level, edge):
    """Times where value crosses level, interpolated linearly. edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def frequency(edges, start=None, stop=None):
    """Mean frequency of the edges inside [start, stop], from the first to the last one."""
    edges = np.asarray(edges, float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} edges in the window, so no frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# PHASE ERROR

def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge with a feedback edge within half a period, the feedback edge's time minus the
    reference edge's: positive when the feedback lags. Returns (reference times, errors)."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if len(fb_edges) == 0:
        raise MeasureError("no feedback edges")
    times, errors = [], []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not times:
        raise MeasureError("no reference edge has a feedback edge within half a period")
    return np.array(times), np.array(errors)


def settling_time(times, errors, limit, start):
    """Time from start until the error stays within limit for good; None if the last error is outside it."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if len(outside) and outside[-1] == len(errors) - 1:
        return None
    if not len(outside):
        return times[0] - start
    return times[outside[-1] + 1] - start
