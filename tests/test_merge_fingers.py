"""scripts/merge_fingers.py: parallel fingers as one instance, everything else as written."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers as mf  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")

# two fingers of one device, the second written with drain and source the other way round, a third
# device on the same nets but another width, and a series device that shares only the gate
NETLIST = """* test netlist
.subckt t a b g vss
X0 a g b vss sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=12u as=4p ps=14u w=4u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=0.13u pre_layout=0
X4 a vss cap_cmim l=5u w=5u
Cw0 a b 1e-15
.ends t
"""


def parsed(lines):
    return [mf.parse_mos(line) for line in lines if mf.parse_mos(line)]


def test_two_fingers_in_both_orders_merge_with_their_areas():
    out = mf.merge(NETLIST.splitlines(keepends=True))
    devices = {name: (nodes, params) for name, nodes, _, params in parsed(out)}
    assert set(devices) == {"X0", "X2", "X3"}
    nodes, params = devices["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert params["m"] == "2"
    # X1's drain is X0's source: its as/ps count on the merged drain side
    assert mf.value(params["ad"]) == pytest.approx((2e-12 + 4e-12) / 2)
    assert mf.value(params["as"]) == pytest.approx((1e-12 + 3e-12) / 2)
    assert mf.value(params["pd"]) == pytest.approx((10e-6 + 14e-6) / 2)
    assert mf.value(params["ps"]) == pytest.approx((5e-6 + 12e-6) / 2)
    assert "m" not in devices["X2"][1] and "m" not in devices["X3"][1]


def test_other_lines_pass_unchanged():
    out = mf.merge(NETLIST.splitlines(keepends=True))
    text = "".join(out)
    for line in ("X4 a vss cap_cmim l=5u w=5u\n", "Cw0 a b 1e-15\n", ".ends t\n", ".subckt t a b g vss\n"):
        assert line in text


def test_a_group_given_m_counts_it():
    lines = ["X0 a g b vss sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=3\n",
             "X1 a g b vss sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n"]
    (_, _, _, params), = parsed(mf.merge(lines))
    assert params["m"] == "4"


def test_garbled_device_fails():
    with pytest.raises(mf.MergeError):
        mf.merge(["X0 a g b vss sg13_lv_nmos ad=1p pd=1u w=1u l=1u\n"])
    with pytest.raises(mf.MergeError):
        mf.merge(["X0 a g b vss sg13_lv_nmos ad=1x pd=1u as=1p ps=1u w=1u l=1u\n"])
    with pytest.raises(mf.MergeError):
        mf.merge(["X0 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u junk\n"])


def test_missing_or_empty_input_fails(tmp_path):
    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "o")],
                             capture_output=True, text=True)
    assert missing.returncode == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, SCRIPT, str(empty), str(tmp_path / "o")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "o").exists()
