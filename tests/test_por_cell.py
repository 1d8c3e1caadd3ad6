import pytest

from cell_bench import run_cell_deck, stand_in

RAMP_FIGURES = [("rise_trip_v", "rise_trip_fast_v", "rise_trip_slow_v"),
                ("fall_trip_v", "fall_trip_fast_v", "fall_trip_slow_v"),
                ("hysteresis_mv", "hysteresis_fast_mv", "hysteresis_slow_mv"),
                ("glitch_max_v", "glitch_fast_v", "glitch_slow_v")]


def cell(extra=""):
    return stand_in("por_ideal.spice", "nr_por", extra)


def run_bench(tmp_path, cell_text):
    """Runs benches/por_cell.sp on a stand-in cell and returns each figure's printed values."""
    figures = run_cell_deck(tmp_path, "por_cell.sp", cell_text, ["por_load_models.spice"])
    # each ramp's figures, the 1 us ramp first, under the name they share
    for name, fast, slow in RAMP_FIGURES:
        if fast in figures or slow in figures:
            figures[name] = figures.get(fast, []) + figures.get(slow, [])
    return figures


# Switches that tie RESETB to VDD while VDD lies between two levels
def window(low, high):
    return (f"swlow VDD mid VDD VSS low\nswhigh mid RESETB far VSS high\n"
            f"efar far VSS vol='2 - V(VDD)'\n"
            f".model low sw vt={low} vh=0 ron=1 roff=1e12\n"
            f".model high sw vt={2 - high} vh=0 ron=1 roff=1e12")


# Switch that ties RESETB to VDD between two times of the 1 us run
def pulse(start, stop):
    return (f"vpulse when VSS pwl(0 0 {start} 0 {start + 1e-9} 1 {stop} 1 {stop + 1e-9} 0)\n"
            f"swpulse VDD RESETB when VSS shot\n.model shot sw vt=0.5 vh=0 ron=1 roff=1e12")


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("ideal"), cell())


def test_trips_of_the_ideal_cell(ideal):
    assert ideal["rise_trip_v"] == pytest.approx([1.45, 1.45], abs=0.01)
    assert ideal["fall_trip_v"] == pytest.approx([1.35, 1.35], abs=0.01)
    assert ideal["hysteresis_mv"] == pytest.approx([100, 100], abs=10)
    assert max(ideal["glitch_max_v"]) < 0.01


def test_currents_and_release_of_the_ideal_cell(ideal):
    assert ideal["idd_ua"] == pytest.approx([19.01], rel=0.02)
    assert ideal["ipd_na"] == pytest.approx([10.0], rel=0.02)
    assert ideal["release_us"] == pytest.approx([0.694], abs=0.02)
    assert ideal["held_max_v"][0] < 0.01


def test_glitch_on_the_way_up_is_the_worst(tmp_path):
    # 1.8 V/us: the pulse at 0.5 to 0.6 us reaches 1.08 V, before any trip
    figures = run_bench(tmp_path, cell(pulse(0.5e-6, 0.6e-6)))
    assert figures["glitch_max_v"][0] == pytest.approx(1.08, abs=0.02)


def test_glitch_on_the_way_down_is_the_worst(tmp_path):
    # Down ramp from 21 us: at 21.5 to 21.6 us VDD is 0.9 to 0.72 V, after the falling trip
    figures = run_bench(tmp_path, cell(pulse(21.5e-6, 21.6e-6)))
    assert figures["glitch_max_v"][0] == pytest.approx(0.9, abs=0.02)


@pytest.mark.parametrize("low, high, worst", [(0.5, 0.7, 0.6), (1.1, 1.2, 1.15)])
def test_held_copy_that_stays_released_is_the_worst(tmp_path, low, high, worst):
    figures = run_bench(tmp_path, cell(window(low, high)))
    assert figures["held_max_v"] == pytest.approx([worst], abs=0.01)
    assert figures["glitch_max_v"] == pytest.approx([high, high], abs=0.02)


def test_cell_that_never_releases_prints_no_trip(tmp_path):
    figures = run_bench(tmp_path, cell().replace("swtrip VDD top", "swtrip VSS top"))
    for name in ("rise_trip_v", "fall_trip_v", "hysteresis_mv", "release_us"):
        assert name not in figures


def test_missing_cell_prints_no_figure(tmp_path):
    figures = run_bench(tmp_path, "* no cell\n")
    assert figures == {}
