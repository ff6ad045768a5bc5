import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

SHORT_STOP = 20e-9
READ_STOP = 120e-9
LOCK_READ_STOP = 80e-9
READ_WINDOW = 10e-9
VCO_SLOW_NODES = ("vbias1", "vbias2", "vbias3", "gp1", "gn1", "gp2", "gn2", "gp3", "gn3", "pgate")

ROOT = os.getcwd()
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref",
                        "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
TOP = ["top/coil.sp", "top/pll.sp", "top/pwcl.sp", "top/copwcl.sp"]
SCRIPTS = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(os.path.dirname(SCRIPTS), "benches")


# DECKS

def includes(env):
    text = spice.header(env)
    for name in TOP:
        text += f".include {os.path.join(ROOT, name)}\n"
    return text


def band_sources(code, vdd):
    bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
    return "".join(f"vb{3 - k} b{3 - k} 0 {bit * vdd}\n" for k, bit in enumerate(bits))


def band_bits(code, vdd):
    return {f"b{k}": f"{((code >> k) & 1) * vdd}" for k in range(4)}


def fill(name, values):
    """The deck benches/NAME.sp with each {placeholder} replaced by its value.

    A placeholder with no value, or a value with no placeholder, is an error: either one means
    the template and this script have drifted apart.
    """
    path = os.path.join(BENCHES, name + ".sp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from error
    used = set()
    missing = set()

    def replace(match):
        key = match.group(1)
        if key not in values:
            missing.add(key)
            return match.group(0)
        used.add(key)
        return str(values[key])

    text = re.sub(r"\{([a-z][a-z0-9_]*)\}", replace, text)
    if missing:
        raise spice.SimulationError(f"{path}: no value for {', '.join(sorted(missing))}")
    unused = set(values) - used
    if unused:
        raise spice.SimulationError(f"{path}: no placeholder for {', '.join(sorted(unused))}")
    return text



# OSCILLATOR RUNS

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
    values = {"includes": includes(env), "vdd": f"{vdd}",
              **band_bits(code, vdd), "vctrl": f"{vctrl:.6f}",
              "levels": "\n".join(level_lines(levels)) if levels is not None else "",
              "stop": f"{stop:.6e}", "waves": waves, "vectors": " ".join(vectors)}
    return fill("loop_osc", values)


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


def oscillator_name(code, vctrl, stop=SHORT_STOP):
    return f"osc_{code}_{int(round(vctrl * 1000))}" + ("_long" if stop > SHORT_STOP else "")


def oscillator_reading(folder, name, stop):
    """Frequency of one run, and with a long run the settled levels.

    A short run gives the frequency over edges 40 to 64 (10 to 16 ns at 4 GHz), after the
    start-up at every corner. A long run gives the frequency and the levels over its last
    READ_WINDOW, and as `early` the frequency over edges 40 to 64.
    """
    data = spice.waves(folder, name + "_waves.txt")
    osc = measure.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    early = window_frequency(osc, 40, 64)
    if stop <= SHORT_STOP:
        return {"freq": early}
    tail = osc[osc > stop - READ_WINDOW]
    return {"freq": window_frequency(tail, 1, len(tail)), "early": early,
            "levels": read_levels(data, stop - READ_WINDOW, stop)}


def oscillator_runs(env, folder, points, workers=spice.WORKERS):
    """Oscillator runs, one (code, vctrl, levels, stop) each, as parallel processes; readings in order."""
    names = [oscillator_name(code, vctrl, stop) for code, vctrl, _, stop in points]
    if len(set(names)) != len(names):
        raise spice.SimulationError("two oscillator runs of one name: " + " ".join(names))
    jobs = [(folder, name, frequency_deck(env, code, vctrl, levels, stop, waves=name + "_waves.txt"))
            for name, (code, vctrl, levels, stop) in zip(names, points)]
    spice.run_many(jobs, workers)
    return [oscillator_reading(folder, name, stop) for name, (_, _, _, stop) in zip(names, points)]


def oscillator_run(env, folder, code, vctrl, levels=None, stop=SHORT_STOP):
    """One oscillator run: its frequency, and with a long run the settled levels."""
    return oscillator_runs(env, folder, [(code, vctrl, levels, stop)])[0]


SETTLED = {}  # levels of the last fit, by run folder and band


def oscillator_frequencies(env, folder, code, vctrls, levels=None, workers=spice.WORKERS):
    """Frequencies of short runs at once; without levels, from those the last fit read at that band.

    The pump bench reads f(vctrl) at the lock band after its own fit, and its points must
    start from the same settled levels as the fit's own.
    """
    if levels is None:
        levels = SETTLED.get((folder, code))
    runs = oscillator_runs(env, folder, [(code, vctrl, levels, SHORT_STOP) for vctrl in vctrls], workers)
    return [run["freq"] for run in runs]


def oscillator_frequency(env, folder, code, vctrl, levels=None):
    return oscillator_frequencies(env, folder, code, [vctrl], levels)[0]
