import os
import re
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PATCH = os.path.join(ROOT, "tests", "faults", "bias_no_pullup.patch")
OFF_ROWS = ["bias_off_cp", "bias_off_cml", "bias_off_vco", "bias_off_vmid"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found"
    return path


def project_copy(folder, patch=None):
    for name in ("cells", "benches", "signoff", "top"):
        shutil.copytree(os.path.join(ROOT, name), folder / name)
    if patch:
        subprocess.run([tool("git"), "apply", patch], cwd=folder, check=True, capture_output=True, text=True,
                       timeout=60)
    return folder


def off_rows(folder):
    """Verdict of each off-current row from one bias_start run at typical, 27 C, 1.2 V."""
    result = subprocess.run([tool("signoff"), "sim", "signoff/copwcl.toml", "bias_start", "--corner", "typ_1p20V_27C",
                             "--at", "temp=27", "--at", "vdd=1.2", "-j", "1", "--out", str(folder / "run")],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    found = dict(re.findall(r"^row (\S+), (met|missed)\b", log, re.MULTILINE))
    assert set(OFF_ROWS) <= set(found), log[-3000:]
    return {name: found[name] for name in OFF_ROWS}, log


def test_planted_pullup_bug_fails_the_cml_off_row(tmp_path):
    assert open(PATCH).read().startswith("Deliberate test bug")
    found, log = off_rows(project_copy(tmp_path / "patched", PATCH))
    assert found["bias_off_cml"] == "missed", log[-3000:]


def test_the_product_meets_the_off_rows(tmp_path):
    found, log = off_rows(project_copy(tmp_path / "product"))
    assert all(verdict == "met" for verdict in found.values()), log[-3000:]
