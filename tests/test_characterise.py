# ==================================================================================================
# tests/test_characterise.py
# Tests of the model bench characteriser
# ==================================================================================================
from pathlib import Path

import pytest

from pavsc import MeasureError
from pavsc import characterise as ch

CASES = Path(__file__).resolve().parent / "cases" / "model"
UNIT  = 0.4e-12

# ideal circuit: exact units, no offsets, huge gain
IDEAL = {
    "cs0_f": 5 * UNIT, "cs1_f": 1 * UNIT, "cs2_f": 2 * UNIT, "cs3_f": 4 * UNIT, "cs4_f": 8 * UNIT,
    "ca_f": 10 * UNIT, "cpx_f": 0.0,
    "vbg_v": 1.2, "vosb_v": 0.0,
    "a0": 1e12, "vos_v": 0.0, "vtrim_v": -0.5e-3, "vcal_v": 0.25e-3, "vm_v": 0.65,
    "vx_v": 0.0, "droop_uv": 0.0, "fc_15r": 18e3, "fc_15b": 52e3, "vdd": 3.3,
}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return ch.build_model(tmp_path_factory.mktemp("model"))


def settled(image, fig, code):
    return ch.run_model(image, ch.parameters(fig), code)[0]


# ---- Known answers -------------------------------------------------------------------------------
@pytest.mark.parametrize("code", [0, 5, 15])
def test_ideal_figures_give_the_transfer_law(image, code):
    assert settled(image, IDEAL, code) == pytest.approx(0.6 + 0.12 * code, abs=1e-6)


def test_ideal_figures_leave_no_fixed_charge():
    assert ch.parameters(IDEAL)["qfix"] == pytest.approx(0.0, abs=1e-21)


def test_fixed_charge_follows_the_freeze_bench():
    # 1 mV at X after the freeze with the ideal array: qfix = C_T x 1 mV (C_T = 30 units)
    fig = dict(IDEAL, vx_v=1e-3)
    assert ch.parameters(fig)["qfix"] == pytest.approx(30 * UNIT * 1e-3, rel=1e-9)


# ---- Slips and refused input ---------------------------------------------------------------------
# A factor of 2 in a capacitance or a swapped trim sign must move V_REF beyond the 2 mV row.
@pytest.mark.parametrize("name, factor", [("ca_f", 2.0), ("cs4_f", 2.0), ("vtrim_v", -1.0)])
def test_a_slip_in_one_figure_is_caught(image, name, factor):
    fig = dict(IDEAL, **{name: IDEAL[name] * factor})
    assert abs(settled(image, fig, 15) - 2.4) > 2e-3


def test_a_missing_block_figure_is_refused():
    fig = dict(IDEAL)
    del fig["vos_v"]
    with pytest.raises(MeasureError, match="vos_v"):
        ch.parameters(fig)


@pytest.mark.parametrize("value", [float("nan"), "2.0e-12", None])
def test_a_garbled_block_figure_is_refused(value):
    with pytest.raises(MeasureError):
        ch.parameters(dict(IDEAL, ca_f=value))


def test_a_dead_bandgap_is_refused():
    with pytest.raises(MeasureError, match="did not start"):
        ch.parameters(dict(IDEAL, vbg_v=0.02))


# ---- Logs and header -----------------------------------------------------------------------------
def test_crossovers_are_read_from_the_loop_log():
    assert ch.crossovers(CASES / "ota_loop_good.log", ["15r", "15b"]) == {"15r": 18150.9,
                                                                           "15b": 52279.4}


@pytest.mark.parametrize("case", ["ota_loop_garbled.log", "ota_loop_missing.log"])
def test_a_garbled_or_missing_crossover_is_refused(case):
    with pytest.raises(MeasureError):
        ch.crossovers(CASES / case, ["15r", "15b"])


def test_the_model_run_is_read():
    assert ch.read_model((CASES / "model_good.txt").read_text()) == (2.411824555, 15)


def test_a_garbled_model_run_is_refused():
    with pytest.raises(MeasureError):
        ch.read_model((CASES / "model_garbled.txt").read_text())


def test_the_supply_comes_from_the_header():
    assert ch.supply("* run\n.param vdd=3.6\n.param vddl=1.2\n") == 3.6
    with pytest.raises(MeasureError):
        ch.supply("* run\n.param vddl=1.2\n")
