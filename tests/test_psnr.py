import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tests/cases")]
import frames  # noqa: E402
import psnr  # noqa: E402


def write_frames(folder, word, words=psnr.FRAME_WORDS):
    for name in frames.SCENES:
        (Path(folder) / f"{name}.hex").write_text("// test frame\n" + f"{word:04x}\n" * words)


class SquaredErrors(unittest.TestCase):
    def test_known_answer(self):
        # 0x0307 reads as 0: Cr 3 and Cb 7 are lost whole
        self.assertEqual(psnr.squared_errors([0x0307]), (9, 49))
        self.assertEqual(psnr.squared_errors([0xFFFF]), (9, 49))
        self.assertEqual(psnr.squared_errors([0x8080, 0xFCF8]), (0, 0))

    def test_cr_and_cb_kept_apart(self):
        # Cr keeps bit 2 and Cb does not
        self.assertEqual(psnr.squared_errors([0x0700]), (9, 0))
        self.assertEqual(psnr.squared_errors([0x0007]), (0, 49))
        self.assertEqual(psnr.squared_errors([0x0004]), (0, 16))
        self.assertEqual(psnr.squared_errors([0x0400]), (0, 0))


class Psnr(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(psnr.psnr_db(255 ** 2 * 100, 10000), 20.0, places=9)
        self.assertAlmostEqual(psnr.psnr_db(255 ** 2, 1000), 30.0, places=9)

    def test_lossless_is_infinite(self):
        self.assertEqual(psnr.psnr_db(0, 10), math.inf)

    def test_no_samples_fail(self):
        with self.assertRaises(ValueError):
            psnr.psnr_db(0, 0)


class Measure(unittest.TestCase):
    def test_known_frames(self):
        # every word 0x0307: Cr errors of 9, Cb errors of 49, 29 over both
        with tempfile.TemporaryDirectory() as folder:
            write_frames(folder, 0x0307)
            results = psnr.measure(folder)
        for name in frames.SCENES:
            self.assertAlmostEqual(results[name], 10 * math.log10(255 ** 2 / 29), places=9)
        self.assertAlmostEqual(results["cr"], 10 * math.log10(255 ** 2 / 9), places=9)
        self.assertAlmostEqual(results["cb"], 10 * math.log10(255 ** 2 / 49), places=9)
        self.assertAlmostEqual(results["all"], 10 * math.log10(255 ** 2 / 29), places=9)

    def test_one_frame_of_errors(self):
        # five lossless frames and one at 0x0307: the total takes a sixth of its error
        with tempfile.TemporaryDirectory() as folder:
            write_frames(folder, 0x8080)
            (Path(folder) / "chart.hex").write_text("0307\n" * psnr.FRAME_WORDS)
            results = psnr.measure(folder)
        self.assertEqual(results["portrait"], math.inf)
        self.assertAlmostEqual(results["chart"], 10 * math.log10(255 ** 2 / 29), places=9)
        self.assertAlmostEqual(results["all"], 10 * math.log10(255 ** 2 / (29 / 6)), places=9)

    def test_missing_frame_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_frames(folder, 0x8080)
            (Path(folder) / "office.hex").unlink()
            with self.assertRaises(FileNotFoundError):
                psnr.measure(folder)

    def test_garbled_frame_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_frames(folder, 0x8080)
            (Path(folder) / "foliage.hex").write_text("8080\n" * 700 + "80g0\n" + "8080\n" * 67)
            with self.assertRaises(ValueError):
                psnr.measure(folder)

    def test_short_frame_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_frames(folder, 0x8080)
            (Path(folder) / "portrait.hex").write_text("8080\n" * 100)
            with self.assertRaises(ValueError):
                psnr.measure(folder)

    def test_command_fails_without_frames(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/psnr.py"), folder], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("missing frames", result.stderr)


if __name__ == "__main__":
    unittest.main()
