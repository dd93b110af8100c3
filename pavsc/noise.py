# ==================================================================================================
# pavsc/noise.py
# Output noise at code 15 from .noise plus kT/C
# ==================================================================================================
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import MeasureError
from .ngrun import ROOT, corner, expand, run

K_BOLTZMANN = 1.380649e-23


# ---- Terms ---------------------------------------------------------------------------------------
def ktc_v(capacitance_f, temp_c):
    """rms voltage of kT/C noise on capacitance_f farads at temp_c Celsius."""
    if capacitance_f <= 0:
        raise MeasureError("kT/C needs a positive capacitance")
    return math.sqrt(K_BOLTZMANN * (temp_c + 273.15) / capacitance_f)


def frozen_charge_v(c_x_f, c_a_f, temp_c):
    """rms output voltage from the charge kT*C_X frozen on X, moved onto C_A."""
    if c_x_f <= 0 or c_a_f <= 0:
        raise MeasureError("frozen charge needs positive C_X and C_A")
    return math.sqrt(K_BOLTZMANN * (temp_c + 273.15) * c_x_f) / c_a_f


def rss(*terms):
    """Root-sum-square of uncorrelated terms."""
    return math.sqrt(sum(t * t for t in terms))


def output_noise_uv(gain, v_bgbuf_uv, v_ota_uv, c_x_f, c_a_f, c_l_f, temp_c):
    """v_n^2 = (G v_bgbuf)^2 + kT C_X / C_A^2 + v_ota^2 + kT / C_L, each term in uV rms."""
    terms = {
        "vn_bg_uv":  gain * v_bgbuf_uv,
        "vn_x_uv":   frozen_charge_v(c_x_f, c_a_f, temp_c) * 1e6,
        "vn_ota_uv": v_ota_uv,
        "vn_cl_uv":  ktc_v(c_l_f, temp_c) * 1e6,
    }
    terms["vn_uv"] = rss(*terms.values())
    return terms


def check_operating_points(vbg_v, ota_out_v, out_target_v):
    """Refuse a block of the .noise runs that sits in a wrong operating point."""
    # Refuse a bandgap outside 1.0-1.4 V or an OUT more than 0.1 V off its refresh level, because
    # .noise of a self-biased circuit in its zero-current state is no noise figure.
    if not 1.0 <= vbg_v <= 1.4:
        raise MeasureError(f"the bandgap's operating point is {vbg_v:.4g} V, not a working level")
    if abs(ota_out_v - out_target_v) > 0.1:
        raise MeasureError(f"the OTA's OUT sits at {ota_out_v:.4g} V, not at {out_target_v} V")


# ---- Analyses ------------------------------------------------------------------------------------
BG_CONTROL = """
vdd vdd 0 {vdd}
.control
op
let vbg_op_v = v(vbg)
echo "vbg_op_v = $&vbg_op_v"
noise v(vb) VNI dec 20 1 100meg
setplot noise2
let vn_bgbuf_uv = onoise_total * 1e6
echo "vn_bgbuf_uv = $&vn_bgbuf_uv"
.endc
.end
"""

OTA_CONTROL = """
btemp tnode 0 v=temper
.control
op
let ota_out_v = v(o_out)
echo "ota_out_v = $&ota_out_v"
let temp_c = v(tnode)
echo "temp_c = $&temp_c"
noise v(o_vref) vo_inp dec 20 1 100meg
setplot noise2
let vn_ota_uv = onoise_total * 1e6
echo "vn_ota_uv = $&vn_ota_uv"
.endc
.end
"""

# code 15
GAIN, C_X_F, C_A_F, C_L_F, OUT_V = (
    2.0,        # G
    12.2e-12,   # C_X: C_S 20 units, C_A 10 units, about 0.2 pF of plates, route and gates
    4.01e-12,   # C_A
    50.5e-12,   # C_L
    2.4,        # OUT in refresh
)


# ---- Bench ---------------------------------------------------------------------------------------
def main():
    workdir, header, netlist = corner()

    # Run the two .noise analyses as two decks, because each needs its own operating point.
    decks = {
        "bg":  (bench_deck(header, netlist, "noise_bg.inc", BG_CONTROL),
                ["vbg_op_v", "vn_bgbuf_uv"]),
        "ota": (bench_deck(header, netlist, "noise_ota.inc", OTA_CONTROL),
                ["ota_out_v", "temp_c", "vn_ota_uv"]),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = dict(zip(decks, pool.map(lambda k: run(workdir / f"noise_{k}", *decks[k]), decks)))
    fig = {**done["bg"], **done["ota"]}
    for name in ("vbg_op_v", "ota_out_v", "vn_bgbuf_uv"):
        print(f"{name} = {fig[name]:.5g}")

    # terms and sum
    check_operating_points(fig["vbg_op_v"], fig["ota_out_v"], OUT_V)
    terms = output_noise_uv(GAIN, fig["vn_bgbuf_uv"], fig["vn_ota_uv"], C_X_F, C_A_F, C_L_F,
                            fig["temp_c"])
    print("* estimate from .noise plus kT/C (no periodic noise analysis in ngspice)")
    for name, value in terms.items():
        print(f"{name} = {value:.4g}")


def bench_deck(header, netlist, stimulus, control):
    """A noise deck: this corner's header, the cells, one of the bench's circuits, its analysis."""
    return (f"* pavsc noise: {stimulus}\n{header}\n.include {netlist}\n"
            f"{expand(ROOT / 'bench' / stimulus)}\n{control}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as err:
        sys.exit(f"noise: {err}")
