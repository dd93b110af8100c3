# ==================================================================================================
# pavsc/ngrun.py
# ngspice runs of the command benches
# ==================================================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import MeasureError
from .spiceout import read_figures

ROOT = Path(__file__).resolve().parents[1]


def expand(path):
    """The text of a project file with its `.include $ROOT/...` lines inlined and $ROOT replaced."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        lines.append(expand(ROOT / match.group(1)) if match else line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def header_at(header, temp_c):
    """This corner's header, with its single .temp line set to temp_c."""
    header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp_c}", header)
    if count != 1:
        raise MeasureError("the header has no single .temp line")
    return header


def run(folder, deck, figures, timeout_s=1500):
    """Write deck into folder, run ngspice there, return the named figures from its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # kit start-up file, one thread
    kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit_init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a", encoding="utf-8") as init:
        init.write("\nset num_threads=1\n")

    # run
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w", encoding="utf-8") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=env, timeout=timeout_s, check=False)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {folder}/run.log")
    return read_figures(folder / "run.log", figures)


def corner():
    """The work folder, header text and cells netlist path that signoff gives this command."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as err:
        raise MeasureError(f"not run by signoff: {err} is not set") from None
