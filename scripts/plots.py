#!/usr/bin/env python3
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

RUN_LINE = re.compile(r"^run (\d+): code (\d+) vctrl ([0-9.eE+-]+) GHz ([0-9.eE+-]+)")


def oscillator_points(log):
    points = []
    with open(log) as handle:
        for line in handle:
            match = RUN_LINE.match(line)
            if match:
                points.append((int(match[1]), int(match[2]), float(match[3]), float(match[4])))
    if len(points) < 32:
        raise measure.MeasureError(f"{log}: {len(points)} oscillator runs, 32 expected")
    return points


def tuning(logs, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, log in logs.items():
        points = oscillator_points(log)[:32]
        for code in range(16):
            band = sorted((v, f) for _, c, v, f in points if c == code)
            axis.plot([v for v, _ in band], [f for _, f in band],
                      color={"typ": "C0", "slow": "C3", "fast": "C2"}[corner], lw=1,
                      label=corner if code == 0 else None)
    axis.axhspan(3.9, 4.1, color="0.9", zorder=0, label="3.9-4.1 GHz")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator bands, both window ends (schematic, bench oscillator)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def lock(waves, out, vdd):
    data = measure.read_wrdata(waves)
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], 0.5 * vdd, "rise")
    div = measure.crossings(t, data["v(div)"], 0.5 * vdd, "rise")
    ref = ref[ref > 45e-9]
    errors = measure.phase_errors(ref, div, 8e-9)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(ref * 1e6, errors * 1e12, ".", ms=3)
    top.axhspan(-20, 20, color="0.9", zorder=0)
    top.set_ylabel("phase error at detector (ps)")
    top.set_title("Settling from the preset, 300 ps start error (bench loop, typical, schematic;\n"
                  "transistor detector, pump, filter and bias; fitted behavioural oscillator)",
                  fontsize=9)
    bottom.plot(t * 1e6, data["v(vctrl)"], lw=0.6, label="vctrl")
    bottom.plot(t * 1e6, data["v(xlf.nz)"], lw=1, label="C1 node")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def full_lock(waves, out, vdd):
    data = measure.read_wrdata(waves)
    t = data["time"]
    ref = measure.crossings(t, data["v(xip.xpll.ref)"], 0.5 * vdd, "rise")
    div = measure.crossings(t, data["v(div)"], 0.5 * vdd, "rise")
    ref = ref[(ref > 45e-9) & (ref < t[-1] - 4e-9)]
    errors = measure.phase_errors(ref, div, 8e-9)
    enabled = t > 1.0e-6
    rises = measure.crossings(t[enabled], data["v(clk_adc)"][enabled], 0.5 * vdd, "rise")
    duties = measure.duty_cycles(t[enabled], data["v(clk_adc)"][enabled], 0.5 * vdd)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    top.plot(ref * 1e6, errors * 1e12, ".", ms=3)
    top.axhspan(-20, 20, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title("Whole transistor IP from the preset with a phase error, corrector enabled at 1 us\n"
                  "(make loop-full, typical, schematic)", fontsize=9)
    middle.plot(t * 1e6, data["v(vctrl)"], lw=0.6, label="vctrl")
    middle.plot(t * 1e6, data["v(xip.xpll.xlf.nz)"], lw=1, label="C1 node")
    middle.set_ylabel("V")
    middle.legend(fontsize=8)
    bottom.plot(rises[:-1] * 1e6, duties * 100, ".", ms=2)
    bottom.axhspan(48.5, 51.5, color="0.9", zorder=0)
    bottom.set_ylabel("clk_adc duty (%)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--oscillator", default="build/signoff/copwcl.sim.oscillator/spec/oscillator",
                        help="folder holding one run folder a corner of bench oscillator")
    parser.add_argument("--settle", default="build/signoff/copwcl.sim.loop/spec/loop/typ_1p20V_27C/settle_20ps_waves.txt",
                        help="waveforms of the loop bench's settling run at the typical corner")
    parser.add_argument("--full", default="build/signoff/long.sim.full/spec/full/typ_1p20V_27C/full_waves.txt",
                        help="waveforms of make loop-full at the typical corner (drawn when present)")
    parser.add_argument("--out", default="plots")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    corners = {"typ": "typ_1p20V_27C", "slow": "slow_1p14V_125C", "fast": "fast_1p26V_m40C"}
    logs = {short: os.path.join(args.oscillator, corner, "run.log") for short, corner in corners.items()
            if os.path.exists(os.path.join(args.oscillator, corner, "run.log"))}
    if "typ" not in logs:
        raise SystemExit("no oscillator run at the typical corner: run the bench first")
    tuning(logs, os.path.join(args.out, "tuning.png"))
    lock(args.settle, os.path.join(args.out, "lock.png"), 1.2)
    if os.path.exists(args.full):
        full_lock(args.full, os.path.join(args.out, "lock_full.png"), 1.2)
    else:
        print(f"{args.full}: no whole-loop run, plots/lock_full.png not redrawn")


if __name__ == "__main__":
    main()
