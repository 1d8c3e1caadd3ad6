import math
import os

import numpy as np
import pytest

from nonaramp import model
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

def write_sweep(folder, i_chg, i_dis, cap, vl=0.45, vh=1.35, sign_chg=-1.0):
    """The file that model_ramp writes: time, sensed current (uA), TRI, VH, VL."""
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
    np.savetxt(os.path.join(folder, "sweep.txt"), np.column_stack(columns))


def write_noise(folder, comparator_gain=300.0):
    freq = np.logspace(1, 9, 161)
    for name in bench.NOISE_FILES:
        np.savetxt(os.path.join(folder, f"noise_{name}.txt"), np.column_stack([freq, 1e-6 + 0 * freq]))
    for name in ("cmp_h", "cmp_l"):
        np.savetxt(os.path.join(folder, f"noise_{name}.txt"),
                   np.column_stack([freq, comparator_gain * 1e-7 + 0 * freq, freq, 1e-7 + 0 * freq]))


FIGURES = {"vh_v": 1.35, "vl_v": 0.45, "vdd_v": 1.8}


@pytest.mark.parametrize("i_chg, i_dis", [(2.4e-6, 2.6e-6), (2.6e-6, 2.4e-6)])
def test_ramp_parameters_from_sweep(tmp_path, i_chg, i_dis):
    write_sweep(tmp_path, i_chg, i_dis, 5.7e-12)
    write_noise(tmp_path)
    params, noise = bench.ramp_parameters(str(tmp_path), FIGURES)
    assert params["c_ramp"] == pytest.approx(5.7e-12, rel=1e-3)
    assert params["i_chg"] == pytest.approx(i_chg, rel=1e-3)
    assert params["i_dis"] == pytest.approx(i_dis, rel=1e-3)
    assert noise["chg"][0] == pytest.approx(1e-24, rel=1e-6)


def test_swapped_states_fail(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12, sign_chg=1.0)
    write_noise(tmp_path)
    with pytest.raises(bench.ModelRunError):
        bench.ramp_parameters(str(tmp_path), FIGURES)


def test_saturated_comparator_fails(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12)
    write_noise(tmp_path, comparator_gain=3.0)
    with pytest.raises(bench.ModelRunError):
        bench.ramp_parameters(str(tmp_path), FIGURES)


def test_missing_figure_fails(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12)
    write_noise(tmp_path)
    with pytest.raises(bench.ModelRunError):
        bench.ramp_parameters(str(tmp_path), {"vh_v": 1.35, "vdd_v": 1.8})


def test_missing_noise_file_fails(tmp_path):
    write_sweep(tmp_path, 2.5e-6, 2.5e-6, 5.7e-12)
    write_noise(tmp_path)
    os.remove(tmp_path / "noise_vh.txt")
    with pytest.raises(MeasureError):
        bench.ramp_parameters(str(tmp_path), FIGURES)


def test_garbled_sweep_fails(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "sweep.txt").write_text("0 1 0 0.5\n1e-6 x 1e-6 0.6\n")
    with pytest.raises(MeasureError):
        bench.ramp_parameters(str(tmp_path), FIGURES)
