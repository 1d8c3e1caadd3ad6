import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "nr_ctrl"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout", "magic", "netgen")
FLOW_TIMEOUT_S = 330
TOOL_TIMEOUT_S = 120
LVS_MATCH = "Circuits match uniquely."


class FlowError(Exception):
    pass


# REPORT PARSING
def route_violations(log_text, report_text):
    if "Complete detail routing" not in log_text:
        raise FlowError("the route log has no end of detailed routing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text, re.MULTILINE)
    if not counts:
        raise FlowError("the route log has no violation count")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if int(counts[-1]) != listed:
        raise FlowError(f"the router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def antenna_violations(text):
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna net count, found {len(counts)}")
    return int(counts[0])


def magic_drc_errors(text):
    if "STYLE drc(full)" not in text:
        raise FlowError("Magic did not take its full DRC rules")
    totals = re.findall(r"^drc_errors = (\d+)\s*$", text, re.MULTILINE)
    if len(totals) != 1 or "end of drc" not in text:
        raise FlowError("Magic's DRC run did not reach its end")
    rules = [int(count) for count in re.findall(r"^rule (\d+) ", text, re.MULTILINE)]
    if sum(rules) != int(totals[0]):
        raise FlowError("Magic's rule counts do not add up to its total")
    return int(totals[0])


def lvs_mismatch(report_text):
    verdicts = re.findall(r"^Final result:\s*(.*?)\s*$", report_text, re.MULTILINE)
    if not verdicts:
        raise FlowError("Netgen's report has no final result")
    return 0 if verdicts[-1] == LVS_MATCH else 1


def worst_slacks(text):
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"cannot read the worst {kind} slack '{found[0]}'") from None
        if not math.isfinite(value):
            raise FlowError(f"the worst {kind} slack is {found[0]}, so nothing was timed")
        slacks[kind] = value
    return slacks["max"], slacks["min"], min(slacks.values())


def derated(sdc_text):
    factors = {}
    for kind in ("early", "late"):
        found = re.findall(rf"^set_timing_derate\b.*-{kind}\s+(\S+)", sdc_text, re.MULTILINE)
        try:
            factors[kind] = [float(value) for value in found]
        except ValueError:
            raise FlowError(f"cannot read the {kind} derate in {found}") from None
    early, late = factors["early"], factors["late"]
    return bool(early and late) and max(early) <= 0.95 + 1e-9 and min(late) >= 1.05 - 1e-9


# TOOL RUNS
def run(argv, log, cwd, timeout=TOOL_TIMEOUT_S, stdin=subprocess.DEVNULL):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(argv, cwd=cwd, stdin=stdin, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{argv[0]} did not end within {timeout} s; see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{argv[0]} exited with {result.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def openroad(script, folder, name):
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script + f'puts "end of {name}"\n')
    text = run(["openroad", "-no_init", "-exit", str(tcl)], folder / f"{name}.log", folder)
    if f"end of {name}" not in text.splitlines():
        raise FlowError(f"OpenROAD stopped before the end of {tcl}")
    return text


def magic(script, folder, name, rcfile):
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script + "quit -noprompt\n")
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)], folder / f"{name}.log", folder)


def flow_variables(work, names):
    argv = ["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}"]
    text = run(argv + [f"print-{name}" for name in names], work / "variables.log", work)
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return {name: values[name].strip() for name in names}


def required(path, may_be_empty=False):
    if not path.is_file() or not (may_be_empty or path.stat().st_size):
        raise FlowError(f"{path} is missing or empty")
    return path


# CHECK SCRIPTS
def check_script(odb, folder):
    return (f"read_db {odb}\n"
            f"check_antennas -report_file {folder / 'antenna.rpt'}\n"
            f"write_verilog -include_pwr_gnd {folder / 'powered.v'}\n")


# The platform's RCX rules hold one set of wire models, so both corners are timed on nominal wires
def timing_script(odb, liberty_files, rules, folder, corner):
    return (f"read_db {odb}\n"
            + "".join(f"read_liberty {liberty}\n" for liberty in liberty_files.split())
            + f"read_sdc {ROOT / 'flow' / 'constraint.sdc'}\n"
            "set_propagated_clock [all_clocks]\n"
            "define_process_corner -ext_model_index 0 X\n"
            f"extract_parasitics -ext_model_file {rules}\n"
            f"write_sdc {folder / f'timing_{corner}.sdc'}\n"
            f"report_checks -path_delay max -group_path_count 5 -digits 4 > {folder / f'setup_{corner}.rpt'}\n"
            f"report_checks -path_delay min -group_path_count 5 -digits 4 > {folder / f'hold_{corner}.rpt'}\n"
            "report_worst_slack -max -digits 4\n"
            "report_worst_slack -min -digits 4\n")


# Magic finds a layout clean if it made an empty cell for a missing name, so the cell is checked first
DRC_SCRIPT = """gds read {gds}
if {{[cellname list exists {top}] eq 0}} {{ error "no cell {top} in the GDS" }}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
drc check
drc catchup
set total 0
foreach {{why boxes}} [drc listall why] {{
  puts "rule [llength $boxes] $why"
  incr total [llength $boxes]
}}
puts "drc_errors = $total"
puts "end of drc"
"""

EXTRACT_SCRIPT = """gds read {gds}
if {{[cellname list exists {top}] eq 0}} {{ error "no cell {top} in the GDS" }}
load {top}
extract do local
foreach part {{capacitance coupling resistance adjust}} {{ extract no $part }}
extract all
ext2spice lvs
ext2spice -o {spice}
"""

NETGEN_SCRIPT = """set layout [readnet spice {layout}]
set netlist [readnet spice {cells}]
readnet verilog {verilog} $netlist
lvs "$layout {top}" "$netlist {top}" {setup} {report}
"""


# MAIN JOB
def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def measure(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    missing = [name for name in TOOLS if shutil.which(name) is None]
    if missing:
        raise FlowError(f"missing tools: {', '.join(missing)}")
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    work.mkdir(parents=True, exist_ok=True)
    checks = work / "checks"
    shutil.rmtree(checks, ignore_errors=True)
    checks.mkdir()

    run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], work / "flow.log", ROOT, timeout=FLOW_TIMEOUT_S)
    variables = flow_variables(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "RCX_RULES"]
                               + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS])
    results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    odb = required(results / "6_final.odb")
    gds = required(results / "6_final.gds")
    figures = {}

    figures["route_drc"] = route_violations(required(logs / "5_2_route.log").read_text(),
                                            required(reports / "5_route_drc.rpt", may_be_empty=True).read_text())
    figures["antenna"] = antenna_violations(openroad(check_script(odb, checks), checks, "checks"))

    rcfile = pdk / "libs.tech" / "magic" / "sky130A.magicrc"
    figures["magic_drc"] = magic_drc_errors(magic(DRC_SCRIPT.format(gds=gds, top=DESIGN), checks, "drc", rcfile))

    layout = checks / "layout.spice"
    magic(EXTRACT_SCRIPT.format(gds=gds, top=DESIGN, spice=layout), checks, "extract", rcfile)
    if not layout.is_file() or f".subckt {DESIGN} " not in layout.read_text():
        raise FlowError(f"Magic extracted no {DESIGN} into {layout}")
    netgen = checks / "lvs.tcl"
    netgen.write_text(NETGEN_SCRIPT.format(
        layout=layout, cells=pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice",
        verilog=required(checks / "powered.v"), top=DESIGN,
        setup=pdk / "libs.tech" / "netgen" / "sky130A_setup.tcl", report=checks / "lvs.rpt"))
    run(["netgen", "-batch", "source", str(netgen)], checks / "netgen.log", checks)
    figures["lvs_mismatch"] = lvs_mismatch(required(checks / "lvs.rpt").read_text())
    figures["violations"] = sum(figures[part] for part in ("route_drc", "antenna", "magic_drc", "lvs_mismatch"))

    for corner in CORNERS:
        script = timing_script(odb, variables[f"{corner.upper()}_LIB_FILES"], variables["RCX_RULES"], checks, corner)
        text = openroad(script, checks, f"timing_{corner}")
        if not derated(required(checks / f"timing_{corner}.sdc").read_text()):
            raise FlowError(f"the constraints as read at {corner} lack the 5% early and late derates")
        setup, hold, worst = worst_slacks(text)
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
        figures[f"slack_{corner}_ns"] = worst
    return figures


def main():
    work = work_folder()
    try:
        figures = measure(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
