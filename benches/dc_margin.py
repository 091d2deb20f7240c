#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

MOS_CELLS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHOWN_NAME = 21         # ngspice's show cuts device names to this many characters


class MeasurementError(Exception):
    pass


# NETLISTS

def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read the {what} {path}: {error}")


def logical_lines(path, depth=0):
    """Lines of a SPICE file with continuations joined and .include files written in."""
    if depth > 20:
        raise MeasurementError(f"includes nested deeper than 20 levels at {path}")
    lines = []
    for raw in read_text(path, "netlist").splitlines():
        text = raw.split(";", 1)[0].strip()
        if text.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + text[1:].strip()
            continue
        match = re.match(r"(?i)\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", text)
        if match:
            lines += logical_lines(Path(path).resolve().parent / match.group(1), depth + 1)
        elif text and not text.startswith("*"):
            lines.append(text)
    return lines


def subcircuits(lines, source):
    """{name: (ports, [(instance, cell, nodes)])} of every subcircuit, in lower case."""
    cells, current = {}, None
    in_control = False
    for line in lines:
        tokens = line.lower().split()
        keyword = tokens[0]
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if len(tokens) < 2:
                raise MeasurementError(f"{source}: .subckt line without a name: {line}")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = tokens[1]
            cells[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            words = [token for token in tokens if "=" not in token]
            if "params:" in words:
                words = words[:words.index("params:")]
            if len(words) < 2:
                raise MeasurementError(f"{source}: cannot read the instance {line}")
            cells[current][1].append((words[0], words[-1], words[1:-1]))
    return cells


def flat_devices(cells, top, source):
    """Each MOS under the top cell as (path, cell, drain, gate, source) with dotted net names."""
    if top not in cells:
        raise MeasurementError(f"{source} defines no subcircuit {top}")
    found = []

    def walk(name, prefix, nets, depth):
        if depth > 40:
            raise MeasurementError(f"{source}: subcircuits nested deeper than 40 levels")
        for instance, cell, nodes in cells[name][1]:
            named = [nets.get(node, prefix + node) for node in nodes]
            if cell in MOS_CELLS:
                if len(named) != 4:
                    raise MeasurementError(f"{source}: {prefix}{instance} has {len(named)} nodes, "
                                           f"a {cell} needs d g s b")
                found.append((prefix + instance, cell, *named[:3]))
            elif cell in cells:
                ports = cells[cell][0]
                if len(ports) != len(named):
                    raise MeasurementError(f"{source}: {prefix}{instance} gives {len(named)} nodes "
                                           f"to {cell}, which has {len(ports)} ports")
                walk(cell, prefix + instance + ".", dict(zip(ports, named)), depth + 1)

    walk(top, "", {port: port for port in cells[top][0]}, 0)
    return found


def flat_net(net):
    return net.replace(".", "_")


def simulated_devices(names, simulated, schematic_path):
    """The simulated devices that stand for each named schematic device. On an extracted
    netlist the names are lost, so a device is found by its cell, gate and channel nets."""
    by_path = {device[0]: [device] for device in simulated}
    if all(name in by_path for name in names):
        return {name: by_path[name] for name in names}
    if not schematic_path:
        missing = [name for name in names if name not in by_path]
        raise MeasurementError(f"the simulated netlist has no device {', '.join(missing)}, "
                               f"and no schematic was given to find it by its nets")
    schematic = flat_devices(subcircuits(logical_lines(schematic_path), schematic_path),
                             "cowbalo_lna", schematic_path)
    drawn = {device[0]: device for device in schematic}
    chosen = {}
    for name in names:
        if name not in drawn:
            raise MeasurementError(f"the schematic has no device {name}")
        _, cell, drain, gate, source = drawn[name]
        channel = {flat_net(drain), flat_net(source)}
        matches = [device for device in simulated
                   if device[1] == cell and flat_net(device[3]) == flat_net(gate)
                   and {flat_net(device[2]), flat_net(device[4])} == channel]
        if not matches:
            raise MeasurementError(f"no simulated {cell} has gate {flat_net(gate)} and channel "
                                   f"{' '.join(sorted(channel))}, as {name} of the schematic has")
        chosen[name] = matches
    return chosen


# OPERATING POINT

def read_show(path):
    """{shown name: {parameter: value}} from ngspice's show listing."""
    table, names, repeated = {}, None, set()
    for number, line in enumerate(read_text(path, "operating point listing").splitlines(), 1):
        fields = line.split()
        if not fields:
            names = None
            continue
        if fields[0] == "device":
            names = [name.lower() for name in fields[1:]]
            for name in names:
                if name in table:
                    repeated.add(name)
                table[name] = {}
            continue
        if names is None or fields[0] == "model":
            continue
        if len(fields) != len(names) + 1:
            raise MeasurementError(f"{path} line {number} has {len(fields) - 1} values "
                                   f"for {len(names)} devices")
        for name, word in zip(names, fields[1:]):
            table[name][fields[0].lower()] = word
    if not table:
        raise MeasurementError(f"{path} lists no device")
    return table, repeated


def operating_value(table, repeated, shown, parameter, path):
    if shown in repeated:
        raise MeasurementError(f"{path} lists {shown} more than once, so the cut name is ambiguous")
    if shown not in table or parameter not in table[shown]:
        raise MeasurementError(f"{path} gives no {parameter} of {shown}")
    try:
        value = float(table[shown][parameter])
    except ValueError:
        raise MeasurementError(f"{path} gives {parameter} of {shown} as {table[shown][parameter]}")
    if not math.isfinite(value):
        raise MeasurementError(f"{path} gives {parameter} of {shown} as {value}")
    return value


def shown_name(instance, path, cell):
    return f"n.{instance}.{path}.n{cell}"[:SHOWN_NAME]


def measure(folder, instance, schematic_path):
    folder = Path(folder)
    names = read_text(folder / "saturated.txt", "device list").lower().split()
    if not names:
        raise MeasurementError(f"{folder / 'saturated.txt'} names no device")
    netlist = folder / "cells.spice"
    simulated = flat_devices(subcircuits(logical_lines(netlist), netlist), "cowbalo_lna", netlist)
    chosen = simulated_devices(names, simulated, schematic_path)

    listing = folder / "dcop.txt"
    table, repeated = read_show(listing)
    margins = {}
    for name, devices in chosen.items():
        for path, cell, *_ in devices:
            shown = shown_name(instance, path, cell)
            vds = operating_value(table, repeated, shown, "vds", listing)
            vdsat = operating_value(table, repeated, shown, "vdss", listing)
            margin = 1000.0 * (vds - vdsat)
            margins[name] = min(margins.get(name, margin), margin)
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def main():
    parser = argparse.ArgumentParser(description="least Vds - Vdsat of the saturated devices at DC")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="run folder with saturated.txt, dcop.txt and cells.spice")
    parser.add_argument("--instance", default="xlna", help="instance of cowbalo_lna in the deck")
    parser.add_argument("--schematic", default="design/cowbalo_lna.sp",
                        help="schematic that names the devices where the netlist is extracted")
    arguments = parser.parse_args()
    try:
        margin, device = measure(arguments.dir, arguments.instance.lower(), arguments.schematic)
    except MeasurementError as error:
        print(f"dc_margin: {error}", file=sys.stderr)
        return 1
    print(f"dc_margin_mv = {margin:.2f}")
    print(f"dc_margin_device = {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
