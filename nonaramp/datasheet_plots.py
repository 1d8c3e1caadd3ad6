import csv
import math
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .model_bench import MODES, SPECTRUM_COLUMNS  # noqa: E402
from .sweeps import CARRIERS, CODE_COLUMNS, CURVE_COLUMNS, NOMINAL_VDD, TEMPERATURE_COLUMNS  # noqa: E402

USAGE = """usage: python3 -m nonaramp.datasheet_plots temperature OUTPUT.png CAPTION TEMPERATURE_CSV...
       python3 -m nonaramp.datasheet_plots codes OUTPUT.png CAPTION CODES_CSV TRIMSTEP_CSV
       python3 -m nonaramp.datasheet_plots spectrum OUTPUT.png CAPTION SPECTRUM_CSV"""

LIMITS = "signoff/nonaramp.limits.toml"
CONFIG = "signoff/nonaramp.toml"
# trimmed frequency row of each carrier mode, indexed by FSEL, and the file that holds it
TRIMMED_ROWS = (("freq_trimmed", LIMITS), ("freq_trimmed_fast", CONFIG))
TEXT_COLUMNS = ("corner", "process", "mode")
FLOOR_DBC = -100.0
DPI = 80
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
SUPPLY_STYLES = {1.62: ":", 1.8: "-", 1.98: "--"}


class PlotError(ValueError):
    """A data file is missing, incomplete or garbled."""


# INPUTS

def read_rows(path, columns):
    """Rows of a CSV with every named column, numbers as floats. Lines starting with '#' are comments."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    reader = csv.DictReader(lines)
    missing = [name for name in columns if name not in (reader.fieldnames or ())]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, record in enumerate(reader, start=2):
        row = {}
        for name in columns:
            text = record.get(name)
            if name in TEXT_COLUMNS:
                if not text:
                    raise PlotError(f"{path}, line {number}: empty {name}")
                row[name] = text
                continue
            try:
                row[name] = float(text)
            except (TypeError, ValueError) as error:
                raise PlotError(f"{path}, line {number}: {name} is {text!r}") from error
            if not math.isfinite(row[name]):
                raise PlotError(f"{path}, line {number}: {name} is {text!r}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no data")
    return rows


def row_limits(name, path=LIMITS):
    """(min, max) of a row of the locked limits."""
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle)["spec"]
        row = next(spec for spec in specs if spec.get("name") == name)
        return float(row["min"]), float(row["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise PlotError(f"no limits of row {name} in {path}: {error!r}") from error


def harmonics_dbc(rows, column):
    """(harmonic, frequency in Hz, level in dBc) of one signal, against its own fundamental."""
    fundamentals = [row[column] for row in rows if row["harmonic"] == 1]
    if len(fundamentals) != 1 or fundamentals[0] <= 0:
        raise PlotError(f"no single positive fundamental in {column}")
    if any(row[column] < 0 for row in rows):
        raise PlotError(f"a negative amplitude in {column}")
    floor = 10 ** (FLOOR_DBC / 20)
    levels = [(int(row["harmonic"]), row["freq_hz"],
               20 * math.log10(max(row[column] / fundamentals[0], floor))) for row in rows]
    return sorted(levels)


def decibels_volt(amplitude):
    """Level of a sine of the given peak amplitude, in dBV rms."""
    return 20 * math.log10(amplitude / math.sqrt(2))


# PLOTS

def finish(figure, output, caption):
    figure.suptitle(textwrap.fill(caption, 100), fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def temperature_plot(output, caption, paths):
    rows = [row for path in paths for row in read_rows(path, TEMPERATURE_COLUMNS)]
    figure, axes = plt.subplots(1, len(CARRIERS), figsize=(8.0, 3.6))
    for fsel, axis in enumerate(axes):
        low, high = row_limits(*TRIMMED_ROWS[fsel])
        mode = [row for row in rows if row["fsel"] == fsel]
        if not mode:
            raise PlotError(f"{', '.join(paths)}: no rows of the {CARRIERS[fsel][0]} carrier (fsel {fsel})")
        for process in sorted({row["process"] for row in mode}, key=list(COLOURS).index):
            ours = [row for row in mode if row["process"] == process]
            codes = sorted({int(row["code"]) for row in ours})
            for vdd in sorted({row["vdd"] for row in ours}):
                points = sorted((row["temp"], row["freq_khz"]) for row in ours if row["vdd"] == vdd)
                label = f"{process}, code {', '.join(map(str, codes))}" if vdd == NOMINAL_VDD else None
                axis.plot(*zip(*points), SUPPLY_STYLES.get(vdd, "-."), color=COLOURS.get(process, "black"),
                          marker="o" if vdd == NOMINAL_VDD else None, markersize=3,
                          linewidth=1.2 if vdd == NOMINAL_VDD else 0.8, label=label)
        for limit in (low, high):
            axis.axhline(limit, color="grey", linewidth=0.8)
        margin = 0.008 * (low + high)
        axis.set_ylim(low - margin, high + margin)
        axis.set_title(f"FSEL {'high' if fsel else 'low'}, limits {low:g} and {high:g} kHz", fontsize=8)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("CLK frequency (kHz)")
        axis.grid(alpha=0.3)
    axes[0].plot([], [], "k-", linewidth=1.2, label="1.8 V")
    axes[0].plot([], [], "k:", linewidth=0.8, label="1.62 V")
    axes[0].plot([], [], "k--", linewidth=0.8, label="1.98 V")
    axes[0].legend(fontsize=7, ncol=2, loc="lower center")
    finish(figure, output, caption)


def codes_plot(output, caption, codes_path, curve_path):
    rows = read_rows(codes_path, CODE_COLUMNS)
    curve = read_rows(curve_path, CURVE_COLUMNS)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot([p["code"] for p in curve], [p["freq_khz"] for p in curve], "-", color="grey", linewidth=1,
              label="trimstep I_ref, scaled at code 97")
    axis.plot([r["code"] for r in rows], [r["freq_khz"] for r in rows], "o", color="tab:green", markersize=4,
              label="osc")
    for row in rows:
        if row["trimmed"]:
            axis.annotate(f"trimmed, code {int(row['code'])}\n{row['freq_khz']:.1f} kHz",
                          (row["code"], row["freq_khz"]), xytext=(12, 12), textcoords="offset points",
                          fontsize=7, arrowprops={"arrowstyle": "-", "linewidth": 0.6})
    axis.set_xlabel("TRIM[7:0]")
    axis.set_ylabel("CLK frequency (kHz)")
    axis.set_xlim(-5, 260)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, output, caption)


def spectrum_plot(output, caption, path):
    rows = read_rows(path, SPECTRUM_COLUMNS)
    figure, axes = plt.subplots(len(MODES), 2, figsize=(6.4, 5.2), sharey=True)
    for mode, pair in zip(MODES, axes):
        ours = [row for row in rows if row["mode"] == mode]
        if not ours:
            raise PlotError(f"{path}: no harmonics of the {mode} carrier")
        for axis, column, name in ((pair[0], "tri_v", "TRI"), (pair[1], "clk_v", "CLK")):
            levels = harmonics_dbc(ours, column)
            fundamental = next(row for row in ours if row["harmonic"] == 1)
            freqs = [freq * 1e-6 for _, freq, _ in levels]
            width = 0.6 * (freqs[1] - freqs[0]) if len(freqs) > 1 else 0.1
            axis.bar(freqs, [level - FLOOR_DBC for _, _, level in levels], bottom=FLOOR_DBC, width=width,
                     color="tab:blue" if mode == MODES[0] else "tab:red")
            axis.set_title(f"{name}, FSEL {'high' if mode == MODES[1] else 'low'}, "
                           f"{fundamental['freq_hz'] * 1e-3:.1f} kHz at {decibels_volt(fundamental[column]):.1f} dBV",
                           fontsize=8)
            axis.set_xlabel("frequency (MHz)")
            axis.grid(alpha=0.3, axis="y")
        pair[0].set_ylabel("harmonic (dBc)")
    axes[0][0].set_ylim(FLOOR_DBC, 5)
    finish(figure, output, caption)


def main(argv):
    plots = {"temperature": (temperature_plot, None), "codes": (codes_plot, 2), "spectrum": (spectrum_plot, 1)}
    if len(argv) < 5 or argv[1] not in plots:
        print(USAGE, file=sys.stderr)
        return 2
    plot, count = plots[argv[1]]
    output, caption, inputs = argv[2], argv[3], argv[4:]
    if count is not None and len(inputs) != count:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        if count is None:
            plot(output, caption, inputs)
        else:
            plot(output, caption, *inputs)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
