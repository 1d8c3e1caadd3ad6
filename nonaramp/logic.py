import math
import os
import re
import shutil
import subprocess
import sys

from .model import ModelError, wake_clock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "nr_ctrl.sv")
BENCH_FOLDER = os.path.join(ROOT, "tests", "logic")
CLOCKS_HZ = (257.5e3, 250e3, 242.5e3)

# BENCHES
# Each prints its figure and a count that shows it ran: checks made, or samples taken.
BENCHES = {"nr_ctrl_tb": ("failures", "checks"),
           "nr_ctrl_reset_tb": ("reset_unknown", "reset_samples")}

# The benches end by $finish at a fixed simulated time, in well under a second. The timeout is
# only a backstop, and reaching it fails the run.
TIMEOUT_S = 300

FINISHED = re.compile(r"\$finish called at \d+")


class LogicError(RuntimeError):
    pass


def clock_plusargs(freqs=CLOCKS_HZ, clock=wake_clock):
    """Plusargs in ns for the benches, clock k from the model at freqs[k]."""
    arguments = []
    for index, freq in enumerate(freqs):
        timing = clock(freq)
        values = {}
        for key in ("first_high", "period", "high"):
            value = timing.get(f"{key}_s")
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise LogicError(f"the model's clock at {freq:g} Hz has no valid {key}_s: {value!r}")
            values[key] = value
        # A period far from 1/f means a unit or a half period has slipped in the model.
        if abs(values["period"] * freq - 1) > 0.05:
            raise LogicError(f"the model's period at {freq:g} Hz is {values['period']:g} s, not near 1/f")
        if not values["high"] < values["period"]:
            raise LogicError(f"the model's clock at {freq:g} Hz is high for its whole period")
        arguments += [f"+clock{index}_{key}_ns={value * 1e9:.4f}" for key, value in values.items()]
    return arguments


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not on PATH")
    return path


def run(command, folder, log, timeout):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        with open(log, "w") as handle:
            handle.write(" ".join(command) + f"\ntimed out after {timeout} s\n")
        raise LogicError(f"{os.path.basename(command[0])} did not end within {timeout} s") from error
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    return done


def compile_bench(top, sources, folder, timeout=TIMEOUT_S):
    output = os.path.join(folder, top + ".vvp")
    if os.path.exists(output):
        os.remove(output)
    missing = [source for source in sources if not os.path.isfile(source)]
    if missing:
        raise LogicError(f"no file {missing[0]}")
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", output, "-s", top, *sources]
    log = os.path.join(folder, top + ".compile.log")
    done = run(command, folder, log, timeout)
    if done.returncode != 0 or not os.path.isfile(output):
        raise LogicError(f"compiling {top} failed (exit {done.returncode}), see {log}")
    return output


def simulate(compiled, folder, plusargs, timeout=TIMEOUT_S):
    """Run a compiled bench; its output, which must show that $finish ended it."""
    name = os.path.splitext(os.path.basename(compiled))[0]
    log = os.path.join(folder, name + ".log")
    done = run([tool("vvp"), "-n", compiled, *plusargs], folder, log, timeout)
    if done.returncode != 0:
        raise LogicError(f"{name} failed (exit {done.returncode}), see {log}")
    if not FINISHED.search(done.stdout + done.stderr):
        raise LogicError(f"{name} ended without reaching its $finish, see {log}")
    return done.stdout


def figure(text, name):
    """The one count printed as 'name = N'; a missing, repeated or garbled line fails."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"no {name} line in the bench output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines for {name} in the bench output")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled line: {lines[0]!r}")
    return int(match[1])


def measure(folder, rtl=RTL, clock=wake_clock, timeout=TIMEOUT_S):
    """Compile and run both benches; their figures and their own lines."""
    os.makedirs(folder, exist_ok=True)
    try:
        plusargs = clock_plusargs(clock=clock)
    except ModelError as error:
        raise LogicError(f"oscillator model: {error}") from error
    figures, notes = {}, []
    for top, (name, count) in BENCHES.items():
        compiled = compile_bench(top, [os.path.join(BENCH_FOLDER, top + ".sv"), rtl], folder, timeout)
        text = simulate(compiled, folder, plusargs, timeout)
        figures[count] = figure(text, count)
        figures[name] = figure(text, name)
        if figures[count] == 0:
            raise LogicError(f"{top} printed {name} with no {count}")
        notes += [line for line in text.splitlines()
                  if line.strip() and not FINISHED.search(line) and not re.match(rf"({name}|{count})\b", line)]
    return figures, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        figures, notes = measure(folder)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line)
    for name in ("checks", "reset_samples", "failures", "reset_unknown"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
