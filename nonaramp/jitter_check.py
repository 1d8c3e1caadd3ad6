"""Check of the jitter estimate by a whole-macro transient, outside CI.

    python3 -m nonaramp.jitter_check        (run by make jitter_check through signoff sim)

The ramp current noise that .noise finds is injected on TRI as a seeded random current, white
at the density of the band that sets period jitter, and the standard deviation of 40 periods
is set against the model's current term for the same injected density. A run with the source
at zero gives the simulator's own period scatter, which is taken out in quadrature. Threshold
and comparator noise are not injected, since their sources sit inside the blocks.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import model
from .model_bench import MODES, ModelRunError, ramp_parameters
from .trim import TrimError, corner_environment, trimmed
from .waveform import MeasureError, crossings, load_wrdata

# A whole number of the deck's 10 ns maximum step: at 50 ns the source held one value for the
# whole run in ngspice 45.
STEP = 40e-9
BAND = (10e3, 200e3)
SEEDS = (11, 12)
SETTLE = 10e-6


def periods(folder):
    time, (clock,) = load_wrdata(os.path.join(folder, "clk.txt"))
    level = 0.5 * (clock.max() + clock.min())
    edges = crossings(time, clock, level, rising=True)
    edges = edges[edges > SETTLE]
    if len(edges) < 20:
        raise MeasureError(f"only {len(edges)} clock rises after {SETTLE * 1e6:.0f} us")
    return np.diff(edges)


def main():
    try:
        env = corner_environment()
        vdd, temp, folder = env["vdd"], env["temp"], env["folder"]
        sim, code = trimmed(env)
        params, noise = ramp_parameters(folder, sim.run("model_ramp", code, vdd, temp), MODES[env["fsel"]])
        freq = noise["freq"]
        band = (freq >= BAND[0]) & (freq <= BAND[1])
        level = float(np.mean(0.5 * (noise["chg"][band] + noise["dis"][band])))
        sigma_a = math.sqrt(level / (2 * STEP))

        runs = {}
        for name, sigma, seed in (("quiet", 0.0, SEEDS[0]), *((f"seed{s}", sigma_a, s) for s in SEEDS)):
            sub = os.path.join(folder, name)
            os.makedirs(sub, exist_ok=True)
            deck = sim.deck_text("jitter_check", code, vdd, temp, {"sigma_a": sigma, "noise_step": STEP})
            with open(os.path.join(sub, "jitter_check.sp"), "w") as handle:
                # the header's seed is the first and the one that ngspice keeps
                handle.write(re.sub(r"\bseed=\d+", f"seed={seed}", deck, count=1))
            result = subprocess.run(["ngspice", "-b", "jitter_check.sp"], capture_output=True, text=True,
                                    cwd=sub, timeout=7200)
            with open(os.path.join(sub, "jitter_check.log"), "w") as handle:
                handle.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise TrimError(f"the jitter_check run in {sub} failed (exit {result.returncode})")
            runs[name] = periods(sub)
    except (TrimError, MeasureError, ModelRunError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    osc = model.Oscillator(c_ramp=params["c_ramp"], vh=params["vh"], vl=params["vl"],
                           i_chg=params["i_chg"], i_dis=params["i_dis"])
    injected = 2 * sigma_a ** 2 * STEP * np.sinc(freq * STEP) ** 2
    expected = model.current_jitter(osc, freq, injected, injected)
    measured = [math.sqrt(max(np.var(runs[n], ddof=1) - np.var(runs["quiet"], ddof=1), 0.0))
                for n in runs if n != "quiet"]
    print(f"injected_density_a = {math.sqrt(level):.4e}")
    print(f"quiet_scatter_ns = {np.std(runs['quiet'], ddof=1) * 1e9:.4f}")
    for seed, value in zip(SEEDS, measured):
        print(f"tran_jitter_seed{seed}_ns = {value * 1e9:.4f}")
    print(f"periods_each = {min(len(p) for p in runs.values())}")
    print(f"tran_jitter_ns = {math.sqrt(np.mean(np.square(measured))) * 1e9:.4f}")
    print(f"model_injected_ns = {expected * 1e9:.4f}")
    print(f"model_current_ns = {model.current_jitter(osc, freq, noise['chg'], noise['dis']) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
