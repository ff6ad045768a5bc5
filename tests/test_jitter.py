import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import jitter  # noqa: E402
from jitter import JitterError  # noqa: E402
from measure import MeasureError  # noqa: E402

FOSC = 4.0e9
PERIOD = 1 / FOSC
QMAX = 0.6e-12


def known_isf(x):
    return 0.8 * np.sin(x) + 0.15 * np.cos(x) + 0.1 * np.cos(2 * x) + 0.05


def phase_records(gamma, sign=1.0, stop=None):
    """Rising and falling crossings of a reference and a kicked oscillator with known phase steps."""
    centres, charges = jitter.kick_centres(PERIOD)
    stop = stop or centres[-1] + jitter.KICK_SPACING
    count = int(stop / PERIOD) + 2
    ref_rises = np.arange(count) * PERIOD
    steps = sign * gamma(2 * math.pi * (centres % PERIOD) / PERIOD) * charges / QMAX
    phase = np.zeros(count)
    for centre, step in zip(centres, steps):
        phase[ref_rises > centre] += step
    kicked_rises = ref_rises - phase / (2 * math.pi * FOSC)
    ref_falls = ref_rises + PERIOD / 2
    phase_falls = np.zeros(count)
    for centre, step in zip(centres, steps):
        phase_falls[ref_falls > centre] += step
    kicked_falls = ref_falls - phase_falls / (2 * math.pi * FOSC)
    return [ref_rises, ref_falls], [kicked_rises, kicked_falls], centres, charges, stop


# IMPULSE SENSITIVITY

def test_isf_recovers_known_gamma():
    ref, kicked, centres, charges, stop = phase_records(known_isf)
    x, h, baseline = jitter.isf_samples(ref, kicked, centres, charges, PERIOD, stop)
    assert baseline == pytest.approx(0.0, abs=1e-12)
    assert np.allclose(h * QMAX, known_isf(x), atol=1e-6)
    coefficients = jitter.fit_isf(x[:-1], h[:-1])
    grid = np.linspace(0, 2 * math.pi, 50)
    assert np.allclose(jitter.isf_value(coefficients, grid) * QMAX, known_isf(grid), atol=1e-6)


def test_isf_double_kick_reads_the_same_sensitivity():
    ref, kicked, centres, charges, stop = phase_records(known_isf)
    x, h, _ = jitter.isf_samples(ref, kicked, centres, charges, PERIOD, stop)
    coefficients = jitter.fit_isf(x[:-1], h[:-1])
    assert charges[-1] == 2 * charges[0]
    assert h[-1] / jitter.isf_value(coefficients, x[-1])[0] == pytest.approx(1.0, abs=1e-6)


def test_isf_catches_factor_two_and_sign():
    ref, kicked, centres, charges, stop = phase_records(lambda x: 2 * known_isf(x))
    x, h, _ = jitter.isf_samples(ref, kicked, centres, charges, PERIOD, stop)
    assert np.allclose(h * QMAX, 2 * known_isf(x), atol=1e-6)
    assert not np.allclose(h * QMAX, known_isf(x), atol=0.05)
    ref, kicked, centres, charges, stop = phase_records(known_isf, sign=-1.0)
    x, h, _ = jitter.isf_samples(ref, kicked, centres, charges, PERIOD, stop)
    assert np.allclose(h * QMAX, -known_isf(x), atol=1e-6)


def test_isf_later_crossing_is_a_phase_lag():
    ref = np.arange(10) * PERIOD
    assert jitter.phase_shift(ref, ref + 1e-12, 0, 10 * PERIOD, PERIOD) < 0
    assert jitter.phase_shift(ref, ref - 1e-12, 0, 10 * PERIOD, PERIOD) == pytest.approx(
        2 * math.pi * 1e-12 / PERIOD)


def test_isf_slip_and_empty_window_fail():
    ref = np.arange(10) * PERIOD
    with pytest.raises(MeasureError):
        jitter.phase_shift(ref, ref + PERIOD / 3, 0, 10 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        jitter.phase_shift(ref, ref, 20 * PERIOD, 30 * PERIOD, PERIOD)


def test_kick_pwl_keeps_breakpoints_at_zero_current():
    centres, charges = jitter.kick_centres(PERIOD)
    on = jitter.kick_pwl(centres, charges, 1.0).split()
    off = jitter.kick_pwl(centres, charges, 0.0).split()
    assert on[0::2] == off[0::2]
    assert all(float(value) == 0 for value in off[1::2])
    values = [float(value) for value in on[1::2]]
    assert 0.5 * max(values) * jitter.KICK_WIDTH == pytest.approx(2 * jitter.KICK_CHARGE)


# HAJIMIRI'S FORMULA

def test_oscillator_psd_white_noise():
    x = 2 * math.pi * np.arange(16) / 16
    h = known_isf(x) / QMAX
    freq = np.logspace(3, 10, 71)
    spectra = np.full((16, len(freq)), 1e-22)
    psd, white = jitter.oscillator_psd(freq, FOSC, {"outp": (h, spectra)})
    expected = np.mean(h ** 2) * 1e-22 / (2 * math.pi * 1e6) ** 2
    assert jitter.log_interp(1e6, freq, psd) == pytest.approx(expected, rel=1e-6)
    doubled, _ = jitter.oscillator_psd(freq, FOSC, {"outp": (h, 2 * spectra)})
    assert jitter.log_interp(1e6, freq, doubled) == pytest.approx(2 * expected, rel=1e-6)


# INTEGRATION

def gains(icp=148e-6):
    return {"icp_a": icp, "kvco_hz_per_v": 558e6, "ratio": 32.0, "r_ohm": 3.9e3, "c1_f": 105e-12,
            "c2_f": 7.5e-12, "fref_hz": 125e6, "delay_s": 4e-9}


def test_white_edge_noise_integrates_to_known_jitter():
    freq = np.logspace(3, 8, 51)
    level = 1e-36  # s^2/Hz
    total, shares = jitter.integrated_jitter(gains(), [("path", "edge", np.full(51, level))], freq, 10e3, 50e6)
    assert total == pytest.approx(math.sqrt(level * (50e6 - 10e3)), rel=1e-6)
    four, _ = jitter.integrated_jitter(gains(), [("path", "edge", np.full(51, 4 * level))], freq, 10e3, 50e6)
    assert four == pytest.approx(2 * total, rel=1e-6)


def test_white_oscillator_phase_without_loop():
    freq = np.logspace(3, 8, 51)
    level = 1e-14  # rad^2/Hz at 4 GHz
    total, _ = jitter.integrated_jitter(gains(icp=0.0), [("vco", "osc", np.full(51, level))], freq, 10e3, 50e6)
    assert total == pytest.approx(math.sqrt(level * (50e6 - 10e3)) / (2 * math.pi * 4e9), rel=1e-6)


def test_loop_shapes_the_two_sides_oppositely():
    freq = np.logspace(3, 8, 51)
    flat = np.full(51, 1e-14)
    osc = jitter.edge_psd("osc", flat, freq, gains())
    ref = jitter.edge_psd("ref", flat, freq, gains())
    assert osc[0] < osc[-1] and ref[0] > ref[-1]
    assert ref[0] == pytest.approx(32 ** 2 * flat[0] / (2 * math.pi * 4e9) ** 2, rel=1e-3)


def test_band_outside_grid_fails():
    with pytest.raises(JitterError):
        jitter.integrate(np.logspace(5, 8, 10), np.ones(10), 10e3, 50e6)


# NOISE FILE

def write_file(path, level=1e-36):
    freq = np.logspace(3, 8, 51)
    jitter.write_noise_file(str(path), "typ_1p20V_27C", freq,
                            [("path", "edge", np.full(51, level)), ("vco", "osc", np.full(51, 1e-14))],
                            {"osc_pn_1mhz_dbc": -110.0})
    return path


def test_noise_file_round_trip(tmp_path):
    corner, freq, sources = jitter.read_noise_file(str(write_file(tmp_path / "noise.txt")))
    assert corner == "typ_1p20V_27C" and len(freq) == 51
    assert [(name, entry) for name, entry, _ in sources] == [("path", "edge"), ("vco", "osc")]


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("source path edge", "source path nowhere"),
    lambda text: text.replace("1.000000e-36", "1.0e-3x", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("frequency_hz")),
    lambda text: text.replace("source vco osc 1.000000e-14", "source vco osc", 1),
    lambda text: text + "stray line\n",
    lambda text: "",
])
def test_garbled_noise_file_fails(tmp_path, damage):
    path = write_file(tmp_path / "noise.txt")
    path.write_text(damage(path.read_text()))
    with pytest.raises(JitterError):
        jitter.read_noise_file(str(path))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter.read_noise_file(str(tmp_path / "none.txt"))


def test_unfilled_template_field_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("title\nr1 a 0 @VALUE@\n")
    monkeypatch.setattr(jitter, "BENCHES", str(tmp_path))
    assert "r1 a 0 1k" in jitter.fill("deck.sp", {"VALUE": "1k"})
    with pytest.raises(JitterError):
        jitter.fill("deck.sp", {})


# THE MODEL'S ARITHMETIC

DRIVER = r"""
#include <cstdio>
#include <exception>
#include "jitter.h"
int main(int argc, char** argv) {
    copwcl::LoopGains loop;
    loop.icp_a = 148e-6; loop.kvco_hz_per_v = 558e6; loop.ratio = 32; loop.r_ohm = 3.9e3;
    loop.c1_f = 105e-12; loop.c2_f = 7.5e-12; loop.fref_hz = 125e6; loop.delay_s = 4e-9;
    try {
        copwcl::JitterResult result = copwcl::integrated_jitter(loop, argv[1], 10e3, 50e6);
        std::printf("total_fs = %.9g\n", result.total_fs);
        for (const auto& share : result.shares_fs) std::printf("%s = %.9g\n", share.first.c_str(), share.second);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 1;
    }
    return 0;
}
"""


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    compiler = shutil.which("g++")
    if compiler is None:
        pytest.fail("g++ not found: the model's jitter arithmetic can't be tested")
    folder = tmp_path_factory.mktemp("driver")
    (folder / "driver.cpp").write_text(DRIVER)
    model = os.path.join(ROOT, "model")
    subprocess.run([compiler, "-std=c++17", "-O1", "-I", model, str(folder / "driver.cpp"),
                    os.path.join(model, "jitter.cpp"), os.path.join(model, "linear.cpp"),
                    "-o", str(folder / "driver")], check=True)
    return str(folder / "driver")


def run_driver(driver, path):
    result = subprocess.run([driver, str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_model_matches_known_white_jitter(driver, tmp_path):
    code, figures = run_driver(driver, write_file(tmp_path / "noise.txt"))
    assert code == 0
    assert figures["path"] == pytest.approx(math.sqrt(1e-36 * (50e6 - 10e3)) * 1e15, rel=1e-6)
    code, four = run_driver(driver, write_file(tmp_path / "four.txt", level=4e-36))
    assert four["path"] == pytest.approx(2 * figures["path"], rel=1e-6)


def test_model_matches_python(driver, tmp_path):
    path = tmp_path / "noise.txt"
    freq = np.logspace(3, 8, 101)
    sources = [("vco", "osc", 1e-4 / freq ** 2 + 1e-15), ("lf", "vctrl", np.full(101, 6e-17)),
               ("cp", "cp", np.full(101, 1e-24)), ("refbuf", "ref", np.full(101, 1e-16)),
               ("creg", "edge", 1e-34 / freq)]
    jitter.write_noise_file(str(path), "typ_1p20V_27C", freq, sources, {})
    code, figures = run_driver(driver, path)
    assert code == 0
    _, freq, stored = jitter.read_noise_file(str(path))
    total, shares = jitter.integrated_jitter(gains(), stored, freq, 10e3, 50e6)
    assert figures["total_fs"] == pytest.approx(total * 1e15, rel=1e-6)
    for name, value in shares:
        assert figures[name] == pytest.approx(value * 1e15, rel=1e-6)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("source path edge", "source path nowhere"),
    lambda text: text.replace("1.000000e-36", "1.0e-3x", 1),
    lambda text: text + "stray line\n",
    lambda text: "",
])
def test_model_rejects_garbled_file(driver, tmp_path, damage):
    path = write_file(tmp_path / "noise.txt")
    path.write_text(damage(path.read_text()))
    code, _ = run_driver(driver, path)
    assert code != 0


def test_model_rejects_missing_file(driver, tmp_path):
    code, _ = run_driver(driver, tmp_path / "none.txt")
    assert code != 0


# EDGE NOISE

def test_edge_variance_known_answer():
    # 1e-22 A^2/Hz for 1.25 x 20 ps into 1 mA: (1e-22 x 25e-12 / 2) / 1e-6
    assert jitter.edge_variance(1e-22, 20e-12, 1e-3) == pytest.approx(1.25e-27)
    assert jitter.edge_variance(1e-22, 20e-12, -1e-3) == pytest.approx(1.25e-27)
    assert jitter.edge_variance(1e-22, 20e-12, 2e-3) == pytest.approx(1.25e-27 / 4)
    with pytest.raises(MeasureError):
        jitter.edge_variance(1e-22, 0.0, 1e-3)


# HELD STAGES

def ramp(edges, stop=6e-9, step=1e-12, low=0.0, high=1.0):
    """A node that steps between low and high along linear ramps, each (start, duration, edge)."""
    time = np.arange(0, stop, step)
    wave = np.full(len(time), low if edges[0][2] == "rise" else high)
    for start, duration, edge in edges:
        share = np.clip((time - start) / duration, 0, 1)
        target = share if edge == "rise" else 1 - share
        wave = np.where(time >= start, low + (high - low) * target, wave)
    return time, wave


def test_edge_timing_known_ramp():
    # 100 ps from 0.2 to 1.0 V: 10 % at 10 ps, 50 % at 50 ps
    time, wave = ramp([(1e-9, 100e-12, "rise")], low=0.2)
    t50, rise, low, high = jitter.edge_timing(time, wave, "rise", 1.5e-9)
    assert t50 == pytest.approx(1.05e-9, abs=0.1e-12)
    assert rise == pytest.approx(40e-12, abs=0.1e-12)
    assert (low, high) == (pytest.approx(0.2), pytest.approx(1.0))
    time, wave = ramp([(1e-9, 200e-12, "fall")])
    t50, rise, _, _ = jitter.edge_timing(time, wave, "fall", 1.5e-9)
    assert t50 == pytest.approx(1.1e-9, abs=0.1e-12)
    assert rise == pytest.approx(80e-12, abs=0.1e-12)


def test_edge_timing_takes_the_last_edge_in_both_orders():
    for first, second in ((100e-12, 200e-12), (200e-12, 100e-12)):
        time, wave = ramp([(1e-9, first, "rise"), (1.5e-9, 50e-12, "fall"), (2e-9, second, "rise")])
        _, rise, _, _ = jitter.edge_timing(time, wave, "rise", 2.4e-9)
        assert rise == pytest.approx(0.4 * second, abs=0.1e-12)
        _, rise, _, _ = jitter.edge_timing(time, wave, "rise", 1.45e-9)
        assert rise == pytest.approx(0.4 * first, abs=0.1e-12)


def test_edge_timing_wrong_edge_or_no_swing_fails():
    time, wave = ramp([(1e-9, 100e-12, "rise")])
    with pytest.raises(MeasureError):
        jitter.edge_timing(time, wave, "fall", 1.5e-9)
    with pytest.raises(MeasureError):
        jitter.edge_timing(time, np.full(len(time), 0.6), "rise", 1.5e-9)
    with pytest.raises(MeasureError):
        jitter.edge_timing(time, wave, "rise", 0.5e-9)


def test_chain_timing_walks_back_from_the_last_stage():
    # input rises at 1 and 3 ns; the output falls 30 ps after each, crossing mid-swing before the input does
    time, first = ramp([(1e-9, 200e-12, "rise"), (2e-9, 50e-12, "fall"), (3e-9, 200e-12, "rise")])
    _, second = ramp([(1.03e-9, 40e-12, "fall"), (2.03e-9, 40e-12, "rise"), (3.03e-9, 40e-12, "fall")])
    waves = {"v(a)": first, "v(b)": second}
    found = jitter.chain_timing(time, waves, [("v(a)", "rise"), ("v(b)", "fall")], 3.5e-9)
    assert found[1][0] == pytest.approx(3.05e-9, abs=0.1e-12)
    assert found[0][0] == pytest.approx(3.1e-9, abs=0.1e-12)
    assert found[0][1] == pytest.approx(80e-12, abs=0.1e-12)
    found = jitter.chain_timing(time, waves, [("v(a)", "rise"), ("v(b)", "fall")], 2.5e-9)
    assert found[1][0] == pytest.approx(1.05e-9, abs=0.1e-12)
    with pytest.raises(MeasureError):
        jitter.chain_timing(time, waves, [("v(c)", "rise"), ("v(b)", "fall")], 3.5e-9)


def test_crossing_slope_sign_and_size():
    time, wave = ramp([(1e-9, 50e-12, "rise"), (2e-9, 100e-12, "fall")])
    assert jitter.crossing_slope(time, wave, 1.025e-9) == pytest.approx(2e10, rel=1e-6)
    assert jitter.crossing_slope(time, wave, 2.05e-9) == pytest.approx(-1e10, rel=1e-6)
    with pytest.raises(MeasureError):
        jitter.crossing_slope(time, wave, 7e-9)


def test_cml_edge_variance_known_answer():
    # 1 mV over 10 mV/ps is 100 fs
    assert jitter.cml_edge_variance(1e-3, 1e10) == pytest.approx(1e-26)
    assert jitter.cml_edge_variance(2e-3, -1e10) == pytest.approx(4e-26)
    with pytest.raises(MeasureError):
        jitter.cml_edge_variance(1e-3, 0.0)


def test_integrated_noise_of_a_flat_spectrum():
    freq = np.logspace(3, 10, 71)
    assert jitter.integrated_noise(freq, np.full(71, 1e-16)) == pytest.approx(math.sqrt(1e-16 * (1e10 - 1e3)))
    assert jitter.integrated_noise(freq, np.full(71, 4e-16)) == pytest.approx(2 * math.sqrt(1e-16 * (1e10 - 1e3)))


def test_white_psd_holds_the_variance_up_to_half_the_rate():
    psd = jitter.white_psd(1e-26, 500e6)
    assert psd * 250e6 == pytest.approx(1e-26)
    freq = np.logspace(3, 8, 51)
    total, _ = jitter.integrated_jitter(gains(), [("path", "edge", np.full(51, psd))], freq, 10e3, 50e6)
    assert total ** 2 == pytest.approx(1e-26 * (50e6 - 10e3) / 250e6, rel=1e-6)
    with pytest.raises(JitterError):
        jitter.white_psd(1e-26, 0.0)


NETLIST = """\
* test cells
.subckt inv in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u $ pull-down
xmp out in vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
xr out vss vss rppd w=1u l=2u
.ends
.subckt stack clk s2 out vddr vss
xmn_clk out clk mid vss sg13_lv_nmos w=2u l=0.13u
xmn_s mid s2 vss vss sg13_lv_nmos w=2u l=0.13u
.ends
"""


def test_subckt_devices_reads_one_cell():
    devices = jitter.subckt_devices(NETLIST, "INV")
    assert sorted(devices) == ["xmn", "xmp", "xr"]
    assert devices["xmp"].endswith("l=0.13u") and "$" not in devices["xmn"]
    with pytest.raises(JitterError):
        jitter.subckt_devices(NETLIST, "nand")


def test_held_stage_maps_every_node():
    stage = jitter.Stage("p_out", "v(out)", "stack", ("xmn_clk", "xmn_s"), "out", "fall",
                         {"clk": "high", "s2": ("max", "v(s2)")})
    lines, current, noise = jitter.held_stage(NETLIST, stage, "vddr", {"swing": (0.0, 1.0), "s2": 0.97}, "dec 10 1e3 1e10")
    text = "\n".join(lines)
    assert "xp_out_xmn_clk h_p_out vddr n_p_out_mid 0 sg13_lv_nmos" in text
    assert "xp_out_xmn_s n_p_out_mid f_p_out_s2 0 0 sg13_lv_nmos" in text
    assert "vf_p_out_s2 f_p_out_s2 0 dc 0.9700" in text
    assert "vh_p_out h_p_out 0 dc 0.5000" in text
    assert "i(vh_p_out)" in current[0] and noise == ["noise v(s_p_out) vtank dec 10 1e3 1e10"]


def test_held_stage_rejects_a_missing_or_passive_device():
    for devices in (("xmn", "xnone"), ("xr",)):
        stage = jitter.Stage("p", "v(out)", "inv", devices, "out", "rise", {"in": "low"})
        with pytest.raises(JitterError):
            jitter.held_stage(NETLIST, stage, "vdda", {"swing": (0.0, 1.2)}, "dec 10 1e3 1e10")


def test_stage_levels_take_the_settled_side():
    time, wave = ramp([(1e-9, 100e-12, "rise")], low=0.3, high=0.9)
    stage = jitter.Stage("s", "v(out)", "inv", ("xmn",), "out", "fall", {"a": ("min", "v(a)"), "b": ("max", "v(a)")})
    levels = jitter.stage_levels(time, {"v(a)": wave}, stage, (1.05e-9, 40e-12, 0.0, 1.2))
    assert levels == {"swing": (0.0, 1.2), "a": pytest.approx(0.3), "b": pytest.approx(0.9)}


# PARALLEL RUNS

def test_osc_noise_decks_cover_every_bias_point_once():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_CORNER": "typ_1p20V_27C"}
    phases = np.arange(jitter.BIAS_POINTS)
    points = {"outp": 0.4 + 0.01 * phases, "outn": 0.7 - 0.01 * phases, "ct": 0.55 + 0.001 * phases}
    decks = jitter.osc_noise_decks(env, 6, 0.6, points)
    assert len(decks) == 4 and len({name for name, _ in decks}) == 4
    written = []
    for _, text in decks:
        lines = text.splitlines()
        files = [line.split()[1] for line in lines if line.startswith("wrdata osc_noise_")]
        written += files
        # plots are numbered afresh in each process: noise1, noise3, ...
        plots = [line.split()[1] for line in lines if line.startswith("setplot noise")]
        assert plots == [f"noise{2 * run - 1}" for run in range(1, len(plots) + 1)]
        # the sources start at the deck's own first point
        first = int(files[0].split("_")[2])
        assert f"vhp outp 0 dc {points['outp'][first]:.6f} ac 1" in text
        assert f"vhn outn 0 dc {points['outn'][first]:.6f}" in text
    expected = [f"osc_noise_{k}_{node}.txt" for k in range(jitter.BIAS_POINTS) for node in "pnc"]
    assert sorted(written) == sorted(expected) and len(written) == len(expected)


def test_noise_deck_sets_each_point_before_its_runs():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_CORNER": "typ_1p20V_27C"}
    points = {"outp": np.linspace(0.3, 0.6, 16), "outn": np.linspace(0.6, 0.3, 16), "ct": np.full(16, 0.55)}
    lines = jitter.osc_noise_deck(env, 6, 0.6, points, [9, 10]).splitlines()
    alters = [line for line in lines if line.startswith("alter vhp")]
    assert alters == [f"alter vhp dc = {points['outp'][9]:.6f}", f"alter vhp dc = {points['outp'][10]:.6f}"]
    assert lines.index(alters[1]) > max(k for k, line in enumerate(lines) if "osc_noise_9_c" in line)
