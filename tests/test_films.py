import pytest

from nonaramp import films, trim_crossed
from nonaramp.films import GENERIC_PO, HEAD, HIGH_PO, FilmError, cross, crossed_header, film_lines

# Lines typed in the form of the kit's continuous/parameters_res_high.spice
PARAMETERS = """* resistor parameters
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*45.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_poly_head_res = {1.0+corner_factor*0.125} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rp1 = {48.2+corner_factor*7.399999999999999} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rnw = {1700.0+corner_factor*460.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.0375,1)
"""


def value(text, name):
    """The value written for name, or None where the kit's corner expression is left."""
    lines = [line for line in text.splitlines() if line.startswith(f".param {name} ")]
    assert len(lines) == 1
    expression = lines[0].split("{")[1].split("}")[0]
    return None if "corner_factor" in expression else float(expression)


# The same films in the form of the kit's parameters_res_low.spice
LOW = """.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*-48.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_poly_head_res = {1.0+corner_factor*-0.125} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rp1 = {48.2+corner_factor*-6.100000000000001} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
"""


def test_film_lines_read_nominal_shift_and_sigma():
    found = film_lines(PARAMETERS)
    assert found[HIGH_PO][1:] == (325.0, 45.0, 0.035)
    assert found[HEAD][1:] == (1.0, 0.125, 0.025)
    assert found[GENERIC_PO][1:] == pytest.approx((48.2, 7.4, 0.025))


def test_full_corner_factors_in_both_directions():
    slow = films.corner_factors(PARAMETERS, LOW, slow=True)
    fast = films.corner_factors(PARAMETERS, LOW, slow=False)
    assert slow == pytest.approx({HIGH_PO: 1.138462, HEAD: 1.125, GENERIC_PO: 0.873444}, rel=1e-5)
    assert fast == pytest.approx({HIGH_PO: 0.852308, HEAD: 0.875, GENERIC_PO: 1.153527}, rel=1e-5)


def test_full_corner_factors_refuse_swapped_files():
    with pytest.raises(FilmError):
        films.corner_factors(LOW, PARAMETERS, slow=True)


def test_slow_and_fast_three_sigma_factors():
    slow = films.sigma_factors(PARAMETERS, slow=True)
    fast = films.sigma_factors(PARAMETERS, slow=False)
    assert slow == pytest.approx({HIGH_PO: 1.105, HEAD: 1.075, GENERIC_PO: 0.925})
    assert fast == pytest.approx({HIGH_PO: 0.895, HEAD: 0.925, GENERIC_PO: 1.075})
    assert films.sigma_factors(PARAMETERS, slow=True, count=2)[HIGH_PO] == pytest.approx(1.07)
    with pytest.raises(FilmError):
        films.sigma_factors(PARAMETERS, slow=True, count=-3)


def test_cross_sets_values_from_the_nominal_and_leaves_the_rest():
    edited = cross(PARAMETERS, {HIGH_PO: 1.138, HEAD: 1.125, GENERIC_PO: 0.873})
    assert value(edited, HIGH_PO) == pytest.approx(369.85)
    assert value(edited, HEAD) == pytest.approx(1.125)
    assert value(edited, GENERIC_PO) == pytest.approx(42.0786)
    assert "GAUSS(0,0.035,1)" in edited.splitlines()[1]
    assert edited.splitlines()[2] == PARAMETERS.splitlines()[2]
    assert edited.splitlines()[5] == PARAMETERS.splitlines()[5]


def test_cross_in_the_other_direction():
    edited = cross(PARAMETERS, {HIGH_PO: 0.852, GENERIC_PO: 1.154})
    assert value(edited, HIGH_PO) == pytest.approx(276.9)
    assert value(edited, GENERIC_PO) == pytest.approx(55.6228)
    assert value(edited, HEAD) is None


@pytest.mark.parametrize("factors", [{HIGH_PO: 13.8}, {GENERIC_PO: -0.127}, {"sw_rnw": 1.1}])
def test_cross_refuses_a_factor_that_is_not_one(factors):
    with pytest.raises(FilmError):
        cross(PARAMETERS, factors)


@pytest.mark.parametrize("text", [
    PARAMETERS.replace("sw_rp1", "sw_rp2"),
    PARAMETERS.replace("{48.2+corner_factor*7.399999999999999}", "{48.2*corner_factor}"),
    PARAMETERS + ".param sw_poly_head_res = {1.0+corner_factor*0.125}\n",
    "",
])
def test_missing_or_garbled_parameter_file_fails(text):
    with pytest.raises(FilmError):
        cross(text, {HIGH_PO: 1.1})


def test_missing_sigma_fails():
    with pytest.raises(FilmError):
        films.sigma_factors(PARAMETERS.replace("GAUSS(0,0.025,1)", "0"), slow=True)


def write_header(tmp_path, includes):
    parameters = tmp_path / "continuous" / "parameters_res_high.spice"
    parameters.parent.mkdir()
    parameters.write_text(PARAMETERS)
    header = tmp_path / "header.spice"
    lines = ["* run at ss", ".param corner_factor=1"]
    lines += [f".include {parameters}"] * includes
    lines += [f".include {tmp_path}/continuous/parameters_cap_high.spice", ".temp -40"]
    header.write_text("\n".join(lines) + "\n")
    return header, parameters


def test_crossed_header_replaces_only_the_resistor_file(tmp_path):
    header, parameters = write_header(tmp_path, 1)
    path, factors = crossed_header(str(header), str(tmp_path / "run"), slow=True)
    text = open(path).read().splitlines()
    original = header.read_text().splitlines()
    assert len(text) == len(original)
    assert text[2] == f".include {tmp_path / 'run' / 'parameters_res_crossed.spice'}"
    assert [a for a, b in zip(text, original) if a != b] == [text[2]]
    edited = (tmp_path / "run" / "parameters_res_crossed.spice").read_text()
    assert value(edited, HIGH_PO) == pytest.approx(325.0 * 1.105)
    assert value(edited, GENERIC_PO) == pytest.approx(48.2 * 0.925)
    assert parameters.read_text() == PARAMETERS


@pytest.mark.parametrize("includes", [0, 2])
def test_header_without_one_resistor_file_fails(tmp_path, includes):
    header, _ = write_header(tmp_path, includes)
    with pytest.raises(FilmError):
        crossed_header(str(header), str(tmp_path / "run"), slow=True)


def test_command_line_writes_a_header(tmp_path, capsys):
    header, _ = write_header(tmp_path, 1)
    assert films.main(["films", str(header), str(tmp_path / "run"), "1.138", "1.125", "0.873"]) == 0
    path = capsys.readouterr().out.strip()
    edited = open(path).read()
    assert "parameters_res_crossed.spice" in edited
    crossed = (tmp_path / "run" / "parameters_res_crossed.spice").read_text()
    assert value(crossed, HEAD) == pytest.approx(1.125)
    assert films.main(["films", str(header), str(tmp_path / "run"), "1.1", "x", "0.9"]) == 1
    assert films.main(["films", str(header)]) == 2


def write_kit(tmp_path):
    (tmp_path / "continuous" / "parameters_res_low.spice").write_text(LOW)


def test_crossed_header_at_the_kit_corner_values(tmp_path):
    header, _ = write_header(tmp_path, 1)
    write_kit(tmp_path)
    path, factors = crossed_header(str(header), str(tmp_path / "run"), slow=False, sigmas="full")
    edited = (tmp_path / "run" / "parameters_res_crossed.spice").read_text()
    assert value(edited, HIGH_PO) == pytest.approx(277.0)
    assert value(edited, HEAD) == pytest.approx(0.875)
    assert value(edited, GENERIC_PO) == pytest.approx(55.6)


def test_trim_crossed_refuses_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_crossed.main([]) == 2
    assert trim_crossed.main(["--films", "slow", "--sigmas", "full"]) == 2


@pytest.mark.parametrize("argv", [["--films", "sideways"], ["--sigmas", "many"]])
def test_trim_crossed_refuses_bad_options(argv):
    with pytest.raises(SystemExit):
        trim_crossed.main(argv)
