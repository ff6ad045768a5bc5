import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import enable_measure as em  # noqa: E402
from measure import MeasureError  # noqa: E402

T_IN = 0.5e-9
STEP = 5e-12
T_END = 260e-9
T_ENABLE = 60e-9
VDDR = 1.08
HEADER = "time v(inp) v(inn) v(div) v(vddr) v(pw_en)"


def time_axis():
    return np.arange(0.0, T_END, STEP)


def input_diff(t):
    """2 GHz differential input, rising zero crossings at (k + 0.25) T_IN."""
    return 0.35 * np.sin(2 * np.pi * (t / T_IN - 0.25))


def clock(t, rises, high=2e-9, edge=30e-12):
    """0 to VDDR with a rising edge centred at each time in rises, high for high."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip(np.minimum((t - r) / edge + 0.5, (r + high - t) / edge + 0.5), 0, 1))
    return VDDR * v


def div_rises(period=8e-9, delay=1.1e-9):
    return np.arange(delay, T_END, period)


def write_wave(path, div, vddr=None, pw_en=None):
    t = time_axis()
    vin = input_diff(t)
    vddr = np.full_like(t, VDDR) if vddr is None else vddr
    pw_en = np.where(t < T_ENABLE, 0.0, VDDR) if pw_en is None else pw_en
    data = np.column_stack([t, 0.6 + vin / 2, 0.6 - vin / 2, div, vddr, pw_en])
    np.savetxt(path, data, header=HEADER, comments="")
    return str(path)


def figures(tmp_path, **kwargs):
    return em.measure(write_wave(tmp_path / em.WAVE_FILE, **kwargs))[0]


def dip(t, start, length, depth):
    return np.where((t >= start) & (t < start + length), -depth, 0.0)


# COUNT

def test_divide_by_16_counts_zero(tmp_path):
    t = time_axis()
    assert figures(tmp_path, div=clock(t, div_rises()))["count_error"] == 0


def test_factor_two_either_way(tmp_path):
    t = time_axis()
    assert figures(tmp_path, div=clock(t, div_rises(4e-9), high=1e-9))["count_error"] == 8
    assert figures(tmp_path, div=clock(t, div_rises(16e-9), high=4e-9))["count_error"] == 16


def test_missing_edge(tmp_path):
    t = time_axis()
    rises = div_rises()
    rises = rises[np.abs(rises - 97.1e-9) > 1e-9]
    assert figures(tmp_path, div=clock(t, rises))["count_error"] == 16


def test_extra_edge(tmp_path):
    t = time_axis()
    rises = np.sort(np.concatenate([div_rises(), [150e-9]]))
    assert figures(tmp_path, div=clock(t, rises, high=0.5e-9))["count_error"] > 0


def test_rising_edges_only(tmp_path):
    # one rising edge 1 ns late with every falling edge in place: intervals of 18 and 14 cycles
    t = time_axis()
    rises = div_rises()
    k = int(np.argmin(np.abs(rises - 121.1e-9)))
    highs = np.full(len(rises), 2e-9)
    rises[k] += 1e-9
    highs[k] -= 1e-9
    div = np.zeros_like(t)
    for r, h in zip(rises, highs):
        div = np.maximum(div, clock(t, [r], high=h))
    assert figures(tmp_path, div=div)["count_error"] == 2


def test_worst_count_in_both_orders():
    t = time_axis()
    vin = input_diff(t)
    vddr = np.full_like(t, VDDR)
    early = div_rises()
    # one interval of 18 cycles (then 14), and one of 13 (then 19): the worst is 3 either way
    a = early.copy()
    a[np.argmin(np.abs(a - 57.1e-9))] += 1e-9
    a[np.argmin(np.abs(a - 177.1e-9))] -= 1.5e-9
    b = early.copy()
    b[np.argmin(np.abs(b - 57.1e-9))] -= 1.5e-9
    b[np.argmin(np.abs(b - 177.1e-9))] += 1e-9
    for rises in (a, b):
        assert em.count_error(t, vin, clock(t, rises), vddr) == 3


def test_div_edges_on_the_input_edges():
    # the chain's delay a whole number of input periods, with the div edges wandering 2 ps either
    # side of an input edge: every division is still 16
    t = time_axis()
    vin = input_diff(t)
    vddr = np.full_like(t, VDDR)
    inputs = em.crossings(t, vin, 0.0, "rise")
    rises = div_rises()
    on_edge = np.array([inputs[np.argmin(np.abs(inputs - r))] for r in rises])
    wander = np.where(np.arange(len(on_edge)) % 2 == 0, 2e-12, -2e-12)
    assert em.count_error(t, vin, clock(t, on_edge + wander), vddr) == 0
    # and a missing cycle there still counts
    late = on_edge + wander
    late[len(late) // 2:] += T_IN
    assert em.count_error(t, vin, clock(t, late), vddr) == 1


def test_stopped_divider(tmp_path):
    t = time_axis()
    rises = div_rises()
    rises = rises[rises < 100e-9]
    error = figures(tmp_path, div=clock(t, rises))["count_error"]
    assert error >= (T_END - 97.1e-9) / T_IN - 16 - em.END_SLACK - 1


def test_edges_read_at_half_the_local_vddr(tmp_path):
    # vddr at 0.9 V: a div swinging to 0.9 V still counts 16
    t = time_axis()
    vddr = np.full_like(t, 0.9)
    div = clock(t, div_rises()) * 0.9 / VDDR
    assert figures(tmp_path, div=div, vddr=vddr)["count_error"] == 0


# SUPPLY

def test_droop_and_recovery_known(tmp_path):
    t = time_axis()
    vddr = VDDR + dip(t, 70e-9, 20e-9, 0.02)
    got = figures(tmp_path, div=clock(t, div_rises()), vddr=vddr)
    assert got["droop_mv"] == pytest.approx(20.0, abs=0.05)
    # the last tap-period average outside 5 mV ends 2 ns * 15/20 after the dip ends
    assert got["recovery_ns"] == pytest.approx(90 - 60 + 1.5, abs=0.05)


def test_droop_is_a_tap_period_average(tmp_path):
    # a 1 ns dip of 40 mV is 20 mV over one tap period
    t = time_axis()
    vddr = VDDR + dip(t, 100e-9, 1e-9, 0.04)
    assert figures(tmp_path, div=clock(t, div_rises()), vddr=vddr)["droop_mv"] == pytest.approx(20.0, abs=0.05)


def test_droop_sign(tmp_path):
    # vddr stepping up by 10 mV at enable is a negative droop, not a positive one
    t = time_axis()
    vddr = VDDR + np.where(t >= T_ENABLE, 0.01, 0.0)
    got = figures(tmp_path, div=clock(t, div_rises()), vddr=vddr)
    assert got["droop_mv"] == pytest.approx(-10.0, abs=0.05)
    assert got["recovery_ns"] == 0.0


def test_deepest_droop_in_both_orders(tmp_path):
    t = time_axis()
    first = VDDR + dip(t, 80e-9, 10e-9, 0.01) + dip(t, 150e-9, 10e-9, 0.025)
    second = VDDR + dip(t, 80e-9, 10e-9, 0.025) + dip(t, 150e-9, 10e-9, 0.01)
    for vddr in (first, second):
        assert figures(tmp_path, div=clock(t, div_rises()), vddr=vddr)["droop_mv"] == pytest.approx(25.0, abs=0.05)


def test_not_recovered_is_flagged(tmp_path):
    t = time_axis()
    vddr = VDDR - np.clip((t - T_ENABLE) / 200e-9, 0, 1) * 0.1
    wave = write_wave(tmp_path / em.WAVE_FILE, div=clock(t, div_rises()), vddr=vddr)
    got, recovered = em.measure(wave)
    assert not recovered
    assert got["recovery_ns"] > 150


# INPUT

def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        em.measure(str(tmp_path / "absent.txt"))


def test_garbled_line_raises(tmp_path):
    t = time_axis()
    path = write_wave(tmp_path / em.WAVE_FILE, div=clock(t, div_rises()))
    lines = open(path).read().splitlines()
    lines[500] = lines[500].replace(" ", " x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        em.measure(path)


def test_missing_column_raises(tmp_path):
    t = time_axis()
    path = tmp_path / em.WAVE_FILE
    np.savetxt(path, np.column_stack([t, input_diff(t), clock(t, div_rises())]),
               header="time v(inp) v(div)", comments="")
    with pytest.raises(MeasureError):
        em.measure(str(path))


def test_enable_never_rising_raises(tmp_path):
    t = time_axis()
    with pytest.raises(MeasureError):
        figures(tmp_path, div=clock(t, div_rises()), pw_en=np.where(t < T_ENABLE, VDDR, 0.0))


def test_short_record_raises(tmp_path):
    t = time_axis()
    keep = t < 200e-9
    path = tmp_path / em.WAVE_FILE
    vin = input_diff(t[keep])
    np.savetxt(path, np.column_stack([t[keep], 0.6 + vin / 2, 0.6 - vin / 2, clock(t, div_rises())[keep],
                                      np.full(keep.sum(), VDDR), np.where(t[keep] < T_ENABLE, 0.0, VDDR)]),
               header=HEADER, comments="")
    with pytest.raises(MeasureError):
        em.measure(str(path))


def test_main_prints_and_fails(tmp_path):
    t = time_axis()
    write_wave(tmp_path / em.WAVE_FILE, div=clock(t, div_rises()))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "enable_measure.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert done.returncode == 0
    assert "count_error = 0" in done.stdout
    assert "droop_mv = " in done.stdout and "recovery_ns = " in done.stdout
    env["SIGNOFF_DIR"] = str(tmp_path / "empty")
    done = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert done.returncode == 1
