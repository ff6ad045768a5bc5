import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

WAVE_FILE = "enable_wave.txt"
COLUMNS = ("time", "v(inp)", "v(inn)", "v(div)", "v(vddr)", "v(pw_en)")
RATIO = 16
COUNT_START = 20e-9
# the chain's delay from the 2 GHz input to div is under 2 ns at every corner: the open intervals
# at the ends of the record may hold this many input cycles more before an edge counts as missing
END_SLACK = 4
TAP_PERIOD = 2e-9
DROOP_SPAN = 200e-9
SETTLED_SPAN = 40e-9
BAND = 5e-3
GRID_STEP = 1e-12


# WAVEFORM

def read_wave(path):
    data = read_wrdata(path)
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return {name: data[name] for name in COLUMNS}


def enable_time(t, pw_en):
    """First rising crossing of pw_en at half its final value."""
    final = float(pw_en[-1])
    if final <= 0:
        raise MeasureError("pw_en does not end high")
    rises = crossings(t, pw_en, final / 2, "rise")
    if len(rises) == 0:
        raise MeasureError("pw_en has no rising edge")
    return float(rises[0])


# COUNT

def count_error(t, vin, vdiv, vddr, start=COUNT_START, ratio=RATIO, slack=END_SLACK):
    """Largest |N - ratio| over the div rising edges from start to the end of the record.

    N is the length of the interval from one div rising edge (at half the local vddr) to the
    next, in input periods (the median spacing of the input's rising zero crossings), rounded.
    Counting the crossings inside the interval instead reads 15 and 17 whenever the chain's delay
    is a whole number of input periods, since a picosecond of droop moves an input edge across
    the div edge. The open intervals from start to the first div edge and from the last one to
    the end count only their excess over ratio + slack, so a divider that stops still shows as a
    large error.
    """
    t = np.asarray(t, dtype=float)
    if not t[0] <= start < t[-1]:
        raise MeasureError("count start outside the record")
    inputs = crossings(t, vin, 0.0, "rise")
    inputs = inputs[inputs >= start]
    if len(inputs) < ratio:
        raise MeasureError(f"{len(inputs)} input edges after the start, fewer than one division")
    divs = crossings(t, np.asarray(vdiv, dtype=float) - np.asarray(vddr, dtype=float) / 2, 0.0, "rise")
    divs = divs[divs >= start]
    period = float(np.median(np.diff(inputs)))
    errors = []
    for a, b in zip(divs[:-1], divs[1:]):
        errors.append(abs(int(round((b - a) / period)) - ratio))
    head_end = divs[0] if len(divs) else t[-1]
    tail_start = divs[-1] if len(divs) else t[-1]
    head = np.count_nonzero(inputs < head_end)
    tail = np.count_nonzero(inputs >= tail_start)
    errors.append(max(0, head - ratio - slack))
    errors.append(max(0, tail - ratio - slack))
    return int(max(errors))


# SUPPLY

def uniform(t, v, step=GRID_STEP):
    t = np.asarray(t, dtype=float)
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, np.asarray(v, dtype=float))


def moving_average(t, v, window=TAP_PERIOD, step=GRID_STEP):
    """Average of v over the window ending at each returned time (trailing window)."""
    grid, samples = uniform(t, v, step)
    size = int(round(window / step))
    if size < 1 or size > len(samples):
        raise MeasureError("averaging window longer than the record")
    total = np.concatenate([[0.0], np.cumsum(samples)])
    average = (total[size:] - total[:-size]) / size
    return grid[size - 1:], average


def settled_level(t, v, span=SETTLED_SPAN, step=GRID_STEP):
    grid, samples = uniform(t, v, step)
    inside = grid >= grid[-1] - span
    return float(np.mean(samples[inside]))


def droop(t, vddr, t_enable, window=TAP_PERIOD, span=DROOP_SPAN):
    """vddr averaged over the tap period before enable minus the lowest tap-period average after it.

    Every average is over one tap period; the ones after enable start at or after the enable edge
    and end within span of it.
    """
    t = np.asarray(t, dtype=float)
    if t_enable - window < t[0]:
        raise MeasureError("no full averaging window before enable")
    if t[-1] < t_enable + span - window:
        raise MeasureError("record ends before the droop span")
    ends, average = moving_average(t, vddr, window)
    before = float(np.interp(t_enable, ends, average))
    after = average[(ends >= t_enable + window) & (ends <= t_enable + span)]
    if len(after) == 0:
        raise MeasureError("no averaging window after enable")
    return before - float(np.min(after))


def recovery(t, vddr, t_enable, window=TAP_PERIOD, band=BAND, span=SETTLED_SPAN):
    """Time from enable to the end of the last tap-period average outside band of the settled level.

    Returns (time, recovered); recovered is False when the last average is still outside the band.
    """
    settled = settled_level(t, vddr, span)
    ends, average = moving_average(t, vddr, window)
    keep = ends >= t_enable + window
    ends, average = ends[keep], average[keep]
    if len(ends) == 0:
        raise MeasureError("no averaging window after enable")
    outside = np.abs(average - settled) > band
    if not np.any(outside):
        return 0.0, True
    last = int(np.nonzero(outside)[0][-1])
    return float(ends[last] - t_enable), last < len(ends) - 1


# FIGURES

def measure(path):
    wave = read_wave(path)
    t = wave["time"]
    vin = wave["v(inp)"] - wave["v(inn)"]
    t_enable = enable_time(t, wave["v(pw_en)"])
    recovery_s, recovered = recovery(t, wave["v(vddr)"], t_enable)
    figures = {
        "count_error": count_error(t, vin, wave["v(div)"], wave["v(vddr)"]),
        "droop_mv": droop(t, wave["v(vddr)"], t_enable) * 1e3,
        "recovery_ns": recovery_s * 1e9,
    }
    return figures, recovered


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures, recovered = measure(os.path.join(folder, WAVE_FILE))
    print(f"count_error = {figures['count_error']}")
    print(f"droop_mv = {figures['droop_mv']:.6g}")
    print(f"recovery_ns = {figures['recovery_ns']:.6g}")
    if not recovered:
        print("enable_measure: vddr's tap-period average is still outside 5 mV of its settled level "
              "at the end of the record", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        print(f"enable_measure: {err}", file=sys.stderr)
        sys.exit(1)
