#!/usr/bin/env python3
import argparse
import fnmatch
import os
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/copwcl.toml"
PENDING = "signoff/pending"
BENCH = "loop"
CORNER = "typ_1p20V_27C"
OUT = "build/main"
POLL_S = 2


class JobError(RuntimeError):
    pass


# CONFIGURATION

def load_config(path):
    """A signoff configuration with its included files merged, lists of tables joined."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise JobError(f"cannot read {path}: {error}") from error
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(os.path.join(ROOT, name)).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def bench_rows(config, bench, corner):
    """The rows whose figure the bench prints and that apply at the corner."""
    rows = [row for row in config.get("spec", [])
            if row.get("figure", "").split(".")[0] == bench and corner in row.get("corners", [corner])]
    if not rows:
        raise JobError(f"no row of bench {bench} at {corner} in the configuration")
    return rows


# SIGNOFF'S OUTPUT

def read_table(path):
    """The rows of signoff's spec/table.md, each as its line and its cells by column name."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    except OSError as error:
        raise JobError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise JobError(f"{path}: no table")
    header = cells(lines[0])
    for name in ("Row", "Worst", "Status"):
        if name not in header:
            raise JobError(f"{path}: no column {name}")
    table = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(header):
            raise JobError(f"{path}: unparsed row {line!r}")
        table.append((line, dict(zip(header, values))))
    return lines[:2], table


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_pending(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                rows.append((key, reason.strip()))
    return rows


def pending_reason(pending, key):
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# FOLLOWING THE RUN

def follow(process, log):
    """Print each line of the bench's command log as it appears, until signoff exits."""
    done = 0
    partial = ""
    while True:
        running = process.poll() is None
        try:
            with open(log) as handle:
                handle.seek(done)
                text = handle.read()
                done = handle.tell()
        except FileNotFoundError:
            text = ""
        partial += text
        lines = partial.split("\n")
        partial = lines.pop()
        for line in lines:
            print(line, flush=True)
        if not running:
            if partial:
                print(partial, flush=True)
            return process.returncode
        time.sleep(POLL_S)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args()
    os.chdir(ROOT)

    config = load_config(CONFIG)
    name = config.get("name", os.path.splitext(os.path.basename(CONFIG))[0])
    rows = bench_rows(config, BENCH, args.corner)

    # a table or log left by an earlier run must not pass for this one
    shutil.rmtree(args.out, ignore_errors=True)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    signoff_log = args.out.rstrip("/") + ".log"
    log = os.path.join(args.out, "spec", BENCH, args.corner, "command.log")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", args.corner, "-j", "1", "--out", args.out]
    print(" ".join(command), flush=True)
    started = time.time()
    with open(signoff_log, "w") as output:
        try:
            process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise JobError(f"cannot start signoff: {error}") from error
        code = follow(process, log)
    print(f"progress: {BENCH} bench at {args.corner} took {(time.time() - started) / 60:.1f} min "
          f"on the wall clock", flush=True)

    header, table = read_table(os.path.join(args.out, "spec", "table.md"))
    pending = read_pending(PENDING)
    print()
    print("\n".join(header))
    missing = []
    notes = []
    for row in rows:
        # two rows may share a description (lock_typical, lock_corners): take them in order
        found = [entry for entry in table if entry[1]["Row"] == row.get("about", row["name"])]
        if not found:
            missing.append(row["name"])
            continue
        table.remove(found[0])
        line, values = found[0]
        print(line)
        if not values["Worst"]:
            missing.append(row["name"])
        if not values["Status"].startswith("met"):
            reason = pending_reason(pending, f"{name}:spec:{row['name']}")
            notes.append(f"{row['name']}: {reason if reason else 'no row in ' + PENDING}")
    if notes:
        print()
        print("\n".join(notes))
    print(flush=True)
    if missing:
        print(f"main job failed: no figure for {' '.join(missing)} (signoff exited with {code}; "
              f"see {signoff_log} and {log})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (JobError, OSError) as error:
        print(f"main job failed: {error}", file=sys.stderr)
        sys.exit(1)
