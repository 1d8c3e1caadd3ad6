"""Edge, period and turnaround measurements on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


def load_wrdata(path, columns=1):
    """Read an ngspice wrdata file: pairs of time and value columns, one pair a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and some rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, value, level, rising=True):
    """Times where value crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settle_error_pct(time, clock, level, wake, after=10e-6):
    """Worst departure, in percent, of every period starting `after` past wake-up from the last period."""
    edges = crossings(time, clock, level, rising=True)
    periods = np.diff(edges)
    starts = edges[:-1]
    if len(periods) < 3:
        raise MeasureError(f"only {len(periods)} clock periods in the record")
    final = periods[-1]
    judged = periods[starts >= wake + after]
    if len(judged) < 2:
        raise MeasureError("fewer than two periods start after the settling time")
    # A clock that has not started by then fails too: the wait for its first edge counts as
    # a period that begins at the settling time.
    waited = edges[edges >= wake + after][0] - (wake + after)
    worst = max(np.max(np.abs(judged / final - 1.0)), waited / final - 1.0)
    return float(worst * 100.0), final


def turnaround_departure(time, ramp, share=0.6):
    """Largest departure of the ramp from its two fitted slopes at any turnaround.

    The ramp crosses its middle level once on every slope, half-way between two turnarounds.
    Each slope is fitted over the middle `share` of its length around that crossing, so the
    comparator-delay overshoot and the turnaround itself stay out of the fit. At a turnaround
    the ideal ramp is the corner where the two fitted lines meet. Returns the largest absolute
    departure in volts and the departures at each turnaround, in time order. A step that
    happens between two samples reads low by up to the slope times the time step, so the
    record must be sampled finely near the turnarounds.
    """
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    middle = 0.5 * (np.max(ramp) + np.min(ramp))
    rises = crossings(time, ramp, middle, True)
    falls = crossings(time, ramp, middle, False)
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(edges)
    edges, rising = edges[order], rising[order]
    if len(edges) < 2:
        raise MeasureError("no turnaround between two slopes in the record")
    if np.any(rising[:-1] == rising[1:]):
        raise MeasureError("ramp crosses its middle twice in one direction")

    lines = []
    for k, centre in enumerate(edges):
        left = centre - edges[k - 1] if k > 0 else edges[k + 1] - centre
        right = edges[k + 1] - centre if k + 1 < len(edges) else left
        pick = (time > centre - 0.5 * share * left) & (time < centre + 0.5 * share * right)
        if np.count_nonzero(pick) < 5:
            raise MeasureError("too few samples on a slope")
        slope, intercept = np.polyfit(time[pick], ramp[pick], 1)
        if (slope > 0) != rising[k]:
            raise MeasureError("fitted slope has the wrong sign")
        lines.append((slope, intercept))

    departures = []
    for k in range(len(edges) - 1):
        window = (time > edges[k]) & (time < edges[k + 1])
        (slope_a, icpt_a), (slope_b, icpt_b) = lines[k], lines[k + 1]
        line_a = slope_a * time[window] + icpt_a
        line_b = slope_b * time[window] + icpt_b
        ideal = np.minimum(line_a, line_b) if rising[k] else np.maximum(line_a, line_b)
        departures.append(float(np.max(np.abs(ramp[window] - ideal))))
    return max(departures), departures


def clock_periods(time, clock, level, start):
    """Single periods between rising crossings of level that begin at or after start."""
    edges = crossings(time, clock, level, rising=True)
    edges = edges[edges >= start]
    if len(edges) < 4:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} clock periods after {start:g} s")
    return np.diff(edges)


def step_agreement(periods, reference):
    """How far a run's single periods and mean frequency lie from a reference run's, in percent.

    Returns (largest single-period departure from the reference mean period, frequency error).
    """
    periods = np.asarray(periods, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if len(periods) < 3 or len(reference) < 3:
        raise MeasureError("too few periods to compare")
    mean_reference = reference.mean()
    single = float(np.max(np.abs(periods / mean_reference - 1.0)) * 100.0)
    frequency = float((mean_reference / periods.mean() - 1.0) * 100.0)
    return single, frequency


def settled_from(time, clock, level, within_pct=2.0):
    """Start of the first period from which every period lies within within_pct of the last.

    Returns (start time, last period). A record whose last three periods disagree by more
    than that has not settled and fails.
    """
    edges = crossings(time, clock, level, rising=True)
    periods = np.diff(edges)
    if len(periods) < 4:
        raise MeasureError(f"only {len(periods)} clock periods in the record")
    final = periods[-1]
    outside = np.nonzero(np.abs(periods / final - 1.0) * 100.0 > within_pct)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first > len(periods) - 3:
        raise MeasureError("the clock has not settled by the end of the record")
    return float(edges[first]), float(final)


def first_rise(time, signal, level):
    """Time of the first rising crossing of level; a signal that never rises fails."""
    rises = crossings(time, signal, level, rising=True)
    if len(rises) == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    if signal[0] > level:
        raise MeasureError("the signal starts above the level")
    return float(rises[0])


def clock_edges(time, clock, level):
    """Rising crossings of level, and every crossing in either direction, in time order."""
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    return rises, np.sort(np.concatenate([rises, falls]))


def time_low_after_rise(time, signal, level):
    """First rise of signal through level, and the time it spends below level from then to the
    end of the record."""
    first = first_rise(time, signal, level)
    falls = crossings(time, signal, level, rising=False)
    rises = crossings(time, signal, level, rising=True)
    low = 0.0
    for fall in falls[falls > first]:
        later = rises[rises > fall]
        low += (later[0] if len(later) else time[-1]) - fall
    return first, float(low)
