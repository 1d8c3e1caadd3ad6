"""Datasheet plots from the waveforms that whole-macro runs write.

    python3 -m nonaramp.plots turnaround RUN_FOLDER OUTPUT.png "caption"   (tri.txt of glitch)
    python3 -m nonaramp.plots wake RUN_FOLDER OUTPUT.png "caption"         (clk.txt, ready.txt of wake)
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


def wake_plot(folder, output, caption, wake_time=5e-6):
    time, (clock,) = load_wrdata(os.path.join(folder, "clk.txt"))
    ready_time, (ready,) = load_wrdata(os.path.join(folder, "ready.txt"))
    level = 0.5 * (clock.max() + clock.min())
    ready_at = crossings(ready_time, ready, level, True)
    figure, axis = plt.subplots(figsize=(8, 2.8))
    axis.plot(time * 1e6, clock, linewidth=0.8, label="CLK")
    axis.plot(ready_time * 1e6, ready + 2.2, linewidth=1.2, label="READY (offset 2.2 V)")
    axis.axvline(wake_time * 1e6, color="grey", linestyle=":", linewidth=1)
    axis.text(wake_time * 1e6, 4.3, " PD falls", fontsize=8, va="top")
    if len(ready_at):
        axis.text(ready_at[0] * 1e6, 4.3, f" READY at {(ready_at[0] - wake_time) * 1e6:.1f} us", fontsize=8, va="top")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_ylim(-0.2, 4.4)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv):
    plots = {"turnaround": turnaround_plot, "wake": wake_plot}
    if len(argv) != 5 or argv[1] not in plots:
        print(__doc__, file=sys.stderr)
        return 2
    plots[argv[1]](*argv[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
