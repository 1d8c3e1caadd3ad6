import csv
import math
import os
import subprocess
import sys

from .trim import CENTRE_KHZ, CODES, DEFAULT_CODE, TrimError, corner_environment, simulator, search
from .waveform import MeasureError, load_wrdata

USAGE = "usage: python3 -m nonaramp.sweeps temperature|codes"

TEMPERATURES = (-40, -10, 27, 55, 85)
SUPPLIES = (1.8, 1.62, 1.98)
SWEPT_CODES = (0, 32, 64, 97, 128, 160, 192, 224, 255)
NOMINAL_VDD, NOMINAL_TEMP = 1.8, 27

OSC_FIGURES = ("freq_khz", "duty_pct", "pp_ratio", "idd_ua")
TEMPERATURE_COLUMNS = ("corner", "process", "code", "fsel", "vdd", "temp", *OSC_FIGURES)
CODE_COLUMNS = ("corner", "process", "code", "trimmed", "vdd", "temp", *OSC_FIGURES)
CURVE_COLUMNS = ("code", "iref_ua", "freq_khz")

TEMPERATURE_CSV = "temperature.csv"
CODES_CSV = "codes.csv"
CURVE_CSV = "trimstep.csv"
CURVE_DATA = "trimstep_iref.txt"

# CARRIER MODES: name and centre frequency in kHz, indexed by FSEL
CARRIERS = (("slow", CENTRE_KHZ), ("fast", 2 * CENTRE_KHZ))


class SweepError(RuntimeError):
    """A sweep point gave no usable figure."""


# POINTS

def osc_point(sim, code, vdd, temp, fsel=0):
    figures = sim.run("osc", code, vdd, temp, {"fsel": fsel})
    missing = [name for name in OSC_FIGURES if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise SweepError(f"osc at code {code}, {vdd} V, {temp} C, FSEL {fsel} printed no {', '.join(missing)}")
    return {"code": code, "vdd": vdd, "temp": temp, **{name: figures[name] for name in OSC_FIGURES}}


def point_name(vdd, temp, fsel=0):
    sign = "m" if temp < 0 else ""
    supply = f"{vdd:.2f}".replace(".", "v")
    return f"{CARRIERS[fsel][0]}_freq_{supply}_{sign}{abs(temp):g}c_khz"


def corner_names():
    try:
        return os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"]
    except KeyError as error:
        raise SweepError(f"signoff environment incomplete: {error}") from error


def write_rows(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="raise")
        writer.writeheader()
        writer.writerows(rows)


# FIGURES

def temperature_drift_pct(rows, vdd=NOMINAL_VDD, reference_temp=NOMINAL_TEMP):
    """Spread of frequency over temperature at one supply, against the frequency at the reference temperature."""
    at_supply = [row for row in rows if math.isclose(row["vdd"], vdd)]
    reference = [row["freq_khz"] for row in at_supply if math.isclose(row["temp"], reference_temp)]
    if len(reference) != 1 or len(at_supply) < 2:
        raise SweepError(f"no single {reference_temp} C point and its neighbours at {vdd} V")
    freqs = [row["freq_khz"] for row in at_supply]
    return (max(freqs) - min(freqs)) / reference[0] * 100.0


def worst_error_pct(freqs, centre=CENTRE_KHZ):
    """Signed departure from the centre frequency with the largest magnitude."""
    if not freqs:
        raise SweepError("no frequency to judge")
    return max(((freq / centre - 1.0) * 100.0 for freq in freqs), key=abs)


# TRIMSTEP CURVE

def read_curve(path):
    """Codes and reference current (uA) from the wrdata file of a trimstep run."""
    codes, (current,) = load_wrdata(path)
    rounded = [round(code) for code in codes]
    if rounded != list(range(CODES)) or max(abs(code - c) for code, c in zip(codes, rounded)) > 1e-6:
        raise SweepError(f"{path}: the sweep does not hold every code from 0 to {CODES - 1} once")
    if not (all(current > 0) or all(current < 0)):
        raise SweepError(f"{path}: the reference current changes sign or reaches zero")
    return rounded, [abs(value) * 1e6 for value in current]


def scaled_curve(codes, currents, anchor_code, anchor_khz):
    """Frequency at every code from the DC reference current, scaled to one osc run."""
    try:
        anchor = currents[codes.index(anchor_code)]
    except ValueError as error:
        raise SweepError(f"the curve has no code {anchor_code}") from error
    return [{"code": code, "iref_ua": current, "freq_khz": anchor_khz * current / anchor}
            for code, current in zip(codes, currents)]


def tracking_error_pct(rows, curve):
    """Signed departure of the osc runs from the scaled DC curve with the largest magnitude."""
    predicted = {point["code"]: point["freq_khz"] for point in curve}
    errors = []
    for row in rows:
        if row["code"] not in predicted:
            raise SweepError(f"the curve has no code {row['code']}")
        errors.append((row["freq_khz"] / predicted[row["code"]] - 1.0) * 100.0)
    if not errors:
        raise SweepError("no osc run to compare with the curve")
    return max(errors, key=abs)


def trimstep_currents(sim, folder):
    # The trimstep deck writes no data of its own, so the copy run here saves the loop current
    # before its control block ends.
    deck = sim.deck_text("trimstep", DEFAULT_CODE, NOMINAL_VDD, NOMINAL_TEMP)
    if deck.count("\n.endc") != 1:
        raise SweepError("the trimstep deck has no single .endc")
    deck = deck.replace("\n.endc", f"\nwrdata {CURVE_DATA} i(vtri)\n.endc")
    name = os.path.join(folder, "trimstep_curve")
    with open(name + ".sp", "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], capture_output=True, text=True,
                            cwd=folder, timeout=1200)
    with open(name + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"run {name}.sp failed (exit {result.returncode})")
    return read_curve(os.path.join(folder, CURVE_DATA))


# SWEEPS

def temperature(sim, folder):
    corner, process = corner_names()
    code, reached, runs = search(sim)
    print(f"code = {code}")
    print(f"search_khz = {reached:.3f}")

    # the fast carrier at the code found with FSEL low
    rows = [{"corner": corner, "process": process, "fsel": fsel, **osc_point(sim, code, vdd, temp, fsel)}
            for fsel in range(len(CARRIERS)) for vdd in SUPPLIES for temp in TEMPERATURES]
    write_rows(os.path.join(folder, TEMPERATURE_CSV), TEMPERATURE_COLUMNS, rows)

    for row in rows:
        print(f"{point_name(row['vdd'], row['temp'], row['fsel'])} = {row['freq_khz']:.3f}")
    for fsel, (mode, centre) in enumerate(CARRIERS):
        ours = [row for row in rows if row["fsel"] == fsel]
        freqs = [row["freq_khz"] for row in ours]
        print(f"{mode}_freq_min_khz = {min(freqs):.3f}")
        print(f"{mode}_freq_max_khz = {max(freqs):.3f}")
        print(f"{mode}_drift_pct = {temperature_drift_pct(ours):.3f}")
        print(f"{mode}_worst_error_pct = {worst_error_pct(freqs, centre):.3f}")


def codes(sim, folder):
    corner, process = corner_names()
    code, _, _ = search(sim)
    print(f"code = {code}")

    rows = [{"corner": corner, "process": process, "trimmed": int(swept == code),
             **osc_point(sim, swept, NOMINAL_VDD, NOMINAL_TEMP)}
            for swept in sorted({*SWEPT_CODES, code})]
    write_rows(os.path.join(folder, CODES_CSV), CODE_COLUMNS, rows)

    anchor = next(row["freq_khz"] for row in rows if row["code"] == DEFAULT_CODE)
    curve = scaled_curve(*trimstep_currents(sim, folder), DEFAULT_CODE, anchor)
    write_rows(os.path.join(folder, CURVE_CSV), CURVE_COLUMNS, curve)

    for row in rows:
        print(f"freq_code{row['code']}_khz = {row['freq_khz']:.3f}")
    print(f"range_ratio = {rows[0]['freq_khz'] / rows[-1]['freq_khz']:.4f}")
    print(f"tracking_err_pct = {tracking_error_pct(rows, curve):.3f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("temperature", "codes"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        env = corner_environment()
        sim = simulator(env)
        {"temperature": temperature, "codes": codes}[argv[1]](sim, env["folder"])
    except (TrimError, MeasureError, SweepError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
