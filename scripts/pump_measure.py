import math

import numpy as np

from measure import MeasureError, read_wrdata, tone_amplitude


def spur_dbc(ripple_v, kvco_hz_per_v, fref_hz):
    """Narrow-band FM sideband of a vctrl ripple of amplitude ripple_v at fref."""
    if ripple_v <= 0 or kvco_hz_per_v <= 0 or fref_hz <= 0:
        raise MeasureError("ripple, gain and reference frequency must be positive")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * fref_hz))


def ripple_amplitude(t, v, fref_hz, start, cycles):
    """Amplitude of vctrl's component at fref over whole reference periods from start, drift removed."""
    t = np.asarray(t, dtype=float)
    if len(t) == 0 or t[0] > start:
        raise MeasureError(f"record starts after {start:.4g} s")
    return tone_amplitude(t, v, fref_hz, start=start, cycles=cycles)


def spur_from_file(path, name, fref_hz, kvco_hz_per_v, start, cycles):
    """Ripple amplitude (V) and spur (dBc) from an ngspice wrdata file."""
    data = read_wrdata(path)
    if "time" not in data or name not in data:
        raise MeasureError(f"{path}: no time or {name}")
    ripple = ripple_amplitude(data["time"], data[name], fref_hz, start, cycles)
    return ripple, spur_dbc(ripple, kvco_hz_per_v, fref_hz)


def tuning_slopes(voltages, freqs):
    """f(vctrl) as arrays, and the slope (Hz/V) of each step; both must rise."""
    v = np.asarray(voltages, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if v.ndim != 1 or len(v) < 2 or v.shape != f.shape:
        raise MeasureError("need two or more voltage and frequency points, paired")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)):
        raise MeasureError("voltage or frequency not a number")
    steps = np.diff(v)
    if np.any(steps <= 0):
        raise MeasureError("control voltages must rise")
    slopes = np.diff(f) / steps
    if np.any(slopes <= 0):
        raise MeasureError("frequency does not rise with the control voltage")
    return v, f, slopes


def largest_gain(voltages, freqs):
    """Largest slope (Hz/V) between neighbouring points of f(vctrl), voltages rising."""
    return float(np.max(tuning_slopes(voltages, freqs)[2]))


def lock_voltage(voltages, freqs, target_hz):
    """Control voltage at which f(vctrl), straight between the points, reaches target_hz."""
    v, f, _ = tuning_slopes(voltages, freqs)
    if not math.isfinite(target_hz) or not f[0] <= target_hz <= f[-1]:
        raise MeasureError(f"the band runs {f[0] / 1e6:.1f} to {f[-1] / 1e6:.1f} MHz over the window "
                           f"and never reaches {target_hz / 1e6:.1f} MHz")
    return float(np.interp(target_hz, f, v))


def zero_charge_alignment(first, second):
    """Alignment at the detector's inputs where the net pump charge per cycle is zero.

    first and second are (alignment, charge) pairs of two runs at different divider phases; the
    charge is taken as linear in the alignment between and around them.
    """
    (a1, q1), (a2, q2) = first, second
    values = np.array([a1, q1, a2, q2], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("alignment or charge not a number")
    if a1 == a2 or q1 == q2:
        raise MeasureError("the two runs must differ in alignment and in charge")
    slope = (q2 - q1) / (a2 - a1)
    if slope <= 0:
        raise MeasureError("net charge does not rise as the divider falls behind")
    return float(a1 - q1 / slope)


def figures_from_log(path):
    """name = value lines that a deck echoed, as floats; a figure printed twice is an error."""
    figures = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    for line in lines:
        parts = line.split(" = ")
        if len(parts) != 2 or not parts[0].isidentifier():
            continue
        name, text = parts[0], parts[1].strip()
        if len(text.split()) != 1:
            # a .meas result line: value followed by its trig, targ or window
            continue
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"{path}: {name} is not a number: {text!r}") from error
        if name in figures:
            raise MeasureError(f"{path}: {name} printed twice")
        figures[name] = value
    return figures
