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


@pytest.mark.parametrize("untrimmed", [150.0, 190.0, 245.0, 250.0, 262.0, 330.0, 400.0])
def test_search_finds_nearest_code(untrimmed):
    measure = plant(untrimmed)
    code, freq, runs = find_code(measure)
    assert code == nearest(measure)
    assert abs(freq - TARGET_KHZ) < 0.5 * 0.0075 * TARGET_KHZ + 1e-9
    assert len(runs) <= 5


def test_search_survives_a_wrong_model():
    measure = plant(300.0, offset=0.15)
    code, _, _ = find_code(measure)
    assert code == nearest(measure)


@pytest.mark.parametrize("low_side_closer", [True, False])
def test_bracket_picks_closer_side_in_either_order(low_side_closer):
    table = {c: 260.0 - c for c in range(CODES)}
    table[9], table[10] = (250.4, 248.0) if low_side_closer else (252.0, 249.7)
    code, _, _ = find_code(table.__getitem__, target=250.0, start=9)
    assert code == (9 if low_side_closer else 10)


def test_target_outside_range_ends_at_a_rail():
    code, _, _ = find_code(plant(120.0))
    assert code == 0
    code, _, _ = find_code(plant(600.0))
    assert code == CODES - 1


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


# SEARCH RECORD

def search_tree(tmp_path, netlist_text, folder="run"):
    """A project root with an osc deck, a top level, a corner header and a netlist in a run folder."""
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "benches" / "osc.sp").write_text("* osc\n.include $ROOT/spice/top.spice\n.param code=97 t_wake=0.5u\n.end\n")
    (tmp_path / "spice" / "top.spice").write_text(".subckt top a\nr1 a 0 1k\n.ends\n")
    run = tmp_path / folder
    run.mkdir()
    (run / "header.spice").write_text("* tt\n.include /kit/models.spice\n.temp 27\n")
    (run / "cells.spice").write_text(netlist_text)
    return trim.Simulator(str(tmp_path), str(run / "header.spice"), str(run / "cells.spice"), str(run))


def test_search_key_reads_included_files_and_ignores_comments(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    one = search_tree(tmp_path, "* The cells of bench trim\n.subckt c a\nr1 a 0 2k\n.ends\n", "one")
    two = search_tree(tmp_path, "* The cells of bench glitch\n.subckt c a\nr1 a 0 2k\n.ends\n", "two")
    three = search_tree(tmp_path, "* The cells of bench wake\n.subckt c a\nr1 a 0 2.1k\n.ends\n", "three")
    assert trim.search_key(one) == trim.search_key(two)
    assert trim.search_key(one) != trim.search_key(three)
    before = trim.search_key(one)
    (tmp_path / "spice" / "top.spice").write_text(".subckt top a\nr1 a 0 1.5k\n.ends\n")
    assert trim.search_key(one) != before


def test_search_key_fails_on_a_missing_include(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    sim = search_tree(tmp_path, ".include missing.spice\n")
    with pytest.raises(trim.TrimError, match="missing.spice"):
        trim.search_key(sim)


def test_search_runs_once_and_the_record_is_read_back(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    sim = search_tree(tmp_path, ".subckt c a\n.ends\n")
    calls = []

    def frequency(code, vdd, temp):
        calls.append(code)
        return 250.5 * (trim.relative_resistance(97) / trim.relative_resistance(code)) * 1.1

    monkeypatch.setattr(sim, "frequency", frequency)
    first = trim.search(sim)
    count = len(calls)
    assert count >= 2 and first[0] > 97
    assert trim.search(sim) == first
    assert len(calls) == count


def test_garbled_search_record_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"code": 12, "freq_khz": 250.1, "runs": {"12": 250.1}}')
    with pytest.raises(trim.TrimError, match="default"):
        trim.read_record(str(path))
    path.write_text('{"code": 12, "runs": ')
    with pytest.raises(trim.TrimError, match="cannot be read"):
        trim.read_record(str(path))


def test_statements_join_continuations_and_ignore_what_ngspice_ignores():
    one = ["* cell", ".SUBCKT c a b", "R1 a b 1K", "+ m=1", ".ENDS c", ".end"]
    two = [".subckt c a b", "r1  a b 1k m=1", "", ".ends"]
    three = [".subckt c a b", "r1 a b 1k m=2", ".ends"]
    digest = lambda lines: trim.deck_digest(lines, "/kit").hexdigest()
    assert digest(one) == digest(two)
    assert digest(one) != digest(three)
