# ==================================================================================================
# pavsc/worst.py
# Worst-case pick over corners and samples
# ==================================================================================================
from . import MeasureError


def worst(values, bound):
    """(key, value) of the worst entry of values (a dict) for a figure with bound 'max' or 'min'."""
    if bound not in ("max", "min"):
        raise MeasureError(f"bound must be 'max' or 'min', not {bound!r}")
    if not values:
        raise MeasureError("no values to pick from")

    # Sort the keys to make a tie go to the same key whatever the input's order.
    keys = sorted(values, key=str)
    sign = 1 if bound == "max" else -1
    best = keys[0]
    for key in keys[1:]:
        if sign * values[key] > sign * values[best]:
            best = key
    return best, values[best]
