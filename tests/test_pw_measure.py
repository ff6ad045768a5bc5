import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pw_measure as pm  # noqa: E402

PERIOD = 2e-9
EDGE = 40e-12
VDD = 1.08


def square(t, duty, delay=0.0):
    """Trapezoid clock: rising edge centred at delay + k PERIOD, high for duty PERIOD at half swing."""
    phase = np.mod(t - delay, PERIOD)
    high = duty * PERIOD
    v = np.where(phase < high, VDD, 0.0)
    rise = np.abs(phase) < EDGE / 2
    v = np.where(rise, VDD * (0.5 + phase / EDGE), v)
    fall = np.abs(phase - high) < EDGE / 2
    v = np.where(fall, VDD * (0.5 - (phase - high) / EDGE), v)
    rise_wrap = np.abs(phase - PERIOD) < EDGE / 2
    return np.where(rise_wrap, VDD * (0.5 + (phase - PERIOD) / EDGE), v)


def write_wave(path, clk, in_delay_duty=(0.0, 0.5), t_enable=20e-9, t_end=120e-9):
    t = np.arange(0.0, t_end, 2e-12)
    in_v = square(t, in_delay_duty[1])
    clk_v = clk(t)
    en = np.where(t < t_enable, 0.0, VDD)
    supply = np.full_like(t, VDD)
    np.savetxt(path, np.column_stack([t, in_v, clk_v, en, supply, supply]))
    return str(path)


def test_known_duty(tmp_path):
    # clk_adc rises 1.4 ns after in's rising edge and falls 0.3 ns after the next: 45 % high
    path = write_wave(tmp_path / "w.txt", lambda t: square(t, 0.45, delay=-0.6e-9))
    f = pm.measure(path)
    assert f["duty_pct"] == pytest.approx(45.0, abs=0.05)
    assert f["duty_error_pct"] == pytest.approx(5.0, abs=0.05)
    assert f["edge_delay_ps"] == pytest.approx(300.0, abs=1.0)


def test_factor_two_caught(tmp_path):
    path = write_wave(tmp_path / "w.txt", lambda t: square(t, 0.25))
    f = pm.measure(path)
    assert f["duty_error_pct"] == pytest.approx(25.0, abs=0.05)
    assert f["duty_error_pct"] != pytest.approx(12.5, abs=1.0)


def test_sign_both_ways(tmp_path):
    low = pm.measure(write_wave(tmp_path / "a.txt", lambda t: square(t, 0.48)))
    high = pm.measure(write_wave(tmp_path / "b.txt", lambda t: square(t, 0.52)))
    assert low["duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert high["duty_pct"] == pytest.approx(52.0, abs=0.05)
    assert low["duty_error_pct"] == pytest.approx(high["duty_error_pct"], abs=0.05)


def test_swapped_edges_read_from_the_rising_edge(tmp_path):
    # clk_adc high from 1.8 ns to 0.6 ns after in's rising edge; its inverse swaps the edges
    g = pm.measure(write_wave(tmp_path / "v.txt", lambda t: square(t, 0.40, delay=-0.2e-9)))
    assert g["duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert g["edge_delay_ps"] == pytest.approx(600.0, abs=1.0)
    f = pm.measure(write_wave(tmp_path / "w.txt", lambda t: VDD - square(t, 0.40, delay=-0.2e-9)))
    assert f["duty_pct"] == pytest.approx(60.0, abs=0.05)
    assert f["edge_delay_ps"] == pytest.approx(1800.0, abs=1.0)


def test_settle_from_a_drifting_duty(tmp_path):
    # duty 60 % up to 70 ns, 50 % after: settles at the first in-band cycle after 70 ns
    t_switch = 70e-9
    clk = lambda t: np.where(t < t_switch, square(t, 0.60), square(t, 0.50))  # noqa: E731
    f = pm.measure(write_wave(tmp_path / "w.txt", clk))
    assert f["settle_ns"] == pytest.approx(50.0, abs=2.1)


def test_settle_counts_from_the_last_entry_into_the_band(tmp_path):
    # in band from 40 ns, out again (53 %) from 60 to 80 ns, in band after: settled 60 ns after enable
    def clk(t):
        return np.select([t < 40e-9, t < 60e-9, t < 80e-9],
                         [square(t, 0.60), square(t, 0.50), square(t, 0.53)], square(t, 0.50))
    f = pm.measure(write_wave(tmp_path / "w.txt", clk))
    assert f["settle_ns"] == pytest.approx(60.0, abs=2.1)


def test_duty_reads_the_last_cycles_only(tmp_path):
    # 40 % up to 70 ns, then 49 % for the last 25 cycles; a 52 % tail reads the other side
    low = pm.measure(write_wave(tmp_path / "a.txt",
                                lambda t: np.where(t < 70e-9, square(t, 0.40), square(t, 0.49))))
    high = pm.measure(write_wave(tmp_path / "b.txt",
                                 lambda t: np.where(t < 70e-9, square(t, 0.40), square(t, 0.52))))
    assert low["duty_pct"] == pytest.approx(49.0, abs=0.05)
    assert low["duty_error_pct"] == pytest.approx(1.0, abs=0.05)
    assert high["duty_pct"] == pytest.approx(52.0, abs=0.05)
    assert high["duty_error_pct"] == pytest.approx(2.0, abs=0.05)


def test_unsettled_run_is_reported(tmp_path):
    f = pm.measure(write_wave(tmp_path / "w.txt", lambda t: square(t, 0.45)))
    assert "settle_ns" not in f
    assert "not settled" in f["settle_error"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(pm.MeasureError):
        pm.measure(str(tmp_path / "none.txt"))


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 2\nthree four\n")
    with pytest.raises(pm.MeasureError):
        pm.measure(str(path))


def test_wrong_columns_raise(tmp_path):
    path = tmp_path / "w.txt"
    np.savetxt(path, np.zeros((10, 4)))
    with pytest.raises(pm.MeasureError):
        pm.read_wave(str(path))


def test_time_not_increasing_raises(tmp_path):
    path = tmp_path / "w.txt"
    data = np.zeros((5, 6))
    np.savetxt(path, data)
    with pytest.raises(pm.MeasureError):
        pm.read_wave(str(path))


def test_two_falling_edges_in_a_cycle_raise():
    with pytest.raises(pm.MeasureError):
        pm.cycles([0.0, 2e-9], [0.5e-9, 1.0e-9])


def test_crossings_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert pm.crossings(t, v, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert pm.crossings(t, v, 0.5, "fall") == pytest.approx([1.5])
    with pytest.raises(ValueError):
        pm.crossings(t, v, 0.5, "both")


def run_script(folder):
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "pw_measure.py")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)


def test_unsettled_run_prints_duty_and_exits_zero(tmp_path):
    write_wave(tmp_path / pm.WAVE_FILE, lambda t: square(t, 0.45))
    out = run_script(tmp_path)
    assert out.returncode == 0
    lines = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert float(lines["duty_error_pct"]) == pytest.approx(5.0, abs=0.05)
    assert "settle_ns" not in lines
    assert "not settled" in out.stderr


def test_settled_run_prints_settle(tmp_path):
    write_wave(tmp_path / pm.WAVE_FILE, lambda t: square(t, 0.505))
    out = run_script(tmp_path)
    assert out.returncode == 0
    lines = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert float(lines["duty_error_pct"]) == pytest.approx(0.5, abs=0.05)
    assert float(lines["settle_ns"]) == pytest.approx(0.0, abs=2.1)


def test_script_fails_without_waveform(tmp_path):
    out = run_script(tmp_path)
    assert out.returncode != 0
    assert "duty_error_pct" not in out.stdout


def test_script_fails_on_garbled_waveform(tmp_path):
    (tmp_path / pm.WAVE_FILE).write_text("0 1 2 3 4 5\nsix seven\n")
    out = run_script(tmp_path)
    assert out.returncode != 0
    assert "duty_error_pct" not in out.stdout
