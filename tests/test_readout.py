# ------------------------------------------------------------------------------
# test_readout.py  ---  wrdata reader, crossings and window averages
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from kitrel import MeasurementError
from kitrel.readout import (clock_windows, crossings, half_averages, period_averages,
                            read_table, window_average)

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_reads_ngspice_table():
    table = read_table(CASES / "wrdata_tran.txt", ("time", "v(clk)", "v(ck)", "i(vdd)"))
    assert len(table) == 4
    assert table.names == ["time", "v(clk)", "ck", "i(vdd)"]
    assert table["time"][1] == pytest.approx(1e-9)
    assert table["v(ck)"][2] == 0.0
    assert table["I(VDD)"][3] == pytest.approx(-8e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "sine.txt")


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="v\\(outp\\)"):
        read_table(CASES / "wrdata_tran.txt", ("time", "v(outp)"))


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "non-numeric"),
    ("wrdata_ragged.txt", "fields"),
    ("wrdata_noheader.txt", "header"),
    ("wrdata_nan.txt", "non-finite"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(CASES / name)


def test_too_few_rows_fail():
    with pytest.raises(MeasurementError, match="rows"):
        read_table(CASES / "wrdata_tran.txt", min_rows=5)


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_table(tmp_path / "empty.txt")


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_by_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.6])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 0.9, "fall") == pytest.approx([2.5])
    assert crossings(t, v, 0.45, "fall") == pytest.approx([2.75])


def test_crossing_at_a_sample_counts_once():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.9, 1.8])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([1.0])


def test_crossings_reject_bad_input():
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")
    with pytest.raises(MeasurementError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5, "rise")


# ------------------------------------------------------------------------------
# Window averages
# ------------------------------------------------------------------------------

def test_window_average_is_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 2.0, 0.0])
    assert window_average(t, v, [0.5], [2.5]) == pytest.approx([1.75], abs=1e-15)
    assert window_average(t, v, [0.0, 1.0], [3.0, 2.0]) == pytest.approx([4 / 3, 2.0])
    assert window_average(t, v, [0.25], [0.75]) == pytest.approx([1.0])


def test_window_average_over_repeated_time():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 4.0, 4.0])
    assert window_average(t, v, [0.0, 0.5], [2.0, 1.5]) == pytest.approx([2.0, 2.0])


def test_window_outside_record_fails():
    t = np.array([0.0, 1.0, 2.0])
    v = np.zeros(3)
    with pytest.raises(MeasurementError, match="outside"):
        window_average(t, v, [1.0], [2.5])
    with pytest.raises(MeasurementError, match="before its start"):
        window_average(t, v, [1.0], [1.0])


def test_period_averages():
    t = np.linspace(0.0, 4.0, 401)
    v = t ** 2
    edges = [0.0, 1.0, 3.0]
    expected = [1 / 3, (27 - 1) / 3 / 2]
    assert period_averages(t, v, edges) == pytest.approx(expected, rel=1e-4)


def test_half_averages_follow_the_clock():
    # Clock high from 1 to 3, low from 3 to 5, high again from 5
    t = np.array([0.0, 1.0, 1.0, 3.0, 3.0, 5.0, 5.0, 6.0])
    ck = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    out = np.array([0.0, 0.0, 3.0, 3.0, -1.0, -1.0, 0.0, 0.0])
    rises = crossings(t, ck, 0.9, "rise")
    falls = crossings(t, ck, 0.9, "fall")
    starts, middles, ends = clock_windows(rises, falls, [0.5])
    assert (starts[0], middles[0], ends[0]) == (1.0, 3.0, 5.0)
    first, second = half_averages(t, out, starts, middles, ends)
    assert first == pytest.approx([3.0])
    assert second == pytest.approx([-1.0])


def test_clock_window_takes_first_rise_after():
    rises = np.array([1.0, 6.0, 11.0])
    falls = np.array([3.5, 8.5, 13.5])
    starts, middles, ends = clock_windows(rises, falls, [1.0, 2.0])
    assert list(starts) == [6.0, 6.0]
    assert list(middles) == [8.5, 8.5]
    assert list(ends) == [11.0, 11.0]
    with pytest.raises(MeasurementError, match="never ends"):
        clock_windows(rises, falls, [7.0])
