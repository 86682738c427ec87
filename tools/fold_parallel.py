#!/usr/bin/env python3
"""Fold identical parallel transistors of an extracted netlist into one.

Magic extracts every finger of a drawn transistor as its own device. Two
fingers with the same model, width, length, gate and bulk nets, the same
pair of source and drain nets, and the same drain and source areas and
perimeters (taken in the same orientation) are the same device twice, so
one instance with m=2 simulates exactly as they do. The instance also
gets mult=2, which the kit's transistor models read only to scale the
sigma of their mismatch draw by 1/sqrt(mult): a folded group then draws
one offset with the spread of the mean of its fingers' own draws, which
are independent in the unfolded netlist. Fingers that differ
in any of these, such as the end fingers of a row, stay apart. Nothing
else of the netlist changes: parasitic capacitors, varactors, MIM
capacitors and resistors are copied as they stand.

    fold_parallel.py IN.spice OUT.spice

The first comment line of the output says that it was folded, and by
which file from which netlist.
"""

import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class FoldError(Exception):
    pass


def join_continuations(lines):
    """Netlist lines with every '+' continuation joined to its line."""
    out = []
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            if not out:
                raise FoldError("a continuation line comes first")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of a transistor line,
    or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx":
        return None
    if not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise FoldError(f"a transistor parameter without '=': {line}")
        key, value = word.split("=", 1)
        key = key.lower()
        if key in params:
            raise FoldError(f"parameter {key} twice: {line}")
        params[key] = value
    for key in ("w", "l"):
        if key not in params:
            raise FoldError(f"a transistor without {key}: {line}")
    if "m" in params or "mult" in params:
        raise FoldError(f"a transistor that is already multiplied: {line}")
    return words[0], words[1:5], words[5], params


def fold_key(nets, model, params):
    """The key under which two fingers are the same device, with drain and
    source in a fixed order; the areas follow their terminals."""
    d, g, s, b = nets
    if d > s:
        d, s = s, d
        params = {SWAPPED.get(k, k): v for k, v in params.items()}
    return (model, d, g, s, b) + tuple(sorted(params.items()))


def fold(lines, source="netlist"):
    """The folded netlist as a list of lines."""
    lines = join_continuations(lines)
    starts = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise FoldError(f"{len(starts)} subcircuits, one expected")
    groups = {}
    out = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, nets, model, params = mos
        key = fold_key(nets, model, params)
        if key not in groups:
            groups[key] = [name, 0]
            out.append(key)
        groups[key][1] += 1
    text = [f"* folded by tools/fold_parallel.py from {source}: "
            f"{sum(g[1] for g in groups.values())} transistors in "
            f"{len(groups)} instances"]
    for item in out:
        if isinstance(item, tuple):
            model, d, g, s, b = item[:5]
            params = " ".join(f"{k}={v}" for k, v in item[5:])
            name, count = groups[item]
            text.append(f"{name} {d} {g} {s} {b} {model} {params} mult={count} m={count}")
        else:
            text.append(item)
    if not groups:
        raise FoldError("no transistor in the netlist")
    if not any(l.lower().startswith(".ends") for l in text):
        raise FoldError("the subcircuit has no .ends")
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = fold(f.readlines(), source=argv[1])
    except (OSError, FoldError) as err:
        print(f"fold_parallel: {err}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write("\n".join(text) + "\n")
    print(text[0][2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
