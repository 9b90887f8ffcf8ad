# ------------------------------------------------------------------------------
# test_wake.py  ---  wake time of synthetic exponential settling
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from kitrel import MeasurementError
from kitrel.wake import settled_value, wake_time

PERIOD  = 5e-9
RELEASE = 300e-9
FINAL   = 0.31875
LSB     = 2 * FINAL / 255
ENDS    = 2.5e-9 + PERIOD * np.arange(1, 300)


def exponential(tau=40e-9, sign=-1.0):
    """Output sampled at each period end, zero until the release."""
    after = np.clip(ENDS - RELEASE, 0.0, None)
    samples = FINAL + sign * FINAL * np.exp(-after / tau)
    samples[ENDS <= RELEASE] = 0.0
    return samples


# With tau = 40 ns the error falls below 1 LSB after 40 ns * ln(127.5) = 193.9 ns,
# so the last period outside ends 192.5 ns after the release.
@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_exponential_gives_known_wake(sign):
    wake, settled = wake_time(ENDS, exponential(sign=sign), RELEASE, LSB)
    assert wake == pytest.approx(192.5e-9, abs=1e-12)
    assert settled == pytest.approx(FINAL, rel=1e-9)


def test_slower_settling_is_seen():
    wake, _ = wake_time(ENDS, exponential(tau=80e-9), RELEASE, LSB)
    assert wake == pytest.approx(387.5e-9, abs=1e-12)


def test_wider_band_gives_earlier_wake():
    wake, _ = wake_time(ENDS, exponential(), RELEASE, 2 * LSB)
    assert wake == pytest.approx(162.5e-9, abs=1e-12)


def test_short_settled_tail_fails():
    samples = exponential()
    keep = np.searchsorted(ENDS, RELEASE + 192.5e-9) + 10
    with pytest.raises(MeasurementError, match="never settles"):
        wake_time(ENDS[:keep], samples[:keep], RELEASE, LSB)


def test_ringing_output_never_settles():
    samples = FINAL + 3 * LSB * np.cos(np.pi * np.arange(ENDS.size))
    with pytest.raises(MeasurementError, match="never settles"):
        wake_time(ENDS, samples, RELEASE, LSB)


def test_flat_output_shows_no_wake():
    with pytest.raises(MeasurementError, match="never leaves"):
        wake_time(ENDS, np.full(ENDS.size, FINAL), RELEASE, LSB)


def test_bad_input_fails():
    samples = exponential()
    with pytest.raises(MeasurementError, match="differ"):
        wake_time(ENDS[:-1], samples, RELEASE, LSB)
    with pytest.raises(MeasurementError, match="not positive"):
        wake_time(ENDS, samples, RELEASE, 0.0)
    with pytest.raises(MeasurementError, match="more than 16"):
        wake_time(ENDS[:16], samples[:16], RELEASE, LSB)
    with pytest.raises(MeasurementError, match="not increasing"):
        wake_time(ENDS[::-1], samples, RELEASE, LSB)
    broken = samples.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        wake_time(ENDS, broken, RELEASE, LSB)


def test_settled_value_is_mean_of_last_sixteen():
    samples = np.concatenate((np.zeros(10), np.arange(16.0)))
    assert settled_value(samples) == pytest.approx(7.5)
