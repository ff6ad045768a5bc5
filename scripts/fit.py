#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import measure  # noqa: E402
import pw_measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

FREF = 125e6
RATIO = 32
BANDS = 16
TUNE_POINTS = (0.30, 0.4375, 0.575, 0.7125, 0.85)
PUMP_POINTS = tuple(round(0.25 + 0.05 * k, 3) for k in range(14))
VMID = 0.575
EDGE_FIRST = 40
EDGE_LAST = 64
TUNE_STOP = 20e-9
TUNE_MARGIN = 1e-9
START_STOP = 240e-9
START_WINDOW = 10e-9
ENABLE = 1e-9
OSC_RESIDUAL = 15e6
RAIL_MARGIN = 0.01


class FitError(RuntimeError):
    pass


CHECKS = {}  # figures of the last run's own checks, printed by main

# Every part's runs share one limit on ngspice processes, so that the band runs can start as
# soon as the oscillator's long run ends while the other parts still run beside them.
SLOTS = threading.BoundedSemaphore(spice.WORKERS)


def simulate(folder, name, text, prepared=False):
    with SLOTS:
        return spice.run(folder, name, text, prepared=prepared)


# DECKS

def fill(name, **values):
    """The template benches/fit_NAME.sp with every {placeholder} replaced; one left over is an error."""
    path = os.path.join(BENCHES, f"fit_{name}.sp")
    with open(path) as handle:
        text = handle.read()
    missing = []

    def replace(match):
        key = match.group(1)
        if key not in values:
            missing.append(key)
            return match.group(0)
        return str(values[key])

    text = re.sub(r"\{([A-Za-z_][A-Za-z0-9_]*)\}", replace, text)
    if missing:
        raise FitError(f"{path}: no value for {', '.join(sorted(set(missing)))}")
    return text


def common(env):
    return {"header": spice.header(env).rstrip(), "root": ROOT, "vdd": f"{vdd_of(env):.4f}"}


def vdd_of(env):
    return float(env["SIGNOFF_VDD"])


def echoed(log, tag, width):
    """Rows of numbers that a deck echoed as `TAG v1 v2 ...`; an unparsed row is an error."""
    rows = []
    with open(log) as handle:
        for line in handle:
            words = line.strip().strip('"').split()
            if not words or words[0] != tag:
                continue
            if len(words) != width + 1:
                raise FitError(f"{log}: unparsed line {line.strip()!r}")
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise FitError(f"{log}: unparsed line {line.strip()!r}") from error
    return rows


def band_sources(code, vdd):
    return decks.band_sources(code, vdd).rstrip()


def sane(name, value, low, high):
    """value, or an error when it is missing, not finite or outside [low, high]."""
    if value is None or not math.isfinite(value) or not low <= value <= high:
        raise FitError(f"{name} = {value!r} is outside {low:g} to {high:g}")
    return value


# OSCILLATOR

def envelope(t, vd):
    """Start time and half peak-to-peak of each cycle, rising zero crossing to the next."""
    rises = measure.crossings(t, vd, 0.0, "rise")
    if len(rises) < 3:
        raise MeasureError("fewer than three oscillator cycles")
    index = np.searchsorted(t, rises)
    amplitude = np.array([0.5 * (vd[a:b + 1].max() - vd[a:b + 1].min())
                          for a, b in zip(index[:-1], index[1:])])
    return rises[:-1], amplitude


def settle_time(starts, values, final, band):
    """Time from which every value stays within band (relative) of final."""
    starts = np.asarray(starts, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or final == 0:
        raise MeasureError("no values to settle")
    outside = np.nonzero(np.abs(values - final) > band * abs(final))[0]
    if len(outside) == 0:
        return float(starts[0])
    if outside[-1] == len(values) - 1:
        raise MeasureError("not settled by the last value")
    return float(starts[outside[-1] + 1])


def oscillator_start(env, folder):
    """The long run at band 8, vctrl 0.575: settled levels and the start-up time."""
    vdd = vdd_of(env)
    vectors = ["v(outp)", "v(outn)", "v(ct)", "v(vddr)"] + [f"v(xvco.{name})" for name in decks.VCO_SLOW_NODES]
    kick = ENABLE + 0.2e-9
    deck = fill("osc_start", **common(env), bands=band_sources(8, vdd), vctrl=f"{VMID:.4f}",
                enable=f"{ENABLE:.4e}", enable_end=f"{ENABLE + 0.1e-9:.4e}",
                kick=f"{kick:.4e}", kick_on=f"{kick + 10e-12:.4e}", kick_off=f"{kick + 60e-12:.4e}",
                kick_end=f"{kick + 70e-12:.4e}", stop=f"{START_STOP:.4e}",
                vectors=" ".join(vectors), waves="osc_start_waves.txt")
    simulate(folder, "fit_osc_start", deck)
    data = spice.waves(folder, "osc_start_waves.txt")
    t = data["time"]
    vd = data["v(outp)"] - data["v(outn)"]
    levels = decks.read_levels(data, START_STOP - START_WINDOW, START_STOP)
    starts, amplitude = envelope(t, vd)
    final = float(np.mean(amplitude[starts > START_STOP - START_WINDOW - 1e-9]))
    sane("oscillator amplitude (V)", final, 0.05, 1.0)
    startup = settle_time(starts, amplitude, final, 0.10) - (ENABLE + 0.05e-9)
    rises = measure.crossings(t, vd, 0.0, "rise")
    tail = rises[rises > START_STOP - START_WINDOW]
    vddr = decks.time_mean(t, data["v(vddr)"], START_STOP - START_WINDOW, START_STOP)
    sane("vddr in the long run (V)", vddr, 0.8 * vdd, vdd)
    return {"levels": levels, "startup": startup, "amplitude": final, "vddr": vddr,
            "freq": decks.window_frequency(tail, 1, len(tail)),
            "early": decks.window_frequency(rises, EDGE_FIRST, EDGE_LAST)}


def tuning_table(env, folder):
    """f(band, vctrl) over every band and the five points, a band to each ngspice run."""
    start = oscillator_start(env, folder)
    sane("osc_startup_s", start["startup"], 1e-9, 300e-9)
    vdd = vdd_of(env)
    spice.prepare(folder)

    def band_run(band):
        deck = fill("tuning", **common(env), band=band, bands=band_sources(band, vdd),
                    vctrl_first=f"{TUNE_POINTS[0]:.4f}", vddr=f"{start['vddr']:.5f}",
                    levels="\n".join(decks.level_lines(start["levels"])),
                    vctrl_points=" ".join(f"{v:g}" for v in TUNE_POINTS), stop=f"{TUNE_STOP:.4e}",
                    stop_margin=f"{TUNE_MARGIN:.4e}", edge_first=EDGE_FIRST, edge_last=EDGE_LAST)
        return echoed(simulate(folder, f"fit_tuning_{band}", deck, prepared=True), "fit_tune", 4)

    rows = [row for band_rows in spice.in_parallel([(band_run, (band,)) for band in range(BANDS)])
            for row in band_rows]
    table = tuning_rows(rows)

    # the table's point at the long run's band and voltage against the long run's settled end
    residual = table[8, TUNE_POINTS.index(VMID)] - start["freq"]
    CHECKS["osc_residual_mhz"] = residual / 1e6
    CHECKS["osc_amplitude_v"] = start["amplitude"]
    if abs(residual) > OSC_RESIDUAL:
        raise FitError(f"tuning table reads {residual / 1e6:.1f} MHz off the long run's settled frequency")
    params = {"tune_vctrl_v": list(TUNE_POINTS), "osc_startup_s": start["startup"]}
    for band in range(BANDS):
        params[f"tune_hz_{band}"] = list(table[band])
    check_tuning(params)
    return params


def tuning_rows(rows):
    """16 x 5 frequencies from the echoed rows (band, vctrl, first edge, last edge)."""
    table = np.full((BANDS, len(TUNE_POINTS)), np.nan)
    for band, vctrl, first, last in rows:
        code = int(round(band))
        hits = [k for k, v in enumerate(TUNE_POINTS) if abs(v - vctrl) < 1e-6]
        if code != band or not 0 <= code < BANDS or len(hits) != 1:
            raise FitError(f"tuning row for band {band}, vctrl {vctrl} is not in the table")
        if not 0 < first < last:
            raise FitError(f"band {code}, vctrl {vctrl}: edges {first} and {last} are not in order")
        if not np.isnan(table[code, hits[0]]):
            raise FitError(f"band {code}, vctrl {vctrl} read twice")
        table[code, hits[0]] = (EDGE_LAST - EDGE_FIRST) / (last - first)
    if np.any(np.isnan(table)):
        raise FitError(f"tuning table has {int(np.sum(np.isnan(table)))} points missing")
    return table


def check_tuning(params):
    for band in range(BANDS):
        freqs = params[f"tune_hz_{band}"]
        for f in freqs:
            sane(f"tune_hz_{band}", f, 3.0e9, 5.2e9)
        if np.any(np.diff(freqs) <= 0):
            raise FitError(f"band {band}: frequency does not rise with vctrl: {freqs}")
    mids = [params[f"tune_hz_{band}"][2] for band in range(BANDS)]
    if np.any(np.diff(mids) >= 0):
        raise FitError("band frequencies do not fall with the code")


# PUMP

def pump_table(env, folder):
    """Up, down and leakage currents into vctrl over the window, switches held by levels."""
    deck = fill("pump", **common(env), vctrl_first=f"{PUMP_POINTS[0]:.4f}",
                vctrl_points=" ".join(f"{v:g}" for v in PUMP_POINTS))
    log = simulate(folder, "fit_pump", deck)
    currents = pump_rows(echoed(log, "fit_pump", 3))
    params = {"pump_vctrl_v": list(PUMP_POINTS), "pump_up_a": list(currents[0]),
              "pump_dn_a": list(-currents[1]), "pump_leak_a": list(currents[2])}
    check_pump(params)

    # The pump delivers 6-7 % less charge a pulse than its DC current says, so
    # both tables are scaled by the ratio of the charge slope to the DC current at VMID.
    deck = fill("charge", **common(env), vctrl=f"{VMID:.4f}", ref_delay=f"{CHARGE_REF_DELAY:.4e}",
                div_delay=f"{CHARGE_REF_DELAY + 1 / FREF:.4e}", step="5p", stop=f"{CHARGE_STOP:.4e}",
                edge=CHARGE_EDGE, offsets=" ".join(f"{v:.4e}" for v in CHARGE_OFFSETS))
    up_slope, dn_slope = charge_slopes(echoed(simulate(folder, "fit_charge", deck), "fit_charge", 3))
    up_ratio = up_slope / np.interp(VMID, PUMP_POINTS, params["pump_up_a"])
    dn_ratio = dn_slope / np.interp(VMID, PUMP_POINTS, params["pump_dn_a"])
    sane("pump_up_pulse_ratio", up_ratio, 0.6, 1.2)
    sane("pump_dn_pulse_ratio", dn_ratio, 0.6, 1.2)
    params["pump_up_a"] = [up_ratio * i for i in params["pump_up_a"]]
    params["pump_dn_a"] = [dn_ratio * i for i in params["pump_dn_a"]]
    params["pump_up_pulse_ratio"] = up_ratio
    params["pump_dn_pulse_ratio"] = dn_ratio
    pump_rails(env, folder)
    return params


def pump_rails(env, folder):
    """The pump held up, then down, into the filter alone must reach vdda and ground, where the
    model clamps vctrl."""
    deck = fill("rails", **common(env))
    high, low = rail_levels(echoed(simulate(folder, "fit_rails", deck), "fit_rail", 2), vdd_of(env))
    CHECKS["vctrl_high_v"] = high
    CHECKS["vctrl_low_v"] = low


def rail_levels(rows, vdd):
    """vctrl with the pump held up and held down, from rows of (state, level); each within
    RAIL_MARGIN of its rail."""
    levels = {int(state): level for state, level in rows}
    if len(rows) != 2 or sorted(levels) != [0, 1]:
        raise FitError(f"{len(rows)} rail rows read, one up and one down expected")
    return (sane("vctrl_high_v", levels[0], vdd - RAIL_MARGIN, vdd + RAIL_MARGIN),
            sane("vctrl_low_v", levels[1], -RAIL_MARGIN, RAIL_MARGIN))


def pump_rows(rows):
    """3 x points currents into vctrl (up on, dn on, both off) from the echoed rows."""
    table = np.full((3, len(PUMP_POINTS)), np.nan)
    for state, vctrl, current in rows:
        hits = [k for k, v in enumerate(PUMP_POINTS) if abs(v - vctrl) < 1e-6]
        if state not in (0, 1, 2) or len(hits) != 1 or not np.isnan(table[int(state), hits[0]]):
            raise FitError(f"pump row {state} {vctrl} {current} is not in the table or read twice")
        table[int(state), hits[0]] = current
    if np.any(np.isnan(table)):
        raise FitError(f"pump table has {int(np.sum(np.isnan(table)))} points missing")
    return table


CHARGE_REF_DELAY = 1e-9
CHARGE_EDGE = 4
CHARGE_STOP = CHARGE_REF_DELAY + (CHARGE_EDGE - 1) / FREF + 4.6e-9
CHARGE_OFFSETS = (-400e-12, 0.0, 400e-12)


def charge_slopes(rows):
    """Up and down pulse currents (A) from rows of (source offset, div minus ref, charge into
    vctrl over a reference period): the charge's slope on each side of the middle row."""
    if len(rows) != 3:
        raise FitError(f"{len(rows)} pump charge runs read, 3 expected")
    early, middle, late = sorted((apart, charge) for _, apart, charge in rows)
    if not (early[0] < -100e-12 and late[0] > 100e-12 and abs(middle[0]) < 100e-12):
        raise FitError("pump charge runs do not bracket lock: div minus ref "
                       + " ".join(f"{1e12 * row[0]:.0f}" for row in (early, middle, late)) + " ps")
    up = (late[1] - middle[1]) / (late[0] - middle[0])
    dn = (middle[1] - early[1]) / (middle[0] - early[0])
    sane("pump up pulse current (A)", up, 50e-6, 400e-6)
    sane("pump dn pulse current (A)", dn, 50e-6, 400e-6)
    return up, dn


def check_pump(params):
    up = np.array(params["pump_up_a"])
    dn = np.array(params["pump_dn_a"])
    leak = np.array(params["pump_leak_a"])
    for name, values in (("pump_up_a", up), ("pump_dn_a", dn)):
        for value in values:
            sane(name, value, 50e-6, 400e-6)
    for value in leak:
        sane("pump_leak_a", value, -10e-6, 10e-6)
    middle = [k for k, v in enumerate(PUMP_POINTS) if 0.30 <= v <= 0.85]
    mismatch = np.max(np.abs(up[middle] - dn[middle]) / (0.5 * (up[middle] + dn[middle])))
    if mismatch > 0.25:
        raise FitError(f"pump up and down differ by {100 * mismatch:.0f} % inside the window")


# DETECTOR

DETECTOR_REF_DELAY = 1e-9
DETECTOR_EDGE = 3  # the second compared edge: en is retimed on the first falling edge
DETECTOR_STOP = DETECTOR_REF_DELAY + DETECTOR_EDGE / FREF
WIDE_OFFSET_MAX = 1.28e-9
WIDE_RESOLUTION = 20e-12
# first offset tried, in resolution steps: the thresholds read 180-320 ps at slow and typical
WIDE_GUESS = 12


def detector_timing(env, folder):
    """Lock pulse, detector delays and the wide flag's thresholds, in one ngspice run."""
    deck = fill("detector", **common(env), vmid=f"{VMID:.4f}", ref_delay=f"{DETECTOR_REF_DELAY:.4e}",
                div_delay=f"{DETECTOR_REF_DELAY + 1 / FREF:.4e}", step="10p", stop=f"{DETECTOR_STOP:.4e}",
                edge=DETECTOR_EDGE, before="2e-9",
                flag_from=f"{DETECTOR_REF_DELAY + (DETECTOR_EDGE - 1) / FREF + 2e-9:.4e}",
                offset_step=f"{WIDE_RESOLUTION:.4e}", steps=round(WIDE_OFFSET_MAX / WIDE_RESOLUTION),
                guess=WIDE_GUESS)
    log = simulate(folder, "fit_detector", deck)
    params = aligned_figures(echoed(log, "fit_aligned", 10), vdd_of(env))
    wide = echoed(log, "fit_wide", 4)
    params["wide_lead_s"] = wide_threshold([row[1:] for row in wide if row[0] == 0])
    params["wide_lag_s"] = wide_threshold([row[1:] for row in wide if row[0] == 1])
    sane("wide_lead_s", params["wide_lead_s"], 2 * WIDE_RESOLUTION, WIDE_OFFSET_MAX - WIDE_RESOLUTION)
    sane("wide_lag_s", params["wide_lag_s"], 2 * WIDE_RESOLUTION, WIDE_OFFSET_MAX - WIDE_RESOLUTION)
    return params


def aligned_figures(rows, vdd):
    """Delays and pulse widths of the aligned run (its second pass, skew cancelled)."""
    if len(rows) != 2:
        raise FitError(f"{len(rows)} aligned passes read, 2 expected")
    _, t_ref, t_div, t_up, t_dn, t_up_off, t_dn_off, t_ref_d, t_div_d, wide_mean = rows[1]
    if abs(t_div - t_ref) > 5e-12:
        raise FitError(f"aligned pass left {1e12 * (t_div - t_ref):.1f} ps between ref and div")
    if wide_mean > 0.5 * vdd:
        raise FitError("wide raised with ref and div aligned")
    up_width, dn_width = t_up_off - t_up, t_dn_off - t_dn
    sane("up pulse in lock (s)", up_width, 50e-12, 1.5e-9)
    sane("dn pulse in lock (s)", dn_width, 50e-12, 1.5e-9)
    if abs(up_width - dn_width) > 0.25 * max(up_width, dn_width):
        raise FitError(f"up and dn lock pulses differ: {up_width:.3e} and {dn_width:.3e} s")
    params = {"pfd_lock_pulse_s": 0.5 * (up_width + dn_width),
              "pfd_ref_delay_s": sane("pfd_ref_delay_s", t_up - t_ref, 20e-12, 1e-9),
              "pfd_div_delay_s": sane("pfd_div_delay_s", t_dn - t_div, 20e-12, 1e-9)}
    ref_sample, div_sample = t_ref_d - t_ref, t_div_d - t_div
    # div comes from an inverter on vddr and ref from refbuf on vdda, so the two delays differ
    params["wide_ref_delay_s"] = sane("wide sampling delay after ref (s)", ref_sample, 0.3e-9, 3e-9)
    params["wide_div_delay_s"] = sane("wide sampling delay after div (s)", div_sample, 0.3e-9, 3e-9)
    return params


def wide_threshold(rows, resolution=WIDE_RESOLUTION):
    """Smallest offset (at the detector inputs) that raised wide, from rows (source offset,
    div minus ref, raised); every offset that left it low must be below it, and close."""
    if not rows:
        raise FitError("no wide threshold run")
    raised = [abs(apart) for _, apart, flag in rows if flag > 0.5]
    low = [abs(apart) for _, apart, flag in rows if flag <= 0.5]
    if not raised:
        raise FitError("wide never raised up to the largest offset")
    threshold = min(raised)
    if low and max(low) >= threshold:
        raise FitError("wide raised at a smaller offset than one that left it low")
    below = max(low) if low else 0.0
    if threshold - below > 1.5 * resolution:
        raise FitError(f"wide threshold found only to {1e12 * (threshold - below):.0f} ps")
    return threshold


# DIVIDERS

DIVIDER_FOSC = 4e9
DIVIDER_SWING = 0.3
DIVIDER_TANK = 0.55
DIVIDER_RELEASE = 2e-9
DIVIDER_FROM = 10e-9
DIVIDER_STOP = 36e-9
DIVIDER_VECTORS = ("v(outp)", "v(outn)", "v(c2p)", "v(c2n)", "v(clk2g)", "v(clk1g)", "v(tap)",
                   "v(div)", "v(q1)", "v(q0)", "v(vddr)")


def divider_delays(env, folder):
    """Oscillator zero crossing to div's rising edge and to the q1 q0 step, through the chain."""
    vdd = vdd_of(env)
    deck = fill("divider", **common(env), release=f"{DIVIDER_RELEASE:.4e}",
                release_end=f"{DIVIDER_RELEASE + 0.1e-9:.4e}", tank=f"{DIVIDER_TANK:.3f}",
                swing=f"{DIVIDER_SWING:.3f}", fosc=f"{DIVIDER_FOSC:.4e}", stop=f"{DIVIDER_STOP:.4e}",
                vectors=" ".join(DIVIDER_VECTORS), waves="divider_waves.txt")
    simulate(folder, "fit_divider", deck)
    data = spice.waves(folder, "divider_waves.txt")
    return chain_delays(data, vdd)


def last_before(edges, when, limit=1e-9):
    """The last edge at or before when, no more than limit earlier."""
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges <= when]
    if len(earlier) == 0 or when - earlier[-1] > limit:
        raise MeasureError(f"no edge within {limit:.3g} s before {when:.6g} s")
    return float(earlier[-1])


def both(t, v, level):
    return np.sort(np.concatenate([measure.crossings(t, v, level, "rise"),
                                   measure.crossings(t, v, level, "fall")]))


def trace_back(when, stages, osc_any, osc_rise):
    """From an edge back through each stage's causing edge to the oscillator's rising crossing.

    stages: edge arrays from the output side to the input side; the edge that caused another
    is the last one before it. The oscillator's causing crossing may be a falling one: the count
    is completed by the rising crossing at or before it.
    """
    for edges in stages:
        when = last_before(edges, when)
    when = last_before(osc_any, when)
    return last_before(osc_rise, when, limit=1.0 / DIVIDER_FOSC)


def chain_delays(data, vdd):
    t = data["time"]
    vddr = decks.time_mean(t, data["v(vddr)"], DIVIDER_FROM, t[-1])
    sane("vddr in the divider run (V)", vddr, 0.8 * vdd, vdd)
    half = 0.5 * vddr
    osc = data["v(outp)"] - data["v(outn)"]
    osc_any = both(t, osc, 0.0)
    osc_rise = measure.crossings(t, osc, 0.0, "rise")
    c2 = both(t, data["v(c2p)"] - data["v(c2n)"], 0.0)
    clk2g = measure.crossings(t, data["v(clk2g)"], half, "rise")
    clk1g = measure.crossings(t, data["v(clk1g)"], half, "rise")
    tap = measure.crossings(t, data["v(tap)"], half, "rise")
    stages = [tap, clk1g, clk2g, c2]

    # div at the detector's threshold, as the detector and loop benches read it
    div = measure.crossings(t, data["v(div)"], 0.5 * vdd, "rise")
    div = div[div > DIVIDER_FROM]
    if len(div) < 2:
        raise MeasureError(f"{len(div)} div edges after {DIVIDER_FROM:.3g} s, 2 or more needed")
    causes = [trace_back(edge, stages, osc_any, osc_rise) for edge in div]
    counts = [np.count_nonzero((osc_rise > a) & (osc_rise <= b)) for a, b in zip(causes[:-1], causes[1:])]
    if any(count != RATIO for count in counts):
        raise FitError(f"oscillator cycles between div edges: {counts}, {RATIO} expected")
    div_delays = div - np.array(causes)

    steps = np.sort(np.concatenate([both(t, data["v(q1)"], half), both(t, data["v(q0)"], half)]))
    steps = steps[steps > DIVIDER_FROM]
    if len(steps) < 8:
        raise MeasureError(f"{len(steps)} q1 q0 steps after {DIVIDER_FROM:.3g} s, 8 or more needed")
    q_delays = steps - np.array([trace_back(step, stages, osc_any, osc_rise) for step in steps])
    # q1 and q0 rise and fall about 50 ps apart (their flip-flops' Q edges); one mean serves
    for name, delays, spread in (("div_delay_s", div_delays, 10e-12), ("q_delay_s", q_delays, 80e-12)):
        for value in delays:
            sane(name, value, 50e-12, 2e-9)
        if np.ptp(delays) > spread:
            raise FitError(f"{name} spreads over {1e12 * np.ptp(delays):.0f} ps")
    return {"div_delay_s": float(np.mean(div_delays)), "q_delay_s": float(np.mean(q_delays))}


# REGULATOR

CREG_ENABLE = 5e-9
CREG_STOP = 605e-9
CREG_BAND = 0.02


def creg_startup(env, folder):
    """vddr within 2 % of its settled value after creg's enable, into the path's load."""
    vdd = vdd_of(env)
    deck = fill("creg", **common(env), enable=f"{CREG_ENABLE:.4e}",
                enable_end=f"{CREG_ENABLE + 0.1e-9:.4e}", stop=f"{CREG_STOP:.4e}", waves="creg_waves.txt")
    simulate(folder, "fit_creg", deck)
    data = spice.waves(folder, "creg_waves.txt")
    return {"creg_startup_s": startup_after(data["time"], data["v(en)"], data["v(vddr)"], 0.5 * vdd,
                                            CREG_BAND, 100e-9)}


def startup_after(t, enable, v, threshold, band, window):
    """Time from enable's rising edge to the last moment v is outside band of its final value.

    The final value is v's mean over the last window; the window before it must agree within a
    tenth of the band, or v has not settled.
    """
    edges = measure.crossings(t, enable, threshold, "rise")
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} enable edges, 1 expected")
    final = decks.time_mean(t, v, t[-1] - window, t[-1])
    before = decks.time_mean(t, v, t[-1] - 2 * window, t[-1] - window)
    if abs(before - final) > 0.1 * band * abs(final):
        raise MeasureError(f"not settled: {before:.5g} then {final:.5g}")
    outside = np.nonzero(np.abs(v - final) > band * abs(final))[0]
    if len(outside) == 0 or t[outside[-1]] < edges[0]:
        raise MeasureError("never outside the band after enable: nothing started")
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasureError("outside the band at the end")
    # interpolate the entry into the band
    level = final + np.sign(v[last] - final) * band * abs(final)
    entry = t[last] + (level - v[last]) / (v[last + 1] - v[last]) * (t[last + 1] - t[last])
    return float(entry - edges[0])


# CORRECTOR

CORRECTOR_PERIOD = 2e-9
CORRECTOR_EDGE = 40e-12
CORRECTOR_ENABLE = 20e-9
CORRECTOR_STOP = 300e-9


def corrector_settle(env, folder):
    """The corrector's settling at 50 % input duty, read as the corrector bench reads it."""
    vdd = vdd_of(env)
    deck = fill("corrector", **common(env), duty_in=50, logic_high=f"{0.9 * vdd:.4f}",
                edge=f"{CORRECTOR_EDGE:.3e}", high_time=f"{0.5 * CORRECTOR_PERIOD - CORRECTOR_EDGE:.4e}",
                period=f"{CORRECTOR_PERIOD:.4e}", enable=f"{CORRECTOR_ENABLE:.4e}",
                enable_end=f"{CORRECTOR_ENABLE + 50e-12:.4e}", stop=f"{CORRECTOR_STOP:.4e}",
                waves="corrector_waves.txt")
    simulate(folder, "fit_corrector", deck)
    try:
        figures = pw_measure.measure(os.path.join(folder, "corrector_waves.txt"))
    except pw_measure.MeasureError as error:
        raise FitError(f"corrector: {error}") from error
    if "settle_ns" not in figures:
        raise FitError(f"corrector did not settle: {figures.get('settle_error')}")
    settle = figures["settle_ns"] * 1e-9
    if settle > CORRECTOR_STOP - CORRECTOR_ENABLE - pw_measure.LAST_CYCLES * CORRECTOR_PERIOD:
        raise FitError(f"corrector settled at {settle:.3g} s, too close to the end of the run")
    return {"pw_settle_s": sane("pw_settle_s", settle, 2e-9, 400e-9)}


# FILTER

FILTER_FSTART = 1e4
FILTER_FSTOP = 1e8
FILTER_PER_DECADE = 5
FILTER_RESIDUAL = 0.02


def filter_values(env, folder):
    """R, C1 and C2 of the loop filter, fitted to its impedance at the corner."""
    deck = fill("filter", **common(env), vmid=f"{VMID:.4f}", per_decade=FILTER_PER_DECADE,
                fstart=f"{FILTER_FSTART:.3e}", fstop=f"{FILTER_FSTOP:.3e}")
    log = simulate(folder, "fit_filter", deck)
    rows = np.array(echoed(log, "fit_z", 3))
    if len(rows) < 10:
        raise FitError(f"{len(rows)} impedance points read, 10 or more expected")
    r, c1, c2, residual = fit_filter(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
    CHECKS["filter_residual_pct"] = 100 * residual
    if residual > FILTER_RESIDUAL:
        raise FitError(f"filter fit leaves {100 * residual:.1f} % of |Z|")
    return {"filter_r_ohm": sane("filter_r_ohm", r, 2e3, 8e3),
            "filter_c1_f": sane("filter_c1_f", c1, 50e-12, 200e-12),
            "filter_c2_f": sane("filter_c2_f", c2, 3e-12, 15e-12)}


def filter_impedance(freq, r, c1, c2):
    """R in series with C1, both across C2."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return 1.0 / (s * c2 + s * c1 / (1.0 + s * r * c1))


def fit_filter(freq, z):
    """Least-squares R, C1, C2 on the relative error of Z; returns them and the largest error."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.shape != z.shape or len(freq) < 4 or not np.all(np.isfinite(z)) or np.any(freq <= 0):
        raise FitError("filter impedance: too few or unreadable points")
    s = 2j * math.pi * freq
    y = 1.0 / z
    # start: the total capacitance at the lowest frequency, C2 at the highest, R from the zero
    ctot = (y[0] / s[0]).real
    c2 = (y[-1] / s[-1]).real
    c1 = ctot - c2
    if not (ctot > 0 and c2 > 0 and c1 > 0):
        raise FitError("filter impedance is not capacitive at both ends")
    if z.real[0] <= 0:
        raise FitError("filter impedance has no series resistance")
    r = z.real[0] * ctot ** 2 / c1 ** 2
    p = np.log([r, c1, c2])

    def residuals(q):
        error = filter_impedance(freq, *np.exp(q)) / z - 1.0
        return np.concatenate([error.real, error.imag])

    damping = 1e-3
    for _ in range(200):
        e = residuals(p)
        jac = np.empty((len(e), 3))
        for k in range(3):
            step = np.zeros(3)
            step[k] = 1e-6
            jac[:, k] = (residuals(p + step) - e) / 1e-6
        a = jac.T @ jac
        g = jac.T @ e
        delta = np.linalg.lstsq(a + damping * np.diag(np.diag(a)), -g, rcond=None)[0]
        if np.sum(residuals(p + delta) ** 2) < np.sum(e ** 2):
            p = p + delta
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(delta)) < 1e-10:
                break
        else:
            damping *= 10
            if damping > 1e8:
                break
    r, c1, c2 = np.exp(p)
    residual = float(np.max(np.abs(filter_impedance(freq, r, c1, c2) / z - 1.0)))
    return float(r), float(c1), float(c2), residual


# PRESET

PRESET_START = 0.30
PRESET_SWITCH = 5e-9
PRESET_STOP = 1005e-9


def preset(env, folder):
    """vmid, and the time the preset takes to bring vctrl 1 - 1/e of the way to it.

    vmid's buffer slews as the preset loads it with the filter, so the approach is nearly a
    ramp: the 1/e time stands for it.
    """
    vdd = vdd_of(env)
    deck = fill("preset", **common(env), start=f"{PRESET_START:.4f}", switch=f"{PRESET_SWITCH:.4e}",
                switch_end=f"{PRESET_SWITCH + 0.1e-9:.4e}", stop=f"{PRESET_STOP:.4e}",
                waves="preset_waves.txt")
    simulate(folder, "fit_preset", deck)
    data = spice.waves(folder, "preset_waves.txt")
    t = data["time"]
    vmid = decks.time_mean(t, data["v(vmid)"], 0.5 * PRESET_SWITCH, PRESET_SWITCH)
    sane("vmid_v", vmid, 0.45, 0.70)
    tau = decay_time(t, data["v(preset)"], data["v(vctrl)"], 0.5 * vdd, vmid)
    for node in ("v(vmid)", "v(vctrl)"):
        end = decks.time_mean(t, data[node], t[-1] - 20e-9, t[-1])
        if abs(end - vmid) > 2e-3:
            raise FitError(f"{node} ends {1e3 * (end - vmid):.1f} mV from vmid")
    return {"vmid_v": vmid, "preset_tau_s": sane("preset_tau_s", tau, 1e-9, 400e-9)}


def decay_time(t, switch, v, threshold, final):
    """Time from the switch's rising edge until v has covered 1 - 1/e of its step to final."""
    edges = measure.crossings(t, switch, threshold, "rise")
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} switch edges, 1 expected")
    start = float(np.interp(edges[0], t, v))
    if abs(start - final) < 0.05:
        raise MeasureError(f"step of {1e3 * (final - start):.0f} mV is too small to time")
    level = final + (start - final) / math.e
    edge = "rise" if final > start else "fall"
    after = measure.crossings(t, v, level, edge)
    after = after[after > edges[0]]
    if len(after) == 0:
        raise MeasureError("never came within 1/e of the final value")
    return float(after[0] - edges[0])


# PARAMETER FILE

def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (list, tuple, np.ndarray)):
        return " ".join(format_value(v) for v in value)
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    return f"{float(value):.6g}"


def write_params(path, params, comments=()):
    lines = [f"# {line}" for line in comments]
    for key, value in params.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", key):
            raise FitError(f"bad parameter name {key!r}")
        lines.append(f"{key} = {format_value(value)}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    """Parameters of a file that write_params wrote: a float, or a list for several values."""
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            key, equals, value = text.partition("=")
            key = key.strip()
            words = value.split()
            if not equals or not re.fullmatch(r"[a-z][a-z0-9_]*", key) or not words:
                raise FitError(f"{path}:{number}: unparsed line {line.strip()!r}")
            if key in params:
                raise FitError(f"{path}:{number}: {key} given twice")
            if key == "corner":
                params[key] = value.strip()
                continue
            try:
                numbers = [float(word) for word in words]
            except ValueError as error:
                raise FitError(f"{path}:{number}: unparsed line {line.strip()!r}") from error
            params[key] = numbers[0] if len(numbers) == 1 else numbers
    return params


# ALL BLOCKS

PARTS = {"tuning": tuning_table, "pump": pump_table, "detector": detector_timing,
         "divider": divider_delays, "creg": creg_startup, "corrector": corrector_settle,
         "filter": filter_values, "preset": preset}


def corner_params(env):
    return {"corner": env["SIGNOFF_CORNER"], "temp_c": float(env["SIGNOFF_TEMP"]),
            "vdd_v": vdd_of(env), "fref_hz": FREF, "ratio": RATIO}


def run_parts(env, folder, names):
    """Each named part in its own folder under folder, all at once; (results, errors, minutes) by name.

    The tuning table leads, as its long oscillator run is the start of the longest chain.
    """
    results, errors, minutes = {}, {}, {}

    def run(name):
        mark = time.time()
        try:
            results[name] = PARTS[name](env, os.path.join(folder, f"fit_{name}"))
        except Exception as error:  # noqa: BLE001 (raised again by the caller, in the parts' order)
            errors[name] = error
        minutes[name] = (time.time() - mark) / 60
        print(f"progress: fit {name} {'failed' if name in errors else 'done'} in {minutes[name]:.2f} min",
              flush=True)

    threads = [threading.Thread(target=run, args=(name,)) for name in names]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results, errors, minutes


def measure_all(env, folder, only=None, timings=None):
    params = corner_params(env)
    names = [name for name in PARTS if not only or name in only]
    results, errors, minutes = run_parts(env, folder, names)
    if timings is not None:
        timings.update({name: 60 * value for name, value in minutes.items()})
    if errors:
        name = next(name for name in names if name in errors)
        raise errors[name]
    for name in names:
        params.update(results[name])
    return params


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--only", action="append", choices=sorted(PARTS),
                        help="while designing: run this part alone (repeatable)")
    args = parser.parse_args()
    env = spice.signoff_env()
    folder = env["SIGNOFF_DIR"]

    # every part runs even when one fails, so that the file shows all that could be read
    params = corner_params(env)
    comments = [f"fitted at {env['SIGNOFF_CORNER']}, {env['SIGNOFF_TEMP']} C, by scripts/fit.py"]
    names = [name for name in PARTS if not args.only or name in args.only]
    results, errors, minutes = run_parts(env, folder, names)
    for name in PARTS:
        if name not in names:
            comments.append(f"not run: {name}")
        elif name in errors:
            comments.append(f"failed: {name}: {errors[name]}")
            print(f"fit: {name} failed: {errors[name]}", file=sys.stderr)
        else:
            params.update(results[name])
        if name in minutes:
            print(f"fit_{name}_minutes = {minutes[name]:.2f}")
    for name, value in CHECKS.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    write_params(args.out, params, comments)
    if errors:
        raise FitError("parts failed: " + " ".join(name for name in names if name in errors))


if __name__ == "__main__":
    try:
        main()
    except (FitError, spice.SimulationError, MeasureError, OSError, KeyError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        sys.exit(1)
