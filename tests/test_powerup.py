import contextlib
import importlib.util
import io
import math
import os
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "powerup.py"
RESULT_NAMES = ["gain_db", "power_mw", "settle_us", "idle_ma"]
COLUMNS = ("v(vdd)", "i(vdd)", "v(pad)", "v(outp)", "v(outn)")

# DECK TIMING
RAMP = 0.5e-6
TONE_START = 0.6e-6
STOP = 0.66e-6
IDLE_WINDOW = "5.5E-07 6E-07\n"     # written by the deck as ngspice echoes it
TONE_HZ = 1e9

# KNOWN SIGNALS
SUPPLY_V = 1.2
IDLE_A = 8e-3
TAU = 50e-9
AMPLITUDE = 6.3e-3          # EMF of -40 dBm available from 50 ohm
PAD_BIAS = 0.45
OUTPUT_BIAS = 0.9


# RECORD WRITING
def time_grid(seed, stop=STOP):
    generator = random.Random(seed)
    times = [0.0]
    while times[-1] < TONE_START:
        times.append(times[-1] + generator.uniform(0.4e-9, 1.6e-9))
    while times[-1] < stop - 20e-12:
        times.append(times[-1] + generator.uniform(8e-12, 20e-12))
    times.append(stop)
    return times


def tone(instant, amplitude, frequency=TONE_HZ, phase=0.0):
    if instant < TONE_START:
        return 0.0
    return amplitude * math.sin(2.0 * math.pi * frequency * (instant - TONE_START) + phase)


def supply(instant):
    return SUPPLY_V * min(instant / RAMP, 1.0)


def exponential(instant, tau=TAU, idle=IDLE_A):
    return -idle * (1.0 - math.exp(-instant / tau))


def columns_of(times, current=exponential, voltage=supply, pad=None, outp=None, outn=None):
    pad = pad or (lambda instant: PAD_BIAS + tone(instant, 0.5 * AMPLITUDE))
    outp = outp or (lambda instant: OUTPUT_BIAS + tone(instant, 1.2 * AMPLITUDE))
    outn = outn or (lambda instant: OUTPUT_BIAS + tone(instant, -1.2 * AMPLITUDE))
    return {"v(vdd)": list(map(voltage, times)), "i(vdd)": list(map(current, times)),
            "v(pad)": list(map(pad, times)), "v(outp)": list(map(outp, times)),
            "v(outn)": list(map(outn, times))}


def write_record(path, times, columns, names=COLUMNS, plain=False):
    number = "{:.12g}" if plain else "{: .10e}"
    width = 14 if plain else 20
    lines = [" " + "".join(f"{name:<{width}}" for name in ("time",) + tuple(names))]
    for row in zip(times, *(columns[name] for name in names)):
        lines.append(" " + "  ".join(number.format(value) for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def mean_exponential(start, stop, tau=TAU, idle=IDLE_A):
    decay = tau * (math.exp(-start / tau) - math.exp(-stop / tau))
    return -idle * (1.0 - decay / (stop - start))


def exponential_settling(percent, tau=TAU):
    final = mean_exponential(0.55e-6, 0.60e-6, tau)
    return -tau * math.log(1.0 - (1.0 - percent / 100.0) * final / -IDLE_A)


class PowerUpTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        sys.path.insert(0, str(SCRIPT.parent))
        spec = importlib.util.spec_from_file_location("powerup_bench", SCRIPT)
        cls.script = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cls.script)
        cls.folder = tempfile.TemporaryDirectory(prefix="powerup_")
        cls.times = time_grid(seed=21)
        cls.columns = columns_of(cls.times)
        cls.standard_path = cls.path("standard.dat")
        write_record(cls.standard_path, cls.times, cls.columns)
        Path(cls.path("func_window.txt")).write_text(IDLE_WINDOW)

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

    # Runs with --data call main() in this process to keep the suite short, and the folder
    # tests start the script as its own process.
    def run_main(self, *arguments):
        stdout, stderr = io.StringIO(), io.StringIO()
        saved = sys.argv
        sys.argv = [str(SCRIPT), *arguments]
        try:
            with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                try:
                    code = self.script.main()
                except SystemExit as stop:
                    code = stop.code
        finally:
            sys.argv = saved
        return subprocess.CompletedProcess(sys.argv, code, stdout.getvalue(), stderr.getvalue())

    def parse(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual([line.split("=")[0].strip() for line in lines], RESULT_NAMES)
        return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in lines}

    def measure(self, path, *arguments):
        return self.parse(self.run_main("--data", path, *arguments))

    def reference(self):
        if not hasattr(type(self), "standard_result"):
            type(self).standard_result = self.measure(self.standard_path)
        return self.standard_result

    def assertFails(self, path, reason, *arguments):
        result = self.run_main("--data", path, *arguments)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(result.stdout.strip(), "")
        self.assertIn(reason, result.stderr)

    def assertSameResult(self, measured, reference):
        for name in RESULT_NAMES:
            self.assertAlmostEqual(measured[name], reference[name], places=4, msg=name)

    def write(self, name, times=None, names=COLUMNS, plain=False, **signals):
        times = times or self.times
        path = self.path(name)
        write_record(path, times, columns_of(times, **signals), names=names, plain=plain)
        return path

    # GAIN
    def test_gain_known_ratio(self):
        self.assertAlmostEqual(self.reference()["gain_db"], 20.0 * math.log10(4.8), delta=0.01)

    def test_swapped_outputs(self):
        columns = dict(self.columns, **{"v(outp)": self.columns["v(outn)"],
                                        "v(outn)": self.columns["v(outp)"]})
        path = self.path("swapped.dat")
        write_record(path, self.times, columns)
        self.assertSameResult(self.measure(path), self.reference())

    def test_phase_and_harmonic_rejected(self):
        def outp(instant):
            return (OUTPUT_BIAS + tone(instant, 0.9 * AMPLITUDE, phase=-1.1)
                    + tone(instant, 0.3 * AMPLITUDE, frequency=2 * TONE_HZ))

        def outn(instant):
            return OUTPUT_BIAS - tone(instant, 0.9 * AMPLITUDE, phase=-1.1)

        measured = self.measure(self.write("phase.dat", outp=outp, outn=outn))
        self.assertAlmostEqual(measured["gain_db"], 20.0 * math.log10(3.6), delta=0.01)

    def test_window_length_and_end(self):
        self.assertAlmostEqual(self.measure(self.standard_path, "--cycles", "20")["gain_db"],
                               20.0 * math.log10(4.8), delta=0.01)
        self.assertFails(self.standard_path, "before the idle window ends", "--cycles", "61")
        short = time_grid(seed=22, stop=0.63e-6)
        self.assertFails(self.write("ends_early.dat", times=short), "before the idle window ends")

    def test_tone_frequency(self):
        def pad(instant):
            return PAD_BIAS + tone(instant, 0.5 * AMPLITUDE, frequency=0.8e9)

        def outp(instant):
            return OUTPUT_BIAS + tone(instant, 2.0 * AMPLITUDE, frequency=0.8e9)

        path = self.write("tone_800.dat", pad=pad, outp=outp, outn=lambda instant: OUTPUT_BIAS)
        self.assertAlmostEqual(self.measure(path, "--tone-ghz", "0.8")["gain_db"],
                               20.0 * math.log10(4.0), delta=0.01)
        self.assertFails(path, "v(pad) amplitude at the tone")

    def test_zero_pad(self):
        path = self.write("zero_pad.dat", pad=lambda instant: PAD_BIAS)
        self.assertFails(path, "v(pad) amplitude at the tone")

    # POWER AND IDLE CURRENT
    def test_constant_current(self):
        def current(instant):
            return -10e-3 * min(instant / RAMP, 1.0)

        measured = self.measure(self.write("constant.dat", current=current))
        self.assertAlmostEqual(measured["power_mw"], 12.0, delta=1e-3)
        self.assertAlmostEqual(measured["idle_ma"], 10.0, delta=1e-4)
        self.assertAlmostEqual(measured["settle_us"], 0.99 * RAMP * 1e6, delta=1e-3)

    def test_power_time_weighted(self):
        # Dense samples in the first half of the idle window at 1.2 V, sparse ones at 1.0 V
        times = [instant for instant in self.times if instant < 0.55e-6]
        times += [0.55e-6 + 0.1e-9 * n for n in range(250)] + [0.5751e-6]
        times += [instant for instant in self.times if instant > 0.576e-6]

        def voltage(instant):
            return 1.2 if instant < 0.575e-6 else 1.0

        def current(instant):
            return -10e-3 * min(instant / RAMP, 1.0)

        measured = self.measure(self.write("weighted.dat", times=times, voltage=voltage,
                                           current=current))
        self.assertAlmostEqual(measured["power_mw"], 11.0, delta=0.01)

    def test_exponential_current(self):
        measured = self.reference()
        expected = -mean_exponential(0.55e-6, 0.60e-6)
        self.assertAlmostEqual(measured["idle_ma"], expected * 1e3, delta=1e-4)
        self.assertAlmostEqual(measured["power_mw"], SUPPLY_V * expected * 1e3, delta=1e-3)

    # SETTLING
    def test_exponential_settling(self):
        expected = exponential_settling(1.0) * 1e6
        self.assertAlmostEqual(self.reference()["settle_us"], expected, delta=0.02 * expected)
        expected = exponential_settling(5.0) * 1e6
        measured = self.measure(self.standard_path, "--settle-pct", "5")
        self.assertAlmostEqual(measured["settle_us"], expected, delta=0.02 * expected)

    def test_overshoot_reports_last_exit(self):
        # Rises through the band at 76 ns, overshoots by 30 % and decays back into it at 236 ns
        peak_time, excess, tau = 100e-9, 0.3, 40e-9

        def current(instant):
            if instant < peak_time:
                return -IDLE_A * (1.0 + excess) * instant / peak_time
            return -IDLE_A * (1.0 + excess * math.exp(-(instant - peak_time) / tau))

        measured = self.measure(self.write("overshoot.dat", current=current))
        expected = (peak_time + tau * math.log(excess / 0.01)) * 1e6
        self.assertAlmostEqual(measured["settle_us"], expected, delta=0.02 * expected)

    def glitch(self, name, start):
        times = sorted(set(self.times) | {start - 1e-12, start, start + 2e-9, start + 2.001e-9})

        def current(instant):
            level = -IDLE_A * min(instant / RAMP, 1.0)
            return 1.05 * level if start <= instant <= start + 2e-9 else level

        return self.write(name, times=times, current=current)

    def test_glitch_before_tail(self):
        measured = self.measure(self.glitch("early_glitch.dat", 0.58e-6))
        self.assertAlmostEqual(measured["settle_us"], 0.582, delta=1e-4)

    def test_glitch_in_tail(self):
        self.assertFails(self.glitch("late_glitch.dat", 0.596e-6), "inside the last 10 %")

    def test_never_leaves_band(self):
        path = self.write("flat.dat", current=lambda instant: -IDLE_A)
        self.assertFails(path, "never leaves")

    def test_not_settled(self):
        path = self.write("slow.dat", current=lambda instant: exponential(instant, tau=300e-9))
        self.assertFails(path, "still outside")

    # Listed miss: the final value is the idle mean, so a current that drifts less than the band
    # across the idle window passes (here 0.52 us is reported, against 0.69 us to 1 % of the
    # true final value). Extrapolating from the window failed a settled corner whose current
    # was still recovering from an undershoot, so it is not done.
    @unittest.expectedFailure
    def test_slow_drift_not_settled(self):
        path = self.write("drift.dat", current=lambda instant: exponential(instant, tau=150e-9))
        self.assertFails(path, "still outside")

    def test_current_sign(self):
        path = self.write("absorbing.dat", current=lambda instant: -exponential(instant))
        self.assertFails(path, "delivers no power")

    # COLUMNS AND FOLDER
    def test_columns_found_by_name(self):
        names = ("v(outn)", "v(bbp)", "i(vdd)", "v(pad)", "v(vdd)", "v(outp)")
        columns = dict(self.columns, **{"v(bbp)": [0.3] * len(self.times)})
        path = self.path("reordered.dat")
        write_record(path, self.times, columns, names=names, plain=True)
        self.assertSameResult(self.measure(path), self.reference())

    def test_branch_name(self):
        text = Path(self.standard_path).read_text().replace("i(vdd)", "vdd#branch", 1)
        path = self.path("branch.dat")
        Path(path).write_text(text)
        self.assertSameResult(self.measure(path), self.reference())

    def test_signoff_dir(self):
        with tempfile.TemporaryDirectory(prefix="powerup_run_") as run, \
                tempfile.TemporaryDirectory(prefix="powerup_elsewhere_") as elsewhere:
            write_record(os.path.join(run, "func.dat"), self.times, self.columns)
            Path(run, "func_window.txt").write_text(IDLE_WINDOW)
            environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
            here = self.parse(self.run_script(environment=environment, folder=run))
            environment["SIGNOFF_DIR"] = run
            named = self.parse(self.run_script(environment=environment, folder=elsewhere))
        self.assertSameResult(here, self.reference())
        self.assertSameResult(named, self.reference())

    def test_executable(self):
        self.assertTrue(os.access(SCRIPT, os.X_OK))
        self.assertEqual(SCRIPT.read_text().splitlines()[0], "#!/usr/bin/env python3")

    # BROKEN INPUT
    def test_missing_file(self):
        self.assertFails(self.path("absent.dat"), "cannot read")

    def test_empty_file(self):
        path = self.path("empty.dat")
        Path(path).write_text("\n")
        self.assertFails(path, "is empty")

    def test_missing_column(self):
        names = ("v(vdd)", "i(vdd)", "v(outp)", "v(outn)")
        path = self.path("no_pad.dat")
        write_record(path, self.times, self.columns, names=names)
        self.assertFails(path, "lacks v(pad)")

    def break_line(self, name, replace):
        lines = Path(self.standard_path).read_text().splitlines()
        lines[500] = replace(lines[500])
        path = self.path(name)
        Path(path).write_text("\n".join(lines) + "\n")
        return path

    def test_garbled_line(self):
        path = self.break_line("garbled.dat", lambda line: line.replace("e-", "x-", 1))
        self.assertFails(path, "line 501 does not parse")

    def test_wrong_field_count(self):
        path = self.break_line("short_line.dat", lambda line: " ".join(line.split()[:5]))
        self.assertFails(path, "line 501 has 5 fields")

    def test_not_finite_value(self):
        path = self.break_line("not_finite.dat", lambda line: " ".join(line.split()[:5] + ["inf"]))
        self.assertFails(path, "line 501 holds a value that is not finite")

    def test_time_not_increasing(self):
        lines = Path(self.standard_path).read_text().splitlines()
        lines[500], lines[501] = lines[501], lines[500]
        path = self.path("time_back.dat")
        Path(path).write_text("\n".join(lines) + "\n")
        self.assertFails(path, "time is not increasing at")

    def test_idle_window_not_covered(self):
        late = [instant for instant in self.times if instant >= 0.56e-6]
        self.assertFails(self.write("late_start.dat", times=late), "does not cover the idle window")
        window = self.path("late_window.txt")
        Path(window).write_text("0.6e-6 0.7e-6\n")
        self.assertFails(self.standard_path, "does not cover the idle window", "--window", window)

    # IDLE WINDOW FROM THE DECK
    def test_window_moves_the_power(self):
        window = self.path("early_window.txt")
        Path(window).write_text("0.30e-6 0.35e-6\n")
        measured = self.measure(self.standard_path, "--window", window)
        self.assertNotAlmostEqual(measured["idle_ma"], self.reference()["idle_ma"], places=3)

    def test_missing_window_fails(self):
        with tempfile.TemporaryDirectory(prefix="powerup_nowindow_") as folder:
            path = os.path.join(folder, "func.dat")
            write_record(path, self.times, self.columns)
            self.assertFails(path, "cannot read the idle window")

    def test_garbled_window_fails(self):
        for text in ("1.0e-6\n", "1.0e-6 1.2x-6\n", "1.2e-6 1.0e-6\n", "nan 1.0e-6\n"):
            with self.subTest(text=text):
                window = self.path("bad_window.txt")
                Path(window).write_text(text)
                self.assertFails(self.standard_path, "bad_window.txt", "--window", window)


if __name__ == "__main__":
    unittest.main()
