"""Figures of the code-step benches (code_step_up, code_step_down) from their wrdata table.

The deck enables the circuit at one code, steps the code pins to another while the circuit is
steady (in sleep), and writes, one row a time point: time, vref, vbg, en, en_bg and s3 at logic
level; its log holds 'code = N', 'code_to = N', 'tstep = T' (s) and 'vddl = V'. Definitions:

  vref_v        V(VREF) 1 us after s3 opens in the last refresh that leaves that 1 us in the run
  vref_step_mv  |difference of the last two such reads| (the new level has settled)
  err_mv        |vref_v - G*V_BG| at the new code, V_BG as in the top benches
  settle_us     from the code step to the last time V(VREF) lies more than 12 mV from vref_v
                (the specification's 150 us from enable, applied to a change: case R2)
  vref_min_v    the lowest V(VREF) from the step on: with C_L charged, the start-up period's ramp
                first pulls V_REF toward its starting level while ready is low
"""
import sys

import numpy as np

from . import MeasureError, print_figures, run_post
from .spiceout import read_figures, read_table
from .top import reads_after, settle_time, vbg_of_last_wake

COLUMNS = ["time", "vref", "vbg", "en", "en_bg", "s3"]


def measure(table, code_to, tstep, vddl):
    """The code-step figures from a table (dict of arrays), the new code, the step time (s)."""
    if not 0 <= code_to <= 15:
        raise MeasureError(f"code {code_to} is out of 0..15")
    t = table["time"]
    if not t[0] < tstep < t[-1]:
        raise MeasureError(f"the step at {tstep:.3g} s is outside the run")
    half = vddl / 2
    # the start-up period after the step ends with a read; two steady refreshes must follow it
    reads, volts = reads_after(t, table["vref"], table["s3"], half, tstep, "the step's start-up period")
    vbg = vbg_of_last_wake(t, table["vbg"], table["en_bg"], half, reads[-1])
    vref = float(volts[-1])
    late = t >= tstep
    settle = settle_time(t, table["vref"], vref, tstep, tstep)
    return {
        "vref_v": vref,
        "vref_step_mv": abs(volts[-1] - volts[-2]) * 1e3,
        "err_mv": abs(vref - (5 + code_to) / 10 * vbg) * 1e3,
        "settle_us": settle * 1e6,
        "vref_min_v": float(np.min(table["vref"][late])),
    }


def main(argv):
    """post script of the code-step benches: python3 -m pavsc.codestep RUN_LOG TABLE."""
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m pavsc.codestep RUN_LOG TABLE")
    fig = read_figures(argv[1], ["code_to", "tstep", "vddl"])
    result = measure(read_table(argv[2], COLUMNS), int(round(fig["code_to"])), fig["tstep"], fig["vddl"])
    print_figures(result)


if __name__ == "__main__":
    run_post("codestep", main, sys.argv)
