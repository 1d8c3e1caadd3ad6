import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "valid_cell.sp"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def cell(extra=""):
    """The ideal cell of tests/cases, with lines added before its .ends."""
    text = (CASES / "valid_ideal.spice").read_text()
    return text.replace(".ends nr_valid", extra + "\n.ends nr_valid")


def run_bench(tmp_path, cell_text):
    """Runs benches/valid_cell.sp on a stand-in cell and returns the figures it printed."""
    (tmp_path / "cell.spice").write_text(cell_text)
    title, body = BENCH.read_text().split("\n", 1)
    (tmp_path / "bench.sp").write_text("\n".join([title, ".param vdd=1.8", ".include cell.spice",
                                                  body]))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("ideal"), cell())


def test_release_and_fall_back_of_the_ideal_cell(ideal):
    assert ideal["release_mv"] == pytest.approx(40, abs=1)
    assert ideal["fall_mv"] == pytest.approx(10, abs=1)
    assert ideal["hysteresis_mv"] == pytest.approx(30, abs=1)


def test_currents_of_the_ideal_cell(ideal):
    assert ideal["held_ua"] == pytest.approx(1.01, rel=0.02)
    assert ideal["released_na"] == pytest.approx(19010, rel=0.02)
    assert ideal["ipd_na"] == pytest.approx(10, rel=0.02)


def test_held_copies_of_the_ideal_cell_stay_low(ideal):
    assert ideal["porb_held_v"] < 0.01
    assert ideal["down_held_v"] < 0.01


def test_cell_that_ignores_porb_is_seen(tmp_path):
    figures = run_bench(tmp_path, cell().replace("swporb porok run PORB VSS on",
                                                 "swporb porok run VDD VSS on"))
    assert figures["porb_held_v"] == pytest.approx(1.8, abs=0.01)


def test_cell_that_never_releases_prints_no_release(tmp_path):
    figures = run_bench(tmp_path, cell().replace("swabove VDD porok", "swabove VSS porok"))
    for name in ("release_mv", "fall_mv", "hysteresis_mv"):
        assert name not in figures


def test_missing_cell_prints_no_figure(tmp_path):
    assert run_bench(tmp_path, "* no cell\n") == {}
