"""The datasheet's plots, from the tables that the top benches write (pavsc.top's columns).

  python3 -m pavsc.plots TABLE TITLE OUT.png
      V_REF, V(OUT) and V_BG, and below them V(X), over the whole run of a top bench
  python3 -m pavsc.plots step UP_TABLE DOWN_TABLE TITLE OUT.png
      V_REF through the code-step benches' runs (code 0 to 15 and 15 to 0 in sleep)
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .spiceout import read_table  # noqa: E402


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


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "step":
        plot_steps(*sys.argv[2:])
    elif len(sys.argv) == 4:
        plot_top(*sys.argv[1:])
    else:
        raise SystemExit("usage: python3 -m pavsc.plots TABLE TITLE OUT.png\n"
                         "       python3 -m pavsc.plots step UP_TABLE DOWN_TABLE TITLE OUT.png")
