#!/usr/bin/env python3
"""Wire capacitance budgets of the core's nets, from the C lines of cowbalo_lna in the
netlist that signoff simulates. Starts no simulator."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

from netlist_lines import logical_lines
from spice_run import SpiceError, read_text

CELL = "cowbalo_lna"
NETS = ("outp", "outn", "csd", "rfin")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
# a number, an optional scale factor and an optional F for farad, as in 2.3e-15, 2.3f, 2.3fF
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class NetCapsError(SpiceError):
    pass


def capacitance(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise NetCapsError(f"{where}: cannot read the capacitance {text}")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise NetCapsError(f"{where}: capacitance {text} is not a finite value of zero or more")
    return value


def net_caps(text, source, nets=NETS, cell=CELL):
    """{net: farads} over the C lines of the subcircuit cell that touch each net. A C between
    two of the nets counts on both. Fails where a C line can't be read or a net has none."""
    lines = logical_lines(text, source)
    defined = [line for line in lines if line.tokens and line.tokens[0].lower() == ".subckt"
               and line.tokens[1].lower() == cell]
    if not defined:
        raise NetCapsError(f"{source} holds no .subckt {cell}")
    if len(defined) > 1:
        raise NetCapsError(f"{source} defines .subckt {cell} {len(defined)} times")
    totals = {net: 0.0 for net in nets}
    counts = {net: 0 for net in nets}
    for line in lines:
        if line.scope != cell or not line.element or line.tokens[0][0].lower() != "c":
            continue
        where = f"{source}: {line.tokens[0]}"
        if len(line.tokens) != 4:
            raise NetCapsError(f"{where}: cannot read the C line, expected NAME NODE NODE VALUE: "
                               f"{line.text.strip()}")
        value = capacitance(line.tokens[3], where)
        for net in {line.tokens[1].lower(), line.tokens[2].lower()} & set(nets):
            totals[net] += value
            counts[net] += 1
    bare = [net for net in nets if not counts[net]]
    if bare:
        raise NetCapsError(f"no capacitor on {', '.join(bare)} in .subckt {cell} of {source}, "
                           "so there is no wire capacitance to judge (a schematic has none)")
    empty = [net for net in nets if not totals[net] > 0]
    if empty:
        raise NetCapsError(f"the capacitors on {', '.join(empty)} in .subckt {cell} of {source} add up to zero")
    return totals


def figures(totals):
    outp, outn = totals["outp"], totals["outn"]
    found = [(f"{net}_ff", totals[net] * 1e15) for net in NETS]
    found.append(("out_mismatch_pct", 100 * abs(outp - outn) / min(outp, outn)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire capacitance on outp, outn, csd and rfin of cowbalo_lna")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args(argv)
    try:
        if not options.netlist:
            raise NetCapsError("no netlist given (option --netlist or SIGNOFF_NETLIST)")
        path = Path(options.netlist)
        if not path.is_file():
            raise NetCapsError(f"no netlist at {path}")
        found = figures(net_caps(read_text(path, "netlist"), str(path)))
    except (SpiceError, UnicodeDecodeError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
