import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "cells"), str(ROOT / "benches")]
import generate  # noqa: E402
from generate import PERIOD, idle, read, write  # noqa: E402

VOLTS = 1.8


def source(name, points):
    return f"v{name} {name} 0 " + generate.piecewise(points)


def q_sources(times, moves):
    """moves: {bit: [(time, level), ...]} on top of q = 0."""
    return [source(f"q{bit}", [(0.0, 0), *moves.get(bit, [])]) for bit in range(generate.BITS)]


def simulate(lines, stop, measures, printed):
    deck = ["measure test", f".param vdd={VOLTS}", f"vbench bench 0 {VOLTS}", *lines, ".control",
            f"tran 20p {generate.ns(stop)} 0 0.2n", "meas tran level find v(bench) at=1n", "let half = level/2",
            *measures, "print " + " ".join(printed), ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, "deck.sp")
        path.write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=folder)
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout):
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return values, done.stdout


class ReadChecks(unittest.TestCase):
    def run_reads(self, cycles, moves):
        times = generate.edges(cycles)
        lines = [source("clk", generate.clock_points(cycles, times)), *q_sources(times, moves)]
        measures = generate.read_checks(cycles, times)
        return simulate(lines, times[-1] + PERIOD, measures, ["bit_errors", "access_ns", "extra_edges"]), times

    def test_known_access(self):
        cycles = [idle(), read(0, 0x0009), idle()]
        times = generate.edges(cycles)
        (values, _), _ = self.run_reads(cycles, {0: [(times[1] + 1.25, 1)], 3: [(times[1] + 2.45, 1)]})
        # each ramp ends at its time, so the 50% crossing is half an edge earlier
        self.assertAlmostEqual(values["access_ns"], 2.45 - generate.EDGE / 2, delta=0.02)
        self.assertEqual(values["bit_errors"], 0)
        self.assertEqual(values["extra_edges"], 0)

    def test_worst_in_either_order(self):
        for slow_first in (True, False):
            with self.subTest(slow_first=slow_first):
                cycles = [idle(), read(0, 0x0001), read(0, 0x0000), idle()]
                times = generate.edges(cycles)
                first, second = (3.0, 1.0) if slow_first else (1.0, 3.0)
                (values, _), _ = self.run_reads(cycles, {0: [(times[1] + first, 1), (times[2] + second, 0)]})
                self.assertAlmostEqual(values["access_ns"], 3.0 - generate.EDGE / 2, delta=0.02)

    def test_wrong_bit_and_double_edge(self):
        cycles = [idle(), read(0, 0x0003), idle()]
        times = generate.edges(cycles)
        edge = times[1]
        # bit 1 never rises, bit 2 glitches, bit 0 rises, falls and rises again
        moves = {0: [(edge + 1.0, 1), (edge + 2.0, 0), (edge + 3.0, 1)], 2: [(edge + 1.0, 1), (edge + 1.5, 0)]}
        (values, text), _ = self.run_reads(cycles, moves)
        self.assertEqual(values["extra_edges"], 2)
        self.assertIn("failed", text)

    def test_q_that_never_moves_leaves_no_access(self):
        cycles = [idle(), read(0, 0x0001), idle()]
        (values, text), _ = self.run_reads(cycles, {})
        self.assertIn("first1_0", text)
        self.assertRegex(text, r"first1_0.*failed|failed.*first1_0|Error")


def cycle_current(times, per_cycle):
    """A load current that holds per_cycle[c] from 1 ns before edge c to 1 ns before edge c + 1."""
    corners, before = [(0.0, 0)], 0
    for index, level in enumerate(per_cycle):
        corners += [(times[index] - 1.01, before), (times[index] - 1, level)]
        before = level
    return "iload feed 0 pwl(" + " ".join(f"{generate.ns(time)} {level}" for time, level in corners) + ")"


class Energy(unittest.TestCase):
    middle = [2, 5, 8, 11, 14]
    idle_cycle = 17
    active = 19
    writes = [19, 21, 23, 25]

    def run_energy(self, read_currents, idle_current=0.5e-3, write_currents=(3e-3, 3e-3, 3e-3, 3e-3)):
        cycles = [idle()] * 30
        times = generate.edges(cycles)
        # 10 mA in every cycle that must stay out of a measured window, 2 mA in the active reads
        per_cycle = [10e-3] * 30
        for index, level in zip(self.middle, read_currents):
            per_cycle[index] = level
        per_cycle[self.active:self.active + 8] = [2e-3] * 8
        for index, level in zip(self.writes, write_currents):
            per_cycle[index] = level
        per_cycle[self.idle_cycle] = idle_current
        lines = ["vfeed feed 0 1.8", cycle_current(times, per_cycle)]
        printed = ["read_ratio", "active_mw", "probable_pj", "bit_pj", "idle_pj", "write_pj",
                   *(f"read_k{k}_pj" for k in generate.FLIPPED_BITS)]
        measures = generate.energy_measures(times, self.middle, self.active, self.idle_cycle, self.writes)
        values, _ = simulate(lines, times[-1] + PERIOD, measures, printed)
        return values

    def pj(self, amperes):
        return amperes * VOLTS * PERIOD * 1e-9 * 1e12

    def test_known_read_energies_and_power(self):
        values = self.run_energy([1e-3, 1.5e-3, 2e-3, 2.5e-3, 4e-3])
        for k, level in zip(generate.FLIPPED_BITS, [1e-3, 1.5e-3, 2e-3, 2.5e-3, 4e-3]):
            expected = self.pj(level)
            # the 10 ps ramp into the next cycle's 10 mA lies inside the window
            self.assertAlmostEqual(values[f"read_k{k}_pj"], expected, delta=0.01 * expected)
        self.assertAlmostEqual(values["probable_pj"], self.pj(1e-3), delta=0.01 * self.pj(1e-3))
        self.assertAlmostEqual(values["read_ratio"], 0.25, delta=0.01)
        # four writes at 3 mA and four reads at 2 mA
        self.assertAlmostEqual(values["active_mw"], 2.5e-3 * VOLTS * 1e3, delta=0.05)

    def test_known_slope_idle_and_write(self):
        # 1 mA plus 0.1 mA for each non-probable bit
        values = self.run_energy([1e-3 + 0.1e-3 * k for k in generate.FLIPPED_BITS], idle_current=0.25e-3,
                                 write_currents=(2e-3, 4e-3, 2e-3, 4e-3))
        self.assertAlmostEqual(values["bit_pj"], self.pj(0.1e-3), delta=0.02 * self.pj(0.1e-3))
        self.assertAlmostEqual(values["idle_pj"], self.pj(0.25e-3), delta=0.02 * self.pj(0.25e-3))
        self.assertAlmostEqual(values["write_pj"], self.pj(3e-3), delta=0.01 * self.pj(3e-3))

    def test_falling_energy_gives_negative_slope(self):
        values = self.run_energy([2.6e-3 - 0.1e-3 * k for k in generate.FLIPPED_BITS])
        self.assertAlmostEqual(values["bit_pj"], -self.pj(0.1e-3), delta=0.02 * self.pj(0.1e-3))

    def test_ratio_is_probable_over_complement(self):
        values = self.run_energy([4e-3, 1.5e-3, 2e-3, 2.5e-3, 1e-3])
        self.assertAlmostEqual(values["read_ratio"], 4.0, delta=0.1)

    def test_energy_bench_measures_idle_between_idle_cycles(self):
        text = generate.energy()
        self.assertIn("print read_ratio active_mw probable_pj bit_pj idle_pj write_pj", text)

    def test_words_flip_bits_of_both_bytes(self):
        self.assertEqual(generate.energy_words(), [0x8080, 0x8383, 0x8F8F, 0xBFBF, 0x7F7F])
        types = {bit: int(bit in (7, 15)) for bit in range(16)}
        for k, word in zip(generate.FLIPPED_BITS, generate.energy_words()):
            self.assertEqual(sum(generate.storage_value(types, word, bit) for bit in range(16)), k)


class Decode(unittest.TestCase):
    def run_decode(self, decoded, plain, supply="vfeed"):
        cycles = [idle()] * 8
        times = generate.edges(cycles)
        per_cycle = [10e-3] * 8
        per_cycle[2], per_cycle[5] = decoded, plain
        lines = [f"{supply} feed 0 1.8", cycle_current(times, per_cycle)]
        measures = generate.decode_measures(times, 2, 5)
        return simulate(lines, times[-1] + PERIOD, measures, ["decode_pj", "read_decoded_pj", "read_plain_pj"])

    def pj(self, amperes):
        return amperes * VOLTS * PERIOD * 1e-9 * 1e12

    def test_known_energy_of_one_byte(self):
        values, _ = self.run_decode(1.4e-3, 1.0e-3)
        self.assertAlmostEqual(values["read_decoded_pj"], self.pj(1.4e-3), delta=0.01 * self.pj(1.4e-3))
        # two bytes decoded in the one read
        self.assertAlmostEqual(values["decode_pj"], self.pj(0.2e-3), delta=0.05 * self.pj(0.2e-3))

    def test_cheaper_decoded_read_gives_negative(self):
        values, _ = self.run_decode(1.0e-3, 1.4e-3)
        self.assertAlmostEqual(values["decode_pj"], -self.pj(0.2e-3), delta=0.05 * self.pj(0.2e-3))

    def test_missing_supply_gives_no_figure(self):
        values, _ = self.run_decode(1.4e-3, 1.0e-3, supply="vother")
        self.assertNotIsInstance(values.get("decode_pj"), float)


class ChargeWindow(unittest.TestCase):
    # a 0.1 ns pulse of a different current 1.1 ns before each edge, in mA
    pulses = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]

    def charges(self, before):
        cycles = [idle()] * len(self.pulses)
        times = generate.edges(cycles)
        corners = [(0.0, 0.0)]
        for time, level in zip(times, self.pulses):
            corners += [(time - 1.15, 0.0), (time - 1.14, level * 1e-3), (time - 1.06, level * 1e-3), (time - 1.05, 0.0)]
        lines = ["vfeed feed 0 1.8", "iload feed 0 pwl(" + " ".join(f"{generate.ns(time)} {level}" for time, level in corners) + ")"]
        measures = [generate.charge_measure(f"charge{index}", "vfeed", times, index, before=before) for index in (2, 3)]
        values, _ = simulate(lines, times[-1] + PERIOD, measures, ["charge2", "charge3"])
        return [values[f"charge{index}"] for index in (2, 3)]

    def test_pulse_before_the_edge_is_charged_to_its_own_cycle(self):
        # each pulse carries its current for 0.09 ns, and the charge drawn from vfeed is negative
        for index, charge in zip((2, 3), self.charges(1.2)):
            self.assertAlmostEqual(-charge, self.pulses[index] * 1e-3 * 0.09e-9, delta=0.05 * self.pulses[index] * 1e-3 * 0.09e-9)

    def test_default_window_charges_it_to_the_cycle_before(self):
        for index, charge in zip((2, 3), self.charges(1.0)):
            self.assertAlmostEqual(-charge, self.pulses[index + 1] * 1e-3 * 0.09e-9, delta=0.05 * self.pulses[index + 1] * 1e-3 * 0.09e-9)


class Rbl(unittest.TestCase):
    def run_rbl(self, pulses, missing=()):
        lines = []
        for bit in (9, 8, 2, 1, 0):
            if bit in missing:
                continue
            time, level = pulses.get(bit, (20.0, 0.001))
            lines.append(f"vrbl{bit} {generate.RBL_NODE.format(bit=bit)} 0 pwl(0 0 {time - 1}n 0 {time}n {level} {time + 1}n 0)")
        measures = ["let start_errors = 0", *generate.rbl_measures(5.0, 35.0)]
        return simulate(lines, 40.0, measures, [])[0]

    def test_highest_rbl_in_either_order(self):
        for first, second in ((0.03, 0.08), (0.08, 0.03)):
            with self.subTest(first=first):
                values = self.run_rbl({9: (12.0, first), 0: (25.0, second)})
                self.assertAlmostEqual(values["rbl_mv"], 80, delta=1)

    def test_dip_below_vss_counts(self):
        values = self.run_rbl({2: (15.0, -0.06), 8: (18.0, 0.02)})
        self.assertAlmostEqual(values["rbl_mv"], 60, delta=1)

    def test_rise_outside_the_window_is_not_counted(self):
        values = self.run_rbl({1: (38.0, 0.5), 8: (18.0, 0.02)})
        self.assertAlmostEqual(values["rbl_mv"], 20, delta=1)

    def test_missing_column_fails(self):
        values = self.run_rbl({9: (12.0, 0.03)}, missing=(8,))
        self.assertEqual(values["rbl_mv"], "failed")


class StartCheck(unittest.TestCase):
    def run_start(self, lost):
        types = {bit: int(bit in (7, 15)) for bit in range(16)}
        words = [0x8080 if row % 2 else 0x7F7F for row in range(16)]
        lines = []
        for row in range(16):
            for bit in range(16):
                level = generate.storage_value(types, words[row], bit)
                if (row, bit) in lost:
                    level ^= 1
                lines.append(f"vcell{row}_{bit} {generate.storage_node(row, bit)} 0 {VOLTS * level}")
        measures = [*generate.storage_errors(types, words, 2.0, "start_errors"), "let figure = 7",
                    *generate.report(["figure"])]
        return simulate(lines, 5.0, measures, [])

    def test_held_contents_report_figures(self):
        values, _ = self.run_start(())
        self.assertEqual(values["start_errors"], 0)
        self.assertEqual(values["figure"], 7)

    def test_lost_bit_fails_the_figures(self):
        values, _ = self.run_start(((3, 0), (12, 15)))
        self.assertEqual(values["start_errors"], 2)
        self.assertEqual(values["figure"], "failed")

    def test_cells_given_are_counted_alone(self):
        types = {bit: int(bit in (7, 15)) for bit in range(16)}
        words = [0x8080] * 16
        lines = [f"vcell{row}_{bit} {generate.storage_node(row, bit)} 0 {VOLTS * (bit == 2 and row in (4, 6))}"
                 for row in range(16) for bit in range(16)]
        cells = [(4, bit) for bit in (9, 8, 2, 1, 0)]
        values, _ = simulate(lines, 5.0, generate.storage_errors(types, words, 2.0, "kept", cells), ["kept"])
        self.assertEqual(values["kept"], 1)

    def test_node_that_cannot_be_measured_counts(self):
        types = {bit: int(bit in (7, 15)) for bit in range(16)}
        words = [0x8080] * 16
        lines = [f"vcell{row}_{bit} {generate.storage_node(row, bit)} 0 0" for row in range(16) for bit in range(16)
                 if (row, bit) != (4, 9)]
        cells = [(4, bit) for bit in (9, 8, 2, 1, 0)]
        values, _ = simulate(lines, 5.0, generate.storage_errors(types, words, 2.0, "kept", cells), ["kept"])
        self.assertEqual(values["kept"], 1)


class Floor(unittest.TestCase):
    def run_floor(self, dips):
        lines = []
        for index, node in enumerate(generate.FLOATING_NODES):
            time, depth = dips.get(node, (5.0, 0.0))
            lines.append(f"vnode{index} {node} 0 pwl(0 0 {time - 1}n 0 {time}n {depth} {time + 1}n 0)")
        return simulate(lines, 40.0, generate.floor_measures(10.0, 30.0), ["floor_mv"])[0]

    def test_lowest_node_in_either_order(self):
        for first, second in ((-0.05, -0.3), (-0.3, -0.05)):
            with self.subTest(first=first):
                values = self.run_floor({"xdut.pchb": (15.0, first), "xdut.sn9": (25.0, second)})
                self.assertAlmostEqual(values["floor_mv"], -300, delta=2)

    def test_dip_outside_power_down_is_not_counted(self):
        values = self.run_floor({"xdut.sample": (35.0, -0.5), "xdut.read_pulse": (20.0, -0.02)})
        self.assertAlmostEqual(values["floor_mv"], -20, delta=2)


class Wake(unittest.TestCase):
    word = 0x0005

    def run_wake(self, raise_early=False, settle=2.0):
        cycles = [idle(), idle(), idle(), idle(pd=1), idle(pd=1), idle(), read(0, self.word), idle()]
        times = generate.edges(cycles)
        entry, release, first_read = times[3], times[5], times[6]
        moves = {0: [(first_read + 1.0, 1)], 2: [(first_read + settle, 1)]}
        if raise_early:
            moves[4] = [(entry + 20.0, 1), (entry + 21.0, 0)]
        lines = [source("clk", generate.clock_points(cycles, times)), *q_sources(times, moves),
                 source("pd", [(0.0, 0), (entry - 1, 1), (release - 1, 0)])]
        measures = ["let bit_errors = 0", "let start_errors = 0", *generate.wake_measures(entry, release, first_read, self.word)]
        values, text = simulate(lines, times[-1] + PERIOD, measures, ["q_raised"])
        return values, text, release, first_read

    def test_known_wake(self):
        values, _, release, first_read = self.run_wake()
        expected = first_read + 2.0 - generate.EDGE / 2 - (release - 1 - generate.EDGE / 2)
        self.assertAlmostEqual(values["wake_ns"], expected, delta=0.02)

    def test_q_raised_in_power_down_leaves_no_wake_time(self):
        values, _, _, _ = self.run_wake(raise_early=True)
        self.assertEqual(values["q_raised"], 1)
        self.assertEqual(values["wake_ns"], "failed")


class Dip(unittest.TestCase):
    release, end = 30.0, 50.0

    def run_dip(self, points, start_errors=0):
        lines = ["vvdd vdd 0 pwl(" + " ".join(f"{time}n {level}" for time, level in points) + ")"] if points else []
        measures = [f"let start_errors = {start_errors}", *generate.dip_measures(self.release, self.end)]
        return simulate(lines, 60.0, measures, [])

    def test_known_dip_against_vdd_before_release(self):
        # vdd sits 50 mV under the bench level, so a dip taken against the level would read 7.6%
        values, _ = self.run_dip([(0, 1.75), (35, 1.75), (36, 1.6625), (37, 1.75)])
        self.assertAlmostEqual(values["vdd_dip_pct"], 5.0, delta=0.05)

    def test_dip_outside_wake_is_not_counted(self):
        points = [(0, 1.8), (20, 1.8), (21, 1.5), (22, 1.8), (40, 1.8), (41, 1.71), (42, 1.8),
                  (54, 1.8), (55, 1.4), (56, 1.8)]
        values, _ = self.run_dip(points)
        self.assertAlmostEqual(values["vdd_dip_pct"], 5.0, delta=0.05)

    def test_vdd_down_before_release_fails(self):
        values, _ = self.run_dip([(0, 0.0), (35, 0.0), (36, 1.8)])
        self.assertEqual(values["vdd_dip_pct"], "failed")

    def test_lost_start_fails(self):
        values, _ = self.run_dip([(0, 1.8), (60, 1.8)], start_errors=3)
        self.assertEqual(values["vdd_dip_pct"], "failed")

    def test_missing_vdd_gives_no_figure(self):
        values, text = self.run_dip([])
        self.assertIn("vdd_before find v(vdd) at=29.5000n failed", text)
        self.assertEqual(values["vdd_dip_pct"], "failed")


class StepGuide(unittest.TestCase):
    def test_breakpoints_hold_the_step_inside_windows_only(self):
        guide = generate.step_guide([(10.0, 20.0), (30.0, 32.0)], 0.1)
        deck = ["step guide test", *guide, "vramp ramp 0 pwl(0 0 40n 1.8)", "rramp ramp 0 1k", ".control",
                "tran 20p 40n 0 1n", "wrdata steps.txt v(ramp)", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "deck.sp").write_text("\n".join(deck) + "\n")
            subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, timeout=60, cwd=folder)
            times = [float(line.split()[0]) * 1e9 for line in Path(folder, "steps.txt").read_text().splitlines()]
        inside = [later - earlier for earlier, later in zip(times, times[1:]) if 10 <= earlier < 20 or 30 <= earlier < 32]
        outside = [later - earlier for earlier, later in zip(times, times[1:]) if 21 <= earlier < 29]
        self.assertGreater(len(inside), 110)
        self.assertLessEqual(max(inside), 0.1001)
        self.assertGreater(max(outside), 0.5)

    def test_windows_out_of_order_fail(self):
        for windows in ([(20.0, 10.0)], [(10.0, 20.0), (15.0, 25.0)], [(0.0, 5.0)]):
            with self.subTest(windows=windows), self.assertRaises(ValueError):
                generate.step_guide(windows, 0.1)

    def test_sleep_deck_guides_and_measures_the_wake(self):
        # power-down entry at 35 ns, release at 1045 ns, the first read's cycle from 1055 ns
        text = generate.sleep()
        self.assertIn("vdd_lowest min v(vdd) from=1045.0000n to=1065.0000n", text)
        guide = next(line for line in text.splitlines() if line.startswith("vstep_guide"))
        for time in ("35.0000n", "64.9000n", "1044.0000n", "1047.3000n", "1065.0000n"):
            self.assertIn(f" {time} ", guide)
        self.assertNotIn(" 1043.9000n ", guide)


class Retention(unittest.TestCase):
    def test_counts_each_storage_node(self):
        types = {bit: int(bit in (7, 15)) for bit in range(16)}
        expected = [0x8080] * 16
        lines = []
        for row in range(16):
            for bit in range(16):
                level = generate.storage_value(types, expected[row], bit)
                # three cells lost their bit
                if (row, bit) in ((0, 0), (5, 7), (15, 15)):
                    level ^= 1
                lines.append(f"vcell{row}_{bit} {generate.storage_node(row, bit)} 0 {VOLTS * level}")
        values, _ = simulate(lines, 5.0, generate.retention_measures(types, expected, 4.0), ["bits_retained"])
        self.assertEqual(values["bits_retained"], 253)


if __name__ == "__main__":
    unittest.main()
