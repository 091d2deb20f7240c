import math
import os
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "twotone_iip3.py"
RESULT_NAMES = ["iip3_low_dbm", "iip3_high_dbm", "iip3_dbm", "im3_dbc", "im3_drift_db"]
BIAS = 0.6

# KNOWN CUBIC
GAIN = 5.0                  # a1
CUBIC = 15.0                # a3
TONE_AMPLITUDE = 0.02       # A, taken as -25 dBm


def cubic_iip3_dbm(pin_dbm):
    return pin_dbm + 20.0 * math.log10(math.sqrt(4.0 * GAIN / (3.0 * CUBIC)) / TONE_AMPLITUDE)


# RECORD WRITING
def time_grid(duration, seed):
    generator = random.Random(seed)
    times = [0.0]
    while times[-1] < duration - 4e-12:
        times.append(times[-1] + generator.uniform(1e-12, 3e-12))
    times.append(duration)
    return times


def sinusoids(times, parts):
    return [sum(amplitude * math.cos(2.0 * math.pi * frequency * instant + phase)
                for frequency, amplitude, phase in parts) for instant in times]


def cubic_output(times):
    drive = sinusoids(times, [(0.8e9, TONE_AMPLITUDE, 0.0), (1.0e9, TONE_AMPLITUDE, 0.0)])
    return [GAIN * value - CUBIC * value ** 3 for value in drive]


def split_output(output, common=None):
    common = common or [0.0] * len(output)
    outp = [value / 2.0 + BIAS + shared for value, shared in zip(output, common)]
    outn = [-value / 2.0 + BIAS + shared for value, shared in zip(output, common)]
    return outp, outn


def write_record(path, times, columns, names=("v(outp)", "v(outn)"), plain=False):
    number = "{:.12g}" if plain else "{: .8e}"
    lines = [" " + "".join(f"{name:<16}" for name in ("time",) + tuple(names))]
    for row in zip(times, *columns):
        lines.append(" " + "  ".join(number.format(value) for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


class TwoToneIIP3Test(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="twotone_")
        cls.times = time_grid(40e-9, seed=11)
        cls.output = cubic_output(cls.times)
        cls.cubic_path = cls.path("cubic.dat")
        write_record(cls.cubic_path, cls.times, split_output(cls.output))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    @classmethod
    def path(cls, name):
        return os.path.join(cls.folder.name, name)

    def run_script(self, *arguments, environment=None, folder=None):
        if environment is None:
            environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                              text=True, env=environment, cwd=folder, timeout=60)

    def parse(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line.split("=")[0].strip() for line in lines], RESULT_NAMES)
        return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in lines}

    def measure(self, path, *arguments):
        return self.parse(self.run_script("--data", path, *arguments))

    def reference(self):
        if not hasattr(type(self), "cubic_result"):
            type(self).cubic_result = self.measure(self.cubic_path)
        return self.cubic_result

    def assertFails(self, path, reason, *arguments):
        result = self.run_script("--data", path, *arguments)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("iip3_dbm", [line.split("=")[0].strip() for line in result.stdout.splitlines()])
        self.assertIn(reason, result.stderr)

    def assertSameResult(self, measured, reference, places=3):
        for name in RESULT_NAMES:
            self.assertAlmostEqual(measured[name], reference[name], places=places, msg=name)

    def write_tones(self, name, im3_low, im3_high, tone_low=0.1, tone_high=0.08):
        parts = [(0.6e9, im3_low, 0.4), (0.8e9, tone_low, 1.1), (1.0e9, tone_high, -2.0),
                 (1.2e9, im3_high, 2.7)]
        path = self.path(name)
        write_record(path, self.times, split_output(sinusoids(self.times, parts)))
        return path

    # KNOWN ANSWER
    def test_cubic_known_answer(self):
        measured = self.reference()
        expected = cubic_iip3_dbm(-25.0)
        self.assertAlmostEqual(measured["iip3_low_dbm"], expected, delta=0.05)
        self.assertAlmostEqual(measured["iip3_high_dbm"], expected, delta=0.05)
        self.assertAlmostEqual(measured["iip3_dbm"], expected, delta=0.05)
        self.assertAlmostEqual(measured["im3_dbc"], -2.0 * (expected + 25.0), delta=0.1)

    def test_input_power_reference(self):
        measured = self.measure(self.cubic_path, "--pin-dbm", "-31")
        self.assertAlmostEqual(measured["iip3_dbm"], cubic_iip3_dbm(-31.0), delta=0.05)

    def test_common_mode_rejected(self):
        common = sinusoids(self.times, [(0.6e9, 0.05, 0.3), (1.2e9, 0.05, 1.3), (0.8e9, 0.02, 0.0)])
        path = self.path("common_mode.dat")
        write_record(path, self.times, split_output(self.output, common))
        self.assertSameResult(self.measure(path), self.reference())

    # WORSE SIDE
    def test_lower_im3_worse(self):
        measured = self.measure(self.write_tones("lower_worse.dat", im3_low=1e-3, im3_high=2e-4))
        low = -25.0 + 20.0 * math.log10(0.1 / 1e-3) / 2.0
        high = -25.0 + 20.0 * math.log10(0.08 / 2e-4) / 2.0
        self.assertAlmostEqual(measured["iip3_low_dbm"], low, delta=0.01)
        self.assertAlmostEqual(measured["iip3_high_dbm"], high, delta=0.01)
        self.assertAlmostEqual(measured["iip3_dbm"], low, delta=0.01)
        self.assertAlmostEqual(measured["im3_dbc"], 20.0 * math.log10(1e-3 / 0.1), delta=0.01)

    def test_upper_im3_worse(self):
        measured = self.measure(self.write_tones("upper_worse.dat", im3_low=2e-4, im3_high=1e-3))
        low = -25.0 + 20.0 * math.log10(0.1 / 2e-4) / 2.0
        high = -25.0 + 20.0 * math.log10(0.08 / 1e-3) / 2.0
        self.assertAlmostEqual(measured["iip3_low_dbm"], low, delta=0.01)
        self.assertAlmostEqual(measured["iip3_high_dbm"], high, delta=0.01)
        self.assertAlmostEqual(measured["iip3_dbm"], high, delta=0.01)
        self.assertAlmostEqual(measured["im3_dbc"], 20.0 * math.log10(1e-3 / 0.08), delta=0.01)

    # COLUMNS AND SIGN
    def test_swapped_outputs(self):
        outp, outn = split_output(self.output)
        path = self.path("swapped.dat")
        write_record(path, self.times, (outn, outp))
        self.assertSameResult(self.measure(path), self.reference())

    def test_columns_found_by_name(self):
        outp, outn = split_output(self.output)
        supply = [1e-3 * math.sin(1e9 * instant) for instant in self.times]
        path = self.path("reordered.dat")
        write_record(path, self.times, (outn, supply, outp),
                     names=("v(outn)", "i(vdd)", "v(outp)"), plain=True)
        self.assertSameResult(self.measure(path), self.reference())

    def test_other_vectors_fail(self):
        path = self.path("other_vectors.dat")
        write_record(path, self.times, split_output(self.output), names=("v(bbp)", "v(bbn)"))
        self.assertFails(path, "lacks v(outp), v(outn)")

    # SETTLING BETWEEN THE WINDOWS
    def write_drifting(self, name, growth):
        """The cubic's IM3 products scaled by (1 + growth t / 40 ns), so the later window reads higher
        for a positive growth and lower for a negative one."""
        drive = sinusoids(self.times, [(0.8e9, TONE_AMPLITUDE, 0.0), (1.0e9, TONE_AMPLITUDE, 0.0)])
        linear = [GAIN * value for value in drive]
        cubic = [-CUBIC * value ** 3 for value in drive]
        output = [first + third * (1.0 + growth * instant / 40e-9)
                  for first, third, instant in zip(linear, cubic, self.times)]
        path = self.path(name)
        write_record(path, self.times, split_output(output))
        return path

    def window_ratio_db(self, growth):
        # mean scale of the later window over the earlier one
        return 20.0 * math.log10((1.0 + 0.75 * growth) / (1.0 + 0.25 * growth))

    def test_growing_im3_fails(self):
        self.assertGreater(self.window_ratio_db(0.1), 0.3)
        self.assertFails(self.write_drifting("growing.dat", 0.1), "has not settled")

    def test_falling_im3_fails(self):
        self.assertLess(self.window_ratio_db(-0.1), -0.3)
        self.assertFails(self.write_drifting("falling.dat", -0.1), "has not settled")

    def test_wider_bound_takes_the_drift(self):
        measured = self.measure(self.write_drifting("wide_bound.dat", 0.1), "--settled-db", "1.0")
        self.assertAlmostEqual(measured["im3_drift_db"], self.window_ratio_db(0.1), delta=0.02)
        self.assertFails(self.write_drifting("narrow_bound.dat", 0.1), "at most 0.2 dB",
                         "--settled-db", "0.2")

    def test_small_drift_passes(self):
        ratio = self.window_ratio_db(0.05)
        self.assertLess(ratio, 0.3)
        measured = self.measure(self.write_drifting("small_drift.dat", 0.05))
        self.assertAlmostEqual(measured["im3_drift_db"], ratio, delta=0.02)

    def test_steady_record_has_no_drift(self):
        self.assertAlmostEqual(self.reference()["im3_drift_db"], 0.0, delta=0.01)

    # WINDOW AND FOLDER
    def test_window_ends_at_last_point(self):
        times = time_grid(45e-9, seed=12)
        start_up = [0.3 * math.cos(2.0 * math.pi * 0.6e9 * instant) if instant < 4e-9 else 0.0
                    for instant in times]
        output = [value + extra for value, extra in zip(cubic_output(times), start_up)]
        path = self.path("start_up.dat")
        write_record(path, times, split_output(output))
        self.assertAlmostEqual(self.measure(path)["iip3_dbm"], cubic_iip3_dbm(-25.0), delta=0.05)
        self.assertAlmostEqual(self.measure(path, "--periods", "2")["iip3_dbm"],
                               cubic_iip3_dbm(-25.0), delta=0.05)
        self.assertFails(path, "shorter than", "--periods", "6")

    def test_signoff_dir(self):
        with tempfile.TemporaryDirectory(prefix="twotone_run_") as run, \
                tempfile.TemporaryDirectory(prefix="twotone_elsewhere_") as elsewhere:
            write_record(os.path.join(run, "twotone.dat"), self.times, split_output(self.output))
            environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
            here = self.parse(self.run_script(environment=environment, folder=run))
            environment["SIGNOFF_DIR"] = run
            named = self.parse(self.run_script(environment=environment, folder=elsewhere))
        self.assertSameResult(here, self.reference())
        self.assertSameResult(named, self.reference())

    # BROKEN INPUT
    def test_missing_file(self):
        self.assertFails(self.path("absent.dat"), "cannot read")

    def test_empty_file(self):
        path = self.path("empty.dat")
        Path(path).write_text("")
        self.assertFails(path, "is empty")

    def test_header_only(self):
        path = self.path("header_only.dat")
        Path(path).write_text(" time            v(outp)         v(outn)\n")
        self.assertFails(path, "data rows")

    def break_line(self, name, replace):
        lines = Path(self.cubic_path).read_text().splitlines()
        lines[5000] = replace(lines[5000])
        path = self.path(name)
        Path(path).write_text("\n".join(lines) + "\n")
        return path

    def test_garbled_line(self):
        path = self.break_line("garbled.dat", lambda line: line.replace("e-", "x-", 1))
        self.assertFails(path, "line 5001 does not parse")

    def test_not_finite_value(self):
        path = self.break_line("not_finite.dat", lambda line: " ".join(line.split()[:2] + ["nan"]))
        self.assertFails(path, "line 5001 holds a value that is not finite")

    def test_wrong_field_count(self):
        path = self.break_line("short_line.dat", lambda line: " ".join(line.split()[:2]))
        self.assertFails(path, "line 5001 has 2 fields")
        path = self.break_line("long_line.dat", lambda line: line + " 6.00000000e-01")
        self.assertFails(path, "line 5001 has 4 fields")

    def test_time_not_increasing(self):
        lines = Path(self.cubic_path).read_text().splitlines()
        lines[5000], lines[5001] = lines[5001], lines[5000]
        path = self.path("time_back.dat")
        Path(path).write_text("\n".join(lines) + "\n")
        self.assertFails(path, "time is not increasing")

    def test_short_record(self):
        times = time_grid(39e-9, seed=13)
        path = self.path("short.dat")
        write_record(path, times, split_output(cubic_output(times)))
        self.assertFails(path, "shorter than")
        self.assertFails(self.cubic_path, "shorter than", "--periods", "5")

    def test_missing_fundamental(self):
        self.assertFails(self.write_tones("no_low_tone.dat", 1e-3, 1e-3, tone_low=0.0), "0.8 GHz")

    def test_zero_output(self):
        path = self.path("zero.dat")
        write_record(path, self.times, ([BIAS] * len(self.times), [BIAS] * len(self.times)))
        self.assertFails(path, "zero or more than 100 dB under the peak")


if __name__ == "__main__":
    unittest.main()
