#!/usr/bin/env python3
"""Closed-loop bench of copwcl at one corner, as signoff's command bench `loop`."""

import argparse
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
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
SMALL_ERROR = 30e-12
VMID = 0.575
REF_START = 2e-9
ENABLE_MARGIN = 1e-9
SETTLE_STEP_PS = 20
SHORT_STOP = 20e-9
READ_STOP = 300e-9
LOCK_READ_STOP = 200e-9
READ_WINDOW = 10e-9
VCO_SLOW_NODES = ("vbias1", "vbias2", "vbias3", "gp1", "gn1", "gp2", "gn2", "gp3", "gn3", "pgate")

ROOT = os.getcwd()
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref",
                        "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
TOP = ["top/coil.sp", "top/pll.sp", "top/pwcl.sp", "top/copwcl.sp"]


# DECKS

def includes(env):
    text = spice.header(env)
    for name in TOP:
        text += f".include {os.path.join(ROOT, name)}\n"
    return text


def band_sources(code, vdd):
    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
    return "".join(f"vb{3 - k} b{3 - k} 0 {bit * vdd}\n" for k, bit in enumerate(bits))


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


def ip_deck(env, title, code, stop, release, lead, pw_enable=None, vctrl_start=None, levels=None,
            waves="ip_waves.txt"):
    """The whole transistor IP with the sampling-switch load and the controller's levels.

    release: the preset opens and the detector's enable rises (with vctrl_start, the
    filter starts there with the preset open, as in lock; with levels, the oscillator's
    slow nodes start at those settled values).
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"copwcl {title}", includes(env), f".param vdd={vdd}",
             "", "* SUPPLIES", "vdda vdda 0 {vdd}", "vddc vddc 0 {vdd}",
             "", "* REFERENCE", "* 125 MHz through 50 Ohm with 100 ps edges; its phase is set before release",
             f"vref refsrc 0 pulse(0 {{vdd}} {REF_START:.6e} 100p 100p 3.9n 8n)",
             "rref refsrc ref_in 50", "xw_ref ref_in 0 cparasitic c=20f",
             "", "* CONTROLLER LEVELS", band_sources(code, vdd).rstrip(),
             "vbias_en bias_en 0 {vdd}", "vvco_en vco_en 0 {vdd}", "vcreg_en creg_en 0 {vdd}",
             "vrst div_rst_n 0 pwl(0 0 2n 0 2.1n {vdd})",
             f"vcp_en cp_en 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})"]
    if vctrl_start is None:
        lines.append(f"vpreset lf_preset 0 pwl(0 {{vdd}} {release - 1e-9:.6e} {{vdd}} "
                     f"{release - 0.9e-9:.6e} 0)")
    else:
        lines.append("vpreset lf_preset 0 0")
    if pw_enable is None:
        lines.append("vpw_en pw_en 0 0")
    else:
        lines.append(f"vpw_en pw_en 0 pwl(0 0 {pw_enable:.6e} 0 {pw_enable + 100e-12:.6e} {{vdd}})")
    lines += ["", "* IP",
              "xip ref_in b3 b2 b1 b0 bias_en vco_en creg_en cp_en lf_preset div_rst_n pw_en "
              "clk_adc div q1 q0 wide vctrl vdda vddc 0 copwcl",
              "", "* SAMPLING-SWITCH LOAD",
              "* 16 switches of 10 um, sources and drains at the input common mode",
              "vcm cm 0 0.5"]
    for k in range(1, 17):
        lines.append(f"xsw{k} cm clk_adc cm 0 sg13_lv_nmos w=10u l=0.13u ng=1 "
                     "as=2.9p ad=2.9p ps=20.58u pd=20.58u")
    lines += ["xw_load clk_adc 0 cparasitic c=150f", "",
              "* START",
              "* a 50 ps current kick into one side of the tank starts the oscillator, since the devices",
              "* are silent; an initial condition across the tank would fight the coil's DC short",
              "ikick 0 xip.xpll.outp pwl(0 0 20p 0 30p 1m 80p 1m 90p 0)",
              "* the dividers' feedback loops have no easy operating point: start them at zero",
              ".ic v(xip.tap)=0 v(xip.xpll.clk1g)=0 v(div)=0 v(q1)=0 v(q0)=0"]
    if vctrl_start is not None:
        lines.append(f".ic v(vctrl)={vctrl_start:.6f} v(xip.xpll.xlf.nz)={vctrl_start:.6f}")
    if levels is not None:
        lines += level_lines(levels, "xip.xpll.")
    lines += [".option method=trap", ""]
    vectors = " ".join(LOOP_VECTORS)
    control = placement("v(xip.xpll.ref)", "v(div)", 0.5 * vdd, release - 4e-9, release, lead, vdd, stop)
    lines += [f".save {vectors}", "", ".control", "set num_threads=1", control,
              "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def settle_deck(env, fit, stop, release, lead, max_step=SETTLE_STEP_PS * 1e-12):
    """Transistor reference buffer, detector, pump, filter and bias around the fitted
    behavioural oscillator and dividers, from the preset with a phase error."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        "copwcl settling run: behavioural oscillator and dividers fitted at this corner",
        spice.header(env).rstrip(),
        f".include {STDCELLS}",
        f".include {os.path.join(ROOT, 'model/spice/osc_phase.sp')}",
        f".include {os.path.join(ROOT, 'model/spice/div_phase.sp')}",
        f".param vdd={vdd}", "",
        "* SUPPLIES", "vdda vdda 0 {vdd}", "vddc vddc 0 {vdd}",
        "xcreg vdda vddr vddc 0 creg", "",
        "* REFERENCE", f"vref refsrc 0 pulse(0 {{vdd}} {REF_START:.6e} 100p 100p 3.9n 8n)",
        "rref refsrc ref_in 50", "xw_ref ref_in 0 cparasitic c=20f", "",
        "* CONTROLLER LEVELS",
        f"vcp_en cp_en 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})",
        f"vpreset lf_preset 0 pwl(0 {{vdd}} {release - 1e-9:.6e} {{vdd}} {release - 0.9e-9:.6e} 0)", "",
        "* DETECTOR, PUMP, FILTER AND BIAS (transistors)",
        "xrefbuf ref_in ref vdda 0 refbuf",
        "xpfd ref div cp_en up upb dn dnb wide vdda 0 pfd",
        "xcp up upb dn dnb ib_cp vctrl vdda 0 cp",
        "xlf vctrl lf_preset vmid vdda 0 lf",
        "xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias",
        "* the oscillator's and CML divider's bias diodes, which the behavioural blocks lack",
        "xdp ib_vco ib_vco vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
        "xdn ib_cml ib_cml 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u", "",
        "* OSCILLATOR AND DIVIDERS (behavioural, fitted)",
        f"xosc vctrl excess 0 osc_phase fnom={FTARGET:.6e} f0={fit['f0']:.6e} v0={fit['v0']:.6f} "
        f"k1={fit['k1']:.6e} k2={fit['k2']:.6e}",
        f"xdivb excess divraw vddr 0 div_phase fnom={FTARGET:.6e} n={RATIO} offset=0.3",
        "* div4's output stage drives the detector: its flip-flop's Q_N into an inv_4",
        "xdbuf divb divraw vddr 0 sg13g2_inv_1",
        "xdout div divb vddr 0 sg13g2_inv_4",
        "xw_div div 0 cparasitic c=20f", "",
        ".ic v(excess)=0",
        "* trtol=1: at the default 7 the locked phase offset at fast moved 2.2 ps from a 20 ps to a 10 ps step",
        ".option method=trap trtol=1", ""]
    vectors = " ".join(SETTLE_VECTORS)
    # the behavioural divider's edge is no breakpoint: only the largest step and trtol resolve it
    control = placement("v(ref)", "v(div)", 0.5 * vdd, release - 4e-9, release, lead, vdd, stop,
                        step=min(20e-12, max_step), max_step=max_step)
    lines += [f".save {vectors}", ".control", "set num_threads=1", control,
              "set wr_singlescale", "set wr_vecnames", f"wrdata settle_waves.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


LOOP_VECTORS = ("v(xip.xpll.ref)", "v(div)", "v(xip.xpll.outp)", "v(xip.xpll.outn)",
                "v(vctrl)", "v(xip.xpll.xlf.nz)", "i(vdda)", "i(vddc)", "v(clk_adc)")
SETTLE_VECTORS = ("v(ref)", "v(div)", "v(vctrl)", "v(xlf.nz)")


# OSCILLATOR FIT

def level_lines(levels, prefix=""):
    """Initial conditions of the oscillator's slow nodes, tank and bias, under the instance prefix.

    The tank's three nodes start at its mean while oscillating, so that the varactor gates'
    coupling capacitors hold their settled charge once it oscillates. With the tank at its
    quiet operating point instead, the oscillator ran 38 MHz above its settled frequency at
    typical from 10 to 16 ns, and 4 MHz above it with the tank's level.
    """
    tank = levels["tank"]
    lines = [f".ic v({prefix}outp)={tank:.6f} v({prefix}outn)={tank:.6f} v({prefix}ct)={tank:.6f}"]
    lines.append(".ic " + " ".join(f"v({prefix}xvco.{name})={levels[name]:.6f}" for name in VCO_SLOW_NODES))
    return lines


def frequency_deck(env, code, vctrl, levels=None, stop=SHORT_STOP, waves="osc_waves.txt"):
    """Bias, oscillator, coil and CML divider with its next stage, the control voltage forced."""
    vdd = float(env["SIGNOFF_VDD"])
    vectors = ["v(outp)", "v(outn)"]
    if stop > SHORT_STOP:
        vectors += ["v(ct)"] + [f"v(xvco.{name})" for name in VCO_SLOW_NODES]
    lines = [
        "copwcl oscillator frequency at one band and control voltage", includes(env),
        f".param vdd={vdd}", "vdda vdda 0 {vdd}", "vddc vddc 0 {vdd}",
        band_sources(code, vdd).rstrip(),
        "* the control node is forced: this run reads f(vctrl), it does not close the loop",
        f"vforce vctrl 0 {vctrl:.6f}",
        "xcreg vdda vddr vddc 0 creg",
        "xbias vdda ib_cp ib_cml ib_vco vmid vdda 0 bias",
        "xcpload ib_cp ib_cp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        "xvco outp outn ct vctrl b3 b2 b1 b0 vdda ib_vco vdda 0 vco",
        "xcoil outp outn ct coil",
        "xcml outp outn c2p c2n ib_cml vddc 0 cml_div2",
        "xc2c c2p c2n clk2g vddr 0 cml2cmos",
        "xtspc1 clk2g clk1g clk1gb vddr 0 tspc_div2",
        "* a 50 ps current kick into one side of the tank starts the oscillator",
        "ikick 0 outp pwl(0 0 20p 0 30p 1m 80p 1m 90p 0)"]
    if levels is not None:
        lines += level_lines(levels)
    lines += [".option method=trap", f".save {' '.join(vectors)}",
              ".control", "set num_threads=1", f"tran 5p {stop:.6e} 0 5p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} {' '.join(vectors)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def window_frequency(edges, first, last):
    """Frequency over the rising edges numbered first to last (counted from 1)."""
    edges = np.asarray(edges, dtype=float)
    if first < 1 or last <= first:
        raise measure.MeasureError(f"edges {first} to {last} make no window")
    if len(edges) < last:
        raise measure.MeasureError(f"{len(edges)} oscillator edges, {last} needed")
    return (last - first) / (edges[last - 1] - edges[first - 1])


def time_mean(t, v, start, stop):
    t, v = measure._check(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError("window outside the record")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, t, v)))


def read_levels(data, start, stop):
    """Mean of the tank and of each of the oscillator's slow nodes over [start, stop]."""
    t = data["time"]
    try:
        levels = {"tank": time_mean(t, 0.5 * (data["v(outp)"] + data["v(outn)"]), start, stop)}
        for name in VCO_SLOW_NODES:
            levels[name] = time_mean(t, data[f"v(xvco.{name})"], start, stop)
    except KeyError as error:
        raise measure.MeasureError(f"no wave {error} to read a level from") from error
    return levels


def oscillator_run(env, folder, code, vctrl, levels=None, stop=SHORT_STOP):
    """One oscillator run: its frequency, and with a long run the settled levels.

    A short run gives the frequency over edges 40 to 64 (10 to 16 ns at 4 GHz), after the
    start-up at every corner. A long run gives the frequency and the levels over its last
    READ_WINDOW, and as `early` the frequency over edges 40 to 64.
    """
    name = f"osc_{code}_{int(round(vctrl * 1000))}" + ("_long" if stop > SHORT_STOP else "")
    spice.run(folder, name, frequency_deck(env, code, vctrl, levels, stop, waves=name + "_waves.txt"))
    data = spice.waves(folder, name + "_waves.txt")
    osc = measure.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    early = window_frequency(osc, 40, 64)
    if stop <= SHORT_STOP:
        return {"freq": early}
    tail = osc[osc > stop - READ_WINDOW]
    return {"freq": window_frequency(tail, 1, len(tail)), "early": early,
            "levels": read_levels(data, stop - READ_WINDOW, stop)}


SETTLED = {}  # levels of the last fit, by run folder and band


def oscillator_frequency(env, folder, code, vctrl, levels=None):
    """Frequency of a short run; without levels, from those the last fit read at that band.

    The pump bench reads f(vctrl) at the lock band after its own fit, and its points must
    start from the same settled levels as the fit's own.
    """
    if levels is None:
        levels = SETTLED.get((folder, code))
    return oscillator_run(env, folder, code, vctrl, levels)["freq"]


def fit_oscillator(env, folder, vmid):
    """Band search as the controller makes it, then f(vctrl) at that band by three points.

    The varactor gates and their bias ladder settle for about 150 ns after the oscillator
    starts, and pull the frequency down by tens of MHz. A long run from the quiet operating
    point at the middle band reads their settled levels, and the other bands start from those.
    A second long run at the lock band refines them for the fit's points and the loop runs;
    its frequency less the short run's at the same point is the residual left by the start.
    """
    start = oscillator_run(env, folder, 8, vmid, stop=READ_STOP)
    band = {}

    def frequency(code, vctrl, levels):
        return oscillator_run(env, folder, code, vctrl, levels)["freq"]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if trial not in band:
            band[trial] = frequency(trial, vmid, start["levels"])
        if band[trial] > FTARGET:
            code = trial
    if code not in band:
        band[code] = frequency(code, vmid, start["levels"])
    if code < 15:
        if code + 1 not in band:
            band[code + 1] = frequency(code + 1, vmid, start["levels"])
        if abs(band[code + 1] - FTARGET) < abs(band[code] - FTARGET):
            code += 1

    lock = oscillator_run(env, folder, code, vmid, start["levels"], stop=LOCK_READ_STOP)
    points = [vmid - 0.15, vmid, vmid + 0.15]
    freqs = [frequency(code, vctrl, lock["levels"]) for vctrl in points]
    k2, k1, f0 = np.polyfit(np.array(points) - vmid, freqs, 2)
    SETTLED[(folder, code)] = lock["levels"]
    return {"code": code, "v0": vmid, "f0": f0, "k1": k1, "k2": k2, "points": points, "freqs": freqs,
            "levels": lock["levels"], "start_drift": start["freq"] - start["early"],
            "residual": lock["freq"] - freqs[1]}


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
    """Count errors of the oscillator cycles between divider edges and between reference edges.

    Divider edges give the ratio only; reference edges also show the oscillator slipping
    against the reference. The reference gates are all moved by one delay, which puts the
    first of them midway between two oscillator edges: a gate on the reference edge itself
    counted 33 at typical when the phase moved 29 ps in lock past an oscillator edge 18 ps
    behind it. A slip of half an oscillator cycle or more still miscounts.
    """
    osc = np.asarray(osc, dtype=float)
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if len(ref) < 2:
        raise measure.MeasureError("fewer than two reference edges")
    after = np.searchsorted(osc, ref[0])
    if after == 0 or after == len(osc):
        raise measure.MeasureError("no oscillator edge on each side of the first reference edge")
    gates = ref + 0.5 * (osc[after - 1] + osc[after]) - ref[0]
    paired = div[(div > ref[0] - TREF / 2) & (div < ref[-1] + TREF / 2)]
    by_div = measure.count_error(osc, paired, RATIO)
    by_ref = measure.count_error(osc, gates, RATIO)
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
        offsets.append(freq - fitted_frequency(fit, time_mean(t, vctrl, inside[0], inside[-1])))
    if not offsets:
        raise measure.MeasureError("no interval")
    return np.array(offsets)


# RUNS

def settle_run(env, folder, fit, stop, max_step=SETTLE_STEP_PS * 1e-12):
    """Settling from the preset with a 300 ps phase error, behavioural oscillator and dividers."""
    release = 40e-9
    name = f"settle_{max_step * 1e12:g}ps"
    deck = settle_deck(env, fit, stop, release, START_ERROR, max_step).replace(
        "settle_waves.txt", name + "_waves.txt")
    log = spice.run(folder, name, deck)
    placement_figures(log, release - 4e-9)
    data = spice.waves(folder, name + "_waves.txt")
    vdd = float(env["SIGNOFF_VDD"])
    active = compared_edges(edges(data, "v(ref)", 0.5 * vdd), edges(data, "v(ref)", 0.5 * vdd, "fall"), release)
    div = edges(data, "v(div)", 0.5 * vdd)
    figures, errors = start_figures(data, active, div, release, "v(xlf.nz)", fit["k1"])
    figures["lock_error_ps"] = measure.lock_error(active, div, TREF, last=WINDOW) * 1e12
    figures["lock_drift_ps"] = tail_drift(errors, WINDOW) * 1e12
    return figures, errors


def tail_drift(errors, last):
    """Move of the phase error across the last `last` cycles: near zero once settled."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < last + 1:
        raise measure.MeasureError(f"{len(errors)} phase errors, {last + 1} needed")
    return float(errors[-1] - errors[-last - 1])


def ten_cycle_run(env, folder, fit, vlock):
    """Ten reference cycles of the whole transistor IP, started in lock with a small error."""
    release = 30e-9
    stop = release + (TEN_CYCLES + 2.75) * TREF
    deck = ip_deck(env, "ten reference cycles started in lock", fit["code"], stop, release,
                   SMALL_ERROR, pw_enable=5e-9, vctrl_start=vlock, levels=fit["levels"],
                   waves="ten_waves.txt")
    log = spice.run(folder, "ten", deck)
    placement_figures(log, release - 4e-9)
    data = spice.waves(folder, "ten_waves.txt")
    vdd = float(env["SIGNOFF_VDD"])
    ref, div, osc = ip_edges(data, vdd)
    active = compared_edges(ref, edges(data, "v(xip.xpll.ref)", 0.5 * vdd, "fall"), release)
    if len(active) < TEN_CYCLES + 1:
        raise measure.MeasureError(f"{len(active) - 1} reference cycles compared, {TEN_CYCLES} needed")
    active = active[:TEN_CYCLES + 1]
    figures, errors = start_figures(data, active, div, release, "v(xip.xpll.xlf.nz)", fit["k1"])
    figures["count_error_div"], figures["count_error_ref"], figures["count_error"] = \
        cycle_counts(osc, active, div)
    figures["ten_cycle_error_ps"] = measure.worst(errors) * 1e12
    figures["ten_wander_ps"] = measure.worst(errors - errors[0]) * 1e12
    offsets = oscillator_drift(data["time"], data["v(vctrl)"], osc, active, fit)
    figures["ten_drift_mhz"] = (offsets[-1] - offsets[0]) / 1e6
    current = data["i(vdda)"] + data["i(vddc)"]
    figures["power_mw"] = -measure.average_power(data["time"], np.full_like(current, vdd), current,
                                                 active[0], active[-1]) * 1e3
    return figures, errors


def full_run(env, folder, fit, stop):
    """The whole transistor IP from the preset with a 300 ps phase error (a make target)."""
    release = 40e-9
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--full", action="store_true",
                        help="the whole transistor IP from the preset (hours; a make target)")
    parser.add_argument("--stop-ns", type=float, default=FULL_STOP * 1e9)
    parser.add_argument("--part", choices=["both", "settle", "ten"], default="both",
                        help="while designing: one of the two runs only")
    parser.add_argument("--step-check", action="store_true",
                        help="run the settling run again at half the largest step")
    args = parser.parse_args()

    env = spice.signoff_env()
    folder = env["SIGNOFF_DIR"]
    started = time.time()
    fit = fit_oscillator(env, folder, VMID)
    vlock = lock_voltage(fit)
    # one more point at the predicted lock voltage, for a start close to lock
    check = oscillator_frequency(env, folder, fit["code"], vlock, fit["levels"])
    vlock -= (check - FTARGET) / fit["k1"]
    print(f"fit_error_mhz = {(check - FTARGET) / 1e6:.2f}")
    print(f"lock_band = {fit['code']}")
    print(f"kvco_mhz_per_v = {fit['k1'] / 1e6:.1f}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"osc_start_drift_mhz = {fit['start_drift'] / 1e6:.2f}")
    print(f"osc_residual_mhz = {fit['residual'] / 1e6:.2f}")
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")

    if args.full:
        mark = time.time()
        figures, errors = full_run(env, folder, fit, args.stop_ns * 1e-9)
        print(f"full_ns = {args.stop_ns:.0f}")
        print(f"full_run_minutes = {(time.time() - mark) / 60:.2f}")
        np.savetxt(os.path.join(folder, "full_phase_errors_ps.txt"), errors * 1e12, fmt="%.3f")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        print(f"full_minutes = {(time.time() - started) / 60:.2f}")
        return

    # settling: behavioural oscillator and dividers, the rest transistors
    if args.part != "ten":
        settle_part(env, folder, fit, args.step_check)
    if args.part != "settle":
        ten_part(env, folder, fit, vlock)


def settle_part(env, folder, fit, step_check):
    mark = time.time()
    settle, errors = settle_run(env, folder, fit, SETTLE_STOP)
    np.savetxt(os.path.join(folder, "settle_phase_errors_ps.txt"), errors * 1e12, fmt="%.3f")
    print(f"lock_error_ps = {settle['lock_error_ps']:.4g}")
    print(f"lock_drift_ps = {settle['lock_drift_ps']:.3g}")
    print(f"settle_start_error_ps = {settle['start_error_ps']:.4g}")
    print(f"settle_correction_sign = {settle['correction_sign']}")
    print(f"settle_minutes = {(time.time() - mark) / 60:.2f}")
    if step_check:
        mark = time.time()
        half, _ = settle_run(env, folder, fit, SETTLE_STOP, SETTLE_STEP_PS * 0.5e-12)
        print(f"lock_error_half_step_ps = {half['lock_error_ps']:.4g}")
        print(f"half_step_change_ps = {half['lock_error_ps'] - settle['lock_error_ps']:.3g}")
        print(f"half_step_start_error_ps = {half['start_error_ps']:.4g}")
        print(f"half_step_minutes = {(time.time() - mark) / 60:.2f}")


def ten_part(env, folder, fit, vlock):
    """Ten reference cycles of the whole transistor IP."""
    mark = time.time()
    ten, errors = ten_cycle_run(env, folder, fit, vlock)
    np.savetxt(os.path.join(folder, "ten_phase_errors_ps.txt"), errors * 1e12, fmt="%.3f")
    print(f"count_error = {ten['count_error']}")
    print(f"count_error_div = {ten['count_error_div']}")
    print(f"count_error_ref = {ten['count_error_ref']}")
    print(f"correction_sign = {ten['correction_sign']}")
    print(f"power_mw = {ten['power_mw']:.4g}")
    print(f"ten_start_error_ps = {ten['start_error_ps']:.4g}")
    print(f"ten_worst_error_ps = {ten['ten_cycle_error_ps']:.4g}")
    print(f"ten_wander_ps = {ten['ten_wander_ps']:.4g}")
    print(f"ten_drift_mhz = {ten['ten_drift_mhz']:.2f}")
    print(f"ten_minutes = {(time.time() - mark) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
