import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl")
CASES = os.path.join(ROOT, "tests", "cases")
RUN_RESET = os.path.join(ROOT, "tb", "run_reset.sh")
CTRL_TB = os.path.join(ROOT, "tb", "ctrl_tb.sv")
BUGS = ["bug_count_fall_only.patch", "bug_lock_quiet_128.patch", "bug_cal_limit_edge.patch"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found"
    return path


def rtl_sources(rtl_dir=RTL):
    sources = sorted(os.path.join(rtl_dir, name) for name in os.listdir(rtl_dir)
                     if name.endswith(".sv"))
    assert sources, f"no SystemVerilog in {rtl_dir}"
    return sources


def run_reset(*args):
    tool("iverilog")
    tool("vvp")
    return subprocess.run(["sh", RUN_RESET, *args], capture_output=True, text=True, timeout=600)


def unknown_outputs(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout
    match = re.fullmatch(r"unknown_outputs = (\d+)", lines[0])
    assert match, lines[0]
    return int(match.group(1))


def run_ctrl_bench(rtl_dir, work):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = os.path.join(work, "ctrl_tb.vvp")
    subprocess.run([iverilog, "-g2012", "-o", image, "-s", "ctrl_tb", *rtl_sources(rtl_dir),
                    CTRL_TB], check=True, capture_output=True, text=True, timeout=600)
    result = subprocess.run([vvp, "-n", image], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == 1, result.stdout
    return int(counts[0]), result.stdout


# LINT

def test_lint_clean():
    verilator = tool("verilator")
    result = subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", "copwcl_ctrl",
                             *rtl_sources()], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr + result.stdout


def test_no_delays_or_initial_blocks():
    for path in rtl_sources():
        text = re.sub(r"//.*", "", open(path).read())
        assert not re.search(r"\binitial\b", text), path
        assert not re.search(r"#\s*[\d(]", text.replace("#(", "")), path


# RESET TEST

def test_reset_outputs_known():
    assert unknown_outputs(run_reset()) == 0


def test_reset_count_known_answer():
    assert unknown_outputs(run_reset(os.path.join(CASES, "reset_unknown.sv"))) == 1


def test_reset_short_report_fails():
    result = run_reset(os.path.join(CASES, "reset_short_report.sv"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_reset_garbled_case_fails(tmp_path):
    text = open(os.path.join(CASES, "reset_unknown.sv")).read()
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(text[: len(text) // 2])
    result = run_reset(str(garbled))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_reset_missing_case_fails(tmp_path):
    result = run_reset(str(tmp_path / "missing.sv"))
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


# DIRECTED BENCH

def test_ctrl_bench_passes(tmp_path):
    failures, log = run_ctrl_bench(RTL, str(tmp_path))
    assert failures == 0, log


@pytest.mark.parametrize("bug", BUGS)
def test_ctrl_bench_catches_planted_bug(tmp_path, bug):
    git = tool("git")
    shutil.copytree(RTL, tmp_path / "rtl")
    subprocess.run([git, "apply", os.path.join(CASES, bug)], cwd=tmp_path, check=True,
                   capture_output=True, text=True, timeout=60)
    failures, log = run_ctrl_bench(str(tmp_path / "rtl"), str(tmp_path))
    assert failures >= 1, log
