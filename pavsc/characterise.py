# ==================================================================================================
# pavsc/characterise.py
# Model bench from block benches and one whole-circuit run
# ==================================================================================================
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import MeasureError
from .ngrun import ROOT, corner, expand, run
from .spiceout import read_table
from .top import COLUMNS, measure

VB_FREEZE      = 1.2     # V, ideal VB of bench/model_freeze.sp
DROOP_WINDOW_S = 50e-6   # hold of bench/switches_droop.sp
CODES          = range(16)
MODEL_TSTOP_US = 2014    # us, 35 periods past the top benches' record: the model's V_REF settled

# block figures by bench
ARRAY  = ["cs0_f", "cs1_f", "cs2_f", "cs3_f", "cs4_f", "ca_f", "cpx_f"]
SAMPLE = ["vbg_v", "vosb_v"]
OTA    = ["a0", "vos_v", "vtrim_v", "vcal_v", "vm_v"]
FREEZE = ["vx_v"]
DROOP  = ["droop_uv"]
_FC = re.compile(r"^loop (\w+): fc (\S+) Hz\s*$")


# ---- Block benches -------------------------------------------------------------------------------
def deck(header, netlist, bench, params=""):
    """A block bench's deck: the corner's header, extra .params, the cells and the bench."""
    return (f"* pavsc model: {bench}\n{header}\n{params}\n.include {netlist}\n"
            f"{expand(ROOT / 'bench' / bench)}\n.end\n")


def crossovers(log, loops):
    """The crossover frequency (Hz) of each named loop from ota_loop's 'loop N: fc F Hz' lines."""
    found = {}
    try:
        lines = Path(log).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read {log}: {err}") from None
    for line in lines:
        match = _FC.match(line.strip())
        if match and match.group(1) in loops:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{log}: garbled crossover line: {line.strip()}") from None
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"{log}: crossover of loop {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [n for n in loops if n not in found]
    if missing:
        raise MeasureError(f"{log}: no crossover for loop {', '.join(missing)}")
    return found


def supply(header):
    """The corner's analog supply from its header's '.param vdd=' line."""
    found = re.findall(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)\s*$", header)
    if len(found) != 1:
        raise MeasureError("the header has no single '.param vdd=' line")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"the header's vdd '{found[0]}' is not a number") from None


def cs15(fig):
    """C_S at code 15: every bit."""
    return sum(fig[f"cs{k}_f"] for k in range(5))


def vout_for_freeze(fig):
    """OUT that the freeze bench holds, C_S(15)/C_A x VB_FREEZE, which keeps X near 0 V."""
    return cs15(fig) / fig["ca_f"] * VB_FREEZE


# ---- Model quantities ----------------------------------------------------------------------------
def parameters(fig):
    """The model's quantities (SI units) from the block benches' figures (a dict by name)."""
    # every figure present, finite and within what the circuit can give
    need = ARRAY + SAMPLE + OTA + FREEZE + DROOP + ["fc_15r", "fc_15b", "vdd"]
    missing = [n for n in need if n not in fig]
    if missing:
        raise MeasureError(f"no block figure for {', '.join(missing)}")
    for name in need:
        if not isinstance(fig[name], (int, float)) or not math.isfinite(fig[name]):
            raise MeasureError(f"block figure {name} is not a finite number: {fig[name]!r}")
    for name in ["cs0_f", "cs1_f", "cs2_f", "cs3_f", "cs4_f", "ca_f", "a0", "fc_15r", "fc_15b"]:
        if fig[name] <= 0:
            raise MeasureError(f"block figure {name} = {fig[name]} is not positive")
    if not 1.0 <= fig["vbg_v"] <= 1.4:
        raise MeasureError(f"V_BG = {fig['vbg_v']} V: the bandgap did not start")

    # qfix = (C_S,total + C_A + C_PX) V(X) - C_A VOUT + C_S(15) VB_FREEZE
    cs_total = cs15(fig)
    qfix = ((cs_total + fig["ca_f"] + fig["cpx_f"]) * fig["vx_v"]
            - fig["ca_f"] * vout_for_freeze(fig) + cs_total * VB_FREEZE)
    return {
        "vbg":   fig["vbg_v"],
        "vosb":  fig["vosb_v"],
        "a0":    fig["a0"],
        "vos":   fig["vos_v"],
        "vtrim": fig["vtrim_v"],
        "vcal":  fig["vcal_v"],
        "cs0":   fig["cs0_f"],
        "cs1":   fig["cs1_f"],
        "cs2":   fig["cs2_f"],
        "cs3":   fig["cs3_f"],
        "cs4":   fig["cs4_f"],
        "ca":    fig["ca_f"],
        "cpx":   max(fig["cpx_f"], 0.0),
        "qfix":  qfix,
        "tau_r": 1 / (2 * math.pi * fig["fc_15r"]),
        "tau_b": 1 / (2 * math.pi * fig["fc_15b"]),
        "droop": fig["droop_uv"] * 1e-6 / DROOP_WINDOW_S,
        "vtrip": fig["vm_v"],
        "vdd":   fig["vdd"],
    }


# ---- Model and transistor runs -------------------------------------------------------------------
def plusargs(params):
    """The model's plusargs for vvp, one +name=value each, full precision."""
    return [f"+{name}={value:.10g}" for name, value in params.items()]


_MODEL_LINE = re.compile(r"^(vref_settled|trim)\s*=\s*(\S+)\s*$")


def read_model(text):
    """(vref_settled, trim) from the model run's output; anything missing or garbled is refused."""
    found = {}
    for line in text.splitlines():
        match = _MODEL_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"model run: garbled line '{line.strip()}'") from None
    if set(found) != {"vref_settled", "trim"} or not math.isfinite(found["vref_settled"]):
        raise MeasureError(f"model run printed no settled V_REF and trim: {text[-300:]!r}")
    return found["vref_settled"], int(found["trim"])


def build_model(out):
    """Compile the controller's RTL with the model and its run (Icarus); the image's path."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    image = out / "pavsc_model.vvp"
    sources = [ROOT / "rtl" / "pavsc_ctrl.sv", ROOT / "model" / "pavsc_model.sv",
               ROOT / "model" / "pavsc_model_tb.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "pavsc_model_tb",
                           "-o", str(image)]
                          + [str(s) for s in sources], capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr.strip()[-500:]}")
    return image


def run_model(image, params, code, timeout_s=300):
    """The model's settled V_REF and trim at one code."""
    done = subprocess.run(["vvp", "-n", str(image), f"+code={code}", f"+tstop_us={MODEL_TSTOP_US}"]
                          + plusargs(params),
                          capture_output=True, text=True, timeout=timeout_s, check=False)
    if done.returncode != 0:
        raise MeasureError(f"model run at code {code} exited with {done.returncode}: "
                           f"{done.stderr[-300:]}")
    return read_model(done.stdout)


def transistor_run(folder, header, netlist):
    """The whole circuit at code 15 to 264 us: (settled V_REF, trim) read as in the top benches."""
    text = (f"* pavsc model: the transistors at code 15\n{header}\n"
            f".param code=15 code_to=15 tstep=1\n"
            f".include {netlist}\n{expand(ROOT / 'bench' / 'top.inc')}\n"
            f"{expand(ROOT / 'bench' / 'top_run.inc')}\n.end\n")
    vddl = run(folder, text, ["vddl"])["vddl"]
    result = measure(read_table(Path(folder) / "top.txt", COLUMNS), 15, vddl)
    return result["vref_v"], result["trim"]


# ---- Bench ---------------------------------------------------------------------------------------
def main():
    workdir, header, netlist = corner()

    def block(name, bench, figures, params=""):
        return run(workdir / name, deck(header, netlist, bench, params), figures)

    # whole circuit beside the block benches
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(transistor_run, workdir / "transistors", header, netlist)
        fig = {"vdd": supply(header)}
        fig.update(block("array", "model_array.sp", ARRAY))
        fig.update(block("sample", "model_sample.sp", SAMPLE))
        fig.update(block("ota", "model_ota.sp", OTA))
        fig.update(block("freeze", "model_freeze.sp", FREEZE,
                         f".param vout={vout_for_freeze(fig):.10g}"))
        run(workdir / "loop", deck(header, netlist, "ota_loop.sp"), [])
        fc = crossovers(workdir / "loop" / "run.log", ["15r", "15b"])
        fig["fc_15r"], fig["fc_15b"] = fc["15r"], fc["15b"]
        fig.update(block("droop", "switches_droop.sp", DROOP))

        # model at every code
        params = parameters(fig)
        image = build_model(workdir / "model")
        model = dict(zip(CODES, pool.map(lambda c: run_model(image, params, c), CODES)))
        vref_tr, trim_tr = whole.result()

    # figures
    for name in ARRAY + SAMPLE + OTA + FREEZE + DROOP + ["fc_15r", "fc_15b", "vdd"]:
        print(f"* block {name} = {fig[name]:.8g}")
    for name, value in params.items():
        print(f"* model {name} = {value:.8g}")
    for code in CODES:
        print(f"vref_code{code} = {model[code][0]:.7f}")
    print(f"trim_model = {model[15][1]}")
    print(f"vref_tr_v = {vref_tr:.7f}")
    print(f"trim_tr = {trim_tr}")
    print(f"err_mv = {abs(model[15][0] - vref_tr) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as err:
        sys.exit(f"model: {err}")
