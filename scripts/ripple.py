#!/usr/bin/env python3
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402
from decks import band_sources, includes, level_lines, oscillator_frequency  # noqa: E402
from loop import FTARGET, REF_START, VMID, fit_oscillator, lock_voltage, placement  # noqa: E402

RIPPLE_PEAK = 12e-3
RIPPLE_MHZ = 20  # the specification's tone
RELEASE = 30e-9
RIPPLE_START = RELEASE
PW_ENABLE = 5e-9
SETTLE = 50e-9  # creg's ripple reaches its steady amplitude within 50 ns
# one period after the settling: the sign-off run of 5adaeaa read 13.72 and 13.58 ps pp over its
# two periods and 13.723 over both
PERIODS = 1
CLOCK_PERIOD = 2e-9
MAX_STEP_PS = 5
CORRECTOR_DUTY = 50
CORRECTOR_READ = ("vc_end_v", "idle_offset_mv", "rep_offset_mv")

ROOT = os.getcwd()
TEMPLATE = os.path.join(ROOT, "benches", "ripple.sp")
CORRECTOR = os.path.join(ROOT, "benches", "corrector.sp")

# node, crossing level (None: half of vddr), edge, period
CHAIN = (("v(xip.xpll.outp)-v(xip.xpll.outn)", 0.0, "rise", 1 / FTARGET),
         ("v(xip.xpll.c2p)-v(xip.xpll.c2n)", 0.0, "rise", 0.5e-9),
         ("v(xip.xpll.clk2g)", None, "rise", 0.5e-9),
         ("v(xip.xpll.clk1g)", None, "rise", 1e-9),
         ("v(xip.tap)", None, "rise", CLOCK_PERIOD),
         ("v(xip.xpwcl.out)", None, "fall", CLOCK_PERIOD))
VECTORS = ("v(clk_adc)", "v(xip.vddr)", "v(vddc)", "v(div)", "v(xip.xpll.ref)", "v(vctrl)", "v(xip.vc)",
           "v(xip.xpll.outp)", "v(xip.xpll.outn)", "v(xip.xpll.c2p)", "v(xip.xpll.c2n)",
           "v(xip.xpll.clk2g)", "v(xip.xpll.clk1g)", "v(xip.tap)", "v(xip.xpwcl.out)")


# MEASUREMENT

def edge_train(t, v, level, edge, start, stop, period):
    """Crossings of one record around [start, stop], checked for missing and extra edges.

    The window must lie between the record's edges, with every interval from one edge
    before start to one edge after stop within half a period of the nominal one.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("non-finite sample")
    if not (period > 0 and start < stop):
        raise measure.MeasureError("no window or period")
    found = measure.crossings(t, v, level, edge)
    before = found[found < start]
    after = found[found > stop]
    if len(before) == 0 or len(after) == 0:
        raise measure.MeasureError(f"the record's {edge} edges do not span {start:.4g} to {stop:.4g} s")
    train = found[(found >= before[-1]) & (found <= after[0])]
    gaps = np.diff(train)
    bad = np.nonzero((gaps < 0.5 * period) | (gaps > 1.5 * period))[0]
    if len(bad):
        raise measure.MeasureError(f"{edge} edge missing or extra near {train[bad[0]]:.6g} s "
                                   f"(interval {gaps[bad[0]]:.4g} s against {period:.4g} s)")
    return train


def edge_shift(reference, rippled, level, edge, start, stop, period):
    """Edge time with ripple less without, for each edge of the reference run in [start, stop].

    reference and rippled are (time, value) records of the same node. Edges are paired
    one to one: each reference edge takes the nearest rippled edge, which must lie within a
    quarter period, and consecutive reference edges must take consecutive rippled edges.
    Returns the reference edge times and the shifts (s).
    """
    ref = edge_train(*reference, level, edge, start, stop, period)
    rip = edge_train(*rippled, level, edge, start, stop, period)
    ref = ref[(ref >= start) & (ref <= stop)]
    if len(ref) < 2:
        raise measure.MeasureError(f"{len(ref)} {edge} edges in the window")
    index = np.searchsorted(rip, ref)
    below = np.clip(index - 1, 0, len(rip) - 1)
    above = np.clip(index, 0, len(rip) - 1)
    nearest = np.where(np.abs(rip[below] - ref) <= np.abs(rip[above] - ref), below, above)
    shifts = rip[nearest] - ref
    far = np.nonzero(np.abs(shifts) >= period / 4)[0]
    if len(far):
        raise measure.MeasureError(f"{edge} edge at {ref[far[0]]:.6g} s unpaired: nearest is "
                                   f"{shifts[far[0]] * 1e12:.1f} ps away")
    if np.any(np.diff(nearest) != 1):
        raise measure.MeasureError(f"{edge} edges not paired one to one")
    return ref, shifts


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("fewer than two finite values")
    return float(values.max() - values.min())


def tone_pp(t, v, freq, start, stop):
    """Peak-to-peak of the component at freq over [start, stop], fitted with an offset and a slope.

    The four terms are fitted together: removing a line first takes part of a tone measured
    over only a few periods.
    """
    t, v = measure._check(t, v)
    if not np.all(np.isfinite(v)):
        raise measure.MeasureError("non-finite sample")
    if not t[0] <= start < stop <= t[-1] or (stop - start) * freq < 1 - 1e-9:
        raise measure.MeasureError("window outside the record or shorter than a period")
    # a 5 ps grid, so the clock's harmonics on a supply do not fold onto the tone
    grid = np.linspace(start, stop, int((stop - start) / 5e-12) + 1)
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * freq * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid), (grid - start) / (stop - start)])
    coefficients = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return 2 * float(np.hypot(coefficients[0], coefficients[1]))


def node_record(data, node):
    """Time and value of a saved vector, or of a difference of two written as a-b."""
    try:
        if ")-v(" in node:
            first, second = node.split(")-", 1)
            return data["time"], data[first + ")"] - data[second]
        return data["time"], data[node]
    except KeyError as error:
        raise measure.MeasureError(f"no wave {error}") from error


# DECKS

def fill(template, values):
    try:
        return template.format(**values)
    except (KeyError, IndexError, ValueError) as error:
        raise spice.SimulationError(f"ripple deck template: {error!r}") from error


def corrector_deck(env, netlist):
    """The corrector bench's own deck at this corner, input duty 50 %, probing pw_core as the
    netlist holds it."""
    with open(CORRECTOR) as handle:
        lines = handle.read().splitlines()
    deck = "\n".join(["copwcl ripple: corrector settling on creg's rail at this corner",
                      spice.header(env).rstrip(), f".param duty_in={CORRECTOR_DUTY}"] + lines[1:]) + "\n"
    return spice.inner_probes(deck, netlist, "xcore", "pw_core")


def read_echoes(log, names):
    """The `name = number` lines of a log for each of names; every one must be there."""
    found = {}
    with open(log) as handle:
        for line in handle:
            name, _, value = line.partition(" = ")
            if name.strip() in names:
                try:
                    found[name.strip()] = float(value)
                except ValueError as error:
                    raise spice.SimulationError(f"{log}: unparsed line {line.strip()!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"{log}: no {', '.join(missing)}")
    return found


def corrector_levels(env, folder):
    """Settled vc, replica and idle nodes of the corrector, read from its bench deck, and the
    names of the last two inside pw_core as the netlist holds it."""
    with open(env["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    log = spice.run(folder, "corrector", corrector_deck(env, netlist))
    found = read_echoes(log, CORRECTOR_READ)
    vc = found["vc_end_v"]
    if not 0.2 < vc < 1.0:
        raise spice.SimulationError(f"{log}: corrector settled at vc {vc:.3f} V")
    return {"vc": vc, "idle": vc + found["idle_offset_mv"] * 1e-3, "rep": vc + found["rep_offset_mv"] * 1e-3,
            "idle_net": spice.inner_net(netlist, "pw_core", "xpump.idle"),
            "rep_net": spice.inner_net(netlist, "pw_core", "xpump.rep")}


def ripple_deck(env, fit, vlock, corrector, ripple_peak, freq, stop, max_step, waves):
    vdd = float(env["SIGNOFF_VDD"])
    with open(TEMPLATE) as handle:
        template = handle.read()
    control = placement("v(xip.xpll.ref)", "v(div)", 0.5 * vdd, RELEASE - 4e-9, RELEASE, 0.0, vdd, stop,
                        step=max_step, max_step=max_step)
    return fill(template, {
        "ripple_mv": f"{ripple_peak * 1e3:g}", "ripple_mhz": f"{freq / 1e6:g}",
        "includes": includes(env).rstrip(), "vdd": f"{vdd:g}",
        "ripple_v": f"{ripple_peak:.6g}", "ripple_hz": f"{freq:.6g}",
        "ripple_start": f"{RIPPLE_START:.6e}", "ref_start": f"{REF_START:.6e}",
        "bands": band_sources(fit["code"], vdd).rstrip(),
        "release": f"{RELEASE:.6e}", "release_end": f"{RELEASE + 100e-12:.6e}",
        "pw_enable": f"{PW_ENABLE:.6e}", "pw_enable_end": f"{PW_ENABLE + 100e-12:.6e}",
        "vctrl": f"{vlock:.6f}", "levels": "\n".join(level_lines(fit["levels"], "xip.xpll.")),
        "vc": f"{corrector['vc']:.6f}", "rep": f"{corrector['rep']:.6f}", "idle": f"{corrector['idle']:.6f}",
        "rep_net": corrector["rep_net"], "idle_net": corrector["idle_net"],
        "vectors": " ".join(VECTORS), "control": control, "waves": waves})


# RUNS

def window(freq, periods):
    start = RIPPLE_START + SETTLE
    return start, start + periods / freq


def run_pair(env, folder, fit, vlock, corrector, max_step, label, freq, periods):
    """The rippled and the reference run at once, each in its own folder."""
    stop = window(freq, periods)[1] + 1.5 * CLOCK_PERIOD
    runs = {}
    for name, peak in (("rippled", RIPPLE_PEAK), ("reference", 0.0)):
        where = os.path.join(folder, f"{label}_{name}")
        runs[name] = (where, ripple_deck(env, fit, vlock, corrector, peak, freq, stop, max_step, "waves.txt"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(spice.run, where, "ip", deck) for name, (where, deck) in runs.items()}
        logs = {name: job.result() for name, job in jobs.items()}
    data = {}
    for name, (where, _) in runs.items():
        placed = placement_time(logs[name])
        data[name] = spice.waves(where, "waves.txt")
        data[name]["placed"] = placed
    if data["rippled"]["placed"] != data["reference"]["placed"]:
        raise spice.SimulationError("the two runs placed the reference apart")
    return data


def placement_time(log):
    placed = read_echoes(log, ("placed_ref_s",))["placed_ref_s"]
    if placed <= RELEASE - 4e-9:
        raise spice.SimulationError(f"{log}: reference placed at {placed:.4g} s, in the past")
    return placed


def figures(data, freq, periods):
    start, stop = window(freq, periods)
    period = 1 / freq
    reference, rippled = data["reference"], data["rippled"]
    t = reference["time"]
    inside = (t >= start) & (t <= stop)
    level = 0.5 * float(np.mean(reference["v(xip.vddr)"][inside]))
    edges, shifts = edge_shift((reference["time"], reference["v(clk_adc)"]),
                               (rippled["time"], rippled["v(clk_adc)"]),
                               level, "fall", start, stop, CLOCK_PERIOD)
    result = {"dj_pp_ps": peak_to_peak(shifts) * 1e12, "edges_paired": len(edges)}
    for k in range(periods):
        part = (edges >= start + k * period) & (edges < start + (k + 1) * period)
        result[f"dj_pp_period{k + 1}_ps"] = peak_to_peak(shifts[part]) * 1e12
    for name, node in (("vddr", "v(xip.vddr)"), ("vddc", "v(vddc)")):
        result[f"{name}_ripple_mv_pp"] = 1e3 * tone_pp(rippled["time"], rippled[node], freq, start, stop)
    for node, node_level, edge, period in CHAIN:
        label = node.split("(")[1].split(")")[0].split(".")[-1]
        _, chain_shifts = edge_shift(node_record(reference, node), node_record(rippled, node),
                                     level if node_level is None else node_level, edge, start, stop, period)
        result[f"shift_pp_{label}_ps"] = peak_to_peak(chain_shifts) * 1e12
    # the edges of a one-period window span a clock period less than the tone's period, too short
    # for the fit
    if periods >= 2:
        result["dj_tone_pp_ps"] = tone_pp(edges, shifts, freq, edges[0], edges[-1]) * 1e12
    return result, edges, shifts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_PS)
    parser.add_argument("--ripple-mhz", type=float, default=RIPPLE_MHZ)
    parser.add_argument("--periods", type=int, default=PERIODS, help="ripple periods in the window")
    parser.add_argument("--workers", type=int, default=spice.WORKERS, help="ngspice processes at once")
    parser.add_argument("--step-check", action="store_true",
                        help="run the pair again at half the largest step")
    args = parser.parse_args()
    if not (args.ripple_mhz > 0 and args.periods >= 1 and args.workers >= 2):
        parser.error("the ripple frequency must be positive, with at least one period and two workers")
    freq = args.ripple_mhz * 1e6

    env = spice.signoff_env()
    folder = env["SIGNOFF_DIR"]
    started = time.time()

    # fit and corrector run side by side, the fit's runs one fewer at a time
    with ThreadPoolExecutor(max_workers=1) as pool:
        corrector_job = pool.submit(corrector_levels, env, os.path.join(folder, "corrector"))
        fit = fit_oscillator(env, folder, VMID, workers=args.workers - 1)
        vlock = lock_voltage(fit)
        check = oscillator_frequency(env, folder, fit["code"], vlock, fit["levels"])
        vlock -= (check - FTARGET) / fit["k1"]
        corrector = corrector_job.result()
    print(f"lock_band = {fit['code']}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"fit_error_mhz = {(check - FTARGET) / 1e6:.2f}")
    print(f"corrector_vc_v = {corrector['vc']:.4f}")
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")

    mark = time.time()
    print(f"ripple_mhz = {args.ripple_mhz:g}")
    data = run_pair(env, folder, fit, vlock, corrector, args.max_step_ps * 1e-12, "ip", freq, args.periods)
    result, edges, shifts = figures(data, freq, args.periods)
    np.savetxt(os.path.join(folder, "dj_shifts_ps.txt"), np.column_stack([edges * 1e9, shifts * 1e12]),
               fmt="%.4f", header="edge_ns shift_ps")
    print(f"dj_pp_ps = {result['dj_pp_ps']:.3f}")
    for name, value in result.items():
        if name != "dj_pp_ps":
            print(f"{name} = {value:.4g}")
    print(f"max_step_ps = {args.max_step_ps:g}")
    print(f"run_minutes = {(time.time() - mark) / 60:.2f}")

    if args.step_check:
        mark = time.time()
        half = run_pair(env, folder, fit, vlock, corrector, 0.5 * args.max_step_ps * 1e-12, "half", freq,
                        args.periods)
        check_result, _, _ = figures(half, freq, args.periods)
        print(f"dj_pp_half_step_ps = {check_result['dj_pp_ps']:.3f}")
        print(f"half_step_change_ps = {check_result['dj_pp_ps'] - result['dj_pp_ps']:.3f}")
        print(f"half_step_minutes = {(time.time() - mark) / 60:.2f}")
    print(f"ripple_minutes = {(time.time() - started) / 60:.2f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
