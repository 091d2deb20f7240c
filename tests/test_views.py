import contextlib
import importlib.util
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "views.py"
CASES = ROOT / "tests" / "cases" / "views"
NETLIST = CASES / "netlist.spice"
SCHEMATIC = CASES / "schematic.spice"
FLAT = CASES / "flat.spice"
LOG = CASES / "log.txt"


def load_bench():
    sys.path.insert(0, str(BENCH.parent))
    try:
        spec = importlib.util.spec_from_file_location("views_bench", BENCH)
        bench = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(bench)
    finally:
        sys.path.remove(str(BENCH.parent))
    return bench


def block(lines, name):
    """The lines of .subckt name, .subckt and .ends lines included."""
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


def device(lines, name):
    found = [line for line in lines if line.split() and line.split()[0] == name]
    if len(found) != 1:
        raise AssertionError(f"{name} is on {len(found)} lines")
    return found[0]


def parameters(line):
    return [token.lower() for token in line.split() if "=" in token]


class ViewsTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.bench = load_bench()

    def assertFails(self, reason, call, *args):
        with self.assertRaises(self.bench.ViewError) as caught:
            call(*args)
        self.assertIn(reason, str(caught.exception))


class Conservative(ViewsTest):

    def rewritten(self, text=None, source="netlist.spice"):
        text = NETLIST.read_text() if text is None else text
        netlist, count = self.bench.conservative(text, source)
        return netlist.splitlines(), count

    def test_pre_layout_replaced(self):
        lines, _ = self.rewritten()
        line = device(lines, "Xfinger0")
        self.assertEqual(line.split()[:6], ["Xfinger0", "outp", "cgg", "rfin", "vss", "sg13_lv_nmos"])
        self.assertEqual(parameters(line), ["w=3.5e-05", "l=0.13u", "ng=7", "pre_layout=1"])

    def test_pre_layout_replaced_on_a_continued_line(self):
        lines, _ = self.rewritten()
        self.assertEqual(parameters(device(lines, "Xfinger1")),
                         ["w=0.0002494", "l=0.13u", "ng=145", "pre_layout=1"])
        self.assertFalse([line for line in lines if line.startswith("+")])

    def test_pre_layout_replaced_in_any_case_and_spacing(self):
        lines, _ = self.rewritten()
        line = device(lines, "Xfinger3")
        self.assertIn("SG13_LV_PMOS", line.split())
        self.assertEqual(parameters(line), ["w=2e-05", "l=2u", "ng=2", "pre_layout=1"])

    def test_pre_layout_added(self):
        lines, _ = self.rewritten()
        self.assertEqual(parameters(device(lines, "Xfinger2")), ["w=0.0003", "l=2u", "ng=30", "pre_layout=1"])

    def test_every_mos_line_counted_once(self):
        lines, count = self.rewritten()
        self.assertEqual(count, 4)
        core = block(lines, "cowbalo_lna")
        self.assertEqual(sum("pre_layout=1" in line for line in core), 4)
        self.assertEqual(sum("pre_layout=1" in line for line in lines), 4)

    def test_other_lines_of_the_core_untouched(self):
        lines, _ = self.rewritten()
        for line in ("X0 vdd outp vss rppd l=1.34u w=2u", "X1 csd cgg cap_cmim l=25u w=25u",
                     "Cw0 outp vss 1.5e-15", "R0 csd outn 100", "* cowbalo_lna"):
            self.assertIn(line, lines)

    def test_mixer_and_top_level_untouched(self):
        lines, _ = self.rewritten()
        source = NETLIST.read_text().splitlines()
        self.assertEqual(block(lines, "mixer_quad"), block(source, "mixer_quad"))
        self.assertEqual(lines[-1], source[-1])
        self.assertIn("pre_layout=0", lines[-1])

    def test_subcircuits_under_the_core_rewritten(self):
        lines, count = self.rewritten(SCHEMATIC.read_text(), "schematic.spice")
        self.assertEqual(count, 3)
        for name in ("XM1", "XM2", "XM4"):
            self.assertEqual(parameters(device(lines, name))[-1], "pre_layout=1", name)
            self.assertEqual(sum("pre_layout" in token for token in device(lines, name).split()), 1)
        self.assertEqual(block(lines, "switch"), block(SCHEMATIC.read_text().splitlines(), "switch"))
        self.assertEqual(device(lines, "Rb1"), "Rb1 cgg fb 10k")

    # FAILURES
    def test_no_mos_line_fails(self):
        text = "\n".join(line for line in NETLIST.read_text().splitlines()
                         if not line.startswith(("Xfinger", "+")))
        self.assertFails("no sg13_lv_nmos or sg13_lv_pmos line under .subckt cowbalo_lna",
                         self.bench.conservative, text, "netlist.spice")

    def test_no_core_fails(self):
        self.assertFails("holds no .subckt cowbalo_lna", self.bench.conservative,
                         NETLIST.read_text().replace("cowbalo_lna", "other"), "netlist.spice")

    def test_core_twice_fails(self):
        text = NETLIST.read_text()
        self.assertFails("2 times", self.bench.conservative, text + text.replace("mixer_quad", "mixer_two"),
                         "netlist.spice")

    def test_subcircuit_shared_with_the_mixer_fails(self):
        text = SCHEMATIC.read_text().replace("Xs2 rfn bbn lon vss switch", "Xs2 rfn bbn lon vss cs_inner")
        self.assertFails("cs_inner is placed under cowbalo_lna and also in mixer_quad",
                         self.bench.conservative, text, "schematic.spice")


class Flat(ViewsTest):

    def substituted(self, text=None, flat_text=None):
        return self.bench.flat(NETLIST.read_text() if text is None else text, "netlist.spice",
                               FLAT.read_text() if flat_text is None else flat_text, "flat.spice")

    def test_core_replaced_by_the_flat_extraction(self):
        netlist, fingers, merged = self.substituted()
        lines = netlist.splitlines()
        self.assertEqual((fingers, merged), (6, 4))
        self.assertEqual(block(lines, "cowbalo_lna"), block(FLAT.read_text().splitlines(), "cowbalo_lna"))
        self.assertFalse([line for line in lines if line.startswith("Xfinger")])

    def test_flat_extraction_used_as_magic_wrote_it(self):
        lines = self.substituted()[0].splitlines()
        core = [line for line in block(lines, "cowbalo_lna") if "sg13_lv" in line]
        self.assertEqual(len(core), 6)
        self.assertTrue(all("pre_layout=0" in line and "ad=" in line for line in core))

    def test_rest_kept_in_place(self):
        lines = self.substituted()[0].splitlines()
        source = NETLIST.read_text().splitlines()
        start, end = source.index(".subckt cowbalo_lna vdd vss rfin outp outn ibias"), source.index(".ends cowbalo_lna")
        self.assertEqual(lines, source[:start] + block(FLAT.read_text().splitlines(), "cowbalo_lna")
                         + source[end + 1:])

    # FAILURES
    def test_flat_without_core_fails(self):
        self.assertFails("flat.spice holds no .subckt cowbalo_lna", self.substituted, None,
                         FLAT.read_text().replace("cowbalo_lna", "other"))

    def test_netlist_without_core_fails(self):
        self.assertFails("netlist.spice holds no .subckt cowbalo_lna", self.substituted,
                         NETLIST.read_text().replace("cowbalo_lna", "other"))

    def test_merged_extraction_in_place_of_the_flat_one_fails(self):
        self.assertFails("not the extraction with one device per finger", self.substituted, None,
                         NETLIST.read_text())

    def test_flat_with_fewer_lines_fails(self):
        flat = "\n".join(line for line in FLAT.read_text().splitlines() if not line.startswith(("X1 ", "X3 ")))
        self.assertFails("holds 4 MOS lines", self.substituted, None, flat)

    def test_other_ports_fail(self):
        self.assertFails("ports of .subckt cowbalo_lna differ", self.substituted, None,
                         FLAT.read_text().replace("outp outn ibias", "outn outp ibias"))


class Figures(ViewsTest):

    def test_figures_read_from_the_log(self):
        self.assertEqual(self.bench.read_figures(LOG.read_text(), "log.txt"),
                         {"gain_db": 13.98738, "s11_db": -9.005487})

    def test_missing_figure_fails(self):
        for name in ("gain_db", "s11_db"):
            with self.subTest(name=name):
                text = "\n".join(line for line in LOG.read_text().splitlines() if not line.startswith(name + " "))
                self.assertFails(f"holds no {name}", self.bench.read_figures, text, "log.txt")

    def test_repeated_figure_fails(self):
        text = LOG.read_text() + "s11_db = -12.0\n"
        self.assertFails("s11_db 2 times", self.bench.read_figures, text, "log.txt")

    def test_figure_without_a_number_fails(self):
        for value in ("nan", "inf", "failed"):
            with self.subTest(value=value):
                text = LOG.read_text().replace("-9.005487e+00", value)
                self.assertFails("not a finite number", self.bench.read_figures, text, "log.txt")


class Main(ViewsTest):
    """The command with ngspice replaced by a stand-in that writes the log."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="views_test_"))
        self.addCleanup(shutil.rmtree, self.folder)
        self.header = self.folder / "header.spice"
        self.header.write_text("* tt\n.lib models/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n")
        self.runs = []
        self.log_text = LOG.read_text()
        self.addCleanup(setattr, self.bench, "run_ngspice", self.bench.run_ngspice)
        self.bench.run_ngspice = self.fake_ngspice

    def fake_ngspice(self, folder, deck, log, deadline):
        self.runs.append(deck)
        if self.log_text is None:
            raise self.bench.SpiceError(f"ngspice failed on {deck} (error on line 3)")
        (Path(folder) / log).write_text(self.log_text)

    def run_main(self, mode, netlist=NETLIST, flat=FLAT):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = self.bench.main([mode, "--header", str(self.header), "--netlist", str(netlist),
                                    "--dir", str(self.folder / "run"), "--flat", str(flat)])
        return code, out.getvalue(), err.getvalue()

    def test_conservative_deck_and_figures(self):
        code, out, err = self.run_main("conservative")
        self.assertEqual(code, 0, err)
        self.assertEqual(out, "gain_db = 13.9874\ns11_db = -9.00549\n")
        self.assertEqual(self.runs, ["views_conservative.sp"])
        deck = (self.folder / "run" / "views_conservative.sp").read_text().splitlines()
        self.assertIn(f".lib {self.folder / 'models' / 'cornerMOSlv.lib'} mos_tt", deck)
        self.assertEqual(sum("pre_layout=1" in line for line in deck), 4)
        self.assertIn("XM2 rfn lon bbn vss sg13_lv_nmos w=10u l=0.13u ng=4", deck)
        self.assertIn("Xlna vdd 0 pad outp outn ibias cowbalo_lna", deck)
        self.assertIn("meas ac s11_db max s11 from=0.4g to=2.5g", deck)
        self.assertEqual([line for line in deck if line.strip().lower() == ".end"], [".end"])
        self.assertEqual(deck[-1], ".end")
        self.assertTrue((self.folder / "run" / ".spiceinit").is_file())

    def test_flat_deck(self):
        code, out, err = self.run_main("flat")
        self.assertEqual(code, 0, err)
        self.assertEqual(self.runs, ["views_flat.sp"])
        deck = (self.folder / "run" / "views_flat.sp").read_text()
        self.assertIn(FLAT.read_text().splitlines()[2], deck)
        self.assertNotIn("Xfinger", deck)

    def test_missing_flat_extraction_fails_before_ngspice(self):
        code, out, err = self.run_main("flat", flat=self.folder / "absent.spice")
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")
        self.assertIn("no flat extraction at", err)
        self.assertEqual(self.runs, [])

    def test_netlist_without_mos_fails_before_ngspice(self):
        netlist = self.folder / "no_mos.spice"
        netlist.write_text(".subckt cowbalo_lna vdd vss rfin outp outn ibias\nR1 outp outn 1k\n.ends\n")
        code, out, err = self.run_main("conservative", netlist=netlist)
        self.assertNotEqual(code, 0)
        self.assertIn("no sg13_lv_nmos or sg13_lv_pmos line", err)
        self.assertEqual(self.runs, [])

    def test_missing_netlist_fails(self):
        code, out, err = self.run_main("conservative", netlist=self.folder / "absent.spice")
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read the netlist", err)

    def test_simulation_error_fails(self):
        self.log_text = None
        code, out, err = self.run_main("conservative")
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")
        self.assertIn("ngspice failed", err)

    def test_missing_figure_in_the_log_fails(self):
        self.log_text = "\n".join(line for line in LOG.read_text().splitlines() if not line.startswith("s11_db"))
        code, out, err = self.run_main("flat")
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")
        self.assertIn("holds no s11_db", err)


if __name__ == "__main__":
    unittest.main()
