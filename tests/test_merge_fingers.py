import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers" / "extracted.spice"
WIDTHS = ROOT / "tests" / "cases" / "merge_fingers_width" / "extracted.spice"


class MergeFingersTest(unittest.TestCase):

    def run_case(self, text=None, remove=False):
        folder = Path(tempfile.mkdtemp(prefix="merge_fingers_"))
        self.addCleanup(shutil.rmtree, folder)
        source = folder / "extracted.spice"
        if not remove:
            source.write_text(CASE.read_text() if text is None else text)
        out = folder / "merged.spice"
        done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)],
                              capture_output=True, text=True, timeout=60)
        lines = out.read_text().splitlines() if out.exists() else []
        return done, lines

    def merged(self, text=None):
        done, lines = self.run_case(text)
        self.assertEqual(done.returncode, 0, done.stderr)
        return lines

    def devices(self, lines):
        return [line.split() for line in lines if line.startswith("Xfinger")]

    def assertFails(self, reason, text=None, remove=False):
        done, lines = self.run_case(text, remove)
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn(reason, done.stderr)
        self.assertEqual(lines, [])

    # KNOWN ANSWER
    def test_fingers_become_one_device(self):
        devices = self.devices(self.merged())
        self.assertEqual(len(devices), 4)
        first = devices[0]
        self.assertEqual(first[1:6], ["outp", "cgg", "rfin", "vss", "sg13_lv_nmos"])
        self.assertEqual(dict(token.split("=") for token in first[6:]),
                         {"w": "1.5e-05", "l": "0.13u", "pre_layout": "0", "ng": "3"})

    def test_other_length_gate_and_type_stay_apart(self):
        devices = self.devices(self.merged())
        self.assertEqual([device[2] for device in devices], ["cgg", "cgg", "ibias", "outn"])
        self.assertIn("l=0.5u", devices[1])
        self.assertIn("ng=1", devices[2])
        self.assertIn("sg13_lv_pmos", devices[3])
        self.assertIn("w=1e-05", devices[3])

    def test_junctions_left_to_the_kit(self):
        for device in self.devices(self.merged()):
            self.assertFalse([token for token in device if token.split("=")[0] in ("ad", "as", "pd", "ps")])

    def test_other_lines_kept_in_order(self):
        lines = self.merged()
        kept = [line for line in lines if not line.startswith("Xfinger") and not line.startswith("*")]
        self.assertEqual(kept, [line for line in CASE.read_text().splitlines()
                                if not line.startswith(("X0", "X1 ", "X3", "X4", "X5", "X6", "*"))])

    def test_order_of_fingers_does_not_matter(self):
        lines = CASE.read_text().splitlines()
        swapped = "\n".join(lines[:4] + [lines[5], lines[4]] + lines[6:]) + "\n"
        first = self.devices(self.merged(swapped))[0]
        self.assertIn("ng=3", first)
        self.assertEqual(sorted(first[1:4:2]), ["outp", "rfin"])

    def test_other_width_stays_apart(self):
        text = WIDTHS.read_text()
        devices = self.devices(self.merged(text))
        self.assertEqual([(device[1:6], [token for token in device[6:] if token.split("=")[0] in ("w", "ng")])
                          for device in devices],
                         [(["d", "g", "s", "vss", "sg13_lv_nmos"], ["w=4e-06", "ng=2"]),
                          (["s", "g", "d", "vss", "sg13_lv_nmos"], ["w=3e-06", "ng=1"])])
        devices = self.devices(self.merged(text.replace("w=3u", "w=2u")))
        self.assertEqual(len(devices), 1)
        self.assertIn("w=6e-06", devices[0])
        self.assertIn("ng=3", devices[0])

    # BROKEN INPUT
    def test_missing_file_fails(self):
        self.assertFails("cannot read", remove=True)

    def test_no_subcircuit_fails(self):
        self.assertFails("holds no .subckt", "X0 d g s b sg13_lv_nmos w=1u l=1u\n")

    def test_no_transistor_fails(self):
        self.assertFails("holds no transistor", ".subckt a b\nR1 a b 1k\n.ends a\n")

    def test_garbled_parameter_fails(self):
        self.assertFails("cannot read the parameter", CASE.read_text().replace("pre_layout=0", "pre_layout", 1))

    def test_garbled_width_fails(self):
        self.assertFails("cannot read the value", CASE.read_text().replace("w=5u", "w=5x", 1))

    def test_device_with_fingers_fails(self):
        self.assertFails("already has ng=2", CASE.read_text().replace("pre_layout=0", "pre_layout=0 ng=2", 1))


if __name__ == "__main__":
    unittest.main()
