#!/usr/bin/env python3
import argparse
import glob
import os
import re
import subprocess
import sys

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE_LINE = re.compile(r"^case (\S+): (pass|miss)\b")


class BenchError(RuntimeError):
    pass


def run(command, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {error}") from error
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}")
    return result.stdout


def figure(text, name, what):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{what}: no single line '{name} = N'")
    return int(found[0])


def run_cases(binary, cases):
    """Pass and miss lines of the logic bench; every case must report exactly once."""
    if not os.path.isfile(binary) or not os.access(binary, os.X_OK):
        raise BenchError(f"{binary} missing: run make model")
    if not cases:
        raise BenchError("no case files")
    text = run([binary] + cases, "logic_bench")
    results = {}
    for line in text.splitlines():
        match = CASE_LINE.match(line)
        if match:
            if match.group(1) in results:
                raise BenchError(f"case {match.group(1)} reported twice")
            results[match.group(1)] = (match.group(2), line)
    expected = {os.path.basename(path)[:-len(".case")] for path in cases}
    if set(results) != expected:
        raise BenchError(f"cases without a result: {sorted(expected - set(results))}")
    if figure(text, "cases", "logic_bench") != len(cases):
        raise BenchError("logic_bench counted another number of cases")
    misses = sorted(name for name, (status, _) in results.items() if status == "miss")
    if figure(text, "failures", "logic_bench") != len(misses):
        raise BenchError("logic_bench's failure count differs from its miss lines")
    return results, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--binary", default=os.path.join(ROOT, "build/model/logic_bench"))
    parser.add_argument("--cases", default=os.path.join(ROOT, "tests/cases"))
    parser.add_argument("--reset", default=os.path.join(ROOT, "tb/run_reset.sh"))
    args = parser.parse_args()

    try:
        cases = sorted(glob.glob(os.path.join(args.cases, "*.case")))
        results, misses = run_cases(args.binary, cases)
        if not os.path.isfile(args.reset):
            raise BenchError(f"{args.reset} missing")
        unknown = figure(run(["sh", args.reset], "reset test"), "unknown_outputs", "reset test")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name in sorted(results):
        print(results[name][1])
    for name in misses:
        print(f"miss: {name}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(cases)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
