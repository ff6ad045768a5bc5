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
WINDOW = 64
TEN_CYCLES = 10
SMALL_ERROR = 30e-12
VMID = 0.575
REF_START = 2e-9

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


def placement(ref_node, div_node, threshold, measure_at, release, period, lead, vdd, stop):
    """Control lines: stop, read the last edges at the detector, move the reference's phase.

    The reference runs from the start. At measure_at its edge at the detector's input and
    the divider's are read; the source's delay is then set so that, from the first divider
    edge a cycle and a half after release, each reference edge reaches the detector `lead`
    ahead of it (the reference buffer's delay is inside the reading, so it needs no estimate).
    """
    return "\n".join([
        f"stop when time > {measure_at:.6e}",
        f"tran 5p {stop:.6e} 0 5p",
        f"meas tran tref when {ref_node}={threshold:.4f} rise=LAST",
        f"meas tran tdiv when {div_node}={threshold:.4f} rise=LAST",
        "let tnext = tdiv",
        f"while tnext < {release + 1.5 * TREF:.6e}",
        f"  let tnext = tnext + {period:.6e}",
        "end",
        "let want = tnext - " + f"{lead:.6e}",
        f"let tref0 = {REF_START:.6e}",
        "* the source's edge reaches the detector this much later",
        "let lag = tref - tref0",
        "let lag = lag - 8e-9 * floor(lag / 8e-9)",
        "let tfirst = want - lag",
        f"while tfirst > {measure_at + 1e-9 + TREF:.6e}",
        f"  let tfirst = tfirst - {TREF:.6e}",
        "end",
        'echo "placed_ref_s = $&tfirst"',
        "delete all",
        f"alter @vref[pulse] = [ 0 {vdd} $&tfirst 100p 100p 3.9n 8n ]",
        "resume"])


def ip_deck(env, title, code, stop, release, lead, period, pw_enable=None, vctrl_start=None,
            waves="ip_waves.txt"):
    """The whole transistor IP with the sampling-switch load and the controller's levels.

    release: the preset opens and the detector's enable rises (with vctrl_start, the
    filter starts there with the preset open, as in lock).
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
    lines += [".option method=trap", ""]
    vectors = " ".join(LOOP_VECTORS)
    control = placement("v(xip.xpll.ref)", "v(div)", 0.5 * vdd, release - 4e-9, release, period, lead, vdd, stop)
    lines += [f".save {vectors}", "", ".control", "set num_threads=1", control,
              "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def settle_deck(env, fit, stop, release, lead):
    """Transistor reference buffer, detector, pump, filter and bias around the fitted
    behavioural oscillator and dividers, from the preset with a phase error."""
    vdd = float(env["SIGNOFF_VDD"])
    period = RATIO / fit["f0"]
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
        ".option method=trap", ""]
    vectors = " ".join(SETTLE_VECTORS)
    control = placement("v(ref)", "v(div)", 0.5 * vdd, release - 4e-9, release, period, lead, vdd, stop)
    control = control.replace("tran 5p", "tran 20p").replace(" 0 5p", " 0 50p")
    lines += [f".save {vectors}", ".control", "set num_threads=1", control,
              "set wr_singlescale", "set wr_vecnames", f"wrdata settle_waves.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


LOOP_VECTORS = ("v(xip.xpll.ref)", "v(div)", "v(xip.xpll.outp)", "v(xip.xpll.outn)",
                "v(vctrl)", "v(xip.xpll.xlf.nz)", "i(vdda)", "i(vddc)", "v(clk_adc)")
SETTLE_VECTORS = ("v(ref)", "v(div)", "v(vctrl)", "v(xlf.nz)")


# OSCILLATOR FIT

def frequency_deck(env, code, vctrl):
    """Bias, oscillator, coil and CML divider with its next stage, the control voltage forced."""
    vdd = float(env["SIGNOFF_VDD"])
    return "\n".join([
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
        "ikick 0 outp pwl(0 0 20p 0 30p 1m 80p 1m 90p 0)",
        ".option method=trap",
        ".save v(outp) v(outn)",
        "* the tank's bias nodes settle for tens of ns after the start, so read late",
        ".control", "set num_threads=1", "tran 5p 20n 0 5p",
        "let vd = v(outp) - v(outn)",
        "* cycles 40 to 64 lie between 11.4 and 18.3 ns from 3.5 GHz up",
        "meas tran ta when vd=0 rise=40", "meas tran tb when vd=0 rise=64",
        "let freq = 24/(tb - ta)", 'echo "freq = $&freq"', ".endc", ".end", ""])


def oscillator_frequency(env, folder, code, vctrl):
    name = f"freq_{code}_{int(round(vctrl * 1000))}"
    log = spice.run(folder, name, frequency_deck(env, code, vctrl))
    with open(log) as handle:
        for line in handle:
            if line.startswith("freq = "):
                return float(line.split("=")[1])
    raise spice.SimulationError(f"{name}: no frequency printed")


def fit_oscillator(env, folder, vmid):
    """Band search as the controller makes it, then f(vctrl) at that band by three points."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if oscillator_frequency(env, folder, trial, vmid) > FTARGET:
            code = trial
    here = oscillator_frequency(env, folder, code, vmid)
    if code < 15:
        lower = oscillator_frequency(env, folder, code + 1, vmid)
        if abs(lower - FTARGET) < abs(here - FTARGET):
            code, here = code + 1, lower
    points = [vmid - 0.15, vmid, vmid + 0.15]
    freqs = [oscillator_frequency(env, folder, code, points[0]), here,
             oscillator_frequency(env, folder, code, points[2])]
    k2, k1, f0 = np.polyfit(np.array(points) - vmid, freqs, 2)
    return {"code": code, "v0": vmid, "f0": f0, "k1": k1, "k2": k2, "points": points, "freqs": freqs}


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

def edges(data, node, level):
    return measure.crossings(data["time"], data[node], level, "rise")


def ip_edges(data, vdd):
    """Reference and divider edges at the detector, and the oscillator's rising zero crossings."""
    ref = edges(data, "v(xip.xpll.ref)", 0.5 * vdd)
    div = edges(data, "v(div)", 0.5 * vdd)
    osc = measure.crossings(data["time"], data["v(xip.xpll.outp)"] - data["v(xip.xpll.outn)"], 0.0, "rise")
    return ref, div, osc


def start_figures(data, ref, div, release, filter_node, gain):
    """Starting error, and the sign of the pump's net charge over the first four cycles."""
    t = data["time"]
    active = ref[ref > release]
    errors = measure.phase_errors(active, div, TREF)
    before = np.interp(release, t, data[filter_node])
    after = np.interp(active[min(4, len(active) - 1)] + TREF / 4, t, data[filter_node])
    return {"start_error_ps": errors[0] * 1e12,
            "start_step_mv": (after - before) * 1e3,
            "correction_sign": measure.correction_sign(errors[0], after - before, gain)}, errors


def placed(log):
    with open(log) as handle:
        for line in handle:
            if line.startswith("placed_ref_s = "):
                return float(line.split("=")[1])
    raise spice.SimulationError(f"{log}: the reference was never placed")


# RUNS

def settle_run(env, folder, fit, stop):
    """Settling from the preset with a 300 ps phase error, behavioural oscillator and dividers."""
    release = 40e-9
    log = spice.run(folder, "settle", settle_deck(env, fit, stop, release, START_ERROR))
    placed(log)
    data = spice.waves(folder, "settle_waves.txt")
    vdd = float(env["SIGNOFF_VDD"])
    ref = edges(data, "v(ref)", 0.5 * vdd)
    div = edges(data, "v(div)", 0.5 * vdd)
    figures, errors = start_figures(data, ref, div, release, "v(xlf.nz)", fit["k1"])
    active = ref[ref > release]
    figures["lock_error_ps"] = measure.lock_error(active, div, TREF, last=WINDOW) * 1e12
    return figures, errors


def ten_cycle_run(env, folder, fit, vlock):
    """Ten reference cycles of the whole transistor IP, started in lock with a small error."""
    release = 30e-9
    stop = release + (TEN_CYCLES + 2) * TREF
    deck = ip_deck(env, "ten reference cycles started in lock", fit["code"], stop, release,
                   SMALL_ERROR, RATIO / FTARGET, pw_enable=5e-9, vctrl_start=vlock,
                   waves="ten_waves.txt")
    log = spice.run(folder, "ten", deck)
    placed(log)
    data = spice.waves(folder, "ten_waves.txt")
    vdd = float(env["SIGNOFF_VDD"])
    ref, div, osc = ip_edges(data, vdd)
    figures, errors = start_figures(data, ref, div, release, "v(xip.xpll.xlf.nz)", fit["k1"])
    active = ref[ref > release]
    # the divider's edges at the detector bound each counted cycle: in lock they are the
    # reference cycles, and a drift of the phase can't move an oscillator edge across them
    counted = div[div > release]
    figures["count_error"] = measure.count_error(osc, counted, RATIO)
    figures["ten_cycle_error_ps"] = measure.worst(errors) * 1e12
    current = data["i(vdda)"] + data["i(vddc)"]
    figures["power_mw"] = -measure.average_power(data["time"], np.full_like(current, vdd), current,
                                                 active[0], active[-1]) * 1e3
    return figures, errors


def full_run(env, folder, fit, stop):
    """The whole transistor IP from the preset with a 300 ps phase error (a make target)."""
    release = 40e-9
    deck = ip_deck(env, "closed loop from the preset with a 300 ps phase error", fit["code"], stop,
                   release, START_ERROR, RATIO / fit["f0"], pw_enable=PW_ENABLE,
                   waves="full_waves.txt")
    log = spice.run(folder, "full", deck)
    if stop < release + 4 * TREF:
        return {}, np.zeros(0)
    placed(log)
    data = spice.waves(folder, "full_waves.txt")
    vdd = float(env["SIGNOFF_VDD"])
    ref, div, osc = ip_edges(data, vdd)
    figures, errors = start_figures(data, ref, div, release, "v(xip.xpll.xlf.nz)", fit["k1"])
    active = ref[ref > release]
    if stop - release > (WINDOW + 8) * TREF:
        figures["lock_error_ps"] = measure.lock_error(active, div, TREF, last=WINDOW) * 1e12
        tail = active[-WINDOW - 1:]
    else:
        tail = active
    counted = div[(div > tail[0]) & (div < tail[-1])]
    figures["count_error"] = measure.count_error(osc, counted, RATIO)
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
    args = parser.parse_args()

    env = spice.signoff_env()
    folder = env["SIGNOFF_DIR"]
    started = time.time()
    fit = fit_oscillator(env, folder, VMID)
    vlock = lock_voltage(fit)
    # one more point at the predicted lock voltage, for a start close to lock
    check = oscillator_frequency(env, folder, fit["code"], vlock)
    vlock -= (check - FTARGET) / fit["k1"]
    print(f"fit_error_mhz = {(check - FTARGET) / 1e6:.2f}")
    print(f"lock_band = {fit['code']}")
    print(f"kvco_mhz_per_v = {fit['k1'] / 1e6:.1f}")
    print(f"vlock_v = {vlock:.4f}")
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
        settle_part(env, folder, fit)
    if args.part != "settle":
        ten_part(env, folder, fit, vlock)


def settle_part(env, folder, fit):
    mark = time.time()
    settle, errors = settle_run(env, folder, fit, FULL_STOP)
    np.savetxt(os.path.join(folder, "settle_phase_errors_ps.txt"), errors * 1e12, fmt="%.3f")
    print(f"lock_error_ps = {settle['lock_error_ps']:.4g}")
    print(f"settle_start_error_ps = {settle['start_error_ps']:.4g}")
    print(f"settle_correction_sign = {settle['correction_sign']}")
    print(f"settle_minutes = {(time.time() - mark) / 60:.2f}")


def ten_part(env, folder, fit, vlock):
    """Ten reference cycles of the whole transistor IP."""
    mark = time.time()
    ten, errors = ten_cycle_run(env, folder, fit, vlock)
    np.savetxt(os.path.join(folder, "ten_phase_errors_ps.txt"), errors * 1e12, fmt="%.3f")
    print(f"count_error = {ten['count_error']}")
    print(f"correction_sign = {ten['correction_sign']}")
    print(f"power_mw = {ten['power_mw']:.4g}")
    print(f"ten_start_error_ps = {ten['start_error_ps']:.4g}")
    print(f"ten_worst_error_ps = {ten['ten_cycle_error_ps']:.4g}")
    print(f"ten_minutes = {(time.time() - mark) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
