import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spice  # noqa: E402

SCHEMATIC = """* pw_core as drawn in the schematic
.subckt pw_pump clk en vc vddr vss
xmn_a idle idle btail vss sg13_lv_nmos w=1u l=1u
.ends
.subckt pw_core in clk en vc out vddr vss
xfall in pulse vddr vss pw_fall
xpump clk en vc vddr vss pw_pump
.ends
"""

EXTRACTED = """* pw_core, extracted
.subckt pw_core in clk en vc out vddr vss
X0 xpump_idle xpump_idle xpump_btail vss sg13_lv_nmos ad=0.5p
+ w=1u l=1u
X1 xfall_inb in vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_inner_net_of_a_schematic_keeps_the_hierarchy():
    assert spice.inner_net(SCHEMATIC, "pw_core", "xpump.idle") == "xpump.idle"


def test_inner_net_of_an_extraction_is_flat():
    assert spice.inner_net(EXTRACTED, "pw_core", "xpump.idle") == "xpump_idle"
    assert spice.inner_net(EXTRACTED, "pw_core", "xfall.inb") == "xfall_inb"


def test_inner_net_of_the_cell_level_is_unchanged():
    assert spice.inner_net(EXTRACTED, "pw_core", "pulse") == "pulse"


def test_inner_net_missing_net_or_cell_fails():
    with pytest.raises(spice.SimulationError):
        spice.inner_net(EXTRACTED, "pw_core", "xpump.rep")
    with pytest.raises(spice.SimulationError):
        spice.inner_net(SCHEMATIC, "pw_core", "xdelay.dly")
    with pytest.raises(spice.SimulationError):
        spice.inner_net(EXTRACTED, "clkbuf", "xpump.idle")


def test_inner_probes_rename_only_the_instance_asked():
    text = "meas tran a avg v(xcore.xpump.idle) from=1n\nmeas tran b avg v(xbuf.xpump.idle)\nv(xcore.pulse)"
    renamed = spice.inner_probes(text, EXTRACTED, "xcore", "pw_core")
    assert "v(xcore.xpump_idle)" in renamed
    assert "v(xbuf.xpump.idle)" in renamed
    assert "v(xcore.pulse)" in renamed
    assert spice.inner_probes(text, SCHEMATIC, "xcore", "pw_core") == text


def test_run_many_runs_every_deck_and_raises_a_failure(tmp_path, monkeypatch):
    ran = []

    def fake_run(folder, name, text, timeout_s=None, prepared=False):
        assert prepared
        ran.append(name)
        if name == "bad":
            raise spice.SimulationError("bad: ngspice failed")
        return os.path.join(folder, name + ".log")

    monkeypatch.setattr(spice, "prepare", lambda folder: None)
    monkeypatch.setattr(spice, "run", fake_run)
    logs = spice.run_many([(str(tmp_path), "a", ""), (str(tmp_path), "b", "")], workers=2)
    assert logs == [os.path.join(str(tmp_path), "a.log"), os.path.join(str(tmp_path), "b.log")]
    with pytest.raises(spice.SimulationError):
        spice.run_many([(str(tmp_path), "bad", ""), (str(tmp_path), "c", "")], workers=2)
    assert sorted(ran) == ["a", "b", "bad", "c"]


def test_cpu_minutes_counts_a_waited_child():
    import subprocess
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert spice.cpu_minutes() > before


def test_in_parallel_keeps_the_order_of_the_calls():
    import time

    def late(value, wait):
        time.sleep(wait)
        return value

    # the first call ends last
    assert spice.in_parallel([(late, (3.0, 0.2)), (late, (1.5, 0.0)), (late, (-2.0, 0.1))]) == [3.0, 1.5, -2.0]
    assert spice.in_parallel([(late, (7, 0.1)), (late, (-1, 0.0))], workers=1) == [7, -1]


def test_in_parallel_raises_after_every_call_has_ended():
    import time
    ended = []

    def fails():
        raise spice.SimulationError("band 3 failed")

    def slow():
        time.sleep(0.2)
        ended.append(True)
        return 1

    with pytest.raises(spice.SimulationError, match="band 3"):
        spice.in_parallel([(fails, ()), (slow, ())])
    assert ended == [True]
