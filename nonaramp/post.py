"""Figures from the waveforms that the whole-macro decks write into their run folder.

    python3 -m nonaramp.post glitch     turn_dev_mv from tri.txt
    python3 -m nonaramp.post wake       settle_err_pct from clk.txt, the READY time from ready.txt
"""
import os
import sys

from .waveform import MeasureError, first_rise, load_wrdata, settle_error_pct, turnaround_departure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def glitch(folder):
    time, (ramp,) = load_wrdata(os.path.join(folder, "tri.txt"))
    worst, each = turnaround_departure(time, ramp)
    print(f"turnarounds = {len(each)}")
    print(f"turn_dev_mv = {worst * 1e3:.4f}")


def wake(folder, wake_time=5e-6):
    time, (clock,) = load_wrdata(os.path.join(folder, "clk.txt"))
    level = 0.5 * (clock.max() + clock.min())
    error, final = settle_error_pct(time, clock, level, wake_time)
    ready_time, (ready,) = load_wrdata(os.path.join(folder, "ready.txt"))
    ready_at = first_rise(ready_time, ready, level)
    print(f"final_period_us = {final * 1e6:.5f}")
    print(f"ready_after_wake_us = {(ready_at - wake_time) * 1e6:.3f}")
    print(f"settle_err_pct = {error:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("glitch", "wake"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        {"glitch": glitch, "wake": wake}[argv[1]](run_folder())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
