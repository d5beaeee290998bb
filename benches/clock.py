#!/usr/bin/env python3
"""Shortest clock phases at which rw meets its rows, or the clock held for 1 us, at one corner."""

import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "cells"), str(ROOT / "benches")]
import generate  # noqa: E402
import model  # noqa: E402

FIGURES = ["start_errors", "bit_errors", "access_ns", "extra_edges", "rbl_droop_pct"]

# an rbl within this fraction of the supply at a read's edge counts as precharged
PRECHARGED_PCT = 10.0

# phases in ns: the searched range, the other phase while one is searched, and the resolution
PHASE_RANGE = (1.0, 5.0)
RELAXED_PHASE = 5.0
RESOLUTION = 0.1

# runs at once, each a macro run of about 3 GB on one thread
WORKERS = int(os.environ.get("CLOCK_WORKERS", "4"))


def access_limit(path=ROOT / "signoff/chroma_lb.limits.toml"):
    """The binding read access limit, in ns, from the locked rows."""
    rows = tomllib.loads(path.read_text())["spec"]
    limits = [row["max"] for row in rows if row.get("figure") == "rw.access_ns" and not row.get("stretch")]
    if not limits:
        raise ValueError(f"{path} has no binding rw.access_ns row")
    return min(limits)


def meets(values, limit):
    """Whether a run meets rw's rows and precharged every rbl."""
    return (values["start_errors"] == 0 and values["bit_errors"] == 0 and values["extra_edges"] == 0
            and values["access_ns"] <= limit and values["rbl_droop_pct"] <= PRECHARGED_PCT)


class Runner:
    def __init__(self, folder, header, netlist, limit):
        self.folder, self.limit = folder, limit
        self.preamble = model.preamble(header, netlist, ROOT / "cells/chroma_lb.spice")
        self.results = {}

    def point(self, high, low, held=False):
        high, low = round(high, 3), round(low, 3)
        key = (high, low, held)
        if key not in self.results:
            name = f"{'held' if held else 'clock'}_{high:g}_{low:g}"
            run_folder = self.folder / name
            run_folder.mkdir(exist_ok=True)
            (run_folder / ".spiceinit").write_text(model.SPICE_INIT)
            deck = run_folder / f"{name}.sp"
            deck.write_text(generate.clocked(high, low, self.preamble, held))
            text = model.run(["ngspice", "-b", str(deck)], run_folder / f"{name}.log", model.NGSPICE_MINUTES, run_folder)
            # a figure printed as failed means the run did not meet rw's rows
            try:
                self.results[key] = model.read_printed(text, FIGURES)
            except model.BenchError:
                self.results[key] = None
        values = self.results[key]
        return values is not None and meets(values, self.limit)

    def points(self, pairs):
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            return list(pool.map(lambda pair: self.point(*pair), pairs))


def shortest(runner, pair, start, stop):
    """The shortest phase in start..stop that passes, to RESOLUTION, with pair(phase) giving the
    run's (high, low). Each round runs WORKERS phases at once across the bracket that is left."""
    failing, passing = start, stop
    while passing - failing > RESOLUTION + 1e-9:
        count = min(WORKERS, math.ceil((passing - failing) / RESOLUTION) - 1)
        step = (passing - failing) / (count + 1)
        phases = [round(failing + step * (index + 1), 2) for index in range(count)]
        for phase, passed in zip(phases, runner.points([pair(phase) for phase in phases])):
            if passed:
                passing = min(passing, phase)
        failing = max([failing] + [phase for phase in phases if phase < passing])
    if passing == stop and not runner.points([pair(stop)])[0]:
        return None
    return passing


def search(runner):
    high = shortest(runner, lambda phase: (phase, RELAXED_PHASE), *PHASE_RANGE)
    low = shortest(runner, lambda phase: (RELAXED_PHASE, phase), *PHASE_RANGE)
    if high is None or low is None:
        raise model.BenchError("rw fails even with a relaxed phase, see the runs in this folder")

    # both phases at their shortest need not pass together, so the period grows in steps
    steps = [index * RESOLUTION for index in range(WORKERS)]
    passed = runner.points([(high + step, low + step) for step in steps])
    if not any(passed):
        raise model.BenchError(f"no period up to {high + low + 2 * steps[-1]:g} ns passes, see the runs in this folder")
    step = steps[passed.index(True)]
    shortest_period = runner.results[(round(high + step, 3), round(low + step, 3), False)]
    return {"high_ns": high, "low_ns": low, "period_high_ns": high + step, "period_low_ns": low + step,
            "period_ns": high + low + 2 * step, "period_access_ns": shortest_period["access_ns"]}


def held(runner):
    key = (generate.PERIOD / 2, generate.PERIOD / 2, True)
    runner.point(*key)
    values = runner.results[key]
    if values is None:
        raise model.BenchError("the held run printed no figures, see its log")
    return {"held_bit_errors": values["bit_errors"], "held_extra_edges": values["extra_edges"],
            "held_access_ns": values["access_ns"], "held_rbl_droop_pct": values["rbl_droop_pct"]}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"clock: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        runner = Runner(folder, header, netlist, access_limit())
    except (OSError, ValueError, KeyError) as problem:
        print(f"clock: {problem}", file=sys.stderr)
        return 1
    try:
        figures, status = held(runner) if sys.argv[1:] == ["held"] else search(runner), 0
    except (model.BenchError, OSError) as problem:
        print(f"clock: {problem}", file=sys.stderr)
        figures, status = {}, 1

    # every run is kept, also when the search fails
    with open(folder / "clock_runs.txt", "w", encoding="utf-8") as handle:
        handle.write("# generated by benches/clock.py through make clock\n")
        handle.write("high_ns low_ns held " + " ".join(FIGURES) + " meets\n")
        for (high, low, is_held), values in sorted(runner.results.items()):
            row = " ".join(f"{values[name]:g}" for name in FIGURES) if values else "failed"
            handle.write(f"{high:g} {low:g} {int(is_held)} {row} {int(values is not None and meets(values, runner.limit))}\n")
        for name, value in figures.items():
            handle.write(f"# {name} = {value:.4g}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
