import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

from div_measure import SlopeError, parse_figures, slope  # noqa: E402


def test_known_slope():
    volts = [1.116, 1.128, 1.140, 1.152, 1.164]
    delays = [300 - 0.25 * (v - 1.14) * 1e3 for v in volts]
    assert slope([v * 1e3 for v in volts], delays) == pytest.approx(-0.25, rel=1e-9)


def test_factor_two_and_sign():
    x = [0, 1, 2, 3]
    assert slope(x, [0, 2, 4, 6]) == pytest.approx(2.0)
    assert slope(x, [6, 4, 2, 0]) == pytest.approx(-2.0)
    assert slope(x, [0, 1, 2, 3]) != pytest.approx(2.0)


def test_order_of_points_does_not_matter():
    assert slope([3, 1, 2, 0], [6, 2, 4, 0]) == pytest.approx(2.0)


def test_missing_or_garbled_input_raises():
    with pytest.raises(SlopeError):
        slope(None, [1, 2, 3])
    with pytest.raises(SlopeError):
        slope([1, 2], [1, 2])
    with pytest.raises(SlopeError):
        slope([1, 2, 3], [1, 2])
    with pytest.raises(SlopeError):
        slope([1, 1, 1], [1, 2, 3])
    with pytest.raises(SlopeError):
        slope([1, 2, 3], [1, float("nan"), 3])


def test_parse_figures():
    text = "delay_ps = 12.5\nrubbish line\nvddr_v = 1.0\nmeas tran x = 3 from=1\n"
    figures = parse_figures(text)
    assert figures["delay_ps"] == 12.5
    assert figures["vddr_v"] == 1.0
    assert "meas tran x" not in figures
