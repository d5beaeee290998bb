import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "snm.py")

sys.path[:0] = [os.path.join(ROOT, "benches")]
import snm  # noqa: E402

VDD = 1.8


def step_curve(switch, points=91):
    """Ideal inverter swept from 0 to VDD: output VDD below switch, 0 above."""
    rows = []
    for index in range(points):
        forced = VDD * index / (points - 1)
        if forced < switch:
            rows.append((forced, VDD))
        else:
            if not rows or rows[-1][1] == VDD:
                rows.append((switch, VDD))
                rows.append((switch, 0.0))
            rows.append((forced, 0.0))
    return rows


def write_curve(path, rows):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" v-sweep  v(forced)  v(measured)\n")
        for forced, measured in rows:
            handle.write(f" {forced / VDD:.7e}  {forced:.7e}  {measured:.7e}\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


class StepInverters(unittest.TestCase):
    # Two step inverters that switch at a and b give lobes of min(a, VDD - b) and
    # min(VDD - a, b), so every answer below is exact.

    def margin(self, switch_q, switch_qb):
        return snm.hold_snm(step_curve(switch_q), step_curve(switch_qb))

    def test_symmetric_cell(self):
        self.assertAlmostEqual(self.margin(0.9, 0.9), 0.9, delta=1e-6)

    def test_upper_lobe_smaller(self):
        self.assertAlmostEqual(self.margin(0.5, 1.0), 0.5, delta=1e-6)

    def test_lower_lobe_smaller(self):
        self.assertAlmostEqual(self.margin(1.2, 0.5), 0.5, delta=1e-6)

    def test_curves_swapped(self):
        self.assertAlmostEqual(self.margin(1.0, 0.5), 0.5, delta=1e-6)
        self.assertAlmostEqual(self.margin(0.7, 1.3), 0.5, delta=1e-6)

    def test_unequal_lobes_other_values(self):
        self.assertAlmostEqual(self.margin(0.6, 0.8), 0.6, delta=1e-6)
        self.assertAlmostEqual(self.margin(1.1, 1.4), 0.4, delta=1e-6)

    def test_monostable_cell_has_no_margin(self):
        shifted = [(forced, max(0.0, measured - 1.0)) for forced, measured in step_curve(0.9)]
        self.assertLessEqual(snm.hold_snm(shifted, step_curve(0.9)), 0.0)


class Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="snm_", dir=CASES)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, switch_q, switch_qb):
        write_curve(os.path.join(self.folder, "hold_q.txt"), step_curve(switch_q))
        write_curve(os.path.join(self.folder, "hold_qb.txt"), step_curve(switch_qb))

    def test_prints_millivolts(self):
        self.write(1.2, 0.5)
        result = run_script(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        name, value = result.stdout.strip().split(" = ")
        self.assertEqual(name, "snm_mv")
        self.assertAlmostEqual(float(value), 500.0, delta=0.1)

    def test_missing_file_fails(self):
        write_curve(os.path.join(self.folder, "hold_q.txt"), step_curve(0.9))
        result = run_script(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("hold_qb.txt", result.stderr)
        self.assertNotIn("snm_mv", result.stdout)

    def test_empty_file_fails(self):
        self.write(0.9, 0.9)
        open(os.path.join(self.folder, "hold_q.txt"), "w").close()
        result = run_script(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no data", result.stderr)

    def test_garbled_file_fails(self):
        result = run_script(os.path.join(CASES, "snm_garbled"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)

    def test_non_monotonic_curve_fails(self):
        self.write(0.9, 0.9)
        rows = step_curve(0.9)
        rows[20] = (rows[20][0], 0.0)
        write_curve(os.path.join(self.folder, "hold_q.txt"), rows)
        result = run_script(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not monotonic", result.stderr)

    def test_no_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
