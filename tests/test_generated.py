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
        text = top_netlist.netlist().replace("xoutput5 read_data5 sample", "xoutput5 read_data4 sample")
        with self.assertRaises(ValueError):
            top_netlist.column_types(text)


class Modes(unittest.TestCase):
    def test_port_order(self):
        header = next(line for line in top_netlist.netlist().splitlines() if line.startswith(".subckt chroma_lb "))
        ports = header.split()[2:]
        self.assertEqual(ports[-9:], ["wake_cycles0", "wake_cycles1", "wake_cycles2", "code", "truncate", "ready", "rst_n", "vdd", "vss"])
        self.assertEqual(len(ports), 3 + 4 + 16 + 16 + 1 + 3 + 2 + 4)

    def test_coded_known_words(self):
        for word, stored in ((0x7F7F, 0x0000), (0x0000, 0x7F7F), (0x8080, 0x8080), (0x7B86, 0x0486),
                             (0x8D72, 0x8D0D), (0xFFFF, 0xFFFF)):
            with self.subTest(word=hex(word)):
                self.assertEqual(generate.coded(word), stored)
                self.assertEqual(generate.coded(stored), word)

    def test_each_byte_decoded_from_its_own_msb(self):
        sources = top_netlist.decode_sources(top_netlist.netlist())
        self.assertEqual(sources, {bit: 15 if bit > 7 else 7 for bit in range(16) if bit not in (15, 7)})

    def test_low_byte_decoded_from_high_msb_is_seen(self):
        text = top_netlist.netlist().replace("xdecode3 sn3 sn3 select7 select_b7 select7 ", "xdecode3 sn3 sn3 select15 select_b15 select15 ")
        self.assertEqual(top_netlist.decode_sources(text)[3], 15)

    def test_decoder_selected_from_both_bytes_fails(self):
        text = top_netlist.netlist().replace("xdecode3 sn3 sn3 select7 select_b7 select7 ", "xdecode3 sn3 sn3 select7 select_b15 select7 ")
        with self.assertRaises(ValueError):
            top_netlist.decode_sources(text)

    def test_truncated_decoders_pass_the_kept_sn(self):
        lines = {line.split()[0]: line.split() for line in top_netlist.netlist().splitlines() if line.startswith("x")}
        for bit in (9, 8, 2, 1, 0):
            msb = 15 if bit > 7 else 7
            with self.subTest(bit=bit):
                self.assertEqual(lines[f"xread_truncation{bit}"][1:5], [f"sn{bit}", "truncate_off", "clamp_truncated", f"sn_kept{bit}"])
                self.assertEqual(lines[f"xdecode{bit}"][1:6], [f"sn{bit}", f"sn_kept{bit}", f"select{msb}", f"select_b{msb}", f"select_truncated{msb}"])

    def test_decoder_without_read_code_fails(self):
        text = "\n".join(line for line in top_netlist.netlist().splitlines() if not line.startswith("xread_code7 "))
        with self.assertRaises(ValueError):
            top_netlist.decode_sources(text)

    def test_truncated_columns_wired(self):
        lines = {line.split()[0]: line.split() for line in top_netlist.netlist().splitlines() if line.startswith("x")}
        for bit in range(16):
            truncated = bit in (9, 8, 2, 1, 0)
            with self.subTest(bit=bit):
                self.assertEqual("pchb_truncated" in lines[f"xcolumn{bit}"], truncated)
                self.assertEqual(lines[f"xoutput{bit}"][4], "clamp_truncated" if truncated else "clamp")
                self.assertEqual(lines[f"xwrite{bit}"][4:6], ["truncate_on", "truncate_off"] if truncated else ["vss", "vddp"])

    def test_hold_port_wired_by_name(self):
        ports = top_netlist.column_ports()
        held = ports[:ports.index("pchb") + 1] + ["hold"] + ports[ports.index("pchb") + 1:]
        self.assertEqual(top_netlist.column_instance(9, held).split()[35:37], ["pchb_truncated", "hold_truncated"])
        self.assertEqual(top_netlist.column_instance(10, held).split()[35:37], ["pchb", "vss"])

    def test_unknown_column_port_fails(self):
        with self.assertRaises(ValueError):
            top_netlist.column_instance(3, top_netlist.column_ports() + ["spare"])

    def test_existing_benches_drive_both_modes_low(self):
        for name in ("rw", "energy", "sleep", "standby"):
            with self.subTest(bench=name):
                text = (ROOT / f"benches/{name}.sp").read_text()
                self.assertIn("vsource_code source_code 0 pwl(0 {0})", text)
                self.assertIn("vsource_truncate source_truncate 0 pwl(0 {0})", text)

    def test_code_one_stores_coded_contents(self):
        types = top_netlist.column_types(top_netlist.netlist())
        text = generate.rw_code()
        self.assertIn("vsource_code source_code 0 pwl(0 {vdd})", text)
        row = generate.CODE_ROWS["decoded"]
        for bit in range(16):
            level = generate.storage_value(types, 0x0000, bit)
            with self.subTest(bit=bit):
                self.assertIn(f"v({generate.storage_node(row, bit)})={{{'vdd' if level else '0'}}}", text)

    def test_truncation_reads_expect_truncated_bits_low(self):
        text = generate.truncation()
        self.assertIn("vsource_truncate source_truncate 0 pwl(0 {vdd})", text)
        self.assertNotRegex(text, r"let bit_errors = bit_errors \+ \(\(level\d+_(9|8|2|1|0) gt half\) ne 1\)")


if __name__ == "__main__":
    unittest.main()
