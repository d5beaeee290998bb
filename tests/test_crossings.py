import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "crossings.py"
CASES = ROOT / "tests" / "cases" / "crossings"

sys.path[:0] = [str(ROOT / "benches")]
import crossings  # noqa: E402

DECODER_RUN = "spec/decoder/ss_1v62_m40_temp_125.0_vdd_1.62"

PAGE = f"""Crossings
=========

Text above the table.

{crossings.PAGE_START}

old table

{crossings.PAGE_END}

Text below the table.
"""


class Case(unittest.TestCase):
    """Copies of the recorded runs in tests/cases/crossings, each in a scratch folder."""

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.scratch = Path(scratch.name)
        shutil.copytree(CASES, self.scratch / "crossings")

    def path(self, name):
        return self.scratch / "crossings" / name

    def edit(self, name, old, new):
        path = self.path(name)
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def rename(self, bench, old, new):
        """Judge a recorded run as if it had been asked for at another condition."""
        folder = self.path(bench)
        (folder / f"{old}.log").rename(folder / f"{new}.log")
        (folder / old).rename(folder / new)
        return crossings.judge_run(folder / f"{new}.log")

    def decoder(self):
        return crossings.judge_run(self.path("decoder/ss_1v62_125.log"))

    def assertFails(self, run, words):
        self.assertTrue(any(words in failure for failure in run["failures"]), run["failures"])


class Names(unittest.TestCase):
    def test_cold_fast(self):
        self.assertEqual(crossings.asked_condition("ff_1v98_m40"), ("ff", 1.98, -40.0))

    def test_hot_slow(self):
        self.assertEqual(crossings.asked_condition("ss_1v62_125"), ("ss", 1.62, 125.0))

    def test_typical(self):
        self.assertEqual(crossings.asked_condition("tt_1v80_m40"), ("tt", 1.8, -40.0))

    def test_not_a_crossing(self):
        for name in ("ff_1v98", "xx_1v62_125", "ss_162_125", "ff_1v98_-40", "tt_1v8_125"):
            with self.assertRaises(crossings.RunError):
                crossings.asked_condition(name)


class RecordedRuns(Case):
    def test_decoder(self):
        run = self.decoder()
        self.assertEqual(run["failures"], [])
        self.assertEqual(run["figures"]["rwl_delay_ns"]["value"], 0.245)
        self.assertEqual(run["figures"]["wrong_lines"]["value"], 0.0)
        row, = run["rows"]
        self.assertEqual((row["name"], row["met"], row["netlist"]), ("decoder_select", True, "schematic"))
        self.assertEqual((row["bound"], row["limit"]), ("at most", 0.0))
        self.assertAlmostEqual(run["cpu_seconds"], 12.59)
        self.assertEqual(run["peak_kb"], 352360)
        self.assertEqual(run["netlist"], "schematic")
        self.assertEqual((run["folders"], run["supply_logged"]), (1, 1))

    def test_hold_samples(self):
        run = crossings.judge_run(self.path("hold/ff_1v98_m40.log"))
        self.assertEqual(run["failures"], [])
        self.assertEqual(run["figures"]["snm_mv"], {"least": 639.1, "greatest": 784.1, "sigma": 29.0})
        row, = run["rows"]
        self.assertEqual((row["value"], row["unit"], row["bound"], row["limit"]),
                         (613.8782, "mV", "at least", 150.0))
        self.assertAlmostEqual(run["cpu_seconds"], 25.02)
        self.assertEqual((run["folders"], run["supply_logged"]), (2, 0))

    def test_sleep_with_extracted_column(self):
        run = crossings.judge_run(self.path("sleep/ss_1v62_125.log"))
        self.assertEqual(run["failures"], [])
        self.assertEqual(run["left_out"], 616)
        self.assertEqual(len(run["figures"]), 30)
        self.assertEqual(run["figures"]["level"]["value"], 1.62)
        wake, retention, floor = run["rows"]
        self.assertEqual((wake["name"], wake["value"], wake["unit"]), ("wakeup_time", 13.557, "ns"))
        self.assertEqual((retention["name"], retention["value"], retention["bound"]),
                         ("retention", 256.0, "at least"))
        self.assertEqual((floor["name"], floor["value"], floor["limit"]), ("powerdown_floor", -92.93055, -200.0))
        self.assertEqual(run["netlist"], "extracted read_column, schematic of the other cells")
        self.assertAlmostEqual(run["cpu_seconds"], 172.03)
        self.assertEqual((run["folders"], run["supply_logged"]), (1, 1))
        self.assertEqual(crossings.figures_text(run), "646 figures, not all printed by signoff")

    def test_column_rows_without_netlist(self):
        run = crossings.judge_run(self.path("column/ss_1v62_125.log"))
        self.assertEqual(run["failures"], [])
        self.assertEqual(run["figures"]["sample_margin_ns"],
                         {"least": 0.6529, "greatest": 0.7821, "sigma": 0.0343})
        self.assertEqual(run["figures"]["probable_trips"]["value"], 0.0)
        margins = {row["name"]: (row["value"], row["bound"], row["netlist"]) for row in run["rows"]}
        self.assertEqual(margins["column_sample_margin"], (0.6529, "at least", None))
        self.assertEqual(margins["column_write_margin"], (4.7066, "at least", None))
        self.assertEqual(margins["column_probable_trips"], (0.0, "at most", None))
        self.assertEqual(run["netlist"], "extracted read_column, schematic of the other cells")
        self.assertAlmostEqual(run["cpu_seconds"], 179.57)
        self.assertEqual((run["folders"], run["supply_logged"]), (2, 2))

    def test_column_sample_at_wrong_supply(self):
        sample = "column/ss_1v62_125/spec/column/ss_1v62_m40_temp_125.0_vdd_1.62_sample_2"
        self.edit(f"{sample}/run.log", "vddp                                      1.62",
                  "vddp                                      1.8")
        run = crossings.judge_run(self.path("column/ss_1v62_125.log"))
        self.assertEqual(len(run["failures"]), 1, run["failures"])
        self.assertFails(run, "sample_2: the log shows a supply of 1.8 V")

    def test_supply_from_operating_point_and_level(self):
        log = "Initial Transient Solution\n\nNode Voltage\nvddp 1.98\nin 0.7\n\nNo. of Data Rows : 9\nlevel = 1.62\n"
        self.assertEqual(crossings.supply_in_log(log, {"vddp"}), [1.98, 1.62])
        self.assertEqual(crossings.supply_in_log(log, {"in"}), [0.7, 1.62])

    def test_report(self):
        text, failed = crossings.report([self.decoder()])
        self.assertEqual(failed, 0)
        for expected in ("decoder ss_1v62_125 (ss, 1.62 V, 125 C): PASS",
                         "figures: wrong_lines = 0; rwl_delay_ns = 0.245",
                         "row decoder_select = 0 (at most 0), met on the schematic",
                         "cpu time 12.6 s", "crossings: 1 runs, 0 failed"):
            self.assertIn(expected, text)


class WrongCondition(Case):
    def test_cold_asked(self):
        run = self.rename("decoder", "ss_1v62_125", "ss_1v62_m40")
        for words in ("ran at temp 125.0, not -40.0", "the deck's title", "last temperature",
                      "analysis temperatures"):
            self.assertFails(run, words)

    def test_high_supply_asked(self):
        run = self.rename("decoder", "ss_1v62_125", "ss_1v98_125")
        for words in ("ran at vdd 1.62, not 1.98", "the deck's title", "last vdd", "supply of 1.62 V"):
            self.assertFails(run, words)

    def test_other_process_asked(self):
        run = self.rename("hold", "ff_1v98_m40", "tt_1v98_m40")
        for words in ("not a tt corner", "the deck's title", "includes the corners ['ff']"):
            self.assertFails(run, words)

    def test_place_without_supply(self):
        self.edit("decoder/ss_1v62_125.log", "temp=125.0 vdd=1.62:", "temp=125.0:")
        self.assertFails(self.decoder(), "ran at vdd of the corner")

    def test_deck_supply_overridden_last(self):
        self.edit(f"decoder/ss_1v62_125/{DECODER_RUN}/run.sp", ".end\n", ".param vdd=1.8\n.end\n")
        self.assertFails(self.decoder(), "last vdd is ['1.8']")

    def test_deck_corner(self):
        self.edit(f"decoder/ss_1v62_125/{DECODER_RUN}/run.sp", "corners/ss.spice", "corners/tt.spice")
        self.assertFails(self.decoder(), "includes the corners ['tt']")

    def test_log_temperature(self):
        self.edit(f"decoder/ss_1v62_125/{DECODER_RUN}/run.log", "TEMP = 125.000000", "TEMP = 27.000000")
        self.assertFails(self.decoder(), "analysis temperatures")

    def test_log_supply(self):
        self.edit(f"decoder/ss_1v62_125/{DECODER_RUN}/run.log", "vbench                                    1.62",
                  "vbench                                    1.8")
        self.assertFails(self.decoder(), "supply of 1.8 V")

    def test_sample_at_other_temperature(self):
        sample = "hold/ff_1v98_m40/spec/hold/ff_1v98_125_temp_-40.0_vdd_1.98_sample_2"
        self.edit(f"{sample}/run.sp", ".temp -40.0", ".temp 27")
        run = crossings.judge_run(self.path("hold/ff_1v98_m40.log"))
        self.assertEqual(len(run["failures"]), 1, run["failures"])
        self.assertFails(run, "sample_2: the deck's last temperature")


class BrokenRuns(Case):
    def test_missed_row(self):
        self.edit("decoder/ss_1v62_125.log", "met on the schematic: 0", "missed on the schematic: 2")
        run = self.decoder()
        self.assertFails(run, "row decoder_select not met")
        self.assertIn("decoder_select = 2 (at most 0), missed", crossings.table([run]))

    def test_no_row(self):
        self.edit("decoder/ss_1v62_125.log",
                  "row decoder_select, met on the schematic: 0 (at most 0) at ss_1v62_m40 temp=125.0 vdd=1.62\n", "")
        self.assertFails(self.decoder(), "no row was judged")

    def test_row_not_measured(self):
        self.edit("decoder/ss_1v62_125.log", "row decoder_select, met on the schematic: 0 (at most 0) at",
                  "row decoder_select, not measured: 1 of 1 runs gave no value: at")
        self.assertFails(self.decoder(), "row decoder_select not met")

    def test_ngspice_error(self):
        self.edit("decoder/ss_1v62_125.log", "wrong_lines=0, rwl_delay_ns=0.245",
                  "ngspice: Error: no such vector as v(rwl3).; see run.log")
        run = self.decoder()
        self.assertFails(run, "error: ngspice: Error")
        self.assertFails(run, "no figure was printed")

    def test_crash(self):
        self.edit("decoder/ss_1v62_125.log", "cpu time:",
                  "Command terminated by signal 11\ncpu time:")
        self.edit("decoder/ss_1v62_125.log", "exit status 0", "exit status 139")
        run = self.decoder()
        self.assertFails(run, "status 139")
        self.assertFails(run, "signal 11")

    def test_exit_status(self):
        self.edit("decoder/ss_1v62_125.log", "cpu time:", "Command exited with non-zero status 1\ncpu time:")
        self.edit("decoder/ss_1v62_125.log", "exit status 0", "exit status 1")
        self.assertFails(self.decoder(), "status 1")

    def test_garbled_figure(self):
        self.edit("decoder/ss_1v62_125.log", "wrong_lines=0", "wrong_lines=O")
        self.assertFails(self.decoder(), "error:")

    def test_unread_line(self):
        self.edit("decoder/ss_1v62_125.log", "Not a sign-off.", "Segmentation fault\nNot a sign-off.")
        self.assertFails(self.decoder(), "unread line")

    def test_garbled_cpu_time(self):
        self.edit("decoder/ss_1v62_125.log", "12.12 s user", "12,12 s user")
        self.assertFails(self.decoder(), "unread line")

    def test_no_cpu_time(self):
        self.edit("decoder/ss_1v62_125.log", "cpu time: 12.12 s user, 0.47 s system, 352360 kB peak\n", "")
        self.assertFails(self.decoder(), "no CPU time")

    def test_cut_log(self):
        self.edit("decoder/ss_1v62_125.log", "exit status 0\n", "")
        self.assertFails(self.decoder(), "no exit status")
        self.path("decoder/ss_1v62_125.log").write_text("")
        self.assertFails(self.decoder(), "does not begin with the command")

    def test_missing_log(self):
        run = crossings.judge_run(self.path("decoder/tt_1v80_125.log"))
        self.assertFails(run, "is missing")
        self.assertEqual(crossings.verdict_text(run), "not run")

    def test_no_run_folder(self):
        shutil.rmtree(self.path("decoder/ss_1v62_125/spec"))
        self.assertFails(self.decoder(), "no ngspice run folder")

    def test_missing_ngspice_log(self):
        self.path(f"decoder/ss_1v62_125/{DECODER_RUN}/run.log").unlink()
        self.assertFails(self.decoder(), "run.sp or run.log is missing")

    def test_missing_netlists(self):
        shutil.rmtree(self.path("decoder/ss_1v62_125/netlists"))
        self.assertFails(self.decoder(), "holds no netlist")

    def test_unknown_netlist(self):
        self.edit("sleep/ss_1v62_125/netlists/read_column.spice", "extracted by Magic", "typed in")
        run = crossings.judge_run(self.path("sleep/ss_1v62_125.log"))
        self.assertFails(run, "neither a schematic nor an extracted netlist")


class Page(Case):
    def test_table(self):
        runs = [self.decoder(), crossings.judge_run(self.path("decoder/tt_1v80_125.log"))]
        page = self.scratch / "crossings.rst"
        page.write_text(PAGE)
        crossings.write_page(page, runs)
        text = page.read_text()
        self.assertTrue(text.startswith("Crossings\n=========\n\nText above the table.\n"))
        self.assertTrue(text.endswith(f"{crossings.PAGE_END}\n\nText below the table.\n"))
        self.assertNotIn("old table", text)
        for expected in ("   * - decoder\n     - ss_1v62_125 (ss, 1.62 V, 125 C)\n"
                         "     - wrong_lines = 0; rwl_delay_ns = 0.245\n"
                         "     - decoder_select = 0 (at most 0), met\n     - schematic\n     - 13\n     - pass\n",
                         "     - tt_1v80_125 (tt, 1.80 V, 125 C)\n", "     - not run; ",
                         "2 runs, 1 failed, 1 with a CPU time, 0.2 CPU-minutes in all."):
            self.assertIn(expected, text)

        crossings.write_page(page, runs)
        self.assertEqual(page.read_text(), text)

    def test_page_without_markers(self):
        page = self.scratch / "crossings.rst"
        page.write_text(PAGE.replace(crossings.PAGE_END, ""))
        with self.assertRaises(crossings.RunError):
            crossings.write_page(page, [self.decoder()])
        with self.assertRaises(crossings.RunError):
            crossings.write_page(self.scratch / "missing.rst", [self.decoder()])

    def test_escape(self):
        self.assertEqual(crossings.escape("a*b|c`d e_ f_g"), "a\\*b\\|c\\`d e\\_ f_g")


class Command(Case):
    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True)

    def test_pass_and_fail(self):
        done = self.run_script(self.path("decoder/ss_1v62_125.log"))
        self.assertEqual(done.returncode, 0, done.stdout)
        self.assertIn("crossings: 1 runs, 0 failed", done.stdout)

        done = self.run_script(self.path("decoder/ss_1v62_125.log"), self.path("sleep/ff_1v98_m40.log"))
        self.assertEqual(done.returncode, 1)
        self.assertIn("sleep ff_1v98_m40 (ff, 1.98 V, -40 C): NOT RUN", done.stdout)
        self.assertIn("crossings: 2 runs, 1 failed", done.stdout)

    def test_page_written_on_failure(self):
        page = self.scratch / "crossings.rst"
        page.write_text(PAGE)
        done = self.run_script("--page", page, self.path("sleep/ff_1v98_m40.log"))
        self.assertEqual(done.returncode, 1)
        self.assertIn("ff_1v98_m40 (ff, 1.98 V, -40 C)", page.read_text())

    def test_bad_page(self):
        done = self.run_script("--page", self.scratch / "missing.rst", self.path("decoder/ss_1v62_125.log"))
        self.assertEqual(done.returncode, 2)

    def test_no_arguments(self):
        self.assertEqual(self.run_script().returncode, 2)


if __name__ == "__main__":
    unittest.main()
