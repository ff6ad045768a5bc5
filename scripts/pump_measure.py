"""Reference spur from the ripple of vctrl, for the pump bench."""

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
