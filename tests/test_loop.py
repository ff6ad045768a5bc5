import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import decks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/nowhere/header.spice", "SIGNOFF_NETLIST": "/nowhere/cells.spice",
       "SIGNOFF_VDD": "1.2"}


def fit(f0, k1, k2=0.0):
    return {"code": 7, "v0": 0.575, "f0": f0, "k1": k1, "k2": k2}


# LOCK VOLTAGE

def test_lock_voltage_linear():
    assert loop.lock_voltage(fit(4.010e9, 500e6)) == pytest.approx(0.575 - 0.02)
    assert loop.lock_voltage(fit(3.990e9, 500e6)) == pytest.approx(0.575 + 0.02)


def test_lock_voltage_quadratic_takes_the_near_root():
    # f = 4.0e9 + 5e8 dv - 1e9 dv^2 crosses the target at dv = 0 and at dv = 0.5
    assert loop.lock_voltage(fit(4.0e9 + 1e6, 5e8, -1e9)) == pytest.approx(0.575 - 0.002, abs=2e-4)


def test_lock_voltage_unreachable():
    with pytest.raises(MeasureError):
        loop.lock_voltage(fit(4.2e9, 0.0, 1e9))


# DECKS

def test_band_sources():
    text = decks.band_sources(5, 1.2)
    assert "vb3 b3 0 0" in text and "vb2 b2 0 1.2" in text
    assert "vb1 b1 0 0" in text and "vb0 b0 0 1.2" in text


def test_placement_reads_the_divider_period_and_targets_the_first_compared_edge():
    text = loop.placement("v(ref)", "v(div)", 0.6, 36e-9, 40e-9, 300e-12, 1.2, 2e-6)
    assert "meas tran tref when v(ref)=0.6000 rise=LAST" in text
    assert "meas tran tdiv when v(div)=0.6000 rise=LAST" in text
    # two divider edges after 36 - 17.6 ns give the period
    assert "meas tran tdiva when v(div)=0.6000 rise=1 td=1.840000e-08" in text
    assert "meas tran tdivb when v(div)=0.6000 rise=2 td=1.840000e-08" in text
    assert "let period = tdivb - tdiva" in text
    # the divider edge lies 300 ps behind a reference edge whose falling edge is 1 ns past release
    assert "while tnext < 4.530000e-08" in text
    assert "let want = tnext - 3.000000e-10" in text
    # the source starts a cycle early, so that the detector sees a falling edge after release
    assert "let tfirst = want - lag - 8.000000e-09" in text
    assert "alter @vref[pulse]" in text and text.rstrip().endswith("resume")


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_placement_figures(tmp_path):
    log = write_log(tmp_path, "x\nplaced_ref_s = 4.1e-08\ndiv_period_s = 7.95e-09\n")
    assert loop.placement_figures(log, 36e-9) == (pytest.approx(41e-9), pytest.approx(7.95e-9))


@pytest.mark.parametrize("text", [
    "placed_ref_s = 4.1e-08\n",                                  # no period
    "div_period_s = 7.95e-09\n",                                 # never placed
    "placed_ref_s = 4.1e-08\ndiv_period_s = nonsense\n",        # garbled
    "placed_ref_s = 4.1e-08\ndiv_period_s = 3.97e-09\n",        # half the period
    "placed_ref_s = 3.5e-08\ndiv_period_s = 7.95e-09\n",        # before the reading
])
def test_placement_figures_fail(tmp_path, text):
    with pytest.raises(Exception):
        loop.placement_figures(write_log(tmp_path, text), 36e-9)


# EDGES AND COUNTS

def test_compared_edges_start_after_the_first_falling_edge():
    rises = 2e-9 + 8e-9 * np.arange(10)
    falls = rises + 4e-9
    assert loop.compared_edges(rises, falls, 13e-9)[0] == pytest.approx(18e-9)
    assert loop.compared_edges(rises, falls, 5.5e-9)[0] == pytest.approx(10e-9)
    with pytest.raises(MeasureError):
        loop.compared_edges(rises, falls, 90e-9)


def test_compared_edges_after_a_silent_source():
    # a settling run's edges (ns) with the source silent from 36 ns to its new delay: the
    # edge at 47.585 has no falling edge before it after release at 40 ns
    rises = np.array([26.109, 34.109, 47.585, 55.585, 63.585]) * 1e-9
    falls = np.array([30.11, 36.044, 51.586, 59.586, 67.586]) * 1e-9
    assert loop.compared_edges(rises, falls, 40e-9)[0] == pytest.approx(55.585e-9)


def test_window_frequency():
    edges = 1e-9 + np.arange(100) / 4e9
    assert decks.window_frequency(edges, 40, 64) == pytest.approx(4e9)
    assert decks.window_frequency(edges[::2], 1, 20) == pytest.approx(2e9)
    with pytest.raises(MeasureError):
        decks.window_frequency(edges[:50], 40, 64)


def edges_at(freq, stop, start=0.1e-9):
    return start + np.arange(int((stop - start) * freq)) / freq


def test_cycle_counts_in_lock():
    osc = edges_at(4e9, 100e-9)
    ref = 4.01e-9 + 8e-9 * np.arange(10)
    div = ref + 30e-12
    assert loop.cycle_counts(osc, ref, div) == (0, 0, 0)


def test_cycle_counts_take_the_worse_in_either_order():
    # oscillator 2 % fast, 32.64 cycles a reference cycle: divider edges still bound 32 cycles,
    # reference edges do not
    osc = edges_at(4.08e9, 100e-9)
    div = osc[16::32]
    ref = 4.01e-9 + 8e-9 * np.arange(10)
    assert loop.cycle_counts(osc, ref, div) == (0, 1, 1)
    # a lost divider edge: reference edges count right, divider edges do not
    osc = edges_at(4e9, 100e-9)
    ref = 4.01e-9 + 8e-9 * np.arange(10)
    div = np.delete(ref + 30e-12, 4)
    assert loop.cycle_counts(osc, ref, div) == (32, 0, 32)


def test_cycle_counts_hold_a_phase_move_in_lock():
    # typical ten-cycle run: an oscillator edge 18 ps behind the first reference edge, and the
    # phase moving 29 ps over ten cycles, so a gate on the reference edge would count 33 once
    ref = 40e-9 + 8e-9 * np.arange(11)
    osc = 40e-9 + 18e-12 - 2.9e-12 * np.floor(np.arange(-100, 400) / 32) + np.arange(-100, 400) / 4e9
    osc = np.sort(osc)
    div = ref + 26e-12
    assert measure.count_error(osc, ref, loop.RATIO) == 1
    assert loop.cycle_counts(osc, ref, div) == (0, 0, 0)
    # 32.4 cycles a reference cycle counts 32 in each, 32.6 counts 33
    assert loop.cycle_counts(edges_at(4.05e9, 130e-9), ref, ref + 26e-12)[1] == 0
    assert loop.cycle_counts(edges_at(4.075e9, 130e-9), ref, ref + 26e-12)[1] == 1
    assert loop.cycle_counts(edges_at(3.925e9, 130e-9), ref, ref + 26e-12)[1] == 1


def test_cycle_counts_hold_the_300_ps_step():
    # the loop takes out a 300 ps step: the oscillator gains 60, 48, 38 ... ps a reference
    # cycle, 1.1 oscillator periods by the tenth, and one set of gates would count 33 once
    ref = 40e-9 + 8e-9 * np.arange(11)
    gained = 300e-12 * (1 - 0.8 ** np.arange(11))
    cycles = np.arange(-100, 450)
    cycle = np.clip(np.floor(cycles / 32).astype(int), 0, 10)
    osc = 40e-9 + 100e-12 + cycles / 4e9 - gained[cycle]
    div = ref + 300e-12 - gained
    fixed = ref + 0.5 * (osc[99] + osc[100]) - ref[0]
    assert measure.count_error(osc, fixed, loop.RATIO) == 1
    assert loop.cycle_counts(osc, ref, div) == (0, 0, 0)


def test_cycle_counts_need_oscillator_edges_round_the_first_reference_edge():
    with pytest.raises(MeasureError):
        loop.cycle_counts(edges_at(4e9, 100e-9, start=41e-9), 40e-9 + 8e-9 * np.arange(5),
                          40e-9 + 8e-9 * np.arange(5))


def drift_fit():
    return {"v0": 0.575, "f0": 4.0e9, "k1": 5e8, "k2": 0.0}


def chirp(f_start, slope, stop):
    """Edges of an oscillator whose frequency is f_start + slope * t."""
    t = np.linspace(0, stop, 400001)
    phase = f_start * t + 0.5 * slope * t ** 2
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_oscillator_drift_of_the_oscillator_itself():
    # 4.0 GHz falling 1 MHz each 10 ns, vctrl fixed at v0: -7.2 MHz from the first cycle to the tenth
    osc = chirp(4.0e9, -1e14, 90e-9)
    t = np.array([0, 90e-9])
    bounds = 4e-9 + 8e-9 * np.arange(11)
    offsets = loop.oscillator_drift(t, np.full(2, 0.575), osc, bounds, drift_fit())
    assert offsets[-1] - offsets[0] == pytest.approx(-7.2e6, rel=0.02)


def test_oscillator_drift_leaves_out_what_vctrl_explains():
    # vctrl rises 20 mV over 80 ns and the oscillator follows the fit: no drift
    osc = chirp(4.0e9, 5e8 * 0.02 / 80e-9, 90e-9)
    t = np.linspace(0, 90e-9, 901)
    vctrl = 0.575 + 0.02 * t / 80e-9
    bounds = 4e-9 + 8e-9 * np.arange(11)
    offsets = loop.oscillator_drift(t, vctrl, osc, bounds, drift_fit())
    assert abs(offsets[-1] - offsets[0]) < 0.05e6
    # read with the opposite sign of gain it would show twice the change
    flipped = dict(drift_fit(), k1=-5e8)
    offsets = loop.oscillator_drift(t, vctrl, osc, bounds, flipped)
    assert offsets[-1] - offsets[0] == pytest.approx(2 * 5e8 * 0.018, rel=0.05)


def test_oscillator_drift_needs_edges():
    with pytest.raises(MeasureError):
        loop.oscillator_drift(np.array([0, 1e-8]), np.zeros(2), np.array([1e-9, 2e-9]),
                              np.array([0, 5e-9]), drift_fit())


# SETTLED LEVELS

def level_waves(prefix=""):
    t = np.linspace(0, 20e-9, 4001)
    swing = 0.3 * np.sin(2 * np.pi * 4e9 * t)
    data = {"time": t, f"v({prefix}outp)": 0.44 + swing, f"v({prefix}outn)": 0.44 - swing}
    for k, name in enumerate(decks.VCO_SLOW_NODES):
        data[f"v({prefix}xvco.{name})"] = 0.6 + 0.01 * k + 0.2 * swing
    return data


def test_time_mean():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.5 + np.sin(2 * np.pi * 1e9 * t)
    assert decks.time_mean(t, v, 2e-9, 7e-9) == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(MeasureError):
        decks.time_mean(t, v, 2e-9, 12e-9)


def test_read_levels():
    levels = decks.read_levels(level_waves(), 10e-9, 20e-9)
    assert levels["tank"] == pytest.approx(0.44, abs=1e-4)
    assert levels["vbias1"] == pytest.approx(0.60, abs=1e-4)
    assert levels["pgate"] == pytest.approx(0.69, abs=1e-4)


def test_read_levels_missing_node():
    data = level_waves()
    del data["v(xvco.gn2)"]
    with pytest.raises(MeasureError):
        decks.read_levels(data, 10e-9, 20e-9)


def test_level_lines_under_each_prefix():
    levels = decks.read_levels(level_waves(), 10e-9, 20e-9)
    text = "\n".join(decks.level_lines(levels))
    assert ".ic v(outp)=0.440000 v(outn)=0.440000 v(ct)=0.440000" in text
    assert "v(xvco.gp1)=0.630000" in text
    text = "\n".join(decks.level_lines(levels, "xip.xpll."))
    assert "v(xip.xpll.outn)=0.440000" in text and "v(xip.xpll.xvco.vbias3)=0.620000" in text


def test_ip_deck_starts_from_lock_when_asked():
    levels = decks.read_levels(level_waves(), 10e-9, 20e-9)
    text = loop.ip_deck(ENV, "t", 7, 100e-9, 30e-9, 30e-12, vctrl_start=0.56, levels=levels)
    assert ".ic v(vctrl)=0.560000 v(xip.xpll.xlf.nz)=0.560000" in text
    assert "v(xip.xpll.xvco.gn3)=0.680000" in text
    assert "vpreset lf_preset 0 0" in text
    assert "ikick 0 xip.xpll.outp" in text
    preset = loop.ip_deck(ENV, "t", 7, 100e-9, 30e-9, 30e-12)
    assert ".ic v(vctrl)" not in preset and "vpreset lf_preset 0 pwl(" in preset
    assert "xvco.gn3" not in preset


def test_frequency_deck_starts_from_levels_and_saves_them_when_long():
    levels = decks.read_levels(level_waves(), 10e-9, 20e-9)
    short = decks.frequency_deck(ENV, 7, 0.575, levels)
    assert "v(xvco.pgate)=0.690000" in short and "tran 5p 2.000000e-08 0 5p" in short
    assert ".save v(outp) v(outn)\n" in short
    long = decks.frequency_deck(ENV, 7, 0.575, stop=300e-9)
    assert ".ic" not in long and "v(xvco.vbias2)" in long.split(".save")[1]


def test_settle_deck_uses_the_fit_and_the_step():
    text = loop.settle_deck(ENV, fit(4.01e9, 5.6e8, -2e8), 2e-6, 40e-9, 300e-12)
    assert "f0=4.010000e+09" in text and "k1=5.600000e+08" in text
    assert "sg13g2_inv_4" in text
    assert f"0 {loop.SETTLE_STEP_PS * 1e-12:.3e}\n" in text
    half = loop.settle_deck(ENV, fit(4.01e9, 5.6e8), 2e-6, 40e-9, 300e-12, 5e-12)
    assert "tran 5.000e-12 2.000000e-06 0 5.000e-12" in half


def test_fitted_frequency_meets_the_lock_voltage():
    quadratic = fit(4.0e9 + 1e6, 5e8, -1e9)
    assert loop.fitted_frequency(quadratic, loop.lock_voltage(quadratic)) == pytest.approx(4e9)
    assert loop.fitted_frequency(fit(4.01e9, 5e8), 0.675) == pytest.approx(4.06e9)


# FIT

def test_fit_searches_the_band_on_settled_frequencies(monkeypatch):
    # read early, band 7 runs at 4.009 GHz and looks best; settled, it runs at 3.971 GHz and
    # band 6, at 4.011 GHz, is the closer one
    def early(code, vctrl):
        return 4.289e9 - 40e6 * code + 5e8 * (vctrl - 0.575)

    batches = []

    def runs(env, folder, points, workers=4):
        batches.append(len(points))
        found = []
        for code, vctrl, levels, stop in points:
            if stop > decks.SHORT_STOP:
                assert (levels is None) == (code == 8)
                found.append({"freq": early(code, vctrl) - 38e6, "early": early(code, vctrl),
                              "levels": {"band": code}})
            else:
                assert levels is not None
                found.append({"freq": early(code, vctrl) - 34e6})
        return found

    monkeypatch.setattr(decks, "oscillator_runs", runs)
    result = loop.fit_oscillator(ENV, "/nowhere", 0.575)
    assert result["code"] == 6
    assert result["levels"] == {"band": 6}
    assert result["k1"] == pytest.approx(5e8)
    assert result["f0"] == pytest.approx(4.015e9)
    assert result["start_drift"] == pytest.approx(-38e6)
    assert result["residual"] == pytest.approx(-4e6)
    # start run, two rounds of the search, lock-band run, the three points at once
    assert batches == [1, 3, 3, 1, 3]


def test_fit_moves_the_lock_band_by_the_offset(monkeypatch):
    def runs(env, folder, points, workers=4):
        found = []
        for code, vctrl, levels, stop in points:
            freq = 4.289e9 - 40e6 * code + 5e8 * (vctrl - 0.575) - 34e6
            found.append({"freq": freq, "early": freq, "levels": {"band": code}})
        return found

    monkeypatch.setattr(decks, "oscillator_runs", runs)
    result = loop.fit_oscillator(ENV, "/nowhere", 0.575, offset=1)
    assert (result["found"], result["code"]) == (6, 7)
    assert result["levels"] == {"band": 7}
    assert result["f0"] == pytest.approx(3.975e9)
    assert loop.fit_oscillator(ENV, "/nowhere", 0.575, offset=-2)["code"] == 4
    with pytest.raises(MeasureError):
        loop.fit_oscillator(ENV, "/nowhere", 0.575, offset=10)


def test_fit_takes_given_points_that_hold_vmid(monkeypatch):
    batches = []

    def runs(env, folder, points, workers=4):
        batches.append([vctrl for _, vctrl, _, stop in points if stop <= decks.SHORT_STOP])
        found = []
        for code, vctrl, levels, stop in points:
            freq = 4.289e9 - 40e6 * code + 5e8 * (vctrl - 0.575) - 34e6
            found.append({"freq": freq + (3e6 if stop > decks.SHORT_STOP else 0), "early": freq,
                          "levels": {"band": code}})
        return found

    monkeypatch.setattr(decks, "oscillator_runs", runs)
    window = [0.30, 0.4375, 0.575, 0.7125, 0.85]
    result = loop.fit_oscillator(ENV, "/nowhere", 0.575, points=window)
    assert batches[-1] == window
    assert result["freqs"][2] == pytest.approx(4.015e9)
    assert result["freqs"][0] == pytest.approx(4.015e9 - 137.5e6)
    # the residual is read at vmid, wherever it stands among the points
    assert result["residual"] == pytest.approx(3e6)
    with pytest.raises(MeasureError):
        loop.fit_oscillator(ENV, "/nowhere", 0.575, points=[0.30, 0.85])


def test_oscillator_frequency_starts_from_the_fit_levels(monkeypatch):
    seen = []

    def runs(env, folder, points, workers=4):
        seen.extend(levels for _, _, levels, _ in points)
        return [{"freq": 4e9} for _ in points]

    monkeypatch.setattr(decks, "oscillator_runs", runs)
    monkeypatch.setitem(decks.SETTLED, ("/run", 6), {"band": 6})
    decks.oscillator_frequency(ENV, "/run", 6, 0.4375)
    decks.oscillator_frequency(ENV, "/run", 7, 0.4375)
    assert decks.oscillator_frequencies(ENV, "/run", 6, [0.3, 0.85]) == [4e9, 4e9]
    assert seen == [{"band": 6}, None, {"band": 6}, {"band": 6}]


def sequential_search(freqs):
    """The controller's search one probe at a time, as the fit made it before."""
    code = 0
    for bit in (3, 2, 1, 0):
        if freqs[code | (1 << bit)] > loop.FTARGET:
            code |= 1 << bit
    if code < 15 and abs(freqs[code + 1] - loop.FTARGET) < abs(freqs[code] - loop.FTARGET):
        code += 1
    return code


@pytest.mark.parametrize("target_code", range(16))
@pytest.mark.parametrize("offset", [-15e6, 5e6, 25e6])
def test_band_search_ends_as_the_search_one_probe_at_a_time(target_code, offset):
    # 40 MHz a band, falling with the code; the target lies between two bands or past either end
    freqs = [loop.FTARGET + offset + 40e6 * (target_code - code) for code in range(16)]
    rounds = []

    def probe(codes):
        rounds.append(list(codes))
        return [freqs[code] for code in codes]

    code, band = loop.band_search(probe)
    assert code == sequential_search(freqs)
    assert len(rounds) == 2 and all(len(codes) <= 4 for codes in rounds)
    assert all(band[code] == freqs[code] for code in band)


def test_band_search_follows_a_band_out_of_order():
    # band 5 runs above band 4, as a misordered capacitor bank would: the search still only
    # compares, so it ends where the probe-by-probe search does
    freqs = [4.3e9 - 40e6 * code for code in range(16)]
    freqs[5], freqs[6] = 4.05e9, 3.95e9
    code, _ = loop.band_search(lambda codes: [freqs[c] for c in codes])
    assert code == sequential_search(freqs)


def test_band_search_matches_on_random_bands():
    rng = np.random.default_rng(7)
    for _ in range(300):
        freqs = list(loop.FTARGET + rng.uniform(-400e6, 400e6, 16))
        code, _ = loop.band_search(lambda codes: [freqs[c] for c in codes])
        assert code == sequential_search(freqs)


def test_band_search_fails_on_a_missing_band():
    with pytest.raises(MeasureError):
        loop.band_search(lambda codes: [4e9] * (len(codes) - 1))


def test_search_probes_cover_every_path():
    assert loop.search_probes(0, (3, 2), False) == [8, 4, 12]
    assert loop.search_probes(4, (1, 0), True) == [6, 5, 7, 4, 8]
    assert loop.search_probes(12, (1, 0), True) == [14, 13, 15, 12]


def test_oscillator_runs_refuse_two_runs_of_one_name():
    with pytest.raises(loop.spice.SimulationError):
        decks.oscillator_runs(ENV, "/nowhere", [(6, 0.575, None, decks.SHORT_STOP)] * 2)


# SETTLING

def test_tail_drift_reads_the_window_ends():
    errors = np.concatenate([np.full(10, 50e-12), np.linspace(-30e-12, -20e-12, 65)])
    assert loop.tail_drift(errors, 64) == pytest.approx(10e-12)
    # reversed, the window takes in the unsettled start
    assert loop.tail_drift(errors[::-1], 64) == pytest.approx(71.5625e-12)


def test_tail_drift_keeps_the_sign():
    falling = np.linspace(0.0, -16e-12, 65)
    assert loop.tail_drift(falling, 64) == pytest.approx(-16e-12)
    assert loop.tail_drift(falling, 32) == pytest.approx(-8e-12)


def test_tail_drift_needs_the_window():
    with pytest.raises(MeasureError):
        loop.tail_drift(np.zeros(64), 64)


# TEN-CYCLE RUN

def test_ten_cycle_deck_starts_in_lock_with_the_step(monkeypatch, tmp_path):
    seen = {}

    def run(folder, name, text, timeout_s=None, prepared=False):
        seen["deck"] = text
        raise loop.spice.SimulationError("stop here")

    monkeypatch.setattr(loop.spice, "run", run)
    levels = decks.read_levels(level_waves(), 10e-9, 20e-9)
    with pytest.raises(loop.spice.SimulationError):
        loop.ten_cycle_run(ENV, str(tmp_path), dict(fit(4.0e9, 5.6e8), levels=levels), 0.6123)
    deck = seen["deck"]
    assert ".ic v(vctrl)=0.612300 v(xip.xpll.xlf.nz)=0.612300" in deck
    assert "v(xip.xpll.xvco.pgate)=0.690000" in deck
    assert "let want = tnext - 3.000000e-10" in deck


def test_long_run_deck_covers_its_cycles(monkeypatch, tmp_path):
    seen = {}

    def run(folder, name, text, timeout_s=None, prepared=False):
        seen[name] = text
        raise loop.spice.SimulationError("stop here")

    monkeypatch.setattr(loop.spice, "run", run)
    levels = decks.read_levels(level_waves(), 10e-9, 20e-9)
    with pytest.raises(loop.spice.SimulationError):
        loop.ten_cycle_run(ENV, str(tmp_path), dict(fit(4.0e9, 5.6e8), levels=levels), 0.6123, 20, "long_20")
    deck = seen["long_20"]
    assert deck.startswith("copwcl whole transistor IP: 20 reference cycles from lock")
    assert "tran 5.000e-12 2.120000e-07 0" in deck and "long_20_waves.txt" in deck


# DECK TEMPLATES

def test_fill_replaces_every_placeholder(tmp_path, monkeypatch):
    (tmp_path / "t.sp").write_text("title\nv1 a 0 {vdd}\n{start}\n.end\n")
    monkeypatch.setattr(decks, "BENCHES", str(tmp_path))
    assert decks.fill("t", {"vdd": "1.2", "start": ""}) == "title\nv1 a 0 1.2\n\n.end\n"


@pytest.mark.parametrize("values", [{"vdd": "1.2"}, {"vdd": "1.2", "start": "", "stray": "1"}])
def test_fill_fails_on_a_missing_or_unused_value(tmp_path, monkeypatch, values):
    (tmp_path / "t.sp").write_text("title\nv1 a 0 {vdd}\n{start}\n.end\n")
    monkeypatch.setattr(decks, "BENCHES", str(tmp_path))
    with pytest.raises(loop.spice.SimulationError):
        decks.fill("t", values)


def test_fill_fails_without_the_template(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "BENCHES", str(tmp_path))
    with pytest.raises(loop.spice.SimulationError):
        decks.fill("none", {})


@pytest.mark.parametrize("name", ["loop_ip", "loop_settle", "loop_osc"])
def test_templates_begin_with_a_title_and_end_the_deck(name):
    with open(os.path.join(decks.BENCHES, name + ".sp")) as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith("copwcl ") and lines[-1] == ".end"


# MODEL COMPARISON

def step_response(cycles, start=300e-12, offset=0.0, tau=20.0):
    k = np.arange(cycles)
    return offset + (start - offset) * np.exp(-k / tau)


def test_response_gap_known_answer():
    transistors = step_response(11)
    model = transistors.copy()
    model[4] += 30e-12
    assert loop.response_gap(model, transistors) == pytest.approx(10.0)
    assert loop.response_gap(transistors, transistors) == 0.0


def test_response_gap_catches_a_factor_of_two_and_a_swapped_sign():
    transistors = step_response(11)
    # the model's decay to twice the size is 100 % of the step at the first cycle
    assert loop.response_gap(2 * transistors, transistors) == pytest.approx(100.0)
    assert loop.response_gap(-transistors, transistors) == pytest.approx(200.0)
    # twice the step as the reference halves the percentage
    assert loop.response_gap(transistors + 30e-12, transistors, step=600e-12) == pytest.approx(5.0)


def test_response_gap_relative_to_the_settled_value():
    # transistors settle at -21 ps from a 300 ps start, so their loop sees a 321 ps step; the
    # model settles at 0
    transistors = step_response(400, offset=-21e-12)
    model = step_response(400)
    assert loop.response_gap(model, transistors) == pytest.approx(7.0, abs=0.01)
    assert loop.response_gap(model, transistors, settled=64) == pytest.approx(7.0, abs=0.01)
    # started 321 ps from its own settled value, the model matches once both are taken from theirs
    model = step_response(400, start=321e-12)
    assert loop.response_gap(model, transistors, settled=64) < 0.01
    assert loop.response_gap(model, transistors) == pytest.approx(7.0, abs=0.01)
    # a slower model is still caught
    slow = step_response(400, start=321e-12, tau=40.0)
    assert loop.response_gap(slow, transistors, settled=64) > 15


@pytest.mark.parametrize("model, transistors", [
    (np.zeros(10), np.zeros(11)),                 # unequal lengths
    (np.zeros(0), np.zeros(0)),                   # nothing to compare
    (np.array([1e-12, np.nan]), np.zeros(2)),     # a garbled value
])
def test_response_gap_fails_on_bad_input(model, transistors):
    with pytest.raises(MeasureError):
        loop.response_gap(model, transistors)


def test_response_gap_needs_the_settling_window():
    with pytest.raises(MeasureError):
        loop.response_gap(np.zeros(32), np.zeros(32), settled=64)


def test_worse_of_the_two_in_either_order():
    assert loop.worse(4.5, 12.0) == 12.0
    assert loop.worse(12.0, 4.5) == 12.0


def write_errors(tmp_path, text):
    path = tmp_path / "errors.txt"
    path.write_text(text)
    return str(path)


def test_read_model_errors(tmp_path):
    path = write_errors(tmp_path, "# cycle error_ps vctrl_v nz_v\n0 300.0 0.6 0.6\n1 241.5 0.61 0.6\n\n"
                                  "2 180.25 0.615 0.601\n")
    assert loop.read_model_errors(path, 3, 300.0) == pytest.approx([300e-12, 241.5e-12, 180.25e-12])


@pytest.mark.parametrize("text", [
    "0 300.0 0.6 0.6\n1 241.5 0.6 0.6\n",                        # a cycle short
    "0 300.0 0.6 0.6\n1 241.5 0.6\n2 180 0.6 0.6\n",             # a column short
    "0 300.0 0.6 0.6\n1 24x.5 0.6 0.6\n2 180 0.6 0.6\n",         # garbled
    "0 300.0 0.6 0.6\n2 241.5 0.6 0.6\n3 180 0.6 0.6\n",         # a cycle left out
    "0 300.0 0.6 0.6\n1 nan 0.6 0.6\n2 180 0.6 0.6\n",           # not finite
    "0 -300.0 0.6 0.6\n1 -241.5 0.6 0.6\n2 -180 0.6 0.6\n",      # the opposite sign convention
    "0 0.3 0.6 0.6\n1 0.24 0.6 0.6\n2 0.18 0.6 0.6\n",           # in ns
])
def test_read_model_errors_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        loop.read_model_errors(write_errors(tmp_path, text), 3, 300.0)


def test_read_model_errors_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        loop.read_model_errors(str(tmp_path / "none.txt"), 3, 300.0)


def test_model_tuning_follows_the_fit_and_the_measured_point():
    quadratic = dict(fit(4.01e9, 5e8, -2e8), points=[0.425, 0.575, 0.725])
    table = loop.model_tuning(quadratic)
    assert table["tune_vctrl_v"][0] == pytest.approx(0.425) and table["tune_vctrl_v"][-1] == pytest.approx(0.725)
    assert len(table["tune_vctrl_v"]) == 13
    freqs = np.array(table["tune_hz_7"])
    assert freqs[6] == pytest.approx(4.01e9)
    # linear between the points, within 0.1 MHz of the quadratic
    mid = 0.5 * (np.array(table["tune_vctrl_v"][:-1]) + np.array(table["tune_vctrl_v"][1:]))
    between = 0.5 * (freqs[:-1] + freqs[1:])
    assert np.max(np.abs(between - [loop.fitted_frequency(quadratic, v) for v in mid])) < 0.1e6
    moved = loop.model_tuning(quadratic, 0.6, loop.fitted_frequency(quadratic, 0.6) - 3e6)
    assert np.array(moved["tune_hz_7"]) - freqs == pytest.approx(np.full(13, -3e6))


FAKE_MODEL = '''#!/usr/bin/env python3
import sys
args = dict(zip(sys.argv[2::2], sys.argv[3::2]))
start = float(args["--error-ps"])
with open(args["--out"], "w") as handle:
    for k in range(int(args["--cycles"])):
        handle.write(f"{k} {start * 0.95 ** k:.6f} 0.6 0.6\\n")
'''


def fake_model(monkeypatch, tmp_path):
    path = tmp_path / "copwcl_model"
    path.write_text(FAKE_MODEL)
    path.chmod(0o755)
    monkeypatch.setattr(loop, "MODEL", str(path))
    monkeypatch.setattr(loop, "block_params", lambda env, folder: {})
    monkeypatch.setattr(loop, "write_model_params", lambda path, params, tuning, comment: None)


def model_figures(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("settle_tau, ten_tau", [(1 / -np.log(0.95), 8.0), (40.0, 1 / -np.log(0.95))])
def test_model_part_prints_the_worse_gap(monkeypatch, tmp_path, capsys, settle_tau, ten_tau):
    fake_model(monkeypatch, tmp_path)
    env = dict(ENV, SIGNOFF_CORNER="typ_1p20V_27C")
    quadratic = dict(fit(4.0e9, 5e8), points=[0.425, 0.575, 0.725])
    settle = step_response(400, offset=-21e-12, tau=settle_tau)
    ten = step_response(11, tau=ten_tau)
    start = {"vctrl": 0.575, "nz": 0.575}
    loop.model_part(env, str(tmp_path), {}, quadratic, (0.6, 4.0e9), (settle, start), (ten, start))
    figures = model_figures(capsys)
    model_ten = step_response(11, tau=1 / -np.log(0.95))
    assert figures["model_error_ten_pct"] == pytest.approx(loop.response_gap(model_ten, ten), rel=1e-3, abs=0.01)
    model_settle = step_response(400, start=321e-12, tau=1 / -np.log(0.95))
    assert figures["model_error_settle_pct"] == pytest.approx(
        loop.response_gap(model_settle, settle, settled=64), rel=1e-2, abs=0.01)
    assert figures["settle_offset_ps"] == pytest.approx(-21, abs=0.1)
    assert figures["model_offset_gap_pct"] == pytest.approx(7.0, abs=0.05)
    assert figures["model_error_pct"] == pytest.approx(
        max(figures["model_error_ten_pct"], figures["model_error_settle_pct"]), rel=1e-3)
    assert figures["model_error_pct"] > 5


def test_model_part_without_the_model_is_not_built(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "MODEL", str(tmp_path / "none"))
    monkeypatch.setattr(loop, "block_params", lambda env, folder: {})
    monkeypatch.setattr(loop, "write_model_params", lambda path, params, tuning, comment: None)
    start = {"vctrl": 0.575, "nz": 0.575}
    with pytest.raises(loop.NotBuilt):
        loop.model_part(dict(ENV, SIGNOFF_CORNER="typ_1p20V_27C"), str(tmp_path), {},
                        dict(fit(4.0e9, 5e8), points=[0.425, 0.575, 0.725]), (0.6, 4.0e9),
                        (step_response(400), start), (step_response(11), start))


# MAIN JOB

import main_job  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock error | at most 20 | 21.4 | ps | typ | 21.4 | 21.4 | missed on the schematic |
| Lock error | at most 20 | 21.4 | ps | typ | 21.4 | 21.4 | missed on the schematic |
| Count | at most 0 |  |  |  |  |  | not measured |
"""


def test_main_job_reads_the_table_and_keeps_repeated_rows(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    header, rows = main_job.read_table(str(path))
    assert len(header) == 2 and len(rows) == 3
    assert rows[0][1]["Worst"] == "21.4" and rows[2][1]["Status"] == "not measured"


@pytest.mark.parametrize("text", ["", "| Row | Worst |\n|---|---|\n| a | 1 |\n",
                                  TABLE.replace("| ps | typ | 21.4", "| ps | 21.4", 1)])
def test_main_job_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(main_job.JobError):
        main_job.read_table(str(path))


def test_main_job_pending_reason_by_pattern():
    pending = [("copwcl:spec:lock_*", "offset"), ("copwcl:spec:power", "watts"), ("model", "not built")]
    assert main_job.pending_reason(pending, "copwcl:spec:lock_count") == "offset"
    assert main_job.pending_reason(pending, "copwcl:spec:power") == "watts"
    assert main_job.pending_reason(pending, "copwcl:spec:model_agreement") is None


def test_main_job_rows_of_the_bench_at_the_corner():
    config = {"spec": [{"name": "a", "figure": "loop.x"}, {"name": "b", "figure": "ripple.y"},
                       {"name": "c", "figure": "loop.z", "corners": ["slow"]}]}
    assert [row["name"] for row in main_job.bench_rows(config, "loop", "typ")] == ["a"]
    with pytest.raises(main_job.JobError):
        main_job.bench_rows(config, "flow", "typ")


# MODEL BENCH

def test_pass_figures_prints_the_model_figures(capsys):
    found = loop.pass_figures("coldstart_us = 14.2\nlock_band = 6\nnote\n", ["coldstart_us", "lock_band"])
    assert found == {"coldstart_us": 14.2, "lock_band": 6.0}
    assert capsys.readouterr().out.splitlines() == ["coldstart_us = 14.2", "lock_band = 6", "note"]


@pytest.mark.parametrize("text", ["coldstart_us = 14.2\n", "coldstart_us = 14.2\nlock_band = six\n"])
def test_pass_figures_fail_on_a_missing_or_garbled_figure(text):
    with pytest.raises(MeasureError):
        loop.pass_figures(text, ["coldstart_us", "lock_band"])


# STAGES SIDE BY SIDE

def test_side_by_side_runs_the_stages_at_once(capsys):
    import threading
    both = threading.Barrier(2, timeout=5)

    def stage(value):
        both.wait()
        return value

    results = loop.Progress().side_by_side({"settling run": lambda: stage(1), "ten-cycle run": lambda: stage(2)})
    assert results == {"settling run": 1, "ten-cycle run": 2}
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("progress: settling run done in") for line in lines) == 1
    assert sum(line.startswith("progress: ten-cycle run done in") for line in lines) == 1


def test_side_by_side_waits_for_every_stage_then_fails(capsys):
    ended = []

    def fails():
        raise loop.spice.SimulationError("settle: ngspice failed")

    def slow():
        import time
        time.sleep(0.2)
        ended.append("ten")
        return 2

    with pytest.raises(loop.spice.SimulationError):
        loop.Progress().side_by_side({"settling run": fails, "ten-cycle run": slow})
    assert ended == ["ten"]
    out = capsys.readouterr().out
    assert "progress: settling run failed after" in out
    assert "progress: ten-cycle run done in" in out
