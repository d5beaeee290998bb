import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "cells"), str(ROOT / "benches")]
import clock  # noqa: E402
import generate  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests/cases/clock"
GOOD = {"start_errors": 0, "bit_errors": 0, "access_ns": 3.1, "extra_edges": 0, "rbl_droop_pct": 4.0}


class Phases:
    """Stands in for a Runner: a run passes when each phase reaches its own threshold, and
    together only when their sum also reaches period."""

    def __init__(self, high, low, period=0.0):
        self.high, self.low, self.period = high, low, period
        self.results = {}

    def point(self, high, low, held=False):
        high, low = round(high, 3), round(low, 3)
        passed = high >= self.high - 1e-9 and low >= self.low - 1e-9 and high + low >= self.period - 1e-9
        self.results[(high, low, held)] = dict(GOOD, access_ns=high - 0.5, bit_errors=0 if passed else 3)
        return passed

    def points(self, pairs):
        return [self.point(*pair) for pair in pairs]


class AccessLimit(unittest.TestCase):
    def test_binding_row(self):
        self.assertEqual(clock.access_limit(CASES / "limits.toml"), 5.0)

    def test_binding_row_either_order(self):
        rows = (CASES / "limits.toml").read_text().split("\n\n")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "limits.toml"
            path.write_text("\n\n".join(reversed(rows)))
            self.assertEqual(clock.access_limit(path), 5.0)

    def test_no_row(self):
        with self.assertRaises(ValueError):
            clock.access_limit(CASES / "no_access.toml")

    def test_missing_file(self):
        with self.assertRaises(OSError):
            clock.access_limit(CASES / "absent.toml")


class Meets(unittest.TestCase):
    def test_good_run(self):
        self.assertTrue(clock.meets(GOOD, 5.0))

    def test_each_miss(self):
        for name, value in [("start_errors", 1), ("bit_errors", 1), ("extra_edges", 2), ("access_ns", 5.01),
                            ("rbl_droop_pct", 10.5)]:
            with self.subTest(name=name):
                self.assertFalse(clock.meets(dict(GOOD, **{name: value}), 5.0))


class Search(unittest.TestCase):
    def test_shortest_phase(self):
        runner = Phases(2.37, 0.0)
        phase = clock.shortest(runner, lambda phase: (phase, clock.RELAXED_PHASE), *clock.PHASE_RANGE)
        self.assertGreaterEqual(phase, 2.37)
        self.assertLessEqual(phase, 2.37 + clock.RESOLUTION + 1e-9)

    def test_never_passes(self):
        runner = Phases(9.0, 0.0)
        self.assertIsNone(clock.shortest(runner, lambda phase: (phase, clock.RELAXED_PHASE), *clock.PHASE_RANGE))

    def test_phases_not_swapped(self):
        for high, low in [(2.37, 1.52), (1.52, 2.37)]:
            with self.subTest(high=high, low=low):
                figures = clock.search(Phases(high, low))
                self.assertAlmostEqual(figures["high_ns"], high, delta=clock.RESOLUTION + 1e-9)
                self.assertAlmostEqual(figures["low_ns"], low, delta=clock.RESOLUTION + 1e-9)
                self.assertGreaterEqual(figures["high_ns"], high)
                self.assertGreaterEqual(figures["low_ns"], low)

    def test_period_grows_when_shortest_phases_fail_together(self):
        figures = clock.search(Phases(2.0, 1.5, period=3.65))
        self.assertGreaterEqual(figures["period_ns"], 3.65)
        self.assertLess(figures["period_ns"], 3.65 + 2 * clock.RESOLUTION + 1e-9)
        self.assertAlmostEqual(figures["period_ns"], figures["period_high_ns"] + figures["period_low_ns"])


def clock_phases(deck):
    """(high, low) of each clock cycle in a deck, from the ends of the clock's ramps."""
    line = next(line for line in deck.splitlines() if line.startswith("vsource_clk"))
    times = [float(value) for value in re.findall(r"([0-9.]+)n ", line)][1::2]
    rises, falls = times[0::2], times[1::2]
    return [(fall - rise, (rises[index + 1] if index + 1 < len(rises) else None) and rises[index + 1] - fall)
            for index, (rise, fall) in enumerate(zip(rises, falls))]


class ClockedDeck(unittest.TestCase):
    def test_phases(self):
        phases = clock_phases(generate.clocked(2.0, 3.5, ["* preamble"]))
        self.assertGreater(len(phases), 10)
        for high, low in phases[:-1]:
            self.assertAlmostEqual(high, 2.0, places=3)
            self.assertAlmostEqual(low, 3.5, places=3)

    def test_held(self):
        phases = clock_phases(generate.clocked(2.0, 3.5, ["* preamble"], held=True))
        held_high = [index for index, (high, _) in enumerate(phases) if high > 999]
        held_low = [index for index, (_, low) in enumerate(phases) if low and low > 999]
        self.assertEqual(len(held_high), 1)
        self.assertEqual(len(held_low), 1)
        for index, (high, low) in enumerate(phases[:-1]):
            if index not in held_high + held_low:
                self.assertAlmostEqual(high, 2.0, places=3)
                self.assertAlmostEqual(low, 3.5, places=3)


class RunnerPoint(unittest.TestCase):
    def point(self, log):
        text = (CASES / log).read_text()
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(model, "preamble", return_value=["* preamble"]), \
                mock.patch.object(model, "run", return_value=text):
            runner = clock.Runner(Path(folder), "header", "netlist", 5.0)
            return runner.point(2.0, 3.0), runner.results[(2.0, 3.0, False)]

    def test_known_run(self):
        passed, values = self.point("known.log")
        self.assertTrue(passed)
        self.assertEqual(values["access_ns"], 3.12)
        self.assertEqual(values["rbl_droop_pct"], 4.25)

    def test_failed_figures(self):
        passed, values = self.point("garbled.log")
        self.assertFalse(passed)
        self.assertIsNone(values)


if __name__ == "__main__":
    unittest.main()
