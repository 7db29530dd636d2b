"""Edge times, frequency, per-cycle phase error and settling from simulated waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def netlist_lines(text):
    """The statements of a SPICE netlist: comments and inline $ comments dropped, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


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
    # ngspice now and then writes two points at one time where it cuts a step at a breakpoint. The later one is
    # the accepted solution, so the earlier goes; time that runs backwards still fails.
    repeated = np.nonzero(np.diff(rows[:, 0]) == 0)[0]
    rows = np.delete(rows, repeated, axis=0)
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



def step_phase(edges, step, span, fit):
    """The phase hit of a change made at time step in a running oscillator, from its rising edges (s, in order).
    The edges over fit before the step give the old clock, and those over fit at the end the settled new one. An
    edge's deviation is its time against the old clock, late positive; the settled frequency's ramp is the
    deviation that the new clock alone would have built up since the step. Returns the settled frequency change
    (Hz), and the signed deviation of largest size within span after the step in all (total_s) and beyond the
    ramp (hit_s), and the deviation beyond the ramp that stays once settled (end_s)."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges must be finite times in rising order")
    if span <= 0 or fit <= 0:
        raise MeasureError("the span and the fit must be positive")
    index = np.arange(len(edges), dtype=float)
    before = (edges >= step - fit) & (edges < step)
    after = edges >= edges[-1] - fit
    if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
        raise MeasureError("fewer than 4 edges in a fit window before the step or at the end")
    if edges[-1] - fit < step + span:
        raise MeasureError(f"the edges end {(edges[-1] - step) * 1e9:.1f} ns after the step, short of the span and "
                           f"the settled fit")
    old_period, old_start = np.polyfit(index[before], edges[before], 1)
    new_period, _ = np.polyfit(index[after], edges[after], 1)
    at_step = (step - old_start) / old_period
    deviation = edges - (old_start + index * old_period)
    beyond = deviation - (new_period - old_period) * (index - at_step)
    inside = (edges >= step) & (edges <= step + span)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no edges within the span after the step")
    total, hit = deviation[inside], beyond[inside]
    return {"df_hz": 1 / new_period - 1 / old_period, "total_s": float(total[np.argmax(np.abs(total))]),
            "hit_s": float(hit[np.argmax(np.abs(hit))]), "end_s": float(np.mean(beyond[after]))}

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


# QUADRATURE

def clock_period(edges):
    """Mean spacing of at least two rising edges."""
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise MeasureError(f"only {len(edges)} rising edges, so no period")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def quarter_skew(time, first, second, level, start):
    """Mean lag of second's rising edges behind first's, less a quarter of first's period. Each edge of first
    is paired with the edge of second nearest a quarter period after it."""
    rises = crossings(time, first, level, "rise")
    rises = rises[rises >= start]
    period = clock_period(rises)
    later = crossings(time, second, level, "rise")
    if len(later) == 0:
        raise MeasureError("the second phase has no rising edge")
    skews = []
    for edge in rises:
        target = edge + period / 4
        nearest = later[np.argmin(np.abs(later - target))]
        if abs(nearest - target) < period / 4:
            skews.append(nearest - target)
    if not skews:
        raise MeasureError("no edge of the second phase lies near a quarter period after the first")
    return float(np.mean(skews))


def duty(time, value, level, start):
    """Mean high time over whole periods after start, as a share of the period."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    falls = crossings(time, value, level, "fall")
    period = clock_period(rises)
    highs = []
    for edge in rises[:-1]:
        after = falls[(falls > edge) & (falls < edge + period)]
        if len(after) != 1:
            raise MeasureError(f"{len(after)} falling edges in the period after {edge:.4e} s")
        highs.append(after[0] - edge)
    return float(np.mean(highs)) / period


def worst_duty(duties):
    """The duty furthest from 50%, as measured, so a spread either side of 50% keeps its sign."""
    duties = [float(value) for value in duties]
    if not duties:
        raise MeasureError("no duty to judge")
    return max(duties, key=lambda value: abs(value - 50.0))


def divides(time, phases, fin, level, start, tolerance=0.01):
    """True when each of the four phases (0, 90, 180, 270) runs at fin/2 within the tolerance after start, and
    they follow each other a quarter period apart within an eighth of a period."""
    try:
        for value in phases:
            rises = crossings(time, value, level, "rise")
            period = clock_period(rises[rises >= start])
            if abs(period * fin / 2 - 1) > tolerance:
                return False
        for earlier, later in zip(phases, phases[1:]):
            if abs(quarter_skew(time, earlier, later, level, start)) > period / 8:
                return False
    except MeasureError:
        return False
    return True


def division_range(results, centre):
    """(lowest, highest) input frequency of the run of frequencies that divide and hold centre. results maps
    each tested frequency to whether it divided."""
    if not results.get(centre):
        raise MeasureError(f"no division at the centre frequency {centre / 1e9:.3f} GHz")
    tested = sorted(results)
    index = tested.index(centre)
    low = high = index
    while low > 0 and results[tested[low - 1]]:
        low -= 1
    while high < len(tested) - 1 and results[tested[high + 1]]:
        high += 1
    return tested[low], tested[high]


PINS = ["ck0", "ck90", "ck180", "ck270"]


def quad_figures(folder, vdd, centre, low, high, start, range_start, ranges=True):
    """Figures of the quad bench from its three waveform files, or from the first alone without ranges."""
    level = vdd / 2
    phases = ["ck0_raw", "ck90_raw", "ck180_raw", "ck270_raw"]
    main = read_columns(folder / "quad_main.data", phases + ["i_diff", "q_diff"] + PINS)
    time = main["ck0_raw"][0]
    raw = [main[name][1] for name in phases]
    if not divides(time, raw, centre, level, start):
        raise MeasureError(f"the converter outputs do not divide {centre / 1e9:.3f} GHz by two in quadrature")
    rises = crossings(time, raw[0], level, "rise")
    figures = {"fout_ghz": 1e-9 / clock_period(rises[rises >= start])}
    figures["skew_ps"] = 1e12 * quarter_skew(time, raw[0], raw[1], level, start)
    figures["skew_cml_ps"] = 1e12 * quarter_skew(time, main["i_diff"][1], main["q_diff"][1], 0.0, start)
    duties = [100 * duty(time, value, level, start) for value in raw]
    figures["duty_min_pct"] = min(duties)
    figures["duty_max_pct"] = max(duties)

    pins = [main[name][1] for name in PINS]
    figures["pin_skew_ps"] = 1e12 * quarter_skew(time, pins[0], pins[1], level, start)
    pin_duties = [100 * duty(time, value, level, start) for value in pins]
    figures["pin_duty_pct"] = worst_duty(pin_duties)
    figures["pin_duty_min_pct"] = min(pin_duties)
    figures["pin_duty_max_pct"] = max(pin_duties)
    if not ranges:
        return figures

    results = {centre: True}
    for name, frequency in (("quad_low.data", low), ("quad_high.data", high)):
        waves = read_columns(folder / name, phases)
        results[frequency] = divides(waves["ck0_raw"][0], [waves[phase][1] for phase in phases], frequency, level, range_start)
    lowest, highest = division_range(results, centre)
    figures["fin_low_ghz"] = lowest / 1e9
    figures["fin_high_ghz"] = highest / 1e9
    return figures


def quaddiv_figures(folder, centre, start):
    """Figures of the quaddiv bench: the drawn divider's I to Q skew at its outputs, its output frequency, the
    smaller of the two differential swings, peak to peak, and the delay from the clock's rising differential
    crossing to the I output's rising edge that it launches."""
    main = read_columns(folder / "quaddiv.data", ["i_diff", "q_diff", "clock_diff"])
    time, i_diff = main["i_diff"]
    q_diff = main["q_diff"][1]
    clock = crossings(time, main["clock_diff"][1], 0.0, "rise")
    window = time >= start
    rises = crossings(time, i_diff, 0.0, "rise")
    period = clock_period(rises[rises >= start])
    if abs(period * centre / 2 - 1) > 0.01:
        raise MeasureError(f"the divider's I output runs at {1e-9 / period:.3f} GHz, not {centre / 2e9:.3f} GHz")
    q_rises = crossings(time, q_diff, 0.0, "rise")
    if abs(clock_period(q_rises[q_rises >= start]) / period - 1) > 0.01:
        raise MeasureError("the divider's Q output does not run at the I output's frequency")
    swings = [float(np.ptp(value[window])) for value in (i_diff, q_diff)]
    delays = []
    for edge in rises[rises >= start]:
        before = clock[clock < edge]
        if len(before) == 0:
            raise MeasureError(f"no rising clock crossing before the I output's edge at {edge:.4e} s")
        delays.append(edge - before[-1])
    return {"fout_ghz": 1e-9 / period,
            "skew_ps": 1e12 * quarter_skew(time, i_diff, q_diff, 0.0, start),
            "swing_mv": 1e3 * min(swings),
            "delay_ps": 1e12 * float(np.mean(delays))}


def main(argv=None):
    import argparse
    import os
    import sys
    from pathlib import Path

    parser = argparse.ArgumentParser(description="figures of the quad and quaddiv benches, read from their waveform files")
    parser.add_argument("bench", choices=["quad", "quaddiv"])
    parser.add_argument("--centre", type=float, default=3.2e9, help="input frequency of quad_main.data (Hz)")
    parser.add_argument("--low", type=float, default=2.4e9, help="input frequency of quad_low.data (Hz)")
    parser.add_argument("--high", type=float, default=4.2e9, help="input frequency of quad_high.data (Hz)")
    parser.add_argument("--start", type=float, default=4e-9, help="start of the 3.2 GHz window (s)")
    parser.add_argument("--range-start", type=float, default=1.25e-9, help="start of the range windows (s)")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        if args.bench == "quad":
            # A mismatch sample runs no range transients, as its deck says.
            ranges = not os.environ.get("SIGNOFF_SEED")
            figures = quad_figures(folder, vdd, args.centre, args.low, args.high, args.start, args.range_start, ranges)
        else:
            # A run at another input frequency (signoff sim --at fin=...) sets SIGNOFF_FIN.
            centre = float(os.environ.get("SIGNOFF_FIN", args.centre))
            figures = quaddiv_figures(folder, centre, args.start)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{args.bench} measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
