import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "dc_margin.py"
CASE = ROOT / "tests" / "cases" / "dc_margin"
SCHEMATIC = CASE / "schematic" / "cowbalo_lna.sp"


class DcMarginTest(unittest.TestCase):

    def run_case(self, view, edits=None, schematic=SCHEMATIC, remove=()):
        folder = Path(tempfile.mkdtemp(prefix="dc_margin_"))
        self.addCleanup(shutil.rmtree, folder)
        for path in (CASE / view).iterdir():
            shutil.copy(path, folder / path.name)
        for name, (old, new) in (edits or {}).items():
            text = (folder / name).read_text()
            self.assertIn(old, text, f"the case {view}/{name} lacks {old!r}")
            (folder / name).write_text(text.replace(old, new))
        for name in remove:
            (folder / name).unlink()
        command = [sys.executable, str(SCRIPT), "--dir", str(folder), "--schematic", str(schematic)]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
        self.assertEqual(sorted(lines), ["dc_margin_device", "dc_margin_mv"])
        return float(lines["dc_margin_mv"]), lines["dc_margin_device"]

    def assertFails(self, result, reason):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("dc_margin_mv", result.stdout)
        self.assertIn(reason, result.stderr)

    # KNOWN ANSWERS
    def test_schematic_least_margin(self):
        margin, device = self.figures(self.run_case("schematic"))
        self.assertAlmostEqual(margin, 50.0, places=2)
        self.assertEqual(device, "xa.xm1")

    def test_other_device_worst(self):
        edit = {"dcop.txt": ("0.45                  0.30", "0.22                  0.50")}
        margin, device = self.figures(self.run_case("schematic", edit))
        self.assertAlmostEqual(margin, 20.0, places=2)
        self.assertEqual(device, "xa.xm2")

    def test_pmos_worst(self):
        edit = {"dcop.txt": ("        vds                  0.60", "        vds                  0.29")}
        margin, device = self.figures(self.run_case("schematic", edit))
        self.assertAlmostEqual(margin, 10.0, places=2)
        self.assertEqual(device, "xmp")

    def test_triode_is_negative(self):
        edit = {"dcop.txt": ("0.45                  0.30", "0.45                  0.20")}
        margin, device = self.figures(self.run_case("schematic", edit))
        self.assertAlmostEqual(margin, -50.0, places=2)
        self.assertEqual(device, "xa.xm1")

    def test_extracted_found_by_nets(self):
        margin, device = self.figures(self.run_case("extracted"))
        self.assertAlmostEqual(margin, 50.0, places=2)
        self.assertEqual(device, "xa.xm1")

    def test_extracted_split_device_takes_its_worst_part(self):
        edit = {"dcop.txt": ("0.45                  0.45", "0.26                  0.45")}
        margin, device = self.figures(self.run_case("extracted", edit))
        self.assertAlmostEqual(margin, 30.0, places=2)
        self.assertEqual(device, "xa.xm2")

    # BROKEN INPUTS
    def test_missing_listing_fails(self):
        self.assertFails(self.run_case("schematic", remove=["dcop.txt"]), "cannot read")

    def test_missing_device_list_fails(self):
        self.assertFails(self.run_case("schematic", remove=["saturated.txt"]), "cannot read")

    def test_empty_device_list_fails(self):
        edit = {"saturated.txt": ("xa.xm1 xa.xm2 xmp", "")}
        self.assertFails(self.run_case("schematic", edit), "names no device")

    def test_unknown_device_fails(self):
        edit = {"saturated.txt": ("xmp", "xmq")}
        self.assertFails(self.run_case("schematic", edit), "no device xmq")

    def test_garbled_listing_fails(self):
        edit = {"dcop.txt": ("0.45                  0.30           1.09882e-08",
                             "0.45                  0.30")}
        self.assertFails(self.run_case("schematic", edit), "2 values for 3 devices")

    def test_value_that_is_no_number_fails(self):
        edit = {"dcop.txt": ("        vds                  0.60", "        vds             ?????????")}
        self.assertFails(self.run_case("schematic", edit), "gives vds of n.xlna.xmp")

    def test_listed_device_missing_from_listing_fails(self):
        edit = {"dcop.txt": ("n.xlna.xmp.nsg13_lv_p", "n.xlna.xmq.nsg13_lv_p")}
        self.assertFails(self.run_case("schematic", edit), "gives no vds of n.xlna.xmp")

    def test_ambiguous_cut_name_fails(self):
        edit = {"dcop.txt": ("n.xmix.xms1.nsg13_lv_", "n.xlna.xa.xm1.nsg13_l")}
        self.assertFails(self.run_case("schematic", edit), "ambiguous")

    def test_extracted_without_match_fails(self):
        edit = {"cells.spice": ("X0 xa_mid rfin outp", "X0 xa_mid ibias outp")}
        self.assertFails(self.run_case("extracted", edit), "as xa.xm1 of the schematic has")

    def test_extracted_without_schematic_fails(self):
        self.assertFails(self.run_case("extracted", schematic=""), "no schematic was given")


if __name__ == "__main__":
    unittest.main()
