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

# energy figures that model_energy_tb, model_expected_tb and model_turn_tb pass to the model
FIXED_PJ, BIT_PJ, RISE_PJ, FALL_PJ, GROUP_PJ, GROUP_BOTH_PJ, TURN_PJ = 0.5, 0.125, 0.046875, 0.015625, 0.25, 0.375, 0.1875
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


def read_energy(non_probable, rises, falls, single_groups, both_groups, after_write=0):
    return (FIXED_PJ + BIT_PJ * non_probable + RISE_PJ * rises + FALL_PJ * falls + GROUP_PJ * single_groups
            + GROUP_BOTH_PJ * both_groups + TURN_PJ * after_write)


def group_energy(single_groups, both_groups, accesses):
    """Mean energy of the predecoder groups over the accesses, from the groups whose one address
    bit flipped and those whose both bits flipped."""
    return (GROUP_PJ * single_groups + GROUP_BOTH_PJ * both_groups) / accesses


def expected_energy(non_probable, toggling, groups_pj, turning=0.0):
    return FIXED_PJ + BIT_PJ * non_probable + (RISE_PJ + FALL_PJ) / 2 * toggling + groups_pj + TURN_PJ * turning


class AccessTime(unittest.TestCase):
    # 0x1234 is read from address 3 with q at 0 since power-up, by a tt and an ss_1v62_m40 model
    # on the same inputs, then 0xBEEF from address 4 after a write.

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_timing_tb")

    def test_typical(self):
        self.assertAlmostEqual(float(self.figures["typical_access_ns"]), 1.775, delta=1e-3)
        self.assertEqual(self.figures["typical_q_before"], "0000")
        self.assertEqual(self.figures["typical_q_after"], "1234")

    def test_slow(self):
        # sampled 10 ps either side of 2.841 ns, well after the tt access time
        self.assertAlmostEqual(float(self.figures["slow_access_ns"]), 2.841, delta=1e-3)
        self.assertEqual(self.figures["slow_q_before"], "0000")
        self.assertEqual(self.figures["slow_q_after"], "1234")

    def test_q_moves_once_a_read(self):
        self.assertEqual(self.figures["typical_moves"], "1")
        self.assertEqual(self.figures["slow_moves"], "1")

    def test_q_holds_through_a_write(self):
        self.assertEqual(self.figures["typical_q_after_write"], "1234")

    def test_next_read(self):
        self.assertAlmostEqual(float(self.figures["typical_second_access_ns"]), 1.775, delta=1e-3)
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
    # Writes of 0x8081 to address 2 and 0x7F8C to address 5, reads of 2, 5 and 5, then a
    # power-down and a read of 5. Counted by hand, as non-probable bits against 0x8080, q bits
    # raised and lowered, predecoder groups with one and with both address bits flipped, and
    # whether the edge before was a write:
    #   0x8081 from 5 to 2, q from 0, after the write:  1, 3 (0x8081), 0, 1, 1, 1
    #   0x7F8C from 2 to 5:                             10, 9 (0x7F0C), 2 (0x8001), 1, 1, 0
    #   0x7F8C again:                                   10, 0, 0, 0, 0, 0
    #   0x7F8C after power-down, q from 0, every bit:   10, 10 (0x7F8C), 0, 0, 2, 0
    HAND_COUNTS = ((1, 3, 0, 1, 1, 1), (10, 9, 2, 1, 1, 0), (10, 0, 0, 0, 0, 0), (10, 10, 0, 0, 2, 0))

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
    # Words 0x8080, 0x0081, 0x8001 and 0x7F7F written to addresses 0, 1, 5 and 10. Counted by
    # hand: non-probable bits 0, 2, 2 and 16; toggles between neighbours 2 (0x8001),
    # 2 (0x8080) and 14 (0xFF7E); groups with both address bits flipped 2 (the first access
    # after release), 0, 0 and 2, and with one bit flipped 0, 1, 1 and 0.
    NON_PROBABLE = (0 + 2 + 2 + 16) / 4
    TOGGLING = (2 + 2 + 14) / 3
    GROUPS_PJ = group_energy(2, 4, 4)

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_expected_tb")

    def test_known_answer(self):
        self.assertEqual(self.figures["words"], "4")
        expected = expected_energy(self.NON_PROBABLE, self.TOGGLING, self.GROUPS_PJ)
        self.assertAlmostEqual(float(self.figures["expected_pj"]), expected, delta=1e-6)

    def test_too_few_words(self):
        self.assertEqual(self.figures["expected_none_pj"], "nan")
        self.assertEqual(self.figures["expected_one_pj"], "nan")


class Turn(unittest.TestCase):
    # Writes of 0x8080 to 0 and 1, a read of 1 right after them, a write to 0, an idle cycle and a
    # read of 0. The first read raises the two q bits of 0x8080 from reset and changes no group,
    # and the second changes neither q nor a group. Over the five accesses, the first after
    # release counts both groups with both bits flipped, three more flip one bit of one group,
    # and one read of two followed a write.

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_turn_tb")

    def test_read_right_after_a_write(self):
        self.assertAlmostEqual(float(self.figures["after_write_pj"]), read_energy(0, 2, 0, 0, 0, 1), delta=1e-9)

    def test_idle_cycle_between(self):
        self.assertAlmostEqual(float(self.figures["after_idle_pj"]), read_energy(0, 0, 0, 0, 0), delta=1e-9)

    def test_expected_share(self):
        expected = expected_energy(0, 0, group_energy(2, 2, 5), 1 / 2)
        self.assertAlmostEqual(float(self.figures["expected_pj"]), expected, delta=1e-9)

    def test_no_violation(self):
        self.assertEqual(self.figures["violations"], "0")


# the figures that model_code_tb and model_mode_expected_tb add for the modes, and the q bit
# energy of either direction in model_code_tb
DECODE_PJ, FIXED_TRUNCATED_PJ = 0.0078125, 0.375
OUTPUT_PJ = (RISE_PJ + FALL_PJ) / 2


def mode_energy(non_probable, changed_outputs, groups_pj, decoded_bytes, truncated=False):
    fixed = FIXED_TRUNCATED_PJ if truncated else FIXED_PJ
    return fixed + BIT_PJ * non_probable + OUTPUT_PJ * changed_outputs + groups_pj + DECODE_PJ * decoded_bytes


class Coding(unittest.TestCase):
    # In code 1, 0x7D86, 0x8479, 0x7F7F and 0xFFFF are written to addresses 3, 4, 5 and 7 and
    # 3, 4 and 5 are read. Then truncate rises, 0x7D7D is written to 7, and 7 and 5 are read.
    # Counted by hand, as non-probable stored bits against 0x8080 (truncated bits left out), q
    # bits changed, groups with one and with both address bits flipped, and bytes read with MSB 0:
    #   3, stored 0x0286, q from 0 to 0x7D86:         4, 9, 1, 0, 1
    #   4, stored 0x8406, q 0x7D86 to 0x8479:         4, 14, 1, 1, 1
    #   5, stored 0x0000, q 0x8479 to 0x7F7F:         2, 9, 1, 0, 2
    #   7, stored 0x0307, q stays 0x7C78, truncated:  2, 0, 0, 0, 2
    #   5, stored 0x0000, q stays 0x7C78, truncated:  2, 0, 1, 0, 2
    HAND_COUNTS = ((4, 9, 1, 0, 1, False), (4, 14, 1, 1, 1, False), (2, 9, 1, 0, 2, False), (2, 0, 0, 0, 2, True),
                   (2, 0, 1, 0, 2, True))
    READ_WORDS = ("7d86", "8479", "7f7f", "7c78", "7c78")

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_code_tb")

    def test_stored_words(self):
        # each byte with MSB 0 keeps its MSB and stores the other seven bits inverted
        for address, word in ((3, "0286"), (4, "8406"), (5, "0000"), (7, "ffff")):
            with self.subTest(address=address):
                self.assertEqual(self.figures[f"stored{address}"], word)

    def test_words_read_back(self):
        for index, word in enumerate(self.READ_WORDS, 1):
            with self.subTest(read=index):
                self.assertEqual(self.figures[f"read{index}_q"], word)

    def test_truncated_columns_keep_their_bits(self):
        # 0x7D7D codes to 0x0202, and bits 9, 8, 2, 1 and 0 keep the 1s of 0xFFFF
        self.assertEqual(self.figures["stored7_truncated"], "0307")

    def test_truncate_clears_q(self):
        self.assertEqual(self.figures["truncated_q"], "7c78")

    def test_each_read(self):
        for index, counts in enumerate(self.HAND_COUNTS, 1):
            with self.subTest(read=index):
                non_probable, changed_outputs, single, both, decoded, truncated = counts
                self.assertAlmostEqual(float(self.figures[f"read{index}_pj"]),
                                       mode_energy(non_probable, changed_outputs, group_energy(single, both, 1), decoded,
                                                   truncated), delta=1e-9)

    def test_no_violation(self):
        self.assertEqual(self.figures["violations"], "0")


class ModeExpectedEnergy(unittest.TestCase):
    # The words of ExpectedEnergy written to three models, in code 0, code 1 and code 1 with
    # truncation. Counted by hand:
    #   code 1, stored 0x8080, 0x7F81, 0x807E, 0x0000: non-probable 0, 9, 7 and 2, bytes
    #     with MSB 0 0, 1, 1 and 2, toggles of the words read as in code 0
    #   truncated, stored 0x8080, 0x7C80, 0x8078, 0x0000: non-probable 0, 6, 5 and 2, read
    #     0x8080, 0x0080, 0x8000, 0x7C78 with toggles 1, 2 and 10
    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_mode_expected_tb")

    def test_code_zero_as_before(self):
        expected = expected_energy(ExpectedEnergy.NON_PROBABLE, ExpectedEnergy.TOGGLING, ExpectedEnergy.GROUPS_PJ)
        self.assertAlmostEqual(float(self.figures["plain_pj"]), expected, delta=1e-6)

    def test_code_one(self):
        expected = mode_energy(18 / 4, ExpectedEnergy.TOGGLING, ExpectedEnergy.GROUPS_PJ, 4 / 4)
        self.assertAlmostEqual(float(self.figures["coded_pj"]), expected, delta=1e-6)

    def test_truncated(self):
        expected = mode_energy(13 / 4, 13 / 3, ExpectedEnergy.GROUPS_PJ, 4 / 4, truncated=True)
        self.assertAlmostEqual(float(self.figures["truncated_pj"]), expected, delta=1e-6)

    def test_truncation_raised_after_writing(self):
        # The words were stored whole, and the truncated bits are left out of the count: the
        # same figure as the model that truncated them on writing.
        expected = mode_energy(13 / 4, 13 / 3, ExpectedEnergy.GROUPS_PJ, 4 / 4, truncated=True)
        self.assertAlmostEqual(float(self.figures["late_pj"]), expected, delta=1e-6)

    def test_no_violation(self):
        self.assertEqual(self.figures["violations"], "0")


class ModeRule(unittest.TestCase):
    # code and truncate changed with en low at two edges, during a read, with en low at one
    # edge, and with en high for the next read

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.text = simulate("model_mode_rule_tb")

    def test_lawful_changes(self):
        self.assertEqual(self.figures["quiet_violations"], "0")
        self.assertEqual(self.figures["quiet_again_violations"], "0")
        self.assertEqual(self.figures["restored_violations"], "0")
        self.assertEqual(self.figures["restored_q"], "5678")

    def test_change_during_a_read(self):
        self.assertEqual(self.figures["during_read_violations"], "1")
        self.assertEqual(self.figures["during_read_q"], "xxxx")

    def test_change_after_one_quiet_edge(self):
        self.assertEqual(self.figures["one_edge_violations"], "1")

    def test_change_before_a_read(self):
        self.assertEqual(self.figures["en_high_violations"], "1")
        self.assertEqual(self.figures["en_high_q"], "xxxx")

    def test_printed_and_counted(self):
        self.assertEqual(self.text.count("mode change violation on code"), 2)
        self.assertEqual(self.text.count("mode change violation on truncate"), 1)
        self.assertEqual(self.figures["violations"], "3")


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
