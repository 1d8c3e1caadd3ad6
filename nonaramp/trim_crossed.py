"""Trim search and held-trim runs, as the trim bench, with the two resistor films crossed.

    python3 -m nonaramp.trim_crossed [--films slow|fast] [--sigmas N|full]

By default the films cross at three sigma of the kit's process statistics, in the direction
that widens the corner's spread. That is slow films (high_po sheet and head high, generic_po
low) with ss and tt devices, and fast films with ff devices. --sigmas full takes the kit's own
corner values of each film instead. Devices and the MIM stay at the corner's own values.
Run by signoff as a command bench.
"""
import argparse
import os
import sys

from .films import FilmError, crossed_header
from .trim import TrimError, corner_environment, simulator, print_trim, trim_and_hold


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nonaramp.trim_crossed")
    parser.add_argument("--films", choices=("slow", "fast"), help="default: fast with ff devices, else slow")
    parser.add_argument("--sigmas", default="3", help="a number of process sigmas, or full for the kit's corner values")
    args = parser.parse_args(argv)
    if args.sigmas != "full":
        try:
            args.sigmas = float(args.sigmas)
        except ValueError:
            parser.error(f"--sigmas {args.sigmas} is neither a number nor full")
    return args


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    try:
        env = corner_environment()
        process = os.environ["SIGNOFF_PROCESS"]
    except (TrimError, KeyError) as error:
        print(f"error: signoff environment incomplete: {error}", file=sys.stderr)
        return 2

    slow = args.films == "slow" if args.films else process != "ff"
    try:
        header, factors = crossed_header(env["header"], env["folder"], slow=slow, sigmas=args.sigmas)
    except (FilmError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, factor in factors.items():
        print(f"# {name} x {factor:.4f}")

    sim = simulator(env, header)
    try:
        figures = trim_and_hold(sim, env["vdd"], env["temp"])
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"films_slow = {int(slow)}")
    print_trim(*figures, fsel=env["fsel"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
