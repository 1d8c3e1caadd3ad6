"""Time-step check of the whole-macro clock: the osc deck at its own maximum step and
truncation tolerance against a 1 ns reference at ngspice's default tolerance, both run to
60 us at the default code, single periods compared from 12 us on.

Run by `make crossings` as a command bench. Prints step_ns, period_dev_max_pct, freq_dev_pct.
"""
import os
import re
import subprocess
import sys

from .trim import DEFAULT_CODE, TrimError, corner_environment, simulator
from .waveform import MeasureError, clock_periods, load_wrdata, step_agreement

REFERENCE_STEP_NS = 1.0
STOP_US = 60
FROM_US = 12

TRAN = re.compile(r"^\.?tran\s+(\S+)\s+\S+\s+\S+\s+(\S+)", re.MULTILINE)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise TrimError(f"cannot read the time step '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def bench_step(deck):
    match = TRAN.search(deck)
    if not match:
        raise TrimError("the osc deck has no tran line")
    return spice_number(match.group(2))


OWN_TOLERANCE = re.compile(r"^\.option\s+trtol\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)


def long_run(deck, step, own_tolerance=True):
    """The osc deck with its control block replaced by a long record of CLK at the given step,
    without the deck's own truncation tolerance if own_tolerance is false."""
    control = (".control\nset num_threads=1\nsave v(clk)\n"
               f"tran {step * 1e9:g}n {STOP_US}u 0 {step * 1e9:g}n\n"
               "wrdata clk.txt v(clk)\n.endc")
    if not own_tolerance:
        deck = OWN_TOLERANCE.sub("", deck)
    return re.sub(r"\.control.*?\.endc", control, deck, flags=re.DOTALL)


def record(sim, step, vdd, temp, tag, own_tolerance=True):
    deck = sim.deck_text("osc", DEFAULT_CODE, vdd, temp)
    folder = os.path.join(sim.folder, tag)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(long_run(deck, step, own_tolerance))
    result = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True,
                            cwd=folder, timeout=3600)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError(f"run in {folder} failed (exit {result.returncode})")
    time, (clock,) = load_wrdata(os.path.join(folder, "clk.txt"))
    return clock_periods(time, clock, 0.5 * vdd, FROM_US * 1e-6)


def main():
    try:
        env = corner_environment()
        sim = simulator(env)
        with open(os.path.join(env["root"], "benches", "osc.sp")) as handle:
            step = bench_step(handle.read())
        own = record(sim, step, env["vdd"], env["temp"], "own_step")
        reference = record(sim, REFERENCE_STEP_NS * 1e-9, env["vdd"], env["temp"], "reference",
                           own_tolerance=False)
        single, frequency = step_agreement(own, reference)
    except (TrimError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"step_ns = {step * 1e9:g}")
    print(f"periods = {len(own)}")
    print(f"reference_period_ns = {reference.mean() * 1e9:.3f}")
    print(f"period_dev_max_pct = {single:.4f}")
    print(f"freq_dev_pct = {frequency:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
