"""Crossing runs outside CI: each block's shortest bench once at the crossings of process,
supply, temperature and passives that the specification's ranges allow, the films crossed at
the kit's full corner values, and the time-step check of the benches that time edges.

    python3 -m nonaramp.crossings [-j CORES] [--report-only]

Writes build/crossings/ (configuration and runs) and doc/crossings.md.
"""
import argparse
import concurrent.futures
import datetime
import os
import subprocess
import sys
import tomllib

BUILD = "build/crossings"
CONFIG = os.path.join(BUILD, "crossings.toml")
REPORT = "doc/crossings.md"

CELLS = ('["nr_ladder", "nr_r5", "nr_ota", "nr_bias", "nr_fol_n", "nr_fol_p", "nr_fol_mid",\n'
         '        "nr_core", "nr_cmp_n", "nr_cmp_p", "nr_latch", "nr_por", "nr_valid"]')

# name, process, vdd, temp, res and cap, why it is run
CROSSINGS = [
    ("ss_hot_low", "ss", 1.62, 85, "high", "slow devices hot, low supply"),
    ("ss_hot_high", "ss", 1.98, 85, "high", "slow devices hot, high supply"),
    ("ff_cold_low", "ff", 1.62, -40, "low", "fast devices cold, low supply"),
    ("ff_cold_high", "ff", 1.98, -40, "low", "fast devices cold, high supply"),
    ("ff_hot_low", "ff", 1.62, 85, "low", "fast and hot at low supply, headroom of the core"),
    ("ss_passives_low", "ss", 1.62, -40, "low", "slow devices against low resistors and capacitors"),
    ("ff_passives_high", "ff", 1.98, 85, "high", "fast devices against high resistors and capacitors"),
    ("tt_passives_low", "tt", 1.8, -40, "low", "typical devices, low passives, cold"),
    ("tt_passives_high", "tt", 1.8, 85, "high", "typical devices, high passives, hot"),
]
CROSSING_BENCHES = ["osc", "iref_loop", "follower", "cmp_delay", "trim"]

# name, films, MIM corner, temp, why: the films at the kit's full corner values
FILMS = [
    ("films_slow_cap_high", "slow", "high", -40, "high_po high, generic_po low, MIM high, cold"),
    ("films_slow_cap_low", "slow", "low", -40, "high_po high, generic_po low, MIM low, cold"),
    ("films_fast_cap_high", "fast", "high", 85, "high_po low, generic_po high, MIM high, hot"),
    ("films_fast_cap_low", "fast", "low", 85, "high_po low, generic_po high, MIM low, hot"),
]
FILM_COMMAND = "python3 -m nonaramp.trim_crossed --films {films} --sigmas full"

STEP_CORNERS = ["tt", "ss_cold", "ff_hot"]
LIMITS = "signoff/nonaramp.limits.toml"


def corner_block(name, process, vdd, temp, res, cap):
    return (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{res}"\ncap = "{cap}"\n')


def configuration():
    """The project's models configuration with the crossing corners, benches and rows added."""
    parts = ['include = "signoff/nonaramp.toml"\nname = "crossings"\n']

    # CORNERS
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        parts.append(corner_block(name, process, vdd, temp, passives, passives))
    for name, _, cap, temp, _ in FILMS:
        parts.append(corner_block(name, "tt", 1.8, temp, cap, cap))

    # BENCHES
    parts.append('[[bench]]\nname = "stepcheck"\ncommand = "python3 -m nonaramp.stepcheck"\n'
                 f'cell = {CELLS}\nminutes = 30\n')
    for films in ("slow", "fast"):
        parts.append(f'[[bench]]\nname = "films_{films}"\n'
                     f'command = "{FILM_COMMAND.format(films=films)}"\n'
                     f'cell = {CELLS}\nminutes = 30\n')

    # ROWS OF THE CROSSING RUNS
    rows = [
        ("step_single", "stepcheck.period_dev_max_pct", None, 0.02, "%",
         "single periods at the bench step against a 1 ns-step reference"),
        ("step_freq", "stepcheck.freq_dev_pct", -0.1, 0.1, "%",
         "frequency at the bench step against a 1 ns-step reference"),
        ("duty_nominal", "osc.duty_pct", 48.5, 51.5, "%", "clock duty cycle, untrimmed, nominal run"),
        ("amplitude_nominal", "osc.pp_ratio", 0.48, 0.52, "VDD",
         "triangle peak-to-peak over VDD, untrimmed, nominal run"),
        ("duty_nominal_fast", "osc.duty_pct", 48.5, 51.5, "%",
         "clock duty cycle with FSEL high, untrimmed, nominal run", 1),
        ("amplitude_nominal_fast", "osc.pp_ratio", 0.48, 0.52, "VDD",
         "triangle peak-to-peak over VDD with FSEL high, untrimmed, nominal run", 1),
        ("trim_code", "trim.code", 0, 255, "", "code found at 27 C, 1.8 V and FSEL low"),
        ("cmp_delay_vh", "cmp_delay.tdh_ns", None, 15, "ns", "VH comparator delay at the ramp slope"),
        ("cmp_delay_vl", "cmp_delay.tdl_ns", None, 15, "ns", "VL comparator delay at the ramp slope"),
    ]
    for films in ("slow", "fast"):
        rows.append((f"films_{films}_reach", f"films_{films}.search_khz", 242.5, 257.5, "kHz",
                     f"{films} films at full corner values, frequency the trim search reaches"))
        rows.append((f"films_{films}_trimmed", f"films_{films}.freq_khz", 242.5, 257.5, "kHz",
                     f"{films} films at full corner values, trimmed, at temperature and both supply ends"))
        rows.append((f"films_{films}_code", f"films_{films}.code", 0, 255, "",
                     f"{films} films at full corner values, code found"))
        rows.append((f"films_{films}_trimmed_fast", f"films_{films}.freq_khz", 485, 515, "kHz",
                     f"{films} films at full corner values, FSEL high at the code found with FSEL low", 1))
    for name, figure, low, high, unit, about, *fsel in rows:
        text = f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\n'
        text += f"at = {{fsel = {fsel[0]}}}\n" if fsel else ""
        text += f"min = {low}\n" if low is not None else ""
        text += f"max = {high}\n" if high is not None else ""
        text += f'unit = "{unit}"\nstretch = true\nabout = "{about}"\n'
        parts.append(text)
    return "\n".join(parts)


def jobs():
    """(label, corner, benches) for every signoff sim of the crossing runs."""
    work = [(name, name, CROSSING_BENCHES) for name, *_ in CROSSINGS]
    work += [(name, name, [f"films_{films}"]) for name, films, *_ in FILMS]
    work += [(f"step_{corner}", corner, ["stepcheck"]) for corner in STEP_CORNERS]
    return work


def simulate(label, corner, benches, cores):
    out = os.path.join(BUILD, label)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "sim.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    with open(os.path.join(out, "exit"), "w") as handle:
        handle.write(f"{result.returncode}\n")
    return label, result.returncode


def recorded_exit(label):
    try:
        with open(os.path.join(BUILD, label, "exit")) as handle:
            return int(handle.read())
    except (OSError, ValueError):
        return None


def typical_only_rows():
    """The 'about' text of every locked row that the specification states at typical alone."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {row["about"] for row in limits.get("spec", []) if row.get("corners") == ["tt"]}


def read_table(label):
    path = os.path.join(BUILD, label, "spec", "table.md")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        return [line for line in handle.read().splitlines() if line.startswith("|")]


def mark_typical(row, typical):
    """A row that binds at typical alone is printed with its figure but not counted as a miss."""
    cells = row.split("|")
    if len(cells) > 2 and cells[1].strip() in typical:
        cells[-2] = " binds at typical only, not judged here "
    return "|".join(cells)


def report(results, started, finished):
    conditions = {name: f"{process}, {vdd} V, {temp} C, res and cap {passives}"
                  for name, process, vdd, temp, passives, _ in CROSSINGS}
    conditions.update({name: f"tt, 1.8 V, {temp} C, {why}" for name, _, _, temp, why in FILMS})
    conditions.update({f"step_{corner}": f"locked corner {corner}" for corner in STEP_CORNERS})
    purpose = {name: why for name, *_, why in CROSSINGS}
    purpose.update({name: "films crossed at the kit's full corner values" for name, *_ in FILMS})
    purpose.update({f"step_{corner}": "time step of the benches that time edges" for corner in STEP_CORNERS})

    lines = [
        "# Crossing runs",
        "",
        "This file is written by `make crossings` (nonaramp/crossings.py) and is committed with its",
        "generator. Every figure below comes from `signoff sim` on build/crossings/crossings.toml, which",
        "adds the crossing corners, benches and rows to the project's models configuration, so the",
        "locked rows are judged at each crossing as they are at the locked corners. The core is",
        "simulated from its extracted layout and every other block from its schematic, a mix that",
        "signoff prints as 'on the schematic'. Rows marked stretch belong to these runs only and gate",
        "nothing. Mismatch is left out (one nominal run), so duty and amplitude appear as nominal rows.",
        "Each bench runs in both carrier modes wherever a row asks for FSEL high (fsel=1.0 in the",
        "tables), and every fast figure rests on the code that the search found with FSEL low.",
        "Rows that the specification states at typical alone (the untrimmed frequency near 250 kHz,",
        "supply current) are printed at each crossing with their figure and are not judged there.",
        "",
        f"Run from {started:%Y-%m-%d %H:%M} to {finished:%H:%M} UTC." if started else
        "Report rewritten from the runs recorded in build/crossings.",
        "",
        "## Summary",
        "",
        "| Run | Conditions | Purpose | Outcome |",
        "|---|---|---|---|",
    ]
    details = []
    typical = typical_only_rows()
    for label, code in results:
        raw = table = read_table(label)
        if table:
            table = table[:2] + [mark_typical(row, typical) for row in table[2:]]
        if table is None:
            outcome = f"did not complete (exit {code}); see build/crossings/{label}/sim.log"
        else:
            misses = [row.split("|")[1].strip() for row in table[2:] if "missed" in row]
            outcome = "every row met" if not misses else "missed: " + "; ".join(misses)
            if code != 0 and not misses:
                typical_misses = [row for row in raw[2:] if "missed" in row]
                reason = ("a row that binds at typical only missed here" if typical_misses
                          else f"see build/crossings/{label}/sim.log")
                outcome += f" (signoff sim exited {code}: {reason})"
        lines.append(f"| {label} | {conditions[label]} | {purpose[label]} | {outcome} |")
        details += ["", f"## {label}", "", f"{conditions[label]}.", ""]
        details += table if table else ["No table was written: the run failed."]
    lines += details
    with open(REPORT, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=os.cpu_count() or 2, help="cores in all")
    parser.add_argument("--report-only", action="store_true", help="rewrite the report from the recorded runs")
    args = parser.parse_args(argv[1:])
    if args.report_only:
        results = [(label, recorded_exit(label)) for label, _, _ in jobs()]
        report(results, None, None)
        return 0 if all(read_table(label) is not None for label, _ in results) else 1
    os.makedirs(BUILD, exist_ok=True)
    with open(CONFIG, "w") as handle:
        handle.write(configuration())
    check = subprocess.run(["signoff", "validate", CONFIG], capture_output=True, text=True)
    if check.returncode != 0:
        print(check.stdout + check.stderr, file=sys.stderr)
        return 2

    started = datetime.datetime.now(datetime.timezone.utc)
    work = jobs()
    per_run = 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.j // per_run)) as pool:
        futures = [pool.submit(simulate, label, corner, benches, per_run) for label, corner, benches in work]
        done = {future.result()[0]: future.result()[1] for future in futures}
    finished = datetime.datetime.now(datetime.timezone.utc)
    report([(label, done[label]) for label, _, _ in work], started, finished)
    unread = [label for label, _, _ in work if read_table(label) is None]
    print(f"crossings: {len(work)} runs, {len(unread)} without a table; written to {REPORT}")
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
