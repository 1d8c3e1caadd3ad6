"""READY after a supply ramp with PD tied low, against the carrier's settling, at the code that
the trim search finds for the corner's process.

    python3 -m nonaramp.por_bench

A 1 us ramp of the whole macro with nr_ctrl through d_cosim gives the time READY rises and
the start of the first period from which every period lies within 2% of the settled one. A
supply that ramps in 10 ms moves by under 3 mV in the periods that READY counts, so the
carrier then runs at the reset's rising trip: the trip comes from a slow ramp of nr_por alone,
and the whole macro at a steady supply at that trip gives the period error there. nr_valid
alone gives where it releases and falls back against VREF and its currents.
"""
import os
import sys

from . import cosim
from .trim import TrimError, corner_environment, trimmed
from .waveform import MeasureError, first_rise, load_wrdata, settled_from

WITHIN_PCT = 2.0
CELL_FIGURES = ("rise_trip_fast_v", "fall_trip_fast_v", "hysteresis_fast_mv", "glitch_fast_v",
                "rise_trip_slow_v", "fall_trip_slow_v", "hysteresis_slow_mv", "glitch_slow_v",
                "idd_ua", "ipd_na", "release_us", "held_max_v")
VALID_FIGURES = ("release_mv", "fall_mv", "hysteresis_mv", "held_ua", "released_na", "ipd_na",
                 "porb_held_v", "down_held_v")


def main():
    try:
        env = corner_environment()
        vdd, temp, folder = env["vdd"], env["temp"], env["folder"]
        sim, code = trimmed(env)

        cell = sim.run("por_cell", code, vdd, temp)
        missing = [name for name in CELL_FIGURES if name not in cell]
        if missing:
            raise TrimError(f"por_cell printed no {', '.join(missing)}")
        valid = sim.run("valid_cell", code, vdd, temp)
        missing = [name for name in VALID_FIGURES if name not in valid]
        if missing:
            raise TrimError(f"valid_cell printed no {', '.join(missing)}")
        trip = cell["rise_trip_slow_v"]
        if not 0 < trip < vdd:
            raise TrimError(f"the reset's rising trip {trip} V lies outside 0 to {vdd} V")

        cosim.build(folder)
        sim.run("por", code, vdd, temp)
        time, (clock,) = load_wrdata(os.path.join(folder, "clk.txt"))
        ready_time, (ready,) = load_wrdata(os.path.join(folder, "ready.txt"))
        settled, final = settled_from(time, clock, 0.5 * vdd, WITHIN_PCT)
        ready_at = first_rise(ready_time, ready, 0.5 * vdd)

        at_trip = sim.frequency(code, trip, temp)
        settled_freq = sim.frequency(code, vdd, temp)
    except (TrimError, MeasureError, cosim.CosimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in CELL_FIGURES:
        print(f"cell_{name} = {cell[name]:.4f}")
    for name in VALID_FIGURES:
        print(f"valid_{name} = {valid[name]:.4f}")
    print(f"settled_us = {settled * 1e6:.3f}")
    print(f"ready_us = {ready_at * 1e6:.3f}")
    print(f"final_period_us = {final * 1e6:.5f}")
    print(f"ready_margin_us = {(ready_at - settled) * 1e6:.3f}")
    print(f"trip_freq_err_pct = {abs(at_trip / settled_freq - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
