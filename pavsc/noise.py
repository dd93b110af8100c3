# ==================================================================================================
# pavsc/noise.py
# Output noise at code 15 from .noise, kT/C and the hold
# ==================================================================================================
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import MeasureError
from .ngrun import ROOT, corner, expand, run
from .spiceout import read_table
from .top import CLOCK_S, PERIOD_S, edges

K_BOLTZMANN = 1.380649e-23

ALPHA_AGREE   = 0.03     # largest spread of the refreshes' alpha
BAND_AGREE    = 0.01     # the two bands' rms against onoise_total
KICK_MIN_V    = 1e-3     # smallest kick step on VREF
KICK_Q_C      = 250e-15  # the kick's charge, 62.5 nA for 4 us (bench/noise_alpha.inc)
KICK_MARGIN_S = 0.5e-6   # s3 open this long either side of the kick
REFRESHES     = 5
ALPHA_COLUMNS = ["time", "vref", "s3", "en", "kick"]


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


def checked_alpha(alpha):
    """alpha as a float in (0, 1]; anything else is refused."""
    if isinstance(alpha, bool) or not isinstance(alpha, (int, float)):
        raise MeasureError(f"the hold's alpha is not a number: {alpha!r}")
    if not math.isfinite(alpha) or not 0 < alpha <= 1:
        raise MeasureError(f"the hold's alpha = {alpha} is outside (0, 1]")
    return float(alpha)


def hold_weight(alpha):
    """w, the rms weight of noise sampled anew each period above the hold's corner."""
    alpha = checked_alpha(alpha)
    return math.sqrt(alpha / (2 - alpha))


def hold_corner_hz(alpha, period_s=PERIOD_S):
    """f_h = alpha / (2 pi T), the hold's corner."""
    return checked_alpha(alpha) / (2 * math.pi * period_s)


def output_noise_uv(gain, v_bg_lo_uv, v_bg_hi_uv, v_ota_uv, c_x_f, c_a_f, c_l_f, temp_c, alpha):
    """v_n^2 = G^2 (v_bg,lo^2 + w^2 v_bg,hi^2) + w^2 v_x^2 + v_ota^2 + kT / C_L, in uV rms."""
    w = hold_weight(alpha)
    terms = {
        "vn_bg_lo_uv": gain * v_bg_lo_uv,
        "vn_bg_hi_uv": gain * w * v_bg_hi_uv,
        "vn_x_uv":     w * frozen_charge_v(c_x_f, c_a_f, temp_c) * 1e6,
        "vn_ota_uv":   v_ota_uv,
        "vn_cl_uv":    ktc_v(c_l_f, temp_c) * 1e6,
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


# ---- Spectrum bands ------------------------------------------------------------------------------
def read_spectrum(path):
    """(frequency in Hz, density in V/rtHz) of a wrdata table of onoise_spectrum."""
    table = read_table(path, ["frequency", "onoise_spectrum"])
    freq, density = table["frequency"], table["onoise_spectrum"]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: the frequencies are not positive and rising")
    if np.any(density < 0):
        raise MeasureError(f"{path}: a negative noise density")
    return freq, density


def power_law_area(f1, f2, p1, p2):
    """Integral over f1..f2 of a power density that runs as a power of f between p1 and p2."""
    # Integrate as .noise does for onoise_total, a straight line on log-log axes a step, because
    # the trapezoid overstates a falling spectrum on a 20-a-decade grid.
    if f2 <= f1:
        return 0.0
    if p1 <= 0 or p2 <= 0:
        return (p1 + p2) / 2 * (f2 - f1)
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return p1 * f1 * math.log(f2 / f1)
    return p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def band_powers(freq, density, f_split):
    """Noise power (V^2) of a spectrum below and above f_split, its ends the spectrum's own."""
    if not freq[0] < f_split < freq[-1]:
        raise MeasureError(f"the split at {f_split:.4g} Hz is outside the spectrum "
                           f"{freq[0]:.4g}..{freq[-1]:.4g} Hz")
    power = density ** 2
    i = int(np.searchsorted(freq, f_split)) - 1
    f1, f2, p1, p2 = freq[i], freq[i + 1], power[i], power[i + 1]
    if p1 > 0 and p2 > 0:
        p_split = p1 * (f_split / f1) ** (math.log(p2 / p1) / math.log(f2 / f1))
    else:
        p_split = p1 + (p2 - p1) * (f_split - f1) / (f2 - f1)

    # segments either side of the split
    low = sum(power_law_area(freq[k], freq[k + 1], power[k], power[k + 1]) for k in range(i))
    low += power_law_area(f1, f_split, p1, p_split)
    high = power_law_area(f_split, f2, p_split, p2)
    high += sum(power_law_area(freq[k], freq[k + 1], power[k], power[k + 1])
                for k in range(i + 1, len(freq) - 1))
    return low, high


def bandgap_bands(path, f_split, total_v):
    """rms V of the spectrum at path below and above f_split, checked against its .noise total."""
    if not total_v > 0:
        raise MeasureError(f"the .noise total is {total_v} V")
    low, high = band_powers(*read_spectrum(path), f_split)
    if abs(math.sqrt(low + high) / total_v - 1) > BAND_AGREE:
        raise MeasureError(f"{path}: the bands add up to {math.sqrt(low + high) * 1e6:.4g} uV, "
                           f"onoise_total is {total_v * 1e6:.4g} uV")
    return math.sqrt(low), math.sqrt(high)


# ---- Hold's alpha --------------------------------------------------------------------------------
def kick_reads(table, vddl):
    """The kick's step on VREF, and the times and V(VREF) 1 us after each refresh that follows."""
    t, vref, s3 = table["time"], table["vref"], table["s3"]
    half = vddl / 2

    # enable, kick, end of the start-up period
    en_rise = edges(t, table["en"], half, True)
    if len(en_rise) == 0:
        raise MeasureError("no enable edge")
    kick_on = edges(t, table["kick"], 0.5, True)
    kick_off = edges(t, table["kick"], 0.5, False)
    if len(kick_on) != 1 or len(kick_off) != 1 or not kick_on[0] < kick_off[0]:
        raise MeasureError("the table holds no single kick")
    start, stop = kick_on[0] - KICK_MARGIN_S, kick_off[0] + KICK_MARGIN_S
    opens = edges(t, s3, half, False)
    closes = edges(t, s3, half, True)
    if not np.any((opens > en_rise[0]) & (opens < start)):
        raise MeasureError(f"the kick at {kick_on[0] * 1e6:.4g} us comes before the start-up "
                           "period has ended")

    # s3 open through the kick
    around = (t >= start) & (t <= stop)
    if (start < t[0] or stop > t[-1] or np.any(s3[around] > half)
            or np.any((closes > start) & (closes < stop))):
        raise MeasureError(f"s3 is not open through the kick at {kick_on[0] * 1e6:.4g}.."
                           f"{kick_off[0] * 1e6:.4g} us")
    step = float(np.interp(stop, t, vref) - np.interp(start, t, vref))

    # next refreshes, read 1 us after s3 opens
    opens = opens[opens > stop][:REFRESHES]
    if len(opens) < REFRESHES or opens[-1] + CLOCK_S > t[-1]:
        raise MeasureError(f"the run holds fewer than {REFRESHES} whole refreshes after the kick")
    reads = opens + CLOCK_S
    return step, list(zip(reads, np.interp(reads, t, vref)))


def alpha_from_reads(step, reads):
    """alpha_k from each pair of successive corrections of the held level, and their alpha."""
    if len(reads) != REFRESHES:
        raise MeasureError(f"alpha needs reads after {REFRESHES} refreshes")
    if not abs(step) >= KICK_MIN_V:
        raise MeasureError(f"the kick moved VREF by {step * 1e3:.4g} mV, under "
                           f"{KICK_MIN_V * 1e3:g} mV")

    # Take each correction from one read to the next at the same point of the period, so that
    # what the period does to V_REF outside the refresh (droop, coupling) is the same in each
    # and leaves the ratios alone.
    corrections = [b - a for a, b in zip(reads, reads[1:])]
    if not all(c * step < 0 for c in corrections):
        shown = ", ".join(f"{c * 1e3:.4g}" for c in corrections)
        raise MeasureError(f"the corrections ({shown} mV) do not all undo the kick of "
                           f"{step * 1e3:.4g} mV")

    # one minus the ratio of successive corrections, the same at every refresh
    alphas = [1 - c2 / c1 for c1, c2 in zip(corrections, corrections[1:])]
    alpha = 1 - (corrections[-1] / corrections[0]) ** (1 / (len(corrections) - 1))
    if max(alphas) - min(alphas) > ALPHA_AGREE:
        shown = ", ".join(f"{a:.4g}" for a in alphas)
        raise MeasureError(f"the refreshes' alpha ({shown}) spread by more than {ALPHA_AGREE}: "
                           "the corrections are not geometric")
    if not 0 < alpha < 1:
        raise MeasureError(f"alpha = {alpha:.4g} is outside (0, 1)")
    hold = {f"alpha_{k}": a for k, a in enumerate(alphas, 1)}
    hold["alpha"] = alpha
    return hold


def recovery(alpha, c_l_f, period_s=PERIOD_S):
    """Costs of a low alpha: recovery from a kick, charge a period for 1 mV, standing error."""
    alpha = checked_alpha(alpha)
    if alpha >= 1:
        raise MeasureError("a hold with alpha = 1 has no recovery time")
    return {
        "hold_tau_us":        -period_s / math.log(1 - alpha) * 1e6,
        "t_10pct_us":         period_s * math.log(0.1) / math.log(1 - alpha) * 1e6,
        "q_1mv_fc":           alpha * c_l_f * 1e-3 * 1e15,
        "standing_uv_per_uv": (1 - alpha) / alpha,
    }


# ---- Analyses ------------------------------------------------------------------------------------
BG_CONTROL = """
vdd vdd 0 {vdd}
.control
op
let vbg_op_v = v(vbg)
echo "vbg_op_v = $&vbg_op_v"
noise v(vb) VNI dec 20 1 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bg_spectrum.txt onoise_spectrum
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

    # Run the two .noise analyses as two decks, because each needs its own operating point, and
    # the kick run beside them.
    decks = {
        "bg":    (bench_deck(header, netlist, "noise_bg.inc", BG_CONTROL),
                  ["vbg_op_v", "vn_bgbuf_uv"]),
        "ota":   (bench_deck(header, netlist, "noise_ota.inc", OTA_CONTROL),
                  ["ota_out_v", "temp_c", "vn_ota_uv"]),
        "alpha": (alpha_deck(header, netlist), ["vddl"]),
    }
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        done = dict(zip(decks, pool.map(lambda k: run(workdir / f"noise_{k}", *decks[k]), decks)))
    fig = {**done["bg"], **done["ota"]}
    for name in ("vbg_op_v", "ota_out_v", "vn_bgbuf_uv"):
        print(f"{name} = {fig[name]:.5g}")
    check_operating_points(fig["vbg_op_v"], fig["ota_out_v"], OUT_V)

    # hold
    table = read_table(workdir / "noise_alpha" / "alpha.txt", ALPHA_COLUMNS)
    step, reads = kick_reads(table, done["alpha"]["vddl"])
    for k, (t_read, v_read) in enumerate(reads, 1):
        print(f"* refresh {k} after the kick: {v_read:.7f} V at {t_read * 1e6:.3f} us")
    hold = alpha_from_reads(step, [v for _, v in reads])
    alpha = hold["alpha"]
    f_h = hold_corner_hz(alpha)
    print(f"kick_mv = {step * 1e3:.4g}")
    for name, value in hold.items():
        print(f"{name} = {value:.4g}")
    print(f"f_h_hz = {f_h:.4g}")
    print(f"w = {hold_weight(alpha):.4g}")

    # terms and sum
    v_lo, v_hi = bandgap_bands(workdir / "noise_bg" / "bg_spectrum.txt", f_h,
                               fig["vn_bgbuf_uv"] * 1e-6)
    terms = output_noise_uv(GAIN, v_lo * 1e6, v_hi * 1e6, fig["vn_ota_uv"], C_X_F, C_A_F, C_L_F,
                            fig["temp_c"], alpha)
    print("* estimate from .noise, kT/C and the hold's alpha measured on the transistors "
          "(no periodic noise analysis in ngspice)")
    for name, value in terms.items():
        print(f"{name} = {value:.4g}")

    # recovery from a load's charge, on the C_L that the kick saw
    c_kick = KICK_Q_C / abs(step)
    print(f"cl_kick_pf = {c_kick * 1e12:.4g}")
    for name, value in recovery(alpha, c_kick).items():
        print(f"{name} = {value:.4g}")


def bench_deck(header, netlist, stimulus, control):
    """A noise deck: this corner's header, the cells, one of the bench's circuits, its analysis."""
    return (f"* pavsc noise: {stimulus}\n{header}\n.include {netlist}\n"
            f"{expand(ROOT / 'bench' / stimulus)}\n{control}")


def alpha_deck(header, netlist):
    """The kick run: the whole circuit at code 15 from enable, a kick on VREF, its reads."""
    return (f"* pavsc noise: the hold's alpha at code 15\n{header}\n"
            f".param code=15 code_to=15 tstep=1\n.include {netlist}\n"
            f"{expand(ROOT / 'bench' / 'top.inc')}\n"
            f"{expand(ROOT / 'bench' / 'noise_alpha.inc')}\n.end\n")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as err:
        sys.exit(f"noise: {err}")
