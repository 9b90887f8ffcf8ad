# ------------------------------------------------------------------------------
# wake.py  ---  wake time after power-down release
# ------------------------------------------------------------------------------

import numpy as np

from kitrel import MeasurementError

SETTLED_PERIODS = 16


def settled_value(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.size <= SETTLED_PERIODS:
        raise MeasurementError(
            f"{samples.size} periods, more than {SETTLED_PERIODS} needed")
    return float(np.mean(samples[-SETTLED_PERIODS:]))


def wake_time(ends, samples, release, lsb, settled=None):
    """Time from release to the end of the last period outside +-1 LSB.

    The settled value is the mean of the last SETTLED_PERIODS samples unless
    it is given, and every one of them must lie after the last excursion.
    """
    ends = np.asarray(ends, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if ends.ndim != 1 or ends.shape != samples.shape:
        raise MeasurementError("period end times and samples differ in number")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(samples))):
        raise MeasurementError("period record holds a non-finite value")
    if np.any(np.diff(ends) <= 0):
        raise MeasurementError("period end times are not increasing")
    if not lsb > 0:
        raise MeasurementError(f"LSB of {lsb} is not positive")

    if settled is None:
        settled = settled_value(samples)
    elif samples.size <= SETTLED_PERIODS:
        raise MeasurementError(
            f"{samples.size} periods, more than {SETTLED_PERIODS} needed")
    outside = np.flatnonzero(np.abs(samples - settled) > lsb)
    if outside.size == 0:
        raise MeasurementError("output never leaves the settled band, so no wake-up is seen")

    last = outside[-1]
    if last >= samples.size - SETTLED_PERIODS:
        raise MeasurementError(
            f"output never settles: last excursion ends {samples.size - 1 - last} periods "
            f"before the record ends, {SETTLED_PERIODS} needed")
    return float(ends[last] - release), settled


def excursion(samples, lsb, low_code, high_code, mid=127.5):
    """Largest distance in LSB of any period outside [low_code, high_code].

    Each period average is read as a code on the settled differential LSB,
    whose zero lies at mid-scale.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasurementError("no finite periods to check for excursions")
    if not lsb > 0:
        raise MeasurementError(f"LSB of {lsb} is not positive")
    low, high = sorted((float(low_code), float(high_code)))
    codes = samples / lsb + mid
    beyond = np.maximum(codes - high, low - codes)
    return float(max(0.0, np.max(beyond)))

