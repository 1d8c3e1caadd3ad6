import os
import re
import subprocess

import pytest

from nonaramp import cosim, logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK_DECK = os.path.join(ROOT, "tests", "cases", "cosim_check.sp")
FAULT = os.path.join(ROOT, "tests", "faults", "fault_logic.patch")


def steady(first_high=3e-6, period=4e-6, high=2e-6):
    return lambda freq: {"first_high_s": first_high, "period_s": period, "high_s": high}


def rtl_copy(folder, old=None, new=None):
    """A copy of nr_ctrl.sv in folder/rtl, with one line changed."""
    os.makedirs(os.path.join(folder, "rtl"), exist_ok=True)
    path = os.path.join(folder, "rtl", "nr_ctrl.sv")
    with open(logic.RTL) as handle:
        text = handle.read()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# CLOCK PLUSARGS

def test_plusargs_in_nanoseconds():
    arguments = logic.clock_plusargs(freqs=(250e3,), clock=steady())
    assert arguments == ["+clock0_first_high_ns=3000.0000", "+clock0_period_ns=4000.0000",
                         "+clock0_high_ns=2000.0000"]


def test_plusargs_from_the_model_follow_the_frequency():
    arguments = logic.clock_plusargs()
    periods = [float(re.search(r"=(\S+)", one)[1]) for one in arguments if "_period_ns=" in one]
    assert periods == pytest.approx([1e9 / 257.5e3, 1e9 / 250e3, 1e9 / 242.5e3], abs=0.01)


@pytest.mark.parametrize("clock", [
    steady(period=4.0),                        # seconds read as microseconds
    steady(period=2e-6, high=1e-6),            # half a period
    steady(high=4e-6),                         # high for the whole period
    steady(first_high=-1e-6),
    steady(high=float("nan")),
    lambda freq: {"period_s": 4e-6, "high_s": 2e-6},
])
def test_plusargs_reject_a_bad_clock(clock):
    with pytest.raises(logic.LogicError):
        logic.clock_plusargs(freqs=(250e3,), clock=clock)


# FIGURE LINES

def test_figure_known_answer():
    assert logic.figure("FAIL at 1.0 us, x: y\nchecks = 12\nfailures = 3\n", "failures") == 3
    assert logic.figure("failures = 0", "failures") == 0


@pytest.mark.parametrize("text", ["", "checks = 3", "failures = x", "failures = -1", "failures = 3.5",
                                  "failures = 2\nfailures = 0", "failures 0", "failures = 0 of 3"])
def test_figure_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures")


# BENCHES ON THE RTL

def test_good_rtl_passes(tmp_path):
    figures, notes = logic.measure(str(tmp_path))
    assert figures["failures"] == 0
    assert figures["reset_unknown"] == 0
    assert figures["checks"] > 100
    assert figures["reset_samples"] > 10000
    # fourth CLK rise after PD falls: start, long first period, two settled periods
    wake = [float(re.search(r"READY (\S+) us", line)[1]) for line in notes if line.startswith("wake at")]
    assert wake == pytest.approx([12.598, 12.977, 13.379], abs=0.002)


def test_fault_patch_is_caught(tmp_path):
    with open(FAULT) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    rtl = rtl_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", FAULT], cwd=tmp_path, check=True, capture_output=True)
    with open(rtl) as handle:
        assert "EDGES = 3" in handle.read()
    figures, _ = logic.measure(str(tmp_path / "run"), rtl=rtl)
    assert figures["failures"] > 0


@pytest.mark.parametrize("old, new, figure", [
    ("EDGES = 4", "EDGES = 5", "failures"),
    ("always_ff @(posedge CLK or posedge clear)", "always_ff @(posedge CLK)", "failures"),
    ("assign clear = PD | ~RESETB;", "assign clear = PD;", "failures"),
    ("assign clear = PD | ~RESETB;", "assign clear = PD;", "reset_unknown"),
    ("assign clear = PD | ~RESETB;", "assign clear = 1'b0;", "reset_unknown"),
])
def test_broken_rtl_is_caught(tmp_path, old, new, figure):
    rtl = rtl_copy(tmp_path, old, new)
    figures, _ = logic.measure(str(tmp_path / "run"), rtl=rtl)
    assert figures[figure] > 0


# RUNS THAT CAN'T BE MEASURED

def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(logic.LogicError):
        logic.measure(str(tmp_path / "run"))
    assert logic.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_compile_error_fails(tmp_path):
    rtl = rtl_copy(tmp_path, "endmodule", "endmodul")
    with pytest.raises(logic.LogicError):
        logic.measure(str(tmp_path / "run"), rtl=rtl)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.measure(str(tmp_path / "run"), rtl=str(tmp_path / "none.sv"))


def write_bench(folder, body):
    path = os.path.join(folder, "stray.sv")
    with open(path, "w") as handle:
        handle.write(f"`timescale 1ns/1ps\nmodule stray;\n{body}\nendmodule\n")
    return logic.compile_bench("stray", [path], str(folder))


def test_endless_simulation_fails(tmp_path):
    compiled = write_bench(tmp_path, "logic x = 1'b0;\nalways #1 x = ~x;")
    with pytest.raises(logic.LogicError, match="did not end"):
        logic.simulate(compiled, str(tmp_path), [], timeout=2)


def test_simulation_without_finish_fails(tmp_path):
    compiled = write_bench(tmp_path, 'initial $display("failures = 0");')
    with pytest.raises(logic.LogicError, match="finish"):
        logic.simulate(compiled, str(tmp_path), [])


# D_COSIM

def test_cosim_check_deck(tmp_path):
    path = cosim.build(str(tmp_path))
    assert os.path.isfile(path) and os.path.basename(path) == cosim.COMPILED
    done = subprocess.run(["ngspice", "-b", CHECK_DECK], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    # fourth CLK rise after PD falls at 2 us is at 14.005 us; the bridges add a few ns
    assert float(values["ready_rise_us"]) == pytest.approx(14.008, abs=0.005)
    assert float(values["ready_fall_us"]) == pytest.approx(20.003, abs=0.005)
    assert float(values["ready_early"]) < 0.01


def test_cosim_build_fails_without_rtl(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.build(str(tmp_path), rtl=str(tmp_path / "none.sv"))


def test_cosim_build_fails_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.CosimError):
        cosim.build(str(tmp_path))


def test_cosim_shim_missing_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="ivlng.so and ivlng.vpi"):
        cosim.check_shim(str(tmp_path))
    (tmp_path / "ivlng.so").touch()
    with pytest.raises(cosim.CosimError, match="ivlng.vpi"):
        cosim.check_shim(str(tmp_path))
