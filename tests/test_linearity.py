# ------------------------------------------------------------------------------
# test_linearity.py  ---  INL and DNL of ladders with a known bow
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from kitrel import MeasurementError
from kitrel.linearity import endpoint_fit, worst
from synthetic import bowed_transfer

CODES = np.arange(256, dtype=float)


def test_bow_gives_known_inl_and_dnl():
    result = endpoint_fit(CODES, bowed_transfer(bow_lsb=0.8))
    assert result.inl_max == pytest.approx(0.8, abs=1e-9)
    assert result.inl[127] == pytest.approx(0.8, abs=1e-9)
    assert result.inl[0] == result.inl[255] == pytest.approx(0.0, abs=1e-12)
    assert result.dnl_max == pytest.approx(254 * 0.8 / (127 * 128), abs=1e-9)
    assert result.dnl[0] > 0 > result.dnl[254]
    assert result.lsb == pytest.approx(2.5e-3, rel=1e-12)


def test_downward_bow_is_negative():
    result = endpoint_fit(CODES, bowed_transfer(bow_lsb=-0.6))
    assert result.inl[128] == pytest.approx(-0.6, abs=1e-9)
    assert result.inl_max == pytest.approx(0.6, abs=1e-9)


def test_step_gives_known_dnl():
    result = endpoint_fit(CODES, bowed_transfer(step_code=100, step_lsb=0.6))
    lsb = 255.6 / 255
    assert result.dnl[99] == pytest.approx(1.6 / lsb - 1, abs=1e-9)
    assert result.dnl_max == pytest.approx(1.6 / lsb - 1, abs=1e-9)
    assert result.inl_max == pytest.approx(100.6 / lsb - 100, abs=1e-9)


def test_fit_ignores_gain_and_offset():
    base = endpoint_fit(CODES, bowed_transfer(bow_lsb=0.5))
    moved = endpoint_fit(3 * CODES + 7, 4.0 * bowed_transfer(bow_lsb=0.5) - 0.2)
    assert moved.inl == pytest.approx(base.inl, abs=1e-9)
    assert moved.dnl == pytest.approx(base.dnl, abs=1e-9)


@pytest.mark.parametrize("inl_a, inl_b, name", [(0.8, 0.3, "a"), (0.3, 0.8, "b")])
def test_worst_inl_in_either_order(inl_a, inl_b, name):
    results = {"a": endpoint_fit(CODES, bowed_transfer(bow_lsb=inl_a)),
               "b": endpoint_fit(CODES, bowed_transfer(bow_lsb=inl_b))}
    found = worst(results)
    assert found.inl_lsb == pytest.approx(0.8, abs=1e-9)
    assert found.inl_name == name


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_inl_and_dnl_from_different_halves(order):
    bowed, stepped = order
    results = {bowed: endpoint_fit(CODES, bowed_transfer(bow_lsb=0.7)),
               stepped: endpoint_fit(CODES, bowed_transfer(step_code=60, step_lsb=0.3))}
    found = worst(results)
    assert found.inl_name == bowed
    assert found.inl_lsb == pytest.approx(0.7, abs=1e-9)
    assert found.dnl_name == stepped
    assert found.dnl_lsb == pytest.approx(1.3 * 255 / 255.3 - 1, abs=1e-9)


@pytest.mark.parametrize("count", [255, 257])
def test_wrong_number_of_codes_fails(count):
    codes = np.arange(count, dtype=float)
    with pytest.raises(MeasurementError, match="256"):
        endpoint_fit(codes, codes * 2.5e-3)


def test_code_axis_must_rise_evenly():
    swapped = CODES.copy()
    swapped[[40, 41]] = swapped[[41, 40]]
    with pytest.raises(MeasurementError, match="increasing"):
        endpoint_fit(swapped, bowed_transfer())
    repeated = CODES.copy()
    repeated[41] = 40
    with pytest.raises(MeasurementError, match="increasing"):
        endpoint_fit(repeated, bowed_transfer())
    uneven = CODES.copy()
    uneven[100:] += 0.5
    with pytest.raises(MeasurementError, match="evenly"):
        endpoint_fit(uneven, bowed_transfer())


def test_flat_or_broken_curve_fails():
    with pytest.raises(MeasurementError, match="equal endpoints"):
        endpoint_fit(CODES, np.zeros(256))
    broken = bowed_transfer()
    broken[9] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        endpoint_fit(CODES, broken)
    with pytest.raises(MeasurementError):
        worst({})
