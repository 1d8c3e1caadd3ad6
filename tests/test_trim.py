import math

import pytest

from nonaramp import trim
from nonaramp.trim import TrimError, find_code, parse_figures, relative_resistance, spread_pct


def plant(untrimmed_khz, offset=0.0):
    """Frequency against code for a part that runs at untrimmed_khz at the default code."""
    scale = untrimmed_khz * relative_resistance(44)
    return lambda code: scale / (relative_resistance(code) + offset)


def nearest(measure, target=250.0):
    return min(range(128), key=lambda c: abs(measure(c) - target))


@pytest.mark.parametrize("untrimmed", [190.0, 245.0, 250.0, 262.0, 330.0])
def test_search_finds_nearest_code(untrimmed):
    measure = plant(untrimmed)
    code, freq, runs = find_code(measure)
    assert code == nearest(measure)
    assert abs(freq - 250.0) < 0.5 * 0.0072 * 250 + 1e-9
    assert len(runs) <= 5


def test_search_survives_a_wrong_model():
    measure = plant(300.0, offset=0.15)
    code, _, _ = find_code(measure)
    assert code == nearest(measure)


@pytest.mark.parametrize("low_side_closer", [True, False])
def test_bracket_picks_closer_side_in_either_order(low_side_closer):
    table = {c: 260.0 - c for c in range(128)}
    table[9], table[10] = (250.4, 248.0) if low_side_closer else (252.0, 249.7)
    code, _, _ = find_code(table.__getitem__, start=9)
    assert code == (9 if low_side_closer else 10)


def test_target_outside_range_ends_at_a_rail():
    code, _, _ = find_code(plant(120.0))
    assert code == 0
    code, _, _ = find_code(plant(600.0))
    assert code == 127


def test_missing_frequency_fails():
    with pytest.raises(TrimError):
        find_code(lambda code: math.nan)
    with pytest.raises(TrimError):
        find_code(lambda code: None)


def test_search_is_bounded():
    calls = []
    with pytest.raises(TrimError):
        find_code(lambda code: calls.append(code) or 250.0 + (10 if len(calls) % 2 else -10), max_runs=4)
    assert len(calls) == 4


def test_parse_figures_and_spread():
    figures = parse_figures("noise\nfreq_khz = 2.5013e+02\n  duty_pct = 50.1\nbad = x\n")
    assert figures == {"freq_khz": pytest.approx(250.13), "duty_pct": 50.1}
    assert spread_pct([249.0, 251.0, 250.0], 250.0) == pytest.approx(0.8)


def test_main_refuses_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main() == 2


def test_deck_text_sets_code_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.include models.spice\n.temp -40\n.param vdd=1.62\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "osc.sp").write_text("* title\n.include $ROOT/spice/top.spice\n.param code=44 t_wake=0.5u\n.end\n")
    sim = trim.Simulator(str(tmp_path), str(header), "cells.spice", str(tmp_path))
    text = sim.deck_text("osc", 97, 1.8, 27)
    assert ".param code=97 t_wake=0.5u" in text
    assert f".include {tmp_path}/spice/top.spice" in text
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".temp -40" not in text and "vdd=1.62" not in text
    assert text.index(".include models.spice") < text.index(".include cells.spice")


def test_trimmed_run_refuses_missing_environment(monkeypatch):
    from nonaramp import trimmed
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trimmed.main(["trimmed", "glitch"]) == 1
    assert trimmed.main(["trimmed", "nothing"]) == 2
