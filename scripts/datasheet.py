#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tempfile
import tomllib

CONFIGS = ["signoff/copwcl.toml", "signoff/pw_core.toml"]
PENDING = "signoff/pending"
TEMPLATE = "doc/datasheet.in.md"
OUT = "doc/datasheet.md"

MARKER = re.compile(r"^<!-- datasheet: (\w+) -->$")
BLOCKS = ("corners", "summary", "results", "stretch", "open", "parts", "rows")
README_BEGIN = "<!-- BEGIN results: written by make datasheet (scripts/datasheet.py), edit doc/datasheet.in.md instead -->"
README_END = "<!-- END results -->"
STATUS = re.compile(r"^(met|missed|not measured)( on the schematic)?( \(stretch\))?$")


class DatasheetError(RuntimeError):
    pass


# CONFIGURATION

class Row:
    def __init__(self, entry, config, corners):
        self.name = entry.get("name", "")
        self.config = config
        self.figure = entry.get("figure", "")
        self.bench = self.figure.split(".")[0]
        self.min = entry.get("min")
        self.max = entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = bool(entry.get("stretch", False))
        self.samples = int(entry.get("samples", 0))
        self.about = entry.get("about", "")
        self.reason = entry.get("reason", "")
        self.at = {key: value if isinstance(value, list) else [value]
                   for key, value in entry.get("at", {}).items()}
        self.corners = entry.get("corners", list(corners))
        self.every_corner = "corners" not in entry
        if self.samples and self.every_corner:
            self.corners, self.every_corner = [typical(corners)], False
            self.reason = self.reason or "mismatch samples run at the typical corner"
        self.locked = bool(entry.get("_locked", False))
        if not self.name or not self.bench:
            raise DatasheetError(f"{config}: a [[spec]] row without a name or figure")
        if self.min is None and self.max is None:
            raise DatasheetError(f"{config}: row {self.name} has no limit")
        if unknown := [corner for corner in self.corners if corner not in corners]:
            raise DatasheetError(f"{config}: row {self.name} names no corner {unknown[0]}")

    def margin(self, value):
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    def points(self):
        """The row's at points in the order of its lists, each as a tuple of its values."""
        points = [()]
        for values in self.at.values():
            points = [point + (value,) for point in points for value in values]
        return points

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{number(self.min)} to {number(self.max)}{unit}"
        if self.max is not None:
            return f"<= {number(self.max)}{unit}"
        return f">= {number(self.min)}{unit}"


class Config:
    def __init__(self, path):
        data = load_toml(path)
        self.path = path
        self.name = data.get("name", os.path.splitext(os.path.basename(path))[0])
        self.corners = {}
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise DatasheetError(f"{path}: a corner without a name")
            self.corners[corner["name"]] = corner
        if not self.corners:
            raise DatasheetError(f"{path}: no corner")
        self.rows = [Row(entry, self.name, self.corners) for entry in data.get("spec", [])]
        if not self.rows:
            raise DatasheetError(f"{path}: no [[spec]] row")
        self.by_name = {row.name: row for row in self.rows}


def typical(corners):
    """The corner a mismatch row runs at when it names none: tt with typical passives, else the first."""
    for name, corner in corners.items():
        if corner.get("process") == "tt" and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt")):
            return name
    return next(iter(corners))


def load_toml(path, locked=False):
    """A configuration with its included files merged, the included rows first and marked locked."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    for entry in data.get("spec", []):
        entry["_locked"] = locked
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_toml(name, locked=True).items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


# SIGN-OFF RUN

def cells(line):
    """The cells of a markdown table line; an escaped bar stays in its cell."""
    parts = re.split(r"(?<!\\)\|", line.strip())
    if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
        raise DatasheetError(f"unparsed table line {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in parts[1:-1]]


def read_statuses(path, config):
    """signoff's verdict on each row of spec/table.md, whose rows follow the configuration's."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = cells(lines[0])
    for column in ("Row", "Status"):
        if column not in header:
            raise DatasheetError(f"{path}: no column {column}")
    body = lines[2:]
    if len(body) != len(config.rows):
        raise DatasheetError(f"{path}: {len(body)} rows for the {len(config.rows)} of {config.path}")
    statuses = {}
    for line, row in zip(body, config.rows):
        values = cells(line)
        if len(values) != len(header):
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        entry = dict(zip(header, values))
        if entry["Row"] != (row.about or row.name):
            raise DatasheetError(f"{path}: line {entry['Row']!r} where row {row.name} was expected")
        match = STATUS.match(entry["Status"])
        if not match or bool(match.group(3)) != row.stretch:
            raise DatasheetError(f"{path}: unparsed status {entry['Status']!r} of row {row.name}")
        statuses[row.name] = match.group(1)
    return statuses


def parse_where(where, row):
    """(corner, at point, sample) of a values.csv place, such as 'typ duty_in=25 sample 3'."""
    words = where.split()
    if not words or words[0] not in row.corners:
        raise DatasheetError(f"row {row.name}: unparsed place {where!r}")
    corner, words, sample = words[0], words[1:], 0
    if len(words) >= 2 and words[-2] == "sample" and words[-1].isdigit() and row.samples:
        sample, words = int(words[-1]), words[:-2]
    # signoff may name the at keys in another order than the row lists them
    given = {}
    for word in words:
        name, _, text = word.partition("=")
        if name not in row.at or name in given:
            raise DatasheetError(f"row {row.name}: unparsed place {where!r}")
        given[name] = text
    point = []
    for key, values in row.at.items():
        found = [value for value in values if key in given and same(value, given[key])]
        if not found:
            raise DatasheetError(f"row {row.name}: unparsed place {where!r}")
        point.append(found[0])
    return corner, tuple(point), sample


def same(value, text):
    try:
        return float(value) == float(text)
    except (TypeError, ValueError):
        return str(value) == text


def read_values(path, config):
    """Every value of the run by row, as (value, corner, point, sample, where)."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
            header = reader.fieldnames or []
    except (OSError, csv.Error) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    for column in ("row", "where", "value", "unit"):
        if column not in header:
            raise DatasheetError(f"{path}: no column {column}")
    values = {row.name: [] for row in config.rows}
    for number_line, line in enumerate(lines, start=2):
        if None in line or any(line[column] is None for column in header):
            raise DatasheetError(f"{path}:{number_line}: unparsed line")
        row = config.by_name.get(line["row"])
        if row is None:
            raise DatasheetError(f"{path}:{number_line}: row {line['row']!r} has no limit in {config.path}")
        try:
            value = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number_line}: unparsed value {line['value']!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number_line}: value {line['value']!r}")
        if line["unit"] != row.unit:
            raise DatasheetError(f"{path}:{number_line}: unit {line['unit']!r} where row {row.name} has {row.unit!r}")
        corner, point, sample = parse_where(line["where"], row)
        values[row.name].append((value, corner, point, sample, line["where"]))
    return values


def worst(row, values):
    """The value with the least margin to the row's limits; the first of equals."""
    if not values:
        raise DatasheetError(f"row {row.name}: no value")
    return min(values, key=lambda entry: row.margin(entry[0]))


class Result:
    def __init__(self, row, status, values, source, pending):
        self.row, self.status, self.values, self.source, self.pending = row, status, values, source, pending
        if status == "not measured" and values:
            raise DatasheetError(f"row {row.name}: values for a row that signoff did not measure")
        if status != "not measured" and not values:
            raise DatasheetError(f"row {row.name}: {status} with no value in values.csv")

    def cell(self, corner):
        """The worst value at each at point of the corner, samples included."""
        if corner not in self.row.corners:
            return ""
        texts = []
        for point in self.row.points():
            here = [entry for entry in self.values if entry[1] == corner and entry[2] == point]
            texts.append(number(worst(self.row, here)[0]) if here else "not measured")
        if all(text == "not measured" for text in texts):
            return "not measured"
        return " / ".join(texts)

    def worst(self):
        if not self.values:
            return "not measured", ""
        value, _, _, _, where = worst(self.row, self.values)
        return number(value), where

    def verdict(self):
        if self.status == "met":
            return "met"
        return f"open, {self.status}" if self.pending is not None else self.status


def number(value):
    if float(value) == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


# PENDING

def read_pending(path, configs):
    """Open rows by (configuration, row) with their reasons, and the other items in order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    rows, items = {}, []
    for number_line, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not match:
            raise DatasheetError(f"{path}:{number_line}: unparsed line {line!r}")
        key, reason = match.groups()
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            found = [(config.name, row.name) for config in configs for row in config.rows
                     if fnmatch.fnmatchcase(config.name, parts[0])
                     and fnmatch.fnmatchcase(row.name, parts[2].split("/")[0])]
            if not found:
                raise DatasheetError(f"{path}:{number_line}: {key} names no row of {', '.join(c.name for c in configs)}")
            for place in found:
                rows.setdefault(place, reason)
        else:
            items.append((key, reason))
    return rows, items


# SOURCES

def read_sources(lines):
    """The table after the sources marker: bench, rows (blank for every other row), source."""
    start = [index for index, line in enumerate(lines) if line.strip() == "<!-- datasheet: sources -->"]
    if len(start) != 1:
        raise DatasheetError("the template needs exactly one sources marker")
    table = []
    for line in lines[start[0] + 1:]:
        if not line.strip():
            if table:
                break
            continue
        if not line.startswith("|"):
            break
        table.append(cells(line))
    if len(table) < 3 or [cell.lower() for cell in table[0][:3]] != ["bench", "rows", "from"]:
        raise DatasheetError("the sources table needs the columns bench, rows and from")
    sources = []
    for entry in table[2:]:
        if len(entry) != len(table[0]) or not entry[0] or not entry[2]:
            raise DatasheetError(f"unparsed sources line {entry!r}")
        names = [name.strip() for name in entry[1].split(",") if name.strip()]
        sources.append((entry[0], names, entry[2]))
    return sources


def source_of(row, sources):
    for bench, names, source in sources:
        if bench == row.bench and row.name in names:
            return source
    for bench, names, source in sources:
        if bench == row.bench and not names:
            return source
    raise DatasheetError(f"the sources table gives no source for row {row.name} of bench {row.bench}")


def bench_order(row, sources):
    benches = list(dict.fromkeys(bench for bench, _, _ in sources))
    return benches.index(row.bench)


# TABLES

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def where_text(where):
    """'typ duty_in=25 sample 3' as 'typ, duty_in=25, sample 3'."""
    return ", ".join(re.findall(r"sample \d+|\S+", where))


def point_text(value):
    return number(value) if isinstance(value, (int, float)) else str(value)


def summary_table(results):
    lines = []
    for result in results:
        value, where = result.worst()
        lines.append([result.row.name, result.row.limit(), value, where_text(where), result.source, result.verdict()])
    return table(["row", "limit", "worst", "where", "from", "status"], lines)


def results_table(config, results):
    corners = list(config.corners)
    lines = []
    for result in results:
        label = result.row.name
        if result.row.at:
            label += " at " + ", ".join(f"{key} {' / '.join(map(point_text, values))}" for key, values in result.row.at.items())
        if result.row.samples:
            label += f", worst of {result.row.samples} samples"
        lines.append([label, result.row.limit()] + [result.cell(corner) for corner in corners]
                     + [result.source, result.verdict()])
    return table(["row", "limit"] + corners + ["from", "status"], lines)


def corners_table(configs):
    found = {}
    for config in configs:
        for name, corner in config.corners.items():
            _, names, params = found.setdefault(name, (corner, [], {}))
            names.append(config.name)
            params.update(corner.get("params", {}))
    lines = []
    for name, (corner, names, params) in found.items():
        passives = "/".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))
        values = ", ".join(f"{key} {number(value)} V" for key, value in params.items())
        lines.append([name, corner.get("process", ""), f"{number(corner['vdd'])} V", f"{number(corner['temp'])} C",
                      passives, values, ", ".join(names)])
    return table(["corner", "process", "supply", "temperature", "res/cap/hbt", "parameters", "configurations"], lines)


def open_table(results):
    lines = [[result.row.name, result.row.limit(), result.worst()[0], result.pending]
             for result in results if result.pending is not None]
    if not lines:
        return "No row is open."
    return table(["row", "limit", "worst in this run", "best figure and reason (signoff/pending)"], lines)


def parts_list(items):
    if not items:
        return "Every part is built."
    return table(["item", "reason (signoff/pending)"], [[key, reason] for key, reason in items])


def rows_table(results):
    lines = []
    for result in results:
        row = result.row
        corners = "every corner" if row.every_corner else ", ".join(row.corners)
        if row.reason:
            corners += f" ({row.reason})"
        lines.append([row.name, row.figure, row.about, corners])
    return table(["row", "figure", "what it measures", "corners"], lines)


# DATASHEET

def build(args):
    configs = [Config(path) for path in args.config]
    try:
        with open(args.template) as handle:
            template = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {args.template}: {error}") from error
    sources = read_sources(template)
    pending_rows, pending_items = read_pending(args.pending, configs)

    per_config, every = [], []
    for config in configs:
        folder = os.path.join(args.run, config.name, "spec")
        statuses = read_statuses(os.path.join(folder, "table.md"), config)
        values = read_values(os.path.join(folder, "values.csv"), config)
        results = [Result(row, statuses[row.name], values[row.name], source_of(row, sources),
                          pending_rows.get((config.name, row.name))) for row in config.rows]
        results.sort(key=lambda result: bench_order(result.row, sources))
        per_config.append((config, results))
        every += results

    binding = [result for result in every if not result.row.stretch]
    stretch = [result for result in every if result.row.stretch]
    locked = [result for result in binding if result.row.locked]
    blocks = {
        "corners": corners_table(configs),
        "summary": summary_table(locked),
        "results": "\n\n".join(f"Configuration {config.name} ({config.path}):\n\n"
                               + results_table(config, [r for r in results if not r.row.stretch])
                               for config, results in per_config),
        "stretch": summary_table(stretch) if stretch else "No stretch row.",
        "open": open_table(every),
        "parts": parts_list(pending_items),
        "rows": rows_table(every),
    }

    output, seen = [], set()
    for line in template:
        match = MARKER.match(line.strip())
        if not match:
            output.append(line.replace("@RUN@", args.run_name))
        elif match.group(1) == "sources":
            continue
        elif match.group(1) in blocks and match.group(1) not in seen:
            seen.add(match.group(1))
            output.append(blocks[match.group(1)])
        else:
            raise DatasheetError(f"{args.template}: unknown or repeated marker {line.strip()!r}")
    if missing := [name for name in BLOCKS if name not in seen]:
        raise DatasheetError(f"{args.template}: no marker for {', '.join(missing)}")
    head = (f"<!-- Generated by make datasheet (scripts/datasheet.py) from {args.template}, the limits, "
            f"{args.pending} and the {args.run_name}. Do not edit by hand. -->")
    datasheet = head + "\n" + "\n".join(output).rstrip("\n") + "\n"

    readme = None
    if args.readme:
        summary = (f"Worst figure of each row of the specification over every corner, from the {args.run_name}.\n"
                   f"Every corner, the project's own rows and the stretch rows are in doc/datasheet.md.\n\n"
                   + blocks["summary"])
        readme = replace_between(args.readme, summary)
    return datasheet, readme


def replace_between(path, text):
    try:
        with open(path) as handle:
            old = handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if old.count(README_BEGIN) != 1 or old.count(README_END) != 1 or old.index(README_BEGIN) > old.index(README_END):
        raise DatasheetError(f"{path}: needs one line {README_BEGIN!r} and one {README_END!r} after it")
    before, rest = old.split(README_BEGIN)
    _, after = rest.split(README_END)
    return before + README_BEGIN + "\n" + text + "\n" + README_END + after


def write(path, text):
    """Write whole or not at all."""
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".datasheet.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="folder holding one run folder per configuration (build/signoff)")
    parser.add_argument("--run-name", required=True, help='for example "sign-off run of d17f674"')
    parser.add_argument("--config", action="append", help="signoff configuration; paths are taken from the project root, the working folder")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--template", default=TEMPLATE)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--readme", default=None, help="README whose results table is replaced")
    args = parser.parse_args(argv)
    args.config = args.config or CONFIGS
    if not args.run_name.strip():
        parser.error("--run-name is empty")
    try:
        datasheet, readme = build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    write(args.out, datasheet)
    if readme is not None:
        write(args.readme, readme)
    print(f"datasheet: wrote {args.out}" + (f" and the results of {args.readme}" if readme is not None else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
