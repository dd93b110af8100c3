# ==================================================================================================
# tests/test_tcrun.py
# Tests of the tc bench deck
# ==================================================================================================
import pytest

from pavsc import MeasureError, tcrun

HEADER = "* typical\n.lib models mos_tt\n.temp 27\n.param vdd=3.3\n"


def test_deck_has_no_root_and_holds_the_controller():
    deck = tcrun.deck_text(HEADER, "/tmp/cells.spice", -40)
    assert "$ROOT" not in deck
    assert ".temp -40" in deck and ".temp 27" not in deck
    assert ".include /tmp/cells.spice" in deck
    assert str(tcrun.ROOT / "build/rtl/pavsc_ctrl.vvp") in deck
    assert ".subckt pavsc_top" in deck and ".subckt pavsc_pga" in deck


def test_header_without_temperature_fails():
    with pytest.raises(MeasureError):
        tcrun.deck_text("* no temp\n", "/tmp/cells.spice", 27)
