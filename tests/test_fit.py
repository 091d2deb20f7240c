import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

BOLTZMANN = 1.380649e-23


def band(points=85):
    return numpy.linspace(0.4e9, 2.5e9, points)


def write_table(folder, name, header, rows):
    path = Path(folder) / name
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


class SmallSignal(unittest.TestCase):

    def test_pole_recovered(self):
        frequency = band()
        response = 3.2 / (1 + 1j * frequency / 2.1e9)
        gain, pole = fit.fit_pole(frequency, response)
        self.assertAlmostEqual(gain, 3.2, places=6)
        self.assertAlmostEqual(pole / 2.1e9, 1.0, places=6)

    def test_pole_and_zero_recovered(self):
        frequency = band()
        response = -2.7 * (1 + 1j * frequency / 6e9) / (1 + 1j * frequency / 3e9)
        gain, zero, pole = fit.fit_pole_zero(frequency, response)
        self.assertAlmostEqual(gain, 2.7, places=6)
        self.assertAlmostEqual(zero / 6e9, 1.0, places=5)
        self.assertAlmostEqual(pole / 3e9, 1.0, places=5)

    def test_zero_beyond_reach_is_put_far(self):
        frequency = band()
        # a zero term below zero: the path falls faster than one pole
        response = 2.0 / ((1 + 1j * frequency / 3e9) * (1 + 1j * frequency / 12e9))
        gain, zero, pole = fit.fit_pole_zero(frequency, response)
        self.assertEqual(zero, fit.FAR_ZERO_HZ)
        self.assertEqual((gain, pole), fit.fit_pole(frequency, response))

    def test_rising_path_fails(self):
        frequency = band()
        with self.assertRaises(fit.FitError):
            fit.fit_pole(frequency, 2.0 * (1 + 1j * frequency / 2e9))

    def test_all_pass_recovered(self):
        frequency = band()
        fitted = 3.2 / (1 + 1j * frequency / 2.1e9)
        lagging = fitted * (1 - 1j * frequency / 8e9) / (1 + 1j * frequency / 8e9)
        self.assertAlmostEqual(fit.fit_all_pass(frequency, lagging, fitted) / 8e9, 1.0, places=6)
        # a path that leads its fit has no all-pass
        leading = fitted * (1 + 1j * frequency / 8e9) / (1 - 1j * frequency / 8e9)
        self.assertEqual(fit.fit_all_pass(frequency, leading, fitted), fit.FAR_ZERO_HZ)

    def test_all_pass_in_the_responses(self):
        params = dict(Cubic.PARAMS, delay_p_hz=8e9, delay_n_hz=fit.FAR_ZERO_HZ)
        outp, outn = fit.path_responses(params, 1e9)
        plain_p, plain_n = fit.path_responses(params, 1e9, excess=False)
        self.assertAlmostEqual(abs(outp), abs(plain_p), places=12)
        self.assertAlmostEqual(math.degrees(cmath.phase(outp / plain_p)),
                               -2 * math.degrees(math.atan(1 / 8)), places=9)
        self.assertAlmostEqual(cmath.phase(outn / plain_n), 0.0, places=3)

    def test_pin_admittance(self):
        frequency = band()
        admittance = 0.02 + 2j * math.pi * frequency * 450e-15
        conductance, capacitance = fit.fit_pin(frequency, admittance)
        self.assertAlmostEqual(conductance, 0.02, places=9)
        self.assertAlmostEqual(capacitance / 450e-15, 1.0, places=6)

    def test_band_not_covered_fails(self):
        frequency = numpy.linspace(0.4e9, 2.0e9, 40)
        with self.assertRaises(fit.FitError):
            fit.fit_pole(frequency, 3.0 / (1 + 1j * frequency / 2e9))


class Noise(unittest.TestCase):

    def test_white_and_zero(self):
        frequency = band()
        density = 1e-9 * numpy.sqrt(1 + (frequency / 4e9) ** 2)
        white, zero = fit.fit_noise(frequency, density)
        self.assertAlmostEqual(white / 1e-9, 1.0, places=6)
        self.assertAlmostEqual(zero / 4e9, 1.0, places=5)

    def test_flat_density_keeps_white(self):
        frequency = band()
        density = 1e-9 * (1 - 0.01 * frequency / 2.5e9)
        white, zero = fit.fit_noise(frequency, density)
        self.assertEqual(zero, fit.FAR_ZERO_HZ)
        self.assertLess(abs(white / 1e-9 - 1), 0.01)

    def test_emf_of_available_power(self):
        # -40 dBm in a matched 50 ohm load is 3.162 mV peak, half of the EMF
        self.assertAlmostEqual(fit.emf_volts(-40.0), 6.32456e-3, delta=1e-8)
        self.assertAlmostEqual(fit.emf_volts(-40.0, 200.0), 2 * 6.32456e-3, delta=2e-8)

    def test_noise_figure_of_source_noise(self):
        density = math.sqrt(4 * BOLTZMANN * 290 * 50)
        self.assertAlmostEqual(fit.noise_figure_db(density), 10 * math.log10(2), places=9)


class Cubic(unittest.TestCase):
    PARAMS = {"pin_conductance_s": 0.02, "pin_capacitance_f": 300e-15, "gain_p": 3.4,
              "pole_p_hz": 3e9, "gain_n": 3.3, "pole_n_hz": 3.8e9, "zero_n_hz": 9e9,
              "delay_p_hz": 12e9, "delay_n_hz": 7e9}

    def levels(self, a3, tones, emf):
        """IM3 in dBc on each side for u = v + a3 v^3 at the pin."""
        low, high = tones
        pin_low = emf * abs(fit.pin_response(self.PARAMS, low))
        pin_high = emf * abs(fit.pin_response(self.PARAMS, high))
        gain = lambda f: fit.differential_gain(self.PARAMS, f)
        im3_low = 0.75 * abs(a3) * pin_low ** 2 * pin_high * gain(2 * low - high)
        im3_high = 0.75 * abs(a3) * pin_high ** 2 * pin_low * gain(2 * high - low)
        return (20 * math.log10(im3_low / (pin_low * gain(low))),
                20 * math.log10(im3_high / (pin_high * gain(high))))

    def test_known_coefficient(self):
        tones, emf = (0.8e9, 1.0e9), 0.02
        levels = self.levels(-40.0, tones, emf)
        self.assertAlmostEqual(fit.cubic_coefficient(self.PARAMS, tones, emf, levels), -40.0,
                               places=6)

    def test_worse_side_kept_in_both_orders(self):
        tones, emf = (0.8e9, 1.0e9), 0.02
        low, high = self.levels(-40.0, tones, emf)
        worse_low = fit.cubic_coefficient(self.PARAMS, tones, emf, (low + 3, high))
        worse_high = fit.cubic_coefficient(self.PARAMS, tones, emf, (low, high + 3))
        self.assertAlmostEqual(worse_low, -40.0 * 10 ** (3 / 20), places=6)
        self.assertAlmostEqual(worse_high, -40.0 * 10 ** (3 / 20), places=6)


class Files(unittest.TestCase):

    def test_table_read_by_name(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, "t.txt", ["frequency", "b", "a"],
                               [[1, 2, 3], [2, 4, 6], [3, 6, 9], [4, 8, 12]])
            table = fit.read_table(path, ["frequency", "a"])
            self.assertEqual(list(table["a"]), [3, 6, 9, 12])

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, "t.txt", ["frequency", "b"],
                               [[1, 2], [2, 4], [3, 6], [4, 8]])
            with self.assertRaisesRegex(fit.FitError, "lacks a"):
                fit.read_table(path, ["frequency", "a"])

    def test_garbled_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.txt"
            path.write_text("frequency a\n1 2\n2 4\n3 x\n4 8\n")
            with self.assertRaisesRegex(fit.FitError, "line 4"):
                fit.read_table(path, ["frequency", "a"])

    def test_ac_sweep_read_as_complex(self):
        header = ["frequency"] + [f"{part}(v({net}))" for net in ("pad", "outp", "outn", "board")
                                  for part in ("real", "imag")]
        rows = [[hz, 0.5, 0.1, 1.5, -0.2, -1.4, 0.3, 0.9, 0.0] for hz in (1e9, 2e9, 3e9, 4e9)]
        with tempfile.TemporaryDirectory() as folder:
            frequency, pad, outp, outn, board = fit.read_ac(write_table(folder, "ac.txt", header, rows))
            self.assertEqual(list(frequency), [1e9, 2e9, 3e9, 4e9])
            self.assertEqual((pad[0], outp[0], outn[0], board[0]),
                             (0.5 + 0.1j, 1.5 - 0.2j, -1.4 + 0.3j, 0.9 + 0j))
            rows[2][1:3] = [0.0, 0.0]
            with self.assertRaisesRegex(fit.FitError, "v\\(pad\\) is zero"):
                fit.read_ac(write_table(folder, "ac.txt", header, rows))

    def test_missing_file_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_table("/nonexistent/model_ac.txt", ["frequency"])

    def test_params_written_and_incomplete_refused(self):
        params = {key: float(index + 1) for index, key in enumerate(fit.KEYS)}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "p.params"
            fit.write_params(path, params, ["corner tt"])
            lines = path.read_text().splitlines()
            self.assertEqual(lines[0], "# corner tt")
            self.assertEqual(lines[1:], [f"{key} = {index + 1}" for index, key in enumerate(fit.KEYS)])
            del params["a3_per_v2"]
            with self.assertRaisesRegex(fit.FitError, "a3_per_v2"):
                fit.write_params(path, params)


class OutputBalance(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        sys.path.insert(0, str(ROOT / "benches"))
        import model
        cls.bench = model

    def record(self, folder, outp, outn, shift_deg=180.0, tone_hz=1e9, cycles=50, columns=None):
        columns = columns or ["time", "v(pin)", "v(outp)", "v(outn)"]
        step = 1 / (tone_hz * 64)
        rows = []
        for k in range(cycles * 64 + 1):
            t = k * step
            angle = 2 * math.pi * tone_hz * t + 0.3
            values = [t, 0.01 * math.cos(angle), outp * math.cos(angle),
                      outn * math.cos(angle - math.radians(shift_deg))]
            rows.append(values[:len(columns)])
        return write_table(folder, "record.txt", columns, rows)

    def test_known_ratio_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            ratio, error = self.bench.output_balance(self.record(folder, 0.3, 0.2), 1e9, 40)
            self.assertAlmostEqual(ratio, 20 * math.log10(1.5), places=4)
            self.assertAlmostEqual(error, 0.0, delta=0.01)
            ratio, _ = self.bench.output_balance(self.record(folder, 0.2, 0.3), 1e9, 40)
            self.assertAlmostEqual(ratio, -20 * math.log10(1.5), places=4)

    def test_known_phase_error_either_side(self):
        with tempfile.TemporaryDirectory() as folder:
            for shift in (174.0, 186.0):
                _, error = self.bench.output_balance(self.record(folder, 0.3, 0.2, shift), 1e9, 40)
                self.assertAlmostEqual(error, 6.0, delta=0.01)
            _, error = self.bench.output_balance(self.record(folder, 0.3, 0.2, 90.0), 1e9, 40)
            self.assertAlmostEqual(error, 90.0, delta=0.01)

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.record(folder, 0.3, 0.2, cycles=20)
            with self.assertRaises(self.bench.MeasurementError):
                self.bench.output_balance(path, 1e9, 40)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.record(folder, 0.3, 0.2, columns=["time", "v(pin)", "v(outp)"])
            with self.assertRaises(self.bench.MeasurementError):
                self.bench.output_balance(path, 1e9, 40)

    def test_silent_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.record(folder, 0.3, 0.0)
            with self.assertRaises(self.bench.MeasurementError):
                self.bench.output_balance(path, 1e9, 40)


class Bench(unittest.TestCase):

    def run_bench(self, *arguments, environment=None):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        env.update(environment or {})
        return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), *arguments],
                              capture_output=True, text=True, env=env, timeout=60)

    def test_without_netlist_fails(self):
        done = self.run_bench()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no header given", done.stderr)
        self.assertNotIn("gain_error_db", done.stdout)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
            done = self.run_bench("--header", str(header), "--netlist", f"{folder}/absent.spice",
                                  "--dir", folder)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("absent.spice", done.stderr)
            self.assertNotIn("gain_error_db", done.stdout)


if __name__ == "__main__":
    unittest.main()
