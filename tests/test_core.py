import pytest

from nonaramp import core


def test_schematic_netlists_leave_out_the_core_and_keep_library_order(tmp_path):
    sch = tmp_path / "build" / "sch"
    sch.mkdir(parents=True)
    for name in ("nr_latch", "nr_core", "nr_ladder", "nr_r5", "nr_extra"):
        (sch / f"{name}.spice").write_text(f".subckt {name} a\n.ends\n")
    names = [path.rsplit("/", 1)[1] for path in core.schematic_netlists(str(tmp_path))]
    assert names == ["nr_ladder.spice", "nr_r5.spice", "nr_latch.spice", "nr_extra.spice"]


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        core.schematic_netlists(str(tmp_path))
    with pytest.raises(FileNotFoundError):
        core.write_netlist(str(tmp_path), str(tmp_path / "none.spice"), [])
