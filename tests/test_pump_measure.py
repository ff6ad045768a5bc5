import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pump_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FREF = 125e6


def record(amplitude=1e-3, freq=FREF, slope=0.0, stop=400e-9, step=10e-12):
    # uneven steps, as a transient leaves them
    t = np.cumsum(np.full(int(stop / step), step) * (1 + 0.3 * np.sin(np.arange(int(stop / step)))))
    t = t - t[0]
    v = 0.575 + slope * t + amplitude * np.sin(2 * math.pi * freq * t + 0.4)
    return t, v


def test_known_tone():
    t, v = record(2e-3)
    assert pump_measure.ripple_amplitude(t, v, FREF, 100e-9, 24) == pytest.approx(2e-3, rel=0.01)


def test_factor_two_is_six_db():
    t, v = record(1e-3)
    small = pump_measure.spur_dbc(pump_measure.ripple_amplitude(t, v, FREF, 100e-9, 24), 450e6, FREF)
    t, v = record(2e-3)
    large = pump_measure.spur_dbc(pump_measure.ripple_amplitude(t, v, FREF, 100e-9, 24), 450e6, FREF)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_spur_formula_known_answer():
    # 1 mV at 450 MHz/V against 2 x 125 MHz: 20 log10(1.8e-3) = -54.89 dBc
    assert pump_measure.spur_dbc(1e-3, 450e6, FREF) == pytest.approx(-54.89, abs=0.01)


def test_neighbour_tone_rejected():
    t, v = record(1e-3, freq=FREF * 1.5)
    assert pump_measure.ripple_amplitude(t, v, FREF, 100e-9, 24) < 2e-5


def test_drift_removed():
    # 20 mV over the record, a hundred times the tone's size in its window
    t, v = record(1e-4, slope=5e4)
    assert pump_measure.ripple_amplitude(t, v, FREF, 100e-9, 24) == pytest.approx(1e-4, rel=0.02)


def test_too_short_fails():
    t, v = record(stop=150e-9)
    with pytest.raises(MeasureError):
        pump_measure.ripple_amplitude(t, v, FREF, 100e-9, 24)


def test_record_starting_late_fails():
    t, v = record()
    with pytest.raises(MeasureError):
        pump_measure.ripple_amplitude(t + 200e-9, v, FREF, 100e-9, 24)


def test_zero_ripple_has_no_spur():
    with pytest.raises(MeasureError):
        pump_measure.spur_dbc(0.0, 450e6, FREF)


def test_file(tmp_path):
    t, v = record(1e-3)
    path = tmp_path / "pump_vctrl.txt"
    with open(path, "w") as handle:
        handle.write("time v(vctrl)\n")
        for a, b in zip(t, v):
            handle.write(f"{a:.9e} {b:.9e}\n")
    ripple, spur = pump_measure.spur_from_file(str(path), "v(vctrl)", FREF, 450e6, 100e-9, 24)
    assert ripple == pytest.approx(1e-3, rel=0.01)
    assert spur == pytest.approx(-54.89, abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pump_measure.spur_from_file(str(tmp_path / "none.txt"), "v(vctrl)", FREF, 450e6, 100e-9, 24)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "pump_vctrl.txt"
    path.write_text("time v(other)\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(MeasureError):
        pump_measure.spur_from_file(str(path), "v(vctrl)", FREF, 450e6, 100e-9, 24)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pump_vctrl.txt"
    path.write_text("time v(vctrl)\n0 0.5\n1e-9 abc\n2e-9 0.5\n")
    with pytest.raises(MeasureError):
        pump_measure.spur_from_file(str(path), "v(vctrl)", FREF, 450e6, 100e-9, 24)
