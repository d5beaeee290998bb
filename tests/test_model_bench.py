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
BIT, OUTPUT, GROUP = 0.15, 0.02, 0.03
IDLE = {"control": 0.07, "decoder": 0.001, "sequencer": 0.04, "truncation": 0.0005}


def block_values(bit=BIT, output=OUTPUT, group=GROUP, names=NAMES):
    words = {"steady": (model.BLOCK_WORD, 0, 0), "address": (model.BLOCK_WORD, 0, model.CHANGED_GROUPS),
             "changed": (model.CHANGED_WORD ^ 0xFFFF, 0xFFFF, 0)}
    values = {f"idle_{name}_pj": energy for name, energy in IDLE.items()}
    values |= {f"idle_{name}_pj": 0.0001 for name in names if model.bit_of(name) is not None}
    for read, (word, changed, groups) in words.items():
        for name, energy in PERIPHERY.items():
            values[f"{read}_{name}_pj"] = energy + (group * groups if name == "control" else 0)
        for name in names:
            index = model.bit_of(name)
            if index is None:
                continue
            block = name.rstrip("0123456789")
            discharges = (word >> index & 1) != TYPES[index]
            values[f"{read}_{name}_pj"] = SLICE.get(block, 0.0) + (bit * discharges if block == "column" else 0) + \
                (output * (changed >> index & 1) if block == "output" else 0)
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
        self.assertAlmostEqual(found["output_pj"], OUTPUT, places=9)
        self.assertAlmostEqual(found["group_pj"], GROUP, places=9)
        per_bit = sum(model.bit_of(name) is not None for name in NAMES)
        self.assertAlmostEqual(found["idle_pj"], sum(IDLE.values()) + per_bit * 0.0001, places=9)

    def test_each_term_moves_alone(self):
        doubled = model.parameters(block_values(bit=2 * BIT), TYPES, NAMES)
        self.assertAlmostEqual(doubled["bit_pj"], 2 * BIT, places=9)
        self.assertAlmostEqual(doubled["output_pj"], OUTPUT, places=9)
        self.assertAlmostEqual(doubled["group_pj"], GROUP, places=9)

    def test_missing_supply_fails(self):
        values = block_values()
        del values["changed_output3_pj"]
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
        self.assertEqual(switches, [(11, "code", 1), (16, "truncate", 1)])
        for read, word in (("code", 0x708F), ("truncated", 0x708F & ~0x0307)):
            index = model.BLOCK_READS[read]
            self.assertEqual([cycles[index + step].expect for step in (-1, 0, 1)], [word] * 3)
            self.assertEqual({cycles[index + step].addr for step in (-1, 0, 1)}, {model.BLOCK_ADDRESS})

    def test_code_zero_part_unchanged(self):
        cycles, _ = model.block_cycles()
        reads = {read: index for read, index in model.BLOCK_READS.items() if read not in ("code", "truncated")}
        self.assertEqual(reads, {"steady": 2, "address": 3, "changed": 6, "idle": 9})
        self.assertEqual([cycles[index].expect for index in (2, 3, 6)], [0x0F8F, 0x0F8F, 0x5555 ^ 0xFFFF])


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
        # after the edges of cycles 11 and 16
        _, lines, _ = self.harness_call(model.block_deck, NAMES)
        sources = {line.split()[0]: line for line in lines if line.startswith("vsource_")}
        self.assertTrue(sources["vsource_code"].endswith("115.4000n {0} 115.5000n {vdd})"))
        self.assertTrue(sources["vsource_truncate"].endswith("165.4000n {0} 165.5000n {vdd})"))

    def test_code_reads_compare_their_own_words(self):
        cycles, measured, _ = model.compared_cycles()
        self.assertEqual([word for _, word, code in measured if code], list(model.CODE_COMPARED_WORDS))
        self.assertEqual([word for _, word, code in measured if not code], [*model.COMPARED_WORDS, *model.ALTERNATION[::-1]])
        for index, word, _ in measured:
            self.assertEqual([cycles[index + step].expect for step in (0, 1)], [word] * 2)


class FramesEnergy(unittest.TestCase):
    PARAMETERS = {"fixed_pj": 0.5, "bit_pj": 0.125, "output_pj": 0.03125, "group_pj": 0.25, "idle_pj": 0.0625,
                  "decode_pj": 0.0078125, "fixed_truncated_pj": 0.375}

    def frames(self, folder, words):
        for index, word in enumerate(words):
            (folder / f"scene{index}.hex").write_text("// test frame\n" + f"{word:04x}\n" * model.FRAME_WORDS)
        return folder

    def test_probable_frames(self):
        # consecutive addresses change addr[1:0] at every write and addr[3:2] at every fourth, 1.25 groups
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "frames").mkdir()
            frames = self.frames(folder / "frames", [0x8080, 0x8080])
            found = model.frames_energy(folder, self.PARAMETERS, "tt", frames)
        self.assertAlmostEqual(found, 0.5 + 1.25 * 0.25, places=5)

    def test_complement_frames_add_every_bit(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "frames").mkdir()
            frames = self.frames(folder / "frames", [0x7F7F, 0x7F7F])
            found = model.frames_energy(folder, self.PARAMETERS, "tt", frames)
        self.assertAlmostEqual(found, 0.5 + 16 * 0.125 + 1.25 * 0.25, places=5)

    def test_modes(self):
        # 0x7F7F is stored as 0x0000 in code 1: two non-probable bits and two decoded bytes, and
        # with truncation the same, on the truncated fixed part
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "frames").mkdir()
            frames = self.frames(folder / "frames", [0x7F7F, 0x7F7F])
            coded = model.frames_energy(folder, self.PARAMETERS, "tt", frames, code=1, name="frames_code")
            truncated = model.frames_energy(folder, self.PARAMETERS, "tt", frames, code=1, truncate=1, name="frames_truncated")
        self.assertAlmostEqual(coded, 0.5 + 2 * 0.125 + 1.25 * 0.25 + 2 * 0.0078125, places=5)
        self.assertAlmostEqual(truncated, 0.375 + 2 * 0.125 + 1.25 * 0.25 + 2 * 0.0078125, places=5)

    def test_truncation_drops_the_low_bits(self):
        # 0x8387 differs from 0x8080 only in truncated bits 9, 8, 2, 1 and 0
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "frames").mkdir()
            frames = self.frames(folder / "frames", [0x8387, 0x8387])
            plain = model.frames_energy(folder, self.PARAMETERS, "tt", frames)
            truncated = model.frames_energy(folder, self.PARAMETERS, "tt", frames, code=1, truncate=1, name="frames_truncated")
        self.assertAlmostEqual(plain, 0.5 + 5 * 0.125 + 1.25 * 0.25, places=5)
        self.assertAlmostEqual(truncated, 0.375 + 1.25 * 0.25, places=5)

    def test_no_frames_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.BenchError):
                model.frames_energy(Path(folder), self.PARAMETERS, "tt", Path(folder))


class StreamEnergy(unittest.TestCase):
    PARAMETERS = FramesEnergy.PARAMETERS

    def test_probable_stream(self):
        # the reads of 0 to 15 change addr[1:0] each time and addr[3:2] every fourth, and the first
        # read follows the write to 15, so 16 + 4 group changes in 16 reads. The first read raises
        # the two q bits of 0x8080 from reset.
        with tempfile.TemporaryDirectory() as folder:
            found = model.stream_energy(Path(folder), self.PARAMETERS, "tt", [0x8080] * 16, "test")
        self.assertAlmostEqual(found, 0.5 + 20 / 16 * 0.25 + 2 / 16 * 0.03125, places=5)

    def test_bits_and_output_changes_count(self):
        # k = 8 in every word, and each read after the first changes all sixteen q bits
        words = [0x8F8F if index % 2 else 0x7070 for index in range(16)]
        with tempfile.TemporaryDirectory() as folder:
            found = model.stream_energy(Path(folder), self.PARAMETERS, "tt", words, "test")
        changes = (model.BITS * 15 + bin(words[0]).count("1")) / 16
        self.assertAlmostEqual(found, 0.5 + 8 * 0.125 + changes * 0.03125 + 20 / 16 * 0.25, places=5)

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
        self.assertEqual(writes, list(model.SEQUENCE_WRITES))
        self.assertEqual([cycles[index].addr for index in measured], list(model.SEQUENCE_READS))
        self.assertEqual(measured[0], 1 + len(model.SEQUENCE_WRITES))
        stored = dict(model.SEQUENCE_WRITES)
        self.assertEqual([cycles[index].expect for index in measured], [stored[address] for address in model.SEQUENCE_READS])
        self.assertEqual({cycle.data for cycle in cycles[measured[0] - 1:]}, {model.SEQUENCE_WRITES[-1][1]})

    def test_inputs_move_before_their_edge_inside_the_window(self):
        lines = [".control"]
        times = [5.0 + 10 * index for index in range(40)]
        with mock.patch.object(model.generate, "harness", return_value=(lines, times, None)) as harness:
            deck = model.sequence_deck("header.spice", "cells.spice", "top.spice", TYPES)
        self.assertEqual(harness.call_args.kwargs["hold"], 9.0)
        first = model.sequence_cycles()[1][0]
        self.assertIn(f"meas tran charge_read{first} integ i(vfeed) from={times[first] - 1.2:.4f}n to={times[first] + 8.8:.4f}n", deck)

    def test_known_energies(self):
        # first read: 0x8677 has nine non-probable bits, raises nine q bits from reset and changes
        # both groups after the write to 13; then 0x936F, ten bits, five q bits and addr[1:0]; the
        # second read of 13 only its sixteen non-probable bits
        with tempfile.TemporaryDirectory() as folder:
            found = model.sequence_energies(Path(folder), self.PARAMETERS, "tt")
        self.assertEqual(len(found), len(model.SEQUENCE_READS))
        self.assertAlmostEqual(found[0], 0.5 + 9 * 0.125 + 9 * 0.03125 + 2 * 0.25, places=5)
        self.assertAlmostEqual(found[1], 0.5 + 10 * 0.125 + 5 * 0.03125 + 0.25, places=5)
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
        for shipped, found in ((shipped, self.FOUND), (self.FOUND, dict(self.FOUND, output_pj=0.0))):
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
        self.assertEqual([words[0] for words in instances if "vdd" in words], ["xsequencer", "xready_buffer", "xclamp_buffer"])
        self.assertNotIn("xheader", [words[0] for words in instances])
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
