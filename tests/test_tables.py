import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tables  # noqa: E402


# TRANSIT FREQUENCY

def test_transit_frequency_known_answer():
    # 1 mS into 1 + 0.5 + 0.5 fF is 79.58 GHz
    ft = tables.transit_frequency([1e-3], [1e-15], [0.5e-15], [0.5e-15])
    assert ft[0] == pytest.approx(1e-3 / (2 * math.pi * 2e-15), rel=1e-9)
    assert ft[0] / 1e9 == pytest.approx(79.577, rel=1e-4)


def test_transit_frequency_counts_both_overlaps():
    without_overlap = tables.transit_frequency([1e-3], [2e-15], [0.0], [0.0])
    with_overlap = tables.transit_frequency([1e-3], [1e-15], [0.5e-15], [0.5e-15])
    assert with_overlap[0] == pytest.approx(without_overlap[0], rel=1e-9)
    half_capacitance = tables.transit_frequency([1e-3], [1e-15], [0.0], [0.0])
    assert half_capacitance[0] == pytest.approx(2 * with_overlap[0], rel=1e-9)


@pytest.mark.parametrize("cgg", [[0.0], [-1e-15], [float("nan")], []])
def test_transit_frequency_rejects_bad_capacitance(cgg):
    gm = [1e-3] * len(cgg)
    with pytest.raises(ValueError):
        tables.transit_frequency(gm, cgg, [0.0] * len(cgg), [0.0] * len(cgg))


def test_transit_frequency_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        tables.transit_frequency([1e-3, 2e-3], [1e-15], [0.0], [0.0])


# GM/ID INTERPOLATION

def test_value_at_gm_id_known_answer_beyond_peak():
    gm_id = np.array([20.0, 25.0, 20.0, 15.0, 10.0, 5.0])
    vgs = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    # 20 is met below the peak too; the strong-inversion side is the one taken
    assert tables.value_at_gm_id(gm_id, vgs, 20.0) == pytest.approx(0.4)
    assert tables.value_at_gm_id(gm_id, vgs, 12.5) == pytest.approx(0.55)
    assert tables.value_at_gm_id(gm_id, vgs, 10.0) == pytest.approx(0.6)


def test_value_at_gm_id_outside_sweep_raises():
    gm_id = np.array([25.0, 20.0, 15.0])
    with pytest.raises(ValueError):
        tables.value_at_gm_id(gm_id, [0.3, 0.4, 0.5], 10.0)
    with pytest.raises(ValueError):
        tables.value_at_gm_id(gm_id, [0.3, 0.4, 0.5], 30.0)


def test_value_at_gm_id_garbled_input_raises():
    with pytest.raises(ValueError):
        tables.value_at_gm_id([25.0, 20.0, 21.0, 15.0], [0.3, 0.4, 0.5, 0.6], 18.0)
    with pytest.raises(ValueError):
        tables.value_at_gm_id([25.0, float("nan"), 15.0], [0.3, 0.4, 0.5], 18.0)
    with pytest.raises(ValueError):
        tables.value_at_gm_id([25.0, 20.0], [0.3], 22.0)


# DELAY SENSITIVITY

def test_log_delay_slope_known_answer():
    supplies = np.array([1.08, 1.14, 1.20, 1.26, 1.32])
    delays = 50e-12 * np.exp(-1.6 * (supplies - 1.2))
    assert tables.log_delay_slope(supplies, delays) == pytest.approx(-1.6, rel=1e-9)


def test_log_delay_slope_is_natural_log_and_sign():
    supplies = [1.1, 1.3]
    # halving the delay over 0.2 V is ln(0.5)/0.2 = -3.466 1/V, not log10 or log2
    assert tables.log_delay_slope(supplies, [100.0, 50.0]) == pytest.approx(-3.4657, rel=1e-4)
    assert tables.log_delay_slope(supplies, [50.0, 100.0]) == pytest.approx(3.4657, rel=1e-4)
    # the unit of the delay does not enter
    assert tables.log_delay_slope(supplies, [200.0, 100.0]) == pytest.approx(-3.4657, rel=1e-4)


@pytest.mark.parametrize("delays", [[50.0, 0.0, 40.0], [50.0, -1.0, 40.0], [50.0, float("nan"), 40.0], [50.0, 45.0]])
def test_log_delay_slope_rejects_bad_delays(delays):
    with pytest.raises(ValueError):
        tables.log_delay_slope([1.14, 1.2, 1.26], delays)


# NGSPICE OUTPUT

def test_read_wrdata_by_name(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text(" v-sweep  @a[gm]  @a[cgg]\n 0.2 1e-3 2e-15\n 0.3 2e-3 3e-15\n")
    data = tables.read_wrdata(path, ["@a[cgg]", "@a[gm]"])
    assert np.allclose(data["v-sweep"], [0.2, 0.3])
    assert np.allclose(data["@a[gm]"], [1e-3, 2e-3])
    assert np.allclose(data["@a[cgg]"], [2e-15, 3e-15])


@pytest.mark.parametrize("text", [
    " v-sweep  @a[gm]\n 0.2 1e-3\n",                      # a vector missing
    " v-sweep  @a[gm]  @a[cgg]\n 0.2 1e-3\n",             # a short row
    " v-sweep  @a[gm]  @a[cgg]\n 0.2 1e-3 nan\n",         # not finite
    " v-sweep  @a[gm]  @a[cgg]\n",                        # no rows
    " v-sweep  @a[gm]  @a[cgg]\n 0.2 1e-3 x\n",           # garbled
])
def test_read_wrdata_rejects_bad_files(tmp_path, text):
    path = tmp_path / "n.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        tables.read_wrdata(path, ["@a[gm]", "@a[cgg]"])


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_wrdata(tmp_path / "absent.txt", ["@a[gm]"])


LOG = """
tr_inverter_5       =  7.406913e-11 targ=  2.107505e-10 trig=  1.366814e-10
tr_inverter_50      =  3.000000e-10 targ=  2.107505e-10 trig=  1.366814e-10
Error: measure  tf_inverter_5  trig(TRIG) : out of interval
 .meas tran tf_inverter_5 trig v(a) val=0.6 rise=3 targ v(y) val=0.6 fall=1 failed!
"""


def test_parse_measures_takes_the_exact_name():
    values = tables.parse_measures(LOG, ["tr_inverter_5", "tr_inverter_50"])
    assert values["tr_inverter_5"] == pytest.approx(7.406913e-11)
    assert values["tr_inverter_50"] == pytest.approx(3e-10)


def test_parse_measures_failed_or_absent_raises():
    with pytest.raises(ValueError):
        tables.parse_measures(LOG, ["tf_inverter_5"])
    with pytest.raises(ValueError):
        tables.parse_measures(LOG, ["sr_inverter_5"])
