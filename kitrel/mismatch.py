# ------------------------------------------------------------------------------
# mismatch.py  ---  per-seed figures of the mismatch runs
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kitrel import MeasurementError

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")
GENERATOR = "kitrel/mismatch.py"

# Seeds of the sign-off's own mismatch rows (signoff sim with no --seed)
SIGNOFF_SEEDS = range(1, 9)


@dataclass(frozen=True)
class Figure:
    name: str
    title: str
    unit: str
    worse: str
    digits: int


@dataclass(frozen=True)
class Part:
    key: str
    title: str
    bench: str
    corner: str
    figures: tuple


PARTS = (
    Part("inl", "Static linearity", "inl", "tt", (
        Figure("inl_lsb",   "INL",        "LSB", "max", 4),
        Figure("dnl_lsb",   "DNL",        "LSB", "max", 4),
        Figure("inl_a_lsb", "INL of A",   "LSB", "max", 4),
        Figure("inl_b_lsb", "INL of B",   "LSB", "max", 4),
        Figure("dnl_a_lsb", "DNL of A",   "LSB", "max", 4),
        Figure("dnl_b_lsb", "DNL of B",   "LSB", "max", 4),
    )),
    Part("sine", "Sine at tt", "sine", "tt", (
        Figure("sfdr_dbc",      "SFDR",         "dBc", "min", 2),
        Figure("power_mw",      "Power",        "mW",  "max", 2),
        Figure("nrz_error_lsb", "NRZ error",    "LSB", "max", 2),
    )),
)


@dataclass
class Sample:
    seed: int
    folder: Path
    values: dict


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_figures(path):
    """Figures printed by a bench's post script, one "name = value" a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: not a figure line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {match.group(1)} is not finite")
        values[match.group(1)] = value
    if not values:
        raise MeasurementError(f"{path}: no figures")
    return values


def gather(rundir, part, count):
    """Every sample of one part, by seed, holding each of the part's figures."""
    bench = Path(rundir) / "spec" / part.bench
    if not bench.is_dir():
        raise MeasurementError(f"{bench}: no such run folder")

    samples = []
    for folder in sorted(bench.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if not (folder.is_dir() and match and match.group(1) == part.corner):
            continue
        values = read_figures(folder / "post.log")
        missing = [figure.name for figure in part.figures if figure.name not in values]
        if missing:
            raise MeasurementError(f"{folder}: no {', '.join(missing)}")
        samples.append(Sample(int(match.group(2)), folder, values))

    if len(samples) != count:
        raise MeasurementError(f"{bench}: {len(samples)} samples at {part.corner}, {count} expected")
    repeated = [sample.seed for sample in samples if sample.seed in SIGNOFF_SEEDS]
    if repeated:
        raise MeasurementError(f"{bench}: seeds {repeated} are those of the sign-off rows")
    return sorted(samples, key=lambda sample: sample.seed)


# ------------------------------------------------------------------------------
# Worst and mean
# ------------------------------------------------------------------------------

def worst(samples, figure):
    """The sample with the worst value of one figure, and that value."""
    pick = max if figure.worse == "max" else min
    chosen = pick(samples, key=lambda sample: sample.values[figure.name])
    return chosen, chosen.values[figure.name]


def mean(samples, figure):
    return float(np.mean([sample.values[figure.name] for sample in samples]))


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


def part_section(number, part, rundir, samples):
    heading = f"{number} {part.title}"
    lines = [heading, "=" * len(heading), ""]
    if samples is None:
        return lines + [f"The {part.key} part has not been run yet.", ""]

    seeds = [sample.seed for sample in samples]
    lines += [textwrap.fill(
        f"The ``{part.bench}`` bench ran {len(samples)} samples at {part.corner}, seeds "
        f"{seeds[0]} to {seeds[-1]}, in ``{relative(rundir)}``. The table below gives "
        "each seed's figures and the run folder that made them.", 80), ""]

    header = ["Seed"] + [f"{figure.title} ({figure.unit})" for figure in part.figures] + ["Run"]
    rows = [[str(sample.seed)]
            + [f"{sample.values[figure.name]:.{figure.digits}f}" for figure in part.figures]
            + [f"``{relative(sample.folder)}``"] for sample in samples]
    lines += list_table([8] + [10] * len(part.figures) + [30], header, rows)

    lines += ["The worst and the mean of each figure over these seeds are below.", ""]
    rows = []
    for figure in part.figures:
        chosen, value = worst(samples, figure)
        rows.append([f"{figure.title} ({figure.unit})", f"{value:.{figure.digits}f}",
                     str(chosen.seed), f"{mean(samples, figure):.{figure.digits}f}"])
    return lines + list_table([30, 15, 15, 15], ["Figure", "Worst", "Seed", "Mean"], rows)


def document(results):
    """The generated page; results maps each part's key to (rundir, samples) or None."""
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
        "Each sample below is one draw of the kit's mismatch models at tt, simulated",
        "with the drawn core's extracted netlist (capacitance only) and the schematics",
        "of the other blocks. None of the seeds is one of the eight (1 to 8) that the",
        "sign-off rows use.",
        "",
    ]
    for number, part in enumerate(PARTS, 1):
        result = results.get(part.key)
        rundir, samples = result if result else (None, None)
        lines += part_section(number, part, rundir, samples)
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
            results[part.key] = (rundir, gather(rundir, part, int(count)))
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
