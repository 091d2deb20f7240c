#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import sys
import time
from pathlib import Path

from netlist_lines import instance_cell, logical_lines
from spice_run import SpiceError, deck_part, read_text, run_ngspice, write_spiceinit

MOS_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

F_START = 1e3
F_STOP = 50e9
POINTS_PER_DECADE = 20
TIMEOUT_S = 600

CONDITIONS = {
    "open": "Ropen src 0 1e12",  # keeps a DC path at src with no source behind the pin
    "source": "Vsrc src 0 0",
}
INJECTIONS = ("voltage", "current")

PROBE_GATE = "loop_probe_gate"
PROBE_V = "vloop_probe"
PROBE_I = "iloop_probe"


class LoopError(SpiceError):
    pass


# NETLIST PARSING

def on_net(node, net):
    node, net = node.lower(), net.lower()
    return node == net or any(node.endswith(mark + net) for mark in "_/.")


def mos_gates(lines, net, source):
    gates = []
    for line in lines:
        if not line.element:
            continue
        kind = line.tokens[0][0].lower()
        if kind == "x":
            cell, nodes = instance_cell(line.tokens)
            if cell not in MOS_CELLS:
                continue
            if len(nodes) != 4:
                raise LoopError(f"{source}: {line.tokens[0]} has {len(nodes)} nodes, "
                                f"a {cell} needs d g s b: {line.text}")
        elif kind == "m":
            if len(line.tokens) < 6:
                raise LoopError(f"{source}: cannot read MOS line {line.text}")
        else:
            continue
        if on_net(line.tokens[2], net):
            gates.append(line)
    return gates


# HIERARCHY

def placements(line_sets):
    top, cells = [], {}
    for lines in line_sets:
        for line in lines:
            if not line.element or line.tokens[0][0].lower() != "x":
                continue
            cell, _ = instance_cell(line.tokens)
            if cell is None:
                continue
            entry = (line.tokens[0].lower(), cell)
            if line.scope is None:
                top.append(entry)
            else:
                cells.setdefault(line.scope, []).append(entry)
    return top, cells


def paths_to(cell, top, cells):
    found = []

    def walk(entries, prefix):
        if len(prefix) > 40:
            raise LoopError("subcircuit nesting deeper than 40 levels, recursive definition?")
        for instance, child in entries:
            if child == cell:
                found.append(prefix + [instance])
            elif child in cells:
                walk(cells[child], prefix + [instance])

    walk(top, [])
    return found


# GATE SPLIT AND PROBE

def unused_name(base, taken):
    name, count = base, 1
    while name in taken:
        name = f"{base}_{count}"
        count += 1
    return name


def split_gate(lines, gates):
    """Netlists with every given gate moved to the probe node, which the probe sources
    join to the net after the first of them."""
    taken = {token.lower() for line in lines for token in line.tokens}
    node = unused_name(PROBE_GATE, taken)
    vname = unused_name(PROBE_V, taken)
    iname = unused_name(PROBE_I, taken)
    net = gates[0].tokens[2]

    split_lines = {}
    for gate in gates:
        tokens = list(gate.tokens)
        tokens[2] = node
        split_lines[id(gate)] = " ".join(tokens)

    def netlist(injection):
        vac, iac = (1, 0) if injection == "voltage" else (0, 1)
        out = []
        for line in lines:
            if id(line) not in split_lines:
                out.append(line.text)
                continue
            out.append(split_lines[id(line)])
            if line is gates[0]:
                out.append(f"{vname} {node} {net} dc 0 ac {vac}")
                out.append(f"{iname} 0 {net} dc 0 ac {iac}")
        return "\n".join(out) + "\n"

    return netlist, node, vname


def one_device(gates):
    """The gates on the net must be the fingers of one device: the same cell, subcircuit,
    bulk and pair of channel nets. An extractor writes each finger as its own line."""
    def signature(line):
        nodes = [token.lower() for token in line.tokens[1:5]]
        cell = instance_cell(line.tokens)[0] if line.tokens[0][0].lower() == "x" else line.tokens[5].lower()
        return (line.scope, cell, frozenset((nodes[0], nodes[2])), nodes[3])
    kinds = {signature(line) for line in gates}
    if len(kinds) != 1:
        listed = ", ".join(f"{line.tokens[0]} in {line.scope or 'top level'}" for line in gates)
        raise LoopError(f"expected the gates on net {gates[0].tokens[2]} to be one device, found "
                        f"{len(kinds)} devices: {listed}")


# DECKS

def netlist_text(path, depth=0):
    """Netlist with its .include files written in, so a gate in an included cell can be split."""
    if depth > 20:
        raise LoopError(f"includes nested deeper than 20 levels at {path}")
    folder = path.resolve().parent
    out = []
    for line in deck_part(read_text(path, "netlist"), folder).splitlines():
        match = re.match(r"(?i)\s*\.inc(?:lude)?\s+(?:(['\"])(.+?)\1|(\S+))", line)
        if match:
            included = Path(match.group(2) or match.group(3)).expanduser()
            out.append(f"* INCLUDED {included}")
            out.append(netlist_text(folder / included, depth + 1))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def vector_names(path, node, vname):
    prefix = ".".join(path)
    if not prefix:
        return f"v({node})", f"i({vname})"
    return f"v({prefix}.{node.lower()})", f"i(v.{prefix}.{vname})"


def deck_text(condition, injection, header, netlist, harness, vectors, result):
    voltage, current = vectors
    return "\n".join([
        f"cowbalo boosting loop, {condition} pin, {injection} injection",
        "* HEADER", header,
        "* NETLIST WITH SPLIT GATE", netlist,
        "* HARNESS", harness,
        "* DECK SOURCES",
        "Vdd vdd 0 {vdd}",
        "Vrefon refon 0 1",
        CONDITIONS[condition],
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
        f"let probe_v = {voltage}",
        f"let probe_i = {current}",
        f"wrdata {result} real(probe_v) imag(probe_v) real(probe_i) imag(probe_i)",
        ".endc",
        ".end",
        ""])


def read_result(path):
    if not path.is_file():
        raise LoopError(f"ngspice wrote no vectors to {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) != 5 or rows[0][0] != "frequency":
        raise LoopError(f"unexpected vector header in {path}")
    table = []
    for row in rows[1:]:
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise LoopError(f"unparsable row in {path}: {' '.join(row)}")
        if len(values) != 5 or not all(math.isfinite(value) for value in values):
            raise LoopError(f"bad row in {path}: {' '.join(row)}")
        table.append(values)
    expected = int(POINTS_PER_DECADE * math.log10(F_STOP / F_START))
    if len(table) < expected or not (math.isclose(table[0][0], F_START, rel_tol=1e-6)
                                     and math.isclose(table[-1][0], F_STOP, rel_tol=1e-6)):
        raise LoopError(f"incomplete sweep in {path}: {len(table)} points")
    frequency = [row[0] for row in table]
    voltage = [complex(row[1], row[2]) for row in table]
    current = [complex(row[3], row[4]) for row in table]
    return frequency, voltage, current


# RETURN RATIO

def return_ratio(voltage_run, current_run):
    """Tian's double injection: M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
    "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001.

    The probe source sits with its + side on the split gate. The voltage run gives the
    net-side voltage v1 and probe current i1, the current run gives v2 and i2, and
    T = -x / (1 + x) with x = 2 (v1 i2 - i1 v2) + v1 + i2, which is positive for a
    plain negative feedback loop."""
    frequency, gate_v1, i1 = voltage_run
    frequency_2, v2, i2 = current_run
    if len(frequency) != len(frequency_2) or any(
            not math.isclose(a, b, rel_tol=1e-9) for a, b in zip(frequency, frequency_2)):
        raise LoopError("the two injection runs have different frequency grids")
    ratio = []
    for gate, current_1, voltage_2, current_2 in zip(gate_v1, i1, v2, i2):
        v1 = gate - 1
        x = 2 * (v1 * current_2 - current_1 * voltage_2) + v1 + current_2
        if abs(1 + x) == 0:
            raise LoopError("return ratio is singular")
        ratio.append(-x / (1 + x))
    return frequency, ratio


def crossings(frequency, ratio):
    found = []
    for k in range(len(ratio) - 1):
        m0, m1 = abs(ratio[k]), abs(ratio[k + 1])
        if (m0 >= 1) == (m1 >= 1):
            continue
        l0, l1 = math.log(max(m0, 1e-300)), math.log(max(m1, 1e-300))
        share = -l0 / (l1 - l0)
        f0, f1 = math.log(frequency[k]), math.log(frequency[k + 1])
        unity = math.exp(f0 + share * (f1 - f0))
        if ratio[k] == 0:
            phase = cmath.phase(ratio[k + 1])
        else:
            turn = cmath.phase(ratio[k + 1] / ratio[k]) if ratio[k + 1] else 0.0
            phase = cmath.phase(cmath.rect(1, cmath.phase(ratio[k]) + share * turn))
        found.append((unity, 180 - abs(math.degrees(phase))))
    return found


# MAIN

def arguments(argv):
    parser = argparse.ArgumentParser(description="Phase margin of the boosting loop (Tian probe at the CG gate).")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--harness", default=str(Path(__file__).resolve().parent / "harness.sp"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--net", default="cgg")
    return parser.parse_args(argv)


def measure(options):
    for name in ("header", "netlist", "harness", "dir"):
        if not getattr(options, name):
            raise LoopError(f"no {name} given (option --{name} or SIGNOFF_{name.upper()})")
    header_path, netlist_path, harness_path = (
        Path(options.header), Path(options.netlist), Path(options.harness))
    header = deck_part(read_text(header_path, "header"), header_path.resolve().parent)
    netlist_source = netlist_text(netlist_path)
    harness = deck_part(read_text(harness_path, "harness"), harness_path.resolve().parent)

    # find and split the gate
    netlist_lines = logical_lines(netlist_source, netlist_path.name)
    harness_lines = logical_lines(harness, harness_path.name)
    gates = mos_gates(netlist_lines, options.net, netlist_path.name)
    if not gates:
        raise LoopError(f"expected one MOS device on net {options.net}, found 0")
    one_device(gates)
    gate = gates[0]
    if gate.scope is None:
        path = []
    else:
        top, cells = placements([netlist_lines, harness_lines])
        found = paths_to(gate.scope, top, cells)
        if len(found) != 1:
            raise LoopError(f"subcircuit {gate.scope} holding {gate.tokens[0]} is placed "
                            f"{len(found)} times in the harness hierarchy, expected once")
        path = found[0]
    netlist, node, vname = split_gate(netlist_lines, gates)
    vectors = vector_names(path, node, vname)
    print(f"loop: split gate of {gate.tokens[0]} ({len(gates)} finger lines) on net {gate.tokens[2]} "
          f"in {gate.scope or 'top level'}, probe at {vectors[0]}", file=sys.stderr)

    # simulate
    folder = Path(options.dir)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deadline = time.monotonic() + TIMEOUT_S
    ratios = {}
    for condition in CONDITIONS:
        runs = {}
        for injection in INJECTIONS:
            stem = f"loop_{condition}_{injection}"
            result = folder / f"{stem}.txt"
            result.unlink(missing_ok=True)
            deck = deck_text(condition, injection, header, netlist(injection), harness,
                             vectors, result.name)
            (folder / f"{stem}.sp").write_text(deck)
            run_ngspice(folder, f"{stem}.sp", f"{stem}.log", deadline)
            runs[injection] = read_result(result)
        ratios[condition] = return_ratio(runs["voltage"], runs["current"])

    # A loop still above unity at an end of the sweep may cross outside it.
    for condition, (frequency, ratio) in ratios.items():
        for end, value in ((frequency[0], ratio[0]), (frequency[-1], ratio[-1])):
            if abs(value) >= 1:
                raise LoopError(f"{condition}-pin loop gain is {20 * math.log10(abs(value)):.2f} dB "
                                f"at {end:g} Hz, at or above unity at an end of the sweep")

    # margins
    margins = {}
    for condition, (frequency, ratio) in ratios.items():
        margins[condition] = crossings(frequency, ratio)
        with open(folder / f"loop_gain_{condition}.csv", "w") as table:
            table.write("frequency_hz,gain_db,phase_deg\n")
            for f, value in zip(frequency, ratio):
                table.write(f"{f:.6e},{20 * math.log10(max(abs(value), 1e-300)):.4f},"
                            f"{math.degrees(cmath.phase(value)):.3f}\n")
    if not margins["open"]:
        raise LoopError("open-pin loop gain never crosses unity, so the split is suspect")

    worst_open = min(margins["open"], key=lambda crossing: crossing[1])
    every = margins["open"] + margins["source"]
    figures = [("pm_deg", min(pm for _, pm in every)),
               ("pm_open_deg", worst_open[1])]
    if margins["source"]:
        figures.append(("pm_source_deg", min(pm for _, pm in margins["source"])))
    figures += [("crossings_open", len(margins["open"])),
                ("crossings_source", len(margins["source"])),
                ("peak_gain_open_db", max(20 * math.log10(max(abs(value), 1e-300))
                                          for value in ratios["open"][1])),
                ("unity_ghz_open", worst_open[0] / 1e9)]
    return figures


def main(argv=None):
    options = arguments(argv)
    try:
        figures = measure(options)
    except (SpiceError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
