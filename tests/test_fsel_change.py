import os

import numpy as np
import pytest

from nonaramp import fsel_change
from nonaramp.fsel_change import change_figures
from nonaramp.trim import TrimError
from nonaramp.waveform import MeasureError

VDD = 1.8
VL, VH = 0.45, 1.35
MID = 0.9
STEP = 1e-9
VGP = 0.75


def ramp_record(up_slow=1e-6, slow=2e-6, fast=1e-6, fast_cycles=4, last_cycles=2, stretch_rise=0.0,
                stretch_fall=0.0, short_after_rise=None, short_after_fall=None):
    """TRI, CLK and FSEL of an ideal relaxation oscillator whose half-periods are slow, then fast
    after FSEL rises mid-charge, then slow after FSEL falls mid-discharge.

    up_slow is the time the slow charge takes from VL to mid-ramp. stretch_* lengthens both
    phases of the first whole period after a change by that share. short_after_* sets the
    length of the phase after the one in which FSEL changes."""
    knots = [(0.0, VL)]
    charge = True

    def phase(length):
        nonlocal charge
        knots.append((knots[-1][0] + length, VH if charge else VL))
        charge = not charge

    for _ in range(4):
        phase(slow)
        phase(slow)
    # FSEL rises half-way up a charge
    rise = knots[-1][0] + up_slow
    knots.append((rise, MID))
    phase(fast / 2)
    phase(short_after_rise or fast)
    phase(fast * (1 + stretch_rise))
    phase(fast * (1 + stretch_rise))
    for _ in range(fast_cycles - 1):
        phase(fast)
        phase(fast)
    phase(fast)
    # FSEL falls half-way down a discharge
    fall = knots[-1][0] + fast / 2
    knots.append((fall, MID))
    phase(slow / 2)
    phase(short_after_fall or slow * (1 + stretch_fall))
    phase(slow * (1 + stretch_fall))
    for _ in range(last_cycles - 1):
        phase(slow)
        phase(slow)

    times, values = np.array(knots).T
    time = np.arange(0, times[-1], STEP)
    tri = np.interp(time, times, values)
    rising = np.interp(time + 0.5 * STEP, times, values) > tri
    clk = np.where(rising, VDD, 0.0)
    fsel = np.where((time >= rise) & (time < fall), VDD, 0.0)
    return time, {"clk": clk, "fsel": fsel, "tri": tri}, rise, fall


def kick(time, at, size, tau=0.3e-6):
    return np.where(time >= at, size * np.exp(-(time - at) / tau), 0.0)


def record(ready_at=5e-6, ready_dips=(), vgp_rise=16e-3, vgp_fall=-8e-3, **ramp):
    time, signals, rise, fall = ramp_record(**ramp)
    ready = np.where(time >= ready_at, VDD, 0.0)
    for start, length in ready_dips:
        ready[(time >= start) & (time < start + length)] = 0.0
    signals["ready"] = ready
    signals["vgp"] = VGP + kick(time, rise, vgp_rise) + kick(time, fall, vgp_fall)
    return time, signals, rise, fall


# KNOWN ANSWERS

def test_ideal_changes():
    time, signals, rise, fall = record()
    figures = change_figures(time, signals, VDD)
    assert figures["slow_period_us"] == pytest.approx(4.0, abs=1e-3)
    assert figures["fast_period_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["tri_at_rise_ratio"] == pytest.approx(0.5, abs=1e-3)
    # rising: 1 + 0.5 us around the change, then a fast discharge of 1 us, over a 1 us half-period
    assert figures["phase_ratio_rise"] == pytest.approx(1.0, abs=2e-3)
    # falling: 0.5 + 1 us around the change over a 2 us half-period
    assert figures["phase_ratio_fall"] == pytest.approx(0.75, abs=2e-3)
    assert figures["shortest_phase_ratio"] == pytest.approx(0.75, abs=2e-3)
    assert figures["first_period_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["ready_low_us"] == 0.0


def test_first_period_error_has_its_size():
    time, signals, _, _ = record(stretch_rise=0.02)
    figures = change_figures(time, signals, VDD)
    assert figures["period_err_rise_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["period_err_fall_pct"] == pytest.approx(0.0, abs=0.01)


def test_short_first_period_counts_as_much_as_a_long_one():
    time, signals, _, _ = record(stretch_rise=-0.02, stretch_fall=0.01)
    assert change_figures(time, signals, VDD)["first_period_err_pct"] == pytest.approx(2.0, abs=0.01)


def test_vgp_step_and_settling():
    time, signals, _, _ = record()
    figures = change_figures(time, signals, VDD)
    assert figures["vgp_step_rise_mv"] == pytest.approx(16.0, abs=0.1)
    assert figures["vgp_step_fall_mv"] == pytest.approx(-8.0, abs=0.1)
    assert figures["vgp_step_mv"] == pytest.approx(16.0, abs=0.1)
    # an exponential of 0.3 us enters the 0.5 mV band after tau ln(size / band)
    assert figures["vgp_settle_rise_us"] == pytest.approx(0.3 * np.log(32), abs=0.01)
    assert figures["vgp_settle_fall_us"] == pytest.approx(0.3 * np.log(16), abs=0.01)
    assert figures["vgp_settle_us"] == pytest.approx(0.3 * np.log(32), abs=0.01)


@pytest.mark.parametrize("dips, low_us", [(((25e-6, 0.7e-6),), 0.7), (((9e-6, 0.2e-6), (30e-6, 0.5e-6)), 0.7)])
def test_ready_low_time_adds_every_dip(dips, low_us):
    time, signals, _, _ = record(ready_dips=dips)
    assert change_figures(time, signals, VDD)["ready_low_us"] == pytest.approx(low_us, abs=0.01)


def test_ready_that_falls_for_good_counts_to_the_end():
    time, signals, _, _ = record()
    signals["ready"][time >= 30e-6] = 0.0
    low = (time[-1] - 30e-6) * 1e6
    assert change_figures(time, signals, VDD)["ready_low_us"] == pytest.approx(low, abs=0.01)


# WORST OF BOTH CHANGES, IN EITHER ORDER

@pytest.mark.parametrize("ramp, worst", [({"short_after_rise": 0.3e-6}, 0.3),
                                         ({"short_after_fall": 0.5e-6}, 0.25)])
def test_shortest_phase_in_either_change(ramp, worst):
    time, signals, _, _ = record(**ramp)
    assert change_figures(time, signals, VDD)["shortest_phase_ratio"] == pytest.approx(worst, abs=2e-3)


@pytest.mark.parametrize("rise, fall", [(0.03, 0.01), (0.01, 0.03)])
def test_first_period_error_takes_the_worse_change(rise, fall):
    time, signals, _, _ = record(stretch_rise=rise, stretch_fall=fall)
    figures = change_figures(time, signals, VDD)
    assert figures["period_err_rise_pct"] == pytest.approx(100 * rise, abs=0.01)
    assert figures["period_err_fall_pct"] == pytest.approx(100 * fall, abs=0.01)
    assert figures["first_period_err_pct"] == pytest.approx(100 * max(rise, fall), abs=0.01)


@pytest.mark.parametrize("rise, fall", [(5e-3, -12e-3), (-12e-3, 5e-3)])
def test_vgp_step_takes_the_larger_of_either_sign(rise, fall):
    time, signals, _, _ = record(vgp_rise=rise, vgp_fall=fall)
    assert change_figures(time, signals, VDD)["vgp_step_mv"] == pytest.approx(12.0, abs=0.1)


# MISSING OR GARBLED INPUT

def test_fsel_that_never_falls_fails():
    time, signals, _, fall = record()
    signals["fsel"][time >= fall] = VDD
    with pytest.raises(MeasureError):
        change_figures(time, signals, VDD)


def test_fsel_that_changes_twice_fails():
    time, signals, _, _ = record()
    signals["fsel"][(time > 20e-6) & (time < 20.1e-6)] = 0.0
    with pytest.raises(MeasureError):
        change_figures(time, signals, VDD)


def test_ready_that_never_rises_or_rises_late_fails():
    time, signals, rise, _ = record()
    signals["ready"][:] = 0.0
    with pytest.raises(MeasureError):
        change_figures(time, signals, VDD)
    signals["ready"][time >= rise + 1e-6] = VDD
    with pytest.raises(MeasureError):
        change_figures(time, signals, VDD)


def test_change_away_from_mid_ramp_fails():
    time, signals, rise, _ = record()
    signals["tri"][np.abs(time - rise) < 20e-9] = VH
    with pytest.raises(MeasureError):
        change_figures(time, signals, VDD)


def test_too_few_fast_periods_fail():
    time, signals, _, _ = record(fast_cycles=1)
    with pytest.raises(MeasureError):
        change_figures(time, signals, VDD)


def test_vgp_still_moving_at_the_end_fails():
    time, signals, _, _ = record()
    signals["vgp"] = signals["vgp"] + np.where(time > time[-1] - 0.5e-6, 2e-3, 0.0)
    with pytest.raises(MeasureError):
        change_figures(time, signals, VDD)


def test_record_cut_after_the_fall_fails():
    time, signals, _, fall = record()
    keep = time < fall + 1.2e-6
    with pytest.raises(MeasureError):
        change_figures(time[keep], {name: value[keep] for name, value in signals.items()}, VDD)


# COMMAND BENCH

def write_record(path, time, signals):
    columns = []
    for name in fsel_change.SIGNALS:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns))


class FakeSimulator:
    def __init__(self, folder, garble=False):
        self.folder, self.garble, self.runs = folder, garble, []

    def run(self, bench, code, vdd, temp, params=None):
        self.runs.append((bench, code))
        time, signals, _, _ = record()
        path = os.path.join(self.folder, fsel_change.RECORD)
        write_record(path, time[::20], {name: value[::20] for name, value in signals.items()})
        if self.garble:
            with open(path, "a") as handle:
                handle.write("4e-05 1.8 4e-05 x\n")
        return {}


def bench_environment(monkeypatch, tmp_path, fsel=0, garble=False):
    env = {"root": ".", "header": "h", "netlist": "n", "folder": str(tmp_path), "vdd": VDD, "temp": 27.0,
           "fsel": fsel}
    sim = FakeSimulator(str(tmp_path), garble)

    def trimmed(environment):
        print("code = 61")
        print(f"fsel = {environment['fsel']}")
        return sim, 61

    monkeypatch.setattr(fsel_change, "corner_environment", lambda: env)
    monkeypatch.setattr(fsel_change, "trimmed", trimmed)
    monkeypatch.setattr(fsel_change.cosim, "build", lambda folder: os.path.join(folder, "nr_ctrl_cosim.vvp"))
    return sim


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_bench_prints_the_rows_figures(monkeypatch, tmp_path, capsys):
    sim = bench_environment(monkeypatch, tmp_path)
    assert fsel_change.main() == 0
    figures = printed(capsys.readouterr().out)
    assert sim.runs == [("fsel_change", 61)]
    assert figures["code"] == "61" and figures["fsel"] == "0"
    assert float(figures["shortest_phase_ratio"]) == pytest.approx(0.75, abs=0.02)
    assert float(figures["ready_low_us"]) == 0.0
    # the record is written at a 20 ns step, so the kick's peak can be missed by up to 7%
    assert float(figures["vgp_step_mv"]) == pytest.approx(16.0, abs=1.2)


def test_bench_with_fsel_set_fails(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, fsel=1)
    assert fsel_change.main() == 1
    assert "fsel" in capsys.readouterr().err


def test_bench_with_a_garbled_record_fails(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path, garble=True)
    assert fsel_change.main() == 1


def test_bench_with_a_failed_run_fails(monkeypatch, tmp_path):
    sim = bench_environment(monkeypatch, tmp_path)

    def failing(*args, **kwargs):
        raise TrimError("ngspice failed")

    sim.run = failing
    assert fsel_change.main() == 1


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert fsel_change.main() == 1
