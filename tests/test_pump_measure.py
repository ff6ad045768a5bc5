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


# LARGEST OSCILLATOR GAIN

VOLTS = [0.30, 0.4375, 0.575, 0.7125, 0.85]


def test_largest_gain_known_answer():
    freqs = [3.9e9, 3.95e9, 4.0e9, 4.0412e9, 4.07e9]
    # 50 MHz over 137.5 mV is the steepest step: 363.6 MHz/V
    assert pump_measure.largest_gain(VOLTS, freqs) == pytest.approx(363.64e6, rel=1e-3)


def test_largest_gain_either_end():
    low_steep = [3.8e9, 3.9e9, 3.95e9, 3.99e9, 4.02e9]
    high_steep = [3.8e9, 3.83e9, 3.87e9, 3.92e9, 4.02e9]
    assert pump_measure.largest_gain(VOLTS, low_steep) == pytest.approx(0.1e9 / 0.1375)
    assert pump_measure.largest_gain(VOLTS, high_steep) == pytest.approx(0.1e9 / 0.1375)


def test_largest_gain_uneven_steps():
    # 30 MHz over 50 mV beats 40 MHz over 100 mV
    assert pump_measure.largest_gain([0.3, 0.4, 0.45], [4.0e9, 4.04e9, 4.07e9]) == pytest.approx(600e6)


def test_largest_gain_falling_frequency_fails():
    with pytest.raises(MeasureError):
        pump_measure.largest_gain(VOLTS, [4.0e9, 3.9e9, 3.8e9, 3.7e9, 3.6e9])


def test_largest_gain_unsorted_or_short_fails():
    with pytest.raises(MeasureError):
        pump_measure.largest_gain([0.5, 0.4], [4.0e9, 4.1e9])
    with pytest.raises(MeasureError):
        pump_measure.largest_gain([0.5], [4.0e9])
    with pytest.raises(MeasureError):
        pump_measure.largest_gain(VOLTS, [4.0e9] * 4)
    with pytest.raises(MeasureError):
        pump_measure.largest_gain(VOLTS, [3.9e9, float("nan"), 4.0e9, 4.05e9, 4.1e9])


# LOCK VOLTAGE

def test_lock_voltage_known_answer():
    # 4.0 GHz lies 50 MHz into the 100 MHz step from 0.4375 to 0.575 V
    freqs = [3.85e9, 3.95e9, 4.05e9, 4.12e9, 4.18e9]
    assert pump_measure.lock_voltage(VOLTS, freqs, 4.0e9) == pytest.approx(0.50625, abs=1e-6)


def test_lock_voltage_follows_the_target_and_the_gain():
    freqs = [3.9e9, 3.95e9, 4.0e9, 4.05e9, 4.1e9]
    assert pump_measure.lock_voltage(VOLTS, freqs, 4.0e9) == pytest.approx(0.575)
    assert pump_measure.lock_voltage(VOLTS, freqs, 4.025e9) == pytest.approx(0.64375)
    # twice the gain about the same centre halves the distance from it
    steep = [4.0e9 + 2 * (f - 4.0e9) for f in freqs]
    assert pump_measure.lock_voltage(VOLTS, steep, 4.025e9) == pytest.approx(0.609375)


def test_lock_voltage_at_the_window_ends():
    freqs = [3.9e9, 3.95e9, 4.0e9, 4.05e9, 4.1e9]
    assert pump_measure.lock_voltage(VOLTS, freqs, 3.9e9) == pytest.approx(0.30)
    assert pump_measure.lock_voltage(VOLTS, freqs, 4.1e9) == pytest.approx(0.85)


@pytest.mark.parametrize("target", [3.89e9, 4.11e9, float("nan")])
def test_lock_voltage_outside_the_band_fails(target):
    with pytest.raises(MeasureError):
        pump_measure.lock_voltage(VOLTS, [3.9e9, 3.95e9, 4.0e9, 4.05e9, 4.1e9], target)


def test_lock_voltage_garbled_curve_fails():
    with pytest.raises(MeasureError):
        pump_measure.lock_voltage(VOLTS, [4.1e9, 4.05e9, 4.0e9, 3.95e9, 3.9e9], 4.0e9)
    with pytest.raises(MeasureError):
        pump_measure.lock_voltage(VOLTS[::-1], [3.9e9, 3.95e9, 4.0e9, 4.05e9, 4.1e9], 4.0e9)
    with pytest.raises(MeasureError):
        pump_measure.lock_voltage(VOLTS, [3.9e9, 3.95e9, 4.0e9, 4.05e9], 4.0e9)
    with pytest.raises(MeasureError):
        pump_measure.lock_voltage(VOLTS, [3.9e9, float("nan"), 4.0e9, 4.05e9, 4.1e9], 4.0e9)
    with pytest.raises(MeasureError):
        pump_measure.lock_voltage([], [], 4.0e9)


# ALIGNMENT AT ZERO NET CHARGE

def test_zero_charge_known_answer():
    # 150 uA: 0.15 fC per ps; zero charge at +12 ps
    first = (-36.0, 0.15 * (-36.0 - 12.0))
    second = (40.0, 0.15 * (40.0 - 12.0))
    assert pump_measure.zero_charge_alignment(first, second) == pytest.approx(12.0)
    assert pump_measure.zero_charge_alignment(second, first) == pytest.approx(12.0)


def test_zero_charge_sign():
    # up wins at alignment, so the divider must lead: negative offset
    assert pump_measure.zero_charge_alignment((0.0, 1.5), (20.0, 4.5)) == pytest.approx(-10.0)


def test_zero_charge_wrong_slope_fails():
    with pytest.raises(MeasureError):
        pump_measure.zero_charge_alignment((0.0, 1.5), (20.0, -1.5))


def test_zero_charge_same_point_fails():
    with pytest.raises(MeasureError):
        pump_measure.zero_charge_alignment((5.0, 1.0), (5.0, 2.0))
    with pytest.raises(MeasureError):
        pump_measure.zero_charge_alignment((5.0, float("nan")), (6.0, 2.0))


# DECK FIGURES

def test_figures_from_log(tmp_path):
    path = tmp_path / "pump.log"
    path.write_text("Note: x\nicp_up_ua = 150.2\nvstart              =  5.7e-01 from=  9.8e-08\n"
                    "match_pct = 1.37\nswitch_edge_ps_meas =  4.1e-11 targ=  2.4e-07 trig=  2.4e-07\n")
    figures = pump_measure.figures_from_log(str(path))
    assert figures == {"icp_up_ua": 150.2, "match_pct": 1.37}


def test_figures_garbled_fails(tmp_path):
    path = tmp_path / "pump.log"
    path.write_text("match_pct = nan-ish\n")
    with pytest.raises(MeasureError):
        pump_measure.figures_from_log(str(path))


def test_figures_twice_fails(tmp_path):
    path = tmp_path / "pump.log"
    path.write_text("match_pct = 1\nmatch_pct = 2\n")
    with pytest.raises(MeasureError):
        pump_measure.figures_from_log(str(path))


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        pump_measure.figures_from_log(str(tmp_path / "none.log"))
