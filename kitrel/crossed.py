# ------------------------------------------------------------------------------
# crossed.py  ---  block bench figures at the crossed corners
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from kitrel import MeasurementError
from kitrel.mismatch import Figure, list_table, relative, worst

GENERATOR = "kitrel/crossed.py"

FIGURE_PAIR  = re.compile(r"(\w+)=(\S+)")
FIGURE_RANGE = re.compile(r"(\S+?)\.\.(\S+)")
ROW_LINE     = re.compile(r"row (\w+), ([^:]+)(?:: (.*))?")
JUDGED       = re.compile(r"\S+ (?:[^(\s]+ )?\([^)]+\) "
                          r"at (?P<where>\w+)"
                          r"(?:; (?P<count>\d+) values from \S+ to \S+(?:, (?P<outside>\d+) outside)?)?")
NOT_MEASURED = re.compile(r"(\d+) of \d+ runs gave no value: ")
TRAILER      = "Not a sign-off."

# Per-corner verdicts
MET        = "met"
MISSED     = "missed"
NO_VALUE   = "no value"
NOT_JUDGED = "not judged"


@dataclass(frozen=True)
class Bench:
    name: str
    title: str
    figures: tuple


# A figure whose worst side is not known is listed with its least and its greatest,
# as is every figure of a bench that is not listed here.
BENCHES = (
    Bench("bias", "Bias generator", (
        Figure("tau_vbn_ns",       "VBN recovery time constant", "ns", "max", 2),
        Figure("t_vbn_settle_ns",  "VBN settling",               "ns", "max", 1),
        Figure("t_vcas_settle_ns", "VCAS settling",              "ns", "max", 1),
        Figure("ipd_ua",           "Power-down current",         "uA", "max", 6),
    )),
    Bench("window", "Capture window at the pins", (
        Figure("setup_ns",         "Setup needed",  "ns", "max",  3),
        Figure("hold_ns",          "Hold needed",   "ns", "max",  3),
        Figure("setup_margin_ns",  "Setup margin",  "ns", "min",  3),
        Figure("hold_margin_ns",   "Hold margin",   "ns", "min",  3),
        Figure("capture_delay_ns", "Capture delay", "ns", "both", 3),
    )),
    Bench("switching", "Switching cells and leaf skew", (
        Figure("hold_min_ns",        "Hold, least",          "ns", "min", 3),
        Figure("setup_min_ns",       "Setup, least",         "ns", "min", 3),
        Figure("skew_ps",            "Leaf skew",            "ps", "max", 2),
        Figure("hold_a18_ns",        "Hold, A cell 18",      "ns", "min", 3),
        Figure("hold_b18_ns",        "Hold, B cell 18",      "ns", "min", 3),
        Figure("hold_a0_ns",         "Hold, A cell 0",       "ns", "min", 3),
        Figure("hold_b0_ns",         "Hold, B cell 0",       "ns", "min", 3),
        Figure("setup_a18_ns",       "Setup, A cell 18",     "ns", "min", 3),
        Figure("setup_b18_ns",       "Setup, B cell 18",     "ns", "min", 3),
        Figure("setup_a0_ns",        "Setup, A cell 0",      "ns", "min", 3),
        Figure("setup_b0_ns",        "Setup, B cell 0",      "ns", "min", 3),
        Figure("c_min_mv",           "Common node, least",   "mV", "min", 0),
        Figure("s_min_mv",           "Source node, least",   "mV", "min", 0),
        Figure("unit_vds_min_mv",    "Unit VDS, least",      "mV", "min", 0),
        Figure("cascode_vds_min_mv", "Cascode VDS, least",   "mV", "min", 0),
    )),
    Bench("wake", "Whole-DAC wake-up", (
        Figure("ipd_ua",                "Power-down current",          "uA",  "max",  3),
        Figure("wake_ns",               "Wake-up",                     "ns",  "max",  1),
        Figure("wake_first_ns",         "Wake-up, first release",      "ns",  "max",  1),
        Figure("wake_last_ns",          "Wake-up, last release",       "ns",  "max",  1),
        Figure("excursion_lsb",         "Excursion",                   "LSB", "max",  3),
        Figure("vbn_settle_ns",         "VBN settling",                "ns",  "max",  1),
        Figure("vbn_settle_first_ns",   "VBN settling, first release", "ns",  "max",  1),
        Figure("vbn_settle_last_ns",    "VBN settling, last release",  "ns",  "max",  1),
        Figure("ck_toggles_per_period", "CK rises a period",           "",    "both", 3),
    )),
)


@dataclass
class CornerRun:
    corner: str
    values: dict
    failure: str = ""


@dataclass
class Row:
    name: str
    about: str
    verdict: str
    limit: str
    unit: str
    where: str
    corners: dict


@dataclass
class BenchRun:
    bench: Bench
    folder: Path
    runs: list
    rows: list
    extracted: tuple = ()


# ------------------------------------------------------------------------------
# signoff sim output
# ------------------------------------------------------------------------------

def parse_figures(text):
    """The "name=value, ..." list of one corner's line, or None if it is a failure message."""
    pairs = text.split(", ")
    if not FIGURE_PAIR.fullmatch(pairs[0]):
        return None
    values = {}
    for pair in pairs:
        match = FIGURE_PAIR.fullmatch(pair)
        if not match:
            raise MeasurementError(f"not a figure: {pair!r}")
        # a name printed more than once in the run shows as its least..greatest
        ends = FIGURE_RANGE.fullmatch(match.group(2))
        numbers = []
        for part in ends.groups() if ends else (match.group(2),):
            try:
                value = float(part)
            except ValueError:
                raise MeasurementError(f"{match.group(1)}: {match.group(2)!r} is not a number") from None
            if not np.isfinite(value):
                raise MeasurementError(f"{match.group(1)} is not finite")
            numbers.append(value)
        values[match.group(1)] = tuple(numbers) if ends else numbers[0]
    return values


def read_log(path, bench, corners):
    """Each corner's figures or failure, and the row verdict lines, from one signoff sim log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    runs, verdicts, finished = {}, {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("note:"):
            continue
        if line.startswith(TRAILER):
            finished = True
            continue

        row = ROW_LINE.fullmatch(line)
        if row:
            if row.group(1) in verdicts:
                raise MeasurementError(f"{where}: row {row.group(1)} given twice")
            verdicts[row.group(1)] = (row.group(2), row.group(3) or "", where)
            continue

        head, _, text = line.partition(": ")
        name, _, corner = head.partition(" ")
        if name != bench or corner not in corners or not text:
            raise MeasurementError(f"{where}: unparsed line: {line!r}")
        if corner in runs:
            raise MeasurementError(f"{where}: corner {corner} given twice")
        try:
            values = parse_figures(text)
        except MeasurementError as error:
            raise MeasurementError(f"{where}: {error}") from None
        runs[corner] = CornerRun(corner, values or {}, "" if values else text)

    if not finished:
        raise MeasurementError(f"{path}: no closing line, so the run did not finish")
    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise MeasurementError(f"{path}: no line for {', '.join(missing)}")
    if not verdicts:
        raise MeasurementError(f"{path}: no row verdicts")
    return [runs[corner] for corner in corners], verdicts


def read_values(path):
    """Each row's value at each corner, from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: no row, where and value columns")
        for number, entry in enumerate(reader, 2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{number}: {entry['value']!r} is not a number") from None
            values.setdefault(entry["row"], {})[entry["where"]] = value
    return values


def read_summary(path):
    """Limit, unit, words and status of each row, in order, from signoff's spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if not {"Row", "Limit", "Unit", "Status"} <= set(header):
        raise MeasurementError(f"{path}: no Row, Limit, Unit and Status columns")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(cells)} cells, {len(header)} expected")
        rows.append(dict(zip(header, cells)))
    return rows


def read_corners(path, names):
    """Process, supply, temperature and passives of each named corner of a configuration."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    defined = {entry.get("name"): entry for entry in entries}
    missing = [name for name in names if name not in defined]
    if missing:
        raise MeasurementError(f"{path}: no corner {', '.join(missing)}")
    return [defined[name] for name in names]


# ------------------------------------------------------------------------------
# Verdict at each corner
# ------------------------------------------------------------------------------
# signoff sim judges a row once over all its corners. It names the worst corner
# and counts the values outside the limit. For a one-sided limit those are the
# values that rank worst on its side, so the count places them. A two-sided
# limit with more than one value outside cannot be placed, and its other
# corners stay "not judged".

def corner_verdicts(name, status, detail, limit, values, corners):
    verdicts = {corner: NO_VALUE for corner in corners if corner not in values}
    measured = [corner for corner in corners if corner in values]

    if status.startswith("not measured"):
        counted = NOT_MEASURED.match(detail)
        named = [corner for corner in corners if re.search(rf"\bat {re.escape(corner)}, ", detail)]
        if not counted or int(counted.group(1)) != len(named):
            raise MeasurementError(f"row {name}: corners without a value not read from {detail!r}")
        verdicts = {corner: NO_VALUE if corner in named else NOT_JUDGED for corner in corners}
        return verdicts, ""

    judged = JUDGED.fullmatch(detail)
    if not judged:
        raise MeasurementError(f"row {name}: verdict {detail!r} not understood")
    where = judged.group("where")
    if where not in measured:
        raise MeasurementError(f"row {name}: worst corner {where} has no value in values.csv")
    count = int(judged.group("count") or 1)
    if count != len(measured):
        raise MeasurementError(f"row {name}: {count} values judged, {len(measured)} in values.csv")

    if status.startswith("met"):
        if len(measured) != len(corners):
            raise MeasurementError(f"row {name}: met, but no value at "
                                   + ", ".join(set(corners) - set(measured)))
        verdicts.update({corner: MET for corner in measured})
    elif status.startswith("missed"):
        outside = int(judged.group("outside") or count)
        ranked = rank(measured, values, limit)
        if ranked is None and 1 < outside < count:
            verdicts.update({corner: NOT_JUDGED for corner in measured})
            verdicts[where] = MISSED
        else:
            ranked = ranked or [where] + [corner for corner in measured if corner != where]
            if ranked[0] != where and values[ranked[0]] != values[where]:
                raise MeasurementError(f"row {name}: worst corner {where} is not the worst value")
            if outside < count and values[ranked[outside - 1]] == values[ranked[outside]]:
                raise MeasurementError(f"row {name}: {outside} outside falls inside a tie")
            verdicts.update({corner: MISSED for corner in ranked[:outside]})
            verdicts.update({corner: MET for corner in ranked[outside:]})
    else:
        raise MeasurementError(f"row {name}: status {status!r} not understood")
    return verdicts, where


def rank(measured, values, limit):
    """Corners from worst to best for a one-sided limit, or None."""
    if "," in limit:
        return None
    if limit.startswith("at most"):
        return sorted(measured, key=lambda corner: -values[corner])
    if limit.startswith("at least"):
        return sorted(measured, key=lambda corner: values[corner])
    return None


def gather(folder, log, bench, corners):
    runs, verdicts = read_log(log, bench.name, corners)
    spec = Path(folder) / "spec"
    values = read_values(spec / "values.csv")
    summary = read_summary(spec / "table.md")

    unknown = sorted(set(values) - set(verdicts))
    if unknown:
        raise MeasurementError(f"{folder}: values.csv holds rows with no verdict: {', '.join(unknown)}")
    if len(summary) != len(verdicts):
        raise MeasurementError(f"{spec / 'table.md'}: {len(summary)} rows, {len(verdicts)} verdict lines")

    # table.md names rows by their words, in the order of the verdict lines
    rows = []
    for (name, (status, detail, where)), entry in zip(verdicts.items(), summary):
        if not entry["Status"].startswith(status):
            raise MeasurementError(f"{where}: row {name} is {status!r}, table.md has {entry['Status']!r}")
        stray = sorted(set(values.get(name, {})) - set(corners))
        if stray:
            raise MeasurementError(f"{where}: row {name} has values at {', '.join(stray)}")
        try:
            per_corner, worst_corner = corner_verdicts(
                name, status, detail, entry["Limit"], values.get(name, {}), corners)
        except MeasurementError as error:
            raise MeasurementError(f"{where}: {error}") from None
        rows.append(Row(name, entry["Row"], entry["Status"], entry["Limit"], entry["Unit"],
                        worst_corner, per_corner))

    for run in runs:
        for figure in bench.figures:
            if isinstance(run.values.get(figure.name), tuple):
                raise MeasurementError(f"{log}: {figure.name} at {run.corner} was printed more than once")

    if not bench.figures:
        printed = [name for run in runs for name in run.values
                   if not isinstance(run.values[name], tuple)]
        bench = replace(bench, figures=tuple(
            Figure(name, name, "", "both", 4) for name in dict.fromkeys(printed)))
    return BenchRun(bench, Path(folder), runs, rows, extracted_cells(folder))


def extracted_cells(folder):
    """Cells that the run simulated from their layout: signoff keeps CELL.spice for those
    and CELL.schematic.spice for the others."""
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        raise MeasurementError(f"{netlists}: no such folder")
    return tuple(sorted(path.stem for path in netlists.glob("*.spice")
                        if not path.name.endswith(".schematic.spice")))


# ------------------------------------------------------------------------------
# Worst over the corners
# ------------------------------------------------------------------------------

def sides(figure):
    if figure.worse == "both":
        return [replace(figure, title=f"{figure.title}, least", worse="min"),
                replace(figure, title=f"{figure.title}, greatest", worse="max")]
    return [figure]


def worst_over_corners(runs, figure):
    """The worst run and value of one figure, and the corners that gave no value."""
    measured = [run for run in runs if figure.name in run.values]
    failed = [run.corner for run in runs if figure.name not in run.values]
    if not measured:
        return None, None, failed
    chosen, value = worst(measured, figure)
    return chosen, value, failed


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def number(value, figure):
    return f"{value:.{figure.digits}f}"


def label(figure):
    return f"{figure.title} ({figure.unit})" if figure.unit else figure.title


def bench_section(index, bench, result, corners):
    heading = f"{index} {bench.title}"
    lines = [heading, "=" * len(heading), ""]
    if result is None:
        return lines + [textwrap.fill(
            f"The ``{bench.name}`` bench has not been run at the crossed corners.", 80), ""]

    bench = result.bench
    failed = [run for run in result.runs if run.failure]
    source = ("It simulated the extracted layout of "
              + ", ".join(f"``{cell}``" for cell in result.extracted)
              + " (capacitance only) and the schematics of the other blocks."
              if result.extracted else "It simulated the schematics of every block.")
    lines += [textwrap.fill(
        f"The ``{bench.name}`` bench ran once at each of the {len(corners)} corners in "
        f"``{relative(result.folder)}``. {source} The table below gives the figures of every "
        f"corner.", 80), ""]

    header = ["Corner"] + [label(figure) for figure in bench.figures]
    rows = [[run.corner] + [number(run.values[figure.name], figure) if figure.name in run.values
                            else "failed" for figure in bench.figures] for run in result.runs]
    lines += list_table([22] + [10] * len(bench.figures), header, rows)

    if failed:
        lines += ["The corners below gave no figures, for the reason printed by the run.", ""]
        lines += list_table([22, 78], ["Corner", "Reason"],
                            [[run.corner, run.failure] for run in failed])

    lines += ["The worst of each figure over the crossed corners is below.", ""]
    rows = []
    for figure in bench.figures:
        for side in sides(figure):
            chosen, value, missing = worst_over_corners(result.runs, side)
            rows.append([label(side),
                         number(value, side) if chosen else "failed",
                         chosen.corner if chosen else "",
                         ", ".join(missing) if missing else "none"])
    lines += list_table([34, 12, 22, 32], ["Figure", "Worst", "Corner", "No figure at"], rows)

    lines += [textwrap.fill(
        "The rows that the bench carries were judged by signoff sim over the crossed corners. "
        "The verdict of each row is below as printed, with its limit.", 80), ""]
    rows = [[row.name, row.about, f"{row.limit} {row.unit}".strip(), row.verdict, row.where or "none"]
            for row in result.rows]
    lines += list_table([16, 36, 14, 18, 16], ["Row", "Description", "Limit", "Verdict", "Worst corner"],
                        rows)

    lines += ["The verdict of each row at each corner is below.", ""]
    header = ["Corner"] + [row.name for row in result.rows]
    rows = [[corner] + [row.corners[corner] for row in result.rows] for corner in corners]
    lines += list_table([22] + [12] * len(result.rows), header, rows)
    return lines


def corner_table(definitions):
    rows = [[entry["name"], entry["process"], f"{entry['vdd']:.2f}", f"{entry['temp']}",
             entry.get("res", "typical"), entry.get("cap", "typical")] for entry in definitions]
    return list_table([28, 12, 12, 16, 16, 16],
                      ["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
                      rows)


def document(results, definitions):
    """The generated page; results maps each bench name to its BenchRun or None."""
    corners = [entry["name"] for entry in definitions]
    lines = [
        ".. " + "-" * 78,
        ".. crossed.rst  ---  crossed corners, generated by " + GENERATOR,
        ".. " + "-" * 78,
        f".. Written by {GENERATOR} (make crossed) from the run folders below.",
        ".. Edits belong in the generator, because every run rewrites this file.",
        "",
        "=======================",
        "Kitrel crossed corners",
        "=======================",
        "",
        textwrap.fill(
            "Kitrel is signed off at tt, ss_cold and ff_hot, where slow and fast transistors "
            "meet the matching ends of supply, temperature and passives. Each block's shortest "
            "bench also runs once at the crossed corners below, inside the range of 1.71 to "
            "1.89 V and -40 to 85 C, outside CI. The process names are those of the PDK's "
            "model sections, in which fs holds a "
            "slow nfet_01v8 and a fast pfet_01v8 and sf the reverse.", 80),
        "",
    ]
    lines += corner_table(definitions)
    lines += [
        textwrap.fill(
            "signoff sim judges each row once over all the corners. It names the worst corner "
            "and counts the values outside the limit. For a one-sided limit those are the "
            "values that rank worst, and the verdict at each corner is read so. A row that "
            "lacks a value at any corner is not measured, and signoff sim then judges none of "
            "its corners. Such a corner is marked no value where the run gave none and not "
            "judged elsewhere, and neither counts as met.", 80),
        "",
    ]
    for index, bench in enumerate(BENCHES, 1):
        lines += bench_section(index, bench, results.get(bench.name), corners)
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    known = {bench.name: bench for bench in BENCHES}
    parser = argparse.ArgumentParser(prog="python3 -m kitrel.crossed")
    parser.add_argument("rundir", help="folder holding BENCH/ and BENCH.log of each bench")
    parser.add_argument("benches", nargs="+", choices=sorted(known))
    parser.add_argument("--config", default="crossed/kitrel_corners.toml",
                        help="file that defines the corners")
    parser.add_argument("--corners", required=True, help="the corners run, with commas between them")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    corners = arguments.corners.split(",")
    results = {}
    try:
        if not all(corners) or len(set(corners)) != len(corners):
            raise MeasurementError(f"--corners {arguments.corners!r} is not a list of distinct names")
        definitions = read_corners(arguments.config, corners)
        for name in arguments.benches:
            folder = Path(arguments.rundir) / name
            results[name] = gather(folder, Path(arguments.rundir) / f"{name}.log", known[name], corners)
    except (MeasurementError, OSError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).write_text(document(results, definitions))
    return 0


if __name__ == "__main__":
    sys.exit(main())
