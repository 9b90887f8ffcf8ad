# ------------------------------------------------------------------------------
# test_mismatch.py  ---  per-seed tables from synthetic run folders
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from kitrel import MeasurementError
from kitrel.mismatch import PARTS, gather, main, mean, read_figures, worst

CASES = Path(__file__).resolve().parent / "cases"
INL, SINE = PARTS


def write_run(root, bench, samples, corner="tt"):
    """One signoff sim folder; samples maps each seed to its figures."""
    for seed, values in samples.items():
        folder = root / "spec" / bench / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        lines = [f"{name} = {value:.6g}" for name, value in values.items()]
        (folder / "post.log").write_text("\n".join(lines) + "\n")
    return root


def inl_values(inl, dnl):
    return {"inl_lsb": inl, "dnl_lsb": dnl, "inl_a_lsb": inl, "inl_b_lsb": inl / 2,
            "dnl_a_lsb": dnl / 2, "dnl_b_lsb": dnl}


def sine_values(sfdr):
    return {"sfdr_dbc": sfdr, "power_mw": 11.8, "ck_toggles_per_period": 1.0,
            "nrz_error_lsb": 6.0}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_worst_and_mean_of_three_seeds(tmp_path):
    run = write_run(tmp_path, "inl", {10001: inl_values(0.10, 0.08),
                                      10002: inl_values(0.40, 0.02),
                                      10003: inl_values(0.16, 0.05)})
    samples = gather(run, INL, 3)
    assert [sample.seed for sample in samples] == [10001, 10002, 10003]
    inl, dnl = INL.figures[0], INL.figures[1]
    assert worst(samples, inl)[0].seed == 10002
    assert worst(samples, inl)[1] == pytest.approx(0.40)
    assert worst(samples, dnl)[0].seed == 10001
    assert mean(samples, inl) == pytest.approx(0.22, abs=1e-12)
    assert mean(samples, dnl) == pytest.approx(0.05, abs=1e-12)


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_inl_worst_is_the_largest_in_either_order(tmp_path, order):
    run = write_run(tmp_path, "inl", {20001: inl_values(order[0], 0.1),
                                      20002: inl_values(order[1], 0.1)})
    chosen, value = worst(gather(run, INL, 2), INL.figures[0])
    assert value == pytest.approx(0.3)
    assert chosen.seed == (20001 if order[0] > order[1] else 20002)


@pytest.mark.parametrize("order", [(57.3, 51.0), (51.0, 57.3)])
def test_sfdr_worst_is_the_smallest_in_either_order(tmp_path, order):
    run = write_run(tmp_path, "sine", {10001: sine_values(order[0]),
                                       10002: sine_values(order[1])})
    (run / "spec" / "sine" / "tt").mkdir()
    chosen, value = worst(gather(run, SINE, 2), SINE.figures[0])
    assert value == pytest.approx(51.0)
    assert chosen.seed == (10002 if order[0] > order[1] else 10001)


def test_document_names_generator_and_marks_sine_not_run(tmp_path):
    run = write_run(tmp_path / "inl", "inl", {10001: inl_values(0.12, 0.07),
                                              10002: inl_values(0.15, 0.09)})
    output = tmp_path / "mismatch.rst"
    assert main(["--inl", str(run), "2", "--output", str(output)]) == 0
    text = output.read_text()
    assert "kitrel/mismatch.py" in "".join(text.splitlines()[:4])
    assert "seeds 10001 to 10002" in text
    assert "     - 0.1500\n     - 10002\n     - 0.1350" in text
    assert "The sine part has not been run yet." in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_garbled_post_log_fails():
    with pytest.raises(MeasurementError, match="not a figure line"):
        read_figures(CASES / "mismatch_post_garbled.log")


def test_missing_post_log_fails(tmp_path):
    run = write_run(tmp_path, "inl", {10001: inl_values(0.1, 0.1)})
    (run / "spec" / "inl" / "tt_sample_10002").mkdir()
    with pytest.raises(MeasurementError, match="no such file"):
        gather(run, INL, 2)


def test_missing_figure_fails(tmp_path):
    values = inl_values(0.1, 0.1)
    del values["dnl_b_lsb"]
    run = write_run(tmp_path, "inl", {10001: values})
    with pytest.raises(MeasurementError, match="no dnl_b_lsb"):
        gather(run, INL, 1)


def test_short_run_fails(tmp_path):
    run = write_run(tmp_path, "inl", {10001: inl_values(0.1, 0.1)})
    with pytest.raises(MeasurementError, match="1 samples at tt, 32 expected"):
        gather(run, INL, 32)


def test_signoff_seeds_fail(tmp_path):
    run = write_run(tmp_path, "inl", {7: inl_values(0.1, 0.1), 10001: inl_values(0.1, 0.1)})
    with pytest.raises(MeasurementError, match="sign-off rows"):
        gather(run, INL, 2)


def test_missing_run_folder_writes_nothing(tmp_path, capsys):
    output = tmp_path / "mismatch.rst"
    assert main(["--inl", str(tmp_path / "absent"), "32", "--output", str(output)]) == 1
    assert not output.exists()
    assert "no such run folder" in capsys.readouterr().err


def test_garbled_run_writes_nothing(tmp_path):
    run = write_run(tmp_path, "inl", {10001: inl_values(0.1, 0.1)})
    shutil.copy(CASES / "mismatch_post_garbled.log", run / "spec" / "inl" / "tt_sample_10001" / "post.log")
    output = tmp_path / "mismatch.rst"
    assert main(["--inl", str(run), "1", "--output", str(output)]) == 1
    assert not output.exists()
