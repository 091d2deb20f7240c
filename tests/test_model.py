import cmath
import math
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import drive  # noqa: E402
from waveform import bin_amplitude  # noqa: E402

KNOWN = CASES / "model_known.params"
STEP_S = 15.625e-12          # the model's default step
SOURCE_OHM = 50.0
WINDOW = 2560                # 40 ns, whole cycles of every tone below
SETTLE_S = 10e-9

# NOISE RECORD
SEGMENT = 1600               # 25 ns, bins 40 MHz apart
SEGMENTS = 100
NOISE_BANDS_HZ = ((0.8e9, 1.2e9), (2.2e9, 2.6e9))

binary = None
folder = None


def setUpModule():
    global binary, folder
    folder = tempfile.TemporaryDirectory(prefix="model_")
    began = time.monotonic()
    binary = drive.build(Path(folder.name) / "build")
    print(f"\nmodel built in {time.monotonic() - began:.1f} s", file=sys.stderr)


def tearDownModule():
    folder.cleanup()


def record_path(name):
    return Path(folder.name) / name


def run_command(*arguments):
    """drive.py from the command line, in the folder of the module's build."""
    return subprocess.run([sys.executable, "-B", str(ROOT / "model" / "drive.py"), *arguments[:1],
                           "--folder", str(Path(folder.name) / "build"), *arguments[1:]],
                          capture_output=True, text=True, timeout=300)


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, value = line.split("=")
            params[name.strip()] = float(value)
    return params


# RESPONSES OF THE EQUATIONS
def pin_response(params, hz, source_ohm=SOURCE_OHM):
    return 1.0 / (1.0 + source_ohm * params["pin_conductance_s"]
                  + 2j * math.pi * hz * source_ohm * params["pin_capacitance_f"])


def all_pass(hz, corner_hz):
    return (1.0 - 1j * hz / corner_hz) / (1.0 + 1j * hz / corner_hz)


def outp_response(params, hz):
    return (params["gain_p"] / (1.0 + 1j * hz / params["pole_p_hz"])
            * all_pass(hz, params["delay_p_hz"]))


def outn_response(params, hz):
    return (-params["gain_n"] * (1.0 + 1j * hz / params["zero_n_hz"])
            / (1.0 + 1j * hz / params["pole_n_hz"]) * all_pass(hz, params["delay_n_hz"]))


def db(ratio):
    return 20.0 * math.log10(abs(ratio))


# RECORD
def last_samples(columns, name, count=WINDOW):
    times = columns["time"]
    steps = [later - earlier for earlier, later in zip(times[-count:-1], times[-count + 1:])]
    if max(abs(step - STEP_S) for step in steps) > 1e-3 * STEP_S:
        raise AssertionError("the record's rows are not one model step apart")
    return columns[name][-count:]


def amplitude(samples, hz, step=STEP_S):
    cycles = hz * len(samples) * step
    if abs(cycles - round(cycles)) > 1e-6:
        raise AssertionError(f"{hz:g} Hz makes {cycles} cycles in the window")
    return bin_amplitude(samples, round(cycles))


def phase_deg(first, second, hz):
    """Phase between two tones of one frequency, 0 to 180 degrees, from amplitudes alone."""
    a, b = amplitude(first, hz), amplitude(second, hz)
    c = amplitude([x - y for x, y in zip(first, second)], hz)
    return math.degrees(math.acos(max(-1.0, min(1.0, (a * a + b * b - c * c) / (2 * a * b)))))


class KnownAnswerTest(unittest.TestCase):
    """Small tones through the model against the responses of its equations."""

    EMF_V = 2e-3             # small against the cubic's knee

    @classmethod
    def setUpClass(cls):
        cls.params = read_params(KNOWN)
        cls.records = {}
        for hz in (0.4e9, 1e9, 2e9):
            path = drive.run(binary, KNOWN, record_path(f"tone_{hz:g}.dat"), [(hz, cls.EMF_V)],
                             SETTLE_S + WINDOW * STEP_S)
            cls.records[hz] = drive.read(path)

    def test_pin_over_emf(self):
        for hz in (0.4e9, 1e9):
            pin = last_samples(self.records[hz], "v(pin)")
            times = last_samples(self.records[hz], "time")
            emf = [self.EMF_V * math.sin(2.0 * math.pi * hz * instant) for instant in times]
            expected = pin_response(self.params, hz)
            with self.subTest(hz=hz):
                self.assertAlmostEqual(db(amplitude(pin, hz) / self.EMF_V), db(expected),
                                       delta=0.02)
                self.assertAlmostEqual(phase_deg(pin, emf, hz),
                                       abs(math.degrees(cmath.phase(expected))), delta=0.05)

    def test_source_resistance(self):
        hz, source_ohm = 1e9, 75.0
        path = drive.run(binary, KNOWN, record_path("source_75.dat"), [(hz, self.EMF_V)],
                         SETTLE_S + WINDOW * STEP_S, source_ohm=source_ohm)
        pin = amplitude(last_samples(drive.read(path), "v(pin)"), hz)
        self.assertAlmostEqual(db(pin / self.EMF_V),
                               db(pin_response(self.params, hz, source_ohm)), delta=0.02)

    def test_outputs_over_pin(self):
        for hz in (0.4e9, 1e9):
            pin = last_samples(self.records[hz], "v(pin)")
            for name, response in (("v(outp)", outp_response), ("v(outn)", outn_response)):
                output = last_samples(self.records[hz], name)
                expected = response(self.params, hz)
                with self.subTest(hz=hz, output=name):
                    self.assertAlmostEqual(db(amplitude(output, hz) / amplitude(pin, hz)),
                                           db(expected), delta=0.02)
                    self.assertAlmostEqual(phase_deg(output, pin, hz),
                                           abs(math.degrees(cmath.phase(expected))), delta=0.05)

    def test_outn_inverts(self):
        pin = last_samples(self.records[0.4e9], "v(pin)")
        outn = last_samples(self.records[0.4e9], "v(outn)")
        self.assertGreater(phase_deg(outn, pin, 0.4e9), 150.0)

    def test_pole(self):
        hz = self.params["pole_p_hz"]
        pin = amplitude(last_samples(self.records[hz], "v(pin)"), hz)
        outp = amplitude(last_samples(self.records[hz], "v(outp)"), hz)
        self.assertAlmostEqual(db(outp / pin), db(self.params["gain_p"] / math.sqrt(2.0)),
                               delta=0.05)

    def test_differential_gain(self):
        path = record_path("tone_1e+09.dat")
        expected = db(outp_response(self.params, 1e9) - outn_response(self.params, 1e9))
        self.assertAlmostEqual(drive.gain_db(path, 1e9, 40), expected, delta=0.02)

    def test_command_line(self):
        result = run_command("gain", "--params", str(KNOWN), "--tone-ghz", "1")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line for line in result.stdout.splitlines() if line.startswith("gain_db = ")]
        self.assertEqual(len(lines), 1, result.stdout)
        expected = db(outp_response(self.params, 1e9) - outn_response(self.params, 1e9))
        self.assertAlmostEqual(float(lines[0].split("=")[1]), expected, delta=0.02)

    def test_every(self):
        hz = 1e9
        path = drive.run(binary, KNOWN, record_path("every.dat"), [(hz, self.EMF_V)],
                         SETTLE_S + WINDOW * STEP_S, start=1e-9, every=4)
        coarse = drive.read(path)
        fine = self.records[hz]
        offset = fine["time"].index(coarse["time"][0])
        self.assertAlmostEqual(coarse["time"][0], 1e-9, delta=STEP_S)
        self.assertEqual(coarse["v(outn)"], fine["v(outn)"][offset::4][:len(coarse["time"])])


class ThirdOrderTest(unittest.TestCase):
    """Two tones for IM3, and one large tone that must saturate without folding back."""

    LOW_HZ, HIGH_HZ = 1e9, 1.03125e9    # 32 and 33 cycles in 32 ns
    IM3_WINDOW = 2048
    EMF_V = 40e-3

    @classmethod
    def setUpClass(cls):
        cls.params = read_params(KNOWN)

    def test_im3_ratio(self):
        path = drive.run(binary, KNOWN, record_path("two_tones.dat"),
                         [(self.LOW_HZ, self.EMF_V), (self.HIGH_HZ, self.EMF_V)],
                         SETTLE_S + self.IM3_WINDOW * STEP_S)
        columns = drive.read(path)
        pin = last_samples(columns, "v(pin)", self.IM3_WINDOW)
        low, high = amplitude(pin, self.LOW_HZ), amplitude(pin, self.HIGH_HZ)
        a3 = self.params["a3_per_v2"]
        for name, response in (("v(outp)", outp_response), ("v(outn)", outn_response)):
            output = last_samples(columns, name, self.IM3_WINDOW)
            for tone_hz, tone, other in ((self.LOW_HZ, low, high), (self.HIGH_HZ, high, low)):
                im3_hz = 2 * tone_hz - (self.LOW_HZ + self.HIGH_HZ - tone_hz)
                fundamental = tone * (1.0 + a3 * (0.75 * tone ** 2 + 1.5 * other ** 2))
                expected = (0.75 * abs(a3) * tone ** 2 * other / fundamental
                            * abs(response(self.params, im3_hz) / response(self.params, tone_hz)))
                measured = amplitude(output, im3_hz) / amplitude(output, tone_hz)
                with self.subTest(output=name, im3_ghz=im3_hz / 1e9):
                    self.assertAlmostEqual(db(measured), db(expected), delta=0.2)

    def test_saturation(self):
        hz = 0.1e9
        path = drive.run(binary, KNOWN, record_path("large.dat"), [(hz, 3.0)],
                         SETTLE_S + WINDOW * STEP_S)
        columns = drive.read(path)
        pin, outp = last_samples(columns, "v(pin)"), last_samples(columns, "v(outp)")
        limit = math.sqrt(-1.0 / (3.0 * self.params["a3_per_v2"]))
        self.assertGreater(max(pin), 4.0 * limit)
        held = self.params["gain_p"] * 2.0 / 3.0 * limit
        self.assertAlmostEqual(max(outp) / held, 1.0, delta=1e-3)
        self.assertAlmostEqual(min(outp) / held, -1.0, delta=1e-3)
        for voltage, output in zip(pin, outp):
            if abs(voltage) > 1.5 * limit:
                self.assertGreater(output * voltage, 0.0)


class NoiseTest(unittest.TestCase):
    """Source noise of the file's density and zero, seeded."""

    @classmethod
    def setUpClass(cls):
        cls.params = read_params(KNOWN)

    def run_noise(self, name, stop, noise=True, seed=7):
        return drive.run(binary, KNOWN, record_path(name), [(1e9, 0.0)], stop, noise=noise,
                         seed=seed)

    def test_density(self):
        path = self.run_noise("noise.dat", SETTLE_S + SEGMENTS * SEGMENT * STEP_S)
        pin = last_samples(drive.read(path), "v(pin)", SEGMENTS * SEGMENT)
        hann = [0.5 - 0.5 * math.cos(2.0 * math.pi * n / SEGMENT) for n in range(SEGMENT)]
        power_gain = sum(weight * weight for weight in hann)
        density = self.params["noise_v_rthz"]
        for low, high in NOISE_BANDS_HZ:
            bins = range(round(low * SEGMENT * STEP_S), round(high * SEGMENT * STEP_S) + 1)
            measured = expected = 0.0
            for segment in range(SEGMENTS):
                samples = pin[segment * SEGMENT:(segment + 1) * SEGMENT]
                windowed = [weight * value for weight, value in zip(hann, samples)]
                for k in bins:
                    # bin_amplitude gives 2 |X| / N, and E|X|^2 = fs S Sum(w^2) / 2
                    measured += bin_amplitude(windowed, k) ** 2 * SEGMENT ** 2 * STEP_S / (
                        2.0 * power_gain)
            for k in bins:
                hz = k / (SEGMENT * STEP_S)
                expected += SEGMENTS * density ** 2 * (
                    1.0 + (hz / self.params["noise_zero_hz"]) ** 2) * abs(
                    pin_response(self.params, hz)) ** 2
            with self.subTest(band_ghz=(low / 1e9, high / 1e9)):
                self.assertAlmostEqual(10.0 * math.log10(measured / expected), 0.0, delta=1.0)

    def test_seed(self):
        first = self.run_noise("seed_7_first.dat", 20e-9).read_bytes()
        again = self.run_noise("seed_7_again.dat", 20e-9).read_bytes()
        other = self.run_noise("seed_8.dat", 20e-9, seed=8).read_bytes()
        self.assertTrue(first == again, "seed 7 gave two different records")
        self.assertTrue(first != other, "seeds 7 and 8 gave the same record")

    def test_off_by_default(self):
        columns = drive.read(self.run_noise("quiet.dat", 20e-9, noise=False))
        self.assertEqual(set(columns["v(pin)"]), {0.0})


class BrokenInputTest(unittest.TestCase):
    """Every garbled input must stop the run with a non-zero exit and name its fault."""

    def assert_stops(self, params, *words):
        with self.assertRaises(drive.ModelError) as caught:
            drive.run(binary, params, record_path("broken.dat"), [(1e9, 1e-3)], 5e-9)
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_missing_file(self):
        self.assert_stops(CASES / "model_absent.params", "cannot open")

    def test_garbled_files(self):
        for name, word in (("model_missing_key", "zero_n_hz"),
                           ("model_unknown_key", "pole_q_hz"),
                           ("model_not_a_number", "gain_p"),
                           ("model_positive_a3", "a3_per_v2"),
                           ("model_repeated_key", "gain_n"),
                           ("model_infinite_value", "pole_n_hz"),
                           ("model_negative_value", "pin_capacitance_f"),
                           ("model_no_equals", "gain_p")):
            with self.subTest(case=name):
                self.assert_stops(CASES / f"{name}.params", word)

    def test_command_line_fails(self):
        result = run_command("gain", "--params", str(CASES / "model_unknown_key.params"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("pole_q_hz", result.stderr)
        self.assertNotIn("gain_db", result.stdout)

    def test_build_fails(self):
        broken = record_path("broken.sv")
        broken.write_text(drive.SOURCES[0].read_text().replace("endmodule", "", 1))
        with mock.patch.object(drive, "SOURCES", [broken, drive.SOURCES[1]]):
            with self.assertRaises(drive.ModelError) as caught:
                drive.build(record_path("broken_build"))
        self.assertIn("%Error", str(caught.exception))

    def run_binary(self, *plusargs):
        return subprocess.run([str(binary), f"+params={KNOWN}", *plusargs],
                              capture_output=True, text=True, timeout=60)

    def test_testbench_plusargs(self):
        out = f"+out={record_path('plusargs.dat')}"
        for case, plusargs in (
                ("no stop", (out, "+tones=1e9 1e-3")),
                ("no record", ("+stop_ns=5", "+tones=1e9 1e-3")),
                ("no tones", (out, "+stop_ns=5")),
                ("odd tones", (out, "+stop_ns=5", "+tones=1e9")),
                ("word in tones", (out, "+stop_ns=5", "+tones=1e9 1mV")),
                ("nine tones", (out, "+stop_ns=5", "+tones=" + " ".join(["1e9 1e-3"] * 9))),
                ("above Nyquist", (out, "+stop_ns=5", "+tones=40e9 1e-3")),
                ("noise flag", (out, "+stop_ns=5", "+tones=1e9 1e-3", "+noise=yes"))):
            with self.subTest(case=case):
                self.assertNotEqual(self.run_binary(*plusargs).returncode, 0)

    def test_good_plusargs_run(self):
        result = self.run_binary(f"+out={record_path('plusargs.dat')}", "+stop_ns=5",
                                 "+tones=1e9 1e-3 2e9 1e-3")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
