# ==================================================================================================
# pavsc/top.py
# Figures of the whole-circuit benches
# ==================================================================================================
import math
import sys

import numpy as np

from . import MeasureError, print_figures, run_post
from .spiceout import read_figures, read_table

CLOCK_S       = 1e-6
PERIOD_S      = 50e-6
SETTLE_BAND_V = 12e-3
BEFORE_EDGE_S = 20e-9
RESOLVED_V    = 5e-6    # last correction taken as settled; the reads scatter by about 0.1 uV
COLUMNS = (["time", "vref", "vbg", "x", "idd", "en", "en_bg", "s2", "s3"]
           + [f"s4_{k}" for k in range(5)] + [f"bp{k}" for k in range(5)]
           + [f"t{k}" for k in range(5)])


# ---- Waveform helpers ----------------------------------------------------------------------------
def edges(time, logic, threshold, rising):
    """Times at which logic crosses threshold upward (rising) or downward, interpolated."""
    above = logic > threshold
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if bool(above[i + 1]) != rising:
            continue
        t0, t1, v0, v1 = time[i], time[i + 1], logic[i], logic[i + 1]
        out.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(out)


def mean_over(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3g}..{stop:.3g} s is outside the run")

    # Integrate the piecewise-linear waveform through every simulated point rather than on a
    # grid, because the supply current is spikes narrower than any grid step.
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def refresh_reads(time, vref, s3, half):
    """V(VREF) 1 us after each opening of s3 that leaves that 1 us in the run: (times, volts)."""
    falls = edges(time, s3, half, False)
    falls = falls[falls + CLOCK_S <= time[-1]]
    reads = falls + CLOCK_S
    return reads, np.interp(reads, time, vref)


def reads_after(time, vref, s3, half, t0, what):
    """The refresh reads after t0: the one ending the start-up period (what), then two or more."""
    reads, volts = refresh_reads(time, vref, s3, half)
    keep = reads > t0
    reads, volts = reads[keep], volts[keep]
    if len(reads) == 0:
        raise MeasureError("no refresh ends with 1 us left in the run")
    if len(reads) < 3:
        raise MeasureError(f"the run holds fewer than two refreshes after {what}")
    return reads, volts


def settled_level(volts):
    """(settled V_REF, extrapolation) from the last three refresh reads.

    The hold moves C_L a fixed fraction of the way to OUT each refresh, so the reads approach the
    settled level geometrically and the limit follows from two successive corrections (Aitken).
    """
    if len(volts) < 3:
        raise MeasureError("a settled level needs three refresh reads")
    r0, r1, r2 = (float(v) for v in volts[-3:])
    d1, d2 = r1 - r0, r2 - r1
    if abs(d2) < RESOLVED_V:
        return r2, 0.0

    # corrections shrinking by a fixed ratio, one direction
    ratio = d2 / d1 if d1 != 0 else math.inf
    if not 0 < ratio < 1:
        raise MeasureError(f"the refresh reads {r0:.7f}, {r1:.7f}, {r2:.7f} V do not approach a "
                           "level geometrically")
    extra = d2 * ratio / (1 - ratio)
    return r2 + extra, extra


def vbg_of_last_wake(time, vbg, en_bg, half, t_read):
    """V_BG averaged over the last clock of the last wake (en_bg falls at its end) before t_read."""
    bg_fall = edges(time, en_bg, half, False)
    bg_fall = bg_fall[bg_fall < t_read - CLOCK_S]
    if len(bg_fall) == 0:
        raise MeasureError("no wake before the last refresh")
    return mean_over(time, vbg, bg_fall[-1] - CLOCK_S, bg_fall[-1])


def settle_time(time, vref, v_final, t0, since):
    """From t0 to the last time at or after since that vref lies more than 12 mV from v_final."""
    outside = np.nonzero((time >= since) & (np.abs(vref - v_final) > SETTLE_BAND_V))[0]
    return (time[min(outside[-1] + 1, len(time) - 1)] - t0) if len(outside) else 0.0


# ---- Figures -------------------------------------------------------------------------------------
def measure(table, code, vddl):
    """All the top benches' figures from a table (dict of arrays) at a code and logic supply."""
    if not 0 <= code <= 15:
        raise MeasureError(f"code {code} is out of 0..15")
    t = table["time"]
    half = vddl / 2

    # enable and refresh reads
    en_rise = edges(t, table["en"], half, True)
    if len(en_rise) == 0:
        raise MeasureError("no enable edge")
    t_en = en_rise[0]
    reads, volts = reads_after(t, table["vref"], table["s3"], half, t_en, "the start-up period")
    t_read = reads[-1]

    # level, gain and settling
    vbg = vbg_of_last_wake(t, table["vbg"], table["en_bg"], half, t_read)
    vref, extra = settled_level(volts)
    gain = (5 + code) / 10
    settle = settle_time(t, table["vref"], vref, t_en, t[0])

    # supply current of the last steady period
    bg_rise = edges(t, table["en_bg"], half, True)
    steady = [(a, b) for a, b in zip(bg_rise[:-1], bg_rise[1:])
              if abs(b - a - PERIOD_S) < 0.5 * CLOCK_S]
    if not steady:
        raise MeasureError("no whole steady period (two wakes 50 us apart) in the run")
    idd = mean_over(t, table["idd"], *steady[-1])

    # X while s2 is open
    floating = (t >= t_en) & (table["s2"] < half)
    if not np.any(floating):
        raise MeasureError("s2 never opens after enable")

    # residual at the end of amplify
    s4_rise = edges(t, table["s4_0"], half, True)
    s4_rise = s4_rise[(s4_rise > t_en) & (s4_rise < t_read)]
    if len(s4_rise) == 0:
        raise MeasureError("s4_0 never closes after enable before the last refresh")
    residual = mean_over(t, table["x"], s4_rise[-1] - CLOCK_S, s4_rise[-1] - BEFORE_EDGE_S)

    # selected plates before s4 closes
    plates = []
    for k in [0] + [k + 1 for k in range(4) if code >> k & 1]:
        closes = edges(t, table[f"s4_{k}"], half, True)
        closes = closes[closes > t_en]
        if len(closes) == 0:
            raise MeasureError(f"s4_{k} of a selected plate never closes after enable")
        plates.extend(np.interp(closes - BEFORE_EDGE_S, t, table[f"bp{k}"]))

    # trim, t4 the MSB
    trim = sum((1 << k) for k in range(5) if table[f"t{k}"][-1] > half)

    return {
        "vref_v":             vref,
        "vref_extrap_mv":     abs(extra) * 1e3,
        "vbg_v":              vbg,
        "err_mv":             abs(vref - gain * vbg) * 1e3,
        "vref_step_mv":       abs(volts[-1] - volts[-2]) * 1e3,
        "startup_err_mv":     abs(volts[0] - vref) * 1e3,
        "settle_us":          settle * 1e6,
        "idd_ua":             idd * 1e6,
        "x_min_v":            float(np.min(table["x"][floating])),
        "residual_mv":        abs(residual) * 1e3,
        "residual_signed_mv": residual * 1e3,
        "bp_at_s4_mv":        float(np.max(plates)) * 1e3,
        "trim":               trim,
    }


def main(argv):
    """Post script of the top benches: python3 -m pavsc.top RUN_LOG TABLE."""
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m pavsc.top RUN_LOG TABLE")
    fig = read_figures(argv[1], ["code", "vddl"])
    result = measure(read_table(argv[2], COLUMNS), int(round(fig["code"])), fig["vddl"])
    print_figures(result)


if __name__ == "__main__":
    run_post("top", main, sys.argv)
