import re
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "cells"), str(ROOT / "benches")]
import model  # noqa: E402
import top_netlist  # noqa: E402

TYPES = top_netlist.column_types(top_netlist.netlist())
NAMES = model.supply_names(top_netlist.netlist())

# energies that a block run would give for known parameters, in pJ
PERIPHERY = {"control": 0.5, "decoder": 0.2, "sequencer": 0.05, "truncation": 0.004}
SLICE = {"column": 0.01, "write": 0.002, "output": 0.003}
BIT, RISE, FALL, GROUP, GROUP_BOTH, TURN = 0.15, 0.025, 0.0125, 0.03, 0.045, 0.2
IDLE = {"control": 0.07, "decoder": 0.001, "sequencer": 0.04, "truncation": 0.0005}


def block_values(bit=BIT, rise=RISE, fall=FALL, group=GROUP, group_both=GROUP_BOTH, turn=TURN, names=NAMES):
    """Block energies of the measured reads, each as (word read, q before, groups with one address
    bit flipped, groups with both flipped, after a write)."""
    block, lowered, raised = model.BLOCK_WORD, model.LOWERED_WORD, model.RAISED_WORD
    words = {"steady": (block, block, 0, 0, 0), "address": (block, block, 2, 0, 0), "flipped": (block, block, 0, 2, 0),
             "lowered": (lowered, block, 2, 0, 0), "lowered_steady": (lowered, lowered, 0, 0, 0),
             "raised": (raised, lowered, 2, 0, 0), "raised_steady": (raised, raised, 0, 0, 0),
             "turn": (raised, raised, 0, 0, 1), "settled": (raised, raised, 0, 0, 0)}
    values = {f"idle_{name}_pj": energy for name, energy in IDLE.items()}
    values |= {f"idle_{name}_pj": 0.0001 for name in names if model.bit_of(name) is not None}
    for read, (word, before, single, both, after_write) in words.items():
        for name, energy in PERIPHERY.items():
            extra = group * single + group_both * both + turn * after_write
            values[f"{read}_{name}_pj"] = energy + (extra if name == "control" else 0)
        for name in names:
            index = model.bit_of(name)
            if index is None:
                continue
            kind = name.rstrip("0123456789")
            discharges = (word >> index & 1) != TYPES[index]
            rises = word >> index & 1 and not before >> index & 1
            falls = before >> index & 1 and not word >> index & 1
            values[f"{read}_{name}_pj"] = SLICE.get(kind, 0.0) + (bit * discharges if kind == "column" else 0) + \
                ((rise * rises + fall * falls) if kind == "output" else 0)
    return values


def with_modes(values, decode, truncated_extra):
    """Block values with the code-1 and truncated steady reads: the code-0 steady read with extra
    pJ on control."""
    values = dict(values)
    steady = {key: value for key, value in values.items() if key.startswith("steady_")}
    for read, extra in (("code", decode), ("truncated", truncated_extra)):
        values |= {key.replace("steady_", f"{read}_", 1): value for key, value in steady.items()}
        values[f"{read}_control_pj"] += extra
    return values


class Parameters(unittest.TestCase):
    def test_known_parameters_come_back(self):
        found = model.parameters(block_values(), TYPES, NAMES)
        fixed = sum(PERIPHERY.values()) + 16 * sum(SLICE.values())
        self.assertAlmostEqual(found["fixed_pj"], fixed, places=9)
        self.assertAlmostEqual(found["bit_pj"], BIT, places=9)
        self.assertAlmostEqual(found["rise_pj"], RISE, places=9)
        self.assertAlmostEqual(found["fall_pj"], FALL, places=9)
        self.assertAlmostEqual(found["group_pj"], GROUP, places=9)
        self.assertAlmostEqual(found["group_both_pj"], GROUP_BOTH, places=9)
        self.assertAlmostEqual(found["turn_pj"], TURN, places=9)
        per_bit = sum(model.bit_of(name) is not None for name in NAMES)
        self.assertAlmostEqual(found["idle_pj"], sum(IDLE.values()) + per_bit * 0.0001, places=9)

    def test_each_term_moves_alone(self):
        doubled = model.parameters(block_values(bit=2 * BIT), TYPES, NAMES)
        self.assertAlmostEqual(doubled["bit_pj"], 2 * BIT, places=9)
        self.assertAlmostEqual(doubled["rise_pj"], RISE, places=9)
        self.assertAlmostEqual(doubled["fall_pj"], FALL, places=9)
        self.assertAlmostEqual(doubled["group_pj"], GROUP, places=9)
        self.assertAlmostEqual(doubled["group_both_pj"], GROUP_BOTH, places=9)
        self.assertAlmostEqual(doubled["turn_pj"], TURN, places=9)

    def test_one_and_both_bits_in_both_orders(self):
        for group, group_both in ((0.03, 0.05), (0.05, 0.03)):
            with self.subTest(group=group, group_both=group_both):
                found = model.parameters(block_values(group=group, group_both=group_both), TYPES, NAMES)
                self.assertAlmostEqual(found["group_pj"], group, places=9)
                self.assertAlmostEqual(found["group_both_pj"], group_both, places=9)
                self.assertAlmostEqual(found["rise_pj"], RISE, places=9)
                self.assertAlmostEqual(found["fall_pj"], FALL, places=9)

    def test_rise_and_fall_in_both_orders(self):
        for rise, fall in ((0.04, 0.01), (0.01, 0.04)):
            with self.subTest(rise=rise, fall=fall):
                found = model.parameters(block_values(rise=rise, fall=fall), TYPES, NAMES)
                self.assertAlmostEqual(found["rise_pj"], rise, places=9)
                self.assertAlmostEqual(found["fall_pj"], fall, places=9)

    def test_turn_is_not_a_group_change(self):
        found = model.parameters(block_values(turn=0.0, group=0.1), TYPES, NAMES)
        self.assertAlmostEqual(found["turn_pj"], 0.0, places=9)
        self.assertAlmostEqual(found["group_pj"], 0.1, places=9)

    def test_missing_supply_fails(self):
        values = block_values()
        del values["raised_output3_pj"]
        with self.assertRaises(KeyError):
            model.parameters(values, TYPES, NAMES)

    def test_decode_blocks_join_their_bits(self):
        # per-bit decoding on bits 14 to 8 and 6 to 0, each on a supply of its own
        names = NAMES + [f"decode{bit}" for bit in range(16) if bit not in (15, 7)]
        found = model.parameters(block_values(names=names), TYPES, names)
        self.assertAlmostEqual(found["bit_pj"], BIT, places=9)

    def test_bit_without_a_block_fails(self):
        with self.assertRaises(model.BenchError):
            model.bit_slice(block_values(), "steady", 3, [name for name in NAMES if model.bit_of(name) != 3])


class ModeParameters(unittest.TestCase):
    # BLOCK_WORD 0x0F8F has one byte with MSB 0, and four discharging bits outside the truncated
    # ones (15, 11, 10 and 3) of its nine
    DECODE, SAVED = 0.09, 0.3

    def found(self, decode=DECODE, saved=SAVED):
        plain = block_values()
        found = model.parameters(plain, TYPES, NAMES)
        values = with_modes(plain, decode, decode - saved - BIT * (9 - 4))
        return model.mode_parameters(values, found, TYPES, NAMES), found["fixed_pj"]

    def test_known_answer(self):
        modes, fixed = self.found()
        self.assertAlmostEqual(modes["decode_pj"], self.DECODE, places=9)
        self.assertAlmostEqual(modes["fixed_truncated_pj"], fixed - self.SAVED, places=9)

    def test_decoding_scales(self):
        modes, _ = self.found(decode=2 * self.DECODE)
        self.assertAlmostEqual(modes["decode_pj"], 2 * self.DECODE, places=9)

    def test_cheaper_coded_read_gives_negative_decoding(self):
        modes, _ = self.found(decode=-self.DECODE)
        self.assertAlmostEqual(modes["decode_pj"], -self.DECODE, places=9)

    def test_missing_supply_fails(self):
        plain = block_values()
        found = model.parameters(plain, TYPES, NAMES)
        values = with_modes(plain, 0.1, 0.0)
        del values["code_column4_pj"]
        with self.assertRaises(KeyError):
            model.mode_parameters(values, found, TYPES, NAMES)


class Coding(unittest.TestCase):
    def test_known_words(self):
        for word, stored in ((0x7D86, 0x0286), (0x8479, 0x8406), (0x7F7F, 0x0000), (0x8080, 0x8080), (0x0081, 0x7F81)):
            with self.subTest(word=hex(word)):
                self.assertEqual(model.coded(word), stored)
                self.assertEqual(model.coded(word, 0), word)

    def test_lossless(self):
        self.assertEqual([model.coded(model.coded(word)) for word in range(1 << 16)], list(range(1 << 16)))

    def test_truncated_read(self):
        # the case of 0x7D7D written with truncation over 0xFFFF: stored 0x0307, read 0x7C78
        self.assertEqual(model.read_word(0x0307, 1, 1), 0x7C78)
        self.assertEqual(model.read_word(0x0307, 0, 1), 0x0000)
        self.assertEqual(model.read_word(0x0000, 1, 0), 0x7F7F)
        self.assertEqual(model.read_word(0x0000, 1, 1), 0x7C78)

    def test_decoded_bytes(self):
        self.assertEqual([model.decoded_bytes(word) for word in (0x8080, 0x0F8F, 0x8F0F, 0x0000)], [0, 1, 1, 2])
        self.assertEqual(model.decoded_bytes(0x0000, 0), 0)

    def test_block_run_reads_in_each_mode(self):
        cycles, switches = model.block_cycles()
        self.assertEqual(switches, [(15, "code", 1), (20, "truncate", 1)])
        for read, word in (("code", 0x708F), ("truncated", 0x708F & ~0x0307)):
            index = model.BLOCK_READS[read]
            self.assertEqual([cycles[index + step].expect for step in (-1, 0, 1)], [word] * 3)
            self.assertEqual({cycles[index + step].addr for step in (-1, 0, 1)}, {model.BLOCK_ADDRESS})

    def test_code_zero_reads(self):
        cycles, _ = model.block_cycles()
        reads = {read: index for read, index in model.BLOCK_READS.items() if read not in ("code", "truncated")}
        self.assertEqual(reads, {"steady": 2, "address": 3, "flipped": 4, "lowered": 5, "lowered_steady": 6, "raised": 7,
                                 "raised_steady": 8, "turn": 10, "settled": 11, "idle": 13})
        words = [(cycles[index].addr, cycles[index].expect, cycles[index].we) for index in range(2, 12)]
        self.assertEqual(words, [(0, 0x0F8F, 0), (5, 0x0F8F, 0), (10, 0x0F8F, 0), (15, 0x0000, 0), (15, 0x0000, 0),
                                 (6, 0xFFFF, 0), (6, 0xFFFF, 0), (6, None, 1), (6, 0xFFFF, 0), (6, 0xFFFF, 0)])
        flips = [model.flipped_groups(first, second) for first, second in ((0, 5), (5, 10), (10, 15), (15, 6))]
        self.assertEqual(flips, [(1, 1), (2, 2), (1, 1), (1, 1)])
        self.assertEqual(cycles[9].data, 0xFFFF)
        self.assertEqual([cycles[index].en for index in range(12, 16)], [0] * 4)

    def test_block_run_inputs_move_before_their_edge_inside_the_window(self):
        lines = [".control", "vsource_code source_code 0 pwl(0 0)", "vsource_truncate source_truncate 0 pwl(0 0)"]
        times = [5.0 + 10 * index for index in range(30)]
        with mock.patch.object(model.generate, "harness", return_value=(lines, times, None)) as harness:
            deck = model.block_deck("header.spice", "cells.spice", "top.spice", TYPES, NAMES)
        self.assertEqual(harness.call_args.kwargs["hold"], 9.0)
        self.assertIn(f"meas tran charge_turn_control integ i(vblock_control) from={times[10] - 1.2:.4f}n to={times[10] + 8.8:.4f}n", deck)


class ModeChanges(unittest.TestCase):
    # a mode pin changes after the edge of an idle cycle that follows another, before the next
    # cycle's inputs move

    def test_every_change_follows_two_idle_cycles(self):
        for cycles, switches in (model.block_cycles(), model.compared_cycles()[::2]):
            for index, _, _ in switches:
                self.assertEqual([cycles[index - 1].en, cycles[index].en], [0, 0])
        self.assertLess(model.MODE_CHANGE_NS, 1.0)

    def test_switched_source(self):
        lines = ["vsource_en source_en 0 pwl(0 0)", "vsource_code source_code 0 pwl(0 0)", "vsource_truncate source_truncate 0 pwl(0 0)"]
        model.switch_modes(lines, [5.0, 15.0, 25.0], [(1, "code", 1)])
        self.assertEqual(lines[1], "vsource_code source_code 0 pwl(0 {0} 15.4000n {0} 15.5000n {vdd})")
        self.assertEqual(lines[2], "vsource_truncate source_truncate 0 pwl(0 0)")

    def test_harness_without_the_pin_fails(self):
        with self.assertRaises(model.BenchError):
            model.switch_modes(["vsource_en source_en 0 pwl(0 0)"], [5.0], [(0, "code", 1)])

    def test_two_sources_fail(self):
        lines = ["vsource_code source_code 0 pwl(0 0)"] * 2
        with self.assertRaises(model.BenchError):
            model.switch_modes(lines, [5.0], [(0, "code", 1)])


class MacroRun(unittest.TestCase):
    def harness_call(self, deck, *arguments):
        lines = [".control", "vsource_code source_code 0 pwl(0 0)", "vsource_truncate source_truncate 0 pwl(0 0)"]
        times = [5.0 + 10 * index for index in range(60)]
        with mock.patch.object(model.generate, "harness", return_value=(lines, times, None)) as harness:
            deck("header.spice", "cells.spice", "top.spice", TYPES, *arguments)
        return harness.call_args, lines, times

    def test_code_one_words_stored_coded(self):
        # the harness stores its contents as given in code 0
        call, _, _ = self.harness_call(model.macro_deck)
        stored = call.args[2]
        self.assertEqual(stored[8:12], [0x8080, 0x0000, 0x0486, 0x8B55])
        self.assertEqual(stored[:7], list(model.COMPARED_WORDS))
        self.assertNotIn("code", call.kwargs)

    def test_code_switched_in_the_deck(self):
        _, lines, times = self.harness_call(model.macro_deck)
        index = model.compared_cycles()[2][0][0]
        self.assertEqual(index, 30)
        self.assertTrue(lines[1].endswith("305.4000n {0} 305.5000n {vdd})"))
        self.assertEqual(lines[2], "vsource_truncate source_truncate 0 pwl(0 0)")

    def test_block_run_switches_both_pins(self):
        # after the edges of cycles 15 and 20
        _, lines, _ = self.harness_call(model.block_deck, NAMES)
        sources = {line.split()[0]: line for line in lines if line.startswith("vsource_")}
        self.assertTrue(sources["vsource_code"].endswith("155.4000n {0} 155.5000n {vdd})"))
        self.assertTrue(sources["vsource_truncate"].endswith("205.4000n {0} 205.5000n {vdd})"))

    def test_macro_run_inputs_move_before_their_edge_inside_the_window(self):
        call, lines, times = self.harness_call(model.macro_deck)
        self.assertEqual(call.kwargs["hold"], 9.0)
        index = model.compared_cycles()[1][0][0]
        deck = model.read_energy_tail(lines, model.compared_cycles()[0], times, [index], before=model.WINDOW_NS)
        self.assertIn(f"meas tran charge_read{index} integ i(vfeed) from={times[index] - 1.2:.4f}n", deck)

    def test_alternation_holds_d_at_the_word_written(self):
        cycles, measured, _ = model.compared_cycles()
        for index, word, _ in measured:
            if cycles[index - 1].we:
                self.assertEqual([cycles[index + step].data for step in (-1, 0, 1)], [word] * 3)

    def test_code_reads_compare_their_own_words(self):
        cycles, measured, _ = model.compared_cycles()
        self.assertEqual([word for _, word, code in measured if code], list(model.CODE_COMPARED_WORDS))
        self.assertEqual([word for _, word, code in measured if not code], [*model.COMPARED_WORDS, *model.ALTERNATION[::-1]])
        for index, word, _ in measured:
            self.assertEqual([cycles[index + step].expect for step in (0, 1)], [word] * 2)


# group energy a write of consecutive addresses, with group_pj 0.25 and group_both_pj 0.375
GROUPS_PJ = 0.625 * 0.25 + 0.625 * 0.375


class FramesEnergy(unittest.TestCase):
    PARAMETERS = {"fixed_pj": 0.5, "bit_pj": 0.125, "rise_pj": 0.046875, "fall_pj": 0.015625, "group_pj": 0.25,
                  "group_both_pj": 0.375, "turn_pj": 0.1875, "idle_pj": 0.0625, "decode_pj": 0.0078125, "fixed_truncated_pj": 0.375}

    def frames(self, folder, words):
        for index, word in enumerate(words):
            (folder / f"scene{index}.hex").write_text("// test frame\n" + f"{word:04x}\n" * model.FRAME_WORDS)
        return folder

    def test_probable_frames(self):
        # Consecutive addresses flip one bit of a group and both bits of a group 0.625 times a
        # write each: addr[1:0] at every write, both bits at every second, and addr[3:2] at every
        # fourth in the same way. The first write after release counts both groups with both bits.
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "frames").mkdir()
            frames = self.frames(folder / "frames", [0x8080, 0x8080])
            found = model.frames_energy(folder, self.PARAMETERS, "tt", frames)
        self.assertAlmostEqual(found, 0.5 + GROUPS_PJ, places=5)

    def test_complement_frames_add_every_bit(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "frames").mkdir()
            frames = self.frames(folder / "frames", [0x7F7F, 0x7F7F])
            found = model.frames_energy(folder, self.PARAMETERS, "tt", frames)
        self.assertAlmostEqual(found, 0.5 + 16 * 0.125 + GROUPS_PJ, places=5)

    def test_modes(self):
        # 0x7F7F is stored as 0x0000 in code 1: two non-probable bits and two decoded bytes, and
        # with truncation the same, on the truncated fixed part
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "frames").mkdir()
            frames = self.frames(folder / "frames", [0x7F7F, 0x7F7F])
            coded = model.frames_energy(folder, self.PARAMETERS, "tt", frames, code=1, name="frames_code")
            truncated = model.frames_energy(folder, self.PARAMETERS, "tt", frames, code=1, truncate=1, name="frames_truncated")
        self.assertAlmostEqual(coded, 0.5 + 2 * 0.125 + GROUPS_PJ + 2 * 0.0078125, places=5)
        self.assertAlmostEqual(truncated, 0.375 + 2 * 0.125 + GROUPS_PJ + 2 * 0.0078125, places=5)

    def test_truncation_drops_the_low_bits(self):
        # 0x8387 differs from 0x8080 only in truncated bits 9, 8, 2, 1 and 0
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "frames").mkdir()
            frames = self.frames(folder / "frames", [0x8387, 0x8387])
            plain = model.frames_energy(folder, self.PARAMETERS, "tt", frames)
            truncated = model.frames_energy(folder, self.PARAMETERS, "tt", frames, code=1, truncate=1, name="frames_truncated")
        self.assertAlmostEqual(plain, 0.5 + 5 * 0.125 + GROUPS_PJ, places=5)
        self.assertAlmostEqual(truncated, 0.375 + GROUPS_PJ, places=5)

    def test_no_frames_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.BenchError):
                model.frames_energy(Path(folder), self.PARAMETERS, "tt", Path(folder))


class StreamEnergy(unittest.TestCase):
    PARAMETERS = FramesEnergy.PARAMETERS

    def test_probable_stream(self):
        # The reads of 0 to 15 flip addr[1:0] each time and addr[3:2] every fourth, and the first
        # read follows the write to 15, so ten groups with one bit flipped, ten with both and one
        # turn in 16 reads. The first read raises the two q bits of 0x8080 from reset.
        with tempfile.TemporaryDirectory() as folder:
            found = model.stream_energy(Path(folder), self.PARAMETERS, "tt", [0x8080] * 16, "test")
        self.assertAlmostEqual(found, 0.5 + (10 * 0.25 + 10 * 0.375) / 16 + 2 / 16 * 0.046875 + 0.1875 / 16, places=5)

    def test_bits_and_output_changes_count(self):
        # k = 8 in every word, the first read raises the six q bits of 0x7070 from reset, each of
        # the eight reads of 0x8F8F after it raises ten and lowers six, and each of the seven reads
        # of 0x7070 after 0x8F8F raises six and lowers ten
        words = [0x8F8F if index % 2 else 0x7070 for index in range(16)]
        with tempfile.TemporaryDirectory() as folder:
            found = model.stream_energy(Path(folder), self.PARAMETERS, "tt", words, "test")
        outputs = ((6 + 8 * 10 + 7 * 6) * 0.046875 + (8 * 6 + 7 * 10) * 0.015625) / 16
        self.assertAlmostEqual(found, 0.5 + 8 * 0.125 + outputs + (10 * 0.25 + 10 * 0.375) / 16 + 0.1875 / 16, places=5)

    def test_first_words_of_row_ten(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "scene.hex")
            path.write_text("// test frame\n" + "".join(f"{index:04x}\n" for index in range(model.FRAME_WORDS)))
            self.assertEqual(model.stream_words(path), list(range(320, 336)))

    def test_short_or_garbled_frame_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "scene.hex")
            path.write_text("8080\n" * 100)
            with self.assertRaises(model.BenchError):
                model.stream_words(path)
            path.write_text("8080\n" * 700 + "80g0\n" + "8080\n" * 67)
            with self.assertRaises(ValueError):
                model.stream_words(path)


class Sequence(unittest.TestCase):
    PARAMETERS = FramesEnergy.PARAMETERS

    def test_writes_then_reads_with_d_held(self):
        cycles, measured = model.sequence_cycles()
        writes = [(cycle.addr, cycle.data) for cycle in cycles if cycle.en and cycle.we]
        mixed = [access for access in model.SEQUENCE_MIXED if isinstance(access, tuple)]
        self.assertEqual(writes, list(model.SEQUENCE_WRITES) + mixed)
        line = measured[:len(model.SEQUENCE_READS)]
        self.assertEqual([cycles[index].addr for index in line], list(model.SEQUENCE_READS))
        self.assertEqual(line[0], 1 + len(model.SEQUENCE_WRITES))
        stored = dict(model.SEQUENCE_WRITES)
        self.assertEqual([cycles[index].expect for index in line], [stored[address] for address in model.SEQUENCE_READS])
        self.assertEqual({cycle.data for cycle in cycles[line[0] - 1:line[-1] + 1]}, {model.SEQUENCE_WRITES[-1][1]})
        self.assertEqual(len(measured), len(model.SEQUENCE_READS) + len(model.SEQUENCE_MIXED) - len(mixed))

    def test_mixed_reads_return_the_last_word_written(self):
        cycles, measured = model.sequence_cycles()
        by_cycle = {index: (cycles[index].addr, cycles[index].expect, cycles[index].data) for index in measured[len(model.SEQUENCE_READS):]}
        self.assertEqual(by_cycle[29], (12, 0x8080, 0x7F7F))
        self.assertEqual(by_cycle[35], (1, 0x936F, 0x7F7F))
        self.assertEqual(by_cycle[37], (7, 0x8080, 0x8080))
        self.assertEqual(by_cycle[41], (0, 0x8677, 0x7B86))

    def test_groups(self):
        cycles, measured = model.sequence_cycles()
        groups = model.sequence_groups(cycles, measured)
        self.assertEqual(groups["sequence"], measured[:len(model.SEQUENCE_READS)])
        self.assertEqual(groups["after_write"], [9, 29, 33, 35, 37, 39, 41, 43, 48])
        self.assertEqual(groups["after_complement"], [31, 44])
        self.assertEqual([(cycles[index - 1].addr, cycles[index].addr) for index in groups["both_groups"]], [(15, 0), (0, 15)])
        self.assertEqual([(cycles[index - 1].addr, cycles[index].addr) for index in groups["one_group"]], [(0, 3), (3, 15)])
        self.assertEqual({cycles[index].expect for index in groups["both_groups"] + groups["one_group"]}, {0x8080})

    def test_groups_tell_the_order_apart(self):
        read, write = model.generate.read, model.generate.write
        cycles = [model.generate.idle(), write(1, 0x7F7F), read(2, 0x8080), read(1, 0x7F7F), read(2, 0x8080), read(1, 0x7F7F)]
        groups = model.sequence_groups(cycles, [2, 3, 4, 5])
        self.assertEqual(groups["after_write"], [2])
        self.assertEqual(groups["after_complement"], [4])

    def test_groups_tell_the_flipped_bits_apart(self):
        read, write = model.generate.read, model.generate.write
        probable, complement = 0x8080, 0x7F7F
        cycles = [model.generate.idle(), write(0, probable), read(0, probable), read(15, probable), read(12, probable),
                  read(14, probable), read(2, probable), read(1, complement), read(14, probable), read(5, probable)]
        groups = model.sequence_groups(cycles, list(range(2, 10)))
        self.assertEqual(groups["both_groups"], [3])
        self.assertEqual(groups["one_group"], [4, 6])

    def test_flipped_groups(self):
        self.assertEqual(model.flipped_groups(0, 3), (2, 0))
        self.assertEqual(model.flipped_groups(3, 0), (2, 0))
        self.assertEqual(model.flipped_groups(3, 15), (0, 2))
        self.assertEqual(model.flipped_groups(0, 15), (2, 2))
        self.assertEqual(model.flipped_groups(7, 6), (1, 0))
        self.assertEqual(model.flipped_groups(10, 15), (1, 1))

    def test_inputs_move_before_their_edge_inside_the_window(self):
        lines = [".control"]
        times = [5.0 + 10 * index for index in range(60)]
        with mock.patch.object(model.generate, "harness", return_value=(lines, times, None)) as harness:
            deck = model.sequence_deck("header.spice", "cells.spice", "top.spice", TYPES)
        self.assertEqual(harness.call_args.kwargs["hold"], 9.0)
        first = model.sequence_cycles()[1][0]
        self.assertIn(f"meas tran charge_read{first} integ i(vfeed) from={times[first] - 1.2:.4f}n to={times[first] + 8.8:.4f}n", deck)

    def test_known_energies(self):
        # first read: 0x8677 has nine non-probable bits, raises nine q bits from reset, flips one
        # bit of addr[1:0] and both of addr[3:2] and follows the write to 13; then 0x936F, ten
        # bits, three q bits raised and two lowered, and one bit of addr[1:0]; the second read of
        # 13 only its sixteen non-probable bits
        with tempfile.TemporaryDirectory() as folder:
            found = model.sequence_energies(Path(folder), self.PARAMETERS, "tt")
        self.assertEqual(len(found), len(model.sequence_cycles()[1]))
        self.assertAlmostEqual(found[0], 0.5 + 9 * 0.125 + 9 * 0.046875 + 0.25 + 0.375 + 0.1875, places=5)
        self.assertAlmostEqual(found[1], 0.5 + 10 * 0.125 + 3 * 0.046875 + 2 * 0.015625 + 0.25, places=5)
        self.assertAlmostEqual(found[8], 0.5 + 16 * 0.125, places=5)

    def test_model_runs_as_shipped(self):
        text = model.sequence_testbench({}, "tt")
        self.assertIn("chroma_lb_model #(.CORNER(\"tt\")) dut (", text)


class ShippedFigures(unittest.TestCase):
    FOUND = {name: 0.1 * (index + 1) for index, name in enumerate(model.FIGURES)}

    def test_known_drift(self):
        shipped = dict(self.FOUND, bit_pj=0.22)
        self.assertAlmostEqual(model.worst_drift(shipped, self.FOUND), 10.0)
        self.assertAlmostEqual(model.worst_drift(self.FOUND, self.FOUND), 0.0)

    def test_worst_in_both_orders(self):
        for low, high in (("fixed_pj", "idle_pj"), ("idle_pj", "fixed_pj")):
            shipped = dict(self.FOUND)
            shipped[low] *= 1.02
            shipped[high] *= 0.95
            self.assertAlmostEqual(model.worst_drift(shipped, self.FOUND), 5.0)

    def test_drift_is_against_the_block_run(self):
        self.assertAlmostEqual(model.worst_drift(dict(self.FOUND, fixed_pj=0.2), self.FOUND), 100.0)
        self.assertAlmostEqual(model.worst_drift(self.FOUND, dict(self.FOUND, fixed_pj=0.2)), 50.0)

    def test_missing_or_non_positive_figure_fails(self):
        shipped = dict(self.FOUND)
        del shipped["decode_pj"]
        for shipped, found in ((shipped, self.FOUND), (self.FOUND, dict(self.FOUND, rise_pj=0.0))):
            with self.assertRaises(model.BenchError):
                model.worst_drift(shipped, found)

    def test_shipped_figures_at_typical(self):
        with tempfile.TemporaryDirectory() as folder:
            shipped = model.shipped_figures(Path(folder), "tt")
        self.assertEqual(set(shipped), set(model.FIGURES))
        self.assertTrue(all(value > 0 for value in shipped.values()))

    def test_unknown_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(model.BenchError):
            model.shipped_figures(Path(folder), "nokit")


class WorstError(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(model.worst_error([1.1, 2.0], [1.0, 2.0]), 10.0)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(model.worst_error([1.0, 1.8], [1.0, 2.0]), 10.0)
        self.assertAlmostEqual(model.worst_error([1.8, 1.0], [2.0, 1.0]), 10.0)
        self.assertAlmostEqual(model.worst_error([0.9, 2.3], [1.0, 2.0]), 15.0)

    def test_error_is_against_the_macro(self):
        self.assertAlmostEqual(model.worst_error([2.0], [1.0]), 100.0)
        self.assertAlmostEqual(model.worst_error([1.0], [2.0]), 50.0)

    def test_unequal_lists_fail(self):
        with self.assertRaises(model.BenchError):
            model.worst_error([1.0, 2.0], [1.0])
        with self.assertRaises(model.BenchError):
            model.worst_error([], [])

    def test_non_positive_macro_energy_fails(self):
        with self.assertRaises(model.BenchError):
            model.worst_error([1.0], [-1.0])


class Printed(unittest.TestCase):
    def test_known_answer(self):
        text = "noise line\nbit_errors = 0.000000e+00\nread2_pj = 8.98e-01\n"
        self.assertEqual(model.read_printed(text, ["bit_errors", "read2_pj"]), {"bit_errors": 0.0, "read2_pj": 0.898})

    def test_missing_figure_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_printed("bit_errors = 0\n", ["bit_errors", "read2_pj"])

    def test_failed_figure_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_printed("read2_pj = failed\n", ["read2_pj"])

    def test_not_finite_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_printed("read2_pj = nan\n", ["read2_pj"])


class BlockNetlist(unittest.TestCase):
    def test_decoding_instances_take_their_own_supplies(self):
        text = top_netlist.netlist().replace("xoutput14 ", "xdecode14 sn14 select_high read_data14 vddp vss decode\nxoutput14 ")
        blocks = model.block_netlist(text)
        self.assertIn("xdecode14 sn14 select_high read_data14 supply_decode14 vss decode", blocks)
        self.assertIn("supply_decode14", blocks.splitlines()[[line.startswith(".subckt") for line in blocks.splitlines()].index(True)])
        self.assertIn("decode14", model.supply_names(text))

    def test_instance_supplies(self):
        self.assertEqual(model.instance_supply("xdecode14"), "decode14")
        self.assertEqual(model.instance_supply("xread_code15"), "read_code15")
        self.assertEqual(model.instance_supply("xtruncation"), "truncation")
        self.assertEqual(model.instance_supply("xpolarity7"), "output7")
        self.assertEqual(model.instance_supply("xsequencer"), "vdd")
        for name in ("xcode_select", "xdecode", "xdecode16", "xcolumnx"):
            with self.subTest(name=name), self.assertRaises(model.BenchError):
                model.instance_supply(name)

    def test_every_block_has_its_own_supply(self):
        text = model.block_netlist(top_netlist.netlist())
        instances = [line.split() for line in text.splitlines() if line.startswith("x")]
        self.assertFalse([words[0] for words in instances if "vddp" in words])
        self.assertEqual([words[0] for words in instances if "vdd" in words], ["xsequencer", "xready_buffer", "xclamp_buffer", "xheader"])
        self.assertIn("xheader header_enable discharge vdd unloaded_vddp vss header", text)
        self.assertIn("supply_column15 supply_column15 vss read_column", text)
        self.assertIn("xoutput15 read_data15 sample sample_b clamp q15 supply_output15 supply_output15 vss data_out", text)
        self.assertIn("xpolarity15 sn15 clamp read_data15 supply_output15 vss polarity", text)

    def test_unknown_block_fails(self):
        text = top_netlist.netlist().replace("xheader header_enable", "xspare header_enable\nxheader header_enable")
        with self.assertRaises(model.BenchError):
            model.block_netlist(text)


class CellList(unittest.TestCase):
    def test_model_bench_lists_every_kit_cell_it_simulates(self):
        config = tomllib.loads((ROOT / "signoff/chroma_lb.toml").read_text())
        listed = next(bench["cell"] for bench in config["bench"] if bench["name"] == "model")
        used = set()
        for path in ("build/synth/wake_sequencer.spice", "cells/chroma_lb.spice", "benches/energy.sp"):
            used |= set(re.findall(r"sky130_fd_sc_hd__[a-z0-9_]+", (ROOT / path).read_text()))
        self.assertFalse(used - set(listed), "kit cells that the model bench simulates but does not list")


if __name__ == "__main__":
    unittest.main()
