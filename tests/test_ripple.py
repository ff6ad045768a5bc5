import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import decks  # noqa: E402
import ripple  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 2e-9
EDGE = 60e-12
START, STOP = 20e-9, 120e-9
RIPPLE = 20e6


def clock(count=70, rise=None, fall=None, skip=(), high=1.0):
    """Piecewise-linear 500 MHz clock from 0 s; rise and fall give each edge's shift in seconds."""
    times, values = [0.0], [0.0]
    for k in range(count):
        base = k * PERIOD + 0.2e-9
        up = base + (rise(base) if rise else 0.0)
        down = base + PERIOD / 2 + (fall(base + PERIOD / 2) if fall else 0.0)
        if k in skip:
            continue
        times += [up, up + EDGE, down, down + EDGE]
        values += [0.0, high, high, 0.0]
    times.append(count * PERIOD + 1e-9)
    values.append(0.0)
    return np.array(times), np.array(values)


def sine(peak, phase=0.0, offset=0.0):
    return lambda t: offset + peak * math.sin(2 * math.pi * RIPPLE * t + phase)


def shift_pp(reference, rippled, edge="fall"):
    _, shifts = ripple.edge_shift(reference, rippled, 0.5, edge, START, STOP, PERIOD)
    return ripple.peak_to_peak(shifts)


# KNOWN MODULATION

def test_sine_on_falling_edges_gives_its_peak_to_peak():
    assert shift_pp(clock(), clock(fall=sine(5e-12))) == pytest.approx(10e-12, rel=0.02)


def test_offset_and_sign_do_not_change_peak_to_peak():
    # an unequal positive and negative excursion, in both orders of the runs
    reference = clock(fall=sine(1e-12, offset=-3e-12))
    rippled = clock(fall=sine(6e-12, 0.7, offset=4e-12))
    forward = shift_pp(reference, rippled)
    backward = shift_pp(rippled, reference)
    assert forward == pytest.approx(backward, rel=1e-6)
    assert 10e-12 < forward < 14e-12


def test_difference_of_two_modulations():
    # 8 ps peak against 3 ps peak in phase: 5 ps peak of difference
    assert shift_pp(clock(fall=sine(3e-12)), clock(fall=sine(8e-12))) == pytest.approx(10e-12, rel=0.02)


def test_no_ripple_gives_zero():
    assert shift_pp(clock(), clock()) == pytest.approx(0.0, abs=1e-18)


def test_only_the_named_edge_counts():
    # rising edges move 9 ps peak, falling edges 2 ps peak: a rising-edge reading would give 18 ps
    rippled = clock(rise=sine(9e-12), fall=sine(2e-12))
    assert shift_pp(clock(), rippled) == pytest.approx(4e-12, rel=0.03)
    assert shift_pp(clock(), rippled, "rise") == pytest.approx(18e-12, rel=0.03)


def test_shift_sign_is_rippled_less_reference():
    edges, shifts = ripple.edge_shift(clock(), clock(fall=lambda t: 7e-12), 0.5, "fall", START, STOP, PERIOD)
    assert np.all(shifts == pytest.approx(7e-12, abs=1e-15))
    assert len(edges) == 50


# PAIRING

def test_swapped_edge_is_caught():
    # the rippled record inverted: its falling edges are the reference's rising edges
    t, v = clock()
    with pytest.raises(MeasureError):
        ripple.edge_shift((t, v), (t, 1.0 - v), 0.5, "fall", START, STOP, PERIOD)


def test_missing_edge_fails():
    with pytest.raises(MeasureError):
        shift_pp(clock(), clock(skip=(30,)))


def test_missing_edge_in_reference_fails():
    with pytest.raises(MeasureError):
        shift_pp(clock(skip=(30,)), clock())


def test_extra_edge_fails():
    t, v = clock()
    glitch = 30 * PERIOD + 0.2e-9 + 0.2e-9
    index = np.searchsorted(t, glitch)
    t = np.insert(t, index, [glitch, glitch + 10e-12, glitch + 20e-12])
    v = np.insert(v, index, [1.0, 0.0, 1.0])
    with pytest.raises(MeasureError):
        shift_pp(clock(), (t, v))


def test_shift_beyond_a_quarter_period_is_unpaired():
    with pytest.raises(MeasureError):
        shift_pp(clock(), clock(fall=lambda t: 0.6e-9))


def test_record_shorter_than_the_window_fails():
    with pytest.raises(MeasureError):
        shift_pp(clock(count=40), clock(count=70))


def test_window_without_edges_fails():
    t, v = clock()
    with pytest.raises(MeasureError):
        ripple.edge_shift((t, v), (t, v), 0.5, "fall", 130.3e-9, 130.4e-9, PERIOD)


# GARBLED INPUT

def test_non_finite_sample_fails():
    t, v = clock()
    v = v.copy()
    v[40] = np.nan
    with pytest.raises(MeasureError):
        shift_pp((t, v), clock())


def test_time_stepping_back_fails():
    t, v = clock()
    t = t.copy()
    t[40], t[41] = t[41], t[40]
    with pytest.raises(MeasureError):
        shift_pp(clock(), (t, v))


def test_shape_mismatch_fails():
    t, v = clock()
    with pytest.raises(MeasureError):
        shift_pp(clock(), (t, v[:-1]))


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk_adc)\n0 0\n1e-12 0.5\n2e-12 zz\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path))


def test_peak_to_peak_needs_two_values():
    with pytest.raises(MeasureError):
        ripple.peak_to_peak([1e-12])
    with pytest.raises(MeasureError):
        ripple.peak_to_peak([1e-12, float("nan")])


# LOGS

def test_echoes_are_read(tmp_path):
    log = tmp_path / "ip.log"
    log.write_text("Reference value : 1e-9\nplaced_ref_s = 3.41e-08\nvc_end_v = 0.767\n")
    assert ripple.read_echoes(str(log), ("vc_end_v",)) == {"vc_end_v": 0.767}
    assert ripple.placement_time(str(log)) == pytest.approx(3.41e-8)


def test_missing_or_garbled_echo_fails(tmp_path):
    log = tmp_path / "ip.log"
    log.write_text("vc_end_v = 0.767\n")
    with pytest.raises(ripple.spice.SimulationError):
        ripple.placement_time(str(log))
    log.write_text("placed_ref_s = 2.1e-08\n")
    with pytest.raises(ripple.spice.SimulationError):
        ripple.placement_time(str(log))
    log.write_text("vc_end_v = 0.7x7\n")
    with pytest.raises(ripple.spice.SimulationError):
        ripple.read_echoes(str(log), ("vc_end_v",))


# TONE

def test_tone_over_two_periods_with_offset_and_slope():
    t = np.linspace(0, 120e-9, 4001)
    v = 1.04 + 0.3 * t / 120e-9 + 2.3e-3 * np.sin(2 * np.pi * RIPPLE * t + 0.4)
    assert ripple.tone_pp(t, v, RIPPLE, 20e-9, 120e-9) == pytest.approx(4.6e-3, rel=1e-3)


def test_tone_ignores_other_frequencies():
    t = np.linspace(0, 120e-9, 40001)
    v = 1e-3 * np.sin(2 * np.pi * RIPPLE * t) + 5e-3 * np.sin(2 * np.pi * 500e6 * t)
    assert ripple.tone_pp(t, v, RIPPLE, 20e-9, 120e-9) == pytest.approx(2e-3, rel=0.05)


def test_tone_garbled_or_short_fails():
    t = np.linspace(0, 120e-9, 401)
    v = np.sin(2 * np.pi * RIPPLE * t)
    with pytest.raises(MeasureError):
        ripple.tone_pp(t, v, RIPPLE, 20e-9, 40e-9)
    with pytest.raises(MeasureError):
        ripple.tone_pp(t, v, RIPPLE, 20e-9, 130e-9)
    v[100] = np.inf
    with pytest.raises(MeasureError):
        ripple.tone_pp(t, v, RIPPLE, 20e-9, 120e-9)


# DECK

ENV = {"SIGNOFF_HEADER": "/nowhere/header.spice", "SIGNOFF_NETLIST": "/nowhere/cells.spice",
       "SIGNOFF_VDD": "1.14"}
FIT = {"code": 4, "levels": dict({"tank": 0.6}, **{name: 0.5 for name in decks.VCO_SLOW_NODES})}
CORRECTOR = {"vc": 0.6, "idle": 0.601, "rep": 0.599, "idle_net": "xpump_idle", "rep_net": "xpump_rep"}


def deck(peak, freq=RIPPLE):
    return ripple.ripple_deck(ENV, FIT, 0.57, CORRECTOR, peak, freq, 185e-9, 2.5e-12, "waves.txt")


def test_deck_is_filled_and_differs_only_in_the_ripple():
    with_ripple, without = deck(12e-3).splitlines(), deck(0.0).splitlines()
    assert with_ripple[0].startswith("copwcl ripple")
    assert not any("{" in line or "}" in line for line in with_ripple)
    differ = [(a, b) for a, b in zip(with_ripple, without) if a != b]
    assert len(with_ripple) == len(without)
    assert [a.split()[0] for a, _ in differ] == ["copwcl", "vddc"]
    source = [line for line in with_ripple if line.startswith("vddc ")][0]
    assert "sin(1.14 0.012 2e+07 3.000000e-08" in source


def test_deck_takes_the_ripple_frequency():
    text = deck(12e-3, 5e6)
    assert "at 5 MHz on vddc" in text.splitlines()[0]
    assert "sin(1.14 0.012 5e+06 3.000000e-08" in text


def test_tone_over_exactly_one_period():
    t = np.linspace(0.0, 300e-9, 30001)
    v = 2e-3 * np.sin(2 * np.pi * 5e6 * t)
    start, stop = ripple.window(5e6, 1)
    assert ripple.tone_pp(t, v, 5e6, start, stop) == pytest.approx(4e-3, rel=1e-3)


def test_window_follows_the_frequency():
    assert ripple.window(20e6, 2) == pytest.approx((80e-9, 180e-9))
    assert ripple.window(5e6, 1) == pytest.approx((80e-9, 280e-9))


def test_deck_starts_in_lock():
    text = deck(12e-3)
    assert ".ic v(vctrl)=0.570000 v(xip.xpll.xlf.nz)=0.570000" in text
    assert "v(xip.vc)=0.600000" in text
    assert "v(xip.xpwcl.xcore.xpump_rep)=0.599000 v(xip.xpwcl.xcore.xpump_idle)=0.601000" in text
    assert "vpw_en pw_en 0 pwl(0 0 5.000000e-09 0 5.100000e-09 1.14)" in text
    assert "vb2 b2 0 1.14" in text and "vb3 b3 0 0.0" in text
