import math
import os
import subprocess

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BUILD = os.path.join(ROOT, "build", "model")
MODEL = os.path.join(BUILD, "copwcl_model")
CHECKS = os.path.join(BUILD, "model_checks")
LOGIC = os.path.join(BUILD, "logic_bench")

R, C1, C2 = 3.9e3, 105e-12, 7.5e-12


# PARAMETER FILE
# typed in from the typical corner's block figures: bands 53 MHz apart, band 6 at 4.0 GHz
# near vmid, 558 MHz/V, 148 uA

def tuning_lines():
    points = (0.30, 0.4375, 0.575, 0.7125, 0.85)
    lines = ["tune_vctrl_v = " + " ".join(str(v) for v in points)]
    for band in range(16):
        centre = 4.0e9 + 53e6 * (6 - band)
        lines.append(f"tune_hz_{band} = " + " ".join(f"{centre + 558e6 * (v - 0.557):.6e}" for v in points))
    return lines


def params_text(**changes):
    pump = [0.25 + 0.65 * k / 11 for k in range(12)]
    entries = {
        "corner": "typ_1p20V_27C", "temp_c": "27", "vdd_v": "1.2", "fref_hz": "125e6", "ratio": "32",
        "pump_vctrl_v": " ".join(f"{v:.4f}" for v in pump),
        "pump_up_a": " ".join(["148e-6"] * 12), "pump_dn_a": " ".join(["148e-6"] * 12),
        "pump_leak_a": " ".join(["0"] * 12),
        "pfd_lock_pulse_s": "0.49e-9", "pfd_ref_delay_s": "0.4e-9", "pfd_div_delay_s": "0.4e-9",
        "wide_lead_s": "0.3e-9", "wide_lag_s": "0.3e-9", "wide_ref_delay_s": "1.2e-9",
        "wide_div_delay_s": "1.2e-9",
        "filter_r_ohm": str(R), "filter_c1_f": str(C1), "filter_c2_f": str(C2),
        "vmid_v": "0.575", "preset_tau_s": "20e-9", "div_delay_s": "0.5e-9", "q_delay_s": "0.3e-9",
        "creg_startup_s": "97e-9", "osc_startup_s": "40e-9", "pw_settle_s": "173e-9",
    }
    entries.update(changes)
    lines = [f"{key} = {value}" for key, value in entries.items() if value is not None]
    return "\n".join(lines + tuning_lines()) + "\n"


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(params_text())
    return str(path)


def run(*args, ok=True):
    for binary in (MODEL, CHECKS, LOGIC):
        assert os.access(binary, os.X_OK), f"{binary} missing: run make model"
    result = subprocess.run([str(a) for a in args], capture_output=True, text=True)
    if ok:
        assert result.returncode == 0, result.stderr
    return result


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            try:
                found[name] = float(value)
            except ValueError:
                found[name] = value
    return found


# FILTER STEP

def filter_by_steps(vctrl, nz, current, dt, steps=20000):
    """Fourth-order Runge-Kutta on the two node equations."""
    def slope(state):
        v, z = state
        through_r = (v - z) / R
        return np.array([(current - through_r) / C2, through_r / C1])
    state = np.array([vctrl, nz])
    h = dt / steps
    for _ in range(steps):
        k1 = slope(state)
        k2 = slope(state + 0.5 * h * k1)
        k3 = slope(state + 0.5 * h * k2)
        k4 = slope(state + h * k3)
        state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return state


@pytest.mark.parametrize("current,dt", [(148e-6, 0.49e-9), (-148e-6, 5e-9), (20e-6, 60e-9)])
def test_filter_step_matches_integration(current, dt):
    out = figures(run(CHECKS, "filter", R, C1, C2, 0.55, 0.57, current, dt).stdout)
    vctrl, nz = filter_by_steps(0.55, 0.57, current, dt)
    assert out["vctrl"] == pytest.approx(vctrl, abs=1e-9)
    assert out["nz"] == pytest.approx(nz, abs=1e-9)


def test_filter_step_closed_form():
    # a 148 uA, 0.49 ns pulse from rest lifts vctrl by almost Q / C2 (R C2 = 29 ns) and puts
    # exactly Q on the two capacitors together
    charge = 148e-6 * 0.49e-9
    out = figures(run(CHECKS, "filter", R, C1, C2, 0.5, 0.5, 148e-6, 0.49e-9).stdout)
    assert out["vctrl"] - 0.5 == pytest.approx(charge / C2, rel=0.02)
    assert C2 * (out["vctrl"] - 0.5) + C1 * (out["nz"] - 0.5) == pytest.approx(charge, rel=1e-9)


def test_filter_settles_to_the_resistor_drop():
    # after many time constants the two nodes differ by I R C1 / (C1 + C2)
    out = figures(run(CHECKS, "filter", R, C1, C2, 0.5, 0.5, 100e-6, 2e-6).stdout)
    assert out["vctrl"] - out["nz"] == pytest.approx(100e-6 * R * C1 / (C1 + C2), rel=1e-6)


def filter_by_steps_clamped(vctrl, nz, current, dt, low, high, steps=20000):
    """Euler steps of the pinned model: vctrl held at a rail once reached, C1 charging toward it."""
    h = dt / steps
    for _ in range(steps):
        through_r = (vctrl - nz) / R
        vctrl = min(max(vctrl + h * (current - through_r) / C2, low), high)
        nz = nz + h * through_r / C1
    return vctrl, nz


@pytest.mark.parametrize("vctrl,nz,current,dt", [(1.1, 0.9, 148e-6, 300e-9), (0.1, 0.3, -148e-6, 300e-9),
                                                 (1.15, 0.7, 148e-6, 60e-9)])
def test_filter_stops_at_the_rails(vctrl, nz, current, dt):
    out = figures(run(CHECKS, "filter", R, C1, C2, vctrl, nz, current, dt, 0.0, 1.2).stdout)
    expected_vctrl, expected_nz = filter_by_steps_clamped(vctrl, nz, current, dt, 0.0, 1.2)
    assert out["vctrl"] == (1.2 if current > 0 else 0.0)
    assert out["nz"] == pytest.approx(expected_nz, abs=2e-4)
    free = figures(run(CHECKS, "filter", R, C1, C2, vctrl, nz, current, dt).stdout)
    assert abs(free["vctrl"] - out["vctrl"]) > 0.05


def test_filter_inside_the_rails_is_the_free_step():
    free = figures(run(CHECKS, "filter", R, C1, C2, 0.55, 0.57, 148e-6, 5e-9).stdout)
    clamped = figures(run(CHECKS, "filter", R, C1, C2, 0.55, 0.57, 148e-6, 5e-9, 0.0, 1.2).stdout)
    assert clamped == free


def test_filter_at_a_rail_charges_c1_toward_it():
    # after many R C1 both nodes sit on the rail
    out = figures(run(CHECKS, "filter", R, C1, C2, 1.0, 0.5, 148e-6, 20e-6, 0.0, 1.2).stdout)
    assert out["vctrl"] == 1.2
    assert out["nz"] == pytest.approx(1.2, abs=1e-6)


# LINEAR LOOP

def hand_crossover(icp, kvco, ratio, r, c1, c2):
    """Bisection on |G| computed here, independently of linear.cpp."""
    def gain(f):
        w = 2 * math.pi * f
        z = (1 + 1j * w * r * c1) / (1j * w * (c1 + c2) * (1 + 1j * w * r * c1 * c2 / (c1 + c2)))
        return icp * kvco * z / (1j * w * ratio)
    low, high = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(gain(mid)) > 1 else (low, mid)
    return low, gain(low)


def test_crossover_and_margin_hand_case():
    # with C2 negligible the margin is atan(wc R C1)
    icp, kvco, ratio, r, c1, c2 = 100e-6, 500e6, 32, 10e3, 100e-12, 1e-18
    out = figures(run(CHECKS, "loop", icp, kvco, ratio, r, c1, c2, 125e6, 0).stdout)
    fc, _ = hand_crossover(icp, kvco, ratio, r, c1, c2)
    assert out["crossover_hz"] == pytest.approx(fc, rel=1e-6)
    wc = 2 * math.pi * fc
    assert out["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(wc * r * c1)), abs=1e-3)


def test_margin_loses_the_delay():
    base = (148e-6, 558e6, 32, R, C1, C2, 125e6)
    plain = figures(run(CHECKS, "loop", *base, 0).stdout)
    delayed = figures(run(CHECKS, "loop", *base, 4.49e-9).stdout)
    assert delayed["crossover_hz"] == pytest.approx(plain["crossover_hz"], rel=1e-6)
    lost = 360 * plain["crossover_hz"] * 4.49e-9
    assert plain["phase_margin_deg"] - delayed["phase_margin_deg"] == pytest.approx(lost, abs=1e-3)


# CROSSOVER AT A LOCK POINT
# the pump bench's file: fref, ratio, the lock band's window points, the pump and the filter

GAIN_KEYS = ("fref_hz", "ratio", "pump_vctrl_v", "pump_up_a", "pump_dn_a", "filter_r_ohm", "filter_c1_f",
             "filter_c2_f", "tune_vctrl_v", "tune_hz_6")


def gain_text(tune=None, **changes):
    lines = [line for line in params_text(**changes).splitlines() if line.split(" = ")[0] in GAIN_KEYS]
    if tune is not None:
        lines = [line for line in lines if not line.startswith("tune_hz_6 ")]
        lines.append("tune_hz_6 = " + " ".join(f"{f:.6e}" for f in tune))
    return "\n".join(lines) + "\n"


def crossover(path, vctrl=0.557, band=6, ok=True):
    result = run(MODEL, "crossover", "--params", path, "--band", band, "--vctrl", vctrl, ok=ok)
    return figures(result.stdout).get("crossover_mhz"), result


def test_crossover_reads_the_gain_keys_alone(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(gain_text())
    mhz, _ = crossover(path)
    fc, _ = hand_crossover(148e-6, 558e6, 32, R, C1, C2)
    assert mhz == pytest.approx(fc / 1e6, rel=1e-5)
    assert 1.0 < mhz < 2.2


def test_crossover_follows_the_pump_current(tmp_path):
    # the mean of up and down sets the gain, so 200 and 96 uA count as 148, and half of each
    # moves the crossover as half the current does
    path = tmp_path / "gain.txt"
    path.write_text(gain_text(pump_up_a=" ".join(["200e-6"] * 12), pump_dn_a=" ".join(["96e-6"] * 12)))
    mhz, _ = crossover(path)
    assert mhz == pytest.approx(hand_crossover(148e-6, 558e6, 32, R, C1, C2)[0] / 1e6, rel=1e-5)
    path.write_text(gain_text(pump_up_a=" ".join(["100e-6"] * 12), pump_dn_a=" ".join(["48e-6"] * 12)))
    half, _ = crossover(path)
    assert half == pytest.approx(hand_crossover(74e-6, 558e6, 32, R, C1, C2)[0] / 1e6, rel=1e-5)
    assert half < 0.7 * mhz


def test_crossover_takes_the_curve_slope_at_vctrl(tmp_path):
    # a quadratic table: 558 MHz/V at 0.557 V, 400 MHz/V more for each volt above it
    points = (0.30, 0.4375, 0.575, 0.7125, 0.85)
    path = tmp_path / "gain.txt"
    path.write_text(tune_text(points, [quadratic(v, 558e6, 200e6) for v in points]))
    for vctrl in (0.5, 0.65):
        mhz, _ = crossover(path, vctrl=vctrl)
        kvco = 558e6 + 400e6 * (vctrl - 0.557)
        assert mhz == pytest.approx(hand_crossover(148e-6, kvco, 32, R, C1, C2)[0] / 1e6, rel=1e-5)


# TUNING CURVE

def quadratic(v, slope, half_curvature, centre=0.557):
    return 4.0e9 + slope * (v - centre) + half_curvature * (v - centre) ** 2


def tune_text(points, freqs):
    lines = [line for line in gain_text().splitlines() if not line.startswith(("tune_vctrl_v ", "tune_hz_6 "))]
    lines.append("tune_vctrl_v = " + " ".join(f"{v:.6g}" for v in points))
    lines.append("tune_hz_6 = " + " ".join(f"{f:.12e}" for f in freqs))
    return "\n".join(lines) + "\n"


def tuning(path, vctrls, band=6):
    out = run(CHECKS, "tune", path, band, ",".join(f"{v:.12g}" for v in vctrls)).stdout
    rows = np.array([[float(word) for word in line.split()] for line in out.splitlines()])
    assert rows.shape == (len(vctrls), 3)
    return rows[:, 1], rows[:, 2]


def breakpoint_slopes(path, points, band=6, step=1e-7):
    inside = points[1:-1]
    _, left = tuning(path, [v - step for v in inside], band)
    _, right = tuning(path, [v + step for v in inside], band)
    return left, right


def test_tuning_slope_is_continuous_at_every_breakpoint(tmp_path):
    # the typical fit's table: 530 and 599 MHz/V either side of 0.575 V in band 6
    path = os.path.join(ROOT, "tests", "cases", "params_typ_1p20V_27C.txt")
    points = (0.30, 0.4375, 0.575, 0.7125, 0.85)
    for band in range(16):
        left, right = breakpoint_slopes(path, points, band)
        assert np.all(left > 0)
        assert np.all(np.abs(right / left - 1) < 0.01), (band, left, right)
    _, kvco = tuning(path, [0.575], 6)
    assert 530e6 < kvco[0] < 599e6


def test_tuning_slope_is_continuous_at_a_kink(tmp_path):
    # 400 MHz/V below 0.575 V and 800 MHz/V above it
    points = (0.30, 0.4375, 0.575, 0.7125, 0.85)
    path = tmp_path / "gain.txt"
    path.write_text(tune_text(points, [4.0e9 + (400e6 if v < 0.575 else 800e6) * (v - 0.575) for v in points]))
    left, right = breakpoint_slopes(path, points)
    assert np.all(np.abs(right / left - 1) < 0.01)
    _, kvco = tuning(path, [0.575])
    assert kvco[0] == pytest.approx(600e6, rel=1e-6)
    # monotone between the points
    freqs, slopes = tuning(path, list(np.linspace(0.30, 0.85, 221)))
    assert np.all(np.diff(freqs) > 0) and np.all(slopes > 0)


@pytest.mark.parametrize("points", [(0.30, 0.4375, 0.575, 0.7125, 0.85), (0.40, 0.425, 0.5, 0.62, 0.65, 0.75)])
def test_tuning_of_a_quadratic_table_is_that_quadratic(tmp_path, points):
    path = tmp_path / "gain.txt"
    path.write_text(tune_text(points, [quadratic(v, 558e6, -250e6) for v in points]))
    vctrls = list(np.linspace(points[0], points[-1], 37))
    freqs, slopes = tuning(path, vctrls)
    for v, f, k in zip(vctrls, freqs, slopes):
        assert f == pytest.approx(quadratic(v, 558e6, -250e6), abs=1.0)
        assert k == pytest.approx(558e6 - 500e6 * (v - 0.557), rel=1e-6)


def test_tuning_passes_through_the_points(tmp_path):
    path = os.path.join(ROOT, "tests", "cases", "params_slow_1p14V_125C.txt")
    points = (0.30, 0.4375, 0.575, 0.7125, 0.85)
    table = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("tune_hz_"):
                key, values = line.split(" = ")
                table[int(key[len("tune_hz_"):])] = [float(word) for word in values.split()]
    for band in (0, 6, 15):
        freqs, _ = tuning(path, points, band)
        assert freqs == pytest.approx(table[band], abs=1.0)


def test_tuning_slope_is_the_frequency_derivative(tmp_path):
    path = os.path.join(ROOT, "tests", "cases", "params_fast_1p26V_m40C.txt")
    vctrls = [0.33, 0.45, 0.575, 0.60, 0.80]
    step = 1e-6
    above, _ = tuning(path, [v + step for v in vctrls])
    below, _ = tuning(path, [v - step for v in vctrls])
    _, slopes = tuning(path, vctrls)
    assert (above - below) / (2 * step) == pytest.approx(slopes, rel=1e-4)


def test_tuning_is_held_beyond_the_ends(tmp_path):
    points = (0.30, 0.4375, 0.575, 0.7125, 0.85)
    path = tmp_path / "gain.txt"
    freqs = [quadratic(v, 558e6, 200e6) for v in points]
    path.write_text(tune_text(points, freqs))
    held, slopes = tuning(path, [0.2, 0.3, 0.85, 0.95])
    assert held == pytest.approx([freqs[0], freqs[0], freqs[-1], freqs[-1]], abs=1.0)
    assert slopes[0] == pytest.approx(558e6 + 400e6 * (0.30 - 0.557), rel=1e-6)
    assert slopes[3] == pytest.approx(558e6 + 400e6 * (0.85 - 0.557), rel=1e-6)


@pytest.mark.parametrize("changes,message", [
    ({"filter_c2_f": None}, "missing key filter_c2_f"),
    ({"pump_dn_a": None}, "missing key pump_dn_a"),
    ({"filter_r_ohm": "3.9k"}, "not a number"),
    ({"pump_up_a": "148e-6 148e-6"}, "differ in length"),
    ({"ratio": "16"}, "far from 4 GHz"),
])
def test_crossover_fails_on_a_bad_file(tmp_path, changes, message):
    path = tmp_path / "gain.txt"
    path.write_text(gain_text(**changes))
    mhz, result = crossover(path, ok=False)
    assert result.returncode != 0 and message in result.stderr
    assert mhz is None


def test_crossover_fails_without_its_band(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(gain_text())
    mhz, result = crossover(path, band=5, ok=False)
    assert result.returncode != 0 and "tune_hz_5" in result.stderr and mhz is None


@pytest.mark.parametrize("vctrl", [0.29, 0.86, "low"])
def test_crossover_fails_off_the_table(tmp_path, vctrl):
    path = tmp_path / "gain.txt"
    path.write_text(gain_text())
    mhz, result = crossover(path, vctrl=vctrl, ok=False)
    assert result.returncode != 0 and mhz is None


def test_crossover_fails_on_a_missing_file(tmp_path):
    assert crossover(tmp_path / "none.txt", ok=False)[1].returncode != 0


# PHASE-ERROR SIGN

def test_phase_errors_divider_late_is_positive():
    out = run(CHECKS, "errors", "0,8e-9", "1e-10,8.1e-9", 8e-9).stdout.split()
    assert [float(x) for x in out] == pytest.approx([1e-10, 1e-10])


def test_phase_errors_swapped_edges_change_sign():
    out = run(CHECKS, "errors", "1e-10,8.1e-9", "0,8e-9", 8e-9).stdout.split()
    assert [float(x) for x in out] == pytest.approx([-1e-10, -1e-10])


def test_phase_errors_missing_divider_edge_fails():
    assert run(CHECKS, "errors", "0,8e-9,16e-9", "1e-10,8.1e-9", 8e-9, ok=False).returncode != 0


def step(params, error_ps, cycles, tmp_path, vctrl=0.557):
    out = tmp_path / "step.txt"
    printed = figures(run(MODEL, "step", "--params", params, "--band", 6, "--vctrl", vctrl, "--nz", vctrl,
                          "--error-ps", error_ps, "--cycles", cycles, "--out", out).stdout)
    rows = np.loadtxt(out)
    assert rows.shape == (cycles, 4)
    return printed, rows


@pytest.mark.parametrize("sign", [1, -1])
def test_step_sign(params, tmp_path, sign):
    # divider late: up pulses raise vctrl and the error shrinks; early: the reverse
    printed, rows = step(params, sign * 300, 8, tmp_path)
    assert printed["first_error_ps"] == pytest.approx(sign * 300, abs=0.01)
    assert sign * (rows[4, 2] - rows[0, 2]) > 0.005
    assert sign * (rows[7, 1] - rows[0, 1]) < -20


@pytest.mark.parametrize("error_ps", [1000.0, -1500.0])
def test_step_starts_at_the_asked_error_off_lock(params, tmp_path, error_ps):
    # the first pump pulse starts 0.4 ns after the earlier edge and moves the oscillator before
    # the first divider edge, so that edge must be searched for
    printed, rows = step(params, error_ps, 4, tmp_path, vctrl=0.62)
    assert printed["first_error_ps"] == pytest.approx(error_ps, abs=0.01)
    assert rows[0, 1] == pytest.approx(error_ps, abs=0.01)


def lean_text(band):
    skipped = ("wide_lead_s", "wide_lag_s", "wide_ref_delay_s", "wide_div_delay_s", "q_delay_s",
               "creg_startup_s", "osc_startup_s", "pw_settle_s", "preset_tau_s")
    lines = [line for line in params_text().splitlines()
             if line.split(" = ")[0] not in skipped
             and not (line.startswith("tune_hz_") and not line.startswith(f"tune_hz_{band} "))]
    return "\n".join(lines) + "\n"


def test_step_reads_a_file_with_its_band_alone(tmp_path):
    path = tmp_path / "lean.txt"
    path.write_text(lean_text(6))
    printed, _ = step(str(path), 300, 4, tmp_path)
    assert printed["first_error_ps"] == pytest.approx(300, abs=0.01)


def test_step_fails_without_its_band(tmp_path):
    path = tmp_path / "lean.txt"
    path.write_text(lean_text(5))
    result = run(MODEL, "step", "--params", path, "--band", 6, "--vctrl", 0.557, "--nz", 0.557,
                 "--error-ps", 300, "--cycles", 4, ok=False)
    assert result.returncode != 0 and "tune_hz_6" in result.stderr


def test_step_settles_from_300_ps(params, tmp_path):
    _, rows = step(params, 300, 400, tmp_path)
    errors = rows[:, 1]
    assert abs(errors[-1]) < 2
    assert np.max(np.abs(errors[-64:])) < 3
    # about 1.3 MHz: well inside 2 us, not within the first 0.4 us
    assert np.max(np.abs(errors[250:])) < 10
    assert np.max(np.abs(errors[:50])) > 100


def test_step_rejects_error_beyond_half_period(params, tmp_path):
    result = run(MODEL, "step", "--params", params, "--band", 6, "--vctrl", 0.55, "--nz", 0.55,
                 "--error-ps", 4500, "--cycles", 10, ok=False)
    assert result.returncode != 0


# PARAMETER READER

def test_params_read(params):
    out = run(CHECKS, "params", params).stdout
    assert "corner = typ_1p20V_27C" in out
    assert figures(out)["kvco_6"] == pytest.approx(558e6, rel=1e-6)


@pytest.mark.parametrize("changes,message", [
    ({"filter_c1_f": None}, "missing key filter_c1_f"),
    ({"filter_r_ohm": "3.9k"}, "not a number"),
    ({"pump_up_a": "148e-6 148e-6"}, "differ in length"),
    ({"wide_lag_s": "-1e-9"}, "must be positive"),
    ({"vmid_v": ""}, "no value"),
])
def test_params_reader_fails(tmp_path, changes, message):
    path = tmp_path / "bad.txt"
    path.write_text(params_text(**changes))
    result = run(CHECKS, "params", path, ok=False)
    assert result.returncode != 0
    assert message in result.stderr


def test_params_reader_fails_on_repeated_key(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(params_text() + "vmid_v = 0.6\n")
    result = run(CHECKS, "params", path, ok=False)
    assert result.returncode != 0 and "given twice" in result.stderr


def test_params_reader_fails_on_missing_file(tmp_path):
    assert run(CHECKS, "params", tmp_path / "none.txt", ok=False).returncode != 0


# WIDE FLAG SAMPLING

def wide_timing(tmp_path, apart_s, ref_delay, div_delay):
    path = tmp_path / "wide.txt"
    path.write_text(params_text(wide_ref_delay_s=f"{ref_delay:.4e}", wide_div_delay_s=f"{div_delay:.4e}"))
    return figures(run(CHECKS, "wide", path, apart_s).stdout)


@pytest.mark.parametrize("ref_delay,div_delay", [(1.2e-9, 1.6e-9), (1.6e-9, 1.2e-9)])
def test_wide_is_sampled_after_its_own_edge(tmp_path, ref_delay, div_delay):
    # div late: the up side is wide, sampled after ref; div early: the dn side, sampled after div
    late = wide_timing(tmp_path, 1e-9, ref_delay, div_delay)
    assert late["div_s"] - late["ref_s"] == pytest.approx(1e-9, abs=20e-12)
    assert late["wide_s"] - late["ref_s"] == pytest.approx(ref_delay, abs=1e-12)
    early = wide_timing(tmp_path, -1e-9, ref_delay, div_delay)
    assert early["ref_s"] - early["div_s"] == pytest.approx(1e-9, abs=20e-12)
    assert early["wide_s"] - early["div_s"] == pytest.approx(div_delay, abs=1e-12)


@pytest.mark.parametrize("apart_s", [1e-9, -1e-9])
def test_wide_moves_with_its_own_delay_alone(tmp_path, apart_s):
    equal = wide_timing(tmp_path, apart_s, 1.4e-9, 1.4e-9)["wide_s"]
    ref_later = wide_timing(tmp_path, apart_s, 1.6e-9, 1.2e-9)["wide_s"]
    div_later = wide_timing(tmp_path, apart_s, 1.2e-9, 1.6e-9)["wide_s"]
    if apart_s > 0:
        assert ref_later - equal == pytest.approx(0.2e-9, abs=1e-12)
        assert div_later - equal == pytest.approx(-0.2e-9, abs=1e-12)
    else:
        assert ref_later - equal == pytest.approx(-0.2e-9, abs=1e-12)
        assert div_later - equal == pytest.approx(0.2e-9, abs=1e-12)


def test_wide_stays_low_inside_the_window(tmp_path):
    assert wide_timing(tmp_path, 0.1e-9, 1.2e-9, 1.6e-9)["wide_s"] == math.inf


def test_wide_delays_must_both_be_given(tmp_path):
    for key in ("wide_ref_delay_s", "wide_div_delay_s"):
        path = tmp_path / "bad.txt"
        path.write_text(params_text(**{key: None}))
        result = run(CHECKS, "params", path, ok=False)
        assert result.returncode != 0 and f"missing key {key}" in result.stderr


# COLD START

def test_coldstart_locks_on_the_nearest_band(params):
    out = figures(run(MODEL, "coldstart", "--params", params).stdout)
    assert out["lock_band"] == 6
    assert out["vctrl_lock_v"] == pytest.approx(0.557, abs=0.02)
    assert 3 < out["coldstart_us"] < 20
    for name in ("bandwidth_mhz", "phase_margin_deg", "bandwidth_low_mhz", "phase_margin_low_deg",
                 "bandwidth_high_mhz", "phase_margin_high_deg"):
        assert name in out


def test_coldstart_fails_without_a_band_near_4_ghz(tmp_path):
    path = tmp_path / "low.txt"
    text = params_text()
    scaled = []
    for line in text.splitlines():
        if line.startswith("tune_hz_"):
            name, values = line.split(" = ")
            line = name + " = " + " ".join(f"{0.9 * float(v):.6e}" for v in values.split())
        scaled.append(line)
    path.write_text("\n".join(scaled) + "\n")
    result = run(MODEL, "coldstart", "--params", path, ok=False)
    assert result.returncode != 0 and "cal_fail 1" in result.stderr


# LOGIC BENCH

def case_file(tmp_path, params, name, lines):
    path = tmp_path / f"{name}.case"
    path.write_text("\n".join([f"params = {os.path.basename(params)}"] + lines) + "\n")
    return str(path)


def test_logic_bench_counts_a_miss(tmp_path, params):
    # a cold start can't lock within 1 us: the case runs and is a miss, not an error
    good = case_file(tmp_path, params, "quick", ["scenario = coldstart", "limit_us = 20"])
    short = case_file(tmp_path, params, "short", ["scenario = coldstart", "limit_us = 1"])
    out = run(LOGIC, good, short).stdout
    assert "case quick: pass" in out
    assert "case short: miss" in out
    assert figures(out)["failures"] == 1 and figures(out)["cases"] == 2


@pytest.mark.parametrize("lines", [
    ["scenario = coldstart"],
    ["scenario = coldstart", "limit_us = 20", "colour = red"],
    ["scenario = coldstart", "limit_us = twenty"],
    ["scenario = warmstart", "limit_us = 20"],
    ["scenario coldstart", "limit_us = 20"],
])
def test_logic_bench_refuses_a_garbled_case(tmp_path, params, lines):
    result = run(LOGIC, case_file(tmp_path, params, "bad", lines), ok=False)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_logic_bench_script_fails_without_cases(tmp_path):
    script = os.path.join(ROOT, "scripts", "logic_bench.py")
    result = subprocess.run(["python3", script, "--cases", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "no case files" in result.stderr


def test_logic_bench_script_fails_without_binary(tmp_path, params):
    case_file(tmp_path, params, "quick", ["scenario = coldstart", "limit_us = 20"])
    script = os.path.join(ROOT, "scripts", "logic_bench.py")
    result = subprocess.run(["python3", script, "--cases", str(tmp_path), "--binary", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
