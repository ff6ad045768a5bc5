import math

import numpy as np


class SlopeError(ValueError):
    pass


def slope(x, y):
    """Least-squares slope of y against x; x and y of equal length, three points or more."""
    if x is None or y is None:
        raise SlopeError("missing input")
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise SlopeError("x and y differ in shape")
    if len(x) < 3:
        raise SlopeError("fewer than three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SlopeError("non-finite point")
    spread = x - x.mean()
    if not np.any(spread):
        raise SlopeError("x does not vary")
    return float(np.sum(spread * (y - y.mean())) / np.sum(spread * spread))


def parse_figures(text):
    """The `name = value` lines of an ngspice log, one value a name."""
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2 or " " in parts[0].strip():
            continue
        name = parts[0].strip()
        try:
            value = float(parts[1].split()[0])
        except (ValueError, IndexError):
            continue
        if not math.isfinite(value):
            raise SlopeError(f"{name} is not finite")
        figures[name] = value
    return figures
