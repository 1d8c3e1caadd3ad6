import pytest

from nonaramp.stepcheck import bench_step, long_run, spice_number
from nonaramp.trim import TrimError

DECK = """* osc
.param code=97
.control
set num_threads=1
save v(clk)
tran 2n 28u 0 3n
print freq_khz
.endc
.end
"""


@pytest.mark.parametrize("text, value", [("2n", 2e-9), ("20n", 2e-8), ("0.5u", 5e-7), ("1e-9", 1e-9)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_step_is_the_maximum_step_not_the_print_step():
    assert bench_step(DECK) == pytest.approx(3e-9)


def test_garbled_step_fails():
    with pytest.raises(TrimError):
        spice_number("2x")
    with pytest.raises(TrimError):
        bench_step(DECK.replace("tran", "op"))


def test_long_run_replaces_the_control_block():
    deck = long_run(DECK, 1e-9)
    assert "print freq_khz" not in deck
    assert "tran 1n 60u 0 1n" in deck
    assert deck.count(".control") == 1 and deck.endswith(".end\n")


def test_reference_drops_the_decks_own_tolerance_only():
    deck = DECK.replace(".control", ".option trtol=1\n.option reltol=1e-4\n.control")
    own = long_run(deck, 2e-8)
    reference = long_run(deck, 1e-9, own_tolerance=False)
    assert ".option trtol=1" in own and "tran 20n 60u 0 20n" in own
    assert "trtol" not in reference and ".option reltol=1e-4" in reference
