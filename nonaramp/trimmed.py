"""A deck run at the code that the trim search finds for the corner's process.

    python3 -m nonaramp.trimmed glitch
    python3 -m nonaramp.trimmed wake
    python3 -m nonaramp.trimmed iref_loop

The rows that these decks serve hold for a part in service, which is trimmed, so the
default code would judge the fast and slow corners at the wrong ramp slope and bias.
iref_loop also runs at both ends of the code range, where the NODE pole is highest and
lowest, and prints the worst of the three.
"""
import sys

from . import cosim, post
from .trim import CODES, TrimError, corner_environment, simulator, search
from .waveform import MeasureError

LOOP_FIGURES = ("pm_deg", "ugf_khz", "node_pole_over_ugf", "dc_gain_db")


def loop_at_codes(sim, codes, vdd, temp):
    """Loop figures of the iref_loop deck at each code; a missing figure fails."""
    results = {}
    for code in codes:
        figures = sim.run("iref_loop", code, vdd, temp)
        missing = [name for name in LOOP_FIGURES if name not in figures]
        if missing:
            raise TrimError(f"iref_loop at code {code} printed no {', '.join(missing)}")
        results[code] = figures
    return results


def worst_loop(results):
    """Smallest phase margin, pole ratio and gain, and highest crossover, over the codes run."""
    return {"pm_deg": min(r["pm_deg"] for r in results.values()),
            "node_pole_over_ugf": min(r["node_pole_over_ugf"] for r in results.values()),
            "dc_gain_db": min(r["dc_gain_db"] for r in results.values()),
            "ugf_khz": max(r["ugf_khz"] for r in results.values())}


def iref_loop(sim, code, vdd, temp):
    results = loop_at_codes(sim, (0, CODES - 1, code), vdd, temp)
    for name, run_code in (("code0", 0), (f"code{CODES - 1}", CODES - 1), ("trimmed", code)):
        print(f"pm_{name}_deg = {results[run_code]['pm_deg']:.3f}")
        print(f"node_pole_over_ugf_{name} = {results[run_code]['node_pole_over_ugf']:.4f}")
    for name, value in worst_loop(results).items():
        print(f"{name} = {value:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("glitch", "wake", "iref_loop"):
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        env = corner_environment()
        sim = simulator(env)
        code, _, _ = search(sim)
        print(f"code = {code}")
        print(f"fsel = {env['fsel']}")
        if bench == "iref_loop":
            iref_loop(sim, code, env["vdd"], env["temp"])
        else:
            if bench == "wake":
                cosim.build(env["folder"])
            sim.run(bench, code, env["vdd"], env["temp"])
            {"glitch": post.glitch, "wake": post.wake}[bench](env["folder"])
    except (TrimError, MeasureError, cosim.CosimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
