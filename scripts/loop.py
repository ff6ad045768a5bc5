#!/usr/bin/env python3
import argparse
import contextlib
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import fit as blocks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

FREF = 125e6
TREF = 1 / FREF
RATIO = 32
FTARGET = FREF * RATIO
START_ERROR = 300e-12
RELEASE = 40e-9
PW_ENABLE = 1000e-9
FULL_STOP = 2000e-9
SETTLE_STOP = 3000e-9
WINDOW = 64
TEN_CYCLES = 10
VMID = 0.575
REF_START = 2e-9
ENABLE_MARGIN = 1e-9
SETTLE_STEP_PS = 20

MODEL = os.path.join(decks.ROOT, "build", "model", "copwcl_model")
MODEL_KEYS = ("pump_vctrl_v", "pump_up_a", "pump_dn_a", "pump_leak_a", "pfd_lock_pulse_s", "pfd_ref_delay_s",
              "pfd_div_delay_s", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "vmid_v", "div_delay_s")
COLDSTART_FIGURES = ("coldstart_us", "lock_band", "vctrl_lock_v", "bandwidth_mhz", "phase_margin_deg",
                     "bandwidth_low_mhz", "phase_margin_low_deg", "bandwidth_high_mhz", "phase_margin_high_deg")


# DECKS

def placement(ref_node, div_node, threshold, measure_at, release, lead, vdd, stop, step=5e-12,
              max_step=5e-12):
    """Control lines: stop, read the last edges at the detector, move the reference's phase.

    The reference runs from the start. At measure_at its last edge at the detector and the
    divider's last edges are read; the source's delay is then set so that the first reference
    edge that the detector compares reaches it `lead` ahead of the divider edge predicted from
    the divider's own period. The reference buffer's delay is inside the reading.

    The detector's enable is retimed on the reference's falling edge, and the source is silent
    from the alter to its new delay. The source therefore starts one cycle before the compared
    edge, and its falling edge comes ENABLE_MARGIN or more after release.
    """
    read_from = measure_at - 2.2 * TREF
    first = release + TREF / 2 + ENABLE_MARGIN
    return "\n".join([
        f"stop when time > {measure_at:.6e}",
        f"tran {step:.3e} {stop:.6e} 0 {max_step:.3e}",
        f"meas tran tref when {ref_node}={threshold:.4f} rise=LAST",
        f"meas tran tdiv when {div_node}={threshold:.4f} rise=LAST",
        f"meas tran tdiva when {div_node}={threshold:.4f} rise=1 td={read_from:.6e}",
        f"meas tran tdivb when {div_node}={threshold:.4f} rise=2 td={read_from:.6e}",
        "let period = tdivb - tdiva",
        "let tnext = tdiv",
        f"while tnext < {first + lead:.6e}",
        "  let tnext = tnext + period",
        "end",
        "let want = tnext - " + f"{lead:.6e}",
        f"let tref0 = {REF_START:.6e}",
        "* the source's edge reaches the detector this much later",
        "let lag = tref - tref0",
        "let lag = lag - 8e-9 * floor(lag / 8e-9)",
        "let tfirst = want - lag - " + f"{TREF:.6e}",
        'echo "placed_ref_s = $&tfirst"',
        'echo "div_period_s = $&period"',
        "delete all",
        f"alter @vref[pulse] = [ 0 {vdd} $&tfirst 100p 100p 3.9n 8n ]",
        "resume"])


def ramp(at, vdd):
    return f"pwl(0 0 {at:.6e} 0 {at + 100e-12:.6e} {vdd})"


def ip_deck(env, title, code, stop, release, lead, pw_enable=None, vctrl_start=None, levels=None,
            waves="ip_waves.txt"):
    """The whole transistor IP with the sampling-switch load and the controller's levels.

    release: the preset opens and the detector's enable rises (with vctrl_start, the
    filter starts there with the preset open, as in lock; with levels, the oscillator's
    slow nodes start at those settled values).
    """
    vdd = float(env["SIGNOFF_VDD"])
    if vctrl_start is None:
        preset = f"pwl(0 {vdd} {release - 1e-9:.6e} {vdd} {release - 0.9e-9:.6e} 0)"
    else:
        preset = "0"
    start = []
    if vctrl_start is not None:
        start += ["* the filter starts at the lock voltage",
                  f".ic v(vctrl)={vctrl_start:.6f} v(xip.xpll.xlf.nz)={vctrl_start:.6f}"]
    if levels is not None:
        start += ["* the oscillator's slow nodes start at their settled levels"]
        start += decks.level_lines(levels, "xip.xpll.")
    values = {"title": title, "includes": decks.includes(env),
              "vdd": f"{vdd}", "ref_start": f"{REF_START:.6e}", **decks.band_bits(code, vdd),
              "release": f"{release:.6e}", "release_end": f"{release + 100e-12:.6e}",
              "preset": preset, "pw_enable": "0" if pw_enable is None else ramp(pw_enable, vdd),
              "start": "\n".join(start), "waves": waves,
              "placement": placement("v(xip.xpll.ref)", "v(div)", 0.5 * vdd, release - 4e-9, release,
                                     lead, vdd, stop)}
    return decks.fill("loop_ip", values)


def settle_deck(env, fit, stop, release, lead, max_step=SETTLE_STEP_PS * 1e-12, waves="settle_waves.txt"):
    """Transistor reference buffer, detector, pump, filter and bias around the fitted
    behavioural oscillator and dividers, from the preset with a phase error."""
    vdd = float(env["SIGNOFF_VDD"])
    values = {"header": spice.header(env).rstrip(), "stdcells": decks.STDCELLS, "root": decks.ROOT,
              "vdd": f"{vdd}", "ref_start": f"{REF_START:.6e}",
              "release": f"{release:.6e}", "release_end": f"{release + 100e-12:.6e}",
              "preset_open": f"{release - 1e-9:.6e}", "preset_end": f"{release - 0.9e-9:.6e}",
              "fnom": f"{FTARGET:.6e}", "f0": f"{fit['f0']:.6e}", "v0": f"{fit['v0']:.6f}",
              "k1": f"{fit['k1']:.6e}", "k2": f"{fit['k2']:.6e}", "ratio": f"{RATIO}",
              "waves": waves,
              "placement": placement("v(ref)", "v(div)", 0.5 * vdd, release - 4e-9, release, lead, vdd,
                                     stop, step=min(20e-12, max_step), max_step=max_step)}
    return decks.fill("loop_settle", values)


# OSCILLATOR FIT

def search_probes(code, bits, last):
    """Every band the binary search can try in these bits from code, in the order it would.

    In the last round the search also compares its result with the next band up, so every
    band it can end on, and each one's neighbour, is probed as well.
    """
    ends = [code]
    probes = []
    for bit in bits:
        trials = [end | (1 << bit) for end in ends]
        probes += trials
        ends += trials
    if last:
        probes += ends + [end + 1 for end in ends if end < 15]
    return list(dict.fromkeys(probes))


def band_search(probe, rounds=((3, 2), (1, 0))):
    """Band as the controller's binary search finds it, then the closer of it and the next band up.

    probe(codes) gives the frequency of each band at once. Every band the search may need in a
    round's bits is probed together, so the search takes two rounds of parallel runs instead of
    four to six runs in turn, and decides as the controller does.
    """
    band = {}
    code = 0
    for number, bits in enumerate(rounds):
        wanted = [trial for trial in search_probes(code, bits, number == len(rounds) - 1) if trial not in band]
        if wanted:
            freqs = list(probe(wanted))
            if len(freqs) != len(wanted):
                raise measure.MeasureError(f"{len(freqs)} band frequencies for {len(wanted)} bands")
            band.update(zip(wanted, freqs))
        for bit in bits:
            trial = code | (1 << bit)
            if band[trial] > FTARGET:
                code = trial
    if code < 15 and abs(band[code + 1] - FTARGET) < abs(band[code] - FTARGET):
        code += 1
    return code, band


def fit_oscillator(env, folder, vmid, workers=spice.WORKERS, offset=0, points=None):
    """Band search as the controller makes it, then f(vctrl) at that band by three points.

    The varactor gates settle for about 60 ns after the oscillator starts and pull the
    frequency down by about 10 MHz. A long run from the quiet operating point at the middle
    band reads their settled levels, and the other bands start from those.
    A second long run at the lock band refines them for the fit's points and the loop runs;
    its frequency less the short run's at the same point is the residual left by the start.
    With an offset, the lock-band run and the points are made that many bands from the one found.
    points, when given, replace the three about vmid and must hold vmid.
    """
    start = decks.oscillator_runs(env, folder, [(8, vmid, None, decks.READ_STOP)], workers)[0]

    def probe(codes):
        points = [(code, vmid, start["levels"], decks.SHORT_STOP) for code in codes]
        runs = decks.oscillator_runs(env, folder, points, workers)
        return [run["freq"] for run in runs]

    found, _ = band_search(probe)
    code = found + offset
    if not 0 <= code <= 15:
        raise measure.MeasureError(f"band {found} offset by {offset} is outside 0 to 15")

    lock = decks.oscillator_runs(env, folder, [(code, vmid, start["levels"], decks.LOCK_READ_STOP)], workers)[0]
    points = list(points) if points is not None else [vmid - 0.15, vmid, vmid + 0.15]
    middle = [k for k, v in enumerate(points) if abs(v - vmid) < 1e-9]
    if len(middle) != 1:
        raise measure.MeasureError(f"oscillator fit points {points} do not hold {vmid} once")
    freqs = decks.oscillator_frequencies(env, folder, code, points, lock["levels"], workers)
    k2, k1, f0 = np.polyfit(np.array(points) - vmid, freqs, 2)
    decks.SETTLED[(folder, code)] = lock["levels"]
    return {"code": code, "found": found, "v0": vmid, "f0": f0, "k1": k1, "k2": k2, "points": points, "freqs": freqs,
            "levels": lock["levels"], "start_drift": start["freq"] - start["early"],
            "residual": lock["freq"] - freqs[middle[0]]}


def fitted_frequency(fit, vctrl):
    dv = vctrl - fit["v0"]
    return fit["f0"] + fit["k1"] * dv + fit["k2"] * dv ** 2


def lock_voltage(fit):
    """Control voltage at which the fitted oscillator runs at the target frequency."""
    a, b, c = fit["k2"], fit["k1"], fit["f0"] - FTARGET
    if abs(a) < 1e-3 * abs(b) / 0.3:
        dv = -c / b
    else:
        roots = np.roots([a, b, c])
        roots = roots[np.isreal(roots)].real
        if len(roots) == 0:
            raise measure.MeasureError("fitted oscillator never reaches the target")
        dv = roots[np.argmin(np.abs(roots))]
    return fit["v0"] + dv


# FIGURES

def edges(data, node, level, edge="rise"):
    return measure.crossings(data["time"], data[node], level, edge)


def ip_edges(data, vdd):
    """Reference and divider edges at the detector, and the oscillator's rising zero crossings."""
    ref = edges(data, "v(xip.xpll.ref)", 0.5 * vdd)
    div = edges(data, "v(div)", 0.5 * vdd)
    osc = measure.crossings(data["time"], data["v(xip.xpll.outp)"] - data["v(xip.xpll.outn)"], 0.0, "rise")
    return ref, div, osc


def compared_edges(rises, falls, release):
    """Reference rising edges that the detector compares: from its first falling edge after release."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    after = falls[falls > release]
    if len(after) == 0:
        raise measure.MeasureError("no reference edge after release")
    compared = rises[rises > after[0]]
    if len(compared) == 0:
        raise measure.MeasureError("no reference edge compared after release")
    return compared


def start_figures(data, active, div, release, filter_node, gain):
    """Starting error, and the sign of the pump's net charge over the first four cycles."""
    t = data["time"]
    errors = measure.phase_errors(active, div, TREF)
    before = np.interp(release, t, data[filter_node])
    after = np.interp(active[min(4, len(active) - 1)] + TREF / 4, t, data[filter_node])
    return {"start_error_ps": errors[0] * 1e12,
            "start_step_mv": (after - before) * 1e3,
            "correction_sign": measure.correction_sign(errors[0], after - before, gain)}, errors


def placement_figures(log, measure_at):
    """The reference's placed delay and the divider period read before it; both must be sane."""
    found = {}
    with open(log) as handle:
        for line in handle:
            for name in ("placed_ref_s", "div_period_s"):
                if line.startswith(name + " = "):
                    try:
                        found[name] = float(line.split("=")[1])
                    except ValueError as error:
                        raise spice.SimulationError(f"{log}: unparsed line {line.strip()!r}") from error
    if len(found) < 2:
        raise spice.SimulationError(f"{log}: the reference was never placed")
    if not 0.9 * TREF < found["div_period_s"] < 1.1 * TREF:
        raise spice.SimulationError(f"{log}: divider period {found['div_period_s']:.4g} s read before release")
    if found["placed_ref_s"] <= measure_at:
        raise spice.SimulationError(f"{log}: reference placed at {found['placed_ref_s']:.4g} s, in the past")
    return found["placed_ref_s"], found["div_period_s"]


def cycle_counts(osc, ref, div):
    """Count errors of the oscillator cycles between divider edges and between reference-timed gates.

    Divider edges give the ratio only; gates timed by the reference also show the oscillator
    slipping against the reference. Each reference cycle has its own pair of gates, on two
    neighbouring reference edges, moved by the delay that puts the first gate midway between two oscillator edges.
    A gate on the reference edge itself counted 33 at typical when the phase moved 29 ps in lock
    past an oscillator edge 18 ps behind it. One delay for all the gates is not enough either: the
    300 ps step moves the phase by over an oscillator period (250 ps) before the loop takes it out,
    and the gates would cross an oscillator edge on the way. Moved cycle by cycle, a gate pair
    miscounts only when the phase moves by half an oscillator period (125 ps) or more within that
    one reference cycle: a slip, where the step's correction moves it by tens of ps a cycle.
    """
    osc = np.asarray(osc, dtype=float)
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if len(ref) < 2:
        raise measure.MeasureError("fewer than two reference edges")
    by_ref = 0
    for first, second in zip(ref[:-1], ref[1:]):
        after = np.searchsorted(osc, first)
        if after == 0 or after == len(osc):
            raise measure.MeasureError(f"no oscillator edge on each side of the reference edge at {first:.4g} s")
        delay = 0.5 * (osc[after - 1] + osc[after]) - first
        by_ref = max(by_ref, measure.count_error(osc, [first + delay, second + delay], RATIO))
    paired = div[(div > ref[0] - TREF / 2) & (div < ref[-1] + TREF / 2)]
    by_div = measure.count_error(osc, paired, RATIO)
    return by_div, by_ref, max(by_div, by_ref)


def oscillator_drift(t, vctrl, osc, bounds, fit):
    """Oscillator frequency less the fit's f(vctrl) in each interval between bounds (Hz).

    The loop moves vctrl, and the fit removes that part: what is left changes only as the
    oscillator's own slow nodes move.
    """
    offsets = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        inside = osc[(osc >= a) & (osc < b)]
        if len(inside) < 3:
            raise measure.MeasureError(f"fewer than three oscillator edges from {a:.4g} s")
        freq = (len(inside) - 1) / (inside[-1] - inside[0])
        offsets.append(freq - fitted_frequency(fit, decks.time_mean(t, vctrl, inside[0], inside[-1])))
    if not offsets:
        raise measure.MeasureError("no interval")
    return np.array(offsets)


# RUNS

def settle_run(env, folder, fit, stop, max_step=SETTLE_STEP_PS * 1e-12):
    """Settling from the preset with a 300 ps phase error, behavioural oscillator and dividers."""
    release = RELEASE
    name = f"settle_{max_step * 1e12:g}ps"
    deck = settle_deck(env, fit, stop, release, START_ERROR, max_step, waves=name + "_waves.txt")
    log = spice.run(folder, name, deck, prepared=True)
    placement_figures(log, release - 4e-9)
    data = spice.waves(folder, name + "_waves.txt")
    vdd = float(env["SIGNOFF_VDD"])
    active = compared_edges(edges(data, "v(ref)", 0.5 * vdd), edges(data, "v(ref)", 0.5 * vdd, "fall"), release)
    div = edges(data, "v(div)", 0.5 * vdd)
    figures, errors = start_figures(data, active, div, release, "v(xlf.nz)", fit["k1"])
    figures["lock_error_ps"] = measure.lock_error(active, div, TREF, last=WINDOW) * 1e12
    figures["lock_drift_ps"] = tail_drift(errors, WINDOW) * 1e12
    return figures, errors, filter_start(data, release, "v(vctrl)", "v(xlf.nz)")


def filter_start(data, at, vctrl, nz):
    t = data["time"]
    return {"vctrl": float(np.interp(at, t, data[vctrl])), "nz": float(np.interp(at, t, data[nz]))}


def tail_drift(errors, last):
    """Move of the phase error across the last `last` cycles: near zero once settled."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < last + 1:
        raise measure.MeasureError(f"{len(errors)} phase errors, {last + 1} needed")
    return float(errors[-1] - errors[-last - 1])


def ten_cycle_run(env, folder, fit, vlock, cycles=TEN_CYCLES, name="ten"):
    """Ten (or `cycles`) reference cycles of the whole transistor IP, started in lock with the 300 ps step.

    The filter starts at the lock voltage and the oscillator's slow nodes at their settled
    levels, so that the step is all that moves the loop.
    """
    release = 30e-9
    stop = release + (cycles + 2.75) * TREF
    count = "ten" if cycles == 10 else str(cycles)
    deck = ip_deck(env, f"{count} reference cycles from lock with a 300 ps phase step", fit["code"], stop,
                   release, START_ERROR, pw_enable=5e-9, vctrl_start=vlock, levels=fit["levels"],
                   waves=f"{name}_waves.txt")
    log = spice.run(folder, name, deck, prepared=True)
    placement_figures(log, release - 4e-9)
    data = spice.waves(folder, f"{name}_waves.txt")
    vdd = float(env["SIGNOFF_VDD"])
    ref, div, osc = ip_edges(data, vdd)
    active = compared_edges(ref, edges(data, "v(xip.xpll.ref)", 0.5 * vdd, "fall"), release)
    if len(active) < cycles + 1:
        raise measure.MeasureError(f"{len(active) - 1} reference cycles compared, {cycles} needed")
    active = active[:cycles + 1]
    figures, errors = start_figures(data, active, div, release, "v(xip.xpll.xlf.nz)", fit["k1"])
    figures["count_error_div"], figures["count_error_ref"], figures["count_error"] = \
        cycle_counts(osc, active, div)
    figures["ten_cycle_error_ps"] = measure.worst(errors) * 1e12
    figures["ten_end_error_ps"] = errors[-1] * 1e12
    figures["ten_largest_move_ps"] = measure.worst(np.diff(errors)) * 1e12
    offsets = oscillator_drift(data["time"], data["v(vctrl)"], osc, active, fit)
    figures["ten_drift_mhz"] = (offsets[-1] - offsets[0]) / 1e6
    figures["first_offset_mhz"] = offsets[0] / 1e6
    figures["last_offset_mhz"] = offsets[-1] / 1e6
    current = data["i(vdda)"] + data["i(vddc)"]
    figures["power_mw"] = -measure.average_power(data["time"], np.full_like(current, vdd), current,
                                                 active[0], active[-1]) * 1e3
    return figures, errors, filter_start(data, release, "v(vctrl)", "v(xip.xpll.xlf.nz)")


def full_run(env, folder, fit, stop):
    """The whole transistor IP from the preset with a 300 ps phase error (a make target)."""
    release = RELEASE
    deck = ip_deck(env, "closed loop from the preset with a 300 ps phase error", fit["code"], stop,
                   release, START_ERROR, pw_enable=PW_ENABLE, waves="full_waves.txt")
    log = spice.run(folder, "full", deck)
    if stop < release + 4 * TREF:
        return {}, np.zeros(0)
    placement_figures(log, release - 4e-9)
    data = spice.waves(folder, "full_waves.txt")
    vdd = float(env["SIGNOFF_VDD"])
    ref, div, osc = ip_edges(data, vdd)
    active = compared_edges(ref, edges(data, "v(xip.xpll.ref)", 0.5 * vdd, "fall"), release)
    figures, errors = start_figures(data, active, div, release, "v(xip.xpll.xlf.nz)", fit["k1"])
    if stop - release > (WINDOW + 8) * TREF:
        figures["lock_error_ps"] = measure.lock_error(active, div, TREF, last=WINDOW) * 1e12
        tail = active[-WINDOW - 1:]
    else:
        tail = active
    figures["count_error_div"], figures["count_error_ref"], figures["count_error"] = \
        cycle_counts(osc, tail, div)
    current = data["i(vdda)"] + data["i(vddc)"]
    figures["power_mw"] = -measure.average_power(data["time"], np.full_like(current, vdd), current,
                                                 tail[0], tail[-1]) * 1e3
    return figures, errors


# MODEL

def model_tuning(fit, vctrl=None, freq=None):
    """The lock band's f(vctrl) for the model: the fitted quadratic at 25 mV steps over the
    fit's own span. The model's curve through the points of a quadratic is that quadratic.

    With a measured point (vctrl, freq), the curve is moved to pass through it.
    """
    shift = 0.0 if vctrl is None else freq - fitted_frequency(fit, vctrl)
    low, high = min(fit["points"]), max(fit["points"])
    points = np.linspace(low, high, int(round((high - low) / 0.025)) + 1)
    return {"tune_vctrl_v": [round(float(v), 6) for v in points],
            f"tune_hz_{fit['code']}": [fitted_frequency(fit, v) + shift for v in points]}


def block_params(env, folder):
    """Pump, detector, divider and filter of this corner, from the fit script's block runs."""
    names = ("pump_table", "detector_timing", "divider_delays", "filter_values")
    absent = [name for name in names if not hasattr(blocks, name)]
    if absent:
        raise NotBuilt("scripts/fit.py has no " + " ".join(absent))
    params = blocks.corner_params(env)
    for name in names:
        params.update(getattr(blocks, name)(env, folder))
    if "vmid_v" not in params:
        params.update(blocks.preset(env, folder))
    missing = [key for key in MODEL_KEYS if key not in params]
    if missing:
        raise spice.SimulationError("the block fits gave no " + " ".join(missing))
    return params


def write_model_params(path, params, tuning, comment):
    blocks.write_params(path, {**params, **tuning}, [comment])


class NotBuilt(RuntimeError):
    pass


def run_model(args, what):
    if not os.access(MODEL, os.X_OK):
        raise NotBuilt(f"{MODEL} is not built (make model)")
    result = subprocess.run([MODEL] + args, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"copwcl_model {what} exited with {result.returncode}: "
                                    + result.stderr.strip()[-400:])
    return result.stdout


def read_model_errors(path, cycles, start_ps):
    """The model's phase errors (s) from its step run's file: rows of cycle, error (ps), vctrl, nz.

    The first must be the start error that the run was given: a sign or unit apart, the
    comparison would be wrong without failing.
    """
    values = []
    try:
        with open(path) as handle:
            for line in handle:
                text = line.split("#", 1)[0].strip()
                if not text:
                    continue
                words = text.split()
                try:
                    if len(words) != 4 or int(words[0]) != len(values):
                        raise ValueError("not a row of the step record")
                    values.append(float(words[1]))
                except ValueError as error:
                    raise measure.MeasureError(f"{path}: unparsed line {line.strip()!r}") from error
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    values = np.array(values)
    if len(values) != cycles:
        raise measure.MeasureError(f"{path}: {len(values)} phase errors, {cycles} asked")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{path}: non-finite phase error")
    if abs(values[0] - start_ps) > max(1.0, 0.01 * abs(start_ps)):
        raise measure.MeasureError(f"{path}: first phase error {values[0]:.4g} ps, started at {start_ps:.4g} ps")
    return values * 1e-12


def model_step(folder, params, name, band, start, errors):
    """The model's step response from a transistor run's own start: its filter nodes at
    release and its measured first phase error, over as many compared cycles."""
    out = os.path.join(folder, f"model_{name}_errors.txt")
    start_ps = errors[0] * 1e12
    run_model(["step", "--params", params, "--band", str(band), "--vctrl", f"{start['vctrl']:.6f}",
               "--nz", f"{start['nz']:.6f}", "--error-ps", f"{start_ps:.3f}", "--cycles", str(len(errors)),
               "--out", out], "step")
    return read_model_errors(out, len(errors), start_ps)


def response_gap(model, transistors, step=START_ERROR, settled=0):
    """Largest |model - transistors| over the compared cycles, in % of the step.

    With settled = n, each response is first taken relative to its own mean over its last n
    cycles, so that a static offset present on one side only does not count.
    """
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape or len(model) == 0:
        raise measure.MeasureError(f"{len(model)} model and {len(transistors)} transistor phase errors")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise measure.MeasureError("non-finite phase error")
    if step <= 0:
        raise measure.MeasureError("the step must be positive")
    if settled:
        if len(model) < settled:
            raise measure.MeasureError(f"{len(model)} phase errors, {settled} needed to settle")
        model = model - model[-settled:].mean()
        transistors = transistors - transistors[-settled:].mean()
    return float(np.max(np.abs(model - transistors))) / step * 100


def worse(first, second):
    return max(first, second)


# PROGRESS

class Progress:
    """Start and end lines of each stage, flushed at once, for whoever follows the log."""

    def __init__(self):
        self.begun = time.time()

    def minutes(self, since=None):
        return (time.time() - (self.begun if since is None else since)) / 60

    @contextlib.contextmanager
    def stage(self, name):
        mark = time.time()
        say(f"progress: {name} started at {self.minutes():.2f} min")
        try:
            yield
        except BaseException:
            say(f"progress: {name} failed after {self.minutes(mark):.2f} min")
            raise
        say(f"progress: {name} done in {self.minutes(mark):.2f} min ({self.minutes():.2f} min in all)")

    def side_by_side(self, stages):
        """Run each named stage in a thread of its own; their results by name once all have ended.

        Every stage is waited for, and the first failure, in the given order, is raised after.
        """
        def staged(name, work):
            with self.stage(name):
                return work()

        with ThreadPoolExecutor(max_workers=max(1, len(stages))) as pool:
            futures = {name: pool.submit(staged, name, work) for name, work in stages.items()}
            errors = [future.exception() for future in futures.values()]
        for error in errors:
            if error is not None:
                raise error
        return {name: future.result() for name, future in futures.items()}


PRINTING = threading.Lock()


def say(line):
    with PRINTING:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", choices=["loop", "model"], default="loop",
                        help="loop: the closed-loop runs and the model's step against them; "
                             "model: the block fits and the model's cold start and jitter")
    parser.add_argument("--full", action="store_true",
                        help="the whole transistor IP from the preset (hours; a make target)")
    parser.add_argument("--stop-ns", type=float, default=FULL_STOP * 1e9)
    parser.add_argument("--part", choices=["both", "settle", "ten"], default="both",
                        help="while designing: one of the two runs only, with no model comparison")
    parser.add_argument("--step-check", action="store_true",
                        help="run the settling run again at half the largest step")
    parser.add_argument("--cycles", type=int, default=TEN_CYCLES,
                        help="outside the sign-off run: the run from lock over this many reference cycles, "
                             "against the model, alone")
    parser.add_argument("--band-offset", type=int, default=0,
                        help="outside the sign-off run: that run this many bands from the one found")
    args = parser.parse_args()
    long = args.cycles != TEN_CYCLES or args.band_offset != 0
    if long and (args.bench != "loop" or args.full or args.part != "both" or args.step_check):
        parser.error("--cycles and --band-offset make a bench of their own")
    if args.cycles < 2:
        parser.error("--cycles must be 2 or more")

    env = spice.signoff_env()
    folder = env["SIGNOFF_DIR"]
    progress = Progress()
    if args.bench == "model":
        model_bench(env, folder, progress)
        say(f"cpu_minutes = {spice.cpu_minutes():.1f}")
        return
    if long:
        long_bench(env, folder, progress, args.cycles, args.band_offset)
        say(f"cpu_minutes = {spice.cpu_minutes():.1f}")
        return

    with progress.stage("fit"):
        fit = fit_part(env, folder)

    if args.full:
        check_point(env, folder, fit)
        with progress.stage("whole transistor run"):
            mark = time.time()
            figures, errors = full_run(env, folder, fit, args.stop_ns * 1e-9)
        say(f"full_ns = {args.stop_ns:.0f}")
        say(f"full_run_minutes = {(time.time() - mark) / 60:.2f}")
        np.savetxt(os.path.join(folder, "full_phase_errors_ps.txt"), errors * 1e12, fmt="%.3f")
        for name, value in figures.items():
            say(f"{name} = {value:.4g}")
        say(f"full_minutes = {progress.minutes():.2f}")
        say(f"cpu_minutes = {spice.cpu_minutes():.1f}")
        return

    # the settling run, the check point with the ten-cycle run after it, and the model's block
    # fits, side by side: three processes at most, each stage in a folder of its own or in the
    # run folder prepared once before
    compare = args.part == "both"
    if compare and not os.access(MODEL, os.X_OK):
        say(f"progress: model comparison not run: {MODEL} is not built (make model)")
        print(f"model comparison not run: {MODEL} is not built (make model)", file=sys.stderr)
        compare = False
    spice.prepare(folder)
    stages = {}
    if args.part != "ten":
        stages["settling run"] = lambda: settle_part(env, folder, fit, args.step_check)
    if args.part != "settle":
        stages["ten-cycle run"] = lambda: ten_part(env, folder, fit)
    if compare:
        stages["block fits"] = lambda: block_params(env, os.path.join(folder, "blocks"))
    try:
        results = progress.side_by_side(stages)
    except NotBuilt as error:
        # the row stays unmeasured, and signoff reports it
        say(f"progress: model comparison not run: {error}")
        print(f"model comparison not run: {error}", file=sys.stderr)
        compare = False
    if compare:
        with progress.stage("model"):
            check, ten = results["ten-cycle run"]
            model_part(env, folder, results["block fits"], fit, check, results["settling run"], ten)
    say(f"cpu_minutes = {spice.cpu_minutes():.1f}")


def fit_part(env, folder, workers=spice.WORKERS, offset=0):
    mark = time.time()
    fit = fit_oscillator(env, folder, VMID, workers, offset)
    if offset:
        say(f"found_band = {fit['found']}")
    say(f"lock_band = {fit['code']}")
    say(f"kvco_mhz_per_v = {fit['k1'] / 1e6:.1f}")
    say(f"osc_start_drift_mhz = {fit['start_drift'] / 1e6:.2f}")
    say(f"osc_residual_mhz = {fit['residual'] / 1e6:.2f}")
    say(f"fit_minutes = {(time.time() - mark) / 60:.2f}")
    return fit


def check_point(env, folder, fit):
    """One more point at the predicted lock voltage, for a start close to lock."""
    vlock = lock_voltage(fit)
    check = (vlock, decks.oscillator_frequency(env, os.path.join(folder, "check"), fit["code"], vlock, fit["levels"]))
    say(f"fit_error_mhz = {(check[1] - FTARGET) / 1e6:.2f}")
    vlock -= (check[1] - FTARGET) / fit["k1"]
    say(f"vlock_v = {vlock:.4f}")
    return vlock, check


def settle_part(env, folder, fit, step_check):
    mark = time.time()
    settle, errors, start = settle_run(env, folder, fit, SETTLE_STOP)
    np.savetxt(os.path.join(folder, "settle_phase_errors_ps.txt"), errors * 1e12, fmt="%.3f")
    say(f"lock_error_ps = {settle['lock_error_ps']:.4g}")
    say(f"lock_drift_ps = {settle['lock_drift_ps']:.3g}")
    say(f"settle_start_error_ps = {settle['start_error_ps']:.4g}")
    say(f"settle_correction_sign = {settle['correction_sign']}")
    say(f"settle_minutes = {(time.time() - mark) / 60:.2f}")
    if step_check:
        mark = time.time()
        half, _, _ = settle_run(env, folder, fit, SETTLE_STOP, SETTLE_STEP_PS * 0.5e-12)
        say(f"lock_error_half_step_ps = {half['lock_error_ps']:.4g}")
        say(f"half_step_change_ps = {half['lock_error_ps'] - settle['lock_error_ps']:.3g}")
        say(f"half_step_start_error_ps = {half['start_error_ps']:.4g}")
        say(f"half_step_minutes = {(time.time() - mark) / 60:.2f}")
    return errors, start


def ten_part(env, folder, fit, cycles=TEN_CYCLES, name="ten"):
    """The check point, then ten (or `cycles`) reference cycles of the whole transistor IP from
    its lock voltage; the figures are named after the run."""
    mark = time.time()
    vlock, check = check_point(env, folder, fit)
    ten, errors, start = ten_cycle_run(env, folder, fit, vlock, cycles, name)
    np.savetxt(os.path.join(folder, f"{name}_phase_errors_ps.txt"), errors * 1e12, fmt="%.3f")
    say(f"count_error = {ten['count_error']}")
    say(f"count_error_div = {ten['count_error_div']}")
    say(f"count_error_ref = {ten['count_error_ref']}")
    say(f"correction_sign = {ten['correction_sign']}")
    say(f"power_mw = {ten['power_mw']:.4g}")
    say(f"{name}_start_error_ps = {ten['start_error_ps']:.4g}")
    say(f"{name}_end_error_ps = {ten['ten_end_error_ps']:.4g}")
    say(f"{name}_worst_error_ps = {ten['ten_cycle_error_ps']:.4g}")
    say(f"{name}_largest_move_ps = {ten['ten_largest_move_ps']:.4g}")
    say(f"{name}_drift_mhz = {ten['ten_drift_mhz']:.2f}")
    if name != "ten":
        say(f"{name}_first_offset_mhz = {ten['first_offset_mhz']:.2f}")
        say(f"{name}_last_offset_mhz = {ten['last_offset_mhz']:.2f}")
    say(f"{name}_minutes = {(time.time() - mark) / 60:.2f}")
    return check, (errors, start)


def model_part(env, folder, params, fit, check, settle, ten):
    """The model's step response against the settling run and against the ten-cycle run.

    Static offset. The transistors settle about 21 ps off at typical (the detector and pump),
    and the model need not, so its part is left out of the settling comparison. There the
    transistors' loop is driven by the start error less its settled offset. A first model run
    from the measured start gives the model's own settled offset, and a second one starts that
    much plus the transistors' step from it. Both responses are then taken relative to their
    means over the last 64 cycles. Against the ten-cycle run nothing is removed: the model
    starts at the measured start error. The offset counts there in full, which is at most the
    difference of the two settled offsets (printed as model_offset_gap_pct).
    """
    settle_errors, settle_start = settle
    ten_errors, ten_start = ten
    if not os.access(MODEL, os.X_OK):
        raise NotBuilt(f"{MODEL} is not built (make model)")
    corner = env["SIGNOFF_CORNER"]

    # settling run: its own fitted oscillator
    settle_params = os.path.join(folder, "model_settle.params")
    write_model_params(settle_params, params, model_tuning(fit),
                       f"loop bench at {corner}: the settling run's fitted oscillator, block fits of this run")
    first = model_step(folder, settle_params, "settle_first", fit["code"], settle_start, settle_errors)
    model_offset = first[-WINDOW:].mean()
    settle_offset = np.mean(settle_errors[-WINDOW:])
    shifted = np.concatenate([[settle_errors[0] - settle_offset + model_offset], settle_errors[1:]])
    model = model_step(folder, settle_params, "settle", fit["code"], settle_start, shifted)
    gap_settle = response_gap(model, settle_errors, settled=WINDOW)
    say(f"settle_offset_ps = {settle_offset * 1e12:.4g}")
    say(f"model_offset_ps = {model_offset * 1e12:.4g}")
    say(f"model_offset_gap_pct = {abs(settle_offset - model_offset) / START_ERROR * 100:.3g}")
    say(f"model_error_settle_pct = {gap_settle:.3g}")

    model = lock_step(env, folder, params, fit, check, ten_start, ten_errors, "ten")
    gap_ten = response_gap(model, ten_errors)
    say(f"model_ten_end_error_ps = {model[-1] * 1e12:.4g}")
    say(f"model_error_ten_pct = {gap_ten:.3g}")
    say(f"model_error_pct = {worse(gap_settle, gap_ten):.3g}")


def lock_step(env, folder, params, fit, check, start, errors, name):
    """The model's step against a run from lock: the transistor oscillator, the fit moved onto
    its point at the lock voltage."""
    path = os.path.join(folder, f"model_{name}.params")
    write_model_params(path, params, model_tuning(fit, *check),
                       f"loop bench at {env['SIGNOFF_CORNER']}: the fit moved onto f({check[0]:.4f} V), "
                       "block fits of this run")
    return model_step(folder, path, name, fit["code"], start, errors)


def long_bench(env, folder, progress, cycles, offset):
    """The run from lock over `cycles` reference cycles, at the found band or `offset` bands
    from it, against the model's step (a make target, not a sign-off row).

    Every stage runs one ngspice process at a time, so that two of these benches can run side
    by side within the machine's share.
    """
    if not os.access(MODEL, os.X_OK):
        raise NotBuilt(f"{MODEL} is not built (make model)")
    with progress.stage("fit"):
        fit = fit_part(env, folder, workers=1, offset=offset)
    spice.prepare(folder)
    name = f"long_{cycles}"
    with progress.stage(f"{cycles}-cycle run"):
        check, (errors, start) = ten_part(env, folder, fit, cycles, name)
    with progress.stage("block fits"):
        params = block_params(env, os.path.join(folder, "blocks"))
    with progress.stage("model"):
        model = lock_step(env, folder, params, fit, check, start, errors, name)
        gaps = np.abs(model - errors) / START_ERROR * 100
        np.savetxt(os.path.join(folder, f"{name}_gap_pct.txt"), gaps, fmt="%.3f")
        for cycle in range(1, len(gaps)):
            say(f"model_gap_cycle_{cycle}_pct = {gaps[cycle]:.3g}")
        say(f"model_{name}_end_error_ps = {model[-1] * 1e12:.4g}")
        say(f"model_error_{name}_pct = {response_gap(model, errors):.3g}")


def model_bench(env, folder, progress):
    """Every block fit of this corner, then the model's cold start, and its jitter at typical."""
    params_path = os.path.join(folder, "model.params")
    with progress.stage("block fits"):
        params = blocks.measure_all(env, folder)
        blocks.write_params(params_path, params)
    with progress.stage("model cold start"):
        found = pass_figures(run_model(["coldstart", "--params", params_path,
                                        "--out", os.path.join(folder, "coldstart")], "coldstart"),
                             COLDSTART_FIGURES)
    if env["SIGNOFF_CORNER"] != "typ_1p20V_27C":
        return
    noise = os.path.join(folder, "noise.txt")
    with progress.stage("jitter sensitivities"):
        band = int(round(found["lock_band"]))
        result = subprocess.run([sys.executable, os.path.join(decks.SCRIPTS, "jitter.py"), "--out", noise,
                                 "--band", str(band), "--vctrl", f"{found['vctrl_lock_v']:.6f}"])
        if result.returncode != 0:
            raise spice.SimulationError(f"scripts/jitter.py exited with {result.returncode}")
    with progress.stage("model jitter"):
        pass_figures(run_model(["jitter", "--params", params_path, "--noise", noise], "jitter"),
                     ["jitter_fs"])


def pass_figures(text, names):
    """Print the model's figure lines through; every name asked must be among them."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            if line.strip():
                say(line)
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise measure.MeasureError(f"copwcl_model: unparsed line {line.strip()!r}") from error
        say(f"{match.group(1)} = {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError("copwcl_model printed no " + " ".join(missing))
    return found


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
