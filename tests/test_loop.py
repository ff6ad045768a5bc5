import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop  # noqa: E402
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
    text = loop.band_sources(5, 1.2)
    assert "vb3 b3 0 0" in text and "vb2 b2 0 1.2" in text
    assert "vb1 b1 0 0" in text and "vb0 b0 0 1.2" in text


def test_placement_reads_both_edges_and_moves_the_reference():
    text = loop.placement("v(ref)", "v(div)", 0.6, 36e-9, 40e-9, 8e-9, 300e-12, 1.2, 2e-6)
    assert "meas tran tref when v(ref)=0.6000 rise=LAST" in text
    assert "meas tran tdiv when v(div)=0.6000 rise=LAST" in text
    assert "let want = tnext - 3.000000e-10" in text
    assert "alter @vref[pulse]" in text and text.rstrip().endswith("resume")


def test_ip_deck_starts_from_lock_when_asked():
    text = loop.ip_deck(ENV, "t", 7, 100e-9, 30e-9, 30e-12, 8e-9, vctrl_start=0.56)
    assert ".ic v(vctrl)=0.560000 v(xip.xpll.xlf.nz)=0.560000" in text
    assert "vpreset lf_preset 0 0" in text
    assert "ikick 0 xip.xpll.outp" in text
    preset = loop.ip_deck(ENV, "t", 7, 100e-9, 30e-9, 30e-12, 8e-9)
    assert ".ic v(vctrl)" not in preset and "vpreset lf_preset 0 pwl(" in preset


def test_settle_deck_uses_the_fit():
    text = loop.settle_deck(ENV, fit(4.01e9, 5.6e8, -2e8), 2e-6, 40e-9, 300e-12)
    assert "f0=4.010000e+09" in text and "k1=5.600000e+08" in text
    assert "sg13g2_inv_4" in text
