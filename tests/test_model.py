# ==================================================================================================
# tests/test_model.py
# Tests of the real-number model with the controller
# ==================================================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/pavsc_ctrl.sv", "model/pavsc_model.sv", "model/pavsc_model_tb.sv"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s",
                    "pavsc_model_tb", "-o", str(out)]
                   + [str(ROOT / s) for s in SOURCES], check=True, capture_output=True, text=True)
    return out


def run(image, code, *args):
    """One run from power-up; returns (trim, settled V_REF, refresh reads)."""
    res = subprocess.run(["vvp", "-n", str(image), f"+code={code}", *args],
                         check=True, capture_output=True, text=True, timeout=60)
    trim = re.search(r"^trim = (\d+)$", res.stdout, re.M)
    settled = re.search(r"^vref_settled = ([-0-9.eE+]+)$", res.stdout, re.M)
    reads = [float(v) for v in re.findall(r"^refresh t_us=\S+ vref=(\S+)$", res.stdout, re.M)]
    assert trim and settled and reads, f"model run printed no result:\n{res.stdout}"
    return int(trim.group(1)), float(settled.group(1)), reads


# ---- Known answers -------------------------------------------------------------------------------
@pytest.mark.parametrize("code", [0, 1, 7, 8, 15])
def test_ideal_parameters_give_the_transfer_law(image, code):
    trim, vref, reads = run(image, code)
    assert trim == 16
    assert vref == pytest.approx(0.6 + 0.12 * code, abs=1e-6)
    # start-up read and two steady ones
    assert len(reads) == 3


# ---- Slips ---------------------------------------------------------------------------------------
def test_double_c_a_halves_the_output(image):
    # C_A = 8 pF instead of 4 pF: G = 20/20, V_REF = 1.2 V at code 15
    _, vref, _ = run(image, 15, "+ca=8e-12")
    assert vref == pytest.approx(1.2, abs=1e-6)


def test_double_msb_moves_code_8(image):
    # C_S4 = 6.4 pF instead of 3.2 pF: (5 + 16)/10 x 1.2 V = 2.52 V instead of 1.56 V
    _, vref, _ = run(image, 8, "+cs4=6.4e-12")
    assert vref == pytest.approx(2.52, abs=1e-6)


# ---- Trim search ---------------------------------------------------------------------------------
@pytest.mark.parametrize("vos, want", [(2.2e-3, 20), (-3.3e-3, 9)])
def test_planted_offset_is_trimmed_to_the_nearest_code(image, vos, want):
    # the null at 16 + vos/0.5 mV: 20.4 and 9.4
    trim, vref, _ = run(image, 15, f"+vos={vos}")
    assert trim == want
    # the residual offset at X, times (C_S + C_A)/C_A = 3 at code 15
    residual = vos + (-0.5e-3) * (want - 16)
    assert vref == pytest.approx(2.4 + 3 * residual, abs=1e-6)


def test_swapped_trim_sign_runs_the_search_away(image):
    # a trim step that raises the offset: every trial bit is kept, the search ends at 31
    trim, vref, _ = run(image, 15, "+vtrim=0.5e-3")
    assert abs(trim - 16) >= 8
    assert abs(vref - 2.4) > 10e-3
