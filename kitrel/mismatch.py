# ------------------------------------------------------------------------------
# mismatch.py  ---  per-seed tables of the mismatch runs
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from kitrel import MeasurementError

GENERATOR     = "kitrel/mismatch.py"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
PLACE         = re.compile(r"(\S+?)(?: sample (\d+))?")

# Seeds of the sign-off's own mismatch rows (signoff sim with no --seed)
SIGNOFF_SEEDS = range(1, 9)


@dataclass(frozen=True)
class Part:
    key: str
    title: str
    bench: str
    corner: str
    contents: str


# What each bench's runs simulate, from the cells that its configuration lists
EXTRACTED_CORE = ("Each run simulates the drawn core's extracted netlist (capacitance only) "
                  "with the schematics of the other blocks.")

PARTS = (
    Part("inl",  "Static linearity", "inl",  "tt", EXTRACTED_CORE),
    Part("sine", "Sine at tt",       "sine", "tt", EXTRACTED_CORE),
)


@dataclass(frozen=True)
class Entry:
    row: str
    where: str
    text: str
    unit: str
    netlist: str


@dataclass
class Survey:
    part: Part
    folder: Path
    seeds: list
    sampled: dict
    nominal: dict
    units: dict
    netlists: dict
    summary: list


# ------------------------------------------------------------------------------
# signoff sim tables
# ------------------------------------------------------------------------------

def read_values(path):
    """Every line of signoff's spec/values.csv, checked, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(cell.strip() for cell in lines[0]) != VALUE_COLUMNS:
        raise MeasurementError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")

    entries, seen, units = [], set(), {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, {len(VALUE_COLUMNS)} expected")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if not row or not where or not netlist:
            raise MeasurementError(f"{path}:{number}: empty row, where or netlist")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {row} at {where} is not finite")
        if (row, where) in seen:
            raise MeasurementError(f"{path}:{number}: {row} at {where} given twice")
        if units.setdefault(row, unit) != unit:
            raise MeasurementError(f"{path}:{number}: {row} in {unit!r} and {units[row]!r}")
        seen.add((row, where))
        entries.append(Entry(row, where, text, unit, netlist))

    if not entries:
        raise MeasurementError(f"{path}: no figure")
    return entries


def read_summary(path, rows):
    """Lines of signoff's spec/table.md, checked to be one whole table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.rstrip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].replace(" ", "")):
        raise MeasurementError(f"{path}: not a table with a header and rows")

    cells = lines[0].count("|")
    for number, line in enumerate(lines, 1):
        if not (line.startswith("|") and line.endswith("|")) or line.count("|") != cells:
            raise MeasurementError(f"{path}:{number}: not a row of the table")
    if len(lines) - 2 < rows:
        raise MeasurementError(f"{path}: {len(lines) - 2} rows, values.csv holds {rows}")
    return lines


def units_and_netlists(entries):
    units, netlists = {}, {}
    for entry in entries:
        units[entry.row] = entry.unit
        netlists.setdefault(entry.netlist, [])
        if entry.row not in netlists[entry.netlist]:
            netlists[entry.netlist].append(entry.row)
    return units, netlists


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def place(where, path):
    """Corner and seed of a where cell, the seed None for the nominal run."""
    match = PLACE.fullmatch(where)
    if not match:
        raise MeasurementError(f"{path}: {where!r} is not a corner or a sample")
    return match.group(1), int(match.group(2)) if match.group(2) else None


def gather(rundir, part, count):
    """Each row's figure at each seed of one part's run, and its table.md."""
    spec = Path(rundir) / "spec"
    values = spec / "values.csv"
    entries = read_values(values)
    summary = read_summary(spec / "table.md", len({entry.row for entry in entries}))

    sampled, nominal = {}, {}
    for entry in entries:
        corner, seed = place(entry.where, values)
        if corner != part.corner:
            raise MeasurementError(f"{values}: {entry.row} at {corner}, the survey runs at "
                                   f"{part.corner}")
        target = sampled if seed is not None else nominal
        other = nominal if seed is not None else sampled
        if entry.row in other:
            raise MeasurementError(f"{values}: {entry.row} has both sampled and nominal figures")
        target.setdefault(entry.row, {})[seed] = entry.text

    if not sampled:
        raise MeasurementError(f"{values}: no sampled figure, so no row of the "
                               f"{part.bench} bench has samples")
    seeds = sorted({seed for figures in sampled.values() for seed in figures})
    for row, figures in sampled.items():
        missing = [str(seed) for seed in seeds if seed not in figures]
        if missing:
            raise MeasurementError(f"{values}: {row} has no figure at seeds {', '.join(missing)}")
    if len(seeds) != count:
        raise MeasurementError(f"{values}: {len(seeds)} samples at {part.corner}, {count} expected")
    repeated = [seed for seed in seeds if seed in SIGNOFF_SEEDS]
    if repeated:
        raise MeasurementError(f"{values}: seeds {repeated} are those of the sign-off rows")

    units, netlists = units_and_netlists(entries)
    return Survey(part, Path(rundir), seeds, sampled, nominal, units, netlists, summary)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(str(width) for width in widths), ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(Path.cwd())
    except ValueError:
        return path


def column(row, units):
    return f"{row} ({units[row]})" if units[row] else row


def netlist_sentence(netlists):
    """signoff sim's netlist column, quoted as its label."""
    if len(netlists) == 1:
        return f"The netlist column of signoff sim's table reads {next(iter(netlists))} for every figure."
    parts = [f"{netlist} for {', '.join(rows)}" for netlist, rows in netlists.items()]
    return "The netlist column of signoff sim's table reads " + "; ".join(parts) + "."


def quoted(summary):
    return ["::", ""] + [f"   {line}" for line in summary] + [""]


def part_section(number, part, survey):
    heading = f"{number} {part.title}"
    lines = [heading, "=" * len(heading), ""]
    if survey is None:
        return lines + [f"The {part.key} part has not been run yet.", ""]

    seeds = survey.seeds
    lines += [textwrap.fill(
        f"The ``{part.bench}`` bench ran {len(seeds)} samples at {part.corner}, seeds "
        f"{seeds[0]} to {seeds[-1]}, in ``{relative(survey.folder)}``. {part.contents} "
        f"{netlist_sentence(survey.netlists)} The table below gives the figure of each sampled "
        "row at each seed, as signoff sim wrote it in ``spec/values.csv``.", 80), ""]
    rows = list(survey.sampled)
    lines += list_table([10] + [14] * len(rows), ["Seed"] + [column(row, survey.units)
                                                            for row in rows],
                        [[str(seed)] + [survey.sampled[row][seed] for row in rows]
                         for seed in seeds])

    if survey.nominal:
        rows = list(survey.nominal)
        lines += [textwrap.fill(
            f"The rows without samples hold the nominal run at {part.corner}, given below.",
            80), ""]
        lines += list_table([10] + [14] * len(rows), ["Corner"] + [column(row, survey.units)
                                                                  for row in rows],
                            [[part.corner] + [survey.nominal[row][None] for row in rows]])

    lines += [textwrap.fill(
        "The summary that signoff sim wrote for the run in ``spec/table.md`` is quoted "
        "below as it stands.", 80), ""]
    return lines + quoted(survey.summary)


def document(results):
    """The generated page; results maps each part's key to its Survey or None."""
    lines = [
        ".. " + "-" * 78,
        ".. mismatch.rst  ---  mismatch survey, generated by " + GENERATOR,
        ".. " + "-" * 78,
        f".. Written by {GENERATOR} (make mismatch) from the run folders below.",
        ".. Edits belong in the generator, because every run rewrites this file.",
        "",
        "=======================",
        "Kitrel mismatch survey",
        "=======================",
        "",
        textwrap.fill(
            "Each sample below is one draw of the kit's mismatch models at tt. None of the "
            "seeds is one of the eight (1 to 8) that the sign-off rows use. The figures are "
            "those that signoff sim wrote for each row, and the limits and verdicts are in "
            "its own summary, quoted for each part.", 80),
        "",
    ]
    for number, part in enumerate(PARTS, 1):
        lines += part_section(number, part, results.get(part.key))
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kitrel.mismatch")
    for part in PARTS:
        parser.add_argument(f"--{part.key}", nargs=2, metavar=("RUNDIR", "SAMPLES"),
                            help=f"signoff sim folder of the {part.bench} bench and its sample count")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    results = {}
    try:
        for part in PARTS:
            given = getattr(arguments, part.key)
            if given is None:
                continue
            rundir, count = given
            if not count.isdigit() or int(count) < 1:
                raise MeasurementError(f"--{part.key}: sample count {count!r} is not a positive integer")
            results[part.key] = gather(rundir, part, int(count))
    except (MeasurementError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    if not results:
        print("mismatch: no part given", file=sys.stderr)
        return 1

    Path(arguments.output).write_text(document(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
