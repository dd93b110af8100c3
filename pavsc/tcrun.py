# ==================================================================================================
# pavsc/tcrun.py
# Temperature bench at code 15 and its box drift
# ==================================================================================================
import sys
import subprocess
from concurrent.futures import ThreadPoolExecutor

from . import MeasureError
from .drift import TEMPS_C, box_ppm, figure_name
from .ngrun import ROOT, corner, expand, header_at, run
from .spiceout import read_table
from .top import edges, reads_after, settled_level
from .worst import worst

WORKERS = 2

CONTROL = """
* The print step is also ngspice's largest time step: 100 ns lets the sleeps go in long steps,
* while every clock and switch edge still gets its own breakpoints (10 ns took 1.7 times as long
* for the same figures; note "Sign-off time of the whole-circuit runs"). Stop at 264 us, 0.5 us
* past the read after the second steady refresh.
.control
save v(vref) v(s3) v(en) v(vddl)
tran 100n 264u
let vref = v(vref)
let s3 = v(s3)
let en = v(en)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tc.txt vref s3 en
let vddl_v = v(vddl)[length(v(vddl)) - 1]
echo "vddl = $&vddl_v"
.endc
.end
"""


def deck_text(header, netlist, temp_c):
    """One temperature's deck: this corner's header at temp_c, the cells, code 15, the stimulus."""
    return (f"* pavsc tc: code 15 at {temp_c} C\n{header_at(header, temp_c)}\n"
            f".param code=15 code_to=15 tstep=1\n"
            f".include {netlist}\n{expand(ROOT / 'bench' / 'top.inc')}\n{CONTROL}")


def settled_read(table, vddl):
    """(settled V_REF, |last two reads' difference|, |extrapolation|) after a run's enable edge."""
    half = vddl / 2
    en_rise = edges(table["time"], table["en"], half, True)
    if len(en_rise) == 0:
        raise MeasureError("no enable edge")
    _, volts = reads_after(table["time"], table["vref"], table["s3"], half, en_rise[0],
                           "the start-up period")
    vref, extra = settled_level(volts)
    return vref, abs(float(volts[-1] - volts[-2])), abs(extra)


def main():
    workdir, header, netlist = corner()

    def one(temp_c):
        folder = workdir / f"tc_{figure_name(temp_c)}"
        vddl = run(folder, deck_text(header, netlist, temp_c), ["vddl"])["vddl"]
        return settled_read(read_table(folder / "tc.txt", ["time", "vref", "s3", "en"]), vddl)

    # Run two temperatures at a time, one ngspice thread each: signoff already runs the three
    # corners' commands beside the other benches, and five at a time only shared the cores, each
    # run costing 6-17% more CPU time than a top bench's run of the same length.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        reads = list(pool.map(one, TEMPS_C))

    # figures
    volts = [volt for volt, _, _ in reads]
    steps = {figure_name(temp_c): step * 1e3 for temp_c, (_, step, _) in zip(TEMPS_C, reads)}
    extras = {figure_name(temp_c): extra * 1e3 for temp_c, (_, _, extra) in zip(TEMPS_C, reads)}
    for temp_c, volt in zip(TEMPS_C, volts):
        print(f"{figure_name(temp_c)} = {volt:.6g}")
    where, step = worst(steps, "max")
    print(f"* tc_step_mv is the step of the last two refresh reads at {where}")
    print(f"tc_step_mv = {step:.4g}")
    where, extra = worst(extras, "max")
    print(f"* tc_extrap_mv is the largest extrapolation to the settled level, at {where}")
    print(f"tc_extrap_mv = {extra:.4g}")
    print(f"tc_ppm = {box_ppm(TEMPS_C, volts):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as err:
        sys.exit(f"tc: {err}")
