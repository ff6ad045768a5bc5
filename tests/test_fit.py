import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import fit  # noqa: E402
from fit import FitError  # noqa: E402
from measure import MeasureError  # noqa: E402

R, C1, C2 = 3.9e3, 105e-12, 7.5e-12
FREQ = np.logspace(4, 8, 21)


# FILTER FIT

def test_filter_fit_recovers_the_values():
    r, c1, c2, residual = fit.fit_filter(FREQ, fit.filter_impedance(FREQ, R, C1, C2))
    assert r == pytest.approx(R, rel=1e-3)
    assert c1 == pytest.approx(C1, rel=1e-3)
    assert c2 == pytest.approx(C2, rel=1e-3)
    assert residual < 1e-4


@pytest.mark.parametrize("scale", [(2, 1, 1), (1, 2, 1), (1, 1, 2), (0.5, 1, 1)])
def test_filter_fit_follows_a_factor_of_two(scale):
    truth = (R * scale[0], C1 * scale[1], C2 * scale[2])
    found = fit.fit_filter(FREQ, fit.filter_impedance(FREQ, *truth))[:3]
    for value, expected in zip(found, truth):
        assert value == pytest.approx(expected, rel=1e-3)


def test_filter_fit_reports_a_bad_model():
    # a second resistor in series with C2 is outside the model: the residual must show it
    s = 2j * math.pi * FREQ
    z = 1 / (1 / (2e3 + 1 / (s * C2)) + s * C1 / (1 + s * R * C1))
    assert fit.fit_filter(FREQ, z)[3] > fit.FILTER_RESIDUAL


def test_filter_fit_rejects_garbage():
    with pytest.raises(FitError):
        fit.fit_filter(FREQ[:3], fit.filter_impedance(FREQ[:3], R, C1, C2))
    z = fit.filter_impedance(FREQ, R, C1, C2)
    z[4] = np.nan
    with pytest.raises(FitError):
        fit.fit_filter(FREQ, z)
    with pytest.raises(FitError):
        fit.fit_filter(FREQ, -fit.filter_impedance(FREQ, R, C1, C2))


# EDGE DELAYS

def square(t, period, delay, high=1.2):
    return np.where(((t - delay) % period) < period / 2, high, 0.0)


def chain_waves(delay_c2=60e-12, delay_tap=400e-12, delay_div=500e-12):
    """Synthetic divider chain: each stage's rising edge a set time after the one that causes it,
    div and the q steps 500 ps after the oscillator's rising zero crossing at 0."""
    fosc = fit.DIVIDER_FOSC
    t = np.arange(0, 40e-9, 2e-12)
    osc = 0.3 * np.sin(2 * math.pi * fosc * t)
    c2 = np.where(((t - delay_c2) % (2 / fosc)) < 1 / fosc, 0.2, -0.2)
    clk2g = square(t, 2 / fosc, delay_c2 + 30e-12)
    clk1g = square(t, 4 / fosc, delay_c2 + 60e-12)
    tap = square(t, 8 / fosc, delay_tap)
    div = square(t, 32 / fosc, delay_div)
    q0 = square(t, 32 / fosc, delay_div + 8 / fosc)
    return {"time": t, "v(outp)": 0.55 + osc / 2, "v(outn)": 0.55 - osc / 2, "v(c2p)": 0.8 + c2 / 2,
            "v(c2n)": 0.8 - c2 / 2, "v(clk2g)": clk2g, "v(clk1g)": clk1g, "v(tap)": tap, "v(div)": div,
            "v(q1)": div, "v(q0)": q0, "v(vddr)": np.full_like(t, 1.1)}


def test_chain_delays_read_the_known_delay():
    delays = fit.chain_delays(chain_waves(), 1.2)
    assert delays["div_delay_s"] == pytest.approx(500e-12, abs=2e-12)
    assert delays["q_delay_s"] == pytest.approx(500e-12, abs=2e-12)


def test_chain_delays_follow_the_oscillator_polarity():
    waves = chain_waves()
    waves["v(outp)"], waves["v(outn)"] = waves["v(outn)"], waves["v(outp)"]
    delays = fit.chain_delays(waves, 1.2)
    assert delays["div_delay_s"] == pytest.approx(625e-12, abs=2e-12)


def test_chain_delays_catch_a_wrong_ratio_or_missing_wave():
    waves = chain_waves()
    fast = square(waves["time"], 16 / fit.DIVIDER_FOSC, 500e-12)
    with pytest.raises(FitError):
        fit.chain_delays(dict(waves, **{"v(div)": fast}), 1.2)
    del waves["v(tap)"]
    with pytest.raises(KeyError):
        fit.chain_delays(waves, 1.2)


def test_trace_back_finds_the_causing_edges():
    osc_rise = np.arange(10) * 250e-12
    osc_any = np.sort(np.concatenate([osc_rise, osc_rise + 125e-12]))
    stage_a = np.array([1.0e-9 + 125e-12 + 40e-12])
    out = stage_a[0] + 300e-12
    # the causing crossing is a falling one: the count ends at the rising crossing before it
    assert fit.trace_back(out, [stage_a], osc_any, osc_rise) == pytest.approx(1.0e-9)


def test_trace_back_catches_a_missing_or_late_edge():
    osc_rise = np.arange(10) * 250e-12
    with pytest.raises(MeasureError):
        fit.trace_back(0.5e-9, [np.array([0.9e-9])], osc_rise, osc_rise)
    with pytest.raises(MeasureError):
        fit.last_before(np.array([1e-9]), 3e-9)


def test_last_before_takes_the_last_of_several():
    edges = np.array([1e-9, 1.5e-9, 2.5e-9])
    assert fit.last_before(edges, 2.0e-9) == pytest.approx(1.5e-9)
    assert fit.last_before(edges[::-1].copy()[::-1], 2.0e-9) == pytest.approx(1.5e-9)


def aligned_row(t_ref=10e-9, ref_delay=400e-12, div_delay=420e-12, pulse=500e-12, ref_sample=1.2e-9,
                div_sample=1.25e-9):
    return [1, t_ref, t_ref, t_ref + ref_delay, t_ref + div_delay, t_ref + ref_delay + pulse,
            t_ref + div_delay + pulse, t_ref + ref_sample, t_ref + div_sample, 0.0]


def test_aligned_figures_read_the_delays():
    params = fit.aligned_figures([[0] + aligned_row()[1:], aligned_row()], 1.2)
    assert params["pfd_ref_delay_s"] == pytest.approx(400e-12)
    assert params["pfd_div_delay_s"] == pytest.approx(420e-12)
    assert params["pfd_lock_pulse_s"] == pytest.approx(500e-12)
    assert params["wide_ref_delay_s"] == pytest.approx(1.2e-9)
    assert params["wide_div_delay_s"] == pytest.approx(1.25e-9)
    assert "wide_delay_s" not in params


@pytest.mark.parametrize("ref_sample,div_sample", [(1.44e-9, 1.5955e-9), (1.5955e-9, 1.44e-9)])
def test_aligned_figures_keep_sampling_delays_11_percent_apart(ref_sample, div_sample):
    # the detector fit at slow on the lower vddr read 1.44 and 1.60 ns
    row = aligned_row(ref_sample=ref_sample, div_sample=div_sample)
    params = fit.aligned_figures([row, row], 1.2)
    assert params["wide_ref_delay_s"] == pytest.approx(ref_sample)
    assert params["wide_div_delay_s"] == pytest.approx(div_sample)
    assert abs(div_sample - ref_sample) / min(ref_sample, div_sample) == pytest.approx(0.108, abs=1e-3)


@pytest.mark.parametrize("ref_sample,div_sample", [(0.1e-9, 1.2e-9), (1.2e-9, 0.1e-9), (1.2e-9, 3.5e-9),
                                                   (1.2e-9, -1.2e-9)])
def test_aligned_figures_catch_a_sampling_delay_out_of_range(ref_sample, div_sample):
    row = aligned_row(ref_sample=ref_sample, div_sample=div_sample)
    with pytest.raises(FitError, match="wide sampling delay after " + ("ref" if ref_sample != 1.2e-9 else "div")):
        fit.aligned_figures([row, row], 1.2)


def test_aligned_figures_catch_a_swapped_edge():
    row = aligned_row()
    row[3], row[5] = row[5], row[3]  # up's rising and falling edges swapped
    with pytest.raises(FitError):
        fit.aligned_figures([row, row], 1.2)
    row = aligned_row()
    row[2] = row[1] + 100e-12  # not aligned
    with pytest.raises(FitError):
        fit.aligned_figures([row, row], 1.2)
    row = aligned_row()
    row[9] = 1.2  # wide raised in lock
    with pytest.raises(FitError):
        fit.aligned_figures([row, row], 1.2)
    with pytest.raises(FitError):
        fit.aligned_figures([aligned_row()], 1.2)


def test_wide_threshold_in_either_order():
    rows = [(1.28e-9, -1.28e-9, 1), (0.64e-9, -0.64e-9, 1), (0.32e-9, -0.32e-9, 1),
            (0.16e-9, -0.16e-9, 0), (0.24e-9, -0.24e-9, 0), (0.28e-9, -0.28e-9, 0), (0.30e-9, -0.30e-9, 1)]
    assert fit.wide_threshold(rows) == pytest.approx(0.30e-9)
    assert fit.wide_threshold(rows[::-1]) == pytest.approx(0.30e-9)


def test_wide_threshold_catches_bad_runs():
    with pytest.raises(FitError):
        fit.wide_threshold([(1.28e-9, 1.28e-9, 0)])
    with pytest.raises(FitError):
        fit.wide_threshold([(0.5e-9, 0.5e-9, 1), (0.6e-9, 0.6e-9, 0)])
    with pytest.raises(FitError):
        fit.wide_threshold([(0.3e-9, 0.3e-9, 0), (0.64e-9, 0.64e-9, 1)])
    with pytest.raises(FitError):
        fit.wide_threshold([])


# THRESHOLD AND SETTLING READERS

def test_decay_time_reads_tau():
    t = np.linspace(0, 1e-6, 20001)
    switch = np.where(t >= 100e-9, 1.2, 0.0)
    for start in (0.3, 0.85):
        v = np.where(t < 100e-9, start, 0.575 + (start - 0.575) * np.exp(-(t - 100e-9) / 60e-9))
        assert fit.decay_time(t, switch, v, 0.6, 0.575) == pytest.approx(60e-9, rel=0.01)


def test_decay_time_catches_a_wrong_direction():
    t = np.linspace(0, 1e-6, 20001)
    switch = np.where(t >= 100e-9, 1.2, 0.0)
    away = np.where(t < 100e-9, 0.3, 0.3 - 0.2 * (1 - np.exp(-(t - 100e-9) / 60e-9)))
    with pytest.raises(MeasureError):
        fit.decay_time(t, switch, away, 0.6, 0.575)
    with pytest.raises(MeasureError):
        fit.decay_time(t, np.zeros_like(t), away, 0.6, 0.575)


def test_startup_after_reads_the_entry_into_the_band():
    t = np.linspace(0, 600e-9, 30001)
    enable = np.where(t >= 5e-9, 1.2, 0.0)
    v = np.where(t < 5e-9, 0.0, 1.08 * (1 - np.exp(-(t - 5e-9) / 20e-9)))
    assert fit.startup_after(t, enable, v, 0.6, 0.02, 100e-9) == pytest.approx(20e-9 * math.log(50), rel=0.01)


def test_startup_after_catches_a_run_that_has_not_settled():
    t = np.linspace(0, 600e-9, 30001)
    enable = np.where(t >= 5e-9, 1.2, 0.0)
    ramp = np.where(t < 5e-9, 0.0, (t - 5e-9) * 2e6)
    with pytest.raises(MeasureError):
        fit.startup_after(t, enable, ramp, 0.6, 0.02, 100e-9)
    with pytest.raises(MeasureError):
        fit.startup_after(t, np.zeros_like(t), ramp, 0.6, 0.02, 100e-9)


def test_settle_time_and_envelope():
    t = np.arange(0, 100e-9, 5e-12)
    amplitude = 0.3 * (1 - np.exp(-t / 5e-9))
    vd = amplitude * np.sin(2 * math.pi * 4e9 * t + 0.1)
    starts, peaks = fit.envelope(t, vd)
    found = fit.settle_time(starts, peaks, 0.3, 0.10)
    assert found == pytest.approx(5e-9 * math.log(10), abs=0.3e-9)
    with pytest.raises(MeasureError):
        fit.settle_time(starts, peaks, 0.6, 0.10)


# TABLES

def tune_rows():
    rows = []
    for band in range(fit.BANDS):
        for k, vctrl in enumerate(fit.TUNE_POINTS):
            freq = 4.3e9 - 40e6 * band + 300e6 * (vctrl - 0.575)
            first = 10e-9
            rows.append([band, vctrl, first, first + 24 / freq])
    return rows


def test_tuning_rows_read_the_frequencies():
    table = fit.tuning_rows(tune_rows())
    assert table[0, 2] == pytest.approx(4.3e9)
    assert table[15, 0] == pytest.approx(4.3e9 - 600e6 - 82.5e6)
    params = {f"tune_hz_{band}": list(table[band]) for band in range(fit.BANDS)}
    fit.check_tuning(params)


def test_tuning_rows_catch_missing_swapped_and_repeated_points():
    rows = tune_rows()
    with pytest.raises(FitError):
        fit.tuning_rows(rows[:-1])
    swapped = [row[:] for row in rows]
    swapped[3][2], swapped[3][3] = swapped[3][3], swapped[3][2]
    with pytest.raises(FitError):
        fit.tuning_rows(swapped)
    with pytest.raises(FitError):
        fit.tuning_rows(rows + [rows[0]])
    with pytest.raises(FitError):
        fit.tuning_rows(rows[:-1] + [[15, 0.5, 10e-9, 16e-9]])


def test_check_tuning_catches_a_falling_gain_or_band_order():
    table = fit.tuning_rows(tune_rows())
    params = {f"tune_hz_{band}": list(table[band]) for band in range(fit.BANDS)}
    params["tune_hz_3"] = params["tune_hz_3"][::-1]
    with pytest.raises(FitError):
        fit.check_tuning(params)
    params = {f"tune_hz_{band}": list(table[fit.BANDS - 1 - band]) for band in range(fit.BANDS)}
    with pytest.raises(FitError):
        fit.check_tuning(params)


def test_pump_rows_and_checks():
    rows = [[state, v, (150e-6, -148e-6, 1e-10)[state]] for state in range(3) for v in fit.PUMP_POINTS]
    table = fit.pump_rows(rows)
    assert table[1, 0] == pytest.approx(-148e-6)
    params = {"pump_up_a": list(table[0]), "pump_dn_a": list(-table[1]), "pump_leak_a": list(table[2])}
    fit.check_pump(params)
    with pytest.raises(FitError):
        fit.pump_rows(rows[1:])
    with pytest.raises(FitError):
        fit.check_pump(dict(params, pump_dn_a=list(table[1])))  # sign lost
    with pytest.raises(FitError):
        fit.check_pump(dict(params, pump_dn_a=list(-0.5 * table[1])))


def test_rail_levels_read_both_rails():
    assert fit.rail_levels([[0, 1.1998], [1, 2.5e-6]], 1.2) == (pytest.approx(1.1998), pytest.approx(2.5e-6))
    assert fit.rail_levels([[1, 0.0], [0, 1.14]], 1.14) == (pytest.approx(1.14), pytest.approx(0.0))


@pytest.mark.parametrize("rows", [
    [[0, 1.2]],                      # one row missing
    [[0, 1.2], [0, 0.0]],            # the same state twice
    [[0, 0.0], [1, 1.2]],            # swapped
    [[0, 0.6], [1, 0.0]],            # the pump stops half way
    [[0, 1.2], [1, 0.05]],           # the sink stops 50 mV short
])
def test_rail_levels_refuse_bad_runs(rows):
    with pytest.raises(FitError):
        fit.rail_levels(rows, 1.2)



def charge_rows(up, dn, offset=-1.5e-15, skew=-17e-12):
    """Rows as fit_charge.sp echoes them (source offset, div minus ref, charge a period), the
    charge bending at the middle run's skew."""
    rows = []
    for source in (-400e-12, 0.0, 400e-12):
        slope = up if source > 0 else dn
        rows.append([source, source + skew, offset + slope * source])
    return rows


def test_charge_slopes_known_answer():
    up, dn = fit.charge_slopes(charge_rows(127e-6, 125e-6))
    assert up == pytest.approx(127e-6, rel=1e-3)
    assert dn == pytest.approx(125e-6, rel=1e-3)


def test_charge_slopes_keep_the_sides_apart_in_either_order():
    for first, second in ((140e-6, 110e-6), (110e-6, 140e-6)):
        rows = charge_rows(first, second)
        up, dn = fit.charge_slopes(rows[::-1])
        assert (up, dn) == (pytest.approx(first, rel=1e-3), pytest.approx(second, rel=1e-3))


def test_charge_slopes_follow_a_factor_of_two():
    up, dn = fit.charge_slopes(charge_rows(2 * 127e-6, 125e-6))
    assert up == pytest.approx(254e-6, rel=1e-3)
    assert dn == pytest.approx(125e-6, rel=1e-3)


def test_charge_slopes_refuse_bad_runs():
    rows = charge_rows(127e-6, 125e-6)
    with pytest.raises(FitError):
        fit.charge_slopes(rows[:2])
    with pytest.raises(FitError):
        fit.charge_slopes([row[:1] + [abs(row[1])] + row[2:] for row in rows])  # no early side
    with pytest.raises(FitError):
        fit.charge_slopes([row[:2] + [-row[2]] for row in rows])  # sign lost


# FILES

def test_params_round_trip(tmp_path):
    params = {"corner": "typ_1p20V_27C", "temp_c": 27, "vdd_v": 1.2, "ratio": 32,
              "tune_vctrl_v": [0.3, 0.4375, 0.575], "filter_c1_f": 1.0523e-10, "pump_leak_a": [-1.5e-12, 2e-11]}
    path = tmp_path / "params.txt"
    fit.write_params(path, params, ["a comment"])
    back = fit.read_params(path)
    assert back["corner"] == "typ_1p20V_27C"
    assert back["ratio"] == 32
    assert back["tune_vctrl_v"] == pytest.approx([0.3, 0.4375, 0.575])
    assert back["filter_c1_f"] == pytest.approx(1.0523e-10)
    assert back["pump_leak_a"] == pytest.approx([-1.5e-12, 2e-11])


@pytest.mark.parametrize("text", ["filter_r_ohm = 3.9k\n", "filter_r_ohm 3900\n", "filter_r_ohm =\n",
                                  "a = 1\na = 2\n", "Bad-Name = 1\n"])
def test_read_params_fails_on_garbled_lines(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(FitError):
        fit.read_params(path)


def test_read_params_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        fit.read_params(tmp_path / "none.txt")


def test_write_params_refuses_a_bad_name(tmp_path):
    with pytest.raises(FitError):
        fit.write_params(tmp_path / "p.txt", {"bad name": 1})


def test_echoed_rows_and_garbled_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text('fit_z 1e4 3400 -1.4e5\n"fit_z 2e4 3400 -7e4"\nother 1 2\n')
    assert fit.echoed(log, "fit_z", 3) == [[1e4, 3400, -1.4e5], [2e4, 3400, -7e4]]
    log.write_text("fit_z 1e4 3400\n")
    with pytest.raises(FitError):
        fit.echoed(log, "fit_z", 3)
    log.write_text("fit_z 1e4 nan? 3\n")
    with pytest.raises(FitError):
        fit.echoed(log, "fit_z", 3)


def test_fill_leaves_no_placeholder():
    with pytest.raises(FitError):
        fit.fill("creg", header="* none", root="/", vdd="1.2")


def test_sane_rejects_missing_and_absurd_values():
    assert fit.sane("x", 1.0, 0.0, 2.0) == 1.0
    for value in (None, float("nan"), float("inf"), -1.0, 3.0):
        with pytest.raises(FitError):
            fit.sane("x", value, 0.0, 2.0)


def test_tuning_deck_holds_one_band_and_its_code():
    values = dict(header="* header", root="/root", vdd="1.2000", vctrl_first="0.3000", vddr="1.10000",
                  levels=".ic v(outp)=0.44", vctrl_points="0.3 0.575", stop="2.0000e-08",
                  stop_margin="1.0000e-09", edge_first=40,
                  edge_last=64)
    five = fit.fill("tuning", **values, band=5, bands=fit.band_sources(5, 1.2))
    ten = fit.fill("tuning", **values, band=10, bands=fit.band_sources(10, 1.2))
    assert 'echo "fit_tune 5 $&vc' in five and 'echo "fit_tune 10 $&vc' in ten
    # 5 is 0101 and 10 is 1010, b3 first
    assert "vb3 b3 0 0.0" in five and "vb2 b2 0 1.2" in five and "vb0 b0 0 1.2" in five
    assert "vb3 b3 0 1.2" in ten and "vb2 b2 0 0.0" in ten and "vb0 b0 0 0.0" in ten
    assert "while band" not in five
    # later points stop a margin after the last edge read before
    assert "tran 5p $&stop 0 5p" in five and "let stop = last + 1.0000e-09" in five
    with pytest.raises(FitError):
        fit.fill("tuning", **values, bands=fit.band_sources(5, 1.2))


def test_run_parts_gives_each_part_its_own_folder_and_keeps_failures(tmp_path, monkeypatch):
    folders = {}

    def part(value):
        def run(env, folder):
            folders[value] = folder
            if value == "pump":
                raise FitError("pump failed")
            return {f"{value}_v": 1.0}
        return run

    monkeypatch.setattr(fit, "PARTS", {name: part(name) for name in ("tuning", "pump", "filter")})
    results, errors, minutes = fit.run_parts({}, str(tmp_path), ["tuning", "pump", "filter"])
    assert results == {"tuning": {"tuning_v": 1.0}, "filter": {"filter_v": 1.0}}
    assert list(errors) == ["pump"] and set(minutes) == {"tuning", "pump", "filter"}
    assert len(set(folders.values())) == 3
    assert all(folder.startswith(str(tmp_path)) for folder in folders.values())
    env = {"SIGNOFF_CORNER": "typ_1p20V_27C", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2"}
    with pytest.raises(FitError, match="pump"):
        fit.measure_all(env, str(tmp_path))
    params = fit.measure_all(env, str(tmp_path), only=["filter", "tuning"])
    assert params["tuning_v"] == 1.0 and params["filter_v"] == 1.0 and "pump_v" not in params


def test_detector_deck_searches_on_the_bisection_grid(tmp_path, monkeypatch):
    decks = []

    def fake(folder, name, text, prepared=False):
        decks.append(text)
        log = tmp_path / "fit_detector.log"
        skewed = "fit_aligned 1 1.7e-08 1.7e-08 1.75e-08 1.75e-08 1.8e-08 1.8e-08 1.84e-08 1.84e-08 0.0\n"
        wide = "".join(f"fit_wide {side} {k * 20e-12:.4e} {(2 * side - 1) * k * 20e-12:.4e} {int(k >= 10)}\n"
                       for side in (0, 1) for k in (12, 11, 9, 10))
        log.write_text(skewed.replace(" 1 ", " 0 ", 1) + skewed + wide)
        return str(log)

    monkeypatch.setattr(fit, "simulate", fake)
    env = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_VDD": "1.2"}
    params = fit.detector_timing(env, str(tmp_path))
    text = decks[0]
    assert "{" not in text.split(".control")[1].replace("{$run}", "")
    # whole 20 ps steps up to 1.28 ns, the search starting at 240 ps
    assert "let offset = index * 2.0000e-11" in text
    assert "let high = 64" in text and "let index = 12" in text
    assert params["wide_lead_s"] == pytest.approx(200e-12)
    assert params["wide_lag_s"] == pytest.approx(200e-12)
