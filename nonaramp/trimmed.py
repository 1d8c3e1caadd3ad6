"""A whole-macro deck run at the code that the trim search finds for the corner's process.

    python3 -m nonaramp.trimmed glitch
    python3 -m nonaramp.trimmed wake

The rows that these decks serve hold for a part in service, which is trimmed, so the
default code would judge the fast and slow corners at the wrong ramp slope and bias.
"""
import sys

from . import post
from .trim import Simulator, TrimError, corner_environment, search
from .waveform import MeasureError

FIGURES = {"glitch": post.glitch, "wake": post.wake}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        env = corner_environment()
        sim = Simulator(env["root"], env["header"], env["netlist"], env["folder"])
        code, _, _ = search(sim)
        sim.run(bench, code, env["vdd"], env["temp"])
        print(f"code = {code}")
        FIGURES[bench](env["folder"])
    except (TrimError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
