import numpy as np
import pytest

from nonaramp import waveform

from nonaramp.waveform import (MeasureError, clock_edges, clock_periods, crossings, load_wrdata, settle_error_pct,
                               step_agreement, time_low_after_rise, turnaround_departure)


def triangle(period=4e-6, low=0.45, high=1.35, cycles=3, steps=(), dt=1e-9):
    """Ideal triangle starting at low, rising first; steps[k] is added after turnaround k."""
    time = np.arange(0, cycles * period, dt)
    phase = (time % period) / period
    ramp = np.where(phase < 0.5, low + (high - low) * 2 * phase, high - (high - low) * 2 * (phase - 0.5))
    turns = np.arange(1, 2 * cycles) * period / 2
    for turn, step in zip(turns, steps):
        ramp = ramp + np.where(time > turn, step, 0.0)
    return time, ramp


def test_crossings_rising_and_falling():
    time = np.linspace(0.1, 0.9, 801)
    value = np.sin(2 * np.pi * 2 * time)
    assert np.allclose(crossings(time, value, 0.0, True), [0.5], atol=1e-4)
    assert np.allclose(crossings(time, value, 0.0, False), [0.25, 0.75], atol=1e-4)


def test_settle_error_known_answer():
    periods = [6e-6, 5e-6, 4.3e-6, 4.2e-6, 4.08e-6, 4.0e-6, 4.0e-6, 4.0e-6]
    edges = np.concatenate([[1e-6], 1e-6 + np.cumsum(periods)])
    time = np.arange(0, edges[-1] + 1e-6, 1e-9)
    clock = np.zeros_like(time)
    for start, stop in zip(edges[:-1], edges[1:]):
        clock[(time >= start) & (time < start + 0.5 * (stop - start))] = 1.8
    # periods starting 10 us after a wake at 1 us: those from 11 us on
    error, final = settle_error_pct(time, clock, 0.9, wake=1e-6, after=10e-6)
    assert final == pytest.approx(4.0e-6, rel=1e-3)
    # the first period starting past 11 us begins at 12 us and lasts 4.3 us
    assert error == pytest.approx(7.5, abs=0.05)


def test_settle_error_needs_periods():
    time = np.linspace(0, 10e-6, 1000)
    with pytest.raises(MeasureError):
        settle_error_pct(time, np.zeros_like(time), 0.9, wake=0.0)


def test_clean_triangle_has_no_departure():
    time, ramp = triangle()
    worst, each = turnaround_departure(time, ramp)
    assert len(each) == 5
    assert worst < 2e-5


def test_step_at_turnaround_is_found():
    time, ramp = triangle(steps=(0.0, 2e-3, 0.0, 0.0), dt=1e-10)
    worst, each = turnaround_departure(time, ramp)
    assert worst == pytest.approx(2e-3, rel=0.1)
    assert np.argmax(each) == 1


@pytest.mark.parametrize("steps, expected", [((1e-3, -3e-3, 0, 0), 3e-3), ((-3e-3, 1e-3, 0, 0), 3e-3)])
def test_worst_turnaround_in_either_order(steps, expected):
    worst, _ = turnaround_departure(*triangle(steps=steps, dt=1e-10))
    assert worst == pytest.approx(expected, rel=0.1)


def test_overshoot_alone_is_not_a_departure():
    time, ramp = triangle(low=0.44, high=1.36)
    worst, _ = turnaround_departure(time, ramp)
    assert worst < 2e-5


def test_load_wrdata_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-9 oops\n2e-9 0.3\n")
    with pytest.raises(MeasureError):
        load_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 2\n1e-9 0.2 2\n2e-9 0.3 2\n")
    with pytest.raises(MeasureError):
        load_wrdata(short)


def test_load_wrdata_reads_pairs(tmp_path):
    path = tmp_path / "tri.txt"
    path.write_text("".join(f" {k * 1e-9:e} {0.1 * k:e}\n" for k in range(5)))
    time, (value,) = load_wrdata(path)
    assert time[-1] == pytest.approx(4e-9)
    assert value[2] == pytest.approx(0.2)


def square(periods, start=1e-6, dt=1e-9, high=1.8):
    edges = np.concatenate([[start], start + np.cumsum(periods)])
    time = np.arange(0, edges[-1] + 1e-6, dt)
    clock = np.zeros_like(time)
    for begin, end in zip(edges[:-1], edges[1:]):
        clock[(time >= begin) & (time < begin + 0.5 * (end - begin))] = high
    return time, clock


def test_clock_periods_from_start():
    # rising edges at 1, 6, 10, 14, 18 and 22 us
    time, clock = square([5e-6, 4e-6, 4e-6, 4e-6, 4e-6, 4e-6])
    periods = clock_periods(time, clock, 0.9, start=5e-6)
    assert len(periods) == 4
    assert np.allclose(periods, 4e-6, rtol=1e-3)


def test_clock_periods_need_enough_edges():
    time, clock = square([4e-6, 4e-6])
    with pytest.raises(MeasureError):
        clock_periods(time, clock, 0.9, start=0.0)


def test_step_agreement_known_answer():
    reference = [4000e-9] * 10
    periods = [4002e-9, 3998e-9, 4000e-9, 4000e-9]
    single, frequency = step_agreement(periods, reference)
    assert single == pytest.approx(0.05, rel=1e-6)
    assert frequency == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale, sign", [(0.99, 1), (1.01, -1)])
def test_step_agreement_sign_follows_frequency(scale, sign):
    reference = [4000e-9] * 5
    single, frequency = step_agreement([4000e-9 * scale] * 5, reference)
    assert single == pytest.approx(1.0, rel=1e-6)
    assert np.sign(frequency) == sign
    assert abs(frequency) == pytest.approx(abs(1 / scale - 1) * 100, rel=1e-6)


def test_step_agreement_needs_periods():
    with pytest.raises(MeasureError):
        step_agreement([4e-6], [4e-6] * 5)


# SETTLING AND READY

def start_up_clock(first_periods, settled_period=4e-6, count=10, step=1e-9):
    """A square clock whose first periods are given and whose later ones are settled."""
    periods = list(first_periods) + [settled_period] * count
    edges = np.concatenate([[1e-6], 1e-6 + np.cumsum(periods)])
    time = np.arange(0, edges[-1] + 1e-6, step * 10)
    phase = np.searchsorted(edges, time, side="right")
    high = np.zeros_like(time)
    for k in range(len(edges) - 1):
        inside = (time >= edges[k]) & (time < edges[k] + 0.5 * (edges[k + 1] - edges[k]))
        high[inside] = 1.8
    return time, high, edges, phase


@pytest.mark.parametrize("first", [[4.4e-6, 4.1e-6], [3.6e-6, 3.9e-6]])
def test_settled_from_long_and_short_first_periods(first):
    time, clock, edges, _ = start_up_clock(first)
    start, final = waveform.settled_from(time, clock, 0.9)
    assert final == pytest.approx(4e-6, rel=1e-3)
    # the second period is 2.5% off, so settling starts with the third
    assert start == pytest.approx(edges[2], abs=20e-9)


def test_settled_from_already_settled():
    time, clock, edges, _ = start_up_clock([4.05e-6])
    start, _ = waveform.settled_from(time, clock, 0.9)
    assert start == pytest.approx(edges[0], abs=20e-9)


def test_settled_from_unsettled_fails():
    # the last period in the record is 5% longer than the ones before it
    time, clock, _, _ = start_up_clock([4e-6] * 6, settled_period=4.2e-6, count=2)
    with pytest.raises(waveform.MeasureError):
        waveform.settled_from(time, clock, 0.9)
    time, clock, _, _ = start_up_clock([], count=2)
    with pytest.raises(waveform.MeasureError):
        waveform.settled_from(time, clock, 0.9)


def test_first_rise():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(time > 6e-6, 1.8, 0.0)
    assert waveform.first_rise(time, signal, 0.9) == pytest.approx(6e-6, abs=20e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.first_rise(time, 0 * signal, 0.9)
    with pytest.raises(waveform.MeasureError):
        waveform.first_rise(time, 1.8 - signal, 0.9)


def test_settle_error_of_a_clock_that_starts_late():
    # settled 4 us periods, but the first edge comes 7 us after the settling time
    edges = 22e-6 + 4e-6 * np.arange(6)
    time = np.arange(0, edges[-1] + 1e-6, 1e-9)
    clock = np.zeros_like(time)
    for start in edges[:-1]:
        clock[(time >= start) & (time < start + 2e-6)] = 1.8
    error, final = settle_error_pct(time, clock, 0.9, wake=5e-6, after=10e-6)
    assert final == pytest.approx(4e-6, rel=1e-3)
    assert error == pytest.approx(75.0, abs=0.1)


# EDGES AND LOW TIME

def toggled(edges, end, dt=1e-9, high=1.8):
    """A signal that starts low and toggles at each of edges."""
    time = np.arange(0, end, dt)
    level = np.zeros_like(time)
    for k, edge in enumerate(edges):
        level = np.where(time >= edge, high if k % 2 == 0 else 0.0, level)
    return time, level


def test_clock_edges_in_time_order():
    time, clock = toggled([1e-6, 2.5e-6, 5e-6, 6e-6], 8e-6)
    rises, edges = clock_edges(time, clock, 0.9)
    assert np.allclose(rises, [1e-6, 5e-6], atol=2e-9)
    assert np.allclose(edges, [1e-6, 2.5e-6, 5e-6, 6e-6], atol=2e-9)


@pytest.mark.parametrize("edges, low", [([1e-6], 0.0), ([1e-6, 3e-6, 3.4e-6, 5e-6, 5.2e-6], 0.4e-6 + 0.2e-6),
                                        ([1e-6, 3e-6, 3.2e-6, 6e-6], 0.2e-6 + 2e-6)])
def test_low_time_after_the_first_rise(edges, low):
    time, signal = toggled(edges, 8e-6)
    first, found = time_low_after_rise(time, signal, 0.9)
    assert first == pytest.approx(1e-6, abs=2e-9)
    assert found == pytest.approx(low, abs=4e-9)


def test_low_time_of_a_signal_that_never_rises_fails():
    time, signal = toggled([], 8e-6)
    with pytest.raises(MeasureError):
        time_low_after_rise(time, signal, 0.9)
    with pytest.raises(MeasureError):
        time_low_after_rise(time, 1.8 - signal, 0.9)
