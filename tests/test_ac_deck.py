import cmath
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "ac.sp")
SWEEP = os.path.join(ROOT, "benches", "ac_sweep.sp")
CASE = os.path.join(ROOT, "tests", "cases", "ac_known", "harness.sp")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s+at=.*)?$")


def read(path):
    with open(path) as handle:
        return handle.read()


# STAND-IN VALUES, as in the case's harness
SOURCE = 50.0
BLOCK = 5e-12
INPUT_OHM = 75.0
INPUT_FARAD = 0.5e-12
POLE_HZ = 2.5e9
BAND = (0.4e9, 2.5e9)


def expected(gain_p, gain_n, pole_on_outn=True, band=BAND):
    """Figures of the stand-in over the band, by direct evaluation on a fine grid that holds both edges."""
    low, high = band
    frequencies = [low * (high / low) ** (k / 4000.0) for k in range(4001)]
    gains, s11s, imbalances, phase_errors = [], [], [], []
    for frequency in frequencies:
        omega = 2.0 * math.pi * frequency
        pole = 1.0 / complex(1.0, frequency / POLE_HZ)
        outp = gain_p * (1.0 if pole_on_outn else pole)
        outn = gain_n * (pole if pole_on_outn else 1.0)
        load = 1.0 / (1.0 / INPUT_OHM + 1j * omega * INPUT_FARAD) + 1.0 / (1j * omega * BLOCK)
        gains.append(20.0 * math.log10(abs(outp - outn)))
        s11s.append(20.0 * math.log10(abs((load - SOURCE) / (load + SOURCE))))
        imbalances.append(abs(20.0 * math.log10(abs(outp / outn))))
        phase_errors.append(abs(180.0 - abs(math.degrees(cmath.phase(outp / outn)))))
    return {"gain_db": min(gains), "s11_db": max(s11s), "imbalance_db": max(imbalances),
            "phase_error_deg": max(phase_errors), "iref_ua": 50.0}


# Tight enough to see the band's last 14 MHz missing (0.16 deg of phase, 0.02 dB of
# imbalance at the top edge, 0.2 dB of S11 at the bottom one).
TOLERANCE = {"gain_db": 0.005, "s11_db": 0.01, "imbalance_db": 0.005, "phase_error_deg": 0.02,
             "iref_ua": 0.01}

# SLIPS THAT THE CASE MUST CATCH
# Each is a change to a copy of the deck, with the figure it must move.
SLIPS = {
    "s11 without its factor of 2": ("2*v(board)/v(src)", "v(board)/v(src)", "s11_db"),
    "s11 taken at the pad": ("2*v(board)/v(src)", "2*v(pad)/v(src)", "s11_db"),
    "best s11": ("meas ac s11_db max", "meas ac s11_db min", "s11_db"),
    "best gain": ("meas ac gain_db min", "meas ac gain_db max", "gain_db"),
    "best imbalance": ("meas ac imbalance_db max", "meas ac imbalance_db min", "imbalance_db"),
    "best phase": ("meas ac phase_error_deg max", "meas ac phase_error_deg min", "phase_error_deg"),
    "band cut at the bottom": ("s11 from=0.4g", "s11 from=0.42g", "s11_db"),
    "band cut at the top": ("phase_error from=0.4g to=2.5g", "phase_error from=0.4g to=2.48g",
                            "phase_error_deg"),
    "logarithmic grid": ("ac lin 211 0.4g 2.5g", "ac dec 50 100meg 5g", "phase_error_deg"),
}


class AcDeckTest(unittest.TestCase):

    def run_deck(self, gain_p, gain_n, harness_text=None, pole_on_outn=True, sweep_text=None):
        folder = tempfile.mkdtemp(prefix="ac_deck_")
        self.addCleanup(shutil.rmtree, folder)
        text = harness_text if harness_text is not None else read(CASE)
        if not pole_on_outn:
            text = (text.replace("Ep outp 0 pad 0 {gainp}", "Ep outx 0 pad 0 {gainp}")
                        .replace("En outx 0 pad 0 {gainn}", "En outn 0 pad 0 {gainn}")
                        .replace("Rpole outx outn 1k", "Rpole outx outp 1k")
                        .replace("Cpole outn 0", "Cpole outp 0"))
        with open(os.path.join(folder, "harness.sp"), "w") as handle:
            handle.write(f".param gainp={gain_p} gainn={gain_n} vdd=1.2\n" + text)
        shutil.copy(DECK, os.path.join(folder, "ac.sp"))
        with open(os.path.join(folder, "ac_sweep.sp"), "w") as handle:
            handle.write(sweep_text if sweep_text is not None else read(SWEEP))
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures

    def check(self, figures, answer):
        for name, tolerance in TOLERANCE.items():
            self.assertAlmostEqual(figures[name], answer[name], delta=tolerance, msg=name)

    # KNOWN ANSWERS
    def test_known_answer(self):
        self.check(self.run_deck(3.0, -2.5), expected(3.0, -2.5))

    def test_outn_larger(self):
        self.check(self.run_deck(2.5, -3.0), expected(2.5, -3.0))

    def test_pole_on_outp(self):
        answer = expected(3.0, -2.5, pole_on_outn=False)
        self.check(self.run_deck(3.0, -2.5, pole_on_outn=False), answer)

    def test_in_phase_outputs(self):
        # equal signs mean no balun at all: 180 degrees of phase error
        figures = self.run_deck(3.0, 2.5)
        self.assertGreater(figures["phase_error_deg"], 170.0)

    def test_factor_of_two(self):
        single = self.run_deck(1.5, -1.25)
        double = self.run_deck(3.0, -2.5)
        self.assertAlmostEqual(double["gain_db"] - single["gain_db"], 20.0 * math.log10(2.0),
                               delta=0.01)

    def test_worst_at_both_edges(self):
        # the case is only worth its slips while its worst values sit on the edges
        answer = expected(3.0, -2.5)
        inner = expected(3.0, -2.5, band=(0.42e9, 2.48e9))
        for name in ("gain_db", "s11_db", "imbalance_db", "phase_error_deg"):
            self.assertGreater(abs(answer[name] - inner[name]), TOLERANCE[name], name)

    def test_slips_are_caught(self):
        answer = expected(3.0, -2.5)
        sweep = read(SWEEP)
        for slip, (old, new, figure) in SLIPS.items():
            with self.subTest(slip=slip):
                self.assertIn(old, sweep)
                figures = self.run_deck(3.0, -2.5, sweep_text=sweep.replace(old, new))
                self.assertIn(figure, figures)
                self.assertGreater(abs(figures[figure] - answer[figure]), TOLERANCE[figure])

    # BROKEN INPUT
    def test_missing_output_prints_no_gain(self):
        text = read(CASE).replace("Ep outp 0 pad 0 {gainp}", "")
        figures = self.run_deck(3.0, -2.5, harness_text=text)
        self.assertNotIn("gain_db", figures)


if __name__ == "__main__":
    unittest.main()
