#!/usr/bin/env python3
"""Read, sample and write timing of the read column from the waveforms of benches/column.sp."""

import math
import os
import sys

DATA_FILE = "column.txt"
COLUMNS = {
    "time": "time",
    "vddp": "v(vddp)",
    "rwl0": "v(rwl0)",
    "wwl0": "v(wwl0)",
    "pchb": "v(pchb)",
    "sample": "v(sample)",
    "sn": "v(sn)",
    "q": "v(xcolumn.xcell0_q)",
    "qb": "v(xcolumn.xcell0_qb)",
    "select": "v(select)",
    "decoded": "v(read_data_decoded)",
}
MINIMUM_POINTS = 20

# a rising node counts as settled once it has covered this share of its swing to vddp
SETTLED_SHARE = 0.9


class WaveformError(Exception):
    pass


def read_waveforms(path):
    """{signal: list of values} with "time" in seconds, from a wrdata file with vector names."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = lines[0].split()
    missing = [name for name in COLUMNS.values() if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in the header")
    index = {signal: header.index(name) for signal, name in COLUMNS.items()}

    waves = {signal: [] for signal in COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        for signal, column in index.items():
            waves[signal].append(values[column])

    time = waves["time"]
    if len(time) < MINIMUM_POINTS:
        raise WaveformError(f"{path} holds {len(time)} points, fewer than {MINIMUM_POINTS}")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    if min(waves["vddp"]) <= 0.5:
        raise WaveformError(f"{path}: vddp falls to {min(waves['vddp']):.3f} V")
    return waves


def crossings(time, values, rising, start=-math.inf, stop=math.inf):
    """Times at which values cross zero in one direction inside [start, stop], linearly interpolated."""
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1], values[i]
        if (before < 0 <= after) if rising else (before > 0 >= after):
            instant = time[i - 1] + (time[i] - time[i - 1]) * before / (before - after)
            if start <= instant <= stop:
                found.append(instant)
    return found


def value_at(time, values, instant):
    for i in range(1, len(time)):
        if time[i] >= instant:
            if time[i] == time[i - 1]:
                return values[i]
            share = (instant - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def pulses(waves, signal):
    """(rise, fall) pairs of a wordline through half vddp."""
    time = waves["time"]
    level = [value - supply / 2 for value, supply in zip(waves[signal], waves["vddp"])]
    rises = crossings(time, level, True)
    falls = crossings(time, level, False)
    if level[0] >= 0:
        raise WaveformError(f"{signal} is high at the start")
    if len(rises) != len(falls) or any(fall < rise for rise, fall in zip(rises, falls)):
        raise WaveformError(f"{signal} ends high or has a fall without a rise")
    return list(zip(rises, falls))


def write(waves, pulse, value, limit):
    """(write time, margin) of one write through wwl0: from its rise to q and qb crossing,
    and from that crossing to its fall. The crossing is looked for until limit."""
    time = waves["time"]
    rise, fall = pulse
    difference = [q - qb for q, qb in zip(waves["q"], waves["qb"])]
    if (value_at(time, difference, rise) > 0) == bool(value):
        raise WaveformError(f"the cell already holds {value} when the write of {value} starts at {rise * 1e9:.3f} ns")
    flips = crossings(time, difference, bool(value), rise, limit)
    if not flips:
        raise WaveformError(f"the write of {value} at {rise * 1e9:.3f} ns never flips the cell")
    return flips[0] - rise, fall - flips[0]


def rise_in_read(waves, signal, pulse):
    """(half vddp, settled) crossing times of a node that rises from low in the read through pulse."""
    time = waves["time"]
    rise, fall = pulse
    supply = value_at(time, waves["vddp"], rise)
    start = value_at(time, waves[signal], rise)
    if start >= supply / 2:
        raise WaveformError(f"{signal} is already high at the rwl0 rise at {rise * 1e9:.3f} ns")

    trips = crossings(time, [value - supply / 2 for value in waves[signal]], True, rise, fall)
    if not trips:
        raise WaveformError(f"{signal} never crosses half vddp in the read at {rise * 1e9:.3f} ns")
    target = start + SETTLED_SHARE * (supply - start)
    settled = crossings(time, [value - target for value in waves[signal]], True, rise, fall)
    if not settled:
        raise WaveformError(f"{signal} never settles in the read at {rise * 1e9:.3f} ns")
    return trips[0], settled[0]


def discharging_read(waves, pulse):
    """Times from the rwl0 rise and sample margins of the read of a 1 through rwl0. In code 1 the
    same read flips the byte's select, and the decoded bit's latch input follows it."""
    time = waves["time"]
    rise, fall = pulse
    supply = value_at(time, waves["vddp"], rise)
    sample = crossings(time, [value - supply / 2 for value in waves["sample"]], True, rise, fall)
    if not sample:
        raise WaveformError(f"sample never rises in the read at {rise * 1e9:.3f} ns")

    sense_trip, sense_settled = rise_in_read(waves, "sn", pulse)
    select_trip, _ = rise_in_read(waves, "select", pulse)
    decoded_trip, decoded_settled = rise_in_read(waves, "decoded", pulse)
    return {
        "read_ns": (sense_trip - rise) * 1e9,
        "sample_margin_ns": (sample[0] - sense_settled) * 1e9,
        "select_ns": (select_trip - rise) * 1e9,
        "code_read_ns": (decoded_trip - rise) * 1e9,
        "code_sample_margin_ns": (sample[0] - decoded_settled) * 1e9,
    }


def probable_read(waves, pulse):
    """Times sn goes above half vddp from the rwl0 rise until pchb opens the precharge again."""
    time = waves["time"]
    rise, fall = pulse
    pchb = [value - supply / 2 for value, supply in zip(waves["pchb"], waves["vddp"])]
    reopen = crossings(time, pchb, False, fall)
    if not reopen:
        raise WaveformError(f"pchb does not fall after the read at {rise * 1e9:.3f} ns")
    sense = [value - supply / 2 for value, supply in zip(waves["sn"], waves["vddp"])]
    trips = len(crossings(time, sense, True, rise, reopen[0]))
    if value_at(time, sense, rise) >= 0:
        trips += 1
    return trips


def figures(waves):
    """Write, read and trip figures of the bench's four cycles: write 1, read 1, write 0, read 0."""
    writes = pulses(waves, "wwl0")
    reads = pulses(waves, "rwl0")
    if len(writes) != 2 or len(reads) != 2:
        raise WaveformError(f"expected 2 writes and 2 reads of row 0, found {len(writes)} and {len(reads)}")
    order = [writes[0], reads[0], writes[1], reads[1]]
    if any(later[0] < earlier[1] for earlier, later in zip(order, order[1:])):
        raise WaveformError("the wordline pulses are not in the order write, read, write, read")

    write_one_ns, margin_one_ns = (value * 1e9 for value in write(waves, writes[0], 1, reads[0][0]))
    write_zero_ns, margin_zero_ns = (value * 1e9 for value in write(waves, writes[1], 0, reads[1][0]))
    return {
        "write_one_ns": write_one_ns,
        "write_zero_ns": write_zero_ns,
        "write_ns": max(write_one_ns, write_zero_ns),
        "write_margin_ns": min(margin_one_ns, margin_zero_ns),
        **discharging_read(waves, reads[0]),
        "probable_trips": probable_read(waves, reads[1]),
    }


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("column: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(read_waveforms(os.path.join(folder, DATA_FILE)))
    except WaveformError as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
