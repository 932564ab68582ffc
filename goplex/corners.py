"""Worst value over corners."""

import math


def worst(values, sense):
    """Corner and value that bound a row: sense 'max' is an upper limit, 'min' a lower."""
    if sense not in ("max", "min"):
        raise ValueError(f"unknown sense {sense!r}")
    if not values:
        raise ValueError("no corner values")
    for corner, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite value")
    pick = max if sense == "max" else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]
