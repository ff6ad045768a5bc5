#!/usr/bin/env python3
"""Device and inverter-delay tables of the SG13G2 low-voltage devices, simulated with ngspice."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# CORNERS
# name, MOS section, resistor and capacitor section, temperature (C), nominal supply (V)
CORNERS = [
    ("tt_27C", "mos_tt", "typ", 27, 1.20),
    ("ss_125C", "mos_ss", "wcs", 125, 1.14),
    ("ff_m40C", "mos_ff", "bcs", -40, 1.26),
]

# SWEEPS
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0]
WIDTH_UM = 5.0
FINGERS = 4
VDS = 0.6
VGS_STEP = 0.01
VGS_PRINT_STEP = 0.05
GM_ID_POINTS = [5, 8, 10, 12, 15, 18]
SUPPLIES = [1.08, 1.14, 1.20, 1.26, 1.32]
LOADS_FF = [5, 10, 20, 50]
INVERTERS = {"inverter": "a y vdd 0", "sg13g2_inv_1": "y a vdd 0"}
OP_VECTORS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug"]


# FIGURES FROM SIMULATED VECTORS
def transit_frequency(gm, cgg, cgsol, cgdol):
    """fT = gm / (2 pi Cgg), Cgg with both overlaps (PSP reports cgg without them)."""
    gm, cgg, cgsol, cgdol = (np.asarray(x, dtype=float) for x in (gm, cgg, cgsol, cgdol))
    total = cgg + cgsol + cgdol
    if not (gm.shape == cgg.shape == cgsol.shape == cgdol.shape) or gm.size == 0:
        raise ValueError("fT: vectors of unequal or zero length")
    if not (np.all(np.isfinite(gm)) and np.all(np.isfinite(total)) and np.all(total > 0)):
        raise ValueError("fT: gate capacitance missing, non-finite or not positive")
    return gm / (2 * math.pi * total)


def value_at_gm_id(gm_id, values, target):
    """Value where gm/ID falls through target, on the strong-inversion side of its peak."""
    gm_id, values = np.asarray(gm_id, dtype=float), np.asarray(values, dtype=float)
    if gm_id.shape != values.shape or gm_id.size < 2 or not np.all(np.isfinite(gm_id)):
        raise ValueError("gm/ID: vectors of unequal length, too short or non-finite")
    falling_gm_id = gm_id[np.argmax(gm_id):]
    falling_values = values[np.argmax(gm_id):]
    if np.any(np.diff(falling_gm_id) >= 0):
        raise ValueError("gm/ID does not fall steadily above its peak")
    if not falling_gm_id[-1] <= target <= falling_gm_id[0]:
        raise ValueError(f"gm/ID = {target} lies outside the sweep")
    return float(np.interp(target, falling_gm_id[::-1], falling_values[::-1]))


def log_delay_slope(supplies, delays):
    """d ln(t)/dV (1/V): least-squares slope of ln(delay) against supply."""
    supplies, delays = np.asarray(supplies, dtype=float), np.asarray(delays, dtype=float)
    if supplies.shape != delays.shape or supplies.size < 2:
        raise ValueError("d ln(t)/dV: vectors of unequal length or fewer than two points")
    if not (np.all(np.isfinite(delays)) and np.all(delays > 0)):
        raise ValueError("d ln(t)/dV: delay missing, non-finite or not positive")
    return float(np.polyfit(supplies, np.log(delays), 1)[0])


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: no rows or a row of the wrong length")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: vectors missing: {missing}")
    return {name: data[:, header.index(name)] for name in [header[0]] + names}


def parse_measures(text, names):
    """Values of the named .meas results in an ngspice log; a failed or absent one raises."""
    values = {}
    for name in names:
        if re.search(rf"^\s*\.meas\w*\s+\w+\s+{name}\s.*failed", text, re.M | re.I):
            raise ValueError(f"measurement {name} failed")
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise ValueError(f"measurement {name} absent")
        values[name] = float(found[-1])
    return values


# NGSPICE
def run_ngspice(work, name, deck):
    (work / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice {name} ended with code {result.returncode}: see {work / name}.log")
    return log


def model_lines(mos, passive, temperature):
    return (f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib res_{passive}\n"
            f".lib cornerCAP.lib cap_{passive}\n.option temp={temperature}\n")


def write_table(path, header, columns, rows):
    lines = [f"# generated by scripts/tables.py: {header}", " ".join(f"{c:>14}" for c in columns)]
    lines += [" ".join(f"{v:>14}" if isinstance(v, str) else f"{v:>14.5g}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# MOS TABLES
def mos_deck(corner):
    name, mos, passive, temperature, _ = corner
    # even-finger junctions as the kit computes them, 0.29 um end strips, 0.38 um shared strips
    finger = WIDTH_UM / FINGERS
    junctions = (f"as={finger * (0.58 + 0.38 * (FINGERS - 2) / 2):.4f}p ad={finger * 0.38 * FINGERS / 2:.4f}p "
                 f"ps={2 * (finger * (2 + (FINGERS - 2) / 2) + 0.58 + 0.38 * (FINGERS - 2) / 2):.4f}u "
                 f"pd={(finger + 0.38) * FINGERS:.4f}u")
    lines = [f"mos operating points {name}", model_lines(mos, passive, temperature),
             f"vdn dn 0 {VDS}", "vgn gn 0 0", f"vdp dp 0 {-VDS}", "vgp gp 0 0"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for kind, sign in (("nmos", 1), ("pmos", -1)):
        vectors = []
        for index, length in enumerate(LENGTHS_UM):
            prefix = "n" if kind == "nmos" else "p"
            lines.append(f"x{prefix}{index} d{prefix} g{prefix} 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={length}u "
                         f"ng={FINGERS} {junctions}")
            vectors += [f"@n.x{prefix}{index}.nsg13_lv_{kind}[{v}]" for v in OP_VECTORS]
        control += [f"save {' '.join(vectors)}",
                    f"dc vg{kind[0]} {sign * 0.2} {sign * 1.2} {sign * VGS_STEP}",
                    f"wrdata {kind}.txt {' '.join(vectors)}"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def mos_tables(corner, work, out):
    name, mos, passive, temperature, _ = corner
    for path in (work / "nmos.txt", work / "pmos.txt"):
        path.unlink(missing_ok=True)
    run_ngspice(work, f"mos_{name}", mos_deck(corner))
    summary = []
    for kind in ("nmos", "pmos"):
        prefix = kind[0]
        names = [f"@n.x{prefix}{i}.nsg13_lv_{kind}[{v}]" for i in range(len(LENGTHS_UM)) for v in OP_VECTORS]
        data = read_wrdata(work / f"{kind}.txt", names)
        vgs = np.abs(data["v-sweep"])
        rows = []
        for index, length in enumerate(LENGTHS_UM):
            op = {v: data[f"@n.x{prefix}{index}.nsg13_lv_{kind}[{v}]"] for v in OP_VECTORS}
            ids, gm, gds = np.abs(op["ids"]), op["gm"], op["gds"]
            if np.any(ids <= 0) or np.any(gm <= 0) or np.any(gds <= 0):
                raise ValueError(f"{kind} l={length}: zero or negative ids, gm or gds")
            ft = transit_frequency(gm, op["cgg"], op["cgsol"], op["cgdol"])
            # the model's own unity-gain frequency checks the capacitance sum
            if not np.allclose(ft, op["fug"], rtol=0.02):
                raise ValueError(f"{kind} l={length}: fT differs from the model's fug")
            id_per_w, gm_id, gain = ids / WIDTH_UM * 1e6, gm / ids, gm / gds
            for k in range(len(vgs)):
                if abs(vgs[k] / VGS_PRINT_STEP - round(vgs[k] / VGS_PRINT_STEP)) < 1e-6:
                    rows.append([length, vgs[k], id_per_w[k], gm_id[k], ft[k] / 1e9, gain[k]])
            for target in GM_ID_POINTS:
                summary.append([f"sg13_lv_{kind}", length, target, value_at_gm_id(gm_id, vgs, target),
                                value_at_gm_id(gm_id, id_per_w, target),
                                value_at_gm_id(gm_id, ft, target) / 1e9, value_at_gm_id(gm_id, gain, target)])
        conditions = (f"sg13_lv_{kind}, {mos}, {temperature} C, W = {WIDTH_UM} um, ng = {FINGERS}, "
                      f"|VDS| = {VDS} V, VSB = 0; fT = gm/(2 pi (cgg + cgsol + cgdol)); ngspice model figures")
        write_table(out / f"mos_sg13_lv_{kind}_{name}.txt", conditions,
                    ["l_um", "vgs_v", "id_per_w_ua_um", "gm_id_1_v", "ft_ghz", "gm_gds"], rows)
    write_table(out / f"mos_gm_id_{name}.txt",
                f"{mos}, {temperature} C, W = {WIDTH_UM} um, ng = {FINGERS}, |VDS| = {VDS} V, VSB = 0; "
                f"interpolated in |VGS| steps of {VGS_STEP} V; ngspice model figures",
                ["device", "l_um", "gm_id_1_v", "vgs_v", "id_per_w_ua_um", "ft_ghz", "gm_gds"], summary)


# INVERTER TABLES
def inverter_deck(corner, vdd):
    name, mos, passive, temperature, _ = corner
    half = vdd / 2
    lines = [f"inverter delay {name} {vdd} V", model_lines(mos, passive, temperature),
             ".include sg13g2_stdcell.spice", ".option method=trap",
             ".subckt inverter a y vdd vss",
             "xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u",
             "xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u",
             ".ends", f"vdd vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 100p 0 130p {vdd} 1600p {vdd} 1630p 0)"]
    for cell, ports in INVERTERS.items():
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            # a driver of the same cell gives the measured stage its input edge
            mapping = {"a": "in", "y": f"a_{tag}"}
            lines.append(f"xd_{tag} " + " ".join(mapping.get(p, p) for p in ports.split()) + f" {cell}")
            mapping = {"a": f"a_{tag}", "y": f"y_{tag}"}
            lines.append(f"xu_{tag} " + " ".join(mapping.get(p, p) for p in ports.split()) + f" {cell}")
            lines.append(f"cload_{tag} y_{tag} 0 {load}f")
            lines += [
                f".meas tran tr_{tag} trig v(a_{tag}) val={half} fall=1 targ v(y_{tag}) val={half} rise=1",
                f".meas tran tf_{tag} trig v(a_{tag}) val={half} rise=1 targ v(y_{tag}) val={half} fall=1",
                f".meas tran sr_{tag} trig v(y_{tag}) val={0.2 * vdd} rise=1 targ v(y_{tag}) val={0.8 * vdd} rise=1",
                f".meas tran sf_{tag} trig v(y_{tag}) val={0.8 * vdd} fall=1 targ v(y_{tag}) val={0.2 * vdd} fall=1"]
    lines += [".tran 0.5p 3.2n", ".control", "set num_threads=1", "run", ".endc", ".end", ""]
    return "\n".join(lines)


def inverter_tables(corner, work, out):
    name, mos, passive, temperature, nominal = corner
    delays, rows = {}, []
    for vdd in SUPPLIES:
        log = run_ngspice(work, f"inverter_{name}_{vdd:.2f}", inverter_deck(corner, vdd))
        tags = [f"{cell}_{load}" for cell in INVERTERS for load in LOADS_FF]
        values = parse_measures(log, [f"{m}_{t}" for t in tags for m in ("tr", "tf", "sr", "sf")])
        for cell in INVERTERS:
            for load in LOADS_FF:
                tag = f"{cell}_{load}"
                rise, fall = values[f"tr_{tag}"] * 1e12, values[f"tf_{tag}"] * 1e12
                delays[(cell, load, vdd)] = (rise, fall, (rise + fall) / 2)
                rows.append([cell, load, vdd, rise, fall, (rise + fall) / 2,
                             values[f"sr_{tag}"] * 1e12, values[f"sf_{tag}"] * 1e12])
    rows.sort(key=lambda row: (row[0], row[1], row[2]))
    write_table(out / f"inverter_{name}.txt",
                f"{mos}, res_{passive}, cap_{passive}, {temperature} C; stage driven by the same cell from a "
                f"30 ps edge, ideal bench load; inverter = sg13_lv W 1/2 um L 0.13 um; ngspice model figures",
                ["cell", "load_ff", "vdd_v", "tpd_rise_ps", "tpd_fall_ps", "tpd_ps", "slew_rise_ps",
                 "slew_fall_ps"], rows)
    # local slope from the supplies either side of the corner's own
    around = [v for v in SUPPLIES if abs(v - nominal) < 0.061]
    sensitivity = []
    for cell in INVERTERS:
        for load in LOADS_FF:
            fitted = [log_delay_slope(SUPPLIES, [delays[(cell, load, v)][k] for v in SUPPLIES]) for k in range(3)]
            local = log_delay_slope(around, [delays[(cell, load, v)][2] for v in around])
            sensitivity.append([name, cell, load] + fitted + [local])
    return sensitivity


# MAIN
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--only", choices=["mos", "inverter"])
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ or shutil.which("ngspice") is None:
        sys.exit("tables: PDK_ROOT unset or ngspice not found")
    out, work = Path(args.out), ROOT / "build" / "work" / "tables"
    out.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    sensitivity = []
    for corner in CORNERS:
        if args.only in (None, "mos"):
            mos_tables(corner, work, out)
        if args.only in (None, "inverter"):
            sensitivity += inverter_tables(corner, work, out)
    if sensitivity:
        write_table(out / "inverter_dlnt_dv.txt",
                    f"d ln(t)/dV (1/V), least-squares over {SUPPLIES[0]} to {SUPPLIES[-1]} V, and local over the "
                    f"corner's supply +-0.06 V (tpd); from the inverter tables; ngspice model figures",
                    ["corner", "cell", "load_ff", "tpd_rise", "tpd_fall", "tpd", "tpd_local"], sensitivity)


if __name__ == "__main__":
    main()
