"""Trim search: the code that brings the clock to 250 kHz at 27 C and 1.8 V, then that code
held at the corner's own supply and temperature and at both ends of the supply range.

Run by signoff as a command bench. Prints code, untrimmed_khz, freq_khz (three times) and
supply_shift_pct.
"""
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys

# The search aims 0.2% above 250 kHz. A part trimmed at 27 C loses about 0.1% at -40 C (ss) and
# 0.3% at 85 C (ff), so the aim puts both ends of the temperature range about 250 kHz.
CENTRE_KHZ = 250.0
AIM_PCT = 0.2
TARGET_KHZ = CENTRE_KHZ * (1 + AIM_PCT / 100)
DEFAULT_CODE = 97
CODES = 256
SUPPLY_RANGE = (1.62, 1.98)
MAX_RUNS = 8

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


def find_code(measure, target=TARGET_KHZ, start=DEFAULT_CODE, max_runs=MAX_RUNS):
    """Search the code whose frequency lies nearest the target.

    measure(code) returns the frequency in kHz; it falls as the code rises. Returns
    (code, frequency, runs) where runs maps every measured code to its frequency.
    """
    runs = {}

    def run(code):
        if code not in runs:
            if len(runs) >= max_runs:
                raise TrimError(f"no bracket of {target} kHz after {max_runs} runs: {runs}")
            freq = measure(code)
            if freq is None or not math.isfinite(freq) or freq <= 0:
                raise TrimError(f"code {code} gave no frequency ({freq})")
            runs[code] = freq
        return runs[code]

    code = start
    while True:
        freq = run(code)
        guess = predict_code(code, freq, target)
        if guess == code or guess in runs:
            break
        code = guess

    # bracket the target between two adjacent codes
    while True:
        freq = run(code)
        step = 1 if freq > target else -1
        neighbour = code + step
        if neighbour < 0 or neighbour >= CODES:
            return code, freq, runs
        other = run(neighbour)
        if (freq - target) * (other - target) <= 0:
            best = min((code, neighbour), key=lambda c: abs(runs[c] - target))
            return best, runs[best], runs
        code = neighbour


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
    """Runs a whole-macro deck on the cells that signoff netlisted, at a chosen code, supply and temperature."""

    def __init__(self, root, header, netlist, folder):
        self.root = root
        self.folder = folder
        self.netlist = netlist
        with open(header) as handle:
            self.header = [line for line in handle.read().splitlines()
                           if not line.lower().startswith((".temp", ".param vdd"))]
        self.count = 0

    def deck_text(self, bench, code, vdd, temp, params=None):
        with open(os.path.join(self.root, "benches", bench + ".sp")) as handle:
            deck = handle.read().replace("$ROOT", self.root).splitlines()
        body = []
        for line in deck[1:]:
            if line.startswith(".param code="):
                line = re.sub(r"code=\S+", f"code={code}", line)
            body.append(line)
        extra = [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
        return "\n".join([f"* {bench} run: code {code}, {vdd} V, {temp} C", *self.header,
                          f".temp {temp}", f".param vdd={vdd}", *extra, f".include {self.netlist}",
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

    def frequency(self, code, vdd, temp):
        figures = self.run("osc", code, vdd, temp)
        if "freq_khz" not in figures:
            raise TrimError(f"osc run at code {code}, {vdd} V, {temp} C gave no frequency")
        return figures["freq_khz"]


def corner_environment():
    """The run folder, netlist and corner that signoff hands a command bench."""
    try:
        return dict(root=os.getcwd(), header=os.environ["SIGNOFF_HEADER"],
                    netlist=os.environ["SIGNOFF_NETLIST"], folder=os.environ["SIGNOFF_DIR"],
                    vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise TrimError(f"signoff environment incomplete: {error}") from error


# SEARCH RECORD
# The search at 27 C and 1.8 V depends only on the process, the circuit and the osc deck. The
# benches of one run that need its code (trim, glitch, wake, iref_loop) share one search: the
# first to arrive runs it and records it under a digest of everything that the deck reads,
# and the others wait for that record. A change in any file that the deck reads gives a new
# digest, and so a new search.
RECORDS = os.path.join("build", "trim_search")
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def spice_statements(lines):
    """Statements of SPICE lines: continuations joined, case and spacing made one, and
    comments, blank lines, .end and the name after .ends left out, none of which changes
    what ngspice simulates."""
    statements = []
    for line in lines:
        text = " ".join(line.split())
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and statements:
            statements[-1] += " " + text[1:].strip()
        else:
            statements.append(text)
    for text in statements:
        low = text.lower()
        if low == ".end":
            continue
        yield text, ".ends" if low.startswith(".ends") else low


def deck_digest(lines, kit_root, digest=None, folder="."):
    """Digest of deck statements with each project file they include read in place; files of
    the kit are taken by their path."""
    digest = digest or hashlib.sha256()
    for text, statement in spice_statements(lines):
        match = INCLUDE.match(text)
        if not match or match.group(1).startswith(kit_root):
            digest.update(statement.encode() + b"\n")
            continue
        path = os.path.join(folder, match.group(1))
        try:
            with open(path) as handle:
                included = handle.read()
        except OSError as error:
            raise TrimError(f"cannot read {path}, which the deck includes: {error}") from error
        deck_digest(included.splitlines(), kit_root, digest, os.path.dirname(path))
    return digest


def search_key(sim):
    """Digest of the osc deck at 27 C and 1.8 V, the ngspice start-up file and the search's aims."""
    lines = sim.deck_text("osc", 0, 1.8, 27).splitlines()[1:]
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if os.path.isfile(init):
        with open(init) as handle:
            lines += handle.read().splitlines()
    lines.append(f"search {TARGET_KHZ} {DEFAULT_CODE} {CODES} {MAX_RUNS} {R_START} {R_STEP}")
    kit_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return deck_digest(lines, kit_root, folder=sim.root).hexdigest()[:24]


def write_record(path, code, freq, runs):
    with open(path + ".tmp", "w") as handle:
        json.dump({"code": code, "freq_khz": freq, "runs": {str(c): f for c, f in runs.items()}}, handle)
    os.replace(path + ".tmp", path)


def read_record(path):
    """(code, frequency, runs) of a recorded search; a garbled record fails."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        runs = {int(c): float(f) for c, f in record["runs"].items()}
        code, freq = int(record["code"]), float(record["freq_khz"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise TrimError(f"the search record {path} cannot be read: {error}") from error
    if runs.get(code) != freq or DEFAULT_CODE not in runs:
        raise TrimError(f"the search record {path} does not hold its own code and the default")
    return code, freq, runs


def search(sim):
    """Trim at 27 C and 1.8 V for the corner's process, once for each digest of the deck."""
    path = os.path.join(sim.root, RECORDS, search_key(sim) + ".json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path):
            print(f"trim search read from {path}", file=sys.stderr)
            return read_record(path)
        code, freq, runs = find_code(lambda c: sim.frequency(c, 1.8, 27))
        write_record(path, code, freq, runs)
        print(f"trim search recorded in {path}", file=sys.stderr)
        return code, freq, runs


def trim_and_hold(sim, vdd, temp):
    """The search at 27 C and 1.8 V, then that code at the corner and at both supply ends."""
    code, reached, runs = search(sim)
    at_corner = sim.frequency(code, vdd, temp)
    supply = [at_corner] + [sim.frequency(code, v, temp) for v in SUPPLY_RANGE if v != vdd]
    return code, runs[DEFAULT_CODE], reached, supply


def print_trim(code, untrimmed, reached, supply):
    print(f"code = {code}")
    print(f"untrimmed_khz = {untrimmed:.3f}")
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

    sim = Simulator(env["root"], env["header"], env["netlist"], env["folder"])
    try:
        print_trim(*trim_and_hold(sim, env["vdd"], env["temp"]))
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
