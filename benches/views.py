#!/usr/bin/env python3
"""The ac sweep of benches/ac_sweep.sp on another device view of cowbalo_lna, with the
mixer's netlist as signoff gives it.

conservative: every lv MOS of cowbalo_lna, and of the subcircuits that it places, with
              pre_layout=1, the kit's full gate overlap and charge length.
flat:         cowbalo_lna replaced by Magic's extraction with one device per finger
              (build/extracted/cowbalo_lna.spice), as Magic wrote it."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from netlist_lines import instance_cell, logical_lines
from spice_run import SpiceError, deck_part, read_text, run_ngspice, write_spiceinit

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
FLAT_NETLIST = ROOT / "build" / "extracted" / "cowbalo_lna.spice"

CELL = "cowbalo_lna"
MOS_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos"}
FIGURES = ("gain_db", "s11_db")
MODES = ("conservative", "flat")
TIMEOUT_S = 600
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ViewError(SpiceError):
    pass


# NETLIST

def subcircuit_spans(lines):
    """{name: [(index of .subckt, index of .ends)]} of the parsed lines."""
    spans, open_ = {}, []
    for index, line in enumerate(lines):
        keyword = line.tokens[0].lower() if line.tokens else ""
        if keyword == ".subckt":
            open_.append((line.tokens[1].lower(), index))
        elif keyword == ".ends" and open_:
            name, start = open_.pop()
            spans.setdefault(name, []).append((start, index))
    return spans


def one_span(spans, cell, source):
    found = spans.get(cell, [])
    if not found:
        raise ViewError(f"{source} holds no .subckt {cell}")
    if len(found) > 1:
        raise ViewError(f"{source} defines .subckt {cell} {len(found)} times")
    return found[0]


def hierarchy(lines, cell, source):
    """cell and every subcircuit of the file that it places, at any depth. A subcircuit
    under cell that is also placed from outside it can't be rewritten for cell alone."""
    spans = subcircuit_spans(lines)
    one_span(spans, cell, source)
    placed = {}
    for line in lines:
        if line.element and line.tokens[0][0].lower() == "x":
            child = instance_cell(line.tokens)[0]
            if child in spans:
                placed.setdefault(child, set()).add(line.scope)
    reached, todo = {cell}, [cell]
    while todo:
        parent = todo.pop()
        for child, parents in placed.items():
            if parent in parents and child not in reached:
                reached.add(child)
                todo.append(child)
    for child in sorted(reached - {cell}):
        outside = placed[child] - reached
        if outside:
            where = ", ".join(sorted(scope or "the top level" for scope in outside))
            raise ViewError(f"{source}: .subckt {child} is placed under {cell} and also in {where}, "
                            f"so it can't be rewritten for {cell} alone")
    return reached


def subcircuit_ports(line):
    ports = []
    for token in line.tokens[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token.lower())
    return ports


def mos_lines(lines, cells):
    return [line for line in lines
            if line.element and line.scope in cells and line.tokens[0][0].lower() == "x"
            and instance_cell(line.tokens)[0] in MOS_CELLS]


def render(lines):
    return "\n".join(line.text for line in lines) + "\n"


def conservative(text, source, cell=CELL):
    """(netlist, count): every lv MOS line under cell with pre_layout=1, replacing any
    pre_layout given, and the count of lines rewritten."""
    lines = logical_lines(text, source)
    devices = mos_lines(lines, hierarchy(lines, cell, source))
    if not devices:
        raise ViewError(f"{source}: no {' or '.join(sorted(MOS_CELLS))} line under .subckt {cell} "
                        "to give pre_layout=1")
    for line in devices:
        tokens = [token for token in line.tokens if token.split("=", 1)[0].lower() != "pre_layout"]
        line.text = " ".join(tokens + ["pre_layout=1"])
    return render(lines), len(devices)


def flat(text, source, flat_text, flat_source, cell=CELL):
    """(netlist, flat devices, merged devices): the netlist with .subckt cell replaced by
    the one in flat_text, which must have the same ports and more MOS lines."""
    lines = logical_lines(text, source)
    merged = len(mos_lines(lines, hierarchy(lines, cell, source)))
    start, end = one_span(subcircuit_spans(lines), cell, source)

    flat_lines = logical_lines(flat_text, flat_source)
    flat_start, flat_end = one_span(subcircuit_spans(flat_lines), cell, flat_source)
    fingers = len(mos_lines(flat_lines, hierarchy(flat_lines, cell, flat_source)))
    if fingers <= merged:
        raise ViewError(f"{flat_source} holds {fingers} MOS lines under .subckt {cell}, no more than the "
                        f"{merged} of {source}, so it is not the extraction with one device per finger")

    if subcircuit_ports(lines[start]) != subcircuit_ports(flat_lines[flat_start]):
        raise ViewError(f"the ports of .subckt {cell} differ: {' '.join(flat_lines[flat_start].tokens[2:])} "
                        f"in {flat_source}, {' '.join(lines[start].tokens[2:])} in {source}")
    block = flat_lines[flat_start:flat_end + 1]
    return render(lines[:start] + block + lines[end + 1:]), fingers, merged


# DECK AND LOG

def deck_text(mode, header, netlist, harness, sweep):
    return "\n".join([
        f"cowbalo ac sweep, {mode} device view of {CELL}",
        "* HEADER", header,
        f"* NETLIST, {CELL} in the {mode} view", netlist,
        "* HARNESS", harness,
        "* SWEEP", sweep,
        ".end", ""])


def read_figures(text, source, names=FIGURES):
    figures = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise ViewError(f"{source} holds no {name}")
        if len(found) > 1:
            raise ViewError(f"{source} holds {name} {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise ViewError(f"{source}: {name} is {found[0]}, not a finite number")
        figures[name] = float(found[0])
    return figures


# MAIN

def arguments(argv):
    parser = argparse.ArgumentParser(description="ac sweep of cowbalo_lna in another device view")
    parser.add_argument("mode", choices=MODES)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--flat", default=str(FLAT_NETLIST), help="Magic's extraction, one device per finger")
    parser.add_argument("--harness", default=str(BENCHES / "harness.sp"))
    parser.add_argument("--sweep", default=str(BENCHES / "ac_sweep.sp"))
    return parser.parse_args(argv)


def part(path, what):
    path = Path(path)
    return deck_part(read_text(path, what), path.resolve().parent)


def measure(options):
    for name in ("header", "netlist", "dir"):
        if not getattr(options, name):
            raise ViewError(f"no {name} given (option --{name} or SIGNOFF_{name.upper()})")
    netlist_path = Path(options.netlist)
    netlist = part(netlist_path, "netlist")
    if options.mode == "conservative":
        netlist, count = conservative(netlist, netlist_path.name)
        print(f"views: pre_layout=1 on {count} MOS lines of {CELL}", file=sys.stderr)
    else:
        flat_path = Path(options.flat)
        if not flat_path.is_file():
            raise ViewError(f"no flat extraction at {flat_path} (make extract writes it)")
        netlist, fingers, merged = flat(netlist, netlist_path.name, part(flat_path, "flat extraction"),
                                        str(flat_path))
        print(f"views: {CELL} from {flat_path}, {fingers} MOS lines in place of {merged}", file=sys.stderr)

    folder = Path(options.dir)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    stem = f"views_{options.mode}"
    (folder / f"{stem}.sp").write_text(deck_text(
        options.mode, part(options.header, "header"), netlist,
        part(options.harness, "harness"), part(options.sweep, "sweep")))
    run_ngspice(folder, f"{stem}.sp", f"{stem}.log", time.monotonic() + TIMEOUT_S)
    log = folder / f"{stem}.log"
    return read_figures(read_text(log, "log"), str(log))


def main(argv=None):
    options = arguments(argv)
    try:
        figures = measure(options)
    except (SpiceError, OSError, UnicodeDecodeError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
