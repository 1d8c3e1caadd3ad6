"""Runs a cell deck of benches/ on a stand-in cell of tests/cases."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def stand_in(case, subckt, extra=""):
    """The ideal cell in tests/cases/CASE, with lines added before its .ends."""
    text = (CASES / case).read_text()
    return text.replace(f".ends {subckt}", extra + f"\n.ends {subckt}")


def run_cell_deck(tmp_path, deck, cell_text, includes=()):
    """Runs benches/DECK at 1.8 V on the given cell and returns each figure's printed values."""
    (tmp_path / "cell.spice").write_text(cell_text)
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    lines = [title, ".param vdd=1.8", ".include cell.spice"]
    lines += [f".include {CASES / name}" for name in includes]
    (tmp_path / "bench.sp").write_text("\n".join([*lines, body]))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures
