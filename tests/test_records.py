import math
import os
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

import numpy

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import drive  # noqa: E402
import fit  # noqa: E402
import records  # noqa: E402
from waveform import MeasurementError  # noqa: E402

STEP_S = records.STEP_S
WINDOW = records.WINDOW_STEPS
SOURCE_DENSITY = 4 * fit.BOLTZMANN * 290 * 50      # V^2/Hz of 50 ohm at 290 K
EXTRACTED = "* The cells of bench model\n* cowbalo_lna, extracted by the project\n.subckt cowbalo_lna vdd vss rfin outp outn ibias\n.ends\n"
SCHEMATIC = "* The cells of bench model\n.subckt cowbalo_lna vdd vss rfin outp outn ibias\n.ends\n"


# SYNTHETIC RECORDS
def sines(count, parts, first_step=0):
    times = (first_step + numpy.arange(count)) * STEP_S
    total = numpy.zeros(count)
    for hz, amplitude in parts:
        total += amplitude * numpy.sin(2 * math.pi * hz * times + 0.3)
    return total


def write_record(path, pin, outp, outn, first_step=0, header=" time  v(pin)  v(outp)  v(outn)"):
    times = (first_step + numpy.arange(len(pin))) * STEP_S
    with open(path, "w") as handle:
        handle.write(header + "\n")
        numpy.savetxt(handle, numpy.column_stack([times, pin, outp, outn]),
                      fmt=" %.12e  %.10e  %.10e  %.10e")
    return path


def two_tone_record(path, low_hz, high_hz, tones, im3_dbc):
    """Tones on outp, their IM3 products (dBc of the tone beside each) on outn with the
    sign turned, and a burst of junk ahead of the last window."""
    low_level, high_level = tones
    im3 = [(2 * low_hz - high_hz, low_level * 10 ** (im3_dbc[0] / 20)),
           (2 * high_hz - low_hz, high_level * 10 ** (im3_dbc[1] / 20))]
    count = WINDOW + 700
    outp = sines(count, [(low_hz, low_level), (high_hz, high_level)])
    outn = -sines(count, im3)
    outp[:700] = numpy.random.default_rng(5).normal(0, 1, 700)
    return write_record(path, numpy.zeros(count), outp, outn)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="records_")
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()


class Iip3Test(Folder):

    def test_known_sides(self):
        # low side -40 dBc against 0.4 V, high side -50 dBc against 0.2 V
        path = two_tone_record(self.path / "a.dat", 0.95e9, 1.05e9, (0.4, 0.2), (-40, -50))
        worse, low, high = records.iip3_dbm(records.read_record(path), 0.95e9, 1.05e9, -25.0)
        self.assertAlmostEqual(low, -5.0, delta=0.01)
        self.assertAlmostEqual(high, 0.0, delta=0.01)
        self.assertAlmostEqual(worse, -5.0, delta=0.01)

    def test_worse_side_in_both_orders(self):
        for im3_dbc, expected in (((-36, -44), -7.0), ((-44, -36), -7.0), ((-30, -38), -10.0),
                                  ((-38, -30), -10.0)):
            path = two_tone_record(self.path / "b.dat", 1.9e9, 2.1e9, (0.3, 0.3), im3_dbc)
            worse, low, high = records.iip3_dbm(records.read_record(path), 1.9e9, 2.1e9, -25.0)
            with self.subTest(im3_dbc=im3_dbc):
                self.assertAlmostEqual(worse, expected, delta=0.01)
                self.assertAlmostEqual(low, -25 - im3_dbc[0] / 2, delta=0.01)
                self.assertAlmostEqual(high, -25 - im3_dbc[1] / 2, delta=0.01)

    def test_tones_out_of_order(self):
        path = two_tone_record(self.path / "c.dat", 0.95e9, 1.05e9, (0.4, 0.2), (-40, -50))
        with self.assertRaises(MeasurementError):
            records.iip3_dbm(records.read_record(path), 1.05e9, 0.95e9, -25.0)

    def test_missing_product_fails(self):
        count = WINDOW
        outp = sines(count, [(0.95e9, 0.4), (1.05e9, 0.4)])
        path = write_record(self.path / "d.dat", numpy.zeros(count), outp, numpy.zeros(count))
        with self.assertRaisesRegex(MeasurementError, "100 dB under"):
            records.iip3_dbm(records.read_record(path), 0.95e9, 1.05e9, -25.0)

    def test_partial_cycles_fail(self):
        path = two_tone_record(self.path / "e.dat", 0.95e9, 1.05e9, (0.4, 0.2), (-40, -50))
        # 0.9525 GHz puts its low product on 0.855 GHz, a whole bin with nothing in it
        with self.assertRaises(MeasurementError):
            records.iip3_dbm(records.read_record(path), 0.9525e9, 1.05e9, -25.0)
        with self.assertRaisesRegex(MeasurementError, "whole number"):
            records.iip3_dbm(records.read_record(path), 0.9515e9, 1.05e9, -25.0)


class BlockerTest(Folder):
    LEVELS = list(range(-40, -9, 2))

    def drops(self, values):
        return dict(zip(self.LEVELS, values))

    def test_interpolated_point(self):
        drops = [0.0] * 10 + [0.6, 1.4, 2.0, 3.0, 4.0, 5.0]       # -20 dBm: 0.6, -18 dBm: 1.4
        self.assertAlmostEqual(records.one_db_point(self.LEVELS, drops), -19.0, places=9)
        drops = [0.0] * 10 + [0.9, 1.3, 2.0, 3.0, 4.0, 5.0]
        self.assertAlmostEqual(records.one_db_point(self.LEVELS, drops), -20 + 2 * 0.1 / 0.4, places=9)

    def test_first_crossing(self):
        drops = [0.0] * 4 + [1.2, 0.4] + [0.5] * 4 + [2.0] * 6     # -32 dBm: 1.2 after 0.0
        self.assertAlmostEqual(records.one_db_point(self.LEVELS, drops), -34 + 2 / 1.2, places=9)

    def test_not_reached(self):
        self.assertIsNone(records.one_db_point(self.LEVELS, [0.05 * index for index in range(16)]))
        self.assertEqual(records.point_text(None), "not reached up to -10 dBm")

    def test_reached_at_once(self):
        self.assertEqual(records.one_db_point(self.LEVELS, [1.0] * 16), -math.inf)
        self.assertEqual(records.point_text(-math.inf), "below -40 dBm")

    def test_bad_levels(self):
        with self.assertRaises(MeasurementError):
            records.one_db_point(self.LEVELS, [0.0] * 15)
        with self.assertRaises(MeasurementError):
            records.one_db_point(list(reversed(self.LEVELS)), [0.0] * 16)

    def test_gain_beside_a_blocker(self):
        count = WINDOW
        blocker = sines(count, [(2.4e9, 0.05)])
        pin = sines(count, [(0.9e9, 0.01)]) + blocker
        outp = sines(count, [(0.9e9, 0.04)]) + 3 * blocker
        outn = -sines(count, [(0.9e9, 0.025)]) + 2 * blocker
        path = write_record(self.path / "g.dat", pin, outp, outn)
        pin_level, output_level = records.tone_response(records.read_record(path), 0.9e9)
        self.assertAlmostEqual(pin_level, 0.01, delta=1e-7)
        self.assertAlmostEqual(output_level, 0.065, delta=1e-7)
        self.assertAlmostEqual(records.db(output_level / pin_level), 16.2583, delta=1e-3)


class NoiseTest(Folder):

    def test_formula(self):
        self.assertAlmostEqual(fit.noise_figure_db(math.sqrt(SOURCE_DENSITY)), 3.0103, delta=1e-4)

    def test_flat_density(self):
        frequency = numpy.arange(0, 3e9, 5e6)
        density = numpy.full(len(frequency), 4 * SOURCE_DENSITY)       # output, after a gain of 2
        figures = records.noise_figures(frequency, density, [0.2e9, 2.9e9], [2.0, 2.0],
                                        [0.5e9, 1e9, 2e9], 100e6)
        for value in figures:
            self.assertAlmostEqual(value, 3.0103, delta=1e-4)
        figure, = records.noise_figures(frequency, density, [0.2e9, 2.9e9], [4.0, 4.0], [1e9], 100e6)
        self.assertAlmostEqual(figure, 10 * math.log10(1.25), delta=1e-4)

    def test_gain_taken_per_bin(self):
        # the gain bends at the centre, and the density follows it bin by bin
        frequency = numpy.arange(0, 3e9, 5e6)
        gain_hz = numpy.array([0.2e9, 2.5e9, 2.9e9])
        gain = numpy.array([1.0, 1.0, 3.0])
        density = SOURCE_DENSITY * numpy.interp(frequency, gain_hz, gain ** 2)
        figure, = records.noise_figures(frequency, density, gain_hz, gain, [2.5e9], 100e6)
        self.assertAlmostEqual(figure, 3.0103, delta=1e-4)

    def test_white_noise_record(self):
        # diff = 2 n, n white with the density of the source resistor
        segment, segments = 1280, 100
        sigma = math.sqrt(SOURCE_DENSITY / (2 * STEP_S))
        noise = numpy.random.default_rng(11).normal(0, sigma, segment * segments)
        path = write_record(self.path / "n.dat", noise, 1.2 * noise, -0.8 * noise)
        frequency, density = records.output_noise(records.read_record(path), segment, segments)
        figure, = records.noise_figures(frequency, density, [0.2e9, 2.9e9], [2.0, 2.0], [1e9], 100e6)
        self.assertAlmostEqual(figure, 3.01, delta=0.3)
        figure, = records.noise_figures(frequency, density, [0.2e9, 2.9e9], [4.0, 4.0], [2e9], 100e6)
        self.assertAlmostEqual(figure, 10 * math.log10(1.25), delta=0.2)

    def test_bins_beyond_gain_fail(self):
        frequency = numpy.arange(0, 3e9, 5e6)
        density = numpy.full(len(frequency), SOURCE_DENSITY)
        with self.assertRaisesRegex(MeasurementError, "beyond the gain"):
            records.noise_figures(frequency, density, [0.5e9, 2.9e9], [1.0, 1.0], [0.55e9], 100e6)
        with self.assertRaisesRegex(MeasurementError, "three noise bins"):
            records.noise_figures(frequency, density, [0.2e9, 2.9e9], [1.0, 1.0], [1e9], 1e6)


class TransistorTest(Folder):

    def write_ac(self, extra=""):
        header = " frequency real(v(pad)) imag(v(pad)) real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn)) real(v(board)) imag(v(board))"
        rows = [f" {hz:.6e} 0.0 0.5 0.0 1.5 0.0 -1.5 0.5 0.0" for hz in numpy.arange(0.4e9, 2.51e9, 0.3e9)]
        (self.path / "model_ac.txt").write_text("\n".join([header, *rows]) + "\n" + extra)

    def test_gain(self):
        self.write_ac()
        frequency, gain = records.transistor_gain(self.path)
        for value in gain:
            self.assertAlmostEqual(value, 20 * math.log10(6), delta=1e-9)
        self.assertAlmostEqual(records.at_frequency(1e9, frequency, gain, "ac"), 15.563, delta=1e-3)

    def test_noise(self):
        rows = [f" {hz:.6e} {math.sqrt(SOURCE_DENSITY) * (1 + hz / 1e10):.9e}" for hz in (0.4e9, 1e9, 1.6e9, 2.5e9)]
        (self.path / "model_noise.txt").write_text(" frequency inoise_spectrum\n" + "\n".join(rows) + "\n")
        frequency, figures = records.transistor_nf(self.path)
        self.assertAlmostEqual(figures[1], 10 * math.log10(1 + 1.1 ** 2), delta=1e-6)

    def test_garbled_and_missing(self):
        self.write_ac(" 2.8e9 0.0 0.5 0.0 oops 0.0 -1.5 0.5 0.0\n")
        with self.assertRaises(fit.FitError):
            records.transistor_gain(self.path)
        with self.assertRaises(fit.FitError):
            records.transistor_nf(self.path)

    def test_outside_the_sweep(self):
        self.write_ac()
        frequency, gain = records.transistor_gain(self.path)
        with self.assertRaises(fit.FitError):
            records.at_frequency(2.9e9, frequency, gain, "ac")


class RecordFileTest(Folder):

    def good(self, count=WINDOW):
        tone = sines(count, [(1e9, 0.1)])
        return tone, 3 * tone, -3 * tone

    def test_good_record(self):
        path = write_record(self.path / "r.dat", *self.good())
        record = records.read_record(path)
        window = records.last_window(record, WINDOW, stop_s=(WINDOW - 1) * STEP_S)
        self.assertEqual(len(window["v(outp)"]), WINDOW)

    def test_removed_once_read(self):
        path = write_record(self.path / "r.dat", *self.good(100))
        records.read_record(path, remove=True)
        self.assertFalse(path.exists())
        path = write_record(self.path / "r.dat", *self.good(100), header="time v(pin) v(outp)")
        with self.assertRaises(MeasurementError):
            records.read_record(path, remove=True)
        self.assertTrue(path.exists())

    def test_missing(self):
        with self.assertRaisesRegex(MeasurementError, "cannot read"):
            records.read_record(self.path / "none.dat")

    def test_garbled(self):
        path = write_record(self.path / "r.dat", *self.good(100))
        text = path.read_text().splitlines()
        cases = {
            "header": ["time v(pin) v(outp) v(out_n)"] + text[1:],
            "word": text[:50] + [text[50].replace("e", "x", 1)] + text[51:],
            "short row": text[:50] + [" ".join(text[50].split()[:3])] + text[51:],
            "long row": text[:50] + [text[50] + " 1.0"] + text[51:],
            "nan": text[:50] + [" ".join(text[50].split()[:3] + ["nan"])] + text[51:],
            "header only": text[:1],
            "empty": [],
        }
        for name, lines in cases.items():
            path.write_text("\n".join(lines) + "\n")
            with self.subTest(name), self.assertRaises(MeasurementError):
                records.read_record(path)

    def test_window_checks(self):
        path = write_record(self.path / "r.dat", *self.good())
        record = records.read_record(path)
        with self.assertRaisesRegex(MeasurementError, "fewer than"):
            records.last_window(record, WINDOW + 1)
        with self.assertRaisesRegex(MeasurementError, "ends at"):
            records.last_window(record, WINDOW, stop_s=WINDOW * STEP_S)
        record["time"] = record["time"].copy()
        record["time"][WINDOW // 2:] += 0.3 * STEP_S
        with self.assertRaisesRegex(MeasurementError, "apart"):
            records.last_window(record, WINDOW)


class DocumentTest(Folder):

    def test_new_file(self):
        path = self.path / "doc" / "records.rst"
        records.write_section(path, "iip3", "IIP3\n----\n\nfirst")
        text = path.read_text()
        self.assertIn("generated by model/records.py", text)
        self.assertIn(".. begin iip3\n\nIIP3\n----\n\nfirst\n\n.. end iip3\n", text)

    def test_other_sections_kept(self):
        path = self.path / "records.rst"
        records.write_section(path, "iip3", "one")
        records.write_section(path, "blocker", "two")
        records.write_section(path, "sweeps", "three")
        records.write_section(path, "blocker", "four\nlines")
        text = path.read_text()
        self.assertEqual(text.count("\n.. begin "), 3)
        self.assertLess(text.index("one"), text.index("four\nlines"))
        self.assertLess(text.index("four\nlines"), text.index("three"))
        self.assertNotIn("two", text)

    def test_broken_markers(self):
        path = self.path / "records.rst"
        for text in ("x\n.. begin iip3\nold\n", "x\n.. end iip3\n.. begin iip3\n",
                     ".. begin iip3\n.. end iip3\n.. begin iip3\n.. end iip3\n"):
            path.write_text(text)
            with self.subTest(text=text), self.assertRaises(records.RecordError):
                records.write_section(path, "iip3", "new")
            self.assertEqual(path.read_text(), text)


class LimitsTest(Folder):

    def test_project_limits(self):
        limits = records.read_limits(records.LIMIT_ROWS)
        self.assertEqual(limits["iip3"], {"min": -10})
        self.assertEqual(limits["nf"], {"max": 4.5})
        self.assertEqual(limits["gain"], {"min": 13})
        self.assertEqual(limits["model"], {"max": 0.5})

    def test_missing_row(self):
        path = self.path / "limits.toml"
        path.write_text('[[spec]]\nname = "iip3"\nmin = -10\n')
        with self.assertRaisesRegex(records.RecordError, "nf"):
            records.read_limits(["iip3", "nf"], path)
        path.write_text("[[spec]\n")
        with self.assertRaises(records.RecordError):
            records.read_limits(["iip3"], path)

    def test_verdict(self):
        iip3, stretch = {"min": -10}, {"min": -5}
        self.assertEqual(records.verdict([("a", -4.0), ("b", -3.0)], iip3, stretch), "met")
        self.assertEqual(records.verdict([("a", -11.0), ("b", -6.0)], iip3, stretch), "missed at a")
        self.assertEqual(records.verdict([("a", -6.0), ("b", -11.0)], iip3, stretch), "missed at b")
        self.assertEqual(records.verdict([("a", -4.0), ("b", -6.0)], iip3, stretch),
                         "missed (stretch) at b")
        self.assertEqual(records.verdict([("a", -12.0), ("b", -11.0)], iip3, stretch, every="all"),
                         "missed at all")
        self.assertEqual(records.verdict([("1 GHz", 4.6)], {"max": 4.5}), "missed")
        self.assertEqual(records.verdict([("1 GHz", 4.4)], {"max": 4.5}), "met")


class CommandTest(Folder):
    """Inputs that must stop a record before it writes anything."""

    def corner(self, name="tt", netlist=EXTRACTED, files=("model_ac.txt", "model_noise.txt")):
        folder = self.path / name
        folder.mkdir()
        (folder / "cowbalo_lna.params").write_text((CASES / "model_known.params").read_text())
        (folder / "cells.spice").write_text(netlist)
        (folder / "model_small_signal.sp").write_text(f"title\n.include {folder / 'cells.spice'}\n.end\n")
        for name in files:
            (folder / name).write_text("frequency\n")
        return folder

    def command(self, *arguments):
        environment = dict(os.environ, HOME=str(self.path))
        return subprocess.run([sys.executable, str(ROOT / "model" / "records.py"), *arguments,
                               "--doc", str(self.path / "records.rst"), "--work", str(self.path / "work")],
                              capture_output=True, text=True, env=environment, timeout=60)

    def test_views(self):
        self.assertEqual(records.Corner(self.corner("tt")).view, "extracted core")
        self.assertEqual(records.Corner(self.corner("ss_hot", SCHEMATIC)).view, "schematic")

    def test_missing_params(self):
        result = self.command("iip3", str(self.path / "tt"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("no cowbalo_lna.params", result.stderr)
        self.assertFalse((self.path / "records.rst").exists())

    def test_unknown_netlist(self):
        folder = self.corner()
        (folder / "model_small_signal.sp").unlink()
        result = self.command("blocker", str(folder))
        self.assertEqual(result.returncode, 1)
        self.assertIn("is not known", result.stderr)

    def test_sweeps_need_the_transistor_runs(self):
        folder = self.corner(files=("model_ac.txt",))
        result = self.command("sweeps", str(folder))
        self.assertEqual(result.returncode, 1)
        self.assertIn("no model_noise.txt", result.stderr)

    def test_same_corner_twice(self):
        folder = self.corner()
        result = self.command("iip3", str(folder), str(folder))
        self.assertEqual(result.returncode, 1)
        self.assertIn("two folders", result.stderr)

    def test_build_and_run_failures(self):
        folder = self.corner()
        doc = self.path / "records.rst"
        arguments = ["iip3", str(folder), "--doc", str(doc), "--work", str(self.path / "work")]
        with mock.patch.object(drive, "build", side_effect=drive.ModelError("verilator failed")):
            self.assertEqual(records.main(arguments), 1)
        with mock.patch.object(drive, "build", return_value=Path("/bin/false")), \
                mock.patch.object(drive, "run", side_effect=drive.ModelError("the model did not run: timed out")):
            self.assertEqual(records.main(arguments), 1)
        with mock.patch.object(drive, "build", return_value=Path("/bin/false")), \
                mock.patch.object(drive, "run", return_value=None):
            self.assertEqual(records.main(arguments), 1)        # no record read back
        self.assertFalse(doc.exists())


class StandIn:
    """Writes records in place of the model: v(pin) is half the EMF, and the
    differential output holds what `output` makes of the tones."""

    def __init__(self, folder, output, noise_density=0.0):
        self.folder = folder
        self.output = output
        self.noise_density = noise_density

    def tone_run(self, corner, name, tones):
        count = WINDOW + 1
        first = records.SETTLE_STEPS
        pin = sines(count, [(hz, emf / 2) for hz, emf in tones], first)
        difference = sines(count, self.output(tones), first)
        path = write_record(self.folder / f"{corner.name}_{name}.dat", pin, difference / 2,
                            -difference / 2, first)
        return path, (first + WINDOW) * STEP_S

    def tone_runs(self, corner, runs):
        return {name: self.tone_run(corner, name, tones) for name, tones in runs.items()}

    def noise_run(self, corner, segment_steps, segments):
        count = segment_steps * segments + 1
        sigma = math.sqrt(self.noise_density / (2 * STEP_S))
        noise = numpy.random.default_rng(3).normal(0, sigma, count)
        path = write_record(self.folder / f"{corner.name}_noise.dat", numpy.zeros(count), noise / 2,
                            -noise / 2, records.SETTLE_STEPS)
        return path, (records.SETTLE_STEPS + count - 1) * STEP_S

    def together(self, calls):
        return [call() for call in calls]


class CornerStandIn:
    def __init__(self, folder, name):
        self.folder = folder
        self.name = name


class RecordTest(Folder):
    """Each record through a stand-in for the model whose answer is known."""

    def test_iip3(self):
        def output(tones):
            (low_hz, emf), (high_hz, _) = tones
            # 3 dB more on the upper product, so the high side is worse by 1.5 dB
            tone = 3 * emf / 2
            return [(low_hz, tone), (high_hz, tone), (2 * low_hz - high_hz, tone * 10 ** (-40 / 20)),
                    (2 * high_hz - low_hz, tone * 10 ** (-37 / 20))]
        results = records.record_iip3(StandIn(self.path, output), [CornerStandIn(self.path, "tt")])
        self.assertEqual(len(results), 15)
        for value in results.values():
            self.assertAlmostEqual(value, -25 + 37 / 2, delta=0.01)

    def test_blocker(self):
        # the signal's gain falls by exactly 1 dB at a blocker of -20 dBm
        squeeze = (1 - 10 ** (-1 / 20)) / records.emf_volts(-20) ** 2

        def output(tones):
            blocker = sum(emf ** 2 for hz, emf in tones if hz == records.BLOCKER_HZ)
            return [(hz, 3 * emf / 2 * (1 - squeeze * blocker) if hz == records.SIGNAL_HZ else emf)
                    for hz, emf in tones]
        results = records.record_blocker(StandIn(self.path, output), [CornerStandIn(self.path, "tt")])
        reference, levels, point = results["tt"]
        self.assertAlmostEqual(reference, 20 * math.log10(3), delta=1e-4)
        self.assertAlmostEqual(reference - levels[records.BLOCKER_DBM.index(-20)], 1.0, delta=1e-4)
        self.assertAlmostEqual(point, -20.0, delta=0.01)

    def test_sweeps(self):
        folder = self.path / "tt"
        folder.mkdir()
        header = " frequency real(v(pad)) imag(v(pad)) real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn))"
        rows = [f" {hz:.6e} 0.5 0.0 0.75 0.0 -0.75 0.0" for hz in numpy.arange(0.4e9, 2.51e9, 25e6)]
        (folder / "model_ac.txt").write_text("\n".join([header, *rows]) + "\n")
        rows = [f" {hz:.6e} {math.sqrt(SOURCE_DENSITY):.9e}" for hz in numpy.arange(0.4e9, 2.51e9, 25e6)]
        (folder / "model_noise.txt").write_text(" frequency inoise_spectrum\n" + "\n".join(rows) + "\n")

        # gain 3 (1 - f / 100 GHz) from the pin, half that from the EMF, and output noise
        # of a source-referred 4 k T R at a gain of 1.5
        def slope(hz):
            return 1 - hz / 100e9
        stand_in = StandIn(self.path, lambda tones: [(hz, 3 * slope(hz) * emf / 2) for hz, emf in tones],
                           noise_density=1.5 ** 2 * SOURCE_DENSITY)
        with mock.patch.object(records, "NOISE_SEGMENTS", 10):
            results = records.record_sweeps(stand_in, [CornerStandIn(folder, "tt")])
        entry = results["tt"]
        for hz in (0.2e9, 1e9, 3e9):
            self.assertAlmostEqual(entry["gain"][hz], 20 * math.log10(3 * slope(hz)), delta=1e-4)
        self.assertEqual(min(entry["errors"]), 0.4e9)
        self.assertEqual(max(entry["errors"]), 2.5e9)
        for hz, error in entry["errors"].items():
            self.assertAlmostEqual(error, 20 * math.log10(slope(hz)), delta=1e-4)
        for hz in (0.5e9, 1e9, 2e9):
            self.assertAlmostEqual(entry["nf"][hz], 10 * math.log10(1 + slope(hz) ** -2), delta=0.3)
        gain, ac, nf, noise = records.sweep_at(entry, 1e9)
        self.assertAlmostEqual(ac, 20 * math.log10(3), delta=1e-4)
        self.assertAlmostEqual(noise, 3.0103, delta=1e-4)

        limits = records.read_limits(records.LIMIT_ROWS)
        text = records.sweeps_text(results, [CornerStandIn(folder, "tt")], limits, "figure", "run")
        self.assertIn("9.32 at 2.5 GHz, missed", text)
        self.assertIn("0.09, met", text)
        self.assertIn("-0.22 at 2.5 GHz", text)


class ModelRunTest(Folder):
    """One short two-tone run of the built model against the IM3 of its own cubic."""

    def test_iip3_of_the_cubic(self):
        began = time.monotonic()
        binary = drive.build(self.path / "build")
        params = {}
        for line in (CASES / "model_known.params").read_text().splitlines():
            line = line.split("#")[0].strip()
            if line:
                name, value = line.split("=")
                params[name.strip()] = float(value)

        low_hz, high_hz, dbm = 0.9e9, 1.1e9, -25.0
        emf = records.emf_volts(dbm)
        stop_s = (records.SETTLE_STEPS + WINDOW) * STEP_S
        path = drive.run(binary, CASES / "model_known.params", self.path / "twotone.dat",
                         [(low_hz, emf), (high_hz, emf)], stop_s, start=records.SETTLE_STEPS * STEP_S)
        worse, low, high = records.iip3_dbm(records.read_record(path), low_hz, high_hz, dbm, stop_s=stop_s)

        # u = v + a3 v^3 at the pin puts (3/4)|a3| A1^2 A2 at 2 f1 - f2 against A1 at f1
        pin = {hz: emf * abs(fit.pin_response(params, hz)) for hz in (low_hz, high_hz)}
        expected = []
        for tone, other, product in ((low_hz, high_hz, 2 * low_hz - high_hz),
                                     (high_hz, low_hz, 2 * high_hz - low_hz)):
            tone_out = pin[tone] * fit.differential_gain(params, tone)
            product_out = (0.75 * abs(params["a3_per_v2"]) * pin[tone] ** 2 * pin[other]
                           * fit.differential_gain(params, product))
            expected.append(dbm + (records.db(tone_out) - records.db(product_out)) / 2)
        self.assertAlmostEqual(low, expected[0], delta=0.05)
        self.assertAlmostEqual(high, expected[1], delta=0.05)
        self.assertAlmostEqual(worse, min(expected), delta=0.05)
        print(f"\nrecords: model built and run in {time.monotonic() - began:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    unittest.main()
