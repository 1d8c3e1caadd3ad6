import os
import sys

import numpy as np

from . import cosim
from .trim import TrimError, corner_environment, trimmed
from .waveform import MeasureError, clock_edges, crossings, load_wrdata, time_low_after_rise

RECORD = "change.txt"
SIGNALS = ("clk", "fsel", "ready", "vgp", "tri")
MID_RAMP = (0.4, 0.6)  # TRI at a change, over VDD
BASELINE = (250e-9, 50e-9)  # VGP's level before a change, from this long ahead of it to this
VGP_BAND = 0.5e-3  # V, beyond the range that VGP spans over a settled period


# CHANGES AND PERIODS

def fsel_changes(time, fsel, level):
    """Times of FSEL's one rise and of its one fall after it."""
    if fsel[0] > level:
        raise MeasureError("FSEL starts high")
    rises = crossings(time, fsel, level, rising=True)
    falls = crossings(time, fsel, level, rising=False)
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"FSEL rises {len(rises)} times and falls {len(falls)} times, not once each")
    return float(rises[0]), float(falls[0])


def period_ending_before(rises, instant):
    """Start and length of the last whole clock period that ends before instant."""
    ended = rises[rises < instant]
    if len(ended) < 2:
        raise MeasureError(f"no whole clock period ends before {instant:g} s")
    return float(ended[-2]), float(ended[-1] - ended[-2])


def period_starting_after(rises, instant):
    """Start and length of the first whole clock period that starts after instant."""
    later = rises[rises > instant]
    if len(later) < 2:
        raise MeasureError(f"no whole clock period starts after {instant:g} s")
    return float(later[0]), float(later[1] - later[0])


def phases_from(edges, instant, count=2):
    """Lengths of the clock phase that holds instant and of the phases that follow it."""
    k = int(np.searchsorted(edges, instant))
    if k == 0 or k + count - 1 >= len(edges):
        raise MeasureError(f"the record holds no {count} whole clock phases from {instant:g} s")
    return np.diff(edges[k - 1:k + count])


# VGP

def vgp_step(time, vgp, instant, end):
    """Largest departure of VGP, with its sign, from its level just before instant, up to end."""
    before = (time >= instant - BASELINE[0]) & (time <= instant - BASELINE[1])
    after = (time >= instant) & (time <= end)
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise MeasureError(f"too few samples of VGP around {instant:g} s")
    departure = vgp[after] - vgp[before].mean()
    return float(departure[np.argmax(np.abs(departure))])


def vgp_settling(time, vgp, instant, end, settled):
    """Time from instant until VGP stays within VGP_BAND of the range that it spans over the
    settled span (start, stop). A VGP still outside at end fails."""
    span = (time >= settled[0]) & (time <= settled[1])
    window = np.nonzero((time >= instant) & (time <= end))[0]
    if np.count_nonzero(span) < 3 or len(window) < 3:
        raise MeasureError(f"too few samples of VGP after {instant:g} s or over its settled period")
    low, high = vgp[span].min() - VGP_BAND, vgp[span].max() + VGP_BAND
    outside = window[(vgp[window] < low) | (vgp[window] > high)]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == window[-1]:
        raise MeasureError(f"VGP has not settled by {end:g} s")
    return float(time[outside[-1] + 1] - instant)


# FIGURES

def change_figures(time, signals, vdd):
    """Figures of one record in which FSEL rises mid-ramp and later falls mid-ramp.

    The fast carrier's final period is the last whole one before FSEL falls. The slow carrier's
    is the last whole one before FSEL rises, because the record ends once the first whole slow
    period after the fall is in.
    """
    level = 0.5 * vdd
    clk, fsel, ready, vgp, tri = (np.asarray(signals[name], dtype=float) for name in SIGNALS)
    rise, fall = fsel_changes(time, fsel, level)
    rises, edges = clock_edges(time, clk, level)

    ready_at, ready_low = time_low_after_rise(time, ready, level)
    if ready_at > rise:
        raise MeasureError("READY rises only after FSEL does")

    slow_start, slow_period = period_ending_before(rises, rise)
    fast_start, fast_period = period_ending_before(rises, fall)
    if period_starting_after(rises, rise)[0] >= fast_start:
        raise MeasureError("the record holds fewer than two whole fast periods")

    figures = {"slow_period_us": slow_period * 1e6, "fast_period_us": fast_period * 1e6,
               "fast_slow_ratio": slow_period / fast_period}
    changes = (("rise", rise, fast_period, fall, (fast_start, fast_start + fast_period)),
               ("fall", fall, slow_period, time[-1], (slow_start, slow_start + slow_period)))
    for name, instant, period, end, settled in changes:
        at = np.interp(instant, time, tri) / vdd
        if not MID_RAMP[0] <= at <= MID_RAMP[1]:
            raise MeasureError(f"TRI is at {at:.3f} VDD as FSEL {name}s, not mid-ramp")
        phases = phases_from(edges, instant)
        _, first = period_starting_after(rises, instant)
        next_edge = edges[edges > instant][0]
        figures[f"tri_at_{name}_ratio"] = at
        figures[f"phase_ratio_{name}"] = phases.min() / (0.5 * period)
        figures[f"period_err_{name}_pct"] = abs(first / period - 1) * 100
        figures[f"vgp_step_{name}_mv"] = vgp_step(time, vgp, instant, next_edge) * 1e3
        figures[f"vgp_settle_{name}_us"] = vgp_settling(time, vgp, instant, end, settled) * 1e6

    figures["ready_low_us"] = ready_low * 1e6
    figures["shortest_phase_ratio"] = min(figures["phase_ratio_rise"], figures["phase_ratio_fall"])
    figures["first_period_err_pct"] = max(figures["period_err_rise_pct"], figures["period_err_fall_pct"])
    figures["vgp_step_mv"] = max(abs(figures["vgp_step_rise_mv"]), abs(figures["vgp_step_fall_mv"]))
    figures["vgp_settle_us"] = max(figures["vgp_settle_rise_us"], figures["vgp_settle_fall_us"])
    return figures


# MAIN

def main():
    try:
        env = corner_environment()
        if env["fsel"] != 0:
            raise TrimError("the bench starts with FSEL low and drives the pin itself, so it runs without fsel")
        sim, code = trimmed(env)
        cosim.build(env["folder"])
        sim.run("fsel_change", code, env["vdd"], env["temp"])
        time, signals = load_wrdata(os.path.join(env["folder"], RECORD), len(SIGNALS))
        figures = change_figures(time, dict(zip(SIGNALS, signals)), env["vdd"])
    except (TrimError, MeasureError, cosim.CosimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
