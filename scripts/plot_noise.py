#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import jitter  # noqa: E402


def gains_from_params(args):
    """The linear loop at the lock point, as the model takes it from the same file."""
    params = fit.read_params(args.params)
    try:
        points = np.asarray(params["tune_vctrl_v"], dtype=float)
        tune = np.asarray(params[f"tune_hz_{args.band}"], dtype=float)
        pump = np.asarray(params["pump_vctrl_v"], dtype=float)
        up = np.interp(args.vctrl, pump, params["pump_up_a"])
        down = np.interp(args.vctrl, pump, params["pump_dn_a"])
        segment = min(max(int(np.searchsorted(points, args.vctrl)) - 1, 0), len(points) - 2)
        args.kvco = (tune[segment + 1] - tune[segment]) / (points[segment + 1] - points[segment])
        args.icp = 0.5 * (up + down)
        args.r, args.c1, args.c2 = params["filter_r_ohm"], params["filter_c1_f"], params["filter_c2_f"]
        args.fref, args.ratio = params["fref_hz"], params["ratio"]
        args.delay = 0.5 / args.fref + params["pfd_lock_pulse_s"]
    except KeyError as error:
        raise jitter.JitterError(f"{args.params}: no {error}") from error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise", required=True, help="noise file written by scripts/jitter.py")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the noise file, for the title")
    parser.add_argument("--params", help="the model's parameter file, in place of the gains below")
    parser.add_argument("--band", type=int, help="lock band, with --params")
    parser.add_argument("--vctrl", type=float, help="lock point, with --params")
    parser.add_argument("--icp", type=float, help="A")
    parser.add_argument("--kvco", type=float, help="Hz/V")
    parser.add_argument("--ratio", type=float, default=32.0)
    parser.add_argument("--r", type=float, help="Ohm")
    parser.add_argument("--c1", type=float, help="F")
    parser.add_argument("--c2", type=float, help="F")
    parser.add_argument("--fref", type=float, default=125e6)
    parser.add_argument("--delay", type=float, help="s")
    args = parser.parse_args()
    if args.params:
        if args.band is None or args.vctrl is None:
            parser.error("--params needs --band and --vctrl")
        gains_from_params(args)
    elif None in (args.icp, args.kvco, args.r, args.c1, args.c2, args.delay):
        parser.error("give --params, --band and --vctrl, or every gain")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    gains = {"icp_a": args.icp, "kvco_hz_per_v": args.kvco, "ratio": args.ratio, "r_ohm": args.r,
             "c1_f": args.c1, "c2_f": args.c2, "fref_hz": args.fref, "delay_s": args.delay}
    corner, freq, sources = jitter.read_noise_file(args.noise)
    fine = jitter.fine_grid(freq, max(freq[0], 10e3), min(freq[-1], 50e6), 50)
    fosc = args.ratio * args.fref
    total, shares = jitter.integrated_jitter(gains, sources, freq)

    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=90)
    summed = np.zeros_like(fine)
    for (name, entry, psd), (_, share) in zip(sources, shares):
        phase = jitter.edge_psd(entry, jitter.on_grid(freq, psd, fine), fine, gains) * (2 * math.pi * fosc) ** 2
        summed += phase
        axes.semilogx(fine, 10 * np.log10(0.5 * np.maximum(phase, 1e-30)), lw=1.2,
                      label=f"{name} ({entry}), {share * 1e15:.0f} fs")
    axes.semilogx(fine, 10 * np.log10(0.5 * summed), "k", lw=2, label=f"sum, {total * 1e15:.0f} fs rms")
    for name, entry, psd in sources:
        if name == "vco":
            free = jitter.on_grid(freq, psd, fine)
            axes.semilogx(fine, 10 * np.log10(0.5 * free), "k:", lw=1, label="vco free-running")
    axes.set_xlabel("offset from the 4 GHz carrier (Hz)")
    axes.set_ylabel("L(f) at the oscillator (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", lw=0.3)
    axes.set_title(f"Closed-loop phase noise by source, estimated from .noise and the ISF (schematic)\n"
                   f"{corner}, {args.run}\n"
                   f"Icp {args.icp * 1e6:.0f} uA, Kvco {args.kvco / 1e6:.0f} MHz/V, R {args.r / 1e3:.2g} kOhm, "
                   f"C1 {args.c1 * 1e12:.0f} pF, C2 {args.c2 * 1e12:.3g} pF; jitter over 10 kHz-50 MHz",
                   fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    try:
        main()
    except (jitter.JitterError, fit.FitError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
