# ------------------------------------------------------------------------------
# test_mismatch.py  ---  per-seed tables from synthetic signoff tables
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from kitrel import MeasurementError
from kitrel.mismatch import PARTS, gather, main

CASES = Path(__file__).resolve().parent / "cases"
INL, SINE = PARTS
HEADER = "row,where,value,unit,netlist"


def summary_lines(rows):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    lines += [f"| Words of {row} | at most 1 | 0.4 | LSB | tt sample 10002 | 0.1 | 0.4 | "
              "met on the layout |" for row in rows]
    return lines


def write_run(root, sampled, nominal=None, corner="tt", summary=None):
    """One signoff sim folder; sampled maps each row to its figure text by seed."""
    nominal = nominal or {}
    spec = root / "spec"
    spec.mkdir(parents=True)
    lines = [HEADER]
    lines += [f"{row},{corner} sample {seed},{text},LSB,layout"
              for row, by_seed in sampled.items() for seed, text in by_seed.items()]
    lines += [f"{row},{corner},{text},dBc,layout" for row, text in nominal.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    summary = summary_lines(list(sampled) + list(nominal)) if summary is None else summary
    (spec / "table.md").write_text("\n".join(summary) + "\n")
    return root


def inl_run(root, seeds=(10001, 10002, 10003), **options):
    inl = dict(zip(seeds, ("0.1", "0.4", "0.16")))
    dnl = dict(zip(seeds, ("0.08", "0.02", "0.05")))
    return write_run(root, {"inl": inl, "dnl": dnl}, **options)


def generate(root, *arguments):
    output = root / "mismatch.rst"
    return main([*map(str, arguments), "--output", str(output)]), output


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_figures_by_seed_as_written(tmp_path):
    survey = gather(inl_run(tmp_path), INL, 3)
    assert survey.seeds == [10001, 10002, 10003]
    assert survey.sampled["inl"] == {10001: "0.1", 10002: "0.4", 10003: "0.16"}
    assert survey.sampled["dnl"][10001] == "0.08"
    assert survey.nominal == {}


@pytest.mark.parametrize("seeds", [(10001, 10002, 10003), (10003, 10001, 10002)])
def test_one_row_a_seed_in_seed_order(tmp_path, seeds):
    """values.csv in either order gives the same table, each figure at its own seed."""
    run = inl_run(tmp_path / "inl", seeds=seeds)
    code, output = generate(tmp_path, "--inl", run, 3)
    assert code == 0
    figures = dict(zip(seeds, ("0.1", "0.4", "0.16")))
    text = output.read_text()
    assert "   * - Seed\n     - inl (LSB)\n     - dnl (LSB)\n" in text
    for seed in seeds:
        assert f"   * - {seed}\n     - {figures[seed]}\n" in text
    assert text.index("   * - 10001") < text.index("   * - 10002") < text.index("   * - 10003")


def test_nominal_rows_get_their_own_table(tmp_path):
    run = write_run(tmp_path / "sine", {"sfdr_sampled": {10001: "52.5", 10002: "49.75"}},
                    nominal={"sfdr": "55.1", "power": "11.8"})
    code, output = generate(tmp_path, "--sine", run, 2)
    assert code == 0
    text = output.read_text()
    assert "   * - Corner\n     - sfdr (dBc)\n     - power (dBc)\n   * - tt\n     - 55.1\n" in text
    assert "   * - 10002\n     - 49.75\n" in text


def test_summary_is_quoted_as_it_stands(tmp_path):
    run = inl_run(tmp_path / "inl")
    code, output = generate(tmp_path, "--inl", run, 3)
    assert code == 0
    text = output.read_text()
    block = "::\n\n" + "".join(f"   {line}\n" for line in summary_lines(["inl", "dnl"]))
    assert block in text
    assert " met" not in text.replace(block, "")


def test_document_names_generator_and_marks_sine_not_run(tmp_path):
    run = inl_run(tmp_path / "inl")
    code, output = generate(tmp_path, "--inl", run, 3)
    assert code == 0
    text = output.read_text()
    assert "kitrel/mismatch.py" in "".join(text.splitlines()[:4])
    assert "seeds 10001 to 10003" in text
    assert "netlist column of signoff sim's table reads layout for every figure." in " ".join(text.split())
    assert "drawn core's extracted netlist (capacitance only)" in " ".join(text.split())
    assert "The sine part has not been run yet." in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_garbled_values_fail(tmp_path):
    run = inl_run(tmp_path)
    shutil.copy(CASES / "values_garbled.csv", run / "spec" / "values.csv")
    with pytest.raises(MeasurementError, match="'19.5O5' is not a number"):
        gather(run, INL, 3)


@pytest.mark.parametrize("line, message", [
    ("inl,tt sample,0.2,LSB,layout", "'tt sample' is not a corner or a sample"),
    ("inl,tt sample 1000x,0.2,LSB,layout", "not a corner or a sample"),
    ("inl,ss_cold sample 10001,0.2,LSB,layout", "inl at ss_cold, the survey runs at tt"),
    ("inl,tt,0.2,LSB,layout", "both sampled and nominal"),
    ("inl,tt sample 10001,0.3,LSB,layout", "given twice"),
    ("inl,tt sample 10004,0.3,LSB,layout", "dnl has no figure at seeds 10004"),
])
def test_garbled_or_incomplete_line_fails(tmp_path, line, message):
    run = inl_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(MeasurementError, match=message):
        gather(run, INL, 3)


def test_run_without_samples_fails(tmp_path):
    """A bench whose rows have no samples writes only the nominal run."""
    run = write_run(tmp_path, {}, nominal={"sfdr": "55.1", "power": "11.8"})
    with pytest.raises(MeasurementError, match="no sampled figure"):
        gather(run, SINE, 8)


def test_short_run_fails(tmp_path):
    run = inl_run(tmp_path)
    with pytest.raises(MeasurementError, match="3 samples at tt, 32 expected"):
        gather(run, INL, 32)


def test_signoff_seeds_fail(tmp_path):
    run = inl_run(tmp_path, seeds=(7, 10001, 10002))
    with pytest.raises(MeasurementError, match="sign-off rows"):
        gather(run, INL, 3)


def test_missing_summary_fails(tmp_path):
    run = inl_run(tmp_path)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(MeasurementError, match="table.md: no such file"):
        gather(run, INL, 3)


def test_missing_run_folder_writes_nothing(tmp_path, capsys):
    code, output = generate(tmp_path, "--inl", tmp_path / "absent", 32)
    assert code == 1
    assert not output.exists()
    assert "values.csv: no such file" in capsys.readouterr().err


def test_garbled_run_writes_nothing(tmp_path, capsys):
    run = inl_run(tmp_path / "inl")
    shutil.copy(CASES / "values_garbled.csv", run / "spec" / "values.csv")
    code, output = generate(tmp_path, "--inl", run, 3)
    assert code == 1
    assert not output.exists()
    assert "is not a number" in capsys.readouterr().err


def test_bad_sample_count_writes_nothing(tmp_path):
    run = inl_run(tmp_path / "inl")
    code, output = generate(tmp_path, "--inl", run, "three")
    assert code == 1
    assert not output.exists()
