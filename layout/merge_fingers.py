#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted subcircuit into multi-finger devices.

Magic writes each finger of the drawn csa pair as its own MOSFET, 283 devices
where the schematic has 118, which makes every channel bench about half again
slower. Fingers with the same model, terminals and length become one device
with their widths, areas and perimeters summed and nf set to their count.
Fingers with every terminal on one net (dummies) and MIM units with both
plates on one net are dropped. Parasitic capacitors are kept as they are.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sky130_fd_pr__[pn]fet_")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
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
            group = groups.setdefault(key, {"count": 0, "sums": dict.fromkeys(SUMMED, 0.0),
                                            "drain": drain, "source": source})
            group["count"] += 1
            for name in SUMMED:
                group["sums"][name] += values.get(name, 0.0)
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

    out = list(header)
    written = set()
    index = 0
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
        out.append(f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={sums['w']:.6g} l={length:.6g} nf={group['count']} "
                   f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
        index += 1
    return out + footer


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
