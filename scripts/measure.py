import math

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT

def read_wrdata(path):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite sample")
    return {name: rows[:, k] for k, name in enumerate(names)}


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value differ in shape")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    # ngspice repeats a time point at breakpoints, so only a step back is an error
    if np.any(np.diff(t) < 0):
        raise MeasureError("time steps back")
    return t, v


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def duty_cycles(t, v, level):
    """High time over period for each full cycle, rising edge to rising edge."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"cycle at {start:.4g} s has {len(inside)} falling edges")
        duties.append((inside[0] - start) / (stop - start))
    if not duties:
        raise MeasureError("no full cycle")
    return np.array(duties)


# LOOP

def phase_errors(ref_edges, div_edges, period):
    """Divider edge minus reference edge for each reference edge (positive: divider late).

    A reference edge with no divider edge within half a period is an error: the loop
    is not in phase lock there, and a silent gap would hide it.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasureError("no edges")
    errors = []
    for edge in ref_edges:
        k = np.argmin(np.abs(div_edges - edge))
        error = div_edges[k] - edge
        if abs(error) > period / 2:
            raise MeasureError(f"no divider edge within half a period of {edge:.4g} s")
        errors.append(error)
    return np.array(errors)


def counts_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow_k, slow_k+1)."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if len(slow_edges) < 2:
        raise MeasureError("fewer than two slow edges")
    if len(fast_edges) == 0 or fast_edges[0] > slow_edges[0] or fast_edges[-1] < slow_edges[-1]:
        raise MeasureError("fast edges do not span the slow edges")
    return np.array([np.count_nonzero((fast_edges >= a) & (fast_edges < b))
                     for a, b in zip(slow_edges[:-1], slow_edges[1:])])


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])


# SPECTRUM AND POWER

def tone_amplitude(t, v, freq, start=None, cycles=None):
    """Amplitude of the component at freq over a whole number of its periods, line removed."""
    t, v = _check(t, v)
    if freq <= 0:
        raise MeasureError("frequency must be positive")
    start = t[0] if start is None else start
    available = int(math.floor((t[-1] - start) * freq + 1e-9))
    cycles = available if cycles is None else cycles
    if cycles < 2 or cycles > available:
        raise MeasureError(f"{available} whole periods available, {cycles} asked")
    stop = start + cycles / freq
    points = 64 * cycles
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, t, v)
    # the line and the tone are fitted together: a line removed first takes part of a sine
    # with it (15 % over two periods)
    x = (grid - grid.mean()) * freq
    phase = 2 * math.pi * freq * grid
    basis = np.column_stack([np.ones_like(x), x, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(coefficients[2], coefficients[3])


def average_power(t, v, i, start=None, stop=None):
    """Mean of v*i over [start, stop] (the source convention's sign is the caller's)."""
    t, v = _check(t, v)
    t, i = _check(t, i)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("window outside the record")
    grid = np.linspace(start, stop, 20001)
    p = np.interp(grid, t, v) * np.interp(grid, t, i)
    return float(np.trapezoid(p, grid) / (stop - start))


# LOOP FIGURES

def lock_error(ref_edges, div_edges, period, last=64):
    """Largest |phase error| over the last reference edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < last:
        raise MeasureError(f"{len(ref_edges)} reference edges, {last} needed")
    return float(np.max(np.abs(phase_errors(ref_edges[-last:], div_edges, period))))


def count_error(osc_edges, ref_edges, ratio):
    """Largest error of the oscillator cycles counted in one reference cycle against ratio."""
    counts = counts_between(osc_edges, ref_edges)
    return int(np.max(np.abs(counts - ratio)))


def correction_sign(start_error, charge, gain):
    """+1 when the pump's net charge moves the frequency against the starting phase error.

    start_error: divider edge minus reference edge (positive: divider late, so the
    oscillator must speed up); charge: net charge into the filter (or its sign);
    gain: the oscillator's frequency per volt (or its sign).
    """
    if start_error == 0 or charge == 0 or gain == 0:
        raise MeasureError("a zero error, charge or gain has no sign")
    return 1 if math.copysign(1, start_error) * math.copysign(1, charge) * math.copysign(1, gain) > 0 else -1
