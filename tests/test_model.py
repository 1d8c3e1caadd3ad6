import math
import os

import numpy as np
import pytest

from nonaramp import datasheet_plots, model
from nonaramp import model_bench as bench
from nonaramp.waveform import MeasureError

C = 5e-12
VDD = 1.8
FREQ = np.logspace(1, 9, 1601)


def triangle(i_chg=2.5e-6, i_dis=2.5e-6, td_h=0.0, td_l=0.0):
    return model.Oscillator(c_ramp=C, vh=0.75 * VDD, vl=0.25 * VDD, i_chg=i_chg, i_dis=i_dis,
                            td_h=td_h, td_l=td_l)


# PERIOD, DUTY, PEAK-TO-PEAK

def test_ideal_triangle():
    osc = triangle()
    assert osc.frequency == pytest.approx(2.5e-6 / (2 * C * 0.9), rel=1e-12)
    assert osc.duty == pytest.approx(0.5, abs=1e-12)
    assert osc.peak_to_peak == pytest.approx(0.9, rel=1e-12)


def test_delays_lengthen_period_and_swing():
    osc = triangle(td_h=10e-9, td_l=20e-9)
    assert osc.period == pytest.approx(2 * C * 0.9 / 2.5e-6 + 2 * 30e-9, rel=1e-12)
    assert osc.peak_to_peak == pytest.approx(0.9 + 0.5e6 * 30e-9, rel=1e-12)
    assert osc.period == pytest.approx(model.period_closed_form(C, 0.9, 2.5e-6, 2.5e-6, 10e-9, 20e-9))


@pytest.mark.parametrize("i_chg, i_dis", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_unequal_currents_both_orders(i_chg, i_dis):
    osc = triangle(i_chg, i_dis)
    assert osc.duty == pytest.approx(i_dis / (i_chg + i_dis), rel=1e-12)
    assert osc.period == pytest.approx(C * 0.9 * (1 / i_chg + 1 / i_dis), rel=1e-12)
    swapped = triangle(i_dis, i_chg)
    assert swapped.duty == pytest.approx(1 - osc.duty, rel=1e-12)
    delayed = triangle(i_chg, i_dis, 10e-9, 15e-9)
    assert delayed.period == pytest.approx(
        model.period_closed_form(C, 0.9, i_chg, i_dis, 10e-9, 15e-9), rel=1e-12)


def test_clock_duty_follows_edge_offsets():
    osc = triangle()
    assert model.clock_duty(osc, 4e-9, 0.0) == pytest.approx(0.5 + 4e-9 / osc.period)
    assert model.clock_duty(osc, 0.0, 4e-9) == pytest.approx(0.5 - 4e-9 / osc.period)


@pytest.mark.parametrize("field, value", [("vh", 0.2), ("i_chg", 0.0), ("c_ramp", float("nan")),
                                          ("td_h", -1e-9)])
def test_bad_parameters_fail(field, value):
    kwargs = dict(c_ramp=C, vh=1.35, vl=0.45, i_chg=2.5e-6, i_dis=2.5e-6)
    kwargs[field] = value
    with pytest.raises(model.ModelError):
        model.Oscillator(**kwargs)


def test_wake_clock_at_fastest_trim():
    clock = model.wake_clock(257.5e3)
    assert clock["period_s"] == pytest.approx(1 / 257.5e3, rel=1e-9)
    assert clock["high_s"] == pytest.approx(clock["period_s"] / 2, rel=1e-9)
    # the first charge runs from VSS, three halves of a swing
    assert clock["first_high_s"] == pytest.approx(1.5 * clock["high_s"], rel=0.02)


# JITTER

def test_white_current_noise_closed_form():
    osc = triangle()
    density = np.full_like(FREQ, (2e-12) ** 2)
    expected = math.sqrt(density[0] * osc.period / 2) / 2.5e-6
    assert model.current_jitter(osc, FREQ, density, density) == pytest.approx(expected, rel=0.02)


def test_current_noise_in_one_phase_only():
    osc = triangle()
    density = np.full_like(FREQ, (2e-12) ** 2)
    expected = math.sqrt(density[0] * osc.t_high / 2) / 2.5e-6
    assert model.current_jitter(osc, FREQ, density, 0 * density) == pytest.approx(expected, rel=0.02)
    assert model.current_jitter(osc, FREQ, 0 * density, density) == pytest.approx(expected, rel=0.02)


def lowpass(level, corner):
    return level / (1 + (FREQ / corner) ** 2)


def test_threshold_noise_on_vh_only():
    osc = triangle()
    s_vh = lowpass(1e-14, 1e6)
    sigma = math.sqrt(1e-14 * math.pi * 1e6 / 2)
    expected = (1 / osc.slope_up + 1 / osc.slope_down) * sigma
    zero = 0 * s_vh
    assert model.threshold_jitter(osc, FREQ, s_vh, zero, s_vh) == pytest.approx(expected, rel=0.02)


def test_threshold_noise_on_vl_fast_and_slow():
    osc = triangle()
    a = 1 / osc.slope_up
    fast = lowpass(1e-14, 20e6)
    sigma_fast = math.sqrt(1e-14 * math.pi * 20e6 / 2)
    zero = 0 * fast
    # two VL samples a period apart: unrelated when fast, adding when slow
    assert model.threshold_jitter(osc, FREQ, zero, fast, fast) == pytest.approx(
        math.sqrt(2) * a * sigma_fast, rel=0.02)
    slow = lowpass(1e-10, 1e3)
    sigma_slow = math.sqrt(1e-10 * math.pi * 1e3 / 2)
    assert model.threshold_jitter(osc, FREQ, zero, slow, slow) == pytest.approx(
        2 * a * sigma_slow, rel=0.03)


def test_common_slow_threshold_noise_cancels():
    osc = triangle()
    slow = 1e-10 / (1 + (FREQ / 1e3) ** 4)
    alone = model.threshold_jitter(osc, FREQ, slow, 0 * slow, slow)
    common = model.threshold_jitter(osc, FREQ, slow, slow, 0 * slow)
    assert common < 0.05 * alone


def test_comparator_terms():
    osc = triangle(2e-6, 3e-6)
    a, b = 1 / osc.slope_up, 1 / osc.slope_down
    assert model.comparator_jitter(osc, 100e-6, 0.0) == pytest.approx((a + b) * 100e-6)
    assert model.comparator_jitter(osc, 0.0, 100e-6) == pytest.approx(math.hypot(a, b) * 100e-6)


def test_input_noise_of_a_single_pole_stage():
    gain = 10 / np.sqrt(1 + (FREQ / 1e7) ** 2)
    s_out = (gain * 30e-9) ** 2
    expected = 30e-9 * math.sqrt(math.pi * 1e7 / 2)
    assert model.input_noise(FREQ, s_out, gain) == pytest.approx(expected, rel=0.02)


def test_comparator_own_noise_removes_threshold_part():
    gain = 10 / np.sqrt(1 + (FREQ / 1e7) ** 2)
    own, threshold = (30e-9) ** 2, lowpass(1e-14, 4e5)
    s_out = gain ** 2 * (own + threshold)
    expected = 30e-9 * math.sqrt(math.pi * 1e7 / 2)
    assert bench.comparator_own_noise(FREQ, s_out, gain, threshold) == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("freq, density", [
    (np.array([10.0, 5.0, 1e3]), np.ones(3)),
    (np.array([10.0, 100.0, 1e3]), np.array([1.0, np.nan, 1.0])),
    (np.array([10.0, 100.0, 1e3]), np.array([1.0, -1.0, 1.0])),
    (np.array([10.0]), np.array([1.0])),
])
def test_garbled_density_fails(freq, density):
    with pytest.raises(model.ModelError):
        model.integrate(freq, density)


# SPECTRUM

def test_symmetric_triangle_and_square_harmonics():
    osc = triangle()
    _, tri = model.triangle_harmonics(osc, 5)
    assert tri[0] == pytest.approx(4 * 0.9 / math.pi ** 2, rel=1e-9)
    assert tri[2] == pytest.approx(tri[0] / 9, rel=1e-9)
    assert tri[1] < 1e-12 * tri[0]
    _, clk = model.clock_harmonics(osc, 3, VDD)
    assert clk[0] == pytest.approx(2 * VDD / math.pi, rel=1e-9)
    assert clk[1] < 1e-12 * clk[0]


@pytest.mark.parametrize("i_chg, i_dis", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_asymmetric_triangle_has_even_harmonics(i_chg, i_dis):
    _, tri = model.triangle_harmonics(triangle(i_chg, i_dis), 3)
    assert tri[1] > 0.01 * tri[0]


# BLOCK RUN OUTPUTS

def write_sweep(folder, i_chg, i_dis, cap, vl=0.45, vh=1.35, sign_chg=-1.0, mode="slow"):
    """The file that model_ramp writes for one mode: time, sensed current (uA), TRI, VH, VL."""
    time = np.arange(0, 440e-6, 0.5e-6)
    lo, hi = vl - 0.1, vh + 0.1
    knots_t = [0, 20e-6, 120e-6, 220e-6, 240e-6, 340e-6, 440e-6]
    knots_v = [lo, lo, hi, lo, lo, hi, lo]
    ramp = np.interp(time, knots_t, knots_v)
    slope = np.gradient(ramp, time)
    charging = time < 230e-6
    ramp_current = np.where(charging, sign_chg * i_chg, i_dis)
    sensed = (ramp_current + cap * slope) * 1e6
    columns = [time, sensed, time, ramp, time, np.full_like(time, vh), time, np.full_like(time, vl)]
    np.savetxt(os.path.join(folder, f"sweep_{mode}.txt"), np.column_stack(columns))


def write_noise(folder, comparator_gain=300.0, mode="slow", current_density=1e-6):
    freq = np.logspace(1, 9, 161)
    for name in bench.NOISE_FILES:
        level = current_density if name in ("chg", "dis") else 1e-6
        np.savetxt(os.path.join(folder, f"noise_{name}_{mode}.txt"), np.column_stack([freq, level + 0 * freq]))
    for name in ("cmp_h", "cmp_l"):
        np.savetxt(os.path.join(folder, f"noise_{name}_{mode}.txt"),
                   np.column_stack([freq, comparator_gain * 1e-7 + 0 * freq, freq, 1e-7 + 0 * freq]))


def figures_of(mode="slow", vh=1.35, vl=0.45):
    return {f"vh_v_{mode}": vh, f"vl_v_{mode}": vl, f"vdd_v_{mode}": 1.8}


FIGURES = figures_of()


@pytest.mark.parametrize("i_chg, i_dis", [(2.4e-6, 2.6e-6), (2.6e-6, 2.4e-6)])
def test_ramp_parameters_from_sweep(tmp_path, i_chg, i_dis):
    write_sweep(tmp_path, i_chg, i_dis, 5.7e-12)
    write_noise(tmp_path)
    params, noise = bench.ramp_parameters(str(tmp_path), FIGURES, "slow")
    assert params["c_ramp"] == pytest.approx(5.7e-12, rel=1e-3)
    assert params["i_chg"] == pytest.approx(i_chg, rel=1e-3)
    assert params["i_dis"] == pytest.approx(i_dis, rel=1e-3)
    assert noise["chg"][0] == pytest.approx(1e-24, rel=1e-6)


def test_each_mode_reads_its_own_files_and_figures(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12, mode="slow")
    write_sweep(tmp_path, 5.0e-6, 4.9e-6, 5.7e-12, vh=1.345, vl=0.455, mode="fast")
    write_noise(tmp_path, mode="slow")
    write_noise(tmp_path, mode="fast", current_density=2e-6)
    figures = {**figures_of("slow"), **figures_of("fast", 1.345, 0.455)}
    slow, slow_noise = bench.ramp_parameters(str(tmp_path), figures, "slow")
    fast, fast_noise = bench.ramp_parameters(str(tmp_path), figures, "fast")
    assert fast["i_chg"] == pytest.approx(5.0e-6, rel=1e-3) and slow["i_chg"] == pytest.approx(2.5e-6, rel=1e-3)
    assert fast["i_dis"] == pytest.approx(4.9e-6, rel=1e-3)
    assert (fast["vh"], fast["vl"]) == (1.345, 0.455) and (slow["vh"], slow["vl"]) == (1.35, 0.45)
    assert fast_noise["chg"][0] == pytest.approx(4 * slow_noise["chg"][0], rel=1e-6)


def test_delay_stimulus_carries_each_modes_slopes():
    ramps = {"slow": {"vh": 1.35, "vl": 0.45, "c_ramp": 5e-12, "i_chg": 2e-6, "i_dis": 3e-6},
             "fast": {"vh": 1.345, "vl": 0.455, "c_ramp": 5e-12, "i_chg": 4e-6, "i_dis": 6e-6}}
    stimulus = bench.delay_stimulus(ramps)
    assert stimulus["slope_up_slow"] == pytest.approx(0.4e6) and stimulus["slope_down_slow"] == pytest.approx(0.6e6)
    assert stimulus["slope_up_fast"] == pytest.approx(0.8e6) and stimulus["slope_down_fast"] == pytest.approx(1.2e6)
    assert stimulus["vh0_fast"] == 1.345 and stimulus["vl0_slow"] == 0.45
    assert stimulus["i_dis_fast"] == 6e-6


def test_mode_figures_fail_on_the_other_modes_names():
    figures = {"td_h_ns_slow": 10.0, "td_l_ns_slow": 12.0}
    assert bench.mode_figures(figures, ("td_h_ns", "td_l_ns"), "slow", "model_delay") == {"td_h_ns": 10.0,
                                                                                        "td_l_ns": 12.0}
    with pytest.raises(bench.ModelRunError):
        bench.mode_figures(figures, ("td_h_ns", "td_l_ns"), "fast", "model_delay")


def test_swapped_states_fail(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12, sign_chg=1.0)
    write_noise(tmp_path)
    with pytest.raises(bench.ModelRunError):
        bench.ramp_parameters(str(tmp_path), FIGURES, "slow")


def test_saturated_comparator_fails(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12)
    write_noise(tmp_path, comparator_gain=3.0)
    with pytest.raises(bench.ModelRunError):
        bench.ramp_parameters(str(tmp_path), FIGURES, "slow")


def test_missing_figure_fails(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12)
    write_noise(tmp_path)
    with pytest.raises(bench.ModelRunError):
        bench.ramp_parameters(str(tmp_path), {"vh_v_slow": 1.35, "vdd_v_slow": 1.8}, "slow")


def test_missing_noise_file_fails(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12)
    write_noise(tmp_path)
    os.remove(tmp_path / "noise_vh_slow.txt")
    with pytest.raises(MeasureError):
        bench.ramp_parameters(str(tmp_path), FIGURES, "slow")


def test_missing_mode_fails(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12)
    write_noise(tmp_path)
    with pytest.raises(bench.ModelRunError):
        bench.ramp_parameters(str(tmp_path), FIGURES, "fast")
    with pytest.raises(MeasureError):
        bench.ramp_parameters(str(tmp_path), {**FIGURES, **figures_of("fast")}, "fast")


def test_garbled_sweep_fails(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "sweep_slow.txt").write_text("0 1 0 0.5\n1e-6 x 1e-6 0.6\n")
    with pytest.raises(MeasureError):
        bench.ramp_parameters(str(tmp_path), FIGURES, "slow")


def test_frequency_error_is_a_magnitude():
    assert bench.frequency_error_pct(252.5, 250.0) == pytest.approx(1.0)
    assert bench.frequency_error_pct(247.5, 250.0) == pytest.approx(1.0)
    with pytest.raises(bench.ModelRunError):
        bench.frequency_error_pct(250.0, 0.0)


# COMMAND BENCH

DELAYS = {"td_h_ns": 10.0, "td_l_ns": 12.0, "clk_fall_ns": -0.1, "clk_rise_ns": 0.05, "rounding_ns": 0.4}


def model_khz(mode):
    current, scale = (2.5e-6, 1.0) if mode == "slow" else (5.0e-6, 0.25)
    period = model.period_closed_form(5e-12, 0.9, current, current, DELAYS["td_h_ns"] * 1e-9 * scale,
                                      DELAYS["td_l_ns"] * 1e-9 * scale)
    return 1e-3 / period


class FakeSimulator:
    """Block runs whose fast mode has twice the slow mode's currents and a quarter of the delays,
    and an osc run that reads 1% above the model in the corner's own mode."""

    def __init__(self, folder, fsel, drop=None):
        self.folder, self.fsel, self.drop = folder, fsel, drop
        self.runs = []

    def run(self, bench_name, code, vdd, temp, params=None):
        self.runs.append(bench_name)
        if bench_name == "model_ramp":
            figures = {}
            for mode, current, scale in (("slow", 2.5e-6, 1.0), ("fast", 5.0e-6, 2.0)):
                write_sweep(self.folder, current, current, 5.0e-12, mode=mode)
                write_noise(self.folder, mode=mode, current_density=1e-6 * scale)
                figures.update(figures_of(mode))
        elif bench_name == "model_delay":
            figures = {f"{name}_{mode}": value * (0.25 if mode == "fast" else 1.0)
                       for name, value in DELAYS.items() for mode in bench.MODES}
        else:
            figures = {"freq_khz": 1.01 * model_khz(bench.MODES[self.fsel]), "duty_pct": 50.0, "pp_ratio": 0.5}
        figures.pop(self.drop, None)
        return figures


def bench_environment(monkeypatch, tmp_path, fsel, drop=None):
    env = {"root": ".", "header": "h", "netlist": "n", "folder": str(tmp_path), "vdd": 1.8, "temp": 27.0,
           "fsel": fsel}
    sim = FakeSimulator(str(tmp_path), fsel, drop)

    def trimmed(environment):
        print("code = 61")
        print(f"fsel = {environment['fsel']}")
        return sim, 61

    monkeypatch.setattr(bench, "corner_environment", lambda: env)
    monkeypatch.setattr(bench, "trimmed", trimmed)
    return sim


def printed(text):
    return {name: value for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("fsel", [0, 1])
def test_bench_prints_both_modes_and_judges_its_own(monkeypatch, tmp_path, capsys, fsel):
    sim = bench_environment(monkeypatch, tmp_path, fsel)
    assert bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert sim.runs == ["model_ramp", "model_delay", "osc"]
    assert figures["fsel"] == str(fsel)
    slow_khz, fast_khz = float(figures["slow_model_freq_khz"]), float(figures["fast_model_freq_khz"])
    assert slow_khz == pytest.approx(model_khz("slow"), rel=1e-3)
    assert fast_khz == pytest.approx(model_khz("fast"), rel=1e-3)
    assert float(figures["fast_slow_ratio"]) == pytest.approx(fast_khz / slow_khz, rel=1e-4)
    # the current term goes as the density and as the square root of the period
    ratio = float(figures["fast_jitter_current_ns"]) / float(figures["slow_jitter_current_ns"])
    assert ratio == pytest.approx(2 / 2 / np.sqrt(2), rel=0.05)
    own = bench.MODES[fsel]
    assert figures["jitter_ns"] == figures[f"{own}_jitter_ns"]
    assert figures["jitter_ns"] != figures[f"{bench.MODES[1 - fsel]}_jitter_ns"]
    # the transistors read 1% above the model in the corner's own mode alone
    assert float(figures["tran_freq_khz"]) == pytest.approx(1.01 * model_khz(own), rel=1e-6)
    assert float(figures["freq_err_pct"]) == pytest.approx(100 * (1 - 1 / 1.01), abs=0.01)


def test_bench_writes_both_spectra(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, 0)
    assert bench.main() == 0
    rows = datasheet_plots.read_rows(str(tmp_path / bench.SPECTRUM_CSV), bench.SPECTRUM_COLUMNS)
    assert [row["mode"] for row in rows] == ["slow"] * bench.HARMONICS + ["fast"] * bench.HARMONICS
    fundamentals = {row["mode"]: row["freq_hz"] for row in rows if row["harmonic"] == 1}
    figures = printed(capsys.readouterr().out)
    assert fundamentals["fast"] == pytest.approx(1e3 * float(figures["fast_model_freq_khz"]), rel=1e-5)
    assert fundamentals["slow"] == pytest.approx(1e3 * float(figures["slow_model_freq_khz"]), rel=1e-5)


@pytest.mark.parametrize("drop", ["td_l_ns_fast", "vl_v_slow", "freq_khz"])
def test_bench_fails_on_a_missing_figure(monkeypatch, tmp_path, capsys, drop):
    bench_environment(monkeypatch, tmp_path, 1, drop)
    assert bench.main() == 1
    assert drop in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
