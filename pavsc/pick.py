# ==================================================================================================
# pavsc/pick.py
# Post script printing the worst of named figures
# ==================================================================================================
import sys

from . import MeasureError, run_post
from .spiceout import read_figures
from .worst import worst


def pick(log, bound, names):
    """(figure name, value) of the worst of names in the log, for a row bounded by bound."""
    if not names:
        raise MeasureError("no figures named to pick from")
    return worst(read_figures(log, names), bound)


def main(argv):
    if len(argv) < 5:
        raise SystemExit("usage: python3 -m pavsc.pick RUN_LOG NAME max|min FIGURE [FIGURE ...]")
    log, name, bound, names = argv[1], argv[2], argv[3], argv[4:]
    key, value = pick(log, bound, names)
    print(f"* {name} is {key}, the worst of {' '.join(names)}")
    print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post("pick", main, sys.argv)
