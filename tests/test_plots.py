import cmath
import math
import re
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plots.py"
DECK = ROOT / "benches" / "curves.sp"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs")
SOURCE_DENSITY = math.sqrt(4 * 1.380649e-23 * 290 * 50)
PRINTED = re.compile(r"^(\w+(?: mismatch)?) (\w+) = ([-+0-9.eE]+)$")


def setUpModule():
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        raise RuntimeError("matplotlib is missing, install it with python3 -m pip install matplotlib")


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG file")
    return struct.unpack(">II", head[16:24])


# STAND-IN OF THE DECK, as in plots_standin.sp
GAIN_P, GAIN_N, POLE_HZ = 3.2, -2.6, 2e9
BLOCK, INPUT_OHM, INPUT_FARAD = 5e-12, 60.0, 0.4e-12
KELVIN = 300.15  # ngspice's default 27 C


def standin(frequency):
    """Figures of the stand-in at one frequency, by direct evaluation."""
    omega = 2 * math.pi * frequency
    shunt = 1 / (1 / INPUT_OHM + 1j * omega * INPUT_FARAD)
    load = shunt + 1 / (1j * omega * BLOCK)
    pad = shunt / (load + 50)
    outp, outn = GAIN_P, GAIN_N / complex(1, frequency / POLE_HZ)
    # the noise current of rin sees rin and cin beside the block and source
    around_pad = 1 / (1 / shunt + 1 / (50 + load - shunt))
    inoise = math.sqrt(4 * 1.380649e-23 * KELVIN / INPUT_OHM) * abs(around_pad / pad)
    return {"gain_db": 20 * math.log10(abs(outp - outn)),
            "s11_db": 20 * math.log10(abs((load - 50) / (load + 50))),
            "imbalance_db": 20 * math.log10(abs(outp / outn)),
            "phase_error_deg": 180 - abs(math.degrees(cmath.phase(outp / outn))),
            "nf_db": 10 * math.log10(1 + inoise ** 2 / SOURCE_DENSITY ** 2)}


class PlotsTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="plots_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def run_folder(self, name="run", ac="plots_known_ac.txt", noise="plots_known_noise.txt",
                   cells="plots_cells_extracted.spice"):
        folder = self.folder / name
        folder.mkdir(parents=True)
        for case, target in ((ac, "curves_ac.txt"), (noise, "curves_noise.txt"), (cells, "cells.spice")):
            if case:
                shutil.copy(CASES / case, folder / target)
        return folder

    def loop_folder(self, name, case="plots_known_loop.csv"):
        folder = self.folder / name
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "loop_gain_open.csv")
        shutil.copy(CASES / "plots_cells_extracted.spice", folder / "cells.spice")
        return folder

    def assertFails(self, reason, function, *arguments):
        with self.assertRaises(plots.PlotError) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    # KNOWN ANSWERS
    def test_noise_figure(self):
        self.assertAlmostEqual(plots.noise_figure_db(SOURCE_DENSITY), 10 * math.log10(2), delta=1e-4)
        self.assertAlmostEqual(plots.noise_figure_db(math.sqrt(3) * SOURCE_DENSITY), 10 * math.log10(4),
                               delta=1e-4)
        self.assertEqual(plots.noise_figure_db(0.0), 0.0)

    def test_known_sweep(self):
        run = plots.read_curves(self.run_folder())
        figures = plots.corner_figures(run)
        # 1 GHz lies halfway between 16 and 17 dB, the least gain sits on the top edge and the
        # greatest S11 on the bottom one, with worse points just outside the band
        self.assertAlmostEqual(figures["gain_1ghz_db"], 16.5, delta=1e-9)
        self.assertAlmostEqual(figures["gain_band_db"], 13.5, delta=1e-9)
        self.assertAlmostEqual(figures["s11_band_db"], -9.5, delta=1e-9)
        self.assertAlmostEqual(figures["nf_1ghz_db"], 3.0103, delta=1e-4)
        self.assertAlmostEqual(run["noise"]["nf_db"][0], 6.0206, delta=1e-4)
        self.assertAlmostEqual(run["noise"]["nf_db"][-1], 9.0309, delta=1e-4)
        self.assertEqual(run["view"], "extracted core with the mixer's schematic")

    def test_mismatch_worst(self):
        first = plots.read_curves(self.run_folder("first"))
        second = plots.read_curves(self.run_folder("second"))
        second["ac"]["imbalance_db"] = [value / 2 for value in second["ac"]["imbalance_db"]]
        second["ac"]["phase_error_deg"] = [value * 1.25 for value in second["ac"]["phase_error_deg"]]
        figures = plots.mismatch_figures([first, second])
        # the negative imbalance at 2.5 GHz is the greatest magnitude
        self.assertAlmostEqual(figures["imbalance_band_db"], 0.8, delta=1e-9)
        self.assertAlmostEqual(figures["phase_band_deg"], 5.0, delta=1e-9)

    def test_known_loop(self):
        loop = plots.read_loop(self.loop_folder("tt"))
        self.assertEqual(loop["frequency"], [1e3, 1e6, 1e8, 5e10])
        self.assertEqual(loop["gain_db"][2], 9.5)
        self.assertEqual(loop["phase_deg"][3], -170.0)

    def test_schematic_view(self):
        run = plots.read_curves(self.run_folder(cells="plots_cells_schematic.spice"))
        self.assertEqual(run["view"], "schematic")

    # BROKEN INPUT
    def test_missing_column_fails(self):
        self.assertFails("lacks s11_db", plots.read_curves, self.run_folder(ac="plots_missing_column.txt"))

    def test_garbled_row_fails(self):
        self.assertFails("line 5 does not parse", plots.read_curves,
                         self.run_folder(ac="plots_garbled_row.txt"))

    def test_missing_frequency_fails(self):
        folder = self.run_folder()
        text = (folder / "curves_noise.txt").read_text().replace("frequency", "time_hz", 1)
        (folder / "curves_noise.txt").write_text(text)
        self.assertFails("lacks frequency", plots.read_curves, folder)

    def test_short_sweep_fails(self):
        folder = self.run_folder()
        lines = (folder / "curves_ac.txt").read_text().splitlines()
        (folder / "curves_ac.txt").write_text("\n".join(lines[:6]) + "\n")
        self.assertFails("does not hold", plots.read_curves, folder)

    def test_missing_files_fail(self):
        self.assertFails("no run folder", plots.read_curves, self.folder / "absent")
        self.assertFails("cannot read", plots.read_curves, self.run_folder("no_noise", noise=None))
        self.assertFails("cannot read", plots.read_curves, self.run_folder("no_cells", cells=None))

    def test_loop_missing_column_fails(self):
        self.assertFails("does not start with the header", plots.read_loop,
                         self.loop_folder("tt", "plots_loop_missing_column.csv"))

    def test_loop_garbled_row_fails(self):
        self.assertFails("line 3 is not three finite numbers", plots.read_loop,
                         self.loop_folder("tt", "plots_loop_garbled.csv"))

    def test_mixed_views_fail(self):
        extracted = plots.read_curves(self.run_folder("extracted"))
        schematic = plots.read_curves(self.run_folder("schematic", cells="plots_cells_schematic.spice"))
        self.assertFails("different netlists", plots.one_view, extracted, schematic)

    # WHOLE SCRIPT
    def tree(self, samples=10):
        for corner in CORNERS:
            self.run_folder(f"curves/{corner}")
            self.loop_folder(f"loop/{corner}")
        for number in range(1, samples + 1):
            self.run_folder(f"mismatch/tt_sample_{number}")

    def run_script(self):
        out = self.folder / "out"
        command = [sys.executable, str(SCRIPT), "--curves", str(self.folder / "curves"),
                   "--mismatch", str(self.folder / "mismatch"), "--loop", str(self.folder / "loop"),
                   "--out", str(out)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
        return done, out

    def test_script_draws_every_plot(self):
        self.tree()
        done, out = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = {}
        for line in done.stdout.splitlines():
            match = PRINTED.match(line)
            self.assertIsNotNone(match, line)
            printed[(match.group(1), match.group(2))] = float(match.group(3))
        self.assertEqual(len(printed), 4 * len(CORNERS) + 2)
        self.assertEqual(printed[("ss_hot_bcs", "gain_1ghz_db")], 16.5)
        self.assertEqual(printed[("tt", "nf_1ghz_db")], 3.010)
        self.assertEqual(printed[("tt mismatch", "imbalance_band_db")], 0.8)
        for name in ("gain", "s11", "nf", "balance", "loop"):
            path = out / f"curves_{name}.png"
            self.assertEqual(png_size(path), (640, 400), name)
            self.assertLess(path.stat().st_size, 80_000, name)

    def test_script_fails_on_a_missing_corner(self):
        self.tree()
        shutil.rmtree(self.folder / "curves" / "ss_cold")
        done, out = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no run folder", done.stderr)
        self.assertFalse(out.exists())

    def test_script_fails_on_a_missing_sample(self):
        self.tree(samples=9)
        done, out = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("tt_sample_10", done.stderr)
        self.assertFalse(out.exists())

    def test_script_fails_on_a_garbled_loop(self):
        self.tree()
        shutil.copy(CASES / "plots_loop_garbled.csv", self.folder / "loop" / "ff_cold" / "loop_gain_open.csv")
        done, out = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("line 3", done.stderr)
        self.assertFalse(out.exists())

    # DECK ON THE STAND-IN
    def test_deck_on_standin(self):
        folder = self.folder / "deck"
        folder.mkdir()
        shutil.copy(DECK, folder / "curves.sp")
        shutil.copy(CASES / "plots_standin.sp", folder / "harness.sp")
        shutil.copy(CASES / "plots_cells_extracted.spice", folder / "cells.spice")
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", "curves.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=120)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        run = plots.read_curves(folder)

        ac, noise = run["ac"], run["noise"]
        self.assertEqual(len(ac["frequency"]), 491)
        self.assertAlmostEqual(ac["frequency"][0], 0.1e9)
        self.assertAlmostEqual(ac["frequency"][-1], 5e9)
        for frequency in (0.1e9, 0.4e9, 1e9, 2.5e9, 5e9):
            answer = standin(frequency)
            index = min(range(len(ac["frequency"])), key=lambda k: abs(ac["frequency"][k] - frequency))
            for name, tolerance in (("gain_db", 0.002), ("s11_db", 0.002), ("imbalance_db", 0.002),
                                    ("phase_error_deg", 0.01)):
                self.assertAlmostEqual(ac[name][index], answer[name], delta=tolerance,
                                       msg=f"{name} at {frequency:g} Hz")
        for frequency in (0.2e9, 1e9, 3e9):
            index = min(range(len(noise["frequency"])), key=lambda k: abs(noise["frequency"][k] - frequency))
            self.assertAlmostEqual(noise["nf_db"][index], standin(frequency)["nf_db"], delta=0.002,
                                   msg=f"nf_db at {frequency:g} Hz")

        # outp is the larger output, so the imbalance is positive
        self.assertGreater(ac["imbalance_db"][0], 1.5)
        band = [standin(0.4e9 + 10e6 * k) for k in range(211)]
        printed = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE))
        expected = {"gain_1ghz_db": standin(1e9)["gain_db"],
                    "gain_band_db": min(point["gain_db"] for point in band),
                    "s11_band_db": max(point["s11_db"] for point in band),
                    "nf_1ghz_db": standin(1e9)["nf_db"]}
        for name, value in expected.items():
            self.assertAlmostEqual(float(printed[name]), value, delta=0.002, msg=name)
        figures = plots.corner_figures(run)
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.002, msg=name)

    def test_deck_keeps_klu_off(self):
        lines = DECK.read_text().lower().splitlines()
        options = [line for line in lines if line.lstrip().startswith(".option")]
        self.assertFalse(any("klu" in line for line in options))


if __name__ == "__main__":
    unittest.main()
