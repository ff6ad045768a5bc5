import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
FAULTS = os.path.join(ROOT, "tests", "faults")

# each planted bug and the logic-bench cases that must miss on it
PLANTED = [
    ("lock_q_count.patch", ["q_misread_first_window", "q_misread_pairs", "q_random"]),
    ("acquire_no_timeout.patch", ["divider_limit_typ", "acquire_timeout"]),
]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found"
    return path


def build_bench(rtl_dir, build_dir):
    result = subprocess.run([tool("make"), "-C", ROOT, "-j2", f"{build_dir}/logic_bench",
                             f"MODEL_RTL={rtl_dir}", f"MODEL_BUILD={build_dir}"],
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return os.path.join(build_dir, "logic_bench")


def patched_rtl(tmp_path, patch):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    subprocess.run([tool("git"), "apply", os.path.join(FAULTS, patch)], cwd=tmp_path, check=True,
                   capture_output=True, text=True, timeout=60)
    return str(tmp_path / "rtl")


def case_results(binary, names):
    result = subprocess.run([binary] + [os.path.join(CASES, name + ".case") for name in names],
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^case (\S+): (pass|miss)\b", result.stdout, re.MULTILINE))
    assert set(found) == set(names), result.stdout
    return found, result.stdout


@pytest.mark.parametrize("patch,names", PLANTED)
def test_planted_bug_is_caught(tmp_path, patch, names):
    text = open(os.path.join(FAULTS, patch)).read()
    assert text.startswith("Deliberate test bug:")
    binary = build_bench(patched_rtl(tmp_path, patch), str(tmp_path / "build"))
    found, log = case_results(binary, names)
    assert all(found[name] == "miss" for name in names), log


# each planted bug and the failure that ctrl_tb must print on it
PLANTED_DIRECTED = [
    ("ctrl_bit_sync.patch", "CTRL staggered"),
    ("count_high_live.patch", "COUNT_L then COUNT_H"),
    ("watchdog_held.patch", "switched off after a reference loss"),
    ("acquire_no_timeout.patch", "acquisition time-out"),
]


def run_ctrl_bench(rtl_dir, work):
    image = os.path.join(work, "ctrl_tb.vvp")
    sources = sorted(os.path.join(rtl_dir, name) for name in os.listdir(rtl_dir) if name.endswith(".sv"))
    subprocess.run([tool("iverilog"), "-g2012", "-o", image, "-s", "ctrl_tb", *sources,
                    os.path.join(ROOT, "tb", "ctrl_tb.sv")], check=True, capture_output=True, text=True,
                   timeout=600)
    result = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize("patch,failure", PLANTED_DIRECTED)
def test_planted_bug_fails_directed_bench(tmp_path, patch, failure):
    text = open(os.path.join(FAULTS, patch)).read()
    assert text.startswith("Deliberate test bug:")
    log = run_ctrl_bench(patched_rtl(tmp_path, patch), str(tmp_path))
    assert re.search(rf"^FAIL .*{failure}", log, re.MULTILINE), log
    assert not re.search(r"^failures = 0$", log, re.MULTILINE), log


def test_planted_reset_bug_leaves_unknown_outputs(tmp_path):
    patch = "reset_sync_clocked.patch"
    assert open(os.path.join(FAULTS, patch)).read().startswith("Deliberate test bug:")
    rtl_dir = patched_rtl(tmp_path, patch)
    result = subprocess.run(["sh", os.path.join(ROOT, "tb", "run_reset.sh")], capture_output=True, text=True,
                            timeout=600, env={**os.environ, "RESET_RTL": rtl_dir})
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"unknown_outputs = (\d+)", result.stdout.strip())
    assert match and int(match.group(1)) >= 1, result.stdout
