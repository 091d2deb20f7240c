#!/usr/bin/env python3
import re
import sys
from collections import OrderedDict

MOS_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise MergeError(f"{where}: cannot read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_mos(line, where):
    """(instance, drain, gate, source, bulk, cell, {parameter: value}) of a finger line."""
    tokens = line.split()
    if len(tokens) < 6:
        raise MergeError(f"{where}: a {tokens[-1]} line needs d g s b: {line}")
    instance, drain, gate, source, bulk, cell = tokens[:6]
    values = OrderedDict()
    for token in tokens[6:]:
        if "=" not in token:
            raise MergeError(f"{where}: cannot read the parameter {token}")
        name, value = token.split("=", 1)
        values[name.lower()] = value
    for name in ("w", "l"):
        if name not in values:
            raise MergeError(f"{where}: {instance} has no {name}")
    if "ng" in values and values["ng"] != "1":
        raise MergeError(f"{where}: {instance} already has ng={values['ng']}")
    return instance, drain, gate, source, bulk, cell, values


def format_value(value):
    return f"{value:.6g}"


def merge(lines, source="netlist"):
    """Lines of an extracted netlist with the parallel fingers of each transistor as one
    device: the same cell, gate, bulk, length and finger width, and the same pair of channel
    nets. Magic gives each finger the whole of both diffusions beside it, so a shared one
    counts twice. The merged device gets ng for its fingers and no junction areas or
    perimeters, which the kit then computes for that finger count, as in the schematic."""
    groups, out = OrderedDict(), []
    for index, line in enumerate(lines, 1):
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0][0].lower() == "x" and tokens[5].lower() in MOS_CELLS:
            where = f"{source}:{index}"
            instance, drain, gate, src, bulk, cell, values = parse_mos(line, where)
            key = (cell.lower(), gate, bulk, frozenset((drain, src)), values["l"], values["w"])
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append((drain, src, values, where))
        else:
            out.append(line)

    result, count = [], 0
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        fingers = groups[item]
        drain, src, first, where = fingers[0]
        cell, gate, bulk = item[0], item[1], item[2]
        values = OrderedDict((name, value) for name, value in first.items()
                             if name not in JUNCTIONS)
        values["w"] = format_value(number(first["w"], where) * len(fingers))
        values["ng"] = str(len(fingers))
        parameters = " ".join(f"{name}={value}" for name, value in values.items())
        result.append(f"Xfinger{count} {drain} {gate} {src} {bulk} {cell} {parameters}")
        count += 1
    return result, sum(len(fingers) for fingers in groups.values()), count


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1], encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers: cannot read {sys.argv[1]}: {error}", file=sys.stderr)
        return 1
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"merge_fingers: {sys.argv[1]} holds no .subckt", file=sys.stderr)
        return 1
    try:
        result, fingers, devices = merge(lines, sys.argv[1])
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if not fingers:
        print(f"merge_fingers: {sys.argv[1]} holds no transistor", file=sys.stderr)
        return 1
    with open(sys.argv[2], "w", encoding="utf-8") as handle:
        handle.write("* Written by layout/merge_fingers.py from Magic's extraction: the parallel\n"
                     "* fingers of each transistor are one device, with the kit's junctions.\n")
        handle.write("\n".join(result) + "\n")
    print(f"merge_fingers: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
