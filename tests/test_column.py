import collections
import glob
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "column.py")

sys.path[:0] = [os.path.join(ROOT, "benches")]
import column  # noqa: E402


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def waves(case):
    return column.read_waveforms(os.path.join(CASES, case, column.DATA_FILE))


class KnownAnswer(unittest.TestCase):
    # column_known is piecewise linear between its rows, so every crossing below is exact:
    # wwl0 at 2.1 and 7.1 ns with the flip at 2.4 ns, rwl0 at 12.1 ns, sn through half vddp
    # at 12.5 ns and through 90% of its swing at 12.66 ns, select through half vddp at 12.6 ns,
    # the decoded bit's latch input through half vddp at 12.85 ns and through 90% at 12.97 ns,
    # sample at 13.1 ns, and wwl0 at 22.1 and 27.1 ns with the flip at 22.3 ns.

    def setUp(self):
        self.figures = column.figures(waves("column_known"))

    def test_read(self):
        self.assertAlmostEqual(self.figures["read_ns"], 0.4, delta=1e-6)

    def test_sample_margin(self):
        self.assertAlmostEqual(self.figures["sample_margin_ns"], 0.44, delta=1e-6)

    def test_code_sample_margin(self):
        self.assertAlmostEqual(self.figures["code_sample_margin_ns"], 0.13, delta=1e-6)

    def test_select_and_decoded_read(self):
        self.assertAlmostEqual(self.figures["select_ns"], 0.5, delta=1e-6)
        self.assertAlmostEqual(self.figures["code_read_ns"], 0.75, delta=1e-6)

    def test_writes(self):
        self.assertAlmostEqual(self.figures["write_one_ns"], 0.3, delta=1e-6)
        self.assertAlmostEqual(self.figures["write_zero_ns"], 0.2, delta=1e-6)

    def test_probable_read_holds(self):
        self.assertEqual(self.figures["probable_trips"], 0)

    def test_script_prints_the_figures(self):
        result = run_script(os.path.join(CASES, "column_known"))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result.stdout)
        self.assertAlmostEqual(figures["sample_margin_ns"], 0.44, delta=1e-4)
        self.assertAlmostEqual(figures["code_sample_margin_ns"], 0.13, delta=1e-4)
        self.assertAlmostEqual(figures["write_margin_ns"], 4.7, delta=1e-4)
        self.assertEqual(figures["probable_trips"], 0)


class WorstWrite(unittest.TestCase):
    # In column_known the write of 1 is the slower (0.3 against 0.2 ns) and leaves the
    # smaller margin (4.7 against 4.8 ns). In column_slow_zero the write of 0 is (0.4
    # against 0.1 ns, 4.6 against 4.9 ns).

    def test_write_of_one_worse(self):
        figures = column.figures(waves("column_known"))
        self.assertAlmostEqual(figures["write_ns"], 0.3, delta=1e-6)
        self.assertAlmostEqual(figures["write_margin_ns"], 4.7, delta=1e-6)

    def test_write_of_zero_worse(self):
        figures = column.figures(waves("column_slow_zero"))
        self.assertAlmostEqual(figures["write_one_ns"], 0.1, delta=1e-6)
        self.assertAlmostEqual(figures["write_zero_ns"], 0.4, delta=1e-6)
        self.assertAlmostEqual(figures["write_ns"], 0.4, delta=1e-6)
        self.assertAlmostEqual(figures["write_margin_ns"], 4.6, delta=1e-6)


class Failures(unittest.TestCase):
    def test_trips_are_counted_until_the_precharge_opens(self):
        # one trip while rwl0 is high and one after it falls, before pchb does
        self.assertEqual(column.figures(waves("column_trips"))["probable_trips"], 2)

    def test_sample_before_sn_settles_is_negative(self):
        data = waves("column_known")
        # sample steps between the rows at 12.3 and 12.7 ns, so it crosses at 12.5 ns
        data["sample"] = [1.8 if 12.7e-9 <= time <= 17.0e-9 else 0.0 for time in data["time"]]
        self.assertAlmostEqual(column.figures(data)["sample_margin_ns"], -0.16, delta=1e-6)

    def test_decoded_input_after_sample_is_negative(self):
        data = waves("column_known")
        # the decoded input steps between the rows at 13.0 and 13.2 ns, so it settles at 13.18 ns
        data["decoded"] = [1.8 if 13.2e-9 <= time <= 17.0e-9 else 0.0 for time in data["time"]]
        self.assertAlmostEqual(column.figures(data)["code_sample_margin_ns"], -0.08, delta=1e-6)

    def test_decoded_input_that_never_rises_fails(self):
        data = waves("column_known")
        data["decoded"] = [0.0] * len(data["time"])
        with self.assertRaises(column.WaveformError):
            column.figures(data)

    def test_decoded_input_high_before_the_read_fails(self):
        data = waves("column_known")
        data["decoded"] = [1.8] * len(data["time"])
        with self.assertRaises(column.WaveformError):
            column.figures(data)

    def test_select_that_never_rises_fails(self):
        data = waves("column_known")
        data["select"] = [0.0] * len(data["time"])
        with self.assertRaises(column.WaveformError):
            column.figures(data)

    def test_write_that_never_flips_fails(self):
        data = waves("column_known")
        data["q"], data["qb"] = [0.0] * len(data["time"]), [1.8] * len(data["time"])
        with self.assertRaises(column.WaveformError):
            column.figures(data)

    def test_read_that_never_trips_fails(self):
        data = waves("column_known")
        data["sn"] = [0.0] * len(data["time"])
        with self.assertRaises(column.WaveformError):
            column.figures(data)


def spice_lines(path):
    """Lines of a SPICE file with continuation lines joined."""
    joined = []
    with open(path, encoding="utf-8") as handle:
        for line in handle.read().splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    return joined


class HoldTie(unittest.TestCase):
    # the bench's column is never truncated, so its rbl hold device must stay off

    def test_bench_ties_hold_to_vss(self):
        header = next(line for line in spice_lines(os.path.join(ROOT, "cells", "read_column.spice"))
                      if line.startswith(".subckt read_column "))
        ports = header.split()[2:]
        self.assertEqual(ports[ports.index("pchb") + 1], "hold")
        instance = next(line for line in spice_lines(os.path.join(ROOT, "benches", "column.sp"))
                        if line.startswith("xcolumn "))
        nodes = instance.split()[1:-1]
        self.assertEqual(len(nodes), len(ports))
        self.assertEqual(nodes[ports.index("hold")], "0")
        self.assertEqual(nodes[ports.index("pchb")], "pchb")
        self.assertEqual(nodes[ports.index("vss")], "0")


def subcircuits():
    """{name: (ports, instance lines)} of every subcircuit under cells/."""
    found = {}
    for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))):
        current = None
        for line in spice_lines(path):
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = found[words[1]] = (words[2:], [])
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current is not None and words[0][0] in "xX":
                current[1].append(words)
    return found


def top_instances(path):
    """Instance lines of a deck outside its subcircuits and control block."""
    instances, inside = [], False
    for line in spice_lines(path):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() in (".subckt", ".control"):
            inside = True
        elif words[0].lower() in (".ends", ".endc"):
            inside = False
        elif not inside and words[0][0] in "xX":
            instances.append(words)
    return instances


def gate_loads(instances, nets, cells, prefix=""):
    """{net: Counter of (device, w, l)} of the kit transistor gates on each of nets, counted
    through every level of subcircuits, with m."""
    loads = {net: collections.Counter() for net in nets}
    for words in instances:
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        model, nodes = positional[-1], positional[:-1]
        count = float(settings.get("m", 1))
        if model.endswith(("nfet_01v8", "pfet_01v8")):
            gate = nodes[1]
            if gate in loads:
                loads[gate][(model, float(settings["w"]), float(settings["l"]))] += count
        elif model in cells:
            if not any(node in loads for node in nodes):
                continue
            ports, body = cells[model]
            inner = dict(zip(ports, nodes))
            # internal nets get a prefix of their own so that they never meet an outer name
            scope = f"{prefix}{words[0]}."
            renamed = []
            for line in body:
                positional = [word for word in line[1:] if "=" not in word]
                renamed.append([line[0]] + [inner.get(node, scope + node) for node in positional[:-1]]
                               + [positional[-1]] + [word for word in line[1:] if "=" in word])
            for net, found in gate_loads(renamed, nets, cells, scope).items():
                loads[net].update({key: value * count for key, value in found.items()})
        elif any(node in loads for node in nodes):
            raise AssertionError(f"{words[0]} is a {model}, which is not under cells/, on {nodes}")
    return loads


class CodeLoads(unittest.TestCase):
    # the bench's column stands for bit 15 of the macro and its decoded bit for bit 14

    PAIRS = {"sn15": "sn", "select15": "select", "select_b15": "select_b", "sn14": "sn_decoded",
             "sample": "sample", "sample_b": "sample_b"}

    def test_bench_gates_match_the_macro(self):
        cells = subcircuits()
        macro = gate_loads(cells["chroma_lb"][1], set(self.PAIRS), cells)
        bench = gate_loads(top_instances(os.path.join(ROOT, "benches", "column.sp")), set(self.PAIRS.values()), cells)
        for macro_net, bench_net in self.PAIRS.items():
            with self.subTest(net=macro_net):
                self.assertTrue(macro[macro_net], f"no gate on {macro_net} in the top netlist")
                self.assertEqual(dict(bench[bench_net]), dict(macro[macro_net]))


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="column_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assertFails(self, folder):
        result = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("column:", result.stderr)

    def test_missing_file(self):
        self.assertFails(self.folder)

    def test_garbled_number(self):
        self.assertFails(os.path.join(CASES, "column_garbled"))

    def test_missing_column(self):
        self.assertFails(os.path.join(CASES, "column_no_sn"))

    def test_missing_decoded_column(self):
        self.assertFails(os.path.join(CASES, "column_no_decoded"))

    def test_cut_off_run(self):
        with open(os.path.join(CASES, "column_known", column.DATA_FILE), encoding="utf-8") as handle:
            lines = handle.read().splitlines()
        with open(os.path.join(self.folder, column.DATA_FILE), "w", encoding="utf-8") as handle:
            handle.write("\n".join(lines[:26]) + "\n")
        self.assertFails(self.folder)

    def test_empty_file(self):
        open(os.path.join(self.folder, column.DATA_FILE), "w").close()
        self.assertFails(self.folder)

    def test_no_folder_given(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
