#!/usr/bin/env python3
"""Pump bench at one corner: the oscillator's largest gain at the lock band, then refbuf, pfd, cp and lf in lock."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import pump_measure  # noqa: E402
import spice  # noqa: E402

FREF = 125e6
VMID = 0.575
WINDOW = [0.30, 0.4375, 0.575, 0.7125, 0.85]
DECK = os.path.join(loop.ROOT, "benches", "pump.sp")

# 24 reference periods of the lock run, after the filter has settled from its preset
SPUR_START = 162e-9
SPUR_CYCLES = 24

# figures the deck prints that are reported as they are
REPORTED = ["icp_up_ua", "icp_dn_ua", "match_pct", "vmid_v", "vctrl_v", "drift_mv", "reset_ps",
            "reset_delay_ps", "refbuf_edge_ps", "switch_edge_ps", "switch_skew_ps", "supply_ua",
            "wide_in_lock", "phase_trim_ps", "charge_lock_fc", "align_lock_ps"]


def gain_at_lock_band(env, folder, workers=spice.WORKERS):
    """Band as the controller finds it, then f(vctrl) over the window at that band."""
    fit = loop.fit_oscillator(env, folder, VMID, workers)
    others = [v for v in WINDOW if abs(v - fit["v0"]) >= 1e-9]
    found = dict(zip(others, loop.oscillator_frequencies(env, folder, fit["code"], others, workers=workers)))
    freqs = [found.get(v, fit["freqs"][1]) for v in WINDOW]
    return fit["code"], freqs, pump_measure.largest_gain(WINDOW, freqs)


def pump_deck(env):
    """benches/pump.sp with the corner's models, the cells and the kit's standard cells in front
    (the bench's divider stand-in is a kit buffer); signoff's header sets vdd."""
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], lines[1:]
    return "\n".join([title, spice.header(env).rstrip(), f".include {loop.STDCELLS}"] + body) + "\n"


def main():
    env = spice.signoff_env()
    folder = env["SIGNOFF_DIR"]

    # the pump deck needs the oscillator's gain only for the spur, so it runs beside the fit in a
    # folder of its own, and the fit's runs go one fewer at a time
    lock = os.path.join(folder, "pump")
    stages = {"oscillator fit and gain": lambda: gain_at_lock_band(env, folder, spice.WORKERS - 1),
              "detector and pump in lock": lambda: spice.run(lock, "pump", pump_deck(env))}
    results = loop.Progress().side_by_side(stages)
    code, freqs, kvco = results["oscillator fit and gain"]
    print(f"lock_band = {code}")
    for v, f in zip(WINDOW, freqs):
        print(f"f_{int(round(v * 1e4))}_mhz = {f / 1e6:.2f}")
    print(f"kvco_max_mhz_per_v = {kvco / 1e6:.1f}")

    figures = pump_measure.figures_from_log(results["detector and pump in lock"])
    missing = [name for name in REPORTED + ["charge_first_fc", "align_first_ps"] if name not in figures]
    if missing:
        raise spice.SimulationError("pump deck printed no " + " ".join(missing))
    for name in REPORTED:
        print(f"{name} = {figures[name]:.6g}")

    offset = pump_measure.zero_charge_alignment(
        (figures["align_first_ps"], figures["charge_first_fc"]),
        (figures["align_lock_ps"], figures["charge_lock_fc"]))
    print(f"static_offset_ps = {offset:.4g}")

    ripple, spur = pump_measure.spur_from_file(os.path.join(lock, "pump_vctrl.txt"), "v(vctrl)",
                                               FREF, kvco, SPUR_START, SPUR_CYCLES)
    print(f"ripple_mv = {ripple * 1e3:.6g}")
    print(f"spur_dbc = {spur:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.1f}")


if __name__ == "__main__":
    main()
