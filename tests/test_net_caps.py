import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "net_caps.py"
CASE = ROOT / "tests" / "cases" / "net_caps" / "known.spice"

# the sums written at the head of the case, in fF
KNOWN = {"outp_ff": 15.0, "outn_ff": 7.0, "csd_ff": 12.0, "rfin_ff": 6.5}
FIGURES = set(KNOWN) | {"out_mismatch_pct"}


def run_bench(text=None, missing=False, environment=True):
    """The bench on the case, or on text, through SIGNOFF_NETLIST as signoff runs it."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    with tempfile.TemporaryDirectory(prefix="net_caps_test_") as folder:
        netlist = Path(folder) / "cells.spice"
        if not missing:
            netlist.write_text(CASE.read_text() if text is None else text)
        command = [sys.executable, str(BENCH)]
        if environment:
            env.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=folder, SIGNOFF_CORNER="tt")
        else:
            command += ["--netlist", str(netlist)]
        return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        if name in figures:
            raise AssertionError(f"{name} printed twice")
        figures[name] = float(value)
    return figures


def swap(text, first, second):
    return text.replace(first, "@@").replace(second, first).replace("@@", second)


class NetCapsMeasure(unittest.TestCase):

    def measured(self, text=None, environment=True):
        done = run_bench(text, environment=environment)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = figures_of(done.stdout)
        self.assertEqual(set(figures), FIGURES)
        return figures

    def assertFigures(self, figures, known):
        for name, value in known.items():
            self.assertAlmostEqual(figures[name], value, delta=1e-4, msg=name)
        outp, outn = known["outp_ff"], known["outn_ff"]
        self.assertAlmostEqual(figures["out_mismatch_pct"],
                               100 * abs(outp - outn) / min(outp, outn), delta=1e-3)

    # KNOWN ANSWERS
    def test_known_sums(self):
        figures = self.measured()
        self.assertFigures(figures, KNOWN)
        self.assertAlmostEqual(figures["out_mismatch_pct"], 800 / 7, delta=1e-3)

    def test_netlist_option(self):
        self.assertFigures(self.measured(environment=False), KNOWN)

    def test_outp_larger_than_outn(self):
        figures = self.measured()
        self.assertGreater(figures["outp_ff"], figures["outn_ff"])
        self.assertAlmostEqual(figures["out_mismatch_pct"], 100 * (15 - 7) / 7, delta=1e-3)

    def test_outn_larger_than_outp(self):
        text = swap(swap(CASE.read_text(), "outp", "outn"), "OUTN", "OUTP")
        figures = self.measured(text)
        self.assertFigures(figures, dict(KNOWN, outp_ff=7.0, outn_ff=15.0))
        self.assertAlmostEqual(figures["out_mismatch_pct"], 100 * (15 - 7) / 7, delta=1e-3)

    def test_equal_outputs_give_no_mismatch(self):
        text = CASE.read_text().replace("Cw0 outp vss 1e-14", "Cw0 outp vss 2e-15")
        figures = self.measured(text)
        self.assertAlmostEqual(figures["outp_ff"], 7.0, delta=1e-4)
        self.assertAlmostEqual(figures["out_mismatch_pct"], 0.0, delta=1e-6)

    def test_c_between_outputs_counts_on_both(self):
        text = CASE.read_text().replace("Cw1 outp outn 2e-15", "Cw1 outp outn 12e-15")
        self.assertFigures(self.measured(text), dict(KNOWN, outp_ff=25.0, outn_ff=17.0))

    def test_c_between_csd_and_rfin_counts_on_both(self):
        text = CASE.read_text().replace("+ 1.5f", "+ 11.5f")
        self.assertFigures(self.measured(text), dict(KNOWN, csd_ff=22.0, rfin_ff=16.5))

    def test_si_suffixes(self):
        # in fF
        values = {"1e-15": 1.0, "1f": 1.0, "1F": 1.0, "2fF": 2.0, "0.003p": 3.0, "4000a": 4.0,
                  "5e-3pF": 5.0, ".6f": 0.6, "7E-15": 7.0, "8e-6n": 8.0, "9e-9u": 9.0,
                  "1.1e-12m": 1.1, "1.2e-18k": 1.2, "1.3e-21meg": 1.3, "1.4e-24g": 1.4, "1.5e-27t": 1.5}
        lines = [f"Cs{index} outn vss {value}" for index, value in enumerate(values)]
        text = CASE.read_text().replace("Cw3 outn vss 4fF", "\n".join(lines))
        outn = 2.0 + 1.0 + sum(values.values())
        figures = self.measured(text)
        self.assertAlmostEqual(figures["outn_ff"], outn, delta=1e-4)
        self.assertAlmostEqual(figures["out_mismatch_pct"], 100 * abs(15 - outn) / min(15, outn), delta=1e-3)

    def test_values_as_read(self):
        spec = importlib.util.spec_from_file_location("net_caps_bench", BENCH)
        sys.path.insert(0, str(BENCH.parent))
        self.addCleanup(sys.path.remove, str(BENCH.parent))
        bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(bench)
        for text, farads in (("2.30481e-15", 2.30481e-15), ("3meg", 3e6), ("3m", 3e-3), ("3MEG", 3e6),
                             ("+2p", 2e-12), ("10", 10.0)):
            with self.subTest(text=text):
                self.assertAlmostEqual(bench.capacitance(text, "case") / farads, 1.0, places=12)
        for text in ("x", "1x", "1pp", "1e", "p1", "1 p", "-1f", "{c1}", "1e999"):
            with self.subTest(text=text):
                with self.assertRaises(bench.NetCapsError):
                    bench.capacitance(text, "case")

    # BROKEN INPUT
    def assertFails(self, reason, text=None, missing=False):
        done = run_bench(text, missing)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertEqual(done.stdout, "")
        self.assertIn(reason, done.stderr)

    def test_missing_file_fails(self):
        self.assertFails("no netlist at", missing=True)

    def test_no_netlist_given_fails(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=env, capture_output=True,
                              text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no netlist given", done.stderr)

    def test_no_subcircuit_fails(self):
        text = CASE.read_text().replace("cowbalo_lna", "other_cell")
        self.assertFails("holds no .subckt cowbalo_lna", text)

    def test_subcircuit_twice_fails(self):
        text = CASE.read_text().replace("pad_cell", "cowbalo_lna")
        self.assertFails("2 times", text)

    def test_garbled_c_lines_fail(self):
        for old, new in (("Cw3 outn vss 4fF", "Cw3 outn vss 4x"),
                         ("Cw3 outn vss 4fF", "Cw3 outn vss"),
                         ("Cw3 outn vss 4fF", "Cw3 outn vss 4f m=2"),
                         ("Cw3 outn vss 4fF", "Cw3 outn vss c=4f"),
                         ("Cw8 vdd vss 1p", "Cw8 vdd vss one")):
            with self.subTest(line=new):
                self.assertFails("cannot read", CASE.read_text().replace(old, new))

    def test_missing_net_fails(self):
        text = CASE.read_text().replace("Cw5 rfin vss 0.005p\n", "").replace("Cw7 rfin csd", "Cw7 vdd csd")
        self.assertFails("no capacitor on rfin", text)

    def test_schematic_without_capacitors_fails(self):
        text = "\n".join(line for line in CASE.read_text().splitlines()
                         if not line.startswith(("C", "+")))
        self.assertFails("no capacitor on outp, outn, csd, rfin", text)

    def test_zero_on_an_output_fails(self):
        text = (CASE.read_text().replace("Cw1 outp outn 2e-15", "Cw1 outp outn 0")
                .replace("Cw3 outn vss 4fF", "Cw3 outn vss 0").replace("Cw9 OUTN vss 1f", "Cw9 OUTN vss 0"))
        self.assertFails("on outn", text)
        self.assertFails("add up to zero", text)


if __name__ == "__main__":
    unittest.main()
