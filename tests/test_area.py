import pytest

from nonaramp.area import footprint, netlist_area

NETLIST = """.subckt cell A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='0.29*W'
+ ps=1 m=1
XR1 A B VSS sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=1
.ends
"""


def test_footprints_known_answer():
    assert footprint("sky130_fd_pr__nfet_01v8", 4, 1) == pytest.approx(4.8 * 2.2)
    assert footprint("sky130_fd_pr__res_high_po", 1, 10) == pytest.approx(1.8 * 12.5)
    assert footprint("sky130_fd_pr__cap_mim_m3_1", 10, 20) == pytest.approx(11.5 * 21.5)


def test_netlist_sum_with_continuation(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert netlist_area(path) == pytest.approx(4.8 * 2.2 + 1.8 * 12.5 + 11.5 * 21.5)


def test_device_without_size_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST.replace("L=10 ", ""))
    with pytest.raises(ValueError):
        netlist_area(path)


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        footprint("sky130_fd_pr__npn_05v5", 1, 1)


def test_fixed_pnp_counts_at_its_cell(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST + "XQ1 VSS B E sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1\n"
                    "XQ2 VSS B E sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1 mult=1\n")
    assert netlist_area(path) == pytest.approx(4.8 * 2.2 + 1.8 * 12.5 + 11.5 * 21.5 + 2 * 3.98 ** 2)
