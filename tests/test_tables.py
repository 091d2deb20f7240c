import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tables.py"
CASE = ROOT / "tests" / "cases" / "tables"


def parse_table(text):
    """Rows of the list-table in a written file, the header first."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


class TablesTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="tables_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def run_tables(self, kind, *arguments, corners="hot,cold"):
        out = self.folder / "table.rst"
        command = [sys.executable, str(SCRIPT), kind, "--limits", str(CASE / "limits.toml"),
                   "--corners", corners, "--out", str(out), "--title", "Table", *arguments]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
        return done, (parse_table(out.read_text()) if done.returncode == 0 and out.exists() else None)

    def table(self, kind, *arguments, **options):
        done, rows = self.run_tables(kind, *arguments, **options)
        self.assertEqual(done.returncode, 0, done.stderr)
        return {row[0]: row[1:] for row in rows}

    def assertFails(self, reason, kind, *arguments, **options):
        done, _ = self.run_tables(kind, *arguments, **options)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn(reason, done.stderr)

    def values(self, text):
        path = self.folder / "values.csv"
        path.write_text(text)
        return str(path)

    # WORST PER CORNER
    def test_signoff_worst_and_status(self):
        rows = self.table("signoff", "--values", str(CASE / "values.csv"))
        self.assertEqual(rows["Row"], ["Limit", "View", "hot", "cold", "Status"])
        self.assertEqual(rows["gain"], ["at least 13", "schematic", "13.50", "12.50", "missed at cold"])
        self.assertEqual(rows["imbalance"], ["at most 1", "extracted", "0.60", "1.30", "missed at cold"])
        self.assertEqual(rows["nf_stretch"], ["at most 3.5", "schematic", "3.80", "3.10",
                                              "missed (stretch) at hot"])
        self.assertNotIn("power", rows)

    def test_signoff_worst_in_both_orders(self):
        lines = (CASE / "values.csv").read_text().splitlines()
        reversed_rows = self.table("signoff", "--values", self.values("\n".join([lines[0]] + lines[:0:-1]) + "\n"))
        self.assertEqual(reversed_rows["imbalance"][2:4], ["0.60", "1.30"])
        for order in (("13.9", "13.2"), ("13.2", "13.9")):
            text = ("row,where,value,unit,netlist\n"
                    f"gain,hot sample 1,{order[0]},dB,schematic\ngain,hot sample 2,{order[1]},dB,schematic\n")
            rows = self.table("signoff", "--values", self.values(text), corners="hot")
            self.assertEqual(rows["gain"], ["at least 13", "schematic", "13.20", "met"])

    def test_row_conditions_kept_with_their_corner(self):
        text = ("row,where,value,unit,netlist\n"
                "power,hot temp=27 vdd=1.2,6.5,mW,schematic\npower,cold temp=27 vdd=1.2,12.5,mW,schematic\n")
        rows = self.table("signoff", "--values", self.values(text))
        self.assertEqual(rows["power"], ["at most 12", "schematic", "6.50", "12.50", "missed at cold"])

    def test_row_with_fewer_corners(self):
        limits = self.folder / "limits.toml"
        limits.write_text((CASE / "limits.toml").read_text().replace(
            'max = 12\nat = {vdd = 1.2, temp = 27}', 'max = 12\nat = {vdd = 1.2, temp = 27}\ncorners = ["hot"]'))
        text = "row,where,value,unit,netlist\npower,hot temp=27 vdd=1.2,6.5,mW,schematic\n"
        done, rows = self.run_tables("signoff", "--values", self.values(text), "--limits", str(limits))
        self.assertEqual(done.returncode, 0, done.stderr)
        rows = {row[0]: row[1:] for row in rows}
        self.assertEqual(rows["power"], ["at most 12", "schematic", "6.50", "n/a", "met"])

    # MISMATCH SPREAD
    def test_mismatch_known_spread(self):
        rows = self.run_tables("mismatch", "--values", str(CASE / "values.csv"), "--rows", "imbalance")[1]
        self.assertEqual(rows[0], ["Row", "Corner", "Samples", "Mean", "Sigma", "Greatest", "Least"])
        self.assertEqual(rows[1], ["imbalance", "hot", "3", "0.400", "0.200", "0.600", "0.200"])
        self.assertEqual(rows[2], ["imbalance", "cold", "3", "0.700", "0.600", "1.300", "0.100"])

    def test_mismatch_needs_samples(self):
        self.assertFails("too few for a sigma", "mismatch", "--values", str(CASE / "values.csv"),
                         "--rows", "gain")

    # RUN FOLDERS
    def test_runs_read_from_logs(self):
        rows = self.table("runs", "--runs", str(CASE / "runs.{bench}"), "--figures", "ac.dc_margin_mv")
        self.assertEqual(rows["gain"], ["at least 13", "13.50", "12.50", "missed at cold"])
        self.assertEqual(rows["imbalance"], ["at most 1", "0.20", "1.30", "missed at cold"])
        self.assertEqual(rows["power"], ["at most 12", "6.50", "12.50", "missed at cold"])
        self.assertEqual(rows["ac.dc_margin_mv"], ["printed", "85.00", "-12.50", "printed"])
        self.assertNotIn("nf_stretch", rows)

    def test_runs_missing_corner_fails(self):
        self.assertFails("has no run at warm", "runs", "--runs", str(CASE / "runs.{bench}"),
                         corners="hot,warm")

    def test_runs_missing_figure_fails(self):
        self.assertFails("prints no nothing_db", "runs", "--runs", str(CASE / "runs.{bench}"),
                         "--figures", "ac.nothing_db")

    def test_runs_repeated_figure_fails(self):
        runs = self.folder / "runs.ac"
        shutil.copytree(CASE / "runs.ac", runs)
        log = runs / "spec" / "ac" / "hot" / "post.log"
        log.write_text(log.read_text() + "gain_db = 14.0\n")
        self.assertFails("prints gain_db twice", "runs", "--runs", str(self.folder / "runs.{bench}"))

    # MARKDOWN INSERTED IN A FILE
    def test_insert_between_markers(self):
        page = self.folder / "page.md"
        page.write_text("# Page\n<!-- begin results -->\nold table\n<!-- end results -->\nafter\n")
        done, _ = self.run_tables("signoff", "--values", str(CASE / "values.csv"), "--insert", str(page),
                                  "--intro", "From the run.")
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = page.read_text().splitlines()
        self.assertEqual(lines[:3], ["# Page", "<!-- begin results -->", "From the run."])
        self.assertIn("| gain | at least 13 | schematic | 13.50 | 12.50 | missed at cold |", lines)
        self.assertNotIn("old table", lines)
        self.assertEqual(lines[-2:], ["<!-- end results -->", "after"])

    def test_insert_in_restructured_text(self):
        page = self.folder / "page.rst"
        page.write_text("Page\n====\n\n.. begin extracted\nold table\n.. end extracted\n\nafter\n")
        done, _ = self.run_tables("signoff", "--values", str(CASE / "values.csv"), "--insert", str(page),
                                  "--marker", "extracted", "--view", "extracted core")
        self.assertEqual(done.returncode, 0, done.stderr)
        text = page.read_text()
        self.assertNotIn("old table", text)
        lines = text.splitlines()
        self.assertEqual(lines[3:6], [".. begin extracted", "", ".. list-table::"])
        rows = {row[0]: row[1:] for row in parse_table(text)}
        self.assertEqual(rows["gain"], ["at least 13", "extracted core", "13.50", "12.50", "missed at cold"])
        self.assertEqual(lines[-3:], [".. end extracted", "", "after"])

    def test_runs_of_chosen_rows(self):
        rows = self.table("runs", "--runs", str(CASE / "runs.{bench}"), "--rows", "gain",
                          "--figures", "ac.dc_margin_mv")
        self.assertEqual(list(rows), ["Row", "gain", "ac.dc_margin_mv"])
        self.assertFails("no row nothing", "runs", "--runs", str(CASE / "runs.{bench}"),
                         "--rows", "gain,nothing")

    def test_runs_of_figures_alone(self):
        rows = self.table("runs", "--runs", str(CASE / "runs.{bench}"), "--no-rows",
                          "--figures", "ac.dc_margin_mv")
        self.assertEqual(rows, {"Row": ["Limit", "hot", "cold", "Status"],
                                "ac.dc_margin_mv": ["printed", "85.00", "-12.50", "printed"]})

    def test_view_given(self):
        rows = self.table("signoff", "--values", str(CASE / "values.csv"), "--view", "extracted core")
        self.assertEqual(rows["gain"][1], "extracted core")
        self.assertEqual(rows["imbalance"][1], "extracted core")

    def test_insert_without_markers_fails(self):
        page = self.folder / "page.md"
        page.write_text("# Page\n<!-- begin results -->\n")
        self.assertFails("must hold", "signoff", "--values", str(CASE / "values.csv"), "--insert", str(page))

    # FIGURES OF A REPORT
    def report(self, text):
        path = self.folder / "report.json"
        path.write_text(text)
        return str(path)

    def test_report_figures(self):
        path = self.report('{"verdict": "PASS", "figures": {"core.area_um2": 83182.9557, "core.wiring_fF": 512.25}}')
        rows = self.table("report", "--report", path, "--figures", "core.wiring_fF,core.area_um2",
                          corners="")
        self.assertEqual(rows, {"Figure": ["Value"], "core.wiring_fF": ["512.25"],
                                "core.area_um2": ["83183"]})

    def test_report_missing_figure_fails(self):
        path = self.report('{"figures": {"core.area_um2": 83182.9557}}')
        self.assertFails("no number for core.wiring_fF", "report", "--report", path,
                         "--figures", "core.wiring_fF", corners="")

    def test_report_garbled_fails(self):
        self.assertFails("cannot read", "report", "--report", self.report('{"figures": {"core'),
                         "--figures", "core.area_um2", corners="")
        self.assertFails("no number", "report", "--report",
                         self.report('{"figures": {"core.area_um2": "large"}}'),
                         "--figures", "core.area_um2", corners="")
        self.assertFails("cannot read", "report", "--report", str(self.folder / "absent.json"),
                         "--figures", "core.area_um2", corners="")

    # BROKEN INPUT
    def test_missing_values_fail(self):
        self.assertFails("cannot read", "signoff", "--values", str(self.folder / "absent.csv"))

    def test_garbled_values_fail(self):
        header = "row,where,value,unit,netlist\n"
        for text, reason in ((header + "gain,hot,13.x,dB,schematic\n", "not a number"),
                             (header + "gain,hot,13.5,dB\n", "has 4 fields"),
                             (header + "gain,hot corner,13.5,dB,schematic\n", "names the place"),
                             (header + "gain,hot,nan,dB,schematic\n", "gives gain as nan"),
                             (header + "noise,hot,3.0,dB,schematic\n", "which the limits do not hold"),
                             ("row,value\ngain,13.5\n", "does not start with the header"),
                             (header, "holds no value")):
            with self.subTest(reason=reason):
                self.assertFails(reason, "signoff", "--values", self.values(text))


if __name__ == "__main__":
    unittest.main()
