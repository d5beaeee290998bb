#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

RUN_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(\d)v(\d\d)_(m?\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOMINAL = re.compile(rf"^(\w+)=({NUMBER})$")
MISMATCH = re.compile(rf"^(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)$")
ROW = re.compile(rf"^row (\w+), (met|missed)(?: on the (\w+))?: ({NUMBER})(?: (\S+))? "
                 rf"\((at least|at most) ({NUMBER})\) at (.+)$")
ROW_NOT_MEASURED = re.compile(r"^row (\w+), not measured: (.+)$")
CPU = re.compile(rf"^cpu time: ({NUMBER}) s user, ({NUMBER}) s system, (\d+) kB peak$")
TIME_STATUS = re.compile(r"^Command exited with non-zero status \d+$")
TIME_SIGNAL = re.compile(r"^Command terminated by signal (\d+)$")
EXIT = re.compile(r"^exit status (\d+)$")
MORE = re.compile(r"^(.*) and (\d+) more$")

DECK_TITLE = re.compile(rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C")
DECK_CORNER = re.compile(r"(?im)^\.include\s+\S*/corners/(\w+)\.spice\s*$")
DECK_TEMPERATURE = re.compile(rf"(?im)^\.temp\s+({NUMBER})\s*$|^\.options?\b.*\btemp\s*=\s*({NUMBER})")
DECK_PARAMETERS = re.compile(r"(?im)^\.param\s+(.*)$")
DECK_SUPPLY = re.compile(rf"(?i)(?<![\w.])vdd\s*=\s*({NUMBER})(?![\w.])")
DECK_SUPPLY_SOURCE = re.compile(r"(?im)^v\S*\s+(\S+)\s+0\s+(?:dc\s+)?\{vdd\}\s*$")
LOG_TEMPERATURE = re.compile(rf"Doing analysis at TEMP = ({NUMBER})")
LOG_LEVEL = re.compile(rf"(?m)^level\s*=\s*({NUMBER})")

TOLERANCE = 1e-3

PAGE_START = ".. the table below is written by benches/crossings.py"
PAGE_END = ".. end of the written table"


class RunError(Exception):
    pass


def asked_condition(name):
    """(process, supply in volts, temperature in C) from a run name such as ff_1v98_m40."""
    match = RUN_NAME.match(name)
    if not match:
        raise RunError(f"{name} is not a crossing name")
    process, volts, hundredths, temperature = match.groups()
    return process, float(f"{volts}.{hundredths}"), float(temperature.replace("m", "-"))


def same(first, second):
    return abs(first - second) <= TOLERANCE


def parse_where(where, bench):
    """Corner and settings of a figure line's place, such as 'ff_1v98_125 temp=-40.0 vdd=1.98'."""
    words = where.split()
    if not words:
        raise RunError(f"{bench}: a figure line names no place")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        try:
            if not equals:
                raise ValueError(word)
            settings[name] = float(value)
        except ValueError:
            raise RunError(f"{bench}: cannot read the place '{where}'")
    return words[0], settings


def parse_figures(body):
    """Figures of a figure line and the count that signoff left out, or None when the line
    carries an error instead."""
    figures = {}
    items = body.split(", ")
    more = MORE.match(items[-1])
    left_out = 0
    if more:
        items[-1], left_out = more.group(1), int(more.group(2))
    for item in items:
        nominal = NOMINAL.match(item)
        spread = MISMATCH.match(item)
        if nominal:
            figures[nominal.group(1)] = {"value": float(nominal.group(2)), "text": nominal.group(2)}
        elif spread:
            least, greatest, sigma = (float(spread.group(index)) for index in (2, 3, 4))
            figures[spread.group(1)] = {"least": least, "greatest": greatest, "sigma": sigma}
        else:
            return None
    return figures, left_out


def parse_log(text, bench):
    """Command, figures, rows, CPU time and exit status of one run's log."""
    lines = text.splitlines()
    result = {"command": None, "exit": None, "places": [], "figures": {}, "left_out": 0, "rows": [],
              "errors": [], "cpu_seconds": None, "peak_kb": None, "signal": None}
    if not lines or not lines[0].startswith("command: "):
        raise RunError(f"{bench}: the log does not begin with the command")
    result["command"] = lines[0][len("command: "):].strip()

    for line in lines[1:]:
        if not line.strip():
            continue
        status = EXIT.match(line)
        row = ROW.match(line)
        missing = ROW_NOT_MEASURED.match(line)
        cpu = CPU.match(line)
        signal = TIME_SIGNAL.match(line)
        if status:
            if result["exit"] is not None:
                raise RunError(f"{bench}: two exit statuses in the log")
            result["exit"] = int(status.group(1))
        elif result["exit"] is not None:
            raise RunError(f"{bench}: text after the exit status: '{line.strip()}'")
        elif cpu:
            if result["cpu_seconds"] is not None:
                raise RunError(f"{bench}: two CPU times in the log")
            result["cpu_seconds"] = float(cpu.group(1)) + float(cpu.group(2))
            result["peak_kb"] = int(cpu.group(3))
        elif signal:
            result["signal"] = int(signal.group(1))
        elif TIME_STATUS.match(line):
            continue
        elif row:
            result["rows"].append({
                "name": row.group(1), "met": row.group(2) == "met", "netlist": row.group(3),
                "value": float(row.group(4)), "text": row.group(4), "unit": row.group(5) or "",
                "bound": row.group(6), "limit": float(row.group(7)), "where": row.group(8)})
        elif missing:
            result["rows"].append({"name": missing.group(1), "met": False, "netlist": None,
                                   "value": None, "unit": "", "bound": None, "limit": None,
                                   "where": missing.group(2)})
        elif line.startswith("Not a sign-off."):
            continue
        elif line.startswith(bench + " ") and ": " in line:
            place, body = line[len(bench) + 1:].split(": ", 1)
            place = place.removesuffix(" mismatch")
            result["places"].append(parse_where(place, bench))
            parsed = parse_figures(body)
            if parsed is None:
                result["errors"].append(body.strip())
            else:
                result["figures"].update(parsed[0])
                result["left_out"] += parsed[1]
        else:
            raise RunError(f"{bench}: unread line in the log: '{line.strip()}'")

    if result["exit"] is None:
        raise RunError(f"{bench}: the log has no exit status, so the run did not finish")
    return result


def supply_in_log(text, nodes):
    """Supply voltages that an ngspice log shows, at the operating point of the given source nodes
    or as a measure named level."""
    values = []
    in_solution = False
    for line in text.splitlines():
        if "Initial Transient Solution" in line or "Operating Point" in line:
            in_solution = True
            continue
        fields = line.split()
        if in_solution and len(fields) == 2 and fields[0] in nodes:
            try:
                values.append(float(fields[1]))
            except ValueError:
                raise RunError(f"cannot read the operating point line '{line.strip()}'")
        elif in_solution and fields and fields[0].startswith("No."):
            in_solution = False
    values += [float(value) for value in LOG_LEVEL.findall(text)]
    return values


def check_folder(folder, process, supply, temperature):
    """Problems found in one ngspice run folder, and whether its log showed the supply."""
    problems = []
    deck_path, log_path = folder / "run.sp", folder / "run.log"
    if not deck_path.is_file() or not log_path.is_file():
        return [f"{folder.name}: run.sp or run.log is missing"], False
    deck = deck_path.read_text(encoding="utf-8", errors="replace")
    log = log_path.read_text(encoding="utf-8", errors="replace")

    title = DECK_TITLE.match(deck)
    if not title:
        problems.append(f"{folder.name}: the deck has no '* run at' title")
    elif (title.group(1) != process or not same(float(title.group(2)), supply)
          or not same(float(title.group(3)), temperature)):
        problems.append(f"{folder.name}: the deck's title reads '{title.group(0)}'")

    corners = set(DECK_CORNER.findall(deck))
    if corners != {process}:
        problems.append(f"{folder.name}: the deck includes the corners {sorted(corners) or 'of no process'}")

    temperatures = [first or second for first, second in DECK_TEMPERATURE.findall(deck)]
    if not temperatures or not same(float(temperatures[-1]), temperature):
        problems.append(f"{folder.name}: the deck's last temperature is {temperatures[-1:] or 'missing'}")

    # ngspice keeps the last of several .param lines for one name
    supplies = [value for line in DECK_PARAMETERS.findall(deck) for value in DECK_SUPPLY.findall(line)]
    if not supplies or not same(float(supplies[-1]), supply):
        problems.append(f"{folder.name}: the deck's last vdd is {supplies[-1:] or 'missing'}")

    analyses = LOG_TEMPERATURE.findall(log)
    if not analyses:
        problems.append(f"{folder.name}: the log names no analysis temperature")
    elif not all(same(float(value), temperature) for value in analyses):
        problems.append(f"{folder.name}: the log's analysis temperatures are {sorted(set(analyses))}")

    nodes = {node.lower() for node in DECK_SUPPLY_SOURCE.findall(deck)}
    try:
        shown = supply_in_log(log, nodes)
    except RunError as error:
        return problems + [f"{folder.name}: {error}"], False
    wrong = [value for value in shown if not same(value, supply)]
    if wrong:
        problems.append(f"{folder.name}: the log shows a supply of {wrong[0]} V")
    return problems, bool(shown)


def netlist_text(folder):
    """Which netlists a run simulated, from the netlist folder that signoff wrote. The kit's
    standard cells are the benches' drivers and are left out."""
    files = sorted((folder / "netlists").glob("*.spice"))
    if not files:
        raise RunError(f"{folder / 'netlists'} holds no netlist")
    extracted = []
    for path in files:
        if path.name.endswith(".schematic.spice"):
            continue
        with path.open(encoding="utf-8", errors="replace") as handle:
            first = handle.readline()
        if "extracted" not in first:
            raise RunError(f"{path} is neither a schematic nor an extracted netlist")
        if not path.name.startswith("sky130_"):
            extracted.append(path.name.removesuffix(".spice"))
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, schematic of the other cells"


def judge_run(log_path):
    """Everything known about one run, with the reasons that fail it."""
    log_path = Path(log_path)
    bench, name = log_path.parent.name, log_path.name.removesuffix(".log")
    run = {"bench": bench, "name": name, "figures": {}, "left_out": 0, "rows": [], "netlist": "",
           "folders": 0, "supply_logged": 0, "command": None, "cpu_seconds": None, "peak_kb": None,
           "made": False, "failures": []}
    try:
        process, supply, temperature = asked_condition(name)
        run.update(process=process, supply=supply, temperature=temperature)
        if not log_path.is_file():
            raise RunError(f"{log_path} is missing, so the run was not made")
        run["made"] = True
        result = parse_log(log_path.read_text(encoding="utf-8", errors="replace"), bench)
    except RunError as error:
        run["failures"].append(str(error))
        return run

    keys = ("command", "figures", "left_out", "rows", "cpu_seconds", "peak_kb")
    run.update({key: result[key] for key in keys})
    failures = run["failures"]
    if result["exit"] != 0:
        failures.append(f"signoff sim exited with status {result['exit']}")
    if result["signal"] is not None:
        failures.append(f"signoff sim was stopped by signal {result['signal']}")
    if result["cpu_seconds"] is None:
        failures.append("the log has no CPU time")
    failures += [f"error: {error}" for error in result["errors"]]
    if not result["figures"]:
        failures.append("no figure was printed")
    if not result["rows"]:
        failures.append("no row was judged")
    for row in result["rows"]:
        if not row["met"]:
            failures.append(f"row {row['name']} not met: {row['where']}")

    for corner, settings in result["places"]:
        if not corner.startswith(process):
            failures.append(f"ran at corner {corner}, not a {process} corner")
        for key, asked in (("vdd", supply), ("temp", temperature)):
            if key not in settings or not same(settings[key], asked):
                failures.append(f"ran at {key} {settings.get(key, 'of the corner')}, not {asked}")

    try:
        run["netlist"] = netlist_text(log_path.with_suffix(""))
    except RunError as error:
        failures.append(str(error))

    folders = sorted(path.parent for path in log_path.with_suffix("").glob(f"spec/{bench}/*/run.sp"))
    run["folders"] = len(folders)
    if not folders:
        failures.append("no ngspice run folder was found")
    for folder in folders:
        problems, logged = check_folder(folder, process, supply, temperature)
        failures += problems
        run["supply_logged"] += logged
    return run


def condition_text(run):
    if "supply" not in run:
        return run["name"]
    return f"{run['process']}, {run['supply']:.2f} V, {run['temperature']:g} C"


def figure_text(name, figure):
    if "value" in figure:
        return f"{name} = {figure['text']}"
    return f"{name} = {figure['least']:g} to {figure['greatest']:g}, sigma {figure['sigma']:g}"


def figures_text(run):
    """The figures of a run, or their count where signoff printed only some of them."""
    shown = [figure_text(name, figure) for name, figure in run["figures"].items()]
    if run["left_out"]:
        return f"{len(shown) + run['left_out']} figures, not all printed by signoff"
    return "; ".join(shown)


def row_text(row):
    if row["value"] is None:
        return f"{row['name']} not measured"
    verdict = "met" if row["met"] else "missed"
    value = f"{row['text']} {row['unit']}".strip()
    return f"{row['name']} = {value} ({row['bound']} {row['limit']:g}), {verdict}"


def verdict_text(run):
    if not run["made"] and "supply" in run:
        return "not run"
    return "fail" if run["failures"] else "pass"


def report(runs):
    lines = []
    for run in runs:
        lines.append(f"{run['bench']} {run['name']} ({condition_text(run)}): {verdict_text(run).upper()}")
        if run["command"]:
            lines.append(f"  command: {run['command']}")
        if run["figures"]:
            lines.append(f"  figures: {figures_text(run)}")
        for row in run["rows"]:
            netlist = f" on the {row['netlist']}" if row["netlist"] else ""
            lines.append(f"  row {row_text(row)}{netlist}")
        if run["netlist"]:
            lines.append(f"  netlist: {run['netlist']}")
        if run["cpu_seconds"] is not None:
            lines.append(f"  cpu time {run['cpu_seconds']:.1f} s, peak {run['peak_kb'] / 1024:.0f} MB")
        if run["folders"]:
            lines.append(f"  temperature and supply checked in {run['folders']} decks and logs, "
                         f"supply shown in {run['supply_logged']} of the logs")
        for failure in run["failures"]:
            lines.append(f"  failure: {failure}")
    failed = sum(1 for run in runs if run["failures"])
    lines.append(f"crossings: {len(runs)} runs, {failed} failed")
    return "\n".join(lines), failed


def escape(text):
    text = text.replace("\\", "\\\\")
    for special in "*`|":
        text = text.replace(special, "\\" + special)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def table(runs):
    """An RST list-table with one line for each run."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 7 14 20 24 14 6 15", "",
             "   * - Bench", "     - Run", "     - Figures", "     - Rows", "     - Netlist",
             "     - CPU (s)", "     - Verdict"]
    for run in runs:
        cells = [
            run["bench"],
            f"{run['name']} ({condition_text(run)})",
            figures_text(run),
            "; ".join(row_text(row) for row in run["rows"]),
            run["netlist"],
            "" if run["cpu_seconds"] is None else f"{run['cpu_seconds']:.0f}",
            "; ".join([verdict_text(run)] + run["failures"]),
        ]
        for index, cell in enumerate(cells):
            lines.append((("   * - " if index == 0 else "     - ") + escape(cell)).rstrip())

    timed = [run["cpu_seconds"] for run in runs if run["cpu_seconds"] is not None]
    failed = sum(1 for run in runs if run["failures"])
    lines += ["", f"{len(runs)} runs, {failed} failed, {len(timed)} with a CPU time, "
                  f"{sum(timed) / 60:.1f} CPU-minutes in all."]
    return "\n".join(lines)


def write_page(path, runs):
    """Put the table between the page's two marker comments."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    if text.count(PAGE_START) != 1 or text.count(PAGE_END) != 1:
        raise RunError(f"{path} must hold each marker of the written table once")
    head, rest = text.split(PAGE_START, 1)
    _, tail = rest.split(PAGE_END, 1)
    if not head.endswith("\n") or not tail.startswith("\n"):
        raise RunError(f"{path}: the markers of the written table must stand on lines of their own")
    path.write_text(f"{head}{PAGE_START}\n\n{table(runs)}\n\n{PAGE_END}{tail}", encoding="utf-8")


def main():
    parser = argparse.ArgumentParser(description="Judge the crossing runs from their logs.")
    parser.add_argument("--page", help="RST page whose written table is replaced")
    parser.add_argument("logs", nargs="+", help="build/crossings/BENCH/RUN.log")
    arguments = parser.parse_args()

    runs = [judge_run(path) for path in arguments.logs]
    text, failed = report(runs)
    print(text)
    if arguments.page:
        try:
            write_page(arguments.page, runs)
        except RunError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
