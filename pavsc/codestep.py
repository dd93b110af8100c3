# ==================================================================================================
# pavsc/codestep.py
# Figures of the code-step benches
# ==================================================================================================
import sys

import numpy as np

from . import MeasureError, print_figures, run_post
from .spiceout import read_figures, read_table
from .top import reads_after, settle_time, settled_level, vbg_of_last_wake

COLUMNS = ["time", "vref", "vbg", "en", "en_bg", "s3"]


def measure(table, code_to, tstep, vddl):
    """The code-step figures from a table (dict of arrays), the new code, the step time (s)."""
    if not 0 <= code_to <= 15:
        raise MeasureError(f"code {code_to} is out of 0..15")
    t = table["time"]
    if not t[0] < tstep < t[-1]:
        raise MeasureError(f"the step at {tstep:.3g} s is outside the run")
    half = vddl / 2

    # start-up read and two steady refreshes after the step
    reads, volts = reads_after(t, table["vref"], table["s3"], half, tstep,
                               "the step's start-up period")
    vbg = vbg_of_last_wake(t, table["vbg"], table["en_bg"], half, reads[-1])
    vref, extra = settled_level(volts)

    # settling and dip from the step on
    late = t >= tstep
    settle = settle_time(t, table["vref"], vref, tstep, tstep)
    return {
        "vref_v":       vref,
        "vref_extrap_mv": abs(extra) * 1e3,
        "vref_step_mv": abs(volts[-1] - volts[-2]) * 1e3,
        "err_mv":       abs(vref - (5 + code_to) / 10 * vbg) * 1e3,
        "settle_us":    settle * 1e6,
        "vref_min_v":   float(np.min(table["vref"][late])),
    }


def main(argv):
    """Post script of the code-step benches: python3 -m pavsc.codestep RUN_LOG TABLE."""
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m pavsc.codestep RUN_LOG TABLE")
    fig = read_figures(argv[1], ["code_to", "tstep", "vddl"])
    result = measure(read_table(argv[2], COLUMNS), int(round(fig["code_to"])), fig["tstep"],
                     fig["vddl"])
    print_figures(result)


if __name__ == "__main__":
    run_post("codestep", main, sys.argv)
