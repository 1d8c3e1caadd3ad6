import csv
import math
import os

import numpy as np
import pytest

from nonaramp import datasheet_plots, sweeps
from nonaramp.datasheet_plots import PlotError, harmonics_dbc, read_rows, row_limits
from nonaramp.sweeps import (SweepError, point_name, read_curve, scaled_curve, temperature_drift_pct,
                             tracking_error_pct, worst_error_pct)
from nonaramp.trim import TrimError
from nonaramp.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def rows_at(vdd, table):
    return [{"vdd": vdd, "temp": temp, "freq_khz": freq} for temp, freq in table]


# SWEEP FIGURES

def test_point_names():
    assert point_name(1.8, -40) == "slow_freq_1v80_m40c_khz"
    assert point_name(1.62, 85, 0) == "slow_freq_1v62_85c_khz"
    assert point_name(1.98, 27, 1) == "fast_freq_1v98_27c_khz"


@pytest.mark.parametrize("reverse", [False, True])
def test_drift_is_spread_over_the_27c_point_at_one_supply(reverse):
    rows = rows_at(1.8, [(-40, 249.0), (27, 250.0), (85, 252.0)]) + rows_at(1.62, [(-40, 200.0), (85, 300.0)])
    if reverse:
        rows.reverse()
    assert temperature_drift_pct(rows) == pytest.approx(1.2)
    assert temperature_drift_pct(rows, vdd=1.62, reference_temp=-40) == pytest.approx(50.0)


def test_drift_needs_the_reference_point():
    with pytest.raises(SweepError):
        temperature_drift_pct(rows_at(1.8, [(-40, 249.0), (85, 252.0)]))
    with pytest.raises(SweepError):
        temperature_drift_pct(rows_at(1.62, [(-40, 249.0), (27, 250.0)]))


@pytest.mark.parametrize("freqs, worst", [([249.0, 252.5], 1.0), ([252.5, 249.0], 1.0),
                                          ([247.5, 251.0], -1.0), ([251.0, 247.5], -1.0)])
def test_worst_error_keeps_its_sign_in_either_order(freqs, worst):
    assert worst_error_pct(freqs) == pytest.approx(worst)


def test_worst_error_of_nothing_fails():
    with pytest.raises(SweepError):
        worst_error_pct([])


# TRIMSTEP CURVE

def write_curve(path, codes, currents):
    np.savetxt(path, np.column_stack([codes, currents]))
    return str(path)


def test_curve_scales_as_the_current(tmp_path):
    codes = np.arange(256.0)
    currents = -2.6e-6 * 231 / (134 + codes)  # into the bench source, so negative
    found_codes, found = read_curve(write_curve(tmp_path / "iref.txt", codes, currents))
    assert found_codes == list(range(256))
    assert found[97] == pytest.approx(2.6)
    curve = scaled_curve(found_codes, found, 97, 250.0)
    assert curve[97]["freq_khz"] == pytest.approx(250.0)
    assert curve[0]["freq_khz"] == pytest.approx(250.0 * 231 / 134)
    assert curve[255]["freq_khz"] == pytest.approx(250.0 * 231 / 389)


def test_curve_with_a_missing_code_fails(tmp_path):
    codes = np.delete(np.arange(256.0), 40)
    with pytest.raises(SweepError):
        read_curve(write_curve(tmp_path / "iref.txt", codes, np.full(255, 2e-6)))


def test_curve_that_changes_sign_fails(tmp_path):
    currents = np.full(256, 2e-6)
    currents[200] = -1e-9
    with pytest.raises(SweepError):
        read_curve(write_curve(tmp_path / "iref.txt", np.arange(256.0), currents))


def test_garbled_curve_fails(tmp_path):
    path = tmp_path / "iref.txt"
    path.write_text("0 2e-6\n1 x\n2 2e-6\n")
    with pytest.raises(MeasureError):
        read_curve(str(path))
    with pytest.raises(MeasureError):
        read_curve(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("reverse", [False, True])
def test_tracking_error_takes_the_largest_either_way(reverse):
    curve = [{"code": 0, "freq_khz": 400.0}, {"code": 97, "freq_khz": 250.0}, {"code": 255, "freq_khz": 150.0}]
    rows = [{"code": 0, "freq_khz": 402.0}, {"code": 97, "freq_khz": 250.0}, {"code": 255, "freq_khz": 148.8}]
    if reverse:
        rows.reverse()
    assert tracking_error_pct(rows, curve) == pytest.approx(-0.8)


def test_tracking_error_needs_every_code():
    with pytest.raises(SweepError):
        tracking_error_pct([{"code": 5, "freq_khz": 250.0}], [{"code": 97, "freq_khz": 250.0}])


# COMMAND BENCH

class FakeSimulator:
    """Frequency that rises 0.01% a kelvin and 1% a volt from 250 kHz at 27 C and 1.8 V with
    FSEL low. With FSEL high it is 1.99 times as high and moves twice as much with temperature."""

    def __init__(self, root, header, netlist, folder, fail_at=None, drop=None):
        self.folder, self.fail_at, self.drop = folder, fail_at, drop
        self.runs = []

    def run(self, bench, code, vdd, temp, params=None):
        fsel = (params or {}).get("fsel", 0)
        self.runs.append((bench, code, vdd, temp, fsel))
        if (vdd, temp, fsel) == self.fail_at:
            raise TrimError("ngspice failed")
        freq = 250.0 * (1 + 1e-4 * (1 + fsel) * (temp - 27)) * (1 + 0.01 * (vdd - 1.8)) * (1 + 0.99 * fsel)
        figures = {"freq_khz": freq, "duty_pct": 50.0, "pp_ratio": 0.5, "idd_ua": 53.0}
        figures.pop(self.drop, None)
        return figures


def bench_environment(monkeypatch, tmp_path, **fake):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setattr(sweeps, "corner_environment",
                        lambda: {"root": ".", "header": "h", "netlist": "n", "folder": str(tmp_path), "fsel": 0})
    monkeypatch.setattr(sweeps, "simulator",
                        lambda env: FakeSimulator(env["root"], env["header"], env["netlist"], env["folder"], **fake))
    monkeypatch.setattr(sweeps, "search", lambda sim: (61, 250.06, {97: 211.35, 61: 250.06}))


def test_temperature_bench_writes_every_point_in_both_modes(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    assert sweeps.main(["sweeps", "temperature"]) == 0
    with open(tmp_path / sweeps.TEMPERATURE_CSV) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 30
    assert {row["corner"] for row in rows} == {"ss_cold"} and {row["code"] for row in rows} == {"61"}
    assert sorted(row["fsel"] for row in rows) == ["0"] * 15 + ["1"] * 15
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["code"] == "61"
    assert float(printed["slow_freq_1v80_m40c_khz"]) == pytest.approx(250.0 * (1 - 67e-4), abs=1e-3)
    assert float(printed["fast_freq_1v80_m40c_khz"]) == pytest.approx(497.5 * (1 - 134e-4), abs=1e-3)
    assert float(printed["slow_drift_pct"]) == pytest.approx(125e-4 * 100, rel=1e-3)
    assert float(printed["fast_drift_pct"]) == pytest.approx(250e-4 * 100, rel=1e-3)
    assert float(printed["slow_worst_error_pct"]) == pytest.approx(100 * (0.9933 * 0.9982 - 1), abs=1e-3)
    # against 500 kHz: 0.5% low at 27 C and 1.8 V, and lowest at -40 C and 1.62 V
    assert float(printed["fast_worst_error_pct"]) == pytest.approx(100 * (0.995 * 0.9866 * 0.9982 - 1), abs=1e-3)


@pytest.mark.parametrize("fsel", [0, 1])
def test_temperature_bench_fails_on_a_failed_run(monkeypatch, tmp_path, capsys, fsel):
    bench_environment(monkeypatch, tmp_path, fail_at=(1.62, 85, fsel))
    assert sweeps.main(["sweeps", "temperature"]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_temperature_bench_fails_on_a_missing_figure(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path, drop="idd_ua")
    assert sweeps.main(["sweeps", "temperature"]) == 1


def test_codes_bench_marks_the_trimmed_code(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    codes = list(range(256))
    currents = [2.6 * 231 / (134 + code) for code in codes]
    monkeypatch.setattr(sweeps, "trimstep_currents", lambda sim, folder: (codes, currents))
    assert sweeps.main(["sweeps", "codes"]) == 0
    with open(tmp_path / sweeps.CODES_CSV) as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == sorted({*sweeps.SWEPT_CODES, 61})
    assert [row["code"] for row in rows if row["trimmed"] == "1"] == ["61"]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # every osc run reads 250 kHz here, so code 255 sits furthest from the curve, 389/231 above it
    assert float(printed["tracking_err_pct"]) == pytest.approx(100 * (389 / 231 - 1), abs=1e-3)
    assert float(printed["range_ratio"]) == pytest.approx(1.0)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert sweeps.main(["sweeps", "codes"]) == 1
    assert sweeps.main(["sweeps", "nokit"]) == 2


# PLOT INPUTS

def test_rows_read_as_numbers():
    rows = read_rows(case("sweep_temperature.csv"), sweeps.TEMPERATURE_COLUMNS)
    assert len(rows) == 10
    assert rows[2]["process"] == "ss" and rows[2]["temp"] == 85.0 and rows[2]["freq_khz"] == 248.22
    assert rows[2]["fsel"] == 0.0 and rows[7]["fsel"] == 1.0


@pytest.mark.parametrize("name, columns", [("sweep_temperature_garbled.csv", sweeps.TEMPERATURE_COLUMNS),
                                           ("sweep_codes_no_trimmed.csv", sweeps.CODE_COLUMNS),
                                           ("no_such_file.csv", sweeps.TEMPERATURE_COLUMNS)])
def test_bad_rows_fail(name, columns):
    with pytest.raises(PlotError):
        read_rows(case(name), columns)


def test_header_alone_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text(",".join(sweeps.CURVE_COLUMNS) + "\n")
    with pytest.raises(PlotError):
        read_rows(str(path), sweeps.CURVE_COLUMNS)


def test_limits_of_the_trimmed_frequency():
    assert row_limits("freq_trimmed") == (242.5, 257.5)
    assert row_limits(*datasheet_plots.TRIMMED_ROWS[1]) == (485.0, 515.0)
    with pytest.raises(PlotError):
        row_limits("no_such_row")
    with pytest.raises(PlotError):
        row_limits("freq_trimmed", case("no_such_file.toml"))


# SPECTRUM

@pytest.mark.parametrize("reverse", [False, True])
def test_harmonics_against_their_own_fundamental(reverse):
    rows = read_rows(case("spectrum_square_triangle.csv"), datasheet_plots.SPECTRUM_COLUMNS)
    if reverse:
        rows.reverse()
    slow = [row for row in rows if row["mode"] == "slow"]
    tri = harmonics_dbc(slow, "tri_v")
    clk = harmonics_dbc(slow, "clk_v")
    assert [n for n, _, _ in tri] == list(range(1, 8))
    assert tri[0][2] == pytest.approx(0.0)
    assert tri[2][2] == pytest.approx(-20 * math.log10(9), abs=1e-3)
    assert clk[2][2] == pytest.approx(-20 * math.log10(3), abs=1e-3)
    assert tri[1][2] == datasheet_plots.FLOOR_DBC
    assert tri[4][1] == pytest.approx(1.25e6)
    fast = harmonics_dbc([row for row in rows if row["mode"] == "fast"], "tri_v")
    assert fast[4][1] == pytest.approx(2.5e6)


def test_harmonics_of_both_modes_together_fail():
    rows = read_rows(case("spectrum_square_triangle.csv"), datasheet_plots.SPECTRUM_COLUMNS)
    with pytest.raises(PlotError):
        harmonics_dbc(rows, "tri_v")


def test_spectrum_without_fundamental_or_with_negative_amplitude_fails():
    rows = [{"harmonic": 1.0, "freq_hz": 250e3, "tri_v": 0.0}, {"harmonic": 3.0, "freq_hz": 750e3, "tri_v": 0.04}]
    with pytest.raises(PlotError):
        harmonics_dbc(rows, "tri_v")
    rows[0]["tri_v"], rows[1]["tri_v"] = 0.36, -0.04
    with pytest.raises(PlotError):
        harmonics_dbc(rows, "tri_v")


def test_decibels_of_a_one_volt_peak():
    assert datasheet_plots.decibels_volt(1.0) == pytest.approx(-3.0103, abs=1e-4)


# PLOTS

@pytest.mark.parametrize("kind, name", [("temperature", "sweep_temperature_slow_only.csv"),
                                        ("spectrum", "spectrum_slow_only.csv")])
def test_plot_without_the_fast_mode_fails(tmp_path, capsys, kind, name):
    output = str(tmp_path / "plot.png")
    assert datasheet_plots.main(["plots", kind, output, "case", case(name)]) == 1
    assert "fast carrier" in capsys.readouterr().err
    assert not os.path.exists(output)


def test_plots_are_written(tmp_path):
    output = str(tmp_path / "temperature.png")
    assert datasheet_plots.main(["plots", "temperature", output, "case", case("sweep_temperature.csv")]) == 0
    assert os.path.getsize(output) > 1000
    output = str(tmp_path / "spectrum.png")
    assert datasheet_plots.main(["plots", "spectrum", output, "case", case("spectrum_square_triangle.csv")]) == 0
    assert os.path.getsize(output) > 1000


def test_plot_of_bad_data_fails(tmp_path, capsys):
    output = str(tmp_path / "temperature.png")
    assert datasheet_plots.main(["plots", "temperature", output, "case", case("sweep_temperature_garbled.csv")]) == 1
    assert "freq_khz" in capsys.readouterr().err
    assert not os.path.exists(output)
    assert datasheet_plots.main(["plots", "codes", output, "case", case("sweep_temperature.csv")]) == 2
