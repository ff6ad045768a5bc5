import ctypes
import glob
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
FW_BENCH = os.path.join(ROOT, "build", "model", "fw_bench")
LOGIC = os.path.join(ROOT, "build", "model", "logic_bench")
FW_SOURCE = os.path.join(ROOT, "fw", "copwcl_fw.c")

TYP = os.path.join(CASES, "params_typ_1p20V_27C.txt")
SLOW = os.path.join(CASES, "params_slow_1p14V_125C.txt")
FAST = os.path.join(CASES, "params_fast_1p26V_m40C.txt")

OK, TIMEOUT, CAL_FAIL, LOSS_OF_LOCK, BAD_ARGUMENT, READ_ONLY, NO_DEVICE = range(7)
CTRL, BAND, STATUS, RESULT, VDDR_WAIT, SETTLE_WAIT, COUNT_L, COUNT_H, ID = range(9)
LOCKED, LOL, SETTLED, CAL_FAIL_BIT, VDDR_OK = 0x01, 0x02, 0x04, 0x08, 0x10


# BRING-UP ON THE MODEL

def fw_bench(*args):
    assert os.access(FW_BENCH, os.X_OK), f"{FW_BENCH} missing: run make model"
    return subprocess.run([FW_BENCH, *args], capture_output=True, text=True, timeout=120)


def parse(text):
    run = {"before": {}, "after": {}}
    for line in text.splitlines():
        register = re.fullmatch(r"register 0x([0-9A-F]) = 0x([0-9A-F]{2}) 0x([0-9A-F]{2})", line)
        if register:
            addr = int(register.group(1), 16)
            run["before"][addr] = int(register.group(2), 16)
            run["after"][addr] = int(register.group(3), 16)
        elif line.startswith("outputs = "):
            words = line[len("outputs = "):].split()
            run["outputs"] = {words[k]: int(words[k + 1]) for k in range(0, len(words), 2)}
        else:
            key, value = line.split(" = ")
            run[key] = value
    assert len(run["before"]) == 16 and "outputs" in run and "code" in run, text
    return run


def bring_up(*args):
    result = fw_bench(*args)
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


def assert_cleared(run):
    """Every enable it set is off again and the fields it wrote are back."""
    assert int(run["writes"]) > 0
    assert run["after"][CTRL] == 0x00
    assert run["after"][BAND] == run["before"][BAND]
    assert run["after"][SETTLE_WAIT] == run["before"][SETTLE_WAIT]
    assert run["after"][STATUS] & (LOCKED | SETTLED | VDDR_OK) == 0
    outputs = run["outputs"]
    assert [outputs[name] for name in ("bias_en", "vco_en", "creg_en", "cp_en", "pw_en")] == [0] * 5


def assert_untouched(run):
    assert run["writes"] == "0"
    assert run["before"] == run["after"]


@pytest.mark.parametrize("params, band", [(TYP, 6), (SLOW, 5), (FAST, 8)])
def test_start_at_each_corner(params, band):
    run = bring_up(f"params={params}")
    assert run["result"] == "ok" and run["code"] == str(OK)
    assert run["after"][CTRL] == 0x2E
    assert run["after"][STATUS] & (LOCKED | SETTLED | LOL | CAL_FAIL_BIT) == LOCKED | SETTLED
    assert run["after"][RESULT] == band
    assert run["outputs"]["band"] == band and run["outputs"]["pw_en"] == 1 and run["outputs"]["lf_preset"] == 0
    assert run["corrector_settled"] == "1"


def test_start_with_band_given():
    run = bring_up(f"params={TYP}", "band=3")
    assert run["code"] == str(OK)
    assert run["after"][CTRL] == 0x6E
    assert run["after"][BAND] == 3 and run["after"][RESULT] == 3


def test_cal_fail_clears_the_enables():
    run = bring_up(f"params={TYP}", "tune_scale=0.9")
    assert run["code"] == str(CAL_FAIL)
    assert run["after"][STATUS] & CAL_FAIL_BIT
    assert_cleared(run)


@pytest.mark.parametrize("fault", [["fault=stop_at_lock"], ["fault=slip_at_lock", "slip_hz=30e6", "settle_wait=255"],
                                   ["fault=slip_at_lock", "slip_hz=-30e6", "settle_wait=255"]])
def test_loss_of_lock_after_lock(fault):
    run = bring_up(f"params={TYP}", *fault)
    assert run["code"] == str(LOSS_OF_LOCK)
    assert_cleared(run)


def test_reference_never_arrives():
    run = bring_up(f"params={TYP}", "fault=no_reference")
    assert run["code"] == str(TIMEOUT)
    assert_cleared(run)


@pytest.mark.parametrize("band", ["16", "255", "-2"])
def test_band_out_of_range_writes_nothing(band):
    run = bring_up(f"params={TYP}", f"band={band}", "start_after_us=30")
    assert run["code"] == str(BAD_ARGUMENT)
    assert run["before"][STATUS] & (LOCKED | SETTLED) == LOCKED | SETTLED
    assert_untouched(run)


@pytest.mark.parametrize("write", ["2:255", "3:15", "6:0", "7:3", "8:0", "9:255", "15:1"])
def test_read_only_write_refused(write):
    run = bring_up(f"params={TYP}", f"write={write}", "start_after_us=30")
    assert run["code"] == str(READ_ONLY)
    assert_untouched(run)


def test_writable_register_written():
    run = bring_up(f"params={TYP}", "write=5:9", "start_after_us=30")
    assert run["code"] == str(OK) and run["writes"] == "1"
    assert run["before"][SETTLE_WAIT] == 0x08 and run["after"][SETTLE_WAIT] == 0x09


# The bench's own expectation must be able to miss, both ways round.
@pytest.mark.parametrize("args", [["expect=timeout"], ["tune_scale=0.9", "expect=ok"],
                                  ["fault=stop_at_lock", "expect=ok"], ["band=16", "expect=ok"]])
def test_wrong_expectation_misses(args):
    result = fw_bench(f"params={TYP}", *args)
    assert result.returncode == 0, result.stderr
    misses = re.findall(r"^misses = (\d+)$", result.stdout, re.MULTILINE)
    assert len(misses) == 1 and int(misses[0]) >= 1, result.stdout


@pytest.mark.parametrize("args", [[], ["params=/nonexistent/params.txt"], [f"params={TYP}", "band=three"],
                                  [f"params={TYP}", "fault=sometimes"], [f"params={TYP}", "colour=red"],
                                  [f"params={TYP}", "expect=fine"], [f"params={TYP}", "write=2"],
                                  [f"params={TYP}", "band"]])
def test_fw_bench_refuses_bad_input(args):
    result = fw_bench(*args)
    assert result.returncode != 0
    assert "code =" not in result.stdout


def test_fw_bench_refuses_garbled_params(tmp_path):
    text = open(TYP).read()
    garbled = tmp_path / "params.txt"
    garbled.write_text(text[: len(text) // 2] + "\nfilter_r_ohm 3900\n")
    result = fw_bench(f"params={garbled}")
    assert result.returncode != 0
    assert "code =" not in result.stdout


# LOGIC BENCH CASES

BRINGUP_CASES = sorted(glob.glob(os.path.join(CASES, "bringup_*.case")))


def logic_bench(*cases):
    assert os.access(LOGIC, os.X_OK), f"{LOGIC} missing: run make model"
    return subprocess.run([LOGIC, *cases], capture_output=True, text=True, timeout=300)


def test_bringup_cases_pass():
    assert len(BRINGUP_CASES) >= 11
    result = logic_bench(*BRINGUP_CASES)
    assert result.returncode == 0, result.stderr
    passes = re.findall(r"^case (bringup_\S+): pass\b", result.stdout, re.MULTILINE)
    assert len(passes) == len(BRINGUP_CASES), result.stdout
    assert "failures = 0" in result.stdout


def test_bringup_case_with_wrong_code_is_a_miss(tmp_path):
    shutil.copy(TYP, tmp_path)
    case = tmp_path / "bringup_wrong.case"
    case.write_text(open(os.path.join(CASES, "bringup_cal_fail.case")).read().replace("expect = cal_fail", "expect = ok"))
    result = logic_bench(str(case))
    assert result.returncode == 0, result.stderr
    assert re.search(r"^case bringup_wrong: miss: returned cal_fail, expected ok;", result.stdout, re.MULTILINE), result.stdout
    assert "failures = 1" in result.stdout


@pytest.mark.parametrize("change", [("expect = ok", "expect = fine"), ("expect = ok", ""),
                                    ("expect = ok", "expect = ok\nfault = sometimes"),
                                    ("expect = ok", "expect = ok\nband = 3.5"),
                                    ("expect = ok", "expect = ok\nwrite = 2"),
                                    ("expect = ok", "expect ok")])
def test_garbled_bringup_case_fails(tmp_path, change):
    shutil.copy(TYP, tmp_path)
    case = tmp_path / "bringup_garbled.case"
    text = open(os.path.join(CASES, "bringup_typ.case")).read()
    assert change[0] in text
    case.write_text(text.replace(change[0], change[1]))
    result = logic_bench(str(case))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_bringup_case_fails(tmp_path):
    result = logic_bench(str(tmp_path / "bringup_missing.case"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# THE C CODE ON A SCRIPTED BUS

READ = ctypes.CFUNCTYPE(ctypes.c_uint8, ctypes.c_void_p, ctypes.c_uint8)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint8)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read", READ), ("write", WRITE), ("wait", WAIT)]


class Config(ctypes.Structure):
    _fields_ = [("band", ctypes.c_int), ("settle_wait", ctypes.c_uint8), ("poll_cycles", ctypes.c_uint32),
                ("vddr_polls", ctypes.c_uint32), ("lock_polls", ctypes.c_uint32), ("settle_polls", ctypes.c_uint32)]


@pytest.fixture(scope="module")
def firmware(tmp_path_factory):
    gcc = shutil.which("gcc")
    assert gcc, "gcc not found"
    library = tmp_path_factory.mktemp("fw") / "libcopwcl_fw.so"
    subprocess.run([gcc, "-O2", "-std=c11", "-Wall", "-Wextra", "-Werror", "-shared", "-fPIC", "-o", str(library),
                    FW_SOURCE], check=True, capture_output=True, text=True, timeout=120)
    code = ctypes.CDLL(str(library))
    code.copwcl_write.argtypes = [ctypes.POINTER(Bus), ctypes.c_uint8, ctypes.c_uint8]
    code.copwcl_start.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Config)]
    code.copwcl_default_config.argtypes = [ctypes.POINTER(Config)]
    return code


class Device:
    """Registers of a scripted block: status(device) gives STATUS from what has been written."""

    def __init__(self, status=lambda device: 0, block_id=0xC5):
        self.registers = {CTRL: 0x01, BAND: 0x08, VDDR_WAIT: 0x06, SETTLE_WAIT: 0x08, ID: block_id}
        self.status = status
        self.writes, self.status_reads, self.cycles, self.reads = [], 0, 0, 0
        self.ctrl_history = []
        self.bus = Bus(None, READ(self.read), WRITE(self.write), WAIT(self.wait))

    def read(self, _, addr):
        self.reads += 1
        if addr == STATUS:
            self.status_reads += 1
            return self.status(self)
        return self.registers.get(addr, 0)

    def write(self, _, addr, value):
        self.writes.append((addr, value))
        if addr == CTRL:
            self.ctrl_history.append(value)
        self.registers[addr] = value & ~0x10 if addr == CTRL else value

    def wait(self, _, cycles):
        self.cycles += cycles


def config(firmware, **changes):
    value = Config()
    firmware.copwcl_default_config(ctypes.byref(value))
    for key, setting in changes.items():
        setattr(value, key, setting)
    return value


def start(firmware, device, **changes):
    return firmware.copwcl_start(ctypes.byref(device.bus), ctypes.byref(config(firmware, **changes)))


def healthy(locked_after=3, settled_after=2, lose=False):
    """vddr_ok once creg_en is set, locked some polls after the search write, settled after pw_req."""
    state = {"search": None, "pw": None}

    def status(device):
        ctrl = device.ctrl_history[-1] if device.ctrl_history else 0x01
        bits = VDDR_OK if ctrl & 0x08 else 0
        if state["search"] is None and any(value & 0x10 for value in device.ctrl_history):
            state["search"] = device.status_reads
        if state["search"] is not None and device.status_reads - state["search"] >= locked_after:
            bits |= LOCKED
            if ctrl & 0x20 and state["pw"] is None:
                state["pw"] = device.status_reads
            if state["pw"] is not None and lose:
                bits = (bits & ~LOCKED) | LOL
            elif state["pw"] is not None and device.status_reads - state["pw"] >= settled_after:
                bits |= SETTLED
        return bits

    return status


def test_scripted_start_order(firmware):
    device = Device(healthy())
    assert start(firmware, device) == OK
    assert device.ctrl_history == [0x00, 0x02, 0x0E, 0x1E, 0x2E]
    assert device.registers[BAND] == 0x08


def test_scripted_start_with_band(firmware):
    device = Device(healthy())
    assert start(firmware, device, band=12, settle_wait=20) == OK
    assert device.writes[0] == (SETTLE_WAIT, 20)
    assert (BAND, 12) in device.writes
    assert device.ctrl_history == [0x00, 0x02, 0x0E, 0x4E, 0x5E, 0x6E]


def test_scripted_wrong_id(firmware):
    device = Device(healthy(), block_id=0xC4)
    assert start(firmware, device) == NO_DEVICE
    assert device.writes == []


@pytest.mark.parametrize("polls", [5, 32])
def test_scripted_timeout_counts_polls(firmware, polls):
    device = Device(lambda device: 0)
    assert start(firmware, device, vddr_polls=polls, poll_cycles=10) == TIMEOUT
    assert device.status_reads == polls
    assert device.cycles == 16 + polls * 10
    assert device.writes[-3:] == [(CTRL, 0x00), (BAND, 0x08), (SETTLE_WAIT, 0x08)]


def test_scripted_lock_timeout(firmware):
    device = Device(healthy(locked_after=10 ** 6))
    assert start(firmware, device, lock_polls=7, settle_wait=30) == TIMEOUT
    assert device.status_reads == 1 + 7
    assert device.writes[-3:] == [(CTRL, 0x00), (BAND, 0x08), (SETTLE_WAIT, 0x08)]


def test_scripted_cal_fail(firmware):
    device = Device(lambda device: VDDR_OK | (CAL_FAIL_BIT if device.ctrl_history[-1] & 0x10 else 0))
    assert start(firmware, device, band=4) == CAL_FAIL
    assert device.writes[-3:] == [(CTRL, 0x00), (BAND, 0x08), (SETTLE_WAIT, 0x08)]


def test_scripted_loss_of_lock(firmware):
    device = Device(healthy(lose=True))
    assert start(firmware, device) == LOSS_OF_LOCK
    assert device.ctrl_history[-1] == 0x00


def test_scripted_settle_timeout(firmware):
    device = Device(healthy(settled_after=10 ** 6))
    assert start(firmware, device, settle_polls=9) == TIMEOUT
    assert device.ctrl_history[-1] == 0x00


@pytest.mark.parametrize("band", [16, 100, -2])
def test_scripted_bad_band_touches_nothing(firmware, band):
    device = Device(healthy())
    assert start(firmware, device, band=band) == BAD_ARGUMENT
    assert device.reads == 0 and device.writes == [] and device.cycles == 0


@pytest.mark.parametrize("band", [0, 15])
def test_scripted_band_ends_accepted(firmware, band):
    device = Device(healthy())
    assert start(firmware, device, band=band) == OK
    assert (BAND, band) in device.writes


@pytest.mark.parametrize("addr, value, code", [(STATUS, 0xFF, READ_ONLY), (RESULT, 0, READ_ONLY),
                                               (COUNT_L, 0, READ_ONLY), (COUNT_H, 0, READ_ONLY), (ID, 0, READ_ONLY),
                                               (0x9, 0, READ_ONLY), (0xF, 0, READ_ONLY), (BAND, 16, BAD_ARGUMENT),
                                               (CTRL, 0x80, BAD_ARGUMENT)])
def test_scripted_refused_writes(firmware, addr, value, code):
    device = Device()
    assert firmware.copwcl_write(ctypes.byref(device.bus), addr, value) == code
    assert device.reads == 0 and device.writes == []


@pytest.mark.parametrize("addr, value", [(CTRL, 0x7F), (BAND, 15), (VDDR_WAIT, 0xFF), (SETTLE_WAIT, 0)])
def test_scripted_accepted_writes(firmware, addr, value):
    device = Device()
    assert firmware.copwcl_write(ctypes.byref(device.bus), addr, value) == OK
    assert device.writes == [(addr, value)]
