#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from div_measure import SlopeError, parse_figures, slope  # noqa: E402

STEPS_MV = [-24, -12, 0, 12, 24]
PATH_LOAD_OHM = 1000  # about 1 mA of path current on vddr
OTHER_STAGES = {"pw_ctrl": "its up2 input comes from pw_rise inside the corrector loop, which this sweep does not build"}

# stage, input, output, input period in ns, file
STAGES = [
    ("cml2cmos", "vdiff", "clk2g", 0.5, "cml2cmos.sp"),
    ("tspc1", "v(clk2g)", "clk1g", 0.5, "tspc_div2.sp"),
    ("tspc2", "v(clk1g)", "clk500", 1.0, "tspc_div2.sp"),
    ("pw_fall", "v(clk500)", "pulse", 2.0, "pw_fall.sp"),
    ("clkbuf", "v(clk500)", "clk_adc", 2.0, "clkbuf.sp"),
]


def deck(vddc_points):
    lines = ["supply sweep of the sampling path", "",
             "* REGULATOR AT DC, path current as a resistor",
             "vsupply vddc 0 dc {vdd}",
             "ven en 0 dc {vdd}",
             "xreg en vddr_reg vddc 0 creg",
             f"rpath vddr_reg 0 {PATH_LOAD_OHM}", "",
             "* PATH ON A FORCED VDDR",
             "vforce vddr 0 dc {vdd - 0.12}",
             "vrst rst_n 0 dc 0",
             "vinp sp 0 pulse({vdd - 0.375} {vdd - 0.025} 0 30p 30p 220p 500p)",
             "vinn sn 0 pulse({vdd - 0.025} {vdd - 0.375} 0 30p 30p 220p 500p)",
             "rinp sp inp 50",
             "rinn sn inn 50",
             "xc2c inp inn clk2g vddr 0 cml2cmos",
             "xt1 clk2g clk1g clk1gb vddr 0 tspc_div2",
             "xt2 clk1g clk500 clk500b vddr 0 tspc_div2",
             "* div4 and pw_core input as loads on the 500 MHz tap",
             "xd4 clk500 rst_n div q1 q0 vddr 0 div4",
             "xfall clk500 pulse vddr 0 pw_fall",
             "* pw_ctrl's pulse input stood in for by a kit inverter",
             "xctrl_load pulse_b pulse vddr 0 sg13g2_inv_1",
             "* clkbuf driven from the tap in place of pw_core's output; sampling-switch load",
             "xbuf clk500 clk_adc vddr 0 clkbuf",
             "xswitch 0 clk_adc 0 0 sg13_lv_nmos w=160u l=0.13u ng=16 as=24.36p ad=23.2p ps=195.7u pd=165.3u",
             "xw_switch clk_adc 0 cparasitic c=150f", "",
             ".option method=trap",
             ".control",
             "set num_threads=1"]
    for k, vddc in enumerate(vddc_points):
        lines += [f"alter vsupply dc = {vddc:.4f}", "op", "let vr = v(vddr_reg)",
                  f'echo "vddc_{k} = {vddc:.4f}"', f'echo "vreg_{k} = $&vr"', f'set vreg_{k} = "$&vr"']
    lines += ["alter vsupply dc = " + f"{vddc_points[len(vddc_points) // 2]:.4f}"]
    for k, step in enumerate(STEPS_MV):
        # plain variables: vectors do not outlive the plot of the analysis that made them
        lines += [f"let vs = $vreg_{len(STEPS_MV) // 2} + {step * 1e-3:g}",
                  'set vset = "$&vs"',
                  "alter vforce dc = $vset",
                  f'echo "vddr_{k} = $vset"',
                  "tran 2p 22n 0 2p",
                  "let mid = $vset / 2",
                  "let vdiff = v(inp) - v(inn)"]
        for name, source, target, period_ns, _ in STAGES:
            # the input edge is the last one within one input period before the output edge
            lines += [f"meas tran tout when v({target})=mid rise=1 td=18n",
                      f"let tstart = tout - {0.9 * period_ns:g}e-9",
                      f"meas tran tin when {source}={'0' if source == 'vdiff' else 'mid'} rise=1 td=$&tstart",
                      f"let d_{name}_{k} = (tout - tin) * 1e12",
                      f'echo "delay_{name}_{k} = $&d_{name}_{k}"']
        lines += ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    with open("signoff/copwcl.limits.toml", "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    if args.corner not in corners:
        sys.exit(f"supply_sweep: no corner {args.corner}")
    vdd = corners[args.corner]["vdd"]
    vddc_points = [vdd + step * 1e-3 for step in STEPS_MV]

    missing = [f for *_, f in STAGES if not os.path.exists(os.path.join("cells", f))]
    if missing or not os.path.exists("cells/creg.sp"):
        sys.exit("supply_sweep: missing cells: " + " ".join(missing or ["creg.sp"]))

    os.makedirs(args.out, exist_ok=True)
    name = "supply_sweep"
    deck_path = os.path.join(args.out, "sweep.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(vddc_points))
    config = os.path.join(args.out, name + ".toml")
    with open(config, "w") as handle:
        handle.write('include = "signoff/copwcl.limits.toml"\n[library]\n'
                     'cells = ["cml2cmos", "tspc_div2", "div4", "creg", "pw_fall", "clkbuf"]\n'
                     'schematic = "cells/{cell}.sp"\nbench = "sweep"\n'
                     'reason = "clock-path blocks with no logic of their own"\n'
                     f'[[bench]]\nname = "sweep"\ndeck = "{deck_path}"\n')
    result = subprocess.run(["signoff", "sim", config, "sweep", "--corner", args.corner],
                            capture_output=True, text=True)
    log = os.path.join("build", "signoff", f"{name}.sim.sweep", "spec", "sweep", args.corner, "run.log")
    if result.returncode != 0 or not os.path.exists(log):
        sys.exit(f"supply_sweep: simulation failed\n{result.stdout}{result.stderr}")
    with open(log) as handle:
        figures = parse_figures(handle.read())

    try:
        vddc = [figures[f"vddc_{k}"] for k in range(len(STEPS_MV))]
        vreg = [figures[f"vreg_{k}"] for k in range(len(STEPS_MV))]
        vddr = [figures[f"vddr_{k}"] for k in range(len(STEPS_MV))]
        gain = slope(vddc, vreg)
        rows = []
        for stage, *_ in STAGES:
            delays = [figures[f"delay_{stage}_{k}"] for k in range(len(STEPS_MV))]
            if min(delays) <= 0:
                raise SlopeError(f"{stage}: delay not positive")
            per_mv = slope([v * 1e3 for v in vddr], delays)
            rows.append((stage, delays[len(delays) // 2], per_mv, per_mv * gain))
    except (KeyError, SlopeError) as error:
        sys.exit(f"supply_sweep: {error} (see {log})")

    text = [f"Supply sweep at {args.corner} (schematic, ngspice; run {log})",
            f"vddc {vddc[0]:.3f} to {vddc[-1]:.3f} V; creg at {PATH_LOAD_OHM} Ohm load: vddr {vreg[0]:.4f} to "
            f"{vreg[-1]:.4f} V, dvddr/dvddc at DC = {gain:.4f}",
            f"path stages on a forced vddr {vddr[0]:.4f} to {vddr[-1]:.4f} V, 2 GHz CML input", "",
            f"{'stage':<10} {'delay_ps':>9} {'ps/mV vddr':>11} {'ps/mV vddc':>11}"]
    for stage, delay, per_vddr, per_vddc in rows:
        text.append(f"{stage:<10} {delay:9.1f} {per_vddr:11.4f} {per_vddc:11.4f}")
    total_vddr = sum(r[2] for r in rows)
    total_vddc = sum(r[3] for r in rows)
    text.append(f"{'sum':<10} {sum(r[1] for r in rows):9.1f} {total_vddr:11.4f} {total_vddc:11.4f}")
    for stage, reason in OTHER_STAGES.items():
        text.append(f"{stage:<10} not measured: {reason}")
    text = "\n".join(text) + "\n"
    with open(os.path.join(args.out, "supply_sweep.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")


if __name__ == "__main__":
    main()
