import re
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "cells"), str(ROOT / "benches")]
import model  # noqa: E402
import top_netlist  # noqa: E402

TYPES = top_netlist.column_types(top_netlist.netlist())

# energies that a block run would give for known parameters, in pJ
PERIPHERY = {"control": 0.5, "decoder": 0.2, "sequencer": 0.05}
SLICE = {"column": 0.01, "write": 0.002, "output": 0.003}
BIT, OUTPUT, GROUP = 0.15, 0.02, 0.03
IDLE = {"control": 0.07, "decoder": 0.001, "sequencer": 0.04}


def block_values(bit=BIT, output=OUTPUT, group=GROUP):
    words = {"steady": (model.BLOCK_WORD, 0, 0), "address": (model.BLOCK_WORD, 0, model.CHANGED_GROUPS),
             "changed": (model.CHANGED_WORD ^ 0xFFFF, 0xFFFF, 0)}
    values = {f"idle_{name}_pj": energy for name, energy in IDLE.items()}
    for name in ("column", "write", "output"):
        values |= {f"idle_{name}{index}_pj": 0.0001 for index in range(16)}
    for read, (word, changed, groups) in words.items():
        for name, energy in PERIPHERY.items():
            values[f"{read}_{name}_pj"] = energy + (group * groups if name == "control" else 0)
        for index in range(16):
            discharges = (word >> index & 1) != TYPES[index]
            values[f"{read}_column{index}_pj"] = SLICE["column"] + bit * discharges
            values[f"{read}_write{index}_pj"] = SLICE["write"]
            values[f"{read}_output{index}_pj"] = SLICE["output"] + output * (changed >> index & 1)
    return values


class Parameters(unittest.TestCase):
    def test_known_parameters_come_back(self):
        found = model.parameters(block_values(), TYPES)
        fixed = sum(PERIPHERY.values()) + 16 * sum(SLICE.values())
        self.assertAlmostEqual(found["fixed_pj"], fixed, places=9)
        self.assertAlmostEqual(found["bit_pj"], BIT, places=9)
        self.assertAlmostEqual(found["output_pj"], OUTPUT, places=9)
        self.assertAlmostEqual(found["group_pj"], GROUP, places=9)
        self.assertAlmostEqual(found["idle_pj"], sum(IDLE.values()) + 48 * 0.0001, places=9)

    def test_each_term_moves_alone(self):
        doubled = model.parameters(block_values(bit=2 * BIT), TYPES)
        self.assertAlmostEqual(doubled["bit_pj"], 2 * BIT, places=9)
        self.assertAlmostEqual(doubled["output_pj"], OUTPUT, places=9)
        self.assertAlmostEqual(doubled["group_pj"], GROUP, places=9)

    def test_missing_supply_fails(self):
        values = block_values()
        del values["changed_output3_pj"]
        with self.assertRaises(KeyError):
            model.parameters(values, TYPES)


class FramesEnergy(unittest.TestCase):
    PARAMETERS = {"fixed_pj": 0.5, "bit_pj": 0.125, "output_pj": 0.03125, "group_pj": 0.25, "idle_pj": 0.0625}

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
