import math

import pytest

from nonaramp import trim
from nonaramp.trim import (CODES, DEFAULT_CODE, TARGET_KHZ, TrimError, find_code, parse_figures, predict_code,
                           relative_resistance, spread_pct)


def plant(untrimmed_khz, offset=0.0):
    """Frequency against code for a part that runs at untrimmed_khz at the default code."""
    scale = untrimmed_khz * relative_resistance(DEFAULT_CODE)
    return lambda code: scale / (relative_resistance(code) + offset)


def nearest(measure, target=TARGET_KHZ):
    return min(range(CODES), key=lambda c: abs(measure(c) - target))


def test_code_range_and_step():
    assert CODES == 256 and DEFAULT_CODE == 97
    assert TARGET_KHZ == pytest.approx(250.5)
    assert relative_resistance(DEFAULT_CODE) == pytest.approx(1.0)
    assert relative_resistance(0) == pytest.approx(134 / 231)
    assert relative_resistance(255) == pytest.approx(389 / 231)
    steps = [relative_resistance(c + 1) - relative_resistance(c) for c in range(255)]
    assert min(steps) == pytest.approx(max(steps)) == pytest.approx(1 / 231)
    assert 100 * steps[0] / relative_resistance(0) < 0.75


@pytest.mark.parametrize("freq, code", [(250.0, 97), (260.0, 106), (240.0, 88), (500.0, 255), (100.0, 0)])
def test_predicted_code_moves_the_right_way(freq, code):
    assert predict_code(DEFAULT_CODE, freq, 250.0) == code


def current_map_of(measure, calls=None):
    """DC map of a plant: the clock follows the reference current, so the current is the frequency."""
    def current_map(first, last):
        if calls is not None:
            calls.append((first, last))
        return {c: measure(c) * 1e-8 for c in range(first, last + 1)}
    return current_map


def search(measure, **options):
    return find_code(measure, current_map_of(measure), **options)


@pytest.mark.parametrize("untrimmed", [150.0, 190.0, 245.0, 250.0, 262.0, 330.0, 400.0])
def test_search_finds_nearest_code(untrimmed):
    measure = plant(untrimmed)
    code, freq, runs = search(measure)
    assert code == nearest(measure)
    assert abs(freq - TARGET_KHZ) < 0.5 * 0.0075 * TARGET_KHZ + 1e-9
    assert DEFAULT_CODE in runs and len(runs) <= 3


def test_search_survives_a_wrong_model():
    measure = plant(300.0, offset=0.15)
    code, _, _ = search(measure)
    assert code == nearest(measure)


def test_map_carries_an_uneven_step():
    # A carry step three times the others, where the R_hp model alone would pick the wrong side
    table = {c: 300.0 - 0.5 * c - (1.0 if c >= 100 else 0.0) for c in range(CODES)}
    code, _, runs = search(table.__getitem__, target=249.7)
    assert code == nearest(table.__getitem__, 249.7) == 100
    assert len(runs) <= 3


def test_map_is_read_around_each_code_it_leaves():
    measure = plant(262.0)
    calls = []
    code, _, _ = find_code(measure, current_map_of(measure, calls))
    assert calls and all(first <= code <= last for first, last in calls[-1:])
    assert all(last - first <= 2 * trim.MAP_WINDOW for first, last in calls)


@pytest.mark.parametrize("low_side_closer", [True, False])
def test_disagreeing_map_takes_the_closer_measured_code_in_either_order(low_side_closer):
    # The map points from code 9 to 10 and back, so the measured code nearer the target wins,
    # whichever it is.
    table = {c: 260.0 - c for c in range(CODES)}
    table[9], table[10] = (250.2, 249.6) if low_side_closer else (250.4, 249.8)
    currents = {c: 1.0 - 0.01 * c for c in range(CODES)}
    currents[9], currents[10] = 1.0, 0.9988
    current_map = lambda first, last: {c: currents[c] for c in range(first, last + 1)}
    code, _, runs = find_code(table.__getitem__, current_map, target=250.0, start=9)
    assert code == (9 if low_side_closer else 10)
    assert set(runs) == {9, 10}


def test_target_outside_range_ends_at_a_rail():
    code, _, _ = search(plant(120.0))
    assert code == 0
    code, _, _ = search(plant(600.0))
    assert code == CODES - 1


def test_missing_frequency_fails():
    current_map = current_map_of(plant(250.0))
    with pytest.raises(TrimError):
        find_code(lambda code: math.nan, current_map)
    with pytest.raises(TrimError):
        find_code(lambda code: None, current_map)


@pytest.mark.parametrize("untrimmed", [150.0, 200.0, 330.0, 400.0])
def test_far_start_jumps_through_r_hp(untrimmed):
    # from the default code a target many codes away is reached without walking the map
    measure = plant(untrimmed)
    code, _, runs = search(measure)
    assert code == nearest(measure)
    assert len(runs) <= 3


@pytest.mark.parametrize("offset", [-2, 0, 2])
def test_good_start_needs_one_or_two_transients(offset):
    measure = plant(262.0)
    best = nearest(measure)
    code, _, runs = search(measure, start=best + offset)
    assert code == best
    assert len(runs) == (1 if offset == 0 else 2)


def test_predicted_frequency_from_current_capacitance_and_swing():
    # 2.5577 uA of map current (2.4912 uA on the ramp) into 5.2391 pF plus the 0.25 pF load
    # over 0.89778 V, with 23 ns of delay on each turn: 3.9563 us of ramps and 46 ns of delays
    assert trim.predicted_khz(2.4912e-6 / 0.974, 5.2391e-12, 0.89778) == pytest.approx(249.84, abs=0.02)
    # twice the current, close to twice the frequency; twice the swing, about half
    assert trim.predicted_khz(2 * 2.4912e-6 / 0.974, 5.2391e-12, 0.89778) == pytest.approx(494.0, abs=0.5)
    assert trim.predicted_khz(2.4912e-6 / 0.974, 5.2391e-12, 2 * 0.89778) == pytest.approx(125.6, abs=0.2)


class MapSimulator:
    """A DC map and clock for first_code and search."""

    def __init__(self, scale, capacitance=5.2391e-12, swing=0.89778, broken=None):
        self.scale, self.capacitance, self.swing, self.broken = scale, capacitance, swing, broken
        self.transients = []

    def reference_map(self, first, last):
        currents = {c: self.scale * 2.4912e-6 * trim.relative_resistance(108) / trim.relative_resistance(c)
                    for c in range(first, last + 1)}
        if self.broken == "current":
            currents[DEFAULT_CODE] = 0.0
        return currents, (0.0 if self.broken == "capacitance" else self.capacitance), self.swing

    def current_map(self, first, last):
        return self.reference_map(first, last)[0]

    def frequency(self, code, vdd, temp, fsel=None):
        self.transients.append((code, fsel))
        return trim.predicted_khz(self.current_map(code, code)[code], self.capacitance, self.swing) * 1.002


@pytest.mark.parametrize("scale", [1.0, 0.85, 1.25])
def test_search_starts_from_the_map_and_runs_with_fsel_low(scale):
    sim = MapSimulator(scale)
    found, _, runs = trim.search(sim)
    transients = list(sim.transients)
    assert len(transients) <= 2 and all(fsel == 0 for _, fsel in transients)
    assert found == nearest(lambda c: sim.frequency(c, 1.8, 27))
    assert trim.first_code(sim)[0] in runs


@pytest.mark.parametrize("broken", ["current", "capacitance"])
def test_first_code_refuses_an_empty_map(broken):
    with pytest.raises(TrimError, match="no prediction"):
        trim.first_code(MapSimulator(1.0, broken=broken))


@pytest.mark.parametrize("broken", ["missing", "zero", "nan"])
def test_incomplete_current_map_fails(broken):
    measure = plant(262.0)

    def current_map(first, last):
        values = {c: 1e-6 for c in range(first, last + 1)}
        if broken == "missing":
            del values[last]
        else:
            values[first] = 0.0 if broken == "zero" else math.nan
        return values

    with pytest.raises(TrimError, match="map"):
        find_code(measure, current_map)


def test_search_is_bounded():
    calls = []
    flat = lambda first, last: {c: 1.0 - 0.001 * c for c in range(first, last + 1)}
    with pytest.raises(TrimError):
        find_code(lambda code: calls.append(code) or 250.0 + (30 if len(calls) % 2 else -30), flat,
                  max_runs=4)
    assert len(calls) == 4


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_carrier_reads_fsel(text, value):
    assert trim.carrier(text) == value


@pytest.mark.parametrize("text", ["0.5", "2", "high", ""])
def test_carrier_refuses_anything_else(text):
    with pytest.raises(ValueError):
        trim.carrier(text)


def test_parse_figures_and_spread():
    figures = parse_figures("noise\nfreq_khz = 2.5013e+02\n  duty_pct = 50.1\nbad = x\n")
    assert figures == {"freq_khz": pytest.approx(250.13), "duty_pct": 50.1}
    assert spread_pct([249.0, 251.0, 250.0], 250.0) == pytest.approx(0.8)


def test_main_refuses_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main() == 2


def test_deck_text_sets_code_supply_temperature_and_carrier(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.include models.spice\n.temp -40\n.param vdd=1.62\n.param fsel=1\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "osc.sp").write_text("* title\n.include $ROOT/spice/top.spice\n.param code=44 t_wake=0.5u\n.end\n")
    sim = trim.Simulator(str(tmp_path), str(header), "cells.spice", str(tmp_path), fsel=1)
    text = sim.deck_text("osc", 97, 1.8, 27)
    assert ".param fsel=1" in text
    slow = sim.deck_text("osc", 97, 1.8, 27, {"fsel": 0, "t_stop": 16e-6})
    assert ".param fsel=1" not in slow
    # the run's parameters come after the deck's own defaults, where ngspice takes them
    assert slow.index(".param code=97 t_wake=0.5u") < slow.index(".param fsel=0") < slow.index(".end")
    assert ".param t_stop=1.6e-05" in slow
    assert ".param code=97 t_wake=0.5u" in text
    assert f".include {tmp_path}/spice/top.spice" in text
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".temp -40" not in text and "vdd=1.62" not in text
    assert text.index(".include models.spice") < text.index(".include cells.spice")


@pytest.mark.parametrize("fsel", [0, 1])
def test_trimmed_searches_with_fsel_low_and_prints_the_carrier(monkeypatch, tmp_path, capsys, fsel):
    searched = []
    monkeypatch.setattr(trim, "search", lambda sim: searched.append(sim) or (61, 250.4, {97: 211.3, 61: 250.4}))
    env = {"root": str(tmp_path), "header": str(tmp_path / "header.spice"), "netlist": "cells.spice",
           "folder": str(tmp_path), "fsel": fsel}
    (tmp_path / "header.spice").write_text("* corner\n")
    sim, code = trim.trimmed(env)
    assert code == 61 and searched == [sim] and sim.fsel == fsel
    assert capsys.readouterr().out.splitlines() == ["code = 61", f"fsel = {fsel}"]


def test_trimmed_fails_when_the_search_fails(monkeypatch, tmp_path):
    def failing(sim):
        raise TrimError("no code settles")

    monkeypatch.setattr(trim, "search", failing)
    (tmp_path / "header.spice").write_text("* corner\n")
    env = {"root": str(tmp_path), "header": str(tmp_path / "header.spice"), "netlist": "cells.spice",
           "folder": str(tmp_path), "fsel": 0}
    with pytest.raises(TrimError):
        trim.trimmed(env)


def test_trimmed_run_refuses_missing_environment(monkeypatch):
    from nonaramp import trimmed
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trimmed.main(["trimmed", "glitch"]) == 1
    assert trimmed.main(["trimmed", "nothing"]) == 2


def loop_figures(pm, ratio, gain=90.0, ugf=200.0):
    return {"pm_deg": pm, "node_pole_over_ugf": ratio, "dc_gain_db": gain, "ugf_khz": ugf}


@pytest.mark.parametrize("order", [(0, 255, 120), (120, 255, 0), (255, 0, 120)])
def test_worst_loop_takes_each_worst_in_any_order(order):
    from nonaramp.trimmed import worst_loop
    table = {0: loop_figures(85.0, 40.0, 88.0, 180.0), 255: loop_figures(72.0, 3.5, 91.0, 230.0),
             120: loop_figures(80.0, 9.0, 85.0, 210.0)}
    worst = worst_loop({code: table[code] for code in order})
    assert worst == {"pm_deg": 72.0, "node_pole_over_ugf": 3.5, "dc_gain_db": 85.0, "ugf_khz": 230.0}


def test_failed_margin_is_kept_as_the_worst():
    from nonaramp.trimmed import worst_loop
    assert worst_loop({0: loop_figures(-999.0, -1.0), 255: loop_figures(70.0, 4.0)})["pm_deg"] == -999.0


def test_loop_run_without_a_figure_fails():
    from nonaramp.trimmed import loop_at_codes

    class Deck:
        def run(self, bench, code, vdd, temp):
            figures = loop_figures(70.0, 4.0)
            if code == 255:
                del figures["node_pole_over_ugf"]
            return figures

    assert set(loop_at_codes(Deck(), (0, 97), 1.8, 27)) == {0, 97}
    with pytest.raises(TrimError):
        loop_at_codes(Deck(), (0, 255, 97), 1.8, 27)


def test_trimmed_iref_loop_refuses_missing_environment(monkeypatch):
    from nonaramp import trimmed
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trimmed.main(["trimmed", "iref_loop"]) == 1


