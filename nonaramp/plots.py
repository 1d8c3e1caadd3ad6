"""Datasheet plot of the ramp at its turnarounds, from the tri.txt that a glitch run writes.

    python3 -m nonaramp.plots RUN_FOLDER OUTPUT.png "caption"
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .waveform import crossings, load_wrdata, turnaround_departure  # noqa: E402


def turnaround_plot(folder, output, caption):
    time, (ramp,) = load_wrdata(os.path.join(folder, "tri.txt"))
    worst, _ = turnaround_departure(time, ramp)
    middle = 0.5 * (ramp.max() + ramp.min())
    rises = crossings(time, ramp, middle, True)
    falls = crossings(time, ramp, middle, False)
    peak = 0.5 * (rises[0] + falls[falls > rises[0]][0])
    trough = 0.5 * (falls[0] + rises[rises > falls[0]][0])

    figure, axes = plt.subplots(1, 3, figsize=(11, 3.2), gridspec_kw={"width_ratios": [2, 1, 1]})
    axes[0].plot((time - time[0]) * 1e6, ramp, linewidth=1)
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("TRI (V)")
    axes[0].set_title("three periods")
    for axis, centre, name in ((axes[1], peak, "peak"), (axes[2], trough, "trough")):
        window = np.abs(time - centre) < 60e-9
        axis.plot((time[window] - centre) * 1e9, ramp[window] * 1e3, ".-", markersize=2, linewidth=0.8)
        axis.set_xlabel("time from turnaround (ns)")
        axis.set_ylabel("TRI (mV)")
        axis.set_title(name)
    figure.suptitle(f"{caption}; worst departure from the fitted slopes {worst * 1e3:.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    turnaround_plot(*argv[1:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
