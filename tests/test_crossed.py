# ------------------------------------------------------------------------------
# test_crossed.py  ---  crossed-corner tables from synthetic signoff tables
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from kitrel import MeasurementError
from kitrel.crossed import gather, main

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["sf_low_cold", "sf_low_hot", "fs_high_hot"]
CONFIG = str(CASES / "crossed_corners.toml")
HEADER = "row,where,value,unit,netlist"


def summary_lines(rows):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [f"| Words of {row} | at most 20 | 19.2 | ns | fs_high_hot | 14.5 | 19.2 | "
              "missed on the schematic |" for row in rows]
    return lines


def write_run(root, bench, values, units=None, netlist="schematic", summary=None):
    """One signoff sim folder; values maps each row to its figure text by corner."""
    units = units or {}
    spec = root / bench / "spec"
    spec.mkdir(parents=True)
    lines = [HEADER]
    lines += [f"{row},{corner},{text},{units.get(row, 'ns')},{netlist}"
              for row, by_corner in values.items() for corner, text in by_corner.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    summary = summary_lines(values) if summary is None else summary
    (spec / "table.md").write_text("\n".join(summary) + "\n")
    return root / bench


def bias_run(root, taus=("14.5", "18.0", "19.2"), **options):
    return write_run(root, "bias", {"bias_tau": dict(zip(CORNERS, taus)),
                                    "bias_vbn_settle": dict(zip(CORNERS, ("60.7", "123", "98.25")))},
                     **options)


def generate(root, benches=("bias",), corners=CORNERS):
    output = root / "crossed.rst"
    code = main([str(root), *benches, "--config", CONFIG, "--corners", ",".join(corners),
                 "--output", str(output)])
    return code, output


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_figures_by_corner_as_written(tmp_path):
    result = gather(bias_run(tmp_path), "bias", CORNERS)
    assert result.figures["bias_tau"] == {"sf_low_cold": "14.5", "sf_low_hot": "18.0",
                                          "fs_high_hot": "19.2"}
    assert result.figures["bias_vbn_settle"]["sf_low_hot"] == "123"
    assert result.units == {"bias_tau": "ns", "bias_vbn_settle": "ns"}


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_one_row_a_corner_in_the_order_run(tmp_path, order):
    """values.csv in either order gives the same table, each figure at its own corner."""
    figures = {"sf_low_cold": "14.5", "sf_low_hot": "21.25", "fs_high_hot": "19.2"}
    write_run(tmp_path, "bias", {"bias_tau": {corner: figures[corner] for corner in order}})
    code, output = generate(tmp_path)
    assert code == 0
    text = output.read_text()
    assert ("   * - Corner\n     - bias_tau (ns)\n"
            "   * - sf_low_cold\n     - 14.5\n"
            "   * - sf_low_hot\n     - 21.25\n"
            "   * - fs_high_hot\n     - 19.2\n") in text


def test_summary_is_quoted_as_it_stands(tmp_path):
    bias_run(tmp_path)
    code, output = generate(tmp_path)
    assert code == 0
    text = output.read_text()
    block = "::\n\n" + "".join(f"   {line}\n" for line in summary_lines(["bias_tau",
                                                                         "bias_vbn_settle"]))
    assert block in text

    # No verdict of its own: "missed" appears only inside the quoted summary
    outside = text.replace(block, "")
    assert "missed" not in outside and " met" not in outside


def test_row_without_unit_and_mixed_netlists(tmp_path):
    spec = tmp_path / "wake" / "spec"
    spec.mkdir(parents=True)
    lines = [HEADER]
    lines += [f"resampling_runs,{corner},1,,layout" for corner in CORNERS]
    lines += [f"wake_vbn_settle,{corner},{value},ns,schematic"
              for corner, value in zip(CORNERS, ("110.5", "98", "140.25"))]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (spec / "table.md").write_text("\n".join(summary_lines(["a", "b"])) + "\n")
    code, output = generate(tmp_path, benches=("wake",))
    assert code == 0
    text = output.read_text()
    assert "     - resampling_runs\n     - wake_vbn_settle (ns)\n" in text
    assert "   * - fs_high_hot\n     - 1\n     - 140.25\n" in text
    assert "layout for resampling_runs; schematic for wake_vbn_settle." in " ".join(text.split())


def test_document_names_generator_and_marks_benches_not_run(tmp_path):
    bias_run(tmp_path)
    code, output = generate(tmp_path)
    assert code == 0
    text = output.read_text()
    assert "kitrel/crossed.py" in "".join(text.splitlines()[:4])
    assert "generated" in text.splitlines()[1]
    assert "The ``wake`` bench has not been run at the crossed corners." in text
    assert "netlist column of signoff sim's table reads schematic for every figure." in " ".join(text.split())
    assert "Each run simulates the bias generator's schematic." in " ".join(text.split())


def test_corner_table_from_configuration(tmp_path):
    bias_run(tmp_path)
    code, output = generate(tmp_path)
    assert code == 0
    text = output.read_text()
    assert "   * - fs_high_hot\n     - fs\n     - 1.89\n     - 85\n     - high\n     - high" in text
    assert "   * - sf_low_cold\n     - sf\n     - 1.71\n     - -40\n     - typical" in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_garbled_values_fail(tmp_path):
    folder = bias_run(tmp_path)
    shutil.copy(CASES / "values_garbled.csv", folder / "spec" / "values.csv")
    with pytest.raises(MeasurementError, match="'19.5O5' is not a number"):
        gather(folder, "bias", CORNERS)


@pytest.mark.parametrize("line, message", [
    ("bias_tau,sf_low_cold,14.5,ns", "4 fields, 5 expected"),
    ("bias_tau,sf_low_cold,14.5,ns,schematic,extra", "6 fields, 5 expected"),
    ("bias_tau,sf_low_cold,nan,ns,schematic", "not finite"),
    ("bias_tau,sf_low_cold,,ns,schematic", "is not a number"),
    (",sf_low_cold,14.5,ns,schematic", "empty row"),
    ("bias_tau,sf_low_cold,14.6,ns,schematic", "given twice"),
    ("bias_tau,tt_extra,14.6,ns,schematic", "bias_tau at tt_extra, which was not run"),
    ("bias_tau,sf_low_cold sample 10001,14.6,ns,schematic", "which was not run"),
])
def test_garbled_line_fails(tmp_path, line, message):
    folder = bias_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(MeasurementError, match=message):
        gather(folder, "bias", CORNERS)


def test_unit_that_changes_fails(tmp_path):
    folder = bias_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("fs_high_hot,19.2,ns", "fs_high_hot,19.2,us"))
    with pytest.raises(MeasurementError, match="bias_tau in 'us' and 'ns'"):
        gather(folder, "bias", CORNERS)


def test_wrong_header_fails(tmp_path):
    folder = bias_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("row,where,", "row,corner,"))
    with pytest.raises(MeasurementError, match="header"):
        gather(folder, "bias", CORNERS)


def test_empty_values_fail(tmp_path):
    folder = write_run(tmp_path, "bias", {}, summary=summary_lines(["bias_tau"]))
    with pytest.raises(MeasurementError, match="no figure"):
        gather(folder, "bias", CORNERS)


def test_corner_without_figure_fails(tmp_path):
    folder = write_run(tmp_path, "bias", {"bias_tau": {"sf_low_cold": "14.5",
                                                       "fs_high_hot": "19.2"}})
    with pytest.raises(MeasurementError, match="bias_tau has no figure at sf_low_hot"):
        gather(folder, "bias", CORNERS)


def test_missing_values_fail(tmp_path):
    folder = bias_run(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(MeasurementError, match="values.csv: no such file"):
        gather(folder, "bias", CORNERS)


def test_missing_summary_fails(tmp_path):
    folder = bias_run(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(MeasurementError, match="table.md: no such file"):
        gather(folder, "bias", CORNERS)


@pytest.mark.parametrize("summary, message", [
    (["Row Limit Status", "bias_tau at most 20 met"], "not a table"),
    (summary_lines(["bias_tau"]), "1 rows, values.csv holds 2"),
    (summary_lines(["bias_tau", "bias_vbn_settle"])[:3] + ["| Words | at most 150 | met |"],
     "table.md:4: not a row"),
])
def test_garbled_summary_fails(tmp_path, summary, message):
    folder = bias_run(tmp_path, summary=summary)
    with pytest.raises(MeasurementError, match=message):
        gather(folder, "bias", CORNERS)


def test_undefined_corner_writes_nothing(tmp_path, capsys):
    bias_run(tmp_path)
    code, output = generate(tmp_path, corners=["sf_low_cold", "ff_cold"])
    assert code == 1
    assert not output.exists()
    assert "no corner ff_cold" in capsys.readouterr().err


def test_garbled_run_writes_nothing(tmp_path, capsys):
    folder = bias_run(tmp_path)
    shutil.copy(CASES / "values_garbled.csv", folder / "spec" / "values.csv")
    code, output = generate(tmp_path)
    assert code == 1
    assert not output.exists()
    assert "is not a number" in capsys.readouterr().err


def test_bench_not_run_writes_nothing(tmp_path, capsys):
    bias_run(tmp_path)
    code, output = generate(tmp_path, benches=("bias", "window"))
    assert code == 1
    assert not output.exists()
    assert "window/spec/values.csv: no such file" in capsys.readouterr().err
