#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "copwcl_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$", re.MULTILINE)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def read_file(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path} missing")
    with open(path) as handle:
        return handle.read()


def number(text, what):
    if not NUMBER.match(text):
        raise BenchError(f"{what}: '{text}' is not a number")
    return float(text)


def read_slack(text, side):
    """Worst slack in ns of one report_checks output followed by report_worst_slack.

    side is "max" for setup or "min" for hold. Every line that mentions slack must be read, and
    the worst path listed must agree with the worst slack line.
    """
    paths = []
    worst = None
    for line in text.splitlines():
        if "No paths found" in line:
            raise BenchError("report has no paths")
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if match:
            value = number(match.group(1), "path slack")
            # a sign that disagrees with MET or VIOLATED is a garbled line
            if match.group(1).startswith("-") != (match.group(2) == "VIOLATED"):
                raise BenchError(f"slack sign disagrees with its verdict: {line.strip()}")
            paths.append(value)
            continue
        match = WORST_LINE.match(line)
        if match:
            if match.group(1) != side or worst is not None:
                raise BenchError(f"unexpected worst slack line: {line.strip()}")
            worst = number(match.group(2), "worst slack")
            continue
        raise BenchError(f"unread slack line: {line.strip()}")
    if not paths:
        raise BenchError("no path slack in the report")
    if worst is None:
        raise BenchError(f"no 'worst slack {side}' line")
    if abs(min(paths) - worst) > 5e-7:
        raise BenchError(f"worst slack {worst} differs from the worst path listed, {min(paths)}")
    return min(paths)


def check_constrained(text):
    """check_setup must be silent: an unconstrained path has no slack to take the worst of."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise BenchError(f"check_setup: {lines[0]}")


def read_route_violations(route_log, drc_report):
    """Violations left by the detailed router plus nets that break the antenna rule.

    The router's last count must match the entries of its final DRC report.
    """
    counts = DRC_COUNT.findall(route_log)
    if not counts:
        raise BenchError("route log has no violation count")
    drc = int(number(counts[-1], "violation count"))
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != drc:
        raise BenchError(f"router counted {drc} violations, its DRC report lists {listed}")
    antenna = ANTENNA_COUNT.findall(route_log)
    if not antenna:
        raise BenchError("route log has no antenna check")
    return drc + int(number(antenna[-1], "antenna count"))


def run(command, what, cwd, log_path, env=None):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"{what}: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}, see {log_path}")


def run_flow(flow_home, work, cores):
    makefile = os.path.join(flow_home, "Makefile")
    if not os.path.isfile(makefile):
        raise BenchError(f"{makefile} missing: FLOW_HOME must name the ORFS flow directory")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    env = dict(os.environ, FLOW_HOME=flow_home)
    command = ["make", "-f", makefile,
               f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}", "finish"]
    run(command, "ORFS flow", work, os.path.join(work, "flow.log"), env)
    return os.path.join(work, "results", PLATFORM, DESIGN, VARIANT)


def corner_slack(flow_home, results, work, corner):
    reports = os.path.join(work, "sta", corner)
    os.makedirs(reports)
    env = dict(os.environ,
               FLOW_ODB=os.path.join(results, "6_final.odb"),
               FLOW_SPEF=os.path.join(results, "6_final.spef"),
               FLOW_LIB=os.path.join(flow_home, "platforms", PLATFORM, "lib", LIBERTY[corner]),
               FLOW_SDC=os.path.join(ROOT, "flow", f"{DESIGN}.sdc"),
               FLOW_REPORTS=reports)
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIB"):
        if not os.path.isfile(env[name]):
            raise BenchError(f"{env[name]} missing")
    command = ["openroad", "-exit", "-no_init", "-threads", "1",
               os.path.join(ROOT, "flow", "sta.tcl")]
    run(command, f"timing at {corner}", reports, os.path.join(reports, "sta.log"), env)
    check_constrained(read_file(os.path.join(reports, "check_setup.rpt")))
    setup = read_slack(read_file(os.path.join(reports, "setup.rpt")), "max")
    hold = read_slack(read_file(os.path.join(reports, "hold.rpt")), "min")
    return setup, hold


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "flow"))
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    flow_home = os.environ.get("FLOW_HOME", "")
    work = os.path.abspath(args.work)

    try:
        if not work.startswith(os.path.join(ROOT, "build") + os.sep):
            raise BenchError(f"the run folder {work} must lie under build/, which the bench empties")
        results = run_flow(flow_home, work, args.cores)
        logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
        reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
        violations = read_route_violations(read_file(os.path.join(logs, "5_2_route.log")),
                                           read_file(os.path.join(reports, "5_route_drc.rpt")))
        slack = {corner: corner_slack(flow_home, results, work, corner) for corner in ("slow", "fast")}
    except BenchError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        setup, hold = slack[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
