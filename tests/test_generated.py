import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "cells"), str(ROOT / "benches")]
import generate  # noqa: E402
import top_netlist  # noqa: E402


class GeneratedFiles(unittest.TestCase):
    def test_top_netlist_is_current(self):
        self.assertEqual((ROOT / "cells/chroma_lb.spice").read_text(), top_netlist.netlist(),
                         "cells/chroma_lb.spice differs from its generator: run make generate")

    def test_benches_are_current(self):
        for name, make in generate.BENCHES.items():
            with self.subTest(bench=name):
                self.assertEqual((ROOT / f"benches/{name}.sp").read_text(), make(),
                                 f"benches/{name}.sp differs from its generator: run make generate")


class ColumnTypes(unittest.TestCase):
    def test_each_byte_msb_is_type_one(self):
        types = top_netlist.column_types(top_netlist.netlist())
        self.assertEqual([bit for bit, kind in types.items() if kind], [7, 15])

    def test_probable_word_leaves_every_storage_node_low(self):
        types = top_netlist.column_types(top_netlist.netlist())
        self.assertEqual([generate.storage_value(types, generate.PROBABLE, bit) for bit in range(16)], [0] * 16)
        self.assertEqual([generate.storage_value(types, generate.COMPLEMENT, bit) for bit in range(16)], [1] * 16)

    def test_polarity_inverter_of_another_column_fails(self):
        text = top_netlist.netlist().replace("xpolarity7 sn7", "xpolarity7 sn6")
        with self.assertRaises(ValueError):
            top_netlist.column_types(text)

    def test_missing_column_fails(self):
        text = "\n".join(line for line in top_netlist.netlist().splitlines() if not line.startswith("xoutput3 "))
        with self.assertRaises(ValueError):
            top_netlist.column_types(text)

    def test_garbled_output_input_fails(self):
        text = top_netlist.netlist().replace("xoutput5 sn5 sample", "xoutput5 sn4 sample")
        with self.assertRaises(ValueError):
            top_netlist.column_types(text)


if __name__ == "__main__":
    unittest.main()
