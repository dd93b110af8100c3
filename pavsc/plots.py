# ==================================================================================================
# pavsc/plots.py
# Curves of the datasheet from a sign-off run
# ==================================================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

from .drift import TEMPS_C, figure_name  # noqa: E402
from .spiceout import read_figures, read_table  # noqa: E402
from .top import edges, mean_over  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")


# ---- Command bench logs --------------------------------------------------------------------------
def corner_figures(runs, bench, names):
    """{corner: {name: value}} from each corner's command log of a command bench."""
    return {c: read_figures(Path(runs) / bench / c / "command.log", names) for c in CORNERS}


# ---- Model, temperature --------------------------------------------------------------------------
def plot_codes(runs, title, out_png):
    names = [f"vref_code{k}" for k in range(16)]
    figs = corner_figures(runs, "model", names)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1.6]})
    codes = np.arange(16)
    ideal = 0.6 + 0.12 * codes
    for corner, color in zip(CORNERS, ("C0", "C1", "C3")):
        v = np.array([figs[corner][n] for n in names])
        top.plot(codes, v, "o-", ms=3, lw=0.8, color=color, label=corner)
        bottom.plot(codes, (v - ideal) * 1e3, "o-", ms=3, lw=0.8, color=color)
    top.set_ylabel("VREF / V")
    top.legend(loc="upper left", fontsize=8)
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.set_ylabel("VREF - (0.6 + 0.12 code) / mV", fontsize=8)
    bottom.set_xlabel("code")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


def plot_temp(runs, title, out_png):
    names = [figure_name(t) for t in TEMPS_C]
    figs = corner_figures(runs, "tc", names)
    fig, ax = plt.subplots(1, 1, figsize=(7, 3.2))
    # process and supply of each corner
    labels = {"typical": "tt, 3.3 V", "slow_cold": "ss, 3.0 V", "fast_hot": "ff, 3.6 V"}
    for corner, color in zip(CORNERS, ("C0", "C1", "C3")):
        ax.plot(TEMPS_C, [figs[corner][n] for n in names], "o-", ms=4, lw=1.0, color=color,
                label=labels[corner])
    ax.set_ylabel("VREF at code 15 / V")
    ax.set_xlabel("temperature / C")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="best", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


# ---- Current by phase ----------------------------------------------------------------------------
def phase_currents(table, vddl):
    """(phase, mean supply current, length, period) of the last whole steady period."""
    t, half = table["time"], vddl / 2
    wakes = edges(t, table["en_bg"], half, True)
    if len(wakes) < 2:
        raise SystemExit("the table holds no whole steady period")
    start, stop = wakes[-2], wakes[-1]
    bg_off = [e for e in edges(t, table["en_bg"], half, False) if start < e < stop]
    s3_on = [e for e in edges(t, table["s3"], half, True) if start < e < stop]
    s3_off = [e for e in edges(t, table["s3"], half, False) if start < e < stop]
    if not (bg_off and s3_on and s3_off):
        raise SystemExit("the last steady period has no sample, refresh or sleep edge")

    # sample, amplify, refresh, sleep
    bounds = [("sample", start, bg_off[0]), ("amplify", bg_off[0], s3_on[0]),
              ("refresh", s3_on[0], s3_off[0]), ("sleep", s3_off[0], stop)]
    return [(name, mean_over(t, table["idd"], a, b), b - a, stop - start) for name, a, b in bounds]


def plot_current(table_path, title, out_png):
    tab = read_table(table_path, ["time", "idd", "en_bg", "s3"])
    vddl = float(np.max(tab["en_bg"]))
    phases = phase_currents(tab, vddl)
    fig, ax = plt.subplots(1, 1, figsize=(7, 3.0))
    names = [f"{n}\n{d * 1e6:.0f} us" for n, _, d, _ in phases]
    means = [i * 1e6 for _, i, _, _ in phases]
    shares = [i * d / p * 1e6 for _, i, d, p in phases]
    x = np.arange(len(phases))
    ax.bar(x - 0.2, means, 0.4, color="C0", label="mean in the phase")
    ax.bar(x + 0.2, shares, 0.4, color="C1", label="share of the period's average")
    for k, (m, sh) in enumerate(zip(means, shares)):
        ax.text(k - 0.2, m, f"{m:.2f}", ha="center", va="bottom", fontsize=7)
        ax.text(k + 0.2, sh, f"{sh:.2f}", ha="center", va="bottom", fontsize=7)
    ax.set_xticks(x, names, fontsize=8)
    ax.set_ylabel("supply current / uA")
    ax.set_title(f"{title}; period average {sum(shares):.2f} uA", fontsize=9)
    ax.legend(loc="upper right", fontsize=8)
    ax.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


def print_phases(runs):
    """The datasheet's table of current by phase at each corner, from top15's tables."""
    rows = {}
    for corner in CORNERS:
        tab = read_table(Path(runs) / "top15" / corner / "top.txt", ["time", "idd", "en_bg", "s3"])
        for name, i, d, p in phase_currents(tab, float(np.max(tab["en_bg"]))):
            rows.setdefault(name, []).append((d, i, i * d / p))
    print("| phase | clocks | " + " | ".join(f"{c}: mean, share" for c in CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name, cells in rows.items():
        text = " | ".join(f"{i * 1e6:.2f} uA, {sh * 1e6:.2f} uA" for _, i, sh in cells)
        print(f"| {name} | {cells[0][0] * 1e6:.0f} | {text} |")
    totals = [sum(cells[k][2] for cells in rows.values()) for k in range(len(CORNERS))]
    print("| the period | 50 | " + " | ".join(f"{t * 1e6:.2f} uA" for t in totals) + " |")


# ---- Noise ---------------------------------------------------------------------------------------
def plot_noise(runs, title, out_png):
    names = ["vn_bg_lo_uv", "vn_bg_hi_uv", "vn_x_uv", "vn_ota_uv", "vn_cl_uv", "vn_uv"]
    labels = ["bandgap and\nbuffer x G,\nbelow f_h", "bandgap and\nbuffer x G,\nabove f_h, x w",
              "kT/C frozen\non X, x w", "OTA", "kT/C on C_L", "total (rss)"]
    figs = corner_figures(runs, "noise", names)
    fig, ax = plt.subplots(1, 1, figsize=(7, 3.2))
    x = np.arange(len(names))
    for k, (corner, color) in enumerate(zip(CORNERS, ("C0", "C1", "C3"))):
        ax.bar(x + (k - 1) * 0.27, [figs[corner][n] for n in names], 0.27, color=color,
               label=corner)
    ax.set_xticks(x, labels, fontsize=7)
    ax.set_ylabel("rms noise at VREF / uV")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="upper center", fontsize=8)
    ax.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


def plot_hold(runs, title, out_png):
    """V_REF of the noise bench's kick run at each corner, from the kick through five refreshes."""
    fig, ax = plt.subplots(1, 1, figsize=(7, 3.2))
    for corner, color in zip(CORNERS, ("C0", "C1", "C3")):
        folder = Path(runs) / "noise" / corner
        tab = read_table(folder / "noise_alpha" / "alpha.txt", ["time", "vref", "kick"])
        alpha = read_figures(folder / "command.log", ["alpha"])["alpha"]
        t = tab["time"] * 1e6
        late = t >= 160
        kick = t[late][np.argmax(tab["kick"][late] > 0.5)]
        level = tab["vref"][late][t[late] < kick][-1]
        ax.plot(t[late], (tab["vref"][late] - level) * 1e3, lw=1.0, color=color,
                label=f"{corner}, alpha = {alpha:.3f}")
    ax.set_ylabel("VREF - level before the kick / mV")
    ax.set_xlabel("time / us (kick at 167 us, refreshes from 210.5 us, every 50 us)")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="lower right", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


# ---- Transients ----------------------------------------------------------------------------------
def plot_top(table_path, title, out_png):
    tab = read_table(table_path, ["time", "vref", "out", "x", "vbg"])
    t = tab["time"] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1.4]})
    top.plot(t, tab["out"], lw=0.6, color="0.6", label="OUT (OTA)")
    top.plot(t, tab["vref"], lw=1.2, color="C0", label="VREF (on C_L)")
    top.plot(t, tab["vbg"], lw=0.6, color="C2", label="VBG")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(t, tab["x"] * 1e3, lw=0.6, color="C3", label="X (mV)")
    bottom.set_ylabel("X / mV")
    bottom.set_xlabel("time / us")
    bottom.set_ylim(-500, 100)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


def plot_steps(up_path, down_path, title, out_png):
    fig, ax = plt.subplots(1, 1, figsize=(7, 3.2))
    for path, label, color in ((up_path, "code 0 to 15", "C0"), (down_path, "code 15 to 0", "C1")):
        tab = read_table(path, ["time", "vref"])
        ax.plot(tab["time"] * 1e6, tab["vref"], lw=1.0, color=color, label=label)
    ax.set_ylabel("VREF / V")
    ax.set_xlabel("time / us (enable at 5 us, code step at 165 us)")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="lower right", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out_png, dpi=90)


# ---- Command line --------------------------------------------------------------------------------
PLOTS = {"codes": plot_codes, "temp": plot_temp, "current": plot_current, "noise": plot_noise,
         "hold": plot_hold}
USAGE = """The datasheet's plots, from what a sign-off run left (tables and command benches' logs).

  python3 -m pavsc.plots TABLE TITLE OUT.png
      V_REF, V(OUT) and V_BG, and below them V(X), over the whole run of a top bench
  python3 -m pavsc.plots step UP_TABLE DOWN_TABLE TITLE OUT.png
      V_REF through the code-step benches' runs (code 0 to 15 and 15 to 0 in sleep)
  python3 -m pavsc.plots codes RUNS TITLE OUT.png
      the model's settled V_REF at each code, at each corner (RUNS/model/CORNER/command.log)
  python3 -m pavsc.plots temp RUNS TITLE OUT.png
      settled V_REF at code 15 against temperature at each corner (RUNS/tc/CORNER/command.log)
  python3 -m pavsc.plots current TABLE TITLE OUT.png
      the supply current of a top bench's last steady period, averaged over each phase
  python3 -m pavsc.plots phases RUNS
      a table of top15's supply current by phase of the last steady period at each corner
  python3 -m pavsc.plots noise RUNS TITLE OUT.png
      the noise estimate's terms at each corner (RUNS/noise/CORNER/command.log)
  python3 -m pavsc.plots hold RUNS TITLE OUT.png
      V_REF of the noise bench's kick run at each corner (RUNS/noise/CORNER/noise_alpha)
"""

if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "phases":
        print_phases(sys.argv[2])
    elif len(sys.argv) == 6 and sys.argv[1] == "step":
        plot_steps(*sys.argv[2:])
    elif len(sys.argv) == 5 and sys.argv[1] in PLOTS:
        PLOTS[sys.argv[1]](*sys.argv[2:])
    elif len(sys.argv) == 4:
        plot_top(*sys.argv[1:])
    else:
        raise SystemExit(USAGE)
