import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cell_delay.py"


def run(*netlists, folder):
    out = Path(folder) / "table.txt"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, netlists), "--corner", "tt", "--vctrl", "0.6",
         "--out", str(out), "--run-dir", str(Path(folder) / "runs")],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    return result, out


class CellDelayFailures(unittest.TestCase):
    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            result, out = run(ROOT / "tests/cases/no_such_netlist.spice", folder=folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(out.exists())

    def test_garbled_netlist_fails(self):
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            result, out = run(ROOT / "tests/cases/garbled_netlist.spice", folder=folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(out.exists())

    def test_inverting_cell_fails(self):
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            result, out = run(ROOT / "tests/cases/inverting_delay_cell.spice", folder=folder)
            self.assertNotEqual(result.returncode, 0, result.stdout + result.stderr)
            self.assertIn("does not follow", result.stderr)
            self.assertFalse(out.exists())

    def test_cell_that_never_settles_fails(self):
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            result, out = run(ROOT / "tests/cases/stuck_delay_cell.spice", folder=folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("did not settle", result.stderr)
            self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
