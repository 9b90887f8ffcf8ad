# ------------------------------------------------------------------------------
# test_spectrum.py  ---  SFDR of synthetic tones with known spurs
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kitrel import MeasurementError
from kitrel.spectrum import sfdr, worst_spur_bin

LENGTH = 128
CYCLES = 15


def tone(spurs, amplitude=0.4, offset=0.7, length=LENGTH, cycles=CYCLES):
    """Fundamental plus spurs given as {bin: dBc}, with odd phases."""
    n = np.arange(length)
    record = offset + amplitude * np.sin(2 * math.pi * cycles * n / length + 0.3)
    for index, (bin_, dbc) in enumerate(spurs.items()):
        spur = amplitude * 10 ** (dbc / 20)
        phase = 0.0 if bin_ == length // 2 else 0.7 + index
        record += spur * np.cos(2 * math.pi * bin_ * n / length + phase)
    return record


def test_known_spurs():
    record = tone({3 * CYCLES: -50.0, 2 * CYCLES: -60.0, 61: -60.0, 1: -60.0})
    value, fundamental = sfdr(record, LENGTH, CYCLES)
    assert value == pytest.approx(50.0, abs=0.1)
    assert fundamental == pytest.approx(0.4, rel=1e-9)
    assert worst_spur_bin(record, LENGTH, CYCLES) == 45


@pytest.mark.parametrize("third, second, expected", [
    (-50.0, -55.0, 50.0),
    (-55.0, -50.0, 50.0),
    (-44.0, -60.0, 44.0),
])
def test_largest_spur_in_either_order(third, second, expected):
    record = tone({45: third, 30: second})
    assert sfdr(record, LENGTH, CYCLES)[0] == pytest.approx(expected, abs=0.1)


def test_nyquist_spur_counts_once():
    record = tone({LENGTH // 2: -40.0, 45: -70.0})
    assert sfdr(record, LENGTH, CYCLES)[0] == pytest.approx(40.0, abs=0.1)


def test_dc_is_not_a_spur():
    record = tone({45: -65.0}, offset=5.0)
    assert sfdr(record, LENGTH, CYCLES)[0] == pytest.approx(65.0, abs=0.1)


def test_truncated_record_fails():
    record = tone({45: -50.0})
    with pytest.raises(MeasurementError, match="127 samples"):
        sfdr(record[:-1], LENGTH, CYCLES)
    with pytest.raises(MeasurementError, match="129 samples"):
        sfdr(np.append(record, 0.0), LENGTH, CYCLES)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_record_fails(bad):
    record = tone({45: -50.0})
    record[17] = bad
    with pytest.raises(MeasurementError, match="non-finite"):
        sfdr(record, LENGTH, CYCLES)


def test_incoherent_or_empty_record_fails():
    with pytest.raises(MeasurementError):
        sfdr(tone({45: -50.0}, cycles=16), LENGTH, 16)
    with pytest.raises(MeasurementError):
        sfdr(tone({}), LENGTH, 70)


def test_spur_above_carrier_gives_negative_sfdr():
    assert sfdr(tone({45: 6.0}), LENGTH, CYCLES)[0] == pytest.approx(-6.0, abs=0.1)
