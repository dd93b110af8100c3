# ==================================================================================================
# pavsc/spiceout.py
# Readers of ngspice logs and wrdata tables
# ==================================================================================================
import math
import re

import numpy as np

from . import MeasureError

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not finite")
    return value


def read_figures(path, names):
    """The last value printed as 'name = number' under each of names in the log at path."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.readlines()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    # a line naming a figure must hold one finite number
    found = {}
    for number, line in enumerate(lines, 1):
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = _number(match.group(2), f"{path}:{number}")
        elif any(re.match(rf"^\s*{re.escape(n)}\s*=", line) for n in names):
            raise MeasureError(f"{path}:{number}: garbled figure line: {line.strip()}")
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: no figure line for {', '.join(missing)}")
    return found


def read_table(path, columns):
    """Columns of a wrdata table (wr_singlescale, wr_vecnames) as a dict of numpy arrays."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            header = handle.readline().split()
            body = handle.read().split("\n")
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None

    # header of vector names
    if not header:
        raise MeasureError(f"{path}: empty table")
    header = [h.lower() for h in header]
    missing = [c for c in columns if c.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")

    # one row a time point
    rows = []
    for number, line in enumerate(body, 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        rows.append([_number(f, f"{path}:{number}") for f in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return {c: data[:, header.index(c.lower())] for c in columns}
