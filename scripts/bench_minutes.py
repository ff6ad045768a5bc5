#!/usr/bin/env python3
import argparse
import os
import re
import sys
from collections import defaultdict

from measure import MeasureError

LOGS = ("run.log", "command.log")
CPU_LINE = re.compile(r"cpu_minutes\s*=\s*(\S+)\s*$")


def run_folders(root):
    """Every folder under root that holds one run of a deck or a command."""
    logged = [folder for folder, _, files in os.walk(root) if any(name in files for name in LOGS)]
    # a fault's folder logs its patch and build around the runs beneath it, so it is no run itself
    found = [folder for folder in logged
             if not any(other.startswith(folder + os.sep) for other in logged)]
    if not found:
        raise MeasureError(f"{root}: no run folders")
    return sorted(found)


def wall_minutes(folder):
    """From the command line signoff wrote at the start to the last file written."""
    starts = [os.path.join(folder, name + ".cmd") for name in LOGS if os.path.exists(os.path.join(folder, name + ".cmd"))]
    if not starts:
        raise MeasureError(f"{folder}: no run.log.cmd or command.log.cmd to read the start from")
    start = min(os.path.getmtime(path) for path in starts)
    end = max(os.path.getmtime(os.path.join(top, name)) for top, _, files in os.walk(folder) for name in files)
    return (end - start) / 60


def cpu_minutes(folder):
    """The last cpu_minutes line a command bench printed, or None for a deck."""
    path = os.path.join(folder, "command.log")
    if not os.path.exists(path):
        return None
    value = None
    with open(path, errors="replace") as handle:
        for line in handle:
            if line.startswith("cpu_minutes"):
                match = CPU_LINE.match(line.strip())
                try:
                    value = float(match.group(1)) if match else None
                except ValueError:
                    value = None
                if value is None or value < 0:
                    raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
    if value is None:
        raise MeasureError(f"{path}: a command bench printed no cpu_minutes")
    return value


def table(root):
    """Rows by bench folder: runs, shortest and longest run, wall and CPU minutes in all.

    A deck is one ngspice thread, so its CPU is taken as its wall time, an upper bound.
    """
    groups = defaultdict(list)
    for folder in run_folders(root):
        groups[os.path.relpath(os.path.dirname(folder), root)].append(folder)
    rows = []
    for bench, folders in sorted(groups.items()):
        walls = [wall_minutes(folder) for folder in folders]
        cpus = [cpu_minutes(folder) for folder in folders]
        cpu = sum(wall if used is None else used for wall, used in zip(walls, cpus))
        rows.append({"bench": bench, "runs": len(folders), "shortest": min(walls), "longest": max(walls),
                     "wall": sum(walls), "cpu": cpu, "deck": all(used is None for used in cpus)})
    return rows


def markdown(rows):
    lines = ["| bench folder | runs | minutes a run | CPU-minutes in all |", "|---|---|---|---|"]
    for row in rows:
        spread = f"{row['shortest']:.1f}" if row["runs"] == 1 else f"{row['shortest']:.1f}-{row['longest']:.1f}"
        lines.append(f"| {row['bench']} | {row['runs']} | {spread} | {row['cpu']:.1f}{' (wall)' if row['deck'] else ''} |")
    lines.append(f"| sum | {sum(row['runs'] for row in rows)} | | {sum(row['cpu'] for row in rows):.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="a sign-off run's folder, e.g. build/signoff/copwcl")
    args = parser.parse_args()
    for root in args.runs:
        print(f"{root}\n\n{markdown(table(root))}\n")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        sys.exit(1)
