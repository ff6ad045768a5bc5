#!/usr/bin/env python3
import argparse
import collections
import math
import os
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = os.getcwd()
BENCHES = os.path.join(ROOT, "benches")
FREF = loop.FREF
RATIO = loop.RATIO
FOSC = FREF * RATIO
BOLTZMANN = 1.380649e-23

KICKS = 24
KICK_CHARGE = 5e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 3e-9
KICK_START = 12e-9
ISF_STEP = 1e-12
READ_SPAN = 1e-9
READ_MARGIN = 0.1e-9
HARMONICS = 6
BIAS_POINTS = 16
NODE_INDUCTANCE = 0.75e-9  # half the coil, tank node to the virtual ground
NODE_SERIES_OHM = 1.9  # half the coil's series loss

GRID = np.logspace(3, 8, 101)
NOISE_SWEEP = "dec 10 1e3 1e10"
VCTRL_SWEEP = "dec 10 1e3 1e9"
PATH_LOAD_A = 3e-3
# Delay of the sampling path against vddr, from the DC sweep of its stages at slow (make supply-sweep).
# cml2cmos and both tspc_div2 also clock div4, so the loop sees their delay as oscillator phase;
# pw_fall and clkbuf come after the loop.
SHARED_SENSITIVITY_S_PER_V = (0.494 + 0.312 + 0.416) * 1e-9
OUTPUT_SENSITIVITY_S_PER_V = (0.362 + 0.699) * 1e-9
ENTRIES = ("osc", "vctrl", "cp", "ref", "edge")


class JitterError(RuntimeError):
    pass


# TEMPLATES

def fill(name, fields):
    """The bench template benches/NAME with each @KEY@ replaced; a field left over is an error."""
    path = os.path.join(BENCHES, name)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error}") from error
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(part for part in text.split("@")[1::2] if part.isupper()))
    if left:
        raise JitterError(f"{name}: fields not filled: {' '.join(left)}")
    return text


def common_fields(env):
    return {"INCLUDES": decks.includes(env).rstrip(), "VDD": env["SIGNOFF_VDD"],
            "CORNER": env["SIGNOFF_CORNER"]}


# IMPULSE SENSITIVITY

def kick_centres(period):
    """KICKS kicks, each a 1/KICKS cycle later in phase than the last, and one double kick."""
    centres = [KICK_START + k * (KICK_SPACING + period / KICKS) for k in range(KICKS + 1)]
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE]
    return np.array(centres), np.array(charges)


def kick_pwl(centres, charges, scale):
    """Triangles of KICK_WIDTH base; with scale 0 the same breakpoints at zero current."""
    points = ["0 0"]
    for centre, charge in zip(centres, charges):
        peak = scale * 2 * charge / KICK_WIDTH
        points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {peak:.6e}",
                   f"{centre + KICK_WIDTH / 2:.6e} 0"]
    return " ".join(points)


def phase_shift(ref, kicked, start, stop, period):
    """Mean phase of the kicked run against the reference over crossings in [start, stop] (rad).

    An earlier crossing is a phase advance. Crossings are paired by count, so the runs must not
    slip by a quarter cycle.
    """
    ref = np.asarray(ref, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    count = min(len(ref), len(kicked))
    inside = (ref[:count] >= start) & (ref[:count] <= stop)
    if not np.any(inside):
        raise measure.MeasureError(f"no crossing from {start:.4g} to {stop:.4g} s")
    delay = kicked[:count][inside] - ref[:count][inside]
    if np.max(np.abs(delay)) > period / 4:
        raise measure.MeasureError(f"kicked run slipped {np.max(np.abs(delay)):.3g} s near {start:.4g} s")
    return -2 * math.pi * float(np.mean(delay)) / period


def kick_phase(rises, centre):
    """Phase of a kick in the cycle of the reference's rising zero crossings (0 to 2 pi)."""
    rises = np.asarray(rises, dtype=float)
    after = np.searchsorted(rises, centre)
    if after == 0 or after == len(rises):
        raise measure.MeasureError(f"no crossing on each side of the kick at {centre:.4g} s")
    return 2 * math.pi * (centre - rises[after - 1]) / (rises[after] - rises[after - 1])


def isf_samples(ref_edges, kicked_edges, centres, charges, period, stop):
    """Phase of each kick and its phase step per charge (rad/C) from paired crossing records.

    ref_edges and kicked_edges hold lists of crossings (rising first, then any others, such
    as falling), each paired by count with its own kind. A kick's phase step is the phase read
    just before the next kick less the phase read just before it, after the amplitude has
    recovered.
    """
    bounds = list(centres) + [stop]
    phases = []
    for end in bounds:
        window = (end - READ_MARGIN - READ_SPAN, end - READ_MARGIN)
        readings = [phase_shift(r, k, window[0], window[1], period) for r, k in zip(ref_edges, kicked_edges)]
        phases.append(float(np.mean(readings)))
    phases = np.array(phases)
    steps = np.diff(phases)
    x = np.array([kick_phase(ref_edges[0], centre) for centre in centres])
    return x, steps / np.asarray(charges, dtype=float), phases[0]


def fit_isf(x, h, harmonics=HARMONICS):
    """Least-squares Fourier series of the sensitivity: [a0, a1, b1, a2, b2, ...]."""
    x = np.asarray(x, dtype=float)
    h = np.asarray(h, dtype=float)
    if len(x) < 2 * harmonics + 2:
        raise measure.MeasureError(f"{len(x)} kicks for {harmonics} harmonics")
    basis = fourier_basis(x, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, h, rcond=None)
    return coefficients


def fourier_basis(x, harmonics):
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    return np.stack(columns, axis=1)


def isf_value(coefficients, x):
    x = np.atleast_1d(np.asarray(x, dtype=float))
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(x, harmonics) @ coefficients


def oscillator_psd(freq, fosc, nodes):
    """Single-sided phase PSD (rad^2/Hz) from Hajimiri's formula over the cycle's bias points.

    nodes maps a node to (h, spectra): h its sensitivity (rad/C) at the cycle's bias points, spectra
    its noise current PSD (A^2/Hz) at each bias point against freq. The white part is the
    cycle's mean of h^2 S at the oscillation frequency; the excess below it is taken as one
    slow source modulated over the cycle, so it enters through the mean of h sqrt(S).
    """
    freq = np.asarray(freq, dtype=float)
    white_total = 0.0
    flicker = np.zeros_like(freq)
    for h, spectra in nodes.values():
        h = np.asarray(h, dtype=float)
        spectra = np.asarray(spectra, dtype=float)
        white = np.array([log_interp(fosc, freq, row) for row in spectra])
        white_total += float(np.mean(h ** 2 * white))
        excess = np.clip(spectra - white[:, None], 0.0, None)
        flicker += np.mean(h[:, None] * np.sqrt(excess), axis=0) ** 2
    return (white_total + flicker) / (2 * math.pi * freq) ** 2, white_total


def log_interp(x, xs, ys):
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if not xs[0] <= x <= xs[-1]:
        raise measure.MeasureError(f"{x:.4g} outside {xs[0]:.4g} to {xs[-1]:.4g}")
    floor = max(np.max(ys) * 1e-30, 1e-300)
    return float(np.exp(np.interp(np.log(x), np.log(xs), np.log(np.maximum(ys, floor)))))


def resample(freq, values, grid=GRID):
    return np.array([log_interp(f, freq, values) for f in grid])


# LOOP SHAPING
# the same arithmetic as model/jitter.cpp, for the plot and the tests

def open_loop(gains, f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    total = gains["c1_f"] + gains["c2_f"]
    series = gains["c1_f"] * gains["c2_f"] / total
    impedance = (1 + s * gains["r_ohm"] * gains["c1_f"]) / (s * total * (1 + s * gains["r_ohm"] * series))
    return (gains["icp_a"] / (2 * math.pi) * impedance * 2 * math.pi * gains["kvco_hz_per_v"] / s
            * np.exp(-s * gains["delay_s"]) / gains["ratio"])


def edge_psd(entry, psd, f, gains):
    """A source's PSD as time jitter of the sampling edge (s^2/Hz), shaped by the loop."""
    f = np.asarray(f, dtype=float)
    gain = open_loop(gains, f)
    fosc = gains["ratio"] * gains["fref_hz"]
    high = np.abs(1 / (1 + gain)) ** 2
    low = np.abs(gains["ratio"] * gain / (1 + gain)) ** 2
    if entry == "osc":
        phase = psd * high
    elif entry == "vctrl":
        phase = psd * (gains["kvco_hz_per_v"] / f) ** 2 * high
    elif entry == "cp":
        phase = psd * (2 * math.pi / gains["icp_a"]) ** 2 * low
    elif entry == "ref":
        phase = psd * low
    elif entry == "edge":
        return np.asarray(psd, dtype=float)
    else:
        raise JitterError(f"unknown entry {entry!r}")
    return phase / (2 * math.pi * fosc) ** 2


def fine_grid(f, f_low, f_high, points_per_decade=200):
    f = np.asarray(f, dtype=float)
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9) or not 0 < f_low < f_high:
        raise JitterError(f"band {f_low:.4g} to {f_high:.4g} Hz outside the grid {f[0]:.4g} to {f[-1]:.4g} Hz")
    count = max(2, int(points_per_decade * math.log10(f_high / f_low)) + 1)
    return np.logspace(math.log10(f_low), math.log10(f_high), count)


def on_grid(f, psd, fine):
    """A PSD log-log interpolated onto fine."""
    psd = np.asarray(psd, dtype=float)
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise JitterError("negative or non-finite PSD")
    return np.exp(np.interp(np.log(fine), np.log(f), np.log(np.maximum(psd, 1e-300))))


def trapezoid(fine, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(fine)))


def integrate(f, psd, f_low, f_high):
    """Integral of a PSD given on a log grid, log-log interpolated, from f_low to f_high."""
    fine = fine_grid(f, f_low, f_high)
    return trapezoid(fine, on_grid(f, psd, fine))


def integrated_jitter(gains, sources, freq, f_low=10e3, f_high=50e6):
    """rms jitter of the sampling edge (s) and each source's share (s).

    Each source is interpolated onto a fine log grid first and shaped there, as the model does.
    """
    fine = fine_grid(freq, f_low, f_high)
    shares = []
    for name, entry, psd in sources:
        shares.append((name, math.sqrt(trapezoid(fine, edge_psd(entry, on_grid(freq, psd, fine), fine, gains)))))
    return math.sqrt(sum(value ** 2 for _, value in shares)), shares


# NOISE FILE

NOISE_HEADER = """\
# copwcl phase-noise sources: estimates from .noise and the oscillator's impulse sensitivity
# function (schematic), written by scripts/jitter.py
#
# Lines: `corner NAME`, `frequency_hz F1 F2 ...` (ascending, log grid), then one line a source,
# `source NAME ENTRY P1 P2 ...`, its single-sided PSD at each frequency. ENTRY says where the
# source enters the loop and its unit:
#   osc    oscillator phase, rad^2/Hz at the oscillator; closed loop times |1/(1+G)|^2
#   vctrl  voltage at vctrl with the pump open, V^2/Hz; times (Kvco/f)^2, then as osc
#   cp     pump output current averaged over the reference period, A^2/Hz; times (2 pi/Icp)^2,
#          then as ref
#   ref    phase at the detector input, rad^2/Hz of the 125 MHz reference; times |N G/(1+G)|^2
#   edge   time of the sampling edge, s^2/Hz; not shaped by the loop
# G is the open-loop gain of the fitted linear loop; oscillator phase becomes time at N fref.
# Lines starting with # are comments; a figure line `name = value` records how the file was made.
"""


def write_noise_file(path, corner, freq, sources, figures):
    lines = [NOISE_HEADER.rstrip("\n"), f"corner {corner}",
             "frequency_hz " + " ".join(f"{f:.6e}" for f in freq)]
    for name, entry, psd in sources:
        if entry not in ENTRIES:
            raise JitterError(f"unknown entry {entry!r}")
        lines.append(f"source {name} {entry} " + " ".join(f"{p:.6e}" for p in psd))
    lines += [f"# {name} = {value:.6g}" for name, value in figures.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_noise_file(path):
    """Corner, frequency grid and sources [(name, entry, psd)] of a noise file; garbled is an error."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise JitterError(f"cannot read {path}: {error}") from error
    corner, freq, sources = None, None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "corner" and len(words) == 2:
                corner = words[1]
            elif words[0] == "frequency_hz" and freq is None:
                freq = np.array([float(w) for w in words[1:]])
            elif words[0] == "source" and len(words) > 3 and words[2] in ENTRIES:
                sources.append((words[1], words[2], np.array([float(w) for w in words[3:]])))
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise JitterError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from error
    if corner is None or freq is None or not sources:
        raise JitterError(f"{path}: corner, frequency_hz or sources missing")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise JitterError(f"{path}: frequency grid not ascending and positive")
    for name, _, psd in sources:
        if len(psd) != len(freq):
            raise JitterError(f"{path}: source {name} has {len(psd)} values for {len(freq)} frequencies")
        if np.any(psd < 0) or not np.all(np.isfinite(psd)):
            raise JitterError(f"{path}: source {name} has a negative or non-finite value")
    return corner, freq, sources


# RUNS

# One limit on ngspice processes for every run of this script, whichever thread starts it.
SLOTS = threading.BoundedSemaphore(spice.WORKERS)


def simulate(folder, name, text, prepared=False):
    with SLOTS:
        return spice.run(folder, name, text, prepared=prepared)


def simulate_many(folder, jobs):
    """Decks (name, text) in one folder at once, under the shared limit; their logs in order."""
    spice.prepare(folder)
    return spice.in_parallel([(simulate, (folder, name, text, True)) for name, text in jobs])


def levels_run(env, folder, band, vctrl):
    """Settled levels of the oscillator's slow nodes from one long run at the lock point."""
    with SLOTS:
        run = decks.oscillator_run(env, folder, band, vctrl, stop=decks.READ_STOP)
    return run["levels"], run["freq"]


def check_log(folder, name, code):
    path = os.path.join(folder, name + ".log")
    with open(path) as handle:
        lines = handle.read().splitlines()
    bad = [line for line in lines
           if line.startswith("Error") or "simulation(s) aborted" in line
           or "Transient solution failed" in line or "Timestep too small" in line
           or "could not find a valid modelname" in line or "singular matrix" in line.lower()]
    if code != 0 or bad:
        raise spice.SimulationError(f"{name}: ngspice failed (exit {code}): " + "; ".join(bad[:3])
                                    + f"; see {path}")


def isf_decks(env, band, vctrl, levels, period):
    centres, charges = kick_centres(period)
    stop = centres[-1] + KICK_SPACING
    fields = dict(common_fields(env), BAND=band, VCTRL=f"{vctrl:.6f}",
                  BANDS=decks.band_sources(band, float(env["SIGNOFF_VDD"])).rstrip(),
                  LEVELS="\n".join(decks.level_lines(levels)), WIDTH=f"{KICK_WIDTH:.3g}",
                  STEP=f"{ISF_STEP:.3e}", STOP=f"{stop:.6e}")
    built = []
    for name, scale in (("isf_ref", 0.0), ("isf_kick", 1.0)):
        built.append((name, fill("jitter_isf.sp", dict(fields, RUN=name, WAVES=name + "_waves.txt",
                                                       KICKS=kick_pwl(centres, charges, scale)))))
    return built, centres, charges, stop


def isf_result(folder, centres, charges, stop, period):
    ref = spice.waves(folder, "isf_ref_waves.txt")
    kick = spice.waves(folder, "isf_kick_waves.txt")

    def edges(data):
        diff = data["v(outp)"] - data["v(outn)"]
        return [measure.crossings(data["time"], diff, 0.0, edge) for edge in ("rise", "fall")]

    ref_edges, kick_edges = edges(ref), edges(kick)
    x, h, baseline = isf_samples(ref_edges, kick_edges, centres, charges, period, stop)
    return ref, ref_edges[0], x, h, baseline


def bias_points(ref, rises, first_kick):
    """Tank voltages at BIAS_POINTS phases of the last full cycle before the first kick."""
    rises = np.asarray(rises)
    before = rises[rises < first_kick - READ_MARGIN]
    if len(before) < 2:
        raise measure.MeasureError("no full cycle before the first kick")
    start, end = before[-2], before[-1]
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + (end - start) * phases / (2 * math.pi)
    points = {node: np.interp(times, ref["time"], ref[f"v({node})"]) for node in ("outp", "outn", "ct")}
    return phases, points


def osc_noise_deck(env, band, vctrl, points, indices):
    """.noise at the bias points numbered in indices, three tank nodes each."""
    control = []
    run = 0
    for k in indices:
        control += [f"alter vhp dc = {points['outp'][k]:.6f}", f"alter vhn dc = {points['outn'][k]:.6f}",
                    f"alter vhc dc = {points['ct'][k]:.6f}"]
        for node in ("p", "n", "c"):
            run += 1
            control += [f"noise v(s{node}) vhp {NOISE_SWEEP}", f"setplot noise{2 * run - 1}",
                        f"wrdata osc_noise_{k}_{node}.txt onoise_spectrum"]
    first = indices[0]
    fields = dict(common_fields(env), BAND=band, VCTRL=f"{vctrl:.6f}",
                  BANDS=decks.band_sources(band, float(env["SIGNOFF_VDD"])).rstrip(),
                  VP=f"{points['outp'][first]:.6f}", VN=f"{points['outn'][first]:.6f}",
                  VC=f"{points['ct'][first]:.6f}", POINTS="\n".join(control))
    return fill("jitter_noise_osc.sp", fields)


def osc_noise_decks(env, band, vctrl, points, count=spice.WORKERS):
    """The bias points' .noise runs split into count decks of consecutive points."""
    groups = np.array_split(np.arange(BIAS_POINTS), count)
    return [(f"noise_osc_{number}", osc_noise_deck(env, band, vctrl, points, [int(k) for k in group]))
            for number, group in enumerate(groups) if len(group)]


def read_spectrum(folder, name):
    data = spice.waves(folder, name)
    try:
        return data["frequency"], data["onoise_spectrum"] ** 2
    except KeyError as error:
        raise spice.SimulationError(f"{name}: no noise spectrum") from error


def osc_source(folder, x_points, coefficients, temp_c):
    """Oscillator phase PSD from the bias points' noise currents and the sensitivity.

    outn's sensitivity is outp's half a cycle on, by the tank's symmetry. The tail's noise into
    ct is split equally between the two sides through the coil's halves. The noise decks leave
    the coil out, so each half's series loss enters here as its noise current at the carrier,
    4 k T R / (w L)^2, the same over the cycle.
    """
    h_p = isf_value(coefficients, x_points)
    h_n = isf_value(coefficients, x_points + math.pi)
    spectra = {}
    for node in ("p", "n", "c"):
        rows = []
        for k in range(BIAS_POINTS):
            freq, psd = read_spectrum(folder, f"osc_noise_{k}_{node}.txt")
            rows.append(psd)
        spectra[node] = np.array(rows)
    coil = 4 * BOLTZMANN * (temp_c + 273.15) * NODE_SERIES_OHM / (2 * math.pi * FOSC * NODE_INDUCTANCE) ** 2
    nodes = {"outp": (h_p, spectra["p"]), "outn": (h_n, spectra["n"]),
             "ct": (0.5 * (h_p + h_n), spectra["c"]),
             "coil_p": (h_p, np.full((BIAS_POINTS, len(freq)), coil)),
             "coil_n": (h_n, np.full((BIAS_POINTS, len(freq)), coil))}
    psd, _ = oscillator_psd(freq, FOSC, nodes)
    parts = {name: oscillator_psd(freq, FOSC, {name: value})[0] for name, value in nodes.items()}
    return freq, psd, parts


def log_figures(path, names):
    """Figure lines `name = value` that a deck echoed; a missing or unparsed one is an error."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0] in names:
                try:
                    found[words[0]] = float(words[2])
                except ValueError as error:
                    raise spice.SimulationError(f"{path}: unparsed line {line.strip()!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"{path}: no {' '.join(missing)}")
    return found


def pump_source(env, folder, vctrl):
    """Pump output noise with up and dn on, gated by the lock pulse (A^2/Hz).

    Noise slow against the pulse passes at d^2 S, and the wideband part, read at the sweep's top,
    at d S in all, so the gated PSD is d^2 S(f) + d (1 - d) S_wide.
    """
    vdd = float(env["SIGNOFF_VDD"])
    text = fill("jitter_noise_cp.sp", dict(common_fields(env), VCTRL=f"{vctrl:.6f}", HALF=f"{vdd / 2:.4f}",
                                            SWEEP=VCTRL_SWEEP))
    log = simulate(folder, "noise_cp", text)
    figures = log_figures(log, ["up_pulse_s", "dn_pulse_s", "both_on_a"])
    pulse = 0.5 * (figures["up_pulse_s"] + figures["dn_pulse_s"])
    if not 0 < pulse < 0.25 / FREF:
        raise measure.MeasureError(f"lock pulse {pulse:.4g} s")
    duty = pulse * FREF
    freq, psd = read_spectrum(folder, "cp_noise.txt")
    return freq, duty ** 2 * psd + duty * (1 - duty) * psd[-1], pulse


def filter_source(env, folder, vctrl):
    text = fill("jitter_noise_lf.sp", dict(common_fields(env), VCTRL=f"{vctrl:.6f}", SWEEP=VCTRL_SWEEP))
    simulate(folder, "noise_lf", text)
    return read_spectrum(folder, "lf_noise.txt")


def regulator_source(env, folder):
    """creg's noise on vddr (V^2/Hz), and vddr."""
    text = fill("jitter_noise_creg.sp", dict(common_fields(env), LOAD=f"{PATH_LOAD_A:.4g}", SWEEP=VCTRL_SWEEP))
    log = simulate(folder, "noise_creg", text)
    vddr = log_figures(log, ["vddr_v"])["vddr_v"]
    freq, psd = read_spectrum(folder, "creg_noise.txt")
    return freq, psd, vddr


def edge_variance(noise_a2_per_hz, rise_10_50_s, current_a):
    """Variance of an edge's time (s^2) from the pulling device's noise current at mid-swing.

    The output integrates the noise current for the time it takes to reach mid-swing, about
    1.25 times its 10-50 % time on a linear edge, and moves at I/C, so C cancels.
    """
    if current_a == 0 or rise_10_50_s <= 0:
        raise measure.MeasureError("edge with no current or no rise time")
    return noise_a2_per_hz * 1.25 * rise_10_50_s / (2 * current_a ** 2)


def edge_sources(env, folder, vddr):
    """Reference buffer and divider output edges as reference phase at the detector (rad^2/Hz).

    One edge a reference period, independent from edge to edge: white up to fref/2.
    """
    vdd = float(env["SIGNOFF_VDD"])
    fields = dict(common_fields(env), VDDR=f"{vddr:.4f}", REF10=f"{0.1 * vdd:.4f}", REF50=f"{0.5 * vdd:.4f}",
                  REF90=f"{0.9 * vdd:.4f}", DIV10=f"{0.1 * vddr:.4f}", DIV50=f"{0.5 * vddr:.4f}",
                  SWEEP=NOISE_SWEEP)
    log = simulate(folder, "noise_edges", fill("jitter_noise_edges.sp", fields))
    stages = (("refbuf", "refbuf"), ("div4_out", "div"), ("div_level", "lvl"), ("div_drive", "drv"))
    figures = log_figures(log, [f"{stage}_{what}" for _, stage in stages for what in ("edge_s", "current_a")])
    result = {}
    for name, stage in stages:
        freq, psd = read_spectrum(folder, f"{stage}_noise.txt")
        variance = edge_variance(log_interp(1e9, freq, psd), figures[f"{stage}_edge_s"],
                                 figures[f"{stage}_current_a"])
        result[name] = (variance, (2 * math.pi * FREF) ** 2 * 2 * variance / FREF)
    return result


# DETECTOR AND SAMPLING-PATH STAGES
# A stage: its name, the vector of its output in the switching run, the cell and devices that
# drive it, the output's name in the cell, its edge, and its other nodes settled after the edge
# (high, low, or the low or high of a switching-run vector).

Stage = collections.namedtuple("Stage", "name probe cell devices out edge fixed")


def flip_flop_stages(path, flop, q_probe):
    """Clock to Q rising in a kit sg13g2_dfrbp_1: clkneg, clkpos, the slave's net5 and net1, then Q."""
    cell = "sg13g2_dfrbp_1"
    where = f"xpfd.{flop}"
    return [
        Stage(f"{path}_clkneg", f"v({where}.clkneg)", cell, ("xn2", "xp2"), "clkneg", "fall", {"clk": "high"}),
        Stage(f"{path}_clkpos", f"v({where}.clkpos)", cell, ("xn3", "xp3"), "clkpos", "rise", {"clkneg": "low"}),
        # net5 is pulled through the slave's pass gate from net4, so the inverter driving net4 comes too
        Stage(f"{path}_net5", f"v({where}.net5)", cell, ("xn9", "xp9", "xn8", "xp8"), "net5", "rise",
              {"clkpos": "high", "clkneg": "low", "net6": "low"}),
        Stage(f"{path}_net1", f"v({where}.net1)", cell, ("xn15", "xp15"), "net1", "fall", {"net5": "high"}),
        Stage(f"{path}_q", q_probe, cell, ("xn16", "xp16"), "q", "rise", {"net1": "low"}),
    ]


# the pump's up current starts as upb falls, its dn current as dn rises
DETECTOR_UP = flip_flop_stages("pfd_up", "xffu", "v(xpfd.qu)") + [
    Stage("pfd_up_qu_b", "v(xpfd.qu_b)", "pfd", ("xsun", "xsup"), "qu_b", "fall", {"qu": "high"}),
    Stage("pfd_up_upb_i", "v(xpfd.upb_i)", "pfd", ("xv1n", "xv1p"), "upb_i", "rise", {"qu_b": "low"}),
    Stage("pfd_up_upb", "v(upb)", "pfd", ("xv2n", "xv2p"), "upb", "fall", {"upb_i": "high"}),
]
DETECTOR_DN = flip_flop_stages("pfd_dn", "xffd", "v(xpfd.qd)") + [
    Stage("pfd_dn_qd_t", "v(xpfd.qd_t)", "pfd", ("xtdn", "xtdp"), "qd_t", "rise", {"qd": "high"}),
    Stage("pfd_dn_dn_i", "v(xpfd.dn_i)", "pfd", ("xd1n", "xd1p"), "dn_i", "fall", {"qd_t": "high"}),
    Stage("pfd_dn_dn", "v(dn)", "pfd", ("xd2n", "xd2p"), "dn", "rise", {"dn_i": "low"}),
]

# The sampling edge is clk_adc falling, fired by tap rising: cml_div2's crossing, cml2cmos, the
# rising output of both tspc_div2, pw_fall's pulse, pw_ctrl's set, then the four clkbuf stages.
PATH_CML = "cml_div2"
PATH_CML_PROBE = "cml_diff"
PATH_STAGES = [
    ("cml2cmos", Stage("cml2cmos_yn", "v(xc2c.yn)", "cml2cmos", ("xmn_an", "xmp_an"), "yn", "rise",
                       {"an": ("min", "v(xc2c.an)")})),
    ("cml2cmos", Stage("cml2cmos_zn", "v(xc2c.zn)", "cml2cmos", ("xmn_bn", "xmp_bn"), "zn", "fall",
                       {"yn": ("max", "v(xc2c.yn)")})),
    ("cml2cmos", Stage("cml2cmos_out", "v(clk2g)", "cml2cmos", ("xmn_out", "xmp_out"), "out", "rise",
                       {"zn": ("min", "v(xc2c.zn)")})),
    ("tspc_div2", Stage("tspc1_qb", "v(xtspc1.qb)", "tspc_div2", ("xmn_clk3", "xmn_out", "xmp_out"), "qb", "fall",
                        {"clk": "high", "s2": "high"})),
    ("tspc_div2", Stage("tspc1_out", "v(clk1g)", "tspc_div2", ("xmn_buf", "xmp_buf"), "out", "rise", {"qb": "low"})),
    ("tspc_div2", Stage("tspc2_qb", "v(xtspc2.qb)", "tspc_div2", ("xmn_clk3", "xmn_out", "xmp_out"), "qb", "fall",
                        {"clk": "high", "s2": "high"})),
    ("tspc_div2", Stage("tspc2_out", "v(tap)", "tspc_div2", ("xmn_buf", "xmp_buf"), "out", "rise", {"qb": "low"})),
    ("pw_core", Stage("pw_fall_inb", "v(xcore.xfall.inb)", "pw_fall", ("xmn_inv", "xmp_inv"), "inb", "fall",
                      {"in": "high"})),
    ("pw_core", Stage("pw_fall_pulse", "v(xcore.pulse)", "pw_fall", ("xmp_a", "xmp_b", "xmn_a", "xmn_b"), "pulse",
                      "rise", {"inb": "low", "ind": "low"})),
    ("pw_core", Stage("pw_ctrl_state", "v(xcore.xctrl.state)", "pw_ctrl",
                      ("xmn_m1", "xmn_en", "xmp_m2b", "xmp_m2a", "xmn_k2", "xmp_k2"), "state", "fall",
                      {"pulse": "high", "en": "high", "up2": "high", "stateb": "low"})),
    ("pw_core", Stage("pw_ctrl_stateb", "v(xcore.xctrl.stateb)", "pw_ctrl", ("xmn_k1", "xmp_k1"), "stateb", "rise",
                      {"state": "low"})),
    ("pw_core", Stage("pw_ctrl_out", "v(pw_out)", "pw_ctrl", ("xmn_o1", "xmp_o1"), "out", "fall", {"stateb": "high"})),
    ("clkbuf", Stage("clkbuf_s1", "v(xbuf.s1)", "clkbuf", ("xmn_s1", "xmp_s1"), "s1", "rise", {"in": "low"})),
    ("clkbuf", Stage("clkbuf_s2", "v(xbuf.s2)", "clkbuf", ("xmn_s2", "xmp_s2"), "s2", "fall", {"s1": "high"})),
    ("clkbuf", Stage("clkbuf_s3", "v(xbuf.s3)", "clkbuf", ("xmn_s3", "xmp_s3"), "s3", "rise", {"s2": "low"})),
    ("clkbuf", Stage("clkbuf_out", "v(clk_adc)", "clkbuf", ("xmn_s4", "xmp_s4"), "out", "fall", {"s3": "high"})),
]
PATH_SOURCES = (PATH_CML, "cml2cmos", "tspc_div2", "pw_core", "clkbuf")
PATH_TANK_V = 0.55  # the tank's DC level
PATH_SWING_V = 0.3  # the oscillator's peak swing on each side at typical
PATH_STOP = 10e-9
PATH_FROM = 7e-9
SAMPLE_RATE = FOSC / 8
SWING_BEFORE = 0.5e-9
SWING_AFTER = 0.25e-9
LINK_MARGIN = 0.1e-9
CML_SWEEP = "dec 10 1e3 1e11"
CML_OFFSET_LIMIT_V = 0.01
SUPPLIES = {"vdd": "high", "vdda": "high", "vddr": "high", "vddc": "high", "vss": "low"}


def edge_timing(time, wave, edge, before):
    """The last `edge` of a node before `before`: its 50 % time, 10-50 % time and swing (low, high).

    The swing is the node's range from SWING_BEFORE ahead of `before` to SWING_AFTER after it; a
    falling edge's time runs from 90 to 50 %.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    near = (time >= before - SWING_BEFORE) & (time <= before + SWING_AFTER)
    if np.count_nonzero(near) < 2:
        raise measure.MeasureError(f"no samples near {before:.4g} s")
    low, high = float(np.min(wave[near])), float(np.max(wave[near]))
    if high - low <= 0:
        raise measure.MeasureError(f"no swing near {before:.4g} s")
    start = 0.1 if edge == "rise" else 0.9
    halves = measure.crossings(time, wave, low + 0.5 * (high - low), edge)
    halves = halves[halves <= before]
    if len(halves) == 0:
        raise measure.MeasureError(f"no {edge} before {before:.4g} s")
    starts = measure.crossings(time, wave, low + start * (high - low), edge)
    starts = starts[starts <= halves[-1]]
    if len(starts) == 0:
        raise measure.MeasureError(f"no start of the {edge} before {halves[-1]:.4g} s")
    return halves[-1], halves[-1] - starts[-1], low, high


def chain_timing(time, waves, chain, end):
    """Edge timing of each (probe, edge) of a chain, walked back from its last edge before end.

    Each earlier stage's edge is its last before the next stage's 50 % time plus LINK_MARGIN, since
    a stage with a slow input can cross mid-swing a little before its input does.
    """
    result = [None] * len(chain)
    before = end
    for index in range(len(chain) - 1, -1, -1):
        probe, edge = chain[index]
        if probe not in waves:
            raise measure.MeasureError(f"no vector {probe}")
        result[index] = edge_timing(time, waves[probe], edge, before)
        before = result[index][0] + LINK_MARGIN
    return result


def crossing_slope(time, wave, at):
    """dv/dt of a wave at the time `at` (V/s), from the samples on each side."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    time, keep = np.unique(time, return_index=True)
    wave = wave[keep]
    after = np.searchsorted(time, at)
    if after == 0 or after == len(time):
        raise measure.MeasureError(f"{at:.4g} s outside the run")
    return float((wave[after] - wave[after - 1]) / (time[after] - time[after - 1]))


def subckt_devices(netlist, cell):
    """Device lines of the first subckt `cell` in a netlist, by lower-case instance name."""
    try:
        lines = spice.subckt_lines(netlist, cell)
    except spice.SimulationError as error:
        raise JitterError(str(error)) from error
    return {line.split()[0].lower(): line for line in lines}


def held_stage(netlist, stage, supply, levels, sweep):
    """Deck lines for one stage held at mid-swing, its current echo line and its noise lines.

    levels gives the output's swing (low, high) and the value of each fixed node taken from the
    switching run. Nodes neither fixed nor the output stay local to the stage.
    """
    devices = subckt_devices(netlist, stage.cell)
    tag = stage.name
    low, high = levels["swing"]
    lines, sources = [f"* {tag}"], []
    for name in stage.devices:
        if name not in devices:
            raise JitterError(f"no device {name} in {stage.cell}")
        words = devices[name].split()
        if len(words) < 6 or words[5].lower() not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise JitterError(f"{stage.cell}.{name} is not a kit MOS device")
        nodes = []
        for node in (word.lower() for word in words[1:5]):
            level = stage.fixed.get(node, SUPPLIES.get(node))
            if node == stage.out:
                nodes.append(f"h_{tag}")
            elif level == "high":
                nodes.append(supply)
            elif level == "low":
                nodes.append("0")
            elif level is not None:
                nodes.append(f"f_{tag}_{node}")
                if node not in sources:
                    sources.append(node)
            else:
                nodes.append(f"n_{tag}_{node}")
        lines.append(" ".join([f"x{tag}_{name}"] + nodes + words[5:]))
    for node in sources:
        lines.append(f"vf_{tag}_{node} f_{tag}_{node} 0 dc {levels[node]:.4f}")
    lines.append(f"vh_{tag} h_{tag} 0 dc {0.5 * (low + high):.4f}")
    lines.append(f"hs_{tag} s_{tag} 0 vh_{tag} 1")
    current = [f"let i_{tag} = i(vh_{tag})", f'echo "{tag}_current_a = $&i_{tag}"']
    noise = [f"noise v(s_{tag}) vtank {sweep}"]
    return lines, current, noise


def core_probe(netlist, stage):
    """A stage whose probe is inside pw_core, probed as the netlist holds pw_core."""
    return stage._replace(probe=spice.inner_probes(stage.probe, netlist, "xcore", "pw_core"))


def switching_vectors(stages):
    probes = []
    for stage in stages:
        probes.append(stage.probe)
        for level in stage.fixed.values():
            if isinstance(level, tuple):
                probes.append(level[1])
    return list(dict.fromkeys(probes))


def stage_levels(time, waves, stage, timing):
    """Output swing and the settled values of a stage's fixed nodes around its edge."""
    t50, _, low, high = timing
    levels = {"swing": (low, high)}
    near = (time >= t50 - SWING_AFTER) & (time <= t50 + SWING_AFTER)
    for node, level in stage.fixed.items():
        if isinstance(level, tuple):
            kind, probe = level
            levels[node] = float(np.min(waves[probe][near]) if kind == "min" else np.max(waves[probe][near]))
    return levels


def integrated_noise(freq, psd):
    """rms of a noise spectrum over its whole sweep (log-log trapezoids)."""
    freq = np.asarray(freq, dtype=float)
    return math.sqrt(integrate(freq, psd, freq[0], freq[-1]))


def white_psd(variance, rate):
    """Single-sided PSD of independent samples at `rate`: the variance spread evenly up to rate/2."""
    if not rate > 0:
        raise JitterError(f"sample rate {rate}")
    return 2 * variance / rate


def cml_edge_variance(noise_v, slope_v_per_s):
    """Variance of a differential crossing's time (s^2): sigma_t = v_n / slope."""
    if slope_v_per_s == 0 or not math.isfinite(slope_v_per_s):
        raise measure.MeasureError("crossing with no slope")
    return (noise_v / slope_v_per_s) ** 2


def first_after(time, wave, level, edge, start):
    found = measure.crossings(time, wave, level, edge)
    found = found[found > start]
    if len(found) == 0:
        raise measure.MeasureError(f"no {edge} after {start:.4g} s")
    return found[0]


def stage_sources(env, folder, vddr, vctrl):
    """Detector and sampling-path stages: per-stage edge variances (s^2) and the sources they make.

    The detector's two paths each add their stages' variances, and the up and dn edges of a
    reference period enter as reference phase at the detector, white up to fref/2. The sampling
    path's stages add into the sampling edge's time, white up to 250 MHz, so 50 MHz of it counts.
    The stages before tap also clock div4, so they reach the detector on div's edges as well; that
    share is not entered here.
    """
    vdd = float(env["SIGNOFF_VDD"])
    fields = dict(common_fields(env), VDDR=f"{vddr:.4f}")
    detector = DETECTOR_UP + DETECTOR_DN
    with open(env["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    path = [core_probe(netlist, stage) for _, stage in PATH_STAGES]
    switch_decks = [("switch_pfd", fill("jitter_switch_pfd.sp", dict(
                        fields, VCTRL=f"{vctrl:.4f}", WAVES="switch_pfd_waves.txt",
                        VECTORS=" ".join(switching_vectors(detector) + ["v(ref)", "v(div)"])))),
                    ("switch_path", fill("jitter_switch_path.sp", dict(
                        fields, TANK=f"{PATH_TANK_V:.3f}", SWING=f"{PATH_SWING_V:.3f}", STOP=f"{PATH_STOP:.3e}",
                        WAVES="switch_path_waves.txt",
                        VECTORS=" ".join(["v(c2p)", "v(c2n)"] + switching_vectors(path)))))]
    started = time.time()
    simulate_many(folder, switch_decks)
    minutes = {"switch_minutes": (time.time() - started) / 60}

    # edge times
    timing, levels = {}, {}
    data = spice.waves(folder, "switch_pfd_waves.txt")
    for chain, last in ((DETECTOR_UP, "fall"), (DETECTOR_DN, "rise")):
        end = first_after(data["time"], data[chain[-1].probe], vdd / 2, last, 1e-9) + 1e-12
        for stage, found in zip(chain, chain_timing(data["time"], data, [(s.probe, s.edge) for s in chain], end)):
            timing[stage.name] = found
            levels[stage.name] = stage_levels(data["time"], data, stage, found)
    data = spice.waves(folder, "switch_path_waves.txt")
    data[PATH_CML_PROBE] = data["v(c2p)"] - data["v(c2n)"]
    end = first_after(data["time"], data["v(clk_adc)"], vddr / 2, "fall", PATH_FROM) + 1e-12
    chain = [(PATH_CML_PROBE, "rise")] + [(s.probe, s.edge) for s in path]
    found = chain_timing(data["time"], data, chain, end)
    cml_slope = crossing_slope(data["time"], data[PATH_CML_PROBE], found[0][0])
    for stage, each in zip(path, found[1:]):
        timing[stage.name] = each
        levels[stage.name] = stage_levels(data["time"], data, stage, each)

    # held stages
    stage_lines, current_lines, noise_lines = [], [], []
    for stage in detector + path:
        supply = "vdda" if stage in detector else "vddr"
        lines, current, noise = held_stage(netlist, stage, supply, levels[stage.name], NOISE_SWEEP)
        stage_lines += lines
        current_lines += current
        plot = 2 * (len(noise_lines) // 3 + 1) + 1
        noise_lines += noise + [f"setplot noise{plot}", f"wrdata {stage.name}_noise.txt onoise_spectrum"]
    started = time.time()
    log = simulate(folder, "noise_stages", fill("jitter_noise_stages.sp", dict(
        fields, TANK=f"{PATH_TANK_V:.3f}", STAGES="\n".join(stage_lines), CURRENTS="\n".join(current_lines),
        NOISE="\n".join(noise_lines), CML_SWEEP=CML_SWEEP)))
    minutes["noise_stages_minutes"] = (time.time() - started) / 60
    names = [f"{stage.name}_current_a" for stage in detector + path] + ["cml_offset_v"]
    currents = log_figures(log, names)

    variances = {}
    for stage in detector + path:
        freq, psd = read_spectrum(folder, f"{stage.name}_noise.txt")
        variances[stage.name] = edge_variance(log_interp(1e9, freq, psd), timing[stage.name][1],
                                              currents[f"{stage.name}_current_a"])
    # CML divider
    # Its output is differential, so its edge is the output noise voltage at the crossing over the
    # differential slope there: the noise from .noise with the clock held at its crossing, integrated
    # over the whole sweep, and the slope from the switching run.
    if abs(currents["cml_offset_v"]) > CML_OFFSET_LIMIT_V:
        raise measure.MeasureError(f"CML divider held {currents['cml_offset_v']:.4g} V off its crossing")
    freq, psd = read_spectrum(folder, "cml_noise.txt")
    noise_v = integrated_noise(freq, psd)
    variances[PATH_CML] = cml_edge_variance(noise_v, cml_slope)

    up = sum(variances[stage.name] for stage in DETECTOR_UP)
    dn = sum(variances[stage.name] for stage in DETECTOR_DN)
    sources = {"pfd": ("ref", (2 * math.pi * FREF) ** 2 * white_psd(up + dn, FREF))}
    groups = {PATH_CML: variances[PATH_CML]}
    for group, stage in PATH_STAGES:
        groups[group] = groups.get(group, 0.0) + variances[stage.name]
    for group in PATH_SOURCES:
        sources[group] = ("edge", white_psd(groups[group], SAMPLE_RATE))
    figures = {"pfd_up": up, "pfd_dn": dn, "pfd": 0.5 * (up + dn), **groups,
               "sampling_path": sum(groups.values())}
    extra = {"cml_noise_mv": noise_v * 1e3, "cml_slope_v_per_ps": cml_slope * 1e-12,
             "cml_offset_mv": currents["cml_offset_v"] * 1e3, **minutes}
    return variances, figures, sources, extra


def side_sources(env, folder, vctrl, found):
    """The sources outside the oscillator, in their own folder beside the oscillator's runs."""
    try:
        found["cp"], found["lf"], found["creg"] = spice.in_parallel([
            (pump_source, (env, os.path.join(folder, "cp"), vctrl)),
            (filter_source, (env, os.path.join(folder, "lf"), vctrl)),
            (regulator_source, (env, os.path.join(folder, "creg")))])
        vddr = found["creg"][2]
        found["edges"], found["stages"] = spice.in_parallel([
            (edge_sources, (env, os.path.join(folder, "edges"), vddr)),
            (stage_sources, (env, os.path.join(folder, "stages"), vddr, vctrl))])
    except (JitterError, spice.SimulationError, measure.MeasureError) as error:
        found["error"] = error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, help="noise file to write")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    args = parser.parse_args()
    if not 0 <= args.band <= 15:
        raise JitterError(f"band {args.band} outside 0 to 15")

    env = spice.signoff_env()
    folder = env["SIGNOFF_DIR"]
    started = time.time()

    # settled levels, with the other sources' runs beside every oscillator run
    side = {}
    worker = threading.Thread(target=side_sources, args=(env, os.path.join(folder, "side"), args.vctrl, side))
    worker.start()
    levels, freq_osc = levels_run(env, folder, args.band, args.vctrl)
    period = 1 / freq_osc
    print(f"osc_freq_ghz = {freq_osc / 1e9:.4f}")
    print(f"levels_minutes = {(time.time() - started) / 60:.2f}")

    # kicked and quiet transients
    isf_runs, centres, charges, stop = isf_decks(env, args.band, args.vctrl, levels, period)
    simulate_many(folder, isf_runs)
    # a kicked run that met a singular matrix reads a wrong phase, so it fails here
    for name, _ in isf_runs:
        check_log(folder, name, 0)
    ref, rises, x, h, baseline = isf_result(folder, centres, charges, stop, period)
    print(f"isf_minutes = {(time.time() - started) / 60:.2f}")

    coefficients = fit_isf(x[:-1], h[:-1])
    linearity = h[-1] / isf_value(coefficients, x[-1])[0]
    quiet = ref["time"] > centres[0] - 2e-9
    amplitude = 0.5 * (np.max(ref["v(outp)"][quiet]) - np.min(ref["v(outp)"][quiet]))
    qmax = amplitude / ((2 * math.pi * freq_osc) ** 2 * NODE_INDUCTANCE)
    gamma = h[:-1] * qmax
    residual = (h[:-1] - isf_value(coefficients, x[:-1])) * qmax
    np.savetxt(os.path.join(folder, "isf.txt"), np.column_stack([x, h, h * qmax]),
               header="phase_rad h_rad_per_c gamma (last row: the double kick)", fmt="%.6e")
    print(f"osc_amplitude_v = {amplitude:.4f}")
    print(f"isf_gamma_rms = {math.sqrt(np.mean(gamma ** 2)):.4f}")
    print(f"isf_gamma_dc = {coefficients[0] * qmax:.4f}")
    print(f"isf_gamma_max = {np.max(np.abs(gamma)):.4f}")
    print(f"isf_fit_residual = {math.sqrt(np.mean(residual ** 2)):.5f}")
    print(f"isf_baseline_mrad = {baseline * 1e3:.4f}")
    print(f"isf_linearity = {linearity:.4f}")

    # oscillator noise at the cycle's bias points
    x_points, points = bias_points(ref, rises, centres[0])
    simulate_many(folder, osc_noise_decks(env, args.band, args.vctrl, points))
    freq, osc_psd, parts = osc_source(folder, x_points, coefficients, float(env["SIGNOFF_TEMP"]))
    pn = 10 * math.log10(0.5 * log_interp(1e6, freq, osc_psd))
    print(f"osc_pn_1mhz_dbc = {pn:.2f}")
    for node, part in parts.items():
        print(f"osc_pn_1mhz_{node}_dbc = {10 * math.log10(0.5 * log_interp(1e6, freq, part)):.2f}")

    # the other sources
    worker.join()
    if "error" in side:
        raise side["error"]
    print(f"side_minutes = {(time.time() - started) / 60:.2f}")
    sources = [("vco", "osc", resample(freq, osc_psd))]
    figures = {"osc_pn_1mhz_dbc": pn, "isf_gamma_rms": math.sqrt(np.mean(gamma ** 2)),
               "isf_linearity": linearity, "osc_amplitude_v": amplitude}
    freq, psd, pulse = side["cp"]
    sources.append(("cp", "cp", resample(freq, psd)))
    figures["lock_pulse_ps"] = pulse * 1e12
    print(f"lock_pulse_ps = {pulse * 1e12:.1f}")
    freq, psd = side["lf"]
    sources.append(("lf", "vctrl", resample(freq, psd)))
    freq, psd, vddr = side["creg"]
    sources.append(("creg_shared", "osc", resample(freq, psd * (2 * math.pi * FOSC * SHARED_SENSITIVITY_S_PER_V) ** 2)))
    sources.append(("creg_output", "edge", resample(freq, psd * OUTPUT_SENSITIVITY_S_PER_V ** 2)))
    for name, (variance, phase_psd) in side["edges"].items():
        sources.append((name, "ref", np.full(len(GRID), phase_psd)))
        figures[f"{name}_edge_fs"] = math.sqrt(variance) * 1e15
        print(f"{name}_edge_fs = {math.sqrt(variance) * 1e15:.1f}")
    variances, groups, stage_psds, extra = side["stages"]
    for name, variance in variances.items():
        if name not in groups:
            print(f"{name}_edge_fs = {math.sqrt(variance) * 1e15:.1f}")
    for name, variance in groups.items():
        figures[f"{name}_edge_fs"] = math.sqrt(variance) * 1e15
        print(f"{name}_edge_fs = {math.sqrt(variance) * 1e15:.1f}")
    for name, value in extra.items():
        print(f"{name} = {value:.4g}")
    for name, (entry, psd) in stage_psds.items():
        sources.append((name, entry, np.full(len(GRID), psd)))

    write_noise_file(args.out, env["SIGNOFF_CORNER"], GRID, sources, figures)
    print(f"jitter_minutes = {(time.time() - started) / 60:.2f}")
    print(f"jitter_cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, spice.SimulationError, measure.MeasureError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
