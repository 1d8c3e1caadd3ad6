import math
import os
import sys

import numpy as np

from . import model
from .trim import TrimError, corner_environment, trimmed
from .waveform import MeasureError, load_wrdata

# SWEEP WINDOWS OF model_ramp, IN SECONDS
# Charge state: up 20 to 120 us, down 120 to 220 us. Discharge state: up 240 to 340 us,
# down 340 to 440 us. Each window leaves 5 us at both ends for the turns of the sweep.
SWEEPS = {"chg": ((25e-6, 115e-6), (125e-6, 215e-6)), "dis": ((245e-6, 335e-6), (345e-6, 435e-6))}
GRID_POINTS = 400
# Two balanced stages give a few hundred; a saturated one gives a few
MIN_COMPARATOR_GAIN = 50
HARMONICS = 15
NOISE_FILES = ("chg", "dis", "vh", "vl", "vhl")
RAMP_FIGURES = ("vh_v", "vl_v", "vdd_v")
DELAY_FIGURES = ("td_h_ns", "td_l_ns", "clk_fall_ns", "clk_rise_ns", "rounding_ns")
TRANSISTOR_FIGURES = ("freq_khz", "duty_pct", "pp_ratio")

# CARRIER MODES, INDEXED BY FSEL
MODES = ("slow", "fast")
SPECTRUM_CSV = "spectrum.csv"
SPECTRUM_COLUMNS = ("mode", "harmonic", "freq_hz", "tri_v", "clk_v")


class ModelRunError(RuntimeError):
    """A block run gave no usable output."""


# RAMP RUN

def sweep_segment(time, value, window):
    keep = (time > window[0]) & (time < window[1])
    if keep.sum() < 10:
        raise ModelRunError(f"the sweep holds too few points between {window[0]} and {window[1]} s")
    return keep


def ramp_state(time, current, ramp, window_up, window_down, v_low, v_high, sign):
    """Ramp current and capacitance over [v_low, v_high] from one state's up and down sweeps.

    Half the sum of the two currents at a voltage is the ramp current, and half their
    difference over the slope is the capacitance. sign turns the sensed current (into TRI)
    into the ramp current of the state. Returns (voltages, currents, capacitances).
    """
    up = sweep_segment(time, ramp, window_up)
    down = sweep_segment(time, ramp, window_down)
    slope_up = np.polyfit(time[up], ramp[up], 1)[0]
    slope_down = np.polyfit(time[down], ramp[down], 1)[0]
    if not (slope_up > 0 > slope_down):
        raise ModelRunError(f"the sweep does not rise then fall (slopes {slope_up}, {slope_down})")
    for mask in (up, down):
        if ramp[mask].min() > v_low or ramp[mask].max() < v_high:
            raise ModelRunError("the sweep does not cover the swing between the thresholds")
    grid = np.linspace(v_low, v_high, GRID_POINTS)
    i_up = np.interp(grid, ramp[up], current[up])
    order = np.argsort(ramp[down])
    i_down = np.interp(grid, ramp[down][order], current[down][order])
    currents = sign * 0.5 * (i_up + i_down)
    capacitances = (i_up - i_down) / (slope_up - slope_down)
    if np.any(currents <= 0) or np.any(capacitances <= 0):
        raise ModelRunError("a ramp current or capacitance is not positive: the states are swapped or TRI is not held")
    return grid, currents, capacitances


def effective_ramp(grid, currents, capacitances):
    """Charge Q = integral of C dV and time t = integral of C/I dV over the swing."""
    charge = np.trapezoid(capacitances, grid)
    duration = np.trapezoid(capacitances / currents, grid)
    return charge, duration


def read_noise(path, columns=1):
    freq, values = load_wrdata(path, columns)
    if np.any(values[0] < 0):
        raise ModelRunError(f"{path}: a negative noise density")
    return freq, values


def mode_figures(figures, names, mode, run):
    """The figures that a block run printed for one mode, under their plain names."""
    missing = [f"{name}_{mode}" for name in names if f"{name}_{mode}" not in figures]
    if missing:
        raise ModelRunError(f"{run} printed no {', '.join(missing)}")
    return {name: figures[f"{name}_{mode}"] for name in names}


def ramp_parameters(folder, figures, mode):
    """Thresholds, currents, capacitance and noise densities of one mode of a model_ramp run."""
    levels = mode_figures(figures, RAMP_FIGURES, mode, "model_ramp")
    vh, vl = levels["vh_v"], levels["vl_v"]
    time, (sensed, ramp, _, _) = load_wrdata(os.path.join(folder, f"sweep_{mode}.txt"), 4)
    sensed = sensed * 1e-6
    charge = {}
    for state, sign in (("chg", -1.0), ("dis", 1.0)):
        grid, currents, capacitances = ramp_state(time, sensed, ramp, *SWEEPS[state], vl, vh, sign)
        charge[state] = effective_ramp(grid, currents, capacitances)
    c_ramp = 0.5 * (charge["chg"][0] + charge["dis"][0]) / (vh - vl)
    params = {"vh": vh, "vl": vl, "vdd": levels["vdd_v"], "c_ramp": c_ramp,
              "i_chg": c_ramp * (vh - vl) / charge["chg"][1],
              "i_dis": c_ramp * (vh - vl) / charge["dis"][1]}

    noise = {}
    for name in NOISE_FILES:
        freq, (density,) = read_noise(os.path.join(folder, f"noise_{name}_{mode}.txt"))
        noise[name] = density ** 2
    for name in ("chg", "dis"):
        noise[name] = noise[name] * 1e-12  # v(isense) is 1e6 V per A
    noise["freq"] = freq
    for name in ("cmp_h", "cmp_l"):
        path = os.path.join(folder, f"noise_{name}_{mode}.txt")
        cmp_freq, (out, referred) = read_noise(path, 2)
        if cmp_freq.shape != freq.shape or np.any(referred <= 0):
            raise ModelRunError(f"{path} does not match the other noise runs")
        if out[0] / referred[0] < MIN_COMPARATOR_GAIN:
            raise ModelRunError(f"{path}: gain {out[0] / referred[0]:.3g} to the second stage, "
                                "so the comparator was not held at its trip point")
        noise[name] = (out ** 2, out / referred)
    return params, noise


def delay_stimulus(ramps):
    """Parameters of the model_delay run: each mode's thresholds, slopes and currents."""
    stimulus = {}
    for mode, params in ramps.items():
        stimulus.update({f"vh0_{mode}": params["vh"], f"vl0_{mode}": params["vl"],
                         f"slope_up_{mode}": params["i_chg"] / params["c_ramp"],
                         f"slope_down_{mode}": params["i_dis"] / params["c_ramp"],
                         f"i_chg_{mode}": params["i_chg"], f"i_dis_{mode}": params["i_dis"]})
    return stimulus


# NOISE TERMS

def comparator_own_noise(freq, s_out, gain, s_threshold):
    """Input noise of a comparator's own devices: its whole input noise less the threshold
    noise that passes its first stage, which the threshold term already counts."""
    total = model.input_noise(freq, s_out, gain) ** 2
    passed = model.integrate(freq, s_threshold * (np.abs(gain) / abs(gain[0])) ** 2)
    return math.sqrt(max(total - passed, 0.0))


def jitter_terms(osc, noise):
    freq = noise["freq"]
    current = model.current_jitter(osc, freq, noise["chg"], noise["dis"])
    threshold = model.threshold_jitter(osc, freq, noise["vh"], noise["vl"], noise["vhl"])
    sigma_h = comparator_own_noise(freq, *noise["cmp_h"], noise["vh"])
    sigma_l = comparator_own_noise(freq, *noise["cmp_l"], noise["vl"])
    comparator = model.comparator_jitter(osc, sigma_h, sigma_l)
    return {"current": current, "threshold": threshold, "comparator": comparator,
            "cmp_h_uv": sigma_h * 1e6, "cmp_l_uv": sigma_l * 1e6}


# MODEL

def predict(params, noise, delays):
    """The model of one mode: oscillator, clock duty, jitter terms and total jitter."""
    osc = model.Oscillator(c_ramp=params["c_ramp"], vh=params["vh"], vl=params["vl"],
                           i_chg=params["i_chg"], i_dis=params["i_dis"],
                           td_h=delays["td_h_ns"] * 1e-9, td_l=delays["td_l_ns"] * 1e-9)
    duty = model.clock_duty(osc, delays["clk_fall_ns"] * 1e-9, delays["clk_rise_ns"] * 1e-9)
    terms = jitter_terms(osc, noise)
    jitter = model.total_jitter(terms["current"], terms["threshold"], terms["comparator"])
    return {"osc": osc, "duty": duty, "terms": terms, "jitter": jitter}


def frequency_error_pct(model_khz, transistor_khz):
    if not (math.isfinite(transistor_khz) and transistor_khz > 0):
        raise ModelRunError(f"the transistor frequency {transistor_khz} kHz is not positive")
    return abs(model_khz / transistor_khz - 1) * 100


# SPECTRUM

def spectrum_rows(mode, osc, vdd, rounding, edge):
    freq, tri = model.triangle_harmonics(osc, HARMONICS, rounding)
    _, clk = model.clock_harmonics(osc, HARMONICS, vdd, edge)
    return [{"mode": mode, "harmonic": n, "freq_hz": f, "tri_v": t, "clk_v": c}
            for n, (f, t, c) in enumerate(zip(freq, tri, clk), start=1)]


def write_spectrum(path, rows):
    with open(path, "w") as handle:
        handle.write("# written by nonaramp.model_bench: harmonics of TRI and CLK from the model\n")
        handle.write(",".join(SPECTRUM_COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row['mode']},{row['harmonic']},{row['freq_hz']:.6g},{row['tri_v']:.6g},"
                         f"{row['clk_v']:.6g}\n")


def decibels(ratio):
    return 20 * math.log10(max(ratio, 1e-30))


# OUTPUT

def print_mode(mode, params, delays, result, spectrum):
    osc, terms = result["osc"], result["terms"]
    tri = [row["tri_v"] for row in spectrum]
    clk = [row["clk_v"] for row in spectrum]
    print(f"{mode}_c_ramp_pf = {params['c_ramp'] * 1e12:.5f}")
    print(f"{mode}_i_chg_ua = {params['i_chg'] * 1e6:.5f}")
    print(f"{mode}_i_dis_ua = {params['i_dis'] * 1e6:.5f}")
    print(f"{mode}_vh_v = {params['vh']:.5f}")
    print(f"{mode}_vl_v = {params['vl']:.5f}")
    for name in DELAY_FIGURES:
        print(f"{mode}_{name} = {delays[name]:.4f}")
    print(f"{mode}_model_freq_khz = {osc.frequency * 1e-3:.4f}")
    print(f"{mode}_model_duty_pct = {100 * result['duty']:.4f}")
    print(f"{mode}_model_pp_ratio = {osc.peak_to_peak / params['vdd']:.5f}")
    print(f"{mode}_cmp_h_noise_uv = {terms['cmp_h_uv']:.3f}")
    print(f"{mode}_cmp_l_noise_uv = {terms['cmp_l_uv']:.3f}")
    print(f"{mode}_jitter_current_ns = {terms['current'] * 1e9:.4f}")
    print(f"{mode}_jitter_threshold_ns = {terms['threshold'] * 1e9:.4f}")
    print(f"{mode}_jitter_comparator_ns = {terms['comparator'] * 1e9:.4f}")
    print(f"{mode}_jitter_ns = {result['jitter'] * 1e9:.4f}")
    print(f"{mode}_tri_h2_dbc = {decibels(tri[1] / tri[0]):.2f}")
    print(f"{mode}_clk_h2_dbc = {decibels(clk[1] / clk[0]):.2f}")


# MAIN

def main():
    try:
        env = corner_environment()
        vdd, temp, folder = env["vdd"], env["temp"], env["folder"]
        sim, code = trimmed(env)

        # both modes from one run of each block bench
        figures = sim.run("model_ramp", code, vdd, temp)
        ramps = {mode: ramp_parameters(folder, figures, mode) for mode in MODES}
        figures = sim.run("model_delay", code, vdd, temp,
                          delay_stimulus({mode: ramps[mode][0] for mode in MODES}))
        delays = {mode: mode_figures(figures, DELAY_FIGURES, mode, "model_delay") for mode in MODES}

        results, spectra = {}, {}
        for mode in MODES:
            params, noise = ramps[mode]
            results[mode] = predict(params, noise, delays[mode])
            rounding = delays[mode]["rounding_ns"] * 1e-9
            spectra[mode] = spectrum_rows(mode, results[mode]["osc"], params["vdd"], rounding, rounding)
        write_spectrum(os.path.join(folder, SPECTRUM_CSV), [row for mode in MODES for row in spectra[mode]])

        # transistors in the corner's own mode
        own = MODES[env["fsel"]]
        transistors = sim.run("osc", code, vdd, temp)
        missing = [name for name in TRANSISTOR_FIGURES if name not in transistors]
        if missing:
            raise ModelRunError(f"osc at code {code} printed no {', '.join(missing)}")
        error_pct = frequency_error_pct(results[own]["osc"].frequency * 1e-3, transistors["freq_khz"])
    except (TrimError, MeasureError, ModelRunError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for mode in MODES:
        print_mode(mode, ramps[mode][0], delays[mode], results[mode], spectra[mode])
    ratio = results["fast"]["osc"].frequency / results["slow"]["osc"].frequency
    print(f"fast_slow_ratio = {ratio:.5f}")
    print(f"tran_freq_khz = {transistors['freq_khz']:.4f}")
    print(f"tran_duty_pct = {transistors['duty_pct']:.4f}")
    print(f"tran_pp_ratio = {transistors['pp_ratio']:.5f}")
    print(f"jitter_ns = {results[own]['jitter'] * 1e9:.4f}")
    print(f"freq_err_pct = {error_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
