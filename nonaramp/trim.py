"""Trim search: the code that brings the clock to 250 kHz at 27 C, 1.8 V and FSEL low, then
that code held at the corner's own supply, temperature and carrier, and at both ends of the
supply range.

Run by signoff as a command bench. Prints code, search_runs, search_khz, freq_khz (three
times) and supply_shift_pct.
"""
import math
import os
import re
import subprocess
import sys

from .waveform import MeasureError, load_wrdata

# The search aims 0.2% above 250 kHz. A part trimmed at 27 C loses about 0.1% at -40 C (ss) and
# 0.3% at 85 C (ff), so the aim puts both ends of the temperature range about 250 kHz.
CENTRE_KHZ = 250.0
AIM_PCT = 0.2
TARGET_KHZ = CENTRE_KHZ * (1 + AIM_PCT / 100)
DEFAULT_CODE = 97
CODES = 256
SUPPLY_RANGE = (1.62, 1.98)
MAX_RUNS = 6
MAP_WINDOW = 6
C_LOAD = 0.25e-12
DELAY_SUM = 23e-9
# The first transient of every search in a CI run read 2.4 to 2.6% under the prediction with
# the whole map current at tt, ss_cold and ff_hot alike.
RAMP_SHARE = 0.974

# R_hp(code) / R_hp(97) = (134 + code) / 231, from 0.58 at code 0 to 1.68 at code 255
BASE_UNITS = 134
R_START, R_STEP = BASE_UNITS / (BASE_UNITS + DEFAULT_CODE), 1 / (BASE_UNITS + DEFAULT_CODE)


class TrimError(RuntimeError):
    """The search could not run or could not converge."""


def relative_resistance(code):
    return R_START + R_STEP * code


def predict_code(code, freq, target):
    """Code whose R_hp brings freq to target, with f proportional to 1/R_hp."""
    wanted = relative_resistance(code) * freq / target
    return min(CODES - 1, max(0, round((wanted - R_START) / R_STEP)))


def find_code(measure, current_map, target=TARGET_KHZ, start=DEFAULT_CODE, max_runs=MAX_RUNS,
              window=MAP_WINDOW):
    """Search the code whose frequency lies nearest the target.

    measure(code) returns the clock frequency in kHz from a transient. current_map(first, last)
    returns the reference current at each code from first to last from a DC sweep, and the clock
    follows it from one code to its neighbours. The first transient runs at start. Its frequency,
    scaled by the map, points to the code nearest the target, and a transient there confirms it.
    A target beyond the map is reached through R_hp. Returns (code, frequency, runs) where runs
    maps every measured code to its frequency.
    """
    runs, currents = {}, {}

    def run(code):
        if code not in runs:
            if len(runs) >= max_runs:
                raise TrimError(f"no code settles on {target} kHz after {max_runs} runs: {runs}")
            freq = measure(code)
            if freq is None or not math.isfinite(freq) or freq <= 0:
                raise TrimError(f"code {code} gave no frequency ({freq})")
            runs[code] = freq
        return runs[code]

    def mapped(code):
        return all(c in currents for c in (code - 1, code, code + 1) if 0 <= c < CODES)

    def map_around(code):
        first, last = max(0, code - window), min(CODES - 1, code + window)
        values = current_map(first, last)
        if any(not (c in values and math.isfinite(values[c]) and values[c] > 0) for c in range(first, last + 1)):
            raise TrimError(f"the reference current map from code {first} to {last} is incomplete: {values}")
        currents.update(values)

    code = start
    while True:
        if not mapped(code):
            map_around(code)
        freq = run(code)
        predicted = {c: freq * currents[c] / currents[code] for c in currents}
        best = min(predicted, key=lambda c: (abs(predicted[c] - target), c))
        if not mapped(best):
            best = predict_code(code, freq, target)
        if best == code:
            return code, freq, runs
        if best in runs:
            best = min((code, best), key=lambda c: (abs(runs[c] - target), c))
            return best, runs[best], runs
        code = best


def predicted_khz(current, capacitance, swing):
    """Clock frequency from the charge current, the ramp capacitance and the threshold swing.

    C_LOAD and DELAY_SUM stand for what the DC map leaves out: the TRI load and the comparator
    inputs, and the two comparator delays (tdH + tdL at tt, from the model bench). RAMP_SHARE is
    the part of the map's current that charges TRI in the running macro.
    """
    period = 2 * (capacitance + C_LOAD) * swing / (RAMP_SHARE * current) + 2 * DELAY_SUM
    return 1e-3 / period


def spread_pct(values, reference):
    return (max(values) - min(values)) / reference * 100.0


# SIMULATION

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class Simulator:
    """Runs a whole-macro deck on the cells that signoff netlisted, at a chosen code, supply,
    temperature and carrier. fsel is the corner's carrier, used wherever a run names none."""

    def __init__(self, root, header, netlist, folder, fsel=0):
        self.root = root
        self.folder = folder
        self.netlist = netlist
        self.fsel = fsel
        with open(header) as handle:
            self.header = [line for line in handle.read().splitlines()
                           if not line.lower().startswith((".temp", ".param vdd", ".param fsel"))]
        self.count = 0

    def deck_text(self, bench, code, vdd, temp, params=None):
        with open(os.path.join(self.root, "benches", bench + ".sp")) as handle:
            deck = handle.read().replace("$ROOT", self.root).splitlines()
        body = []
        for line in deck[1:]:
            if line.startswith(".param code="):
                line = re.sub(r"code=\S+", f"code={code}", line)
            body.append(line)
        # The last definition of a parameter holds in ngspice, so the run's own come after the
        # deck's defaults, ahead of its control section.
        params = {"fsel": self.fsel, **(params or {})}
        extra = [f".param {name}={value:.9g}" for name, value in params.items()]
        end = next((k for k, line in enumerate(body) if line.strip().lower() in (".control", ".end")), len(body))
        body[end:end] = extra
        return "\n".join([f"* {bench} run: code {code}, {vdd} V, {temp} C", *self.header,
                          f".temp {temp}", f".param vdd={vdd}", f".include {self.netlist}",
                          *body]) + "\n"

    def run(self, bench, code, vdd, temp, params=None, folder=None):
        """Simulate one deck in the run folder (or the given one) and return the figures it printed."""
        self.count += 1
        folder = folder or self.folder
        name = os.path.join(folder, f"{bench}_{self.count:02d}")
        with open(name + ".sp", "w") as handle:
            handle.write(self.deck_text(bench, code, vdd, temp, params))
        result = subprocess.run(["ngspice", "-b", name + ".sp"], capture_output=True, text=True,
                                cwd=folder, timeout=1200)
        with open(name + ".log", "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise TrimError(f"run {name}.sp failed (exit {result.returncode})")
        return parse_figures(result.stdout)

    def frequency(self, code, vdd, temp, fsel=None):
        figures = self.run("osc", code, vdd, temp, {"fsel": self.fsel if fsel is None else fsel})
        if "freq_khz" not in figures:
            raise TrimError(f"osc run at code {code}, {vdd} V, {temp} C gave no frequency")
        return figures["freq_khz"]

    def reference_map(self, first, last):
        """Charge current at each code from first to last, the capacitance at TRI and the
        threshold swing VH_R - VL_R, FSEL low, at 27 C and 1.8 V."""
        figures = self.run("iref_map", DEFAULT_CODE, 1.8, 27, {"fsel": 0, "code_first": first, "code_last": last})
        path = os.path.join(self.folder, "iref_map.txt")
        try:
            codes, (currents,) = load_wrdata(path)
        except MeasureError as error:
            raise TrimError(str(error)) from error
        os.remove(path)
        missing = [name for name in ("c_tri_pf", "swing") if name not in figures]
        if missing:
            raise TrimError(f"iref_map printed no {', '.join(missing)}")
        return ({int(round(c)): float(i) for c, i in zip(codes, currents)},
                figures["c_tri_pf"] * 1e-12, figures["swing"])

    def current_map(self, first, last):
        return self.reference_map(first, last)[0]


def corner_environment():
    """The run folder, netlist, corner and carrier that signoff hands a command bench."""
    try:
        return dict(root=os.getcwd(), header=os.environ["SIGNOFF_HEADER"],
                    netlist=os.environ["SIGNOFF_NETLIST"], folder=os.environ["SIGNOFF_DIR"],
                    vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                    fsel=carrier(os.environ.get("SIGNOFF_FSEL", "0")))
    except (KeyError, ValueError) as error:
        raise TrimError(f"signoff environment incomplete: {error}") from error


def carrier(text):
    """FSEL of a run from its parameter: 0 or 1, anything else fails."""
    value = float(text)
    if value not in (0.0, 1.0):
        raise ValueError(f"fsel {text} is neither 0 nor 1")
    return int(value)


def simulator(env, header=None):
    return Simulator(env["root"], header or env["header"], env["netlist"], env["folder"], env["fsel"])


# SEARCH
# Every bench that needs the trimmed code runs this search itself, always with FSEL low, so
# that each figure comes from its own run. A run of the fast carrier measures at that code.

def first_code(sim):
    """The code that the DC map predicts for the target, and the frequency it predicts at the
    default code."""
    currents, capacitance, swing = sim.reference_map(DEFAULT_CODE - 1, DEFAULT_CODE + 1)
    if not (currents.get(DEFAULT_CODE, 0) > 0 and capacitance > 0 and swing > 0):
        raise TrimError(f"the map at code {DEFAULT_CODE} gave no prediction: {currents}, {capacitance}, {swing}")
    untrimmed = predicted_khz(currents[DEFAULT_CODE], capacitance, swing)
    return predict_code(DEFAULT_CODE, untrimmed, TARGET_KHZ), untrimmed


def search(sim):
    """Trim at 27 C, 1.8 V and FSEL low for the corner's process, from the code that the DC map
    predicts."""
    start, _ = first_code(sim)
    return find_code(lambda c: sim.frequency(c, 1.8, 27, fsel=0), sim.current_map, start=start)


def trimmed(env):
    """The corner's simulator and the code that the search finds, both printed with the carrier."""
    sim = simulator(env)
    code, _, _ = search(sim)
    print(f"code = {code}")
    print(f"fsel = {env['fsel']}")
    return sim, code


def trim_and_hold(sim, vdd, temp):
    """The search, then that code at the corner and at both supply ends, on the corner's carrier."""
    code, reached, runs = search(sim)
    if (sim.fsel, vdd, temp) == (0, 1.8, 27):
        at_corner = reached
    else:
        at_corner = sim.frequency(code, vdd, temp)
    supply = [at_corner] + [sim.frequency(code, v, temp) for v in SUPPLY_RANGE if v != vdd]
    return code, len(runs), reached, supply


def print_trim(code, transients, reached, supply, fsel=0):
    print(f"code = {code}")
    print(f"fsel = {fsel}")
    print(f"search_runs = {transients}")
    print(f"search_khz = {reached:.3f}")
    for freq in supply:
        print(f"freq_khz = {freq:.3f}")
    print(f"supply_shift_pct = {spread_pct(supply, supply[0]):.3f}")


def main():
    try:
        env = corner_environment()
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    sim = simulator(env)
    try:
        print_trim(*trim_and_hold(sim, env["vdd"], env["temp"]), fsel=env["fsel"])
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
