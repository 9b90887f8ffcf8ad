# ------------------------------------------------------------------------------
# test_datasheet.py  ---  electrical characteristics table
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from kitrel import MeasurementError
from kitrel import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
ROOT  = Path(__file__).resolve().parent.parent


def rows():
    return datasheet.read_rows([ROOT / path for path in datasheet.CONFIGS])


def test_spread_over_corners_and_seeds():
    found = datasheet.gather([("first", CASES / "first")])
    assert datasheet.spread(found["sfdr"]["figures"]) == ("55.1", "56.9", "57.7", "3 corners")
    assert datasheet.spread(found["inl"]["figures"]) == ("0.09", "", "0.17", "2 seeds")


def test_first_run_that_holds_a_row_gives_it():
    found = datasheet.gather([("first", CASES / "first"), ("second", CASES / "second")])
    assert found["sfdr"]["label"] == "first"
    assert found["sfdr"]["figures"]["tt"] == "56.9"
    assert found["seq_bench"]["label"] == "second"
    found = datasheet.gather([("second", CASES / "second"), ("first", CASES / "first")])
    assert found["sfdr"]["figures"] == {"tt": "40.0"}


def test_document_names_source_limit_and_missing_rows():
    text = datasheet.document([("first", CASES / "first")], rows())
    assert "transistors, extracted core" in text
    assert "at least 45" in text
    assert "No run gave a figure for these rows:" in text and "flow_hold" in text


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.gather([("none", tmp_path)])
    with pytest.raises(MeasurementError):
        datasheet.read_rows([tmp_path / "none.toml"])
