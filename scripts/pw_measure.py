import math
import os
import sys

import numpy as np

WAVE_FILE = "corrector_wave.txt"
COLUMNS = ("time", "in", "clk_adc", "en", "vddr", "vddr_buf")
LAST_CYCLES = 20
BAND_PCT = 1.5


class MeasureError(Exception):
    pass


def read_wave(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasureError(f"unreadable waveform file {path}: {err}") from err
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise MeasureError(f"{path}: expected {len(COLUMNS)} columns and 2 or more rows, "
                           f"found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, i] for i, name in enumerate(COLUMNS)}


def crossings(t, v, level, edge):
    """Times where v crosses level (scalar or per sample), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - np.broadcast_to(np.asarray(level, dtype=float), t.shape)
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    elif edge == "fall":
        idx = np.nonzero((d[:-1] >= 0) & (d[1:] < 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def cycles(rises, falls):
    """(start, end, duty) of each cycle from one rising edge to the next."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    out = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges between rising edges at "
                               f"{start:.4e} and {end:.4e} s")
        out.append((start, end, (inside[0] - start) / (end - start)))
    return out


def duty_error_pct(cycle_list, last=LAST_CYCLES):
    if len(cycle_list) < last:
        raise MeasureError(f"{len(cycle_list)} cycles, {last} needed")
    duties = [c[2] for c in cycle_list[-last:]]
    return abs(100.0 * float(np.mean(duties)) - 50.0)


def settle_ns(cycle_list, t_enable, band_pct=BAND_PCT):
    """Time from enable to the start of the run of cycles that stays within 50 +- band."""
    after = [c for c in cycle_list if c[0] >= t_enable]
    if not after:
        raise MeasureError("no cycle after enable")
    outside = [c for c in after if abs(100.0 * c[2] - 50.0) > band_pct]
    if outside and outside[-1] is after[-1]:
        raise MeasureError(f"not settled: last cycle's duty {100.0 * after[-1][2]:.2f} %")
    start = outside[-1][1] if outside else after[0][0]
    return (start - t_enable) * 1e9


def edge_delay_ps(in_rises, clk_falls, period, last=LAST_CYCLES):
    """Mean delay from each of the last input rising edges to the next clk_adc falling edge."""
    clk_falls = np.asarray(clk_falls, dtype=float)
    delays = []
    for r in in_rises:
        later = clk_falls[clk_falls > r]
        if len(later):
            delays.append(later[0] - r)
    if len(delays) < last:
        raise MeasureError(f"{len(delays)} input edges followed by a sampling edge, {last} needed")
    delays = np.asarray(delays[-last:])
    if np.any(delays >= period):
        raise MeasureError("sampling edge more than one period after the input edge")
    return 1e12 * float(np.mean(delays))


def measure(path):
    w = read_wave(path)
    t = w["time"]
    en = crossings(t, w["en"], 0.5 * w["vddr"], "rise")
    if len(en) != 1:
        raise MeasureError(f"{len(en)} enable edges, 1 expected")
    clk_level = 0.5 * w["vddr_buf"]
    in_level = 0.5 * w["vddr"]
    clk_rises = crossings(t, w["clk_adc"], clk_level, "rise")
    clk_falls = crossings(t, w["clk_adc"], clk_level, "fall")
    in_rises = crossings(t, w["in"], in_level, "rise")
    if len(in_rises) < 2:
        raise MeasureError("fewer than two input edges")
    period = float(np.median(np.diff(in_rises)))
    cyc = [c for c in cycles(clk_rises, clk_falls) if c[0] >= en[0]]
    figures = {
        "duty_error_pct": duty_error_pct(cyc),
        "duty_pct": 100.0 * float(np.mean([c[2] for c in cyc[-LAST_CYCLES:]])),
        "edge_delay_ps": edge_delay_ps(in_rises, clk_falls, period),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    try:
        figures["settle_ns"] = settle_ns(cyc, en[0])
    except MeasureError as err:
        figures["settle_error"] = str(err)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = measure(os.path.join(folder, WAVE_FILE))
    for name in ("duty_error_pct", "duty_pct", "edge_delay_ps", "settle_ns"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    if "settle_error" in figures:
        print(f"pw_measure: settle_ns not measured: {figures['settle_error']}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        print(f"pw_measure: {err}", file=sys.stderr)
        sys.exit(1)
