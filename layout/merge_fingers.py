#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted subcircuit into multi-finger devices.

Magic writes each finger of the drawn csa pair as its own MOSFET, 283 devices
where the schematic has 118, which makes every channel bench about half again
slower. Fingers with the same model, terminals and length become one device
with their widths, areas and perimeters summed and nf set to their count.
Fingers with every terminal on one net (dummies) and MIM units with both
plates on one net are dropped. Parasitic capacitors are kept as they are.

Each merged device is named from its drain, gate and source nets, so that a
bench can probe it by name after the layout changes. Its source is the end on
the bulk net, otherwise the end that most fingers list as source.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sky130_fd_pr__[pn]fet_")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
UNSAFE = re.compile(r"[^A-Za-z0-9_]")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(RuntimeError):
    pass


def parameters(words, line):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise MergeError(f"unexpected word {word!r} in: {line}")
        name, value = word.split("=", 1)
        match = NUMBER.match(value)
        if not match:
            raise MergeError(f"parameter {word!r} is not a number in: {line}")
        values[name.lower()] = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    return values


def merge(lines):
    header, body, footer = [], [], []
    groups = OrderedDict()
    inside = False
    seen_end = False
    for line in lines:
        words = line.split()
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise MergeError("nested .subckt")
            inside = True
            header.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            inside, seen_end = False, True
            footer.append(line)
            continue
        if not inside:
            (footer if seen_end else header).append(line)
            continue
        if words and words[0][0] in "xX" and len(words) >= 6 and MOS.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:], line)
            if "w" not in values or "l" not in values:
                raise MergeError(f"MOSFET without w or l: {line}")
            if drain == gate == source:
                continue
            if values.get("nf", 1) != 1:
                raise MergeError(f"already a multi-finger device: {line}")
            ends = tuple(sorted((drain, source)))
            key = (model, ends, gate, bulk, values["l"])
            group = groups.setdefault(key, {"count": 0, "fingers": []})
            group["count"] += 1
            group["fingers"].append((drain, source, values))
            body.append(key)
        elif words and words[0][0] in "xX" and len(words) >= 4 and words[3].startswith("sky130_fd_pr__cap_mim"):
            if words[1] != words[2]:
                body.append(line)
        else:
            body.append(line)
    if inside or not seen_end:
        raise MergeError("the netlist has no complete .subckt")
    if not groups:
        raise MergeError("the netlist has no MOSFET")

    for key, group in groups.items():
        orient(key, group)
    names = device_names(groups)

    out = list(header)
    written = set()
    for item in body:
        if isinstance(item, str):
            out.append(item)
            continue
        if item in written:
            continue
        written.add(item)
        model, _, gate, bulk, length = item
        group = groups[item]
        sums = group["sums"]
        out.append(f"{names[item]} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={sums['w']:.6g} l={length:.6g} nf={group['count']} "
                   f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
    return out + footer


def orient(key, group):
    _, ends, _, bulk, _ = key
    if ends[0] == bulk or ends[1] == bulk:
        source = bulk
    else:
        votes = {end: 0 for end in ends}
        for _, finger_source, _ in group["fingers"]:
            votes[finger_source] += 1
        source = ends[1] if votes[ends[1]] > votes[ends[0]] else ends[0]
    drain = ends[1] if source == ends[0] else ends[0]
    group["drain"], group["source"] = drain, source

    # a finger listed the other way round brings its drain area to the source end
    sums = dict.fromkeys(SUMMED, 0.0)
    for finger_drain, _, values in group["fingers"]:
        flipped = finger_drain != drain
        for name in SUMMED:
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flipped else name
            sums[target] += values.get(name, 0.0)
    group["sums"] = sums


def device_names(groups):
    """XM_drain_gate_source, with _1, _2 and so on where devices share those nets."""
    bases = {}
    for key, group in groups.items():
        nets = (group["drain"], key[2], group["source"])
        bases.setdefault("XM_" + "_".join(UNSAFE.sub("_", net) for net in nets), []).append(key)
    names = {}
    for base, keys in bases.items():
        if len(keys) == 1:
            names[keys[0]] = base
            continue
        ordered = sorted(keys, key=lambda key: (key[0], key[3], key[4], groups[key]["sums"]["w"]))
        for number, key in enumerate(ordered, 1):
            names[key] = f"{base}_{number}"
    if len(set(names.values())) != len(names):
        raise MergeError("two merged devices got the same name")
    return names


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 1
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
    except (OSError, MergeError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
