#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import fit as blocks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import pump_measure  # noqa: E402
import spice  # noqa: E402

FREF = 125e6
VMID = 0.575
WINDOW = [0.30, 0.4375, 0.575, 0.7125, 0.85]
DECK = os.path.join(decks.ROOT, "benches", "pump.sp")
DC_DECK = os.path.join(decks.ROOT, "benches", "pump_dc.sp")
ICP_MARK = "{icp_up_ua}"

# 24 reference periods of the lock run, after the filter has settled from its preset
SPUR_START = 162e-9
SPUR_CYCLES = 24

# figures the deck prints that are reported as they are
REPORTED = ["icp_up_ua", "icp_dn_ua", "match_pct", "vmid_v", "vctrl_v", "drift_mv", "reset_ps",
            "reset_delay_ps", "refbuf_edge_ps", "switch_edge_ps", "switch_skew_ps", "supply_ua",
            "wide_in_lock", "phase_trim_ps", "charge_lock_fc", "align_lock_ps"]


def gain_at_lock_band(env, folder, workers=spice.WORKERS):
    """Band as the controller finds it, then f(vctrl) over the window at that band, the window's
    points serving as the fit's own."""
    fit = loop.fit_oscillator(env, folder, VMID, workers, points=WINDOW)
    freqs = list(fit["freqs"])
    return fit["code"], freqs, pump_measure.largest_gain(WINDOW, freqs)


def pump_deck(env, path=None):
    """A bench deck with the corner's models, the cells and the kit's standard cells in front
    (the bench's divider stand-in is a kit buffer); signoff's header sets vdd."""
    with open(path or DECK) as handle:
        lines = handle.read().splitlines()
    title, body = lines[0], lines[1:]
    return "\n".join([title, spice.header(env).rstrip(), f".include {decks.STDCELLS}"] + body) + "\n"


def lock_deck(env, icp_up_ua):
    """benches/pump.sp with the held copies' up current at 0.575 V, which sets its phase trim."""
    text = pump_deck(env)
    if text.count(ICP_MARK) != 1:
        raise spice.SimulationError(f"{DECK}: {ICP_MARK} must appear exactly once")
    return text.replace(ICP_MARK, f"{icp_up_ua:.6g}")


def lock_and_fits(env, folder):
    """The held copies' currents, the pump deck in lock, then the model's pump and filter fits,
    one process at a time. The copies run on their own since they only take a DC sweep and
    nearly doubled the lock runs' time."""
    pump_folder = os.path.join(folder, "pump")
    dc_log = spice.run(pump_folder, "pump_dc", pump_deck(env, DC_DECK))
    held = pump_measure.figures_from_log(dc_log)
    if "icp_up_ua" not in held:
        raise spice.SimulationError("pump_dc deck printed no icp_up_ua")
    log = spice.run(pump_folder, "pump", lock_deck(env, held["icp_up_ua"]), prepared=True)
    params = blocks.corner_params(env)
    params.update(blocks.pump_table(env, os.path.join(folder, "fit_pump")))
    params.update(blocks.filter_values(env, os.path.join(folder, "fit_filter")))
    return (dc_log, log), params


def model_crossover(path, code, vctrl):
    """The model's open-loop unity-gain frequency (MHz) from a parameter file, printed through."""
    text = loop.run_model(["crossover", "--params", path, "--band", str(code), "--vctrl", f"{vctrl:.6f}"],
                          "crossover")
    return loop.pass_figures(text, ["crossover_mhz"])["crossover_mhz"]


def main():
    env = spice.signoff_env()
    folder = env["SIGNOFF_DIR"]

    # The pump deck and the model's fits need nothing from the oscillator, so they run as one
    # chain beside its fit, and the fit's runs go one fewer at a time.
    if not os.access(loop.MODEL, os.X_OK):
        raise loop.NotBuilt(f"{loop.MODEL} is not built (make model)")
    stages = {"oscillator fit and gain": lambda: gain_at_lock_band(env, folder, spice.WORKERS - 1),
              "pump in lock, pump and filter fits": lambda: lock_and_fits(env, folder)}
    results = loop.Progress().side_by_side(stages)
    code, freqs, kvco = results["oscillator fit and gain"]
    (dc_log, lock_log), params = results["pump in lock, pump and filter fits"]
    print(f"lock_band = {code}")
    for v, f in zip(WINDOW, freqs):
        print(f"f_{int(round(v * 1e4))}_mhz = {f / 1e6:.2f}")
    print(f"kvco_max_mhz_per_v = {kvco / 1e6:.1f}")

    figures = pump_measure.figures_from_log(lock_log)
    for name, value in pump_measure.figures_from_log(dc_log).items():
        if name in figures:
            raise spice.SimulationError(f"{name} printed by both pump decks")
        figures[name] = value
    missing = [name for name in REPORTED + ["charge_first_fc", "align_first_ps"] if name not in figures]
    if missing:
        raise spice.SimulationError("pump deck printed no " + " ".join(missing))
    for name in REPORTED:
        print(f"{name} = {figures[name]:.6g}")

    offset = pump_measure.zero_charge_alignment(
        (figures["align_first_ps"], figures["charge_first_fc"]),
        (figures["align_lock_ps"], figures["charge_lock_fc"]))
    print(f"static_offset_ps = {offset:.4g}")

    ripple, spur = pump_measure.spur_from_file(os.path.join(folder, "pump", "pump_vctrl.txt"), "v(vctrl)",
                                               FREF, kvco, SPUR_START, SPUR_CYCLES)
    print(f"ripple_mv = {ripple * 1e3:.6g}")
    print(f"spur_dbc = {spur:.4g}")

    # MODEL CROSSOVER
    vlock = pump_measure.lock_voltage(WINDOW, freqs, loop.FTARGET)
    print(f"lock_vctrl_v = {vlock:.4f}")
    path = os.path.join(folder, "crossover.params")
    loop.write_model_params(path, params, {"tune_vctrl_v": WINDOW, f"tune_hz_{code}": freqs},
                            f"pump bench at {env['SIGNOFF_CORNER']}: the lock band's window points, "
                            "pump and filter fits of this run")
    sys.stdout.flush()
    model_crossover(path, code, vlock)
    print(f"cpu_minutes = {spice.cpu_minutes():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, blocks.FitError, loop.NotBuilt, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
