import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(period, duty, cycles, delay=0.0, edge=20e-12, step=1e-12):
    """Trapezoidal clock, 0 to 1 V, with linear edges."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.clip(np.minimum(phase / edge, (high - phase) / edge + 1), 0, 1)
    return t, v


# EDGES

def test_crossings_known_times():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75, 3.75])


def test_crossings_bad_edge_and_shape():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_duty_known_and_swapped():
    t, v = square(2e-9, 0.30, 6)
    duty = measure.duty_cycles(t, v, 0.5)
    assert np.allclose(duty, 0.30, atol=0.002)
    # the complement must read 70 %, so a swapped edge is caught
    assert np.allclose(measure.duty_cycles(t, 1 - v, 0.5), 0.70, atol=0.002)


def test_duty_flat_signal_fails():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        measure.duty_cycles(t, np.zeros_like(t), 0.5)


def test_periods():
    assert np.allclose(measure.periods([0, 8e-9, 16e-9]), 8e-9)
    with pytest.raises(MeasureError):
        measure.periods([1.0])


# LOOP

def test_phase_errors_sign():
    ref = np.arange(5) * 8e-9
    late = ref + 300e-12
    assert np.allclose(measure.phase_errors(ref, late, 8e-9), 300e-12)
    assert np.allclose(measure.phase_errors(ref, ref - 300e-12, 8e-9), -300e-12)


def test_phase_errors_slip_fails():
    ref = np.arange(5) * 8e-9
    div = np.array([0.0, 8e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, div, 8e-9)


def test_counts_between():
    slow = np.array([0.0, 8.0, 16.0])
    fast = np.arange(-0.5, 17, 0.25)
    assert list(measure.counts_between(fast, slow)) == [32, 32]
    fast_slow = np.arange(-0.5, 17, 0.5)
    assert list(measure.counts_between(fast_slow, slow)) == [16, 16]
    with pytest.raises(MeasureError):
        measure.counts_between(np.arange(1, 17, 0.25), slow)


def test_worst_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert measure.worst([5.0, -3.0]) == 5.0
    assert measure.worst([-3.0, 5.0]) == 5.0
    with pytest.raises(MeasureError):
        measure.worst([])


# SPECTRUM AND POWER

def test_tone_amplitude_known():
    t = np.linspace(0, 200e-9, 40001)
    v = 0.6 + 1e-3 * np.sin(2 * math.pi * 125e6 * t + 0.4) + 2e3 * t
    assert measure.tone_amplitude(t, v, 125e6) == pytest.approx(1e-3, rel=0.01)
    # a neighbouring tone of the same size reads near zero
    w = 1e-3 * np.sin(2 * math.pi * 250e6 * t)
    assert measure.tone_amplitude(t, w, 125e6) < 2e-5


@pytest.mark.parametrize("cycles", [2, 3])
def test_tone_amplitude_sine_phase_over_few_periods(cycles):
    # a sine correlates with a ramp: removing a line first read 20.4 mV for 24 mV pp
    t = np.linspace(0, cycles / 20e6, 4001)
    v = 1.14 + 0.012 * np.sin(2 * np.pi * 20e6 * t) + 0.5e3 * t
    assert measure.tone_amplitude(t, v, 20e6) == pytest.approx(0.012, rel=0.005)


def test_tone_amplitude_too_short():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.sin(t), 125e6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.sin(t), -1.0)


def test_average_power():
    t = np.linspace(0, 1e-6, 1001)
    v = np.full_like(t, 1.2)
    i = np.where(t < 0.5e-6, 1e-3, 3e-3)
    assert measure.average_power(t, v, i) == pytest.approx(2.4e-3, rel=0.01)
    assert measure.average_power(t, v, i, 0.6e-6, 1e-6) == pytest.approx(3.6e-3, rel=0.001)
    with pytest.raises(MeasureError):
        measure.average_power(t, v, i, 0.5e-6, 2e-6)


# INPUT

def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][-1] == 6


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 x\n 2e-9 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)
    path.write_text(" time v(a)\n 0 1\n 1e-9 2 3\n 2e-9 3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt")


# LOOP FIGURES

def test_lock_error_last_window():
    ref = np.arange(100) * 8e-9
    error = np.where(np.arange(100) < 36, 200e-12, 0.0)
    error[60] = -15e-12
    error[80] = 12e-12
    div = ref + error
    assert measure.lock_error(ref, div, 8e-9) == pytest.approx(15e-12)
    assert measure.lock_error(ref[:-1], div[:-1], 8e-9, last=63) == pytest.approx(15e-12)
    with pytest.raises(MeasureError):
        measure.lock_error(ref[:10], div, 8e-9)


def test_count_error():
    ref = np.arange(5) * 8.0
    osc = np.arange(-0.1, 33, 0.25)
    assert measure.count_error(osc, ref, 32) == 0
    osc_fast = np.arange(-0.1, 33, 8.0 / 33)
    assert measure.count_error(osc_fast, ref, 32) == 1
    osc_half = np.arange(-0.1, 33, 0.5)
    assert measure.count_error(osc_half, ref, 32) == 16


def test_correction_sign():
    assert measure.correction_sign(300e-12, 1e-15, 330e6) == 1
    assert measure.correction_sign(-300e-12, 1e-15, 330e6) == -1
    assert measure.correction_sign(300e-12, -1e-15, 330e6) == -1
    assert measure.correction_sign(300e-12, -1e-15, -330e6) == 1
    with pytest.raises(MeasureError):
        measure.correction_sign(0.0, 1e-15, 330e6)
