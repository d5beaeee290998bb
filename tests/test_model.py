import os
import re
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = os.path.join(ROOT, "tests", "model_tb.sv")

sys.path[:0] = [os.path.join(ROOT, "benches")]
import sequencer  # noqa: E402

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")

# energy figures that model_energy_tb and model_expected_tb pass to the model
FIXED_PJ, BIT_PJ, OUTPUT_PJ, GROUP_PJ = 0.5, 0.125, 0.03125, 0.25
IDLE_PJ = 0.0625


def simulate(top):
    with tempfile.TemporaryDirectory(prefix="model_") as folder:
        text = sequencer.simulate(folder, TESTBENCH, top)
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures, text


def read_energy(non_probable, changed_outputs, changed_groups):
    return FIXED_PJ + BIT_PJ * non_probable + OUTPUT_PJ * changed_outputs + GROUP_PJ * changed_groups


class AccessTime(unittest.TestCase):
    # 0x1234 is read from address 3 with q at 0 since power-up, by a tt and an ss_1v62_m40 model
    # on the same inputs, then 0xBEEF from address 4 after a write.

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_timing_tb")

    def test_typical(self):
        self.assertAlmostEqual(float(self.figures["typical_access_ns"]), 1.781, delta=1e-3)
        self.assertEqual(self.figures["typical_q_before"], "0000")
        self.assertEqual(self.figures["typical_q_after"], "1234")

    def test_slow(self):
        # sampled 10 ps either side of 2.821 ns, well after the tt access time
        self.assertAlmostEqual(float(self.figures["slow_access_ns"]), 2.821, delta=1e-3)
        self.assertEqual(self.figures["slow_q_before"], "0000")
        self.assertEqual(self.figures["slow_q_after"], "1234")

    def test_q_moves_once_a_read(self):
        self.assertEqual(self.figures["typical_moves"], "1")
        self.assertEqual(self.figures["slow_moves"], "1")

    def test_q_holds_through_a_write(self):
        self.assertEqual(self.figures["typical_q_after_write"], "1234")

    def test_next_read(self):
        self.assertAlmostEqual(float(self.figures["typical_second_access_ns"]), 1.781, delta=1e-3)
        self.assertEqual(self.figures["typical_q_second"], "beef")

    def test_no_violation(self):
        self.assertEqual(self.figures["violations"], "0")


class InputWindow(unittest.TestCase):
    # addr of a read moves 0.99 ns and 1.01 ns before the edge, d of a write 0.09 ns and
    # 0.11 ns after it, against a 1.0 ns setup and 0.1 ns hold

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_window_tb")

    def test_setup_inside_window(self):
        self.assertEqual(self.figures["setup_inside_violations"], "1")
        self.assertEqual(self.figures["setup_inside_q"], "xxxx")
        self.assertEqual(self.text.count("setup violation on addr"), 1)

    def test_setup_outside_window(self):
        self.assertEqual(self.figures["setup_outside_violations"], "0")
        self.assertEqual(self.figures["setup_outside_q"], "1111")

    def test_hold_inside_window(self):
        self.assertEqual(self.figures["hold_inside_violations"], "1")
        self.assertEqual(self.figures["hold_inside_word"], "xxxx")
        self.assertEqual(self.text.count("hold violation on d"), 1)

    def test_hold_outside_window(self):
        self.assertEqual(self.figures["hold_outside_violations"], "0")
        self.assertEqual(self.figures["hold_outside_word"], "5555")

    def test_counter(self):
        self.assertEqual(self.figures["violations"], "2")


class PowerDown(unittest.TestCase):
    # 0x1234 is in address 1 and on q when a write of 0xFFFF to it is presented with pd high

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_power_down_tb")

    def test_q_falls_at_the_entry_edge(self):
        self.assertEqual(self.figures["entry_q_before"], "1234")
        self.assertEqual(self.figures["entry_q_after"], "0000")
        self.assertEqual(self.figures["entry_ready_after"], "0")

    def test_q_low_while_waking(self):
        self.assertEqual(self.figures["waking_q"], "0000")
        self.assertEqual(self.figures["waking_ready"], "0")

    def test_write_at_the_entry_edge_ignored(self):
        self.assertEqual(self.figures["released_q"], "1234")

    def test_read_at_the_entry_edge_ignored(self):
        self.assertEqual(self.figures["entry_read_q"], "0000")

    def test_reset(self):
        self.assertEqual(self.figures["before_reset_q"], "1234")
        self.assertEqual(self.figures["reset_q"], "0000")
        self.assertEqual(self.figures["reset_ready"], "0")

    def test_no_violation(self):
        self.assertEqual(self.figures["violations"], "0")


class ReadEnergy(unittest.TestCase):
    # Writes of 0x8081 to address 2 and 0x7F8C to address 6, reads of 2, 6 and 6, then a
    # power-down and a read of 6. Counted by hand, as non-probable bits against 0x8080, q bits
    # changed and predecoder groups changed:
    #   0x8081 from 6 to 2, q from 0:            1, 3 (0x8081), 1
    #   0x7F8C from 2 to 6:                      10, 11 (0x8081 ^ 0x7F8C = 0xFF0D), 1
    #   0x7F8C again:                            10, 0, 0
    #   0x7F8C after power-down, q from 0:       10, 10 (0x7F8C), 2
    HAND_COUNTS = ((1, 3, 1), (10, 11, 1), (10, 0, 0), (10, 10, 2))

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_energy_tb")

    def test_each_read(self):
        for index, counts in enumerate(self.HAND_COUNTS, 1):
            with self.subTest(read=index):
                self.assertAlmostEqual(float(self.figures[f"read{index}_pj"]), read_energy(*counts), delta=1e-6)

    def test_total(self):
        self.assertEqual(self.figures["reads"], "4")
        total = sum(read_energy(*counts) for counts in self.HAND_COUNTS)
        self.assertAlmostEqual(float(self.figures["total_pj"]), total, delta=1e-6)

    def test_idle_cycles(self):
        # Awake edges with en low: the edge after ready rises, both times, and the edge after
        # each of the four reads. The edges of power-down and of the wake count are not idle.
        self.assertEqual(self.figures["idle_cycles"], "6")
        self.assertAlmostEqual(float(self.figures["idle_total_pj"]), 6 * IDLE_PJ, delta=1e-9)

    def test_uncharacterised_corner(self):
        self.assertEqual(self.figures["slow_read_pj"], "nan")
        self.assertEqual(self.figures["slow_idle_pj"], "nan")
        self.assertEqual(self.text.count("read energy is not characterised at corner ss_1v62_m40"), 1)

    def test_no_violation(self):
        self.assertEqual(self.figures["violations"], "0")


class ExpectedEnergy(unittest.TestCase):
    # Words 0x8080, 0x0081, 0x8001 and 0x7F7F written to addresses 0, 1, 5 and 15. Counted by
    # hand: non-probable bits 0, 2, 2 and 16; toggles between neighbours 2 (0x8001),
    # 2 (0x8080) and 14 (0xFF7E); changed groups 2 (the first access after release), 1, 1 and 2.
    NON_PROBABLE = (0 + 2 + 2 + 16) / 4
    TOGGLING = (2 + 2 + 14) / 3
    GROUPS = (2 + 1 + 1 + 2) / 4

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_expected_tb")

    def test_known_answer(self):
        self.assertEqual(self.figures["words"], "4")
        expected = read_energy(self.NON_PROBABLE, self.TOGGLING, self.GROUPS)
        self.assertAlmostEqual(float(self.figures["expected_pj"]), expected, delta=1e-6)

    def test_too_few_words(self):
        self.assertEqual(self.figures["expected_none_pj"], "nan")
        self.assertEqual(self.figures["expected_one_pj"], "nan")


class MissingSource(unittest.TestCase):
    def test_missing_testbench(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(sequencer.BenchError):
                sequencer.simulate(folder, os.path.join(ROOT, "tests", "nokit_tb.sv"), "nokit_tb")

    def test_missing_model(self):
        with mock.patch.object(sequencer, "MODEL_SOURCES", ("model/nokit_model.sv", "rtl/bit_statistics.sv")):
            with self.assertRaises(sequencer.BenchError):
                sequencer.model_arguments()

    def test_missing_kit(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": os.path.join(ROOT, "nokit")}):
            with self.assertRaises(sequencer.BenchError):
                sequencer.model_arguments()


if __name__ == "__main__":
    unittest.main()
