#!/usr/bin/env python3
"""Energy parameters of the timed model from block simulations, and the model against the macro."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "cells"), str(ROOT / "benches"), str(ROOT / "tests/cases")]
import frames  # noqa: E402
import generate  # noqa: E402
import icarus  # noqa: E402
import top_netlist  # noqa: E402

BITS = generate.BITS
NGSPICE_MINUTES = 30
ICARUS_MINUTES = 2

# the kit's models need HSPICE compatibility, and each run keeps to one thread
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# In every run inputs move SETUP_NS before their edge, and each read is charged from WINDOW_NS
# before its own edge to WINDOW_NS before the next, so that its address and we changes fall in
# its own window as the model charges them.
SETUP_NS = 1.0
WINDOW_NS = 1.2

# Block run: a steady read, reads of the same word at an address that flips one address bit in
# each predecoder group and then at one that flips both bits of each group, reads that only lower
# or only raise q bits, and a read right after a write that leaves q as it was. The lowered and
# raised reads flip one address bit in each group.
BLOCK_WORD = 0x0F8F
BLOCK_ADDRESS = 0
CHANGED_ADDRESS = 5
FLIPPED_ADDRESS = 10
CHANGED_GROUPS = 2
LOWERED_ADDRESS, LOWERED_WORD = 15, 0x0000
RAISED_ADDRESS, RAISED_WORD = 6, 0xFFFF

# macro run: each word read three times, the middle read measured, then a write-and-read alternation
# at one address in which every output bit changes, with d held at the word written
COMPARED_WORDS = (0x8080, 0x8281, 0x8479, 0x807F, 0x7B86, 0x5555, 0x7F7F)
ALTERNATION_ADDRESS = 7
ALTERNATION = (0xAAAA, 0x5555)

# Modes. The block and macro runs go on in code 1 after their code-0 reads, and the block run then
# in truncation, so that each mode costs cycles and no run of its own. A pin changes MODE_CHANGE_NS
# after the edge of an idle cycle that follows another, where en has been low for a whole cycle
# and the next cycle's inputs have not moved yet.
TRUNCATED_BITS = generate.TRUNCATED
MODE_CHANGE_NS = 0.5

# macro run in code 1: each word read three times at CODE_ADDRESS and on, stored coded
CODE_COMPARED_WORDS = (0x8080, 0x7F7F, 0x7B86, 0x8B2A)
CODE_ADDRESS = 8

# Sequence run: a line written after release and read back in a varied order, with d held at the
# last written word. The model runs as it ships, with no figure overridden.
SEQUENCE_WRITES = ((0, 0x8677), (1, 0x936F), (2, 0x996B), (3, 0x8578), (4, 0x7370), (8, 0x6D67), (12, 0x8080), (13, 0x7F7F))
SEQUENCE_READS = (0, 1, 2, 3, 4, 8, 12, 13, 13, 3, 0, 4, 2, 12, 1, 8, 8, 12, 12)

# The sequence run then mixes writes, given as (address, word), with reads, given as an address: the
# probable word read right after writes and right after reads of its complement, reads of other
# words right after writes, and the probable word read right after itself at addresses that flip
# both address bits of one predecoder group or of both.
SEQUENCE_MIXED = ((13, 0x7F7F), 12, 13, 12, (5, 0x8181), 12, (6, 0x7F7F), 1, (7, 0x8080), 7, (9, 0x8A79), 12,
                  (10, 0x7B86), 0, (13, 0x7F7F), 13, 12, (15, 0x8080), (3, 0x8080), (0, 0x8080), 0, 3, 15, 0, 15)

# words in each frame of tests/cases/frames
FRAME_WORDS = 768
FRAME_WIDTH = 32

# streams: the first 16 words of row 10 of a frame, written to addresses 0 to 15 and read back in order
STREAM_SCENES = ("portrait", "foliage")
STREAM_ROW = 10

# Supply of every instance in the block run. A shared instance takes the supply named here, and
# vdd keeps it on the macro's vdd pin. Each instance of a per-bit block takes the supply of its
# block and bit (xdecode14 on decode14). An instance named in neither table stops the run.
SHARED_BLOCKS = {"xsequencer": "vdd", "xready_buffer": "vdd", "xclamp_buffer": "vdd",
                 "xcontrol": "control", "xdecoder": "decoder", "xtruncation": "truncation"}
BIT_BLOCKS = {"xcolumn": "column", "xwrite": "write", "xoutput": "output", "xpolarity": "output",
              "xdecode": "decode", "xread_code": "read_code", "xwrite_code": "write_code",
              "xread_truncation": "read_truncation"}


# the model's energy figures, each one parameter of chroma_lb_model in upper case
FIGURES = ("fixed_pj", "bit_pj", "rise_pj", "fall_pj", "group_pj", "group_both_pj", "turn_pj", "idle_pj", "decode_pj",
           "fixed_truncated_pj")


class BenchError(Exception):
    pass


def instance_supply(name):
    """The block supply of an instance, or vdd for one left on the macro's vdd pin."""
    if name in SHARED_BLOCKS:
        return SHARED_BLOCKS[name]
    prefix = name.rstrip("0123456789")
    if prefix in BIT_BLOCKS and prefix != name and int(name[len(prefix):]) < BITS:
        return f"{BIT_BLOCKS[prefix]}{name[len(prefix):]}"
    raise BenchError(f"no supply is assigned to instance {name}")


def supply_names(text):
    """Blocks on supplies of their own, in the order of the top netlist. The sequencer stays on the
    macro's vdd pin, whose 1 nH feed would otherwise leave a node that KLU cannot hold at its
    initial value."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[0] != "xheader":
            supply = instance_supply(words[0])
            if supply != "vdd" and supply not in names:
                names.append(supply)
    return names


def block_sources(names):
    return [("sequencer", "vfeed"), *((name, f"vblock_{name}") for name in names)]


def bit_of(name):
    """The bit of a per-bit block's supply name, or None for a shared block."""
    block = name.rstrip("0123456789")
    return int(name[len(block):]) if block != name and block in BIT_BLOCKS.values() else None


def block_netlist(text, root=ROOT):
    """The macro as subcircuit chroma_lb_blocks, with each block on a supply port of its own, so
    that every block's charge can be measured on its own source. The header stays on the vdd pin
    and drives discharge as in the macro, but its vddp output is left unloaded."""
    names = supply_names(text)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            lines.append(line)
            continue
        if words[0] == ".include":
            path = (root / "cells" / words[1]).resolve()
            lines.append(f".include {path}")
        elif words[0] == ".subckt":
            if words[1] != "chroma_lb":
                raise BenchError(f"the top netlist defines {words[1]}, not chroma_lb")
            lines.append(" ".join([".subckt chroma_lb_blocks", *words[2:], *(f"supply_{name}" for name in names)]))
        elif words[0] == ".ends":
            lines.append(".ends chroma_lb_blocks")
        elif words[0] == "xheader":
            lines.append(" ".join("unloaded_vddp" if word == "vddp" else word for word in words))
        elif words[0].startswith("x"):
            lines.append(" ".join(resupplied(words)))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def resupplied(words):
    supply = instance_supply(words[0])
    supply = "vdd" if supply == "vdd" else f"supply_{supply}"
    return [words[0], *(supply if word in ("vdd", "vddp") else word for word in words[1:-1]), words[-1]]


def preamble(header, netlist, top):
    return [f".include {header}", f".include {netlist}", f".include {top}"]


def block_cycles():
    """The block run's accesses, and its mode changes as (cycle, pin, level): in code 1 and then in
    truncation, three reads of BLOCK_WORD as stored, the middle one measured."""
    read, write = generate.read, generate.write
    cycles = [generate.idle(), read(BLOCK_ADDRESS, BLOCK_WORD), read(BLOCK_ADDRESS, BLOCK_WORD), read(CHANGED_ADDRESS, BLOCK_WORD),
              read(FLIPPED_ADDRESS, BLOCK_WORD), read(LOWERED_ADDRESS, LOWERED_WORD), read(LOWERED_ADDRESS, LOWERED_WORD),
              read(RAISED_ADDRESS, RAISED_WORD), read(RAISED_ADDRESS, RAISED_WORD), write(RAISED_ADDRESS, RAISED_WORD),
              *[read(RAISED_ADDRESS, RAISED_WORD, data=RAISED_WORD)] * 2,
              *[generate.idle(addr=RAISED_ADDRESS, data=RAISED_WORD)] * 3, generate.idle()]
    switches = [(len(cycles) - 1, "code", 1)]
    cycles += [read(BLOCK_ADDRESS, read_word(BLOCK_WORD, 1, 0))] * 3 + [generate.idle()] * 2
    switches.append((len(cycles) - 1, "truncate", 1))
    cycles += [read(BLOCK_ADDRESS, read_word(BLOCK_WORD, 1, 1))] * 3 + [generate.idle()]
    return cycles, switches


# Measured cycles: the steady read, the same word at the two other addresses, the word that lowers
# q bits and its steady read, the word that raises them and its steady read, the read right after
# a write and the read after it, an idle cycle between idle cycles, and the steady read in code 1
# and in truncation.
BLOCK_READS = {"steady": 2, "address": 3, "flipped": 4, "lowered": 5, "lowered_steady": 6, "raised": 7, "raised_steady": 8,
               "turn": 10, "settled": 11, "idle": 13, "code": 17, "truncated": 22}


def coded(word, code=1):
    """The word as stored in code 1, or as written in code 0."""
    return generate.coded(word) if code else word


def read_word(stored, code, truncate):
    return coded(stored, code) & ~(TRUNCATED_BITS if truncate else 0) & 0xFFFF


def decoded_bytes(stored, code=1):
    return (not stored & 0x8000) + (not stored & 0x80) if code else 0


def switch_modes(lines, times, switches):
    """The harness drives code and truncate at 0 from static sources; each pin that switches gets
    a source that steps at MODE_CHANGE_NS after the edge of its cycle."""
    for pin in sorted({pin for _, pin, _ in switches}):
        steps = [(0.0, 0), *((times[index] + MODE_CHANGE_NS, level) for index, name, level in switches if name == pin)]
        found = [number for number, line in enumerate(lines) if line.startswith(f"vsource_{pin} ")]
        if len(found) != 1:
            raise BenchError(f"the harness wrote {len(found)} sources vsource_{pin}, not one, so {pin} cannot be switched")
        lines[found[0]] = f"vsource_{pin} source_{pin} 0 {generate.piecewise(steps)}"
    return lines


def block_deck(header, netlist, top, types, names):
    """The block run, in code 0 with the reads of BLOCK_READS, then in code 1 and in truncation."""
    contents = [generate.COMPLEMENT] * generate.WORDS
    contents[BLOCK_ADDRESS] = contents[CHANGED_ADDRESS] = contents[FLIPPED_ADDRESS] = BLOCK_WORD
    contents[LOWERED_ADDRESS], contents[RAISED_ADDRESS] = LOWERED_WORD, RAISED_WORD
    cycles, switches = block_cycles()
    stop = generate.edges(cycles)[-1] + generate.PERIOD / 2
    supplies = [f"supply_{name}" for name in names]
    lines, times, _ = generate.harness("model blocks", cycles, contents, stop, 0.2, hold=generate.PERIOD - SETUP_NS,
                                       preamble=preamble(header, netlist, top),
                                       macro="chroma_lb_blocks", supplies=supplies, types=types,
                                       saves=[f"{source}#branch" for _, source in block_sources(names)])
    switch_modes(lines, times, switches)
    sources = ["* block supplies, each through 1 ohm"]
    for name in names:
        sources += [f"vblock_{name} feed_{name} 0 {{vdd}}", f"rblock_{name} feed_{name} supply_{name} 1",
                    f".ic v(supply_{name})={{vdd}}"]
    control = lines.index(".control")
    lines[control:control] = sources + [""]
    lines += generate.read_checks(cycles, times)
    figures = []
    for read, index in BLOCK_READS.items():
        for name, source in block_sources(names):
            figure = f"{read}_{name}"
            lines += [generate.charge_measure(f"charge_{figure}", source, times, index, before=WINDOW_NS),
                      f"let {figure}_pj = -charge_{figure} * level * 1e12"]
            figures.append(f"{figure}_pj")
    lines += generate.report(["bit_errors", *figures])
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def compared_cycles():
    """The macro run's accesses, its measured reads as (cycle, word, code) and its change to code 1
    as (cycle, pin, level)."""
    read, write = generate.read, generate.write
    cycles, measured = [generate.idle()], []
    for address, word in enumerate(COMPARED_WORDS):
        cycles += [read(address, word)] * 3
        measured.append((len(cycles) - 2, word, 0))
    first, second = ALTERNATION
    cycles.append(read(ALTERNATION_ADDRESS, first))
    for word in (second, first):
        cycles += [write(ALTERNATION_ADDRESS, word), *[read(ALTERNATION_ADDRESS, word, data=word)] * 2]
        measured.append((len(cycles) - 2, word, 0))
    cycles += [generate.idle()] * 2
    switches = [(len(cycles) - 1, "code", 1)]
    for address, word in enumerate(CODE_COMPARED_WORDS, CODE_ADDRESS):
        cycles += [read(address, word)] * 3
        measured.append((len(cycles) - 2, word, 1))
    return cycles + [generate.idle()], measured, switches


def compared_contents():
    """The words written before the macro run's accesses as (word, code), the code-1 words first."""
    contents = [(generate.CHROMA_WORDS[row % 4], 0) for row in range(generate.WORDS)]
    contents[:len(COMPARED_WORDS)] = [(word, 0) for word in COMPARED_WORDS]
    contents[ALTERNATION_ADDRESS] = (ALTERNATION[0], 0)
    contents[CODE_ADDRESS:CODE_ADDRESS + len(CODE_COMPARED_WORDS)] = [(word, 1) for word in CODE_COMPARED_WORDS]
    return contents


def macro_deck(header, netlist, top, types):
    """The macro run. The harness stores its contents as given in code 0, so the code-1 words are
    given coded."""
    cycles, measured, switches = compared_cycles()
    stop = generate.edges(cycles)[-1] + generate.PERIOD / 2
    stored = [coded(word, code) for word, code in compared_contents()]
    lines, times, _ = generate.harness("model macro", cycles, stored, stop, 0.2, hold=generate.PERIOD - SETUP_NS,
                                       preamble=preamble(header, netlist, top), types=types, saves=["vfeed#branch"])
    switch_modes(lines, times, switches)
    return read_energy_tail(lines, cycles, times, [index for index, _, _ in measured], before=WINDOW_NS)


def read_energy_tail(lines, cycles, times, reads, before):
    """The end of a macro deck: its read checks, the vdd energy of each read from before ns ahead
    of its edge, and the report."""
    lines = lines + generate.read_checks(cycles, times)
    figures = []
    for index in reads:
        lines += [generate.charge_measure(f"charge_read{index}", "vfeed", times, index, before=before),
                  f"let read{index}_pj = -charge_read{index} * level * 1e12"]
        figures.append(f"read{index}_pj")
    lines += generate.report(["bit_errors", *figures])
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sequence_cycles():
    """The sequence run's accesses and the cycles of its reads."""
    stored = {}
    cycles = [generate.idle()]
    for access in (*SEQUENCE_WRITES, *SEQUENCE_READS, *SEQUENCE_MIXED):
        if isinstance(access, tuple):
            stored[access[0]] = access[1]
            cycles.append(generate.write(*access))
        else:
            cycles.append(generate.read(access, stored[access], data=cycles[-1].data))
    measured = [index for index, cycle in enumerate(cycles) if cycle.en and not cycle.we]
    return cycles + [generate.idle(addr=cycles[-1].addr, data=cycles[-1].data)], measured


def sequence_groups(cycles, measured):
    """The sequence run's reads by row: the line's reads, the reads right after a write, the
    probable word read right after its complement, and the probable word read right after itself
    where the address change flips both bits of both predecoder groups, or of one group while the
    other keeps its line."""
    line = measured[:len(SEQUENCE_READS)]
    after_write = [index for index in measured if cycles[index - 1].en and cycles[index - 1].we]

    def after_read_of(index, word):
        return cycles[index].expect == generate.PROBABLE and cycles[index - 1].en and not cycles[index - 1].we \
            and cycles[index - 1].expect == word

    after_complement = [index for index in measured if after_read_of(index, generate.COMPLEMENT)]
    flipped = {index: flipped_groups(cycles[index - 1].addr, cycles[index].addr) for index in measured
               if after_read_of(index, generate.PROBABLE)}
    return {"sequence": line, "after_write": after_write, "after_complement": after_complement,
            "both_groups": [index for index, groups in flipped.items() if groups == (2, 2)],
            "one_group": [index for index, groups in flipped.items() if sorted(groups) == [0, 2]]}


def flipped_groups(previous, address):
    """Address bits that flip in each predecoder group, addr[1:0] first."""
    change = previous ^ address
    return bin(change & 3).count("1"), bin(change >> 2 & 3).count("1")


def sequence_deck(header, netlist, top, types):
    cycles, measured = sequence_cycles()
    stop = generate.edges(cycles)[-1] + generate.PERIOD / 2
    contents = [generate.COMPLEMENT] * generate.WORDS
    lines, times, _ = generate.harness("model sequence", cycles, contents, stop, 0.2, hold=generate.PERIOD - SETUP_NS,
                                       preamble=preamble(header, netlist, top), types=types, saves=["vfeed#branch"])
    return read_energy_tail(lines, cycles, times, measured, before=WINDOW_NS)


def read_printed(text, names):
    """{name: value} for each name that ngspice printed as 'name = value'; a missing, failed or
    non-finite figure is an error."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} was printed as '{match.group(2)}'")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return values


def non_probable(word, types):
    return sum((word >> bit & 1) != types[bit] for bit in range(BITS))


def block_energies(values, read, names):
    """Energy of one measured read by block group, in pJ."""
    groups = {}
    for name, _ in block_sources(names):
        group = name.rstrip("0123456789")
        groups[group] = groups.get(group, 0.0) + values[f"{read}_{name}_pj"]
    return groups


def bit_slice(values, read, bit, names):
    """Energy of every block of one bit, in pJ; a bit that has none fails."""
    supplies = [name for name in names if bit_of(name) == bit]
    if not supplies:
        raise BenchError(f"no block of bit {bit} has a supply of its own")
    return sum(values[f"{read}_{name}_pj"] for name in supplies)


def parameters(values, types, names):
    """FIXED_PJ, BIT_PJ, RISE_PJ, FALL_PJ, GROUP_PJ, GROUP_BOTH_PJ, TURN_PJ and IDLE_PJ of the model
    from the block run's energies. Each read that changes q or the groups is taken against the
    steady read of its own word."""
    discharging = [bit for bit in range(BITS) if (BLOCK_WORD >> bit & 1) != types[bit]]
    holding = [bit for bit in range(BITS) if bit not in discharging]
    if not discharging or not holding:
        raise BenchError("the block word must hold both probable and non-probable bits")
    bit_pj = (sum(bit_slice(values, "steady", bit, names) for bit in discharging) / len(discharging)
              - sum(bit_slice(values, "steady", bit, names) for bit in holding) / len(holding))

    total = {read: sum(block_energies(values, read, names).values()) for read in BLOCK_READS if read not in ("code", "truncated")}
    fixed_pj = total["steady"] - bit_pj * len(discharging)
    group_pj = (total["address"] - total["steady"]) / CHANGED_GROUPS
    group_both_pj = (total["flipped"] - total["steady"]) / CHANGED_GROUPS
    falling = bin(BLOCK_WORD & ~LOWERED_WORD & 0xFFFF).count("1")
    rising = bin(RAISED_WORD & ~LOWERED_WORD & 0xFFFF).count("1")
    if not falling or not rising or LOWERED_WORD & ~BLOCK_WORD or LOWERED_WORD & ~RAISED_WORD:
        raise BenchError("the lowered word must only lower q bits and the raised word only raise them")
    fall_pj = (total["lowered"] - total["lowered_steady"] - group_pj * CHANGED_GROUPS) / falling
    rise_pj = (total["raised"] - total["raised_steady"] - group_pj * CHANGED_GROUPS) / rising
    return {"fixed_pj": fixed_pj, "bit_pj": bit_pj, "rise_pj": rise_pj, "fall_pj": fall_pj, "group_pj": group_pj,
            "group_both_pj": group_both_pj, "turn_pj": total["turn"] - total["settled"], "idle_pj": total["idle"]}


def mode_parameters(values, found, types, names):
    """DECODE_PJ and FIXED_TRUNCATED_PJ from the steady reads of BLOCK_WORD in code 0, in code 1 and
    in code 1 with truncation. Decoding is the difference of the first two, for each byte read
    with MSB 0, and the truncated fixed part is what the third leaves once its discharged
    columns and its decoding are taken off."""
    steady = {read: sum(block_energies(values, read, names).values()) for read in ("steady", "code", "truncated")}
    decoded = decoded_bytes(BLOCK_WORD)
    if not decoded:
        raise BenchError("the block word has no byte with MSB 0, so the block run cannot measure decoding")
    decode_pj = (steady["code"] - steady["steady"]) / decoded
    counted = [bit for bit in range(BITS) if not TRUNCATED_BITS >> bit & 1]
    discharging = sum((BLOCK_WORD >> bit & 1) != types[bit] for bit in counted)
    fixed_truncated_pj = steady["truncated"] - found["bit_pj"] * discharging - decode_pj * decoded
    return {"decode_pj": decode_pj, "fixed_truncated_pj": fixed_truncated_pj}


def shipped_testbench(corner):
    """An Icarus testbench that prints the energy figures of the model as it ships."""
    lines = [*testbench_head("model_shipped_bench", {}, corner), "  initial begin",
             *(f"    $display(\"{name} = %.6f\", dut.{name.upper()});" for name in FIGURES), "    $finish;", "  end", "",
             "endmodule"]
    return "\n".join(lines) + "\n"


def shipped_figures(folder, corner):
    text = run_testbench(folder, shipped_testbench(corner), "model_shipped_bench", "model_shipped_bench", "shipped")
    return read_printed(text, FIGURES)


def worst_drift(shipped, found):
    """Largest difference of a shipped figure from the block run's, in percent of the block run's."""
    drifts = []
    for name in FIGURES:
        if name not in shipped or name not in found:
            raise BenchError(f"{name} is missing from the {'shipped' if name not in shipped else 'measured'} figures")
        if found[name] <= 0:
            raise BenchError(f"the block run's {name} of {found[name]} pJ is not positive")
        drifts.append(abs(shipped[name] - found[name]) / found[name] * 100)
    return max(drifts)


def worst_error(model, macro):
    """Largest error of the model against the macro, in percent of the macro's energy, over words."""
    if not macro or len(model) != len(macro):
        raise BenchError(f"{len(model)} model energies against {len(macro)} of the macro")
    errors = []
    for modelled, simulated in zip(model, macro):
        if simulated <= 0:
            raise BenchError(f"the macro's read energy {simulated} pJ is not positive")
        errors.append(abs(modelled - simulated) / simulated * 100)
    return max(errors)


def testbench_head(module, parameters_pj, corner, declarations=(), code=0, truncate=0):
    """Opening lines of a model testbench: the pins, the model with the given figures, or as it
    ships where none are given, and clk."""
    overrides = "".join(f", .{name.upper()}({value:.6f})" for name, value in parameters_pj.items())
    return ["`timescale 1ns/1ps", f"module {module};", "",
            "  logic clk = 0, en = 0, we = 0, pd = 0;", "  logic rst_n;", "  logic [3:0] addr = 0;", "  logic [15:0] d = 0;",
            "  logic [2:0] wake_cycles = 3'd1;", f"  logic code = {code}, truncate = {truncate};", "  logic [15:0] q;",
            "  logic ready;", *declarations, "",
            f"  chroma_lb_model #(.CORNER(\"{corner}\"){overrides}) dut (",
            "    .clk, .en, .we, .addr, .d, .q, .pd, .wake_cycles, .code, .truncate, .ready, .rst_n);", "",
            f"  always #{generate.PERIOD / 2:g} clk = !clk;", ""]


def run_testbench(folder, text, module, stem, logs):
    """Compile and run a model testbench in Icarus, and return what it printed."""
    bench = folder / f"{stem}.sv"
    bench.write_text(text)
    program = folder / f"{stem}.vvp"
    sources = [str(ROOT / "model/chroma_lb_model.sv"), str(ROOT / "rtl/bit_statistics.sv"), str(bench)]
    run(["iverilog", *icarus.sequencer_arguments(), "-I", str(ROOT / "model"), "-s", module, "-o", str(program), *sources],
        folder / f"{logs}_compile.log", ICARUS_MINUTES, folder)
    return run(["vvp", "-n", str(program)], folder / f"{logs}_run.log", ICARUS_MINUTES, folder)


def model_testbench(parameters_pj, corner):
    """An Icarus testbench that runs the macro run's accesses through the model, with code changed
    at the same times, and prints the energy of each measured read."""
    cycles, measured, switches = compared_cycles()
    measured_indices = {index for index, _, _ in measured}
    switched = {index: (pin, level) for index, pin, level in switches}
    lines = [*testbench_head("model_energy_bench", parameters_pj, corner, code=1),
             "  // inputs are set 1 ns after an edge and sampled at the next one",
             "  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);",
             "    en = enable;", "    we = write;", "    addr = address;", "    d = data;", "    @(posedge clk);", "    #1;",
             "  endtask", "", "  initial begin", "    #1 rst_n = 0;", "    #1 rst_n = 1;", "    wait (ready);", "    @(negedge clk);", ""]
    contents = list(enumerate(compared_contents()))
    lines.append("    // contents, written before the compared accesses, the code-1 words first")
    for code in (1, 0):
        lines += [f"    access(1, 1, 4'd{address}, 16'h{word:04X});" for address, (word, written) in contents if written == code]
        lines += ["    access(0, 0, 4'd0, 16'h0000);"] * 2
        if code:
            lines += ["    code = 0;", "    #0.5;"]
    lines.append("")
    lines.append("    // the macro run's accesses, each printed after its edge")
    for index, cycle in enumerate(cycles):
        if index in switched:
            pin, level = switched[index]
            lines += [f"    {{en, we, addr, d}} = {{1'b{cycle.en}, 1'b{cycle.we}, 4'd{cycle.addr}, 16'h{cycle.data:04X}}};",
                      "    @(posedge clk);", f"    #{MODE_CHANGE_NS:g} {pin} = {level};", f"    #{1 - MODE_CHANGE_NS:g};"]
        else:
            lines.append(f"    access({cycle.en}, {cycle.we}, 4'd{cycle.addr}, 16'h{cycle.data:04X});")
        if index in measured_indices:
            lines += ["    #3;", f"    $display(\"read{index}_pj = %.6f\", dut.read_energy_pj);",
                      f"    if (q !== 16'h{cycle.expect:04X}) $display(\"read{index}_wrong = 1\");"]
    lines += ["    @(posedge clk);", "    $display(\"violations = %0d\", dut.violations);", "    $finish;", "  end", "", "endmodule"]
    return "\n".join(lines) + "\n"


def sequence_testbench(parameters_pj, corner):
    """An Icarus testbench that runs the sequence run's accesses through the model, each cycle's
    inputs set SETUP_NS before its edge, and prints the energy of each read."""
    cycles, measured = sequence_cycles()
    lines = [*testbench_head("model_sequence_bench", parameters_pj, corner),
             "  task automatic access(input logic enable, input logic write, input logic [3:0] address, input logic [15:0] data);",
             "    {en, we, addr, d} = {enable, write, address, data};", "    @(posedge clk);", "    #3;", "  endtask", "",
             "  initial begin", "    #1 rst_n = 0;", "    #1 rst_n = 1;", f"    #{generate.FIRST_EDGE - 2 - SETUP_NS:g};"]
    for index, cycle in enumerate(cycles):
        lines.append(f"    access({cycle.en}, {cycle.we}, 4'd{cycle.addr}, 16'h{cycle.data:04X});")
        if index in measured:
            lines += [f"    $display(\"read{index}_pj = %.6f\", dut.read_energy_pj);",
                      f"    if (q !== 16'h{cycle.expect:04X}) $display(\"read{index}_wrong = 1\");"]
        lines.append(f"    #{generate.PERIOD - 3 - SETUP_NS:g};")
    lines += ["    $display(\"violations = %0d\", dut.violations);", "    $finish;", "  end", "", "endmodule"]
    return "\n".join(lines) + "\n"


def sequence_energies(folder, parameters_pj, corner):
    text = run_testbench(folder, sequence_testbench(parameters_pj, corner), "model_sequence_bench", "model_sequence_bench",
                         "sequence")
    _, measured = sequence_cycles()
    values = read_printed(text, [f"read{index}_pj" for index in measured] + ["violations"])
    if values["violations"] or "_wrong = 1" in text:
        raise BenchError("the model flagged a timing violation or read a word wrong, see sequence_run.log")
    return [values[f"read{index}_pj"] for index in measured]


def frames_testbench(parameters_pj, corner, frames, code=0, truncate=0):
    """An Icarus testbench that writes every word of the frames through the model, each frame row
    of consecutive words to consecutive addresses as a line buffer fills, and prints the model's
    expected read energy from the statistics that it counted."""
    lines = [*testbench_head("model_frames_bench", parameters_pj, corner, [f"  logic [15:0] frame [{FRAME_WORDS}];"], code, truncate),
             "  task automatic write_frame();",
             f"    for (int index = 0; index < {FRAME_WORDS}; index++) begin",
             "      @(negedge clk);", "      {en, we, addr, d} = {1'b1, 1'b1, 4'(index), frame[index]};", "    end",
             "    @(negedge clk);", "    en = 0;", "  endtask", "",
             "  initial begin", "    #1 rst_n = 0;", "    #1 rst_n = 1;", "    wait (ready);"]
    for path in frames:
        lines += [f"    $readmemh(\"{path}\", frame);", "    write_frame();"]
    lines += ["    @(posedge clk);", "    $display(\"frame_words = %0d\", dut.words);",
              "    $display(\"frames_pj = %.6f\", dut.expected_read_energy_pj());",
              "    $display(\"violations = %0d\", dut.violations);", "    $finish;", "  end", "", "endmodule"]
    return "\n".join(lines) + "\n"


# frames runs by mode, as (name, code, truncate)
FRAMES_MODES = (("frames", 0, 0), ("frames_code", 1, 0), ("frames_truncated", 1, 1))


def frames_energy(folder, parameters_pj, corner, frames_folder=ROOT / "tests/cases/frames", code=0, truncate=0, name="frames"):
    frames = sorted(Path(frames_folder).glob("*.hex"))
    if not frames:
        raise BenchError(f"no frames in {frames_folder}")
    text = run_testbench(folder, frames_testbench(parameters_pj, corner, frames, code, truncate), "model_frames_bench",
                         f"model_{name}_bench", name)
    values = read_printed(text, ["frame_words", "frames_pj", "violations"])
    if values["violations"]:
        raise BenchError(f"the model flagged a timing violation in the frames run, see {name}_run.log")
    if values["frame_words"] != FRAME_WORDS * len(frames):
        raise BenchError(f"the model counted {values['frame_words']:g} frame words, not {FRAME_WORDS * len(frames)}")
    return values["frames_pj"]


def stream_words(path, row=STREAM_ROW):
    words = frames.read_words(path)
    if len(words) != FRAME_WORDS:
        raise BenchError(f"{path} holds {len(words)} words, not {FRAME_WORDS}")
    return words[row * FRAME_WIDTH:row * FRAME_WIDTH + generate.WORDS]


def stream_testbench(parameters_pj, corner, words):
    """An Icarus testbench that writes the words to consecutive addresses, reads them back in
    order and prints the model's mean read energy over those reads."""
    lines = [*testbench_head("model_stream_bench", parameters_pj, corner, ["  real total = 0;"]),
             "  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);",
             "    {en, we, addr, d} = {1'b1, write, address, data};", "    @(posedge clk);", "    #3;", "  endtask", "",
             "  initial begin", "    #1 rst_n = 0;", "    #1 rst_n = 1;", "    wait (ready);", "    @(negedge clk);"]
    lines += [f"    access(1, 4'd{address}, 16'h{word:04X});" for address, word in enumerate(words)]
    for address, word in enumerate(words):
        lines += [f"    access(0, 4'd{address}, 16'h0000);", "    total += dut.read_energy_pj;",
                  f"    if (q !== 16'h{word:04X}) $display(\"stream_wrong = 1\");"]
    lines += ["    en = 0;", "    @(posedge clk);", f"    $display(\"stream_pj = %.6f\", total / {len(words)});",
              "    $display(\"violations = %0d\", dut.violations);", "    $finish;", "  end", "", "endmodule"]
    return "\n".join(lines) + "\n"


def stream_energy(folder, parameters_pj, corner, words, name):
    text = run_testbench(folder, stream_testbench(parameters_pj, corner, words), "model_stream_bench", f"model_stream_{name}",
                         f"stream_{name}")
    values = read_printed(text, ["stream_pj", "violations"])
    if values["violations"] or "stream_wrong = 1" in text:
        raise BenchError(f"the model flagged a timing violation or read a word wrong, see stream_{name}_run.log")
    return values["stream_pj"]


def run(command, log, minutes, cwd):
    try:
        with open(log, "w", encoding="utf-8") as handle:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {minutes} minutes, see {log}")
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error.strerror}")
    text = Path(log).read_text(encoding="utf-8", errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def simulate(folder, name, deck, names):
    (folder / ".spiceinit").write_text(SPICE_INIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    text = run(["ngspice", "-b", str(path)], folder / f"{name}.log", NGSPICE_MINUTES, folder)
    values = read_printed(text, names)
    if values["bit_errors"] != 0:
        raise BenchError(f"the {name} run read {values['bit_errors']:g} bits wrong")
    return values


def model_energies(folder, parameters_pj, corner):
    text = run_testbench(folder, model_testbench(parameters_pj, corner), "model_energy_bench", "model_energy_bench", "model")
    _, measured, _ = compared_cycles()
    values = read_printed(text, [f"read{index}_pj" for index, _, _ in measured] + ["violations"])
    if values["violations"] or "_wrong = 1" in text:
        raise BenchError("the model flagged a timing or mode violation or read a word wrong, see model_run.log")
    return [values[f"read{index}_pj"] for index, _, _ in measured]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    top = ROOT / "cells/chroma_lb.spice"
    try:
        text = top.read_text()
        types = top_netlist.column_types(text)
        names = supply_names(text)
        blocks_top = folder / "chroma_lb_blocks.spice"
        blocks_top.write_text(block_netlist(text))

        block_names = ["bit_errors", *(f"{read}_{name}_pj" for read in BLOCK_READS for name, _ in block_sources(names))]
        block_values = simulate(folder, "blocks", block_deck(header, netlist, blocks_top, types, names), block_names)
        found = parameters(block_values, types, names)
        found |= mode_parameters(block_values, found, types, names)

        _, measured, _ = compared_cycles()
        macro_names = ["bit_errors", *(f"read{index}_pj" for index, _, _ in measured)]
        macro_values = simulate(folder, "macro", macro_deck(header, netlist, top, types), macro_names)
        macro = [macro_values[f"read{index}_pj"] for index, _, _ in measured]
        model = model_energies(folder, found, corner)
        errors = {code: worst_error([modelled for modelled, (_, _, read_code) in zip(model, measured) if read_code == code],
                                    [simulated for simulated, (_, _, read_code) in zip(macro, measured) if read_code == code])
                  for code in (0, 1)}

        shipped = shipped_figures(folder, corner)
        drift = worst_drift(shipped, found)
        sequence, sequence_measured = sequence_cycles()
        sequence_names = ["bit_errors", *(f"read{index}_pj" for index in sequence_measured)]
        sequence_values = simulate(folder, "sequence", sequence_deck(header, netlist, top, types), sequence_names)
        sequence_macro = [sequence_values[f"read{index}_pj"] for index in sequence_measured]
        sequence_model = sequence_energies(folder, {}, corner)
        position = {index: number for number, index in enumerate(sequence_measured)}
        sequence_errors = {name: worst_error([sequence_model[position[index]] for index in indices],
                                             [sequence_macro[position[index]] for index in indices])
                           for name, indices in sequence_groups(sequence, sequence_measured).items()}

        frames_figures = {name: frames_energy(folder, found, corner, code=code, truncate=truncate, name=name)
                          for name, code, truncate in FRAMES_MODES}
        streams = {scene: stream_energy(folder, found, corner, stream_words(ROOT / f"tests/cases/frames/{scene}.hex"), scene)
                   for scene in STREAM_SCENES}
    except (BenchError, icarus.IcarusError, OSError, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    with open(folder / "model_words.txt", "w", encoding="utf-8") as handle:
        handle.write("code word k model_pj macro_pj error_pct\n")
        for (_, word, code), modelled, simulated in zip(measured, model, macro):
            handle.write(f"{code} {word:04X} {non_probable(coded(word, code), types)} {modelled:.4f} {simulated:.4f} "
                         f"{(modelled - simulated) / simulated * 100:+.2f}\n")
    with open(folder / "model_sequence.txt", "w", encoding="utf-8") as handle:
        handle.write("cycle address word before model_pj macro_pj error_pct\n")
        for index, modelled, simulated in zip(sequence_measured, sequence_model, sequence_macro):
            before = "write" if sequence[index - 1].we else "read"
            handle.write(f"{index} {sequence[index].addr} {sequence[index].expect:04X} {before} {modelled:.4f} {simulated:.4f} "
                         f"{(modelled - simulated) / simulated * 100:+.2f}\n")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    for name, value in shipped.items():
        print(f"shipped_{name} = {value:.4f}")
    print(f"figures_drift_pct = {drift:.3f}")
    for name, value in sequence_errors.items():
        print(f"{name}_error_pct = {value:.3f}")
    print(f"sequence_sum_error_pct = {(sum(sequence_model) - sum(sequence_macro)) / sum(sequence_macro) * 100:.3f}")
    for group, value in block_energies(block_values, "steady", names).items():
        print(f"steady_{group}_pj = {value:.4f}")
    print(f"energy_error_pct = {errors[0]:.3f}")
    print(f"energy_code_error_pct = {errors[1]:.3f}")
    for name, value in frames_figures.items():
        print(f"{name}_pj = {value:.4f}")
    for scene, value in streams.items():
        print(f"stream_{scene}_pj = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
