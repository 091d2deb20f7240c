import cmath
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop.py"
CASES = ROOT / "tests" / "cases"

FIGURES = {"pm_deg", "pm_open_deg", "pm_source_deg", "crossings_open", "crossings_source",
           "peak_gain_open_db", "unity_ghz_open"}
PIN = {"open": 50 + 1e12, "source": 50.0}  # Rsrc in the test harness, plus Ropen when open
F_START, F_STOP = 1e3, 50e9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ANALYTIC LOOP GAINS

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def case_params(case):
    values = {}
    for line in (CASES / case / "netlist.sp").read_text().splitlines():
        if line.lower().startswith(".param"):
            for pair in line.split()[1:]:
                name, value = pair.split("=")
                values[name.lower()] = spice_number(value)
    return values


def lowpass(f, r, c):
    return 1 / (1 + 2j * math.pi * f * r * c)


def highpass(f, r, c):
    x = 2j * math.pi * f * r * c
    return x / (1 + x)


def parallel(a, b):
    return a * b / (a + b)


def two_pole(p, f, pin):
    return (p["gm1"] * p["r0"] * highpass(f, p["rh1"], p["ch1"]) * lowpass(f, p["r1"], p["c1"])
            * lowpass(f, p["r2"], p["c2"] + p["cg1"]))


def low_worse(p, f, pin):
    return (p["gm1"] * p["r0"] * highpass(f, p["rh1"], p["ch1"]) * highpass(f, p["rh2"], p["ch2"])
            * lowpass(f, p["r2"], p["c2"] + p["cg1"]))


def high_worse(p, f, pin):
    return (p["gm1"] * p["r0"] * highpass(f, p["rh1"], p["ch1"]) * lowpass(f, p["r1"], p["c1"])
            * lowpass(f, p["r2"], p["c2"] + p["cg1"]))


def pin_voltage(p, f, pin):
    return (p["gm1"] * parallel(p["rin"], pin) * highpass(f, p["rh1"], p["ch1"]) * lowpass(f, p["r1"], p["c1"])
            * lowpass(f, p["r2"], p["c2"] + p["cg1"]))


def pin_current(p, f, pin):
    share = p["rs"] / (p["rs"] + parallel(p["rin"], pin))
    return (p["gm1"] * p["r0"] * share * highpass(f, p["rh1"], p["ch1"]) * lowpass(f, p["r1"], p["c1"])
            * lowpass(f, p["r2"], p["c2"] + p["cg1"]))


def unity_crossings(ratio):
    """Crossings of |T| = 1 as (frequency, margin), found on a fine grid and bisected."""
    points = 400 * round(math.log10(F_STOP / F_START))
    grid = [F_START * (F_STOP / F_START) ** (k / points) for k in range(points + 1)]
    found = []
    for low, high in zip(grid, grid[1:]):
        above = abs(ratio(low)) >= 1
        if above == (abs(ratio(high)) >= 1):
            continue
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (abs(ratio(middle)) >= 1) == above:
                low = middle
            else:
                high = middle
        found.append((low, 180 - abs(math.degrees(cmath.phase(ratio(low))))))
    return found


# RUNNING THE BENCH

def run_bench(case, environment=False, **paths):
    folder = CASES / case
    files = {name: str(paths.get(name, folder / f"{name}.sp")) for name in ("header", "netlist", "harness")}
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    with tempfile.TemporaryDirectory(prefix="loop_test_") as run_dir:
        command = [sys.executable, str(BENCH), "--harness", files["harness"]]
        if environment:
            env.update(SIGNOFF_HEADER=files["header"], SIGNOFF_NETLIST=files["netlist"],
                       SIGNOFF_DIR=run_dir, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
        else:
            command += ["--header", files["header"], "--netlist", files["netlist"], "--dir", run_dir]
        done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    return done


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            if name.strip() in figures:
                raise AssertionError(f"{name.strip()} printed twice")
            figures[name.strip()] = float(value)
    return figures


class LoopMeasure(unittest.TestCase):

    def check(self, case, model, environment=False):
        done = run_bench(case, environment)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = figures_of(done.stdout)
        self.assertLessEqual(set(figures), FIGURES, done.stdout)
        params = case_params(case)
        expected = {condition: unity_crossings(lambda f, pin=pin: model(params, f, pin))
                    for condition, pin in PIN.items()}

        for condition in PIN:
            margins = expected[condition]
            self.assertEqual(figures[f"crossings_{condition}"], len(margins), condition)
            self.assertAlmostEqual(figures[f"pm_{condition}_deg"], min(pm for _, pm in margins),
                                   delta=1.0, msg=condition)
        least = min(pm for margins in expected.values() for _, pm in margins)
        self.assertAlmostEqual(figures["pm_deg"], least, delta=1.0)
        self.assertEqual(figures["pm_deg"], min(figures["pm_open_deg"], figures["pm_source_deg"]))

        worst_open = min(expected["open"], key=lambda crossing: crossing[1])
        self.assertAlmostEqual(figures["unity_ghz_open"], worst_open[0] / 1e9,
                               delta=0.01 * worst_open[0] / 1e9)
        points = [F_START * 10 ** (k / 20) for k in range(154)]
        peak = max(20 * math.log10(abs(model(params, f, PIN["open"]))) for f in points)
        self.assertAlmostEqual(figures["peak_gain_open_db"], peak, delta=0.05)
        return expected

    def test_two_pole_from_signoff_variables(self):
        expected = self.check("loop_two_pole", two_pole, environment=True)
        self.assertEqual(len(expected["open"]), 2)
        self.assertAlmostEqual(expected["open"][-1][1], 59.3, delta=0.1)

    def test_flat_netlist(self):
        self.check("loop_flat", two_pole)

    def test_device_as_finger_lines(self):
        self.check("loop_fingers", two_pole)

    def test_gate_in_included_cell(self):
        self.check("loop_include", two_pole)

    def test_low_crossing_worse(self):
        (low, low_pm), (high, high_pm) = self.check("loop_low_worse", low_worse)["open"]
        self.assertLess(low_pm + 10, high_pm)

    def test_high_crossing_worse(self):
        (low, low_pm), (high, high_pm) = self.check("loop_high_worse", high_worse)["open"]
        self.assertLess(high_pm + 10, low_pm)

    def test_open_pin_worse(self):
        expected = self.check("loop_pin_open_worse", pin_voltage)
        self.assertLess(expected["open"][0][1] + 10, expected["source"][0][1])

    def test_source_worse(self):
        expected = self.check("loop_pin_source_worse", pin_current)
        self.assertLess(expected["source"][0][1] + 10, expected["open"][0][1])


class LoopFailures(unittest.TestCase):

    def check_fails(self, done, phrase):
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertNotIn(" = ", done.stdout)
        self.assertIn(phrase, done.stderr)

    def test_net_missing(self):
        self.check_fails(run_bench("loop_no_net"), "found 0")

    def test_two_gates_on_net(self):
        self.check_fails(run_bench("loop_two_gates"), "found 2 devices")

    def test_gate_cell_placed_twice(self):
        self.check_fails(run_bench("loop_placed_twice"), "placed 2 times")

    def test_above_unity_at_the_bottom(self):
        self.check_fails(run_bench("loop_dc_gain"), "at 1000 Hz, at or above unity")

    def test_above_unity_at_the_top(self):
        self.check_fails(run_bench("loop_top_open"), "at 5e+10 Hz, at or above unity")

    def test_ignored_line_found_in_the_log(self):
        # ngspice exits 0 here and simulates without the line, so only the log shows it
        self.check_fails(run_bench("loop_ignored_line"), "is not a valid capacitor")

    def test_no_unity_crossing(self):
        self.check_fails(run_bench("loop_low_gain"), "never crosses unity")

    def test_header_missing(self):
        self.check_fails(run_bench("loop_two_pole", header=CASES / "loop_two_pole" / "absent.sp"),
                         "cannot read the header")

    def test_harness_missing(self):
        self.check_fails(run_bench("loop_two_pole", harness=CASES / "loop_two_pole" / "absent.sp"),
                         "cannot read the harness")

    def test_garbled_line(self):
        self.check_fails(run_bench("loop_garbled"), "ngspice failed")

    def test_included_file_missing(self):
        with tempfile.TemporaryDirectory(prefix="loop_test_") as folder:
            netlist = Path(folder) / "netlist.sp"
            text = (CASES / "loop_include" / "netlist.sp").read_text()
            netlist.write_text(text.replace("cells/cg_stage.sp", "cells/absent.sp"))
            self.check_fails(run_bench("loop_include", netlist=netlist), "absent.sp")


class LoopParsing(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        sys.path.insert(0, str(BENCH.parent))
        spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
        cls.bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cls.bench)

    def test_m_line_split_in_place(self):
        text = "\n".join([
            ".subckt cell vss",
            "M1 x1/d x1/CGG",
            "* note between the continuation lines",
            "+ x1/s vss nmos w=1u",
            "M2 x1/cgg x1/cggx vss vss nmos w=1u",
            "C1 x1/cgg vss 1p",
            ".ends cell",
            "R1 a 0 1k",
        ])
        lines = self.bench.logical_lines(text, "cell.sp")
        gates = self.bench.mos_gates(lines, "cgg", "cell.sp")
        self.assertEqual([line.tokens[0] for line in gates], ["M1"])
        netlist, node, vname = self.bench.split_gate(lines, gates[:1])
        split = netlist("voltage").splitlines()
        start, end = split.index(".subckt cell vss"), split.index(".ends cell")
        self.assertIn("M1 x1/d loop_probe_gate x1/s vss nmos w=1u", split[start:end])
        self.assertIn("vloop_probe loop_probe_gate x1/CGG dc 0 ac 1", split[start:end])
        self.assertIn("iloop_probe 0 x1/CGG dc 0 ac 0", split[start:end])
        self.assertIn("M2 x1/cgg x1/cggx vss vss nmos w=1u", split)
        self.assertIn("iloop_probe 0 x1/CGG dc 0 ac 1", netlist("current").splitlines())
        self.assertEqual(self.bench.vector_names(["xlna"], node, vname),
                         ("v(xlna.loop_probe_gate)", "i(v.xlna.vloop_probe)"))

    def test_every_mos_cell_counts(self):
        text = "\n".join([
            "XM1 d cgg s b sg13_lv_nmos w=1u",
            "XM2 d x2.cgg s b sg13_hv_pmos w = 2u l = 0.45u",
            "Xbuf cgg out buffer_cell",
        ])
        lines = self.bench.logical_lines(text, "cells.sp")
        gates = self.bench.mos_gates(lines, "cgg", "cells.sp")
        self.assertEqual([line.tokens[0] for line in gates], ["XM1", "XM2"])

    def test_fingers_with_exchanged_channel_are_one_device(self):
        text = "\n".join([
            "X0 d cgg s vss sg13_lv_nmos w=3u",
            "X1 s cgg d vss sg13_lv_nmos w=3u",
        ])
        lines = self.bench.logical_lines(text, "flat.sp")
        self.bench.one_device(self.bench.mos_gates(lines, "cgg", "flat.sp"))

    def test_gates_of_two_devices_are_refused(self):
        for other in ("X1 d2 cgg s vss sg13_lv_nmos w=3u", "X1 d cgg s vdd sg13_lv_nmos w=3u",
                      "X1 d cgg s vss sg13_lv_pmos w=3u"):
            with self.subTest(other=other):
                lines = self.bench.logical_lines("X0 d cgg s vss sg13_lv_nmos w=3u\n" + other, "flat.sp")
                gates = self.bench.mos_gates(lines, "cgg", "flat.sp")
                with self.assertRaises(self.bench.LoopError):
                    self.bench.one_device(gates)

    def test_mos_cell_with_three_nodes_is_refused(self):
        lines = self.bench.logical_lines("XM1 d cgg s sg13_lv_nmos w=1u", "bad.sp")
        with self.assertRaises(self.bench.LoopError):
            self.bench.mos_gates(lines, "cgg", "bad.sp")


if __name__ == "__main__":
    unittest.main()
