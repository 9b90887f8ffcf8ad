# ------------------------------------------------------------------------------
# test_crossed.py  ---  crossed-corner tables from synthetic logs
# ------------------------------------------------------------------------------

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from kitrel import MeasurementError
from kitrel.crossed import (BENCHES, MET, MISSED, NO_VALUE, NOT_JUDGED, gather, main, sides,
                            worst_over_corners)

CASES = Path(__file__).resolve().parent / "cases"
BIAS, WINDOW, SWITCHING, WAKE = BENCHES
CORNERS = ["sf_low_cold", "sf_low_hot", "fs_high_hot"]
CONFIG = str(CASES / "crossed_corners.toml")
TRAILER = "Not a sign-off. Schematic of kitrel_bias; runs in build/crossed/bias/spec"


def bias_line(corner, tau, settle=60.0, ipd=1e-4):
    return (f"bias {corner}: vdd_end=1.8, tau_vbn_ns={tau}, t_vbn_settle_ns={settle}, "
            f"t_vcas_settle_ns=41.5, ipd_ua={ipd}")


def write_run(root, bench, lines, values, trailer=True):
    """A log beside its signoff sim folder; values maps each row to its figure by corner.

    table.md takes each row's limit and status from its verdict line.
    """
    folder = root / bench
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "kitrel_bias.schematic.spice").write_text("* schematic\n")
    rows = ["row,where,value,unit,netlist"]
    rows += [f"{row},{corner},{value},ns,schematic"
             for row, by_corner in values.items() for corner, value in by_corner.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")

    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        if line.startswith("row "):
            name, _, rest = line[4:].partition(", ")
            status, _, detail = rest.partition(": ")
            limit = detail.partition("(")[2].partition(")")[0] or "at most 20"
            table.append(f"| Words of {name} | {limit} |  | ns |  |  |  | {status} |")
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")

    (root / f"{bench}.log").write_text("\n".join(lines + ([TRAILER] if trailer else [])) + "\n")
    return folder


def bias_run(root, taus, verdict):
    lines = [bias_line(corner, tau) for corner, tau in zip(CORNERS, taus)] + [verdict]
    return write_run(root, "bias", lines, {"bias_tau": dict(zip(CORNERS, taus))})


def verdicts(result, row="bias_tau"):
    chosen = next(entry for entry in result.rows if entry.name == row)
    return [chosen.corners[corner] for corner in CORNERS]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_worst_time_constant_and_its_corner(tmp_path):
    folder = bias_run(tmp_path, [14.5, 20.45, 19.2],
                      "row bias_tau, missed on the schematic: 20.45 ns (at most 20) at sf_low_hot; "
                      "3 values from 14.5 to 20.45, 1 outside")
    result = gather(folder, tmp_path / "bias.log", BIAS, CORNERS)
    chosen, value, failed = worst_over_corners(result.runs, BIAS.figures[0])
    assert (chosen.corner, value, failed) == ("sf_low_hot", pytest.approx(20.45), [])
    assert verdicts(result) == [MET, MISSED, MET]
    row = result.rows[0]
    assert (row.limit, row.unit, row.where) == ("at most 20", "ns", "sf_low_hot")


@pytest.mark.parametrize("taus", [(21.0, 14.0, 20.5), (14.0, 21.0, 20.5), (20.5, 14.0, 21.0)])
def test_two_outside_at_most_are_the_two_largest(tmp_path, taus):
    top = CORNERS[taus.index(21.0)]
    folder = bias_run(tmp_path, list(taus),
                      f"row bias_tau, missed on the schematic: 21 ns (at most 20) at {top}; "
                      "3 values from 14 to 21, 2 outside")
    result = gather(folder, tmp_path / "bias.log", BIAS, CORNERS)
    assert verdicts(result) == [MET if tau == 14.0 else MISSED for tau in taus]
    chosen, value, _ = worst_over_corners(result.runs, BIAS.figures[0])
    assert (chosen.corner, value) == (top, 21.0)


@pytest.mark.parametrize("values", [(50.0, 44.0, 46.0), (46.0, 50.0, 44.0)])
def test_one_outside_at_least_is_the_smallest(tmp_path, values):
    low = CORNERS[values.index(44.0)]
    lines = [bias_line(corner, 15.0) for corner in CORNERS]
    lines.append(f"row sfdr, missed on the schematic: 44 dBc (at least 45) at {low}; "
                 "3 values from 44 to 50, 1 outside")
    folder = write_run(tmp_path, "bias", lines, {"sfdr": dict(zip(CORNERS, values))})
    result = gather(folder, tmp_path / "bias.log", BIAS, CORNERS)
    assert verdicts(result, "sfdr") == [MISSED if value == 44.0 else MET for value in values]


def test_two_sided_limit_places_only_the_named_corner(tmp_path):
    lines = [bias_line(corner, 15.0) for corner in CORNERS]
    lines.append("row runs, missed on the schematic: 0.875 (at least 1, at most 1) at fs_high_hot; "
                 "3 values from 0.875 to 1.125, 2 outside")
    folder = write_run(tmp_path, "bias", lines,
                       {"runs": dict(zip(CORNERS, (1.0, 1.125, 0.875)))})
    result = gather(folder, tmp_path / "bias.log", BIAS, CORNERS)
    assert verdicts(result, "runs") == [NOT_JUDGED, NOT_JUDGED, MISSED]


def test_failed_corner_is_a_failure_not_a_blank(tmp_path):
    lines = [bias_line("sf_low_cold", 14.0), bias_line("fs_high_hot", 19.0),
             "bias sf_low_hot: the deck of bench bias failed: timestep too small",
             "row bias_tau, not measured: 1 of 3 runs gave no value: at sf_low_hot, the deck "
             "of bench bias failed: timestep too small"]
    folder = write_run(tmp_path, "bias", lines,
                       {"bias_tau": {"sf_low_cold": 14.0, "fs_high_hot": 19.0}})
    result = gather(folder, tmp_path / "bias.log", BIAS, CORNERS)
    assert verdicts(result) == [NOT_JUDGED, NO_VALUE, NOT_JUDGED]
    chosen, value, failed = worst_over_corners(result.runs, BIAS.figures[0])
    assert (chosen.corner, value, failed) == ("fs_high_hot", 19.0, ["sf_low_hot"])

    output = tmp_path / "crossed.rst"
    assert main([str(tmp_path), "bias", "--config", CONFIG, "--corners", ",".join(CORNERS),
                 "--output", str(output)]) == 0
    text = output.read_text()
    assert "   * - sf_low_hot\n     - failed\n     - failed" in text
    assert "     - 19.00\n     - fs_high_hot\n     - sf_low_hot" in text
    assert "timestep too small" in text


def test_document_names_generator_and_marks_benches_not_run(tmp_path):
    bias_run(tmp_path, [14.5, 18.0, 19.2],
             "row bias_tau, met on the schematic: 19.2 ns (at most 20) at fs_high_hot; "
             "3 values from 14.5 to 19.2")
    output = tmp_path / "crossed.rst"
    assert main([str(tmp_path), "bias", "--config", CONFIG, "--corners", ",".join(CORNERS),
                 "--output", str(output)]) == 0
    text = output.read_text()
    assert "kitrel/crossed.py" in "".join(text.splitlines()[:4])
    assert "generated" in text.splitlines()[1]
    assert "The ``wake`` bench has not been run at the crossed corners." in text
    assert "   * - fs_high_hot\n     - met" in text


@pytest.mark.parametrize("margins", [(0.9, 0.35, 0.6), (0.35, 0.9, 0.6)])
def test_window_margin_worst_is_the_smallest(tmp_path, margins):
    lines = [f"window {corner}: setup_ns=0.5, hold_ns=1.2, setup_margin_ns={margin}, "
             f"hold_margin_ns=0.8, capture_delay_ns=1.1" for corner, margin in zip(CORNERS, margins)]
    lines.append("row window_setup, met on the schematic: 0.35 ns (at least 0.3) at "
                 f"{CORNERS[margins.index(0.35)]}; 3 values from 0.35 to 0.9")
    folder = write_run(tmp_path, "window", lines, {"window_setup": dict(zip(CORNERS, margins))})
    result = gather(folder, tmp_path / "window.log", WINDOW, CORNERS)
    chosen, value, _ = worst_over_corners(result.runs, WINDOW.figures[2])
    assert (chosen.corner, value) == (CORNERS[margins.index(0.35)], 0.35)


def test_corner_table_from_configuration(tmp_path):
    bias_run(tmp_path, [14.5, 18.0, 19.2],
             "row bias_tau, met on the schematic: 19.2 ns (at most 20) at fs_high_hot; "
             "3 values from 14.5 to 19.2")
    output = tmp_path / "crossed.rst"
    assert main([str(tmp_path), "bias", "--config", CONFIG, "--corners", ",".join(CORNERS),
                 "--output", str(output)]) == 0
    text = output.read_text()
    assert "   * - fs_high_hot\n     - fs\n     - 1.89\n     - 85\n     - high\n     - high" in text
    assert "   * - sf_low_cold\n     - sf\n     - 1.71\n     - -40\n     - typical" in text


def test_unlisted_bench_lists_least_and_greatest(tmp_path):
    lines = [f"window {corner}: setup_ns={setup}, hold_ns=0.2"
             for corner, setup in zip(CORNERS, (0.4, 0.9, 0.6))]
    lines.append("row hold, met on the schematic: 0.2 ns (at least 0.1) at sf_low_cold; "
                 "3 values from 0.2 to 0.2")
    folder = write_run(tmp_path, "window", lines, {"hold": dict.fromkeys(CORNERS, 0.2)})
    result = gather(folder, tmp_path / "window.log", replace(WINDOW, figures=()), CORNERS)
    least, greatest = (worst_over_corners(result.runs, side) for side in sides(result.bench.figures[0]))
    assert (least[0].corner, least[1]) == ("sf_low_cold", 0.4)
    assert (greatest[0].corner, greatest[1]) == ("sf_low_hot", 0.9)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_garbled_log_fails(tmp_path):
    folder = write_run(tmp_path, "bias", [], {"bias_tau": {"sf_low_cold": 14.479, "sf_low_hot": 19.505}})
    shutil.copy(CASES / "crossed_garbled.log", tmp_path / "bias.log")
    with pytest.raises(MeasurementError, match="is not a number"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS[:2])


def test_missing_log_fails(tmp_path):
    folder = bias_run(tmp_path, [14.5, 18.0, 19.2], "row bias_tau, met on the schematic: "
                      "19.2 ns (at most 20) at fs_high_hot; 3 values from 14.5 to 19.2")
    (tmp_path / "bias.log").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)


def test_missing_values_fails(tmp_path):
    folder = bias_run(tmp_path, [14.5, 18.0, 19.2], "row bias_tau, met on the schematic: "
                      "19.2 ns (at most 20) at fs_high_hot; 3 values from 14.5 to 19.2")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(MeasurementError, match="values.csv: no such file"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)


def test_missing_summary_fails(tmp_path):
    folder = bias_run(tmp_path, [14.5, 18.0, 19.2], "row bias_tau, met on the schematic: "
                      "19.2 ns (at most 20) at fs_high_hot; 3 values from 14.5 to 19.2")
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(MeasurementError, match="table.md: no such file"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)


def test_unnamed_corner_without_value_fails(tmp_path):
    lines = [bias_line(corner, 15.0) for corner in CORNERS]
    lines.append("row bias_tau, not measured: 2 of 3 runs gave no value: at sf_low_hot, the post failed")
    folder = write_run(tmp_path, "bias", lines, {})
    with pytest.raises(MeasurementError, match="corners without a value not read"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)


def test_unfinished_run_fails(tmp_path):
    lines = [bias_line(corner, 15.0) for corner in CORNERS]
    folder = write_run(tmp_path, "bias", lines, {}, trailer=False)
    with pytest.raises(MeasurementError, match="did not finish"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)


def test_missing_corner_fails(tmp_path):
    lines = [bias_line(corner, 15.0) for corner in CORNERS[:2]]
    lines.append("row bias_tau, met on the schematic: 15 ns (at most 20) at sf_low_cold; "
                 "2 values from 15 to 15")
    folder = write_run(tmp_path, "bias", lines, {"bias_tau": dict.fromkeys(CORNERS[:2], 15.0)})
    with pytest.raises(MeasurementError, match="no line for fs_high_hot"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)


def test_unparsed_line_fails(tmp_path):
    lines = [bias_line(corner, 15.0) for corner in CORNERS] + ["Segmentation fault"]
    folder = write_run(tmp_path, "bias", lines, {})
    with pytest.raises(MeasurementError, match="unparsed line"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)


def test_met_without_every_value_fails(tmp_path):
    lines = [bias_line(corner, 15.0) for corner in CORNERS]
    lines.append("row bias_tau, met on the schematic: 15 ns (at most 20) at sf_low_cold; "
                 "2 values from 15 to 15")
    folder = write_run(tmp_path, "bias", lines, {"bias_tau": dict.fromkeys(CORNERS[:2], 15.0)})
    with pytest.raises(MeasurementError, match="met, but no value at fs_high_hot"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)


def test_undefined_corner_writes_nothing(tmp_path, capsys):
    bias_run(tmp_path, [14.5, 18.0, 19.2],
             "row bias_tau, met on the schematic: 19.2 ns (at most 20) at fs_high_hot; "
             "3 values from 14.5 to 19.2")
    output = tmp_path / "crossed.rst"
    assert main([str(tmp_path), "bias", "--config", CONFIG, "--corners", "sf_low_cold,ff_cold",
                 "--output", str(output)]) == 1
    assert not output.exists()
    assert "no corner ff_cold" in capsys.readouterr().err


def test_garbled_run_writes_nothing(tmp_path):
    write_run(tmp_path, "bias", [], {})
    shutil.copy(CASES / "crossed_garbled.log", tmp_path / "bias.log")
    output = tmp_path / "crossed.rst"
    assert main([str(tmp_path), "bias", "--config", CONFIG, "--corners", "sf_low_cold,sf_low_hot",
                 "--output", str(output)]) == 1
    assert not output.exists()


# ------------------------------------------------------------------------------
# Figures printed more than once
# ------------------------------------------------------------------------------

def test_range_of_an_unlisted_figure_is_kept_apart(tmp_path):
    lines = [bias_line(corner, tau).replace("vdd_end=1.8", "kick=0.081..0.092")
             for corner, tau in zip(CORNERS, [14.5, 18.0, 19.2])]
    lines.append("row bias_tau, met on the schematic: 19.2 ns (at most 20) at fs_high_hot; "
                 "3 values from 14.5 to 19.2")
    folder = write_run(tmp_path, "bias", lines, {"bias_tau": dict(zip(CORNERS, [14.5, 18.0, 19.2]))})
    result = gather(folder, tmp_path / "bias.log", BIAS, CORNERS)
    assert result.runs[0].values["kick"] == (0.081, 0.092)
    assert result.runs[2].values["tau_vbn_ns"] == 19.2


def test_range_of_a_listed_figure_fails(tmp_path):
    lines = [bias_line(corner, tau) for corner, tau in zip(CORNERS, ["14.5..14.9", 18.0, 19.2])]
    lines.append("row bias_tau, met on the schematic: 19.2 ns (at most 20) at fs_high_hot; "
                 "3 values from 14.5 to 19.2")
    folder = write_run(tmp_path, "bias", lines, {"bias_tau": dict(zip(CORNERS, [14.5, 18.0, 19.2]))})
    with pytest.raises(MeasurementError, match="printed more than once"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)


# ------------------------------------------------------------------------------
# Netlists of the run
# ------------------------------------------------------------------------------

def test_extracted_cell_is_named_in_the_document(tmp_path):
    folder = bias_run(tmp_path, [14.5, 18.0, 19.2], "row bias_tau, met on the schematic: "
                      "19.2 ns (at most 20) at fs_high_hot; 3 values from 14.5 to 19.2")
    (folder / "netlists" / "kitrel_core.spice").write_text("* extracted\n")
    result = gather(folder, tmp_path / "bias.log", BIAS, CORNERS)
    assert result.extracted == ("kitrel_core",)


def test_schematic_only_run_names_no_layout(tmp_path):
    folder = bias_run(tmp_path, [14.5, 18.0, 19.2], "row bias_tau, met on the schematic: "
                      "19.2 ns (at most 20) at fs_high_hot; 3 values from 14.5 to 19.2")
    assert gather(folder, tmp_path / "bias.log", BIAS, CORNERS).extracted == ()


def test_run_without_netlists_fails(tmp_path):
    folder = bias_run(tmp_path, [14.5, 18.0, 19.2], "row bias_tau, met on the schematic: "
                      "19.2 ns (at most 20) at fs_high_hot; 3 values from 14.5 to 19.2")
    shutil.rmtree(folder / "netlists")
    with pytest.raises(MeasurementError, match="no such folder"):
        gather(folder, tmp_path / "bias.log", BIAS, CORNERS)
