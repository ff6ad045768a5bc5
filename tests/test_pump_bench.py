import math
import os
import stat
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop  # noqa: E402
import measure  # noqa: E402
import pump_bench  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL = os.path.join(ROOT, "build", "model", "copwcl_model")
WINDOW = pump_bench.WINDOW


def params(**changes):
    values = {"corner": "typ_1p20V_27C", "temp_c": 27.0, "vdd_v": 1.2, "fref_hz": 125e6, "ratio": 32,
              "pump_vctrl_v": [0.25 + 0.05 * k for k in range(14)], "pump_up_a": [150e-6] * 14,
              "pump_dn_a": [150e-6] * 14, "pump_leak_a": [0.0] * 14, "filter_r_ohm": 3.9e3,
              "filter_c1_f": 105e-12, "filter_c2_f": 7.5e-12}
    values.update(changes)
    return values


def write(tmp_path, values, gain=500e6, code=7):
    path = str(tmp_path / "crossover.params")
    freqs = [4.0e9 + gain * (v - 0.575) for v in WINDOW]
    loop.write_model_params(path, values, {"tune_vctrl_v": WINDOW, f"tune_hz_{code}": freqs}, "test")
    return path


def hand(icp, kvco, r=3.9e3, c1=105e-12, c2=7.5e-12):
    """|G| = 1 by bisection, computed here apart from the model."""
    low, high = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        w = 2 * math.pi * mid
        z = (1 + 1j * w * r * c1) / (1j * w * (c1 + c2) * (1 + 1j * w * r * c1 * c2 / (c1 + c2)))
        low, high = (mid, high) if abs(icp * kvco * z / (1j * w * 32)) > 1 else (low, mid)
    return low / 1e6


@pytest.fixture
def model(monkeypatch):
    assert os.access(MODEL, os.X_OK), f"{MODEL} missing: run make model"
    monkeypatch.setattr(loop, "MODEL", MODEL)


def test_crossover_known_answer(tmp_path, model, capsys):
    path = write(tmp_path, params())
    assert pump_bench.model_crossover(path, 7, 0.575) == pytest.approx(hand(150e-6, 500e6), rel=1e-5)
    assert "crossover_mhz = " in capsys.readouterr().out


def test_half_the_pump_current_is_caught(tmp_path, model):
    full = pump_bench.model_crossover(write(tmp_path, params()), 7, 0.575)
    half = pump_bench.model_crossover(write(tmp_path, params(pump_up_a=[75e-6] * 14, pump_dn_a=[75e-6] * 14)),
                                      7, 0.575)
    assert half == pytest.approx(hand(75e-6, 500e6), rel=1e-5)
    assert half < 1.0 < full


def test_the_band_written_is_the_band_read(tmp_path, model):
    path = write(tmp_path, params(), code=7)
    with pytest.raises(RuntimeError, match="tune_hz_8"):
        pump_bench.model_crossover(path, 8, 0.575)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "MODEL", str(tmp_path / "none"))
    with pytest.raises(loop.NotBuilt):
        pump_bench.model_crossover(write(tmp_path, params()), 7, 0.575)


@pytest.mark.parametrize("output", ["", "bandwidth_mhz = 1.4\n", "crossover_mhz = fast\n"])
def test_model_printing_nothing_parseable_fails(tmp_path, monkeypatch, output):
    fake = tmp_path / "fake_model"
    fake.write_text("#!/bin/sh\nprintf '" + output.replace("\n", "\\n") + "'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(loop, "MODEL", str(fake))
    with pytest.raises(measure.MeasureError):
        pump_bench.model_crossover(write(tmp_path, params()), 7, 0.575)


def test_bench_fails_without_the_model(tmp_path):
    # the bench stops before any simulation, with a message and a non-zero exit
    env = dict(os.environ, SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="typ_1p20V_27C", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "pump_bench.py")], cwd=tmp_path,
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0 and "not built" in result.stderr
    assert "crossover_mhz" not in result.stdout


# LOCK DECK

ENV = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice"}


def test_lock_deck_takes_the_held_copies_current():
    text = pump_bench.lock_deck(ENV, 134.073)
    assert 'set icp_amps = "134.073"' in text
    assert pump_bench.ICP_MARK not in text
    # the held copies run only in their own DC deck
    assert "xcpup" not in text and "dc vheld" not in text
    held = pump_bench.pump_deck(ENV, pump_bench.DC_DECK)
    assert "xcpup" in held and "dc vheld" in held and 'echo "icp_up_ua' in held


def test_lock_deck_without_its_mark_fails(tmp_path, monkeypatch):
    deck = tmp_path / "pump.sp"
    deck.write_text("pump\n.control\nset icp_amps = \"150\"\n.endc\n.end\n")
    monkeypatch.setattr(pump_bench, "DECK", str(deck))
    with pytest.raises(pump_bench.spice.SimulationError):
        pump_bench.lock_deck(ENV, 134.073)
