import pytest

from cell_bench import run_cell_deck, stand_in


def cell(extra=""):
    return stand_in("valid_ideal.spice", "nr_valid", extra)


def run_bench(tmp_path, cell_text):
    """Runs benches/valid_cell.sp on a stand-in cell and returns the figures it printed."""
    figures = run_cell_deck(tmp_path, "valid_cell.sp", cell_text)
    return {name: values[0] for name, values in figures.items()}


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("ideal"), cell())


def test_release_and_fall_back_of_the_ideal_cell(ideal):
    assert ideal["release_mv"] == pytest.approx(40, abs=1)
    assert ideal["fall_mv"] == pytest.approx(10, abs=1)
    assert ideal["hysteresis_mv"] == pytest.approx(30, abs=1)


def test_currents_of_the_ideal_cell(ideal):
    assert ideal["held_ua"] == pytest.approx(1.01, rel=0.02)
    assert ideal["released_na"] == pytest.approx(19010, rel=0.02)
    assert ideal["ipd_na"] == pytest.approx(10, rel=0.02)


def test_held_copies_of_the_ideal_cell_stay_low(ideal):
    assert ideal["porb_held_v"] < 0.01
    assert ideal["down_held_v"] < 0.01


def test_cell_that_ignores_porb_is_seen(tmp_path):
    figures = run_bench(tmp_path, cell().replace("swporb porok run PORB VSS on",
                                                 "swporb porok run VDD VSS on"))
    assert figures["porb_held_v"] == pytest.approx(1.8, abs=0.01)


def test_cell_that_never_releases_prints_no_release(tmp_path):
    figures = run_bench(tmp_path, cell().replace("swabove VDD porok", "swabove VSS porok"))
    for name in ("release_mv", "fall_mv", "hysteresis_mv"):
        assert name not in figures


def test_missing_cell_prints_no_figure(tmp_path):
    assert run_bench(tmp_path, "* no cell\n") == {}
