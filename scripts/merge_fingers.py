"""Merge the parallel gate fingers of an extracted netlist into one instance each.

Magic writes one MOS device per gate finger, while each finger of a group is the same device
between the same nets. ngspice evaluates PSP once per instance, and model evaluation is most of a
run's time (doc/long-runs.md), so the simulated netlist carries one instance per group with m set
to the number of fingers:

    fingers with the same model, gate, bulk, w, l and the same pair of source/drain nets
    (in either order) -> one instance, m = count,
    ad, as, pd, ps = the group's means (a finger written with drain and source the other way
    round gives its as/ps as the merged drain's), so that m times each equals the group's total.

The junction model is linear in area and perimeter, so the merged instance has the fingers' own
total junction capacitance and leakage. The kit's mismatch model scales a threshold step by
1/sqrt(m l w), the same spread as the fingers' mean; its length and width steps are drawn once
for the group rather than once a finger, so the merged netlist carries slightly more mismatch.
Every other line (capacitors, resistors, the subcircuit header) is written unchanged.

Usage: python3 scripts/merge_fingers.py IN.spice OUT.spice
"""
import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unparsed parameter {word!r} in: {line.strip()}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise MergeError(f"no {key} in: {line.strip()}")
    return words[0], words[1:5], words[5], params


def merge(lines):
    """The netlist's lines with each group of parallel fingers written as one instance."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+"):
            raise MergeError("continuation lines are not read")
        mos = parse_mos(line)
        if mos is None:
            order.append(("line", line))
            continue
        name, (d, g, s, b), model, params = mos
        extra = {k: v for k, v in params.items() if k not in ("w", "l", "m") + AREAS}
        key = (model, g, b, frozenset((d, s)), value(params["w"]), value(params["l"]),
               tuple(sorted(extra.items())))
        m = value(params.get("m", "1"))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "w": params["w"], "l": params["l"], "extra": extra,
                           "m": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(("group", key))
        group = groups[key]
        swapped = d != group["d"]
        areas = {k: value(params[k]) for k in AREAS}
        if swapped:
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        group["m"] += m
        for k in AREAS:
            group[k] += m * areas[k]
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        m = group["m"]
        words = [group["name"], group["d"], group["g"], group["s"], group["b"], group["model"]]
        words += [f"{k}={group[k] / m:.6g}" for k in AREAS]
        words += [f"w={group['w']}", f"l={group['l']}"]
        words += [f"{k}={v}" for k, v in group["extra"].items()]
        if m != 1:
            words.append(f"m={m:g}")
        out.append(" ".join(words) + "\n")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MergeError(f"cannot read {args.source}: {error}") from error
    if not any(parse_mos(line) for line in lines):
        raise MergeError(f"{args.source} holds no MOS device")
    merged = merge(lines)
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in merged if parse_mos(line))
    header = (f"* generated by scripts/merge_fingers.py from {args.source}: "
              f"{before} fingers as {after} instances\n")
    with open(args.target, "w") as handle:
        handle.write(header)
        handle.writelines(merged)
    print(f"{args.target}: {before} fingers as {after} instances")


if __name__ == "__main__":
    try:
        main()
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
