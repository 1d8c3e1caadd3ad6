"""Oscillator model: period, duty, peak-to-peak, period jitter and carrier spectrum of the
relaxation oscillator, from the ramp currents, the ramp capacitance, the two thresholds, the
comparator delays and the .noise densities of block runs.

Every jitter figure is an estimate from small-signal .noise densities at the operating point,
because ngspice has no periodic noise analysis. The kit's poly resistors make thermal noise
only, with no flicker noise.
"""
import math
from dataclasses import dataclass, replace

import numpy as np

# LOWEST NOISE FREQUENCY
# Wander below the audio band is not counted as period jitter.
F_LOW = 20.0


class ModelError(ValueError):
    """A parameter of the model is missing, not finite, or out of its physical range."""


def _positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be positive and finite, not {value}")
    return value


# RAMP

def ramp_time(capacitance, v_from, v_to, current):
    """Time for a constant current to move a capacitor from v_from to v_to."""
    return capacitance * abs(v_to - v_from) / current


@dataclass(frozen=True)
class Oscillator:
    """Parameters of one part at one operating point.

    The ramp charges at i_chg from its low turning point to its high one, then discharges at
    i_dis. td_h and td_l run from the ramp crossing VH or VL to the switches changing over.
    """
    c_ramp: float  # F, MIM with every parasitic on TRI
    vh: float      # V, threshold after its follower and filter
    vl: float      # V
    i_chg: float   # A
    i_dis: float   # A
    td_h: float = 0.0  # s
    td_l: float = 0.0  # s

    def __post_init__(self):
        for name in ("c_ramp", "vh", "i_chg", "i_dis"):
            _positive(name, getattr(self, name))
        for name in ("vl", "td_h", "td_l"):
            value = getattr(self, name)
            if value is None or not math.isfinite(value) or value < 0:
                raise ModelError(f"{name} must be finite and not negative, not {value}")
        if self.vh <= self.vl:
            raise ModelError(f"VH ({self.vh}) must lie above VL ({self.vl})")

    @property
    def slope_up(self):
        return self.i_chg / self.c_ramp

    @property
    def slope_down(self):
        return self.i_dis / self.c_ramp

    @property
    def v_top(self):
        """Peak: the ramp runs on at its charging slope for td_h after crossing VH."""
        return self.vh + self.slope_up * self.td_h

    @property
    def v_bottom(self):
        return self.vl - self.slope_down * self.td_l

    @property
    def t_high(self):
        """Charge phase, from the low turning point to the high one (CLK high)."""
        return ramp_time(self.c_ramp, self.v_bottom, self.vh, self.i_chg) + self.td_h

    @property
    def t_low(self):
        return ramp_time(self.c_ramp, self.v_top, self.vl, self.i_dis) + self.td_l

    @property
    def period(self):
        return self.t_high + self.t_low

    @property
    def frequency(self):
        return 1.0 / self.period

    @property
    def duty(self):
        return self.t_high / self.period

    @property
    def peak_to_peak(self):
        return self.v_top - self.v_bottom


def clock_duty(osc, clk_fall, clk_rise):
    """Duty of CLK, which falls clk_fall after the top turnaround and rises clk_rise after the
    bottom one."""
    return (osc.t_high + clk_fall - clk_rise) / osc.period


def period_closed_form(c_ramp, swing, i_chg, i_dis, td_h, td_l):
    """T = C dV (1/Ic + 1/Id) + td_h (1 + Ic/Id) + td_l (1 + Id/Ic)."""
    return (c_ramp * swing * (1 / i_chg + 1 / i_dis)
            + td_h * (1 + i_chg / i_dis) + td_l * (1 + i_dis / i_chg))


# WAKE-UP CLOCK
# In power-down TRI sits at VSS and the latch holds the charge state, so CLK rises as PD falls
# and the first charge phase starts from VSS.

def first_high_time(osc):
    return ramp_time(osc.c_ramp, 0.0, osc.vh, osc.i_chg) + osc.td_h


def nominal(freq_hz=250e3, vdd=1.8, c_ramp=5.2e-12, delay=12e-9):
    """A symmetric part with thresholds at 3/4 and 1/4 of VDD whose current gives freq_hz."""
    swing = 0.5 * vdd
    current = 2 * c_ramp * swing / (1 / freq_hz - 4 * delay)
    return Oscillator(c_ramp=c_ramp, vh=0.75 * vdd, vl=0.25 * vdd, i_chg=current, i_dis=current,
                      td_h=delay, td_l=delay)


def wake_clock(freq_hz):
    """Clock of a nominal part after PD falls: first high phase, settled period and high time."""
    osc = nominal(freq_hz)
    return {"first_high_s": first_high_time(osc), "period_s": osc.period, "high_s": osc.t_high}


# PERIOD JITTER

def window_gain(freq, length):
    """|H(f)|^2 of a mean over a window of the given length: sinc^2(f T)."""
    return np.sinc(np.asarray(freq, dtype=float) * length) ** 2


def integrate(freq, density, f_low=F_LOW):
    """Integral of a one-sided density over frequency from f_low up, trapezoidal in f."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise ModelError("a density needs matching frequency and value arrays of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ModelError("a density holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise ModelError("a density needs rising frequencies and values that are not negative")
    keep = freq >= f_low
    if keep.sum() < 2:
        raise ModelError(f"a density must reach above {f_low} Hz")
    return float(np.trapezoid(density[keep], freq[keep]))


def resample(freq, densities, period, f_low=F_LOW):
    """Densities on a grid fine enough for the window terms, which swing with a period of
    1/period in frequency: the .noise grid (log) where it is finer, steps of 1/(32 period)
    where it is not. Each density is interpolated linearly against log f."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(freq)):
        raise ModelError("a density needs a rising frequency array of two points or more")
    step = 1 / (32 * period)
    start = max(freq[0], f_low)
    linear = np.arange(math.ceil(start / step) * step, freq[-1], step)
    grid = np.union1d(freq[freq >= start], linear)
    out = []
    for density in densities:
        density = np.asarray(density, dtype=float)
        if density.shape != freq.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ModelError("a density must match its frequencies and hold finite values that are not negative")
        out.append(np.interp(np.log(grid), np.log(freq), density))
    return grid, out


def current_jitter(osc, freq, s_chg, s_dis):
    """Period error from ramp current noise.

    A phase lasts t (1 - mean of i_n/I over the phase). The charge and discharge currents
    share the reference, the OTA and R5, so their noise is taken as one source seen through
    the two phase windows, which is exact for that shared part and high for the devices of
    one phase alone:
        |W|^2 = (a_c h)^2 + (a_d l)^2 + 2 a_c a_d h l cos(pi f T)
    with a = sqrt(S)/I, h = t_high sinc(f t_high) and l = t_low sinc(f t_low).
    """
    freq, (s_chg, s_dis) = resample(freq, (s_chg, s_dis), osc.period)
    a_c = np.sqrt(s_chg) / osc.i_chg
    a_d = np.sqrt(s_dis) / osc.i_dis
    h = osc.t_high * np.sinc(freq * osc.t_high)
    l = osc.t_low * np.sinc(freq * osc.t_low)
    density = (a_c * h) ** 2 + (a_d * l) ** 2 + 2 * a_c * a_d * h * l * np.cos(np.pi * freq * osc.period)
    return math.sqrt(integrate(freq, np.maximum(density, 0.0)))


def threshold_jitter(osc, freq, s_vh, s_vl, s_diff):
    """Period error from threshold noise after the filters.

    A period between low turning points takes VH once, with weight a + b, and VL at both ends,
    with weights a and b, where a = 1/slope_up and b = 1/slope_down. The two VL samples lie one
    period apart, so slow noise adds in them and fast noise does not. VH and VL share the
    ladder, so their cross density Re S_HL = (S_H + S_L - S_{H-L})/2 comes from a third .noise
    run on their difference. Its imaginary part is taken as zero.
    """
    a, b = 1 / osc.slope_up, 1 / osc.slope_down
    freq, (s_vh, s_vl, s_diff) = resample(freq, (s_vh, s_vl, s_diff), osc.period)
    cross = 0.5 * (s_vh + s_vl - s_diff)
    omega = 2 * np.pi * freq
    vh_weight = (a + b) ** 2
    vl_weight = a * a + b * b + 2 * a * b * np.cos(omega * osc.period)
    cross_weight = -2 * (a + b) * (a * np.cos(omega * osc.t_high) + b * np.cos(omega * osc.t_low))
    # a variance density, so never below zero but for rounding
    density = np.maximum(vh_weight * s_vh + vl_weight * s_vl + cross_weight * cross, 0.0)
    return math.sqrt(integrate(freq, density))


def comparator_jitter(osc, sigma_h, sigma_l):
    """Period error from comparator input noise: VH's once, VL's at both ends, unrelated."""
    a, b = 1 / osc.slope_up, 1 / osc.slope_down
    return math.sqrt(((a + b) * sigma_h) ** 2 + (a * a + b * b) * sigma_l ** 2)


def input_noise(freq, s_out, gain):
    """Comparator noise referred to its input: output noise integrated over frequency, over the
    low-frequency gain squared, so that the comparator's own bandwidth sets the band."""
    gain = np.abs(np.asarray(gain, dtype=float))
    return math.sqrt(integrate(freq, s_out)) / gain[0]


def total_jitter(*terms):
    return math.sqrt(sum(term * term for term in terms))


# CARRIER SPECTRUM

def triangle_harmonics(osc, count, rounding=0.0):
    """Amplitudes of the first count harmonics of TRI, an asymmetric triangle with its
    corners rounded over the given time (a moving average, which multiplies each harmonic
    by a sinc)."""
    period, rise = osc.period, osc.t_high
    duty = rise / period
    amplitude = osc.peak_to_peak
    n = np.arange(1, count + 1)
    # Fourier series of a triangle of duty D: |c_n| = A / (pi^2 n^2 D (1 - D)) |sin(pi n D)|
    harmonics = amplitude * np.abs(np.sin(np.pi * n * duty)) / (np.pi ** 2 * n ** 2 * duty * (1 - duty))
    return n * osc.frequency, harmonics * np.abs(np.sinc(n * rounding / period))


def clock_harmonics(osc, count, vdd, edge=0.0):
    """Amplitudes of the first count harmonics of CLK, a square wave of the model's duty with
    edges of the given length."""
    n = np.arange(1, count + 1)
    harmonics = 2 * vdd / (np.pi * n) * np.abs(np.sin(np.pi * n * osc.duty))
    return n * osc.frequency, harmonics * np.abs(np.sinc(n * edge / osc.period))


def with_currents(osc, i_chg, i_dis):
    return replace(osc, i_chg=i_chg, i_dis=i_dis)
