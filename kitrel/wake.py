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


def wake_time(ends, samples, release, lsb):
    """Time from release to the end of the last period outside +-1 LSB.

    The settled value is the mean of the last SETTLED_PERIODS samples, and
    every one of them must lie after the last excursion.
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

    settled = settled_value(samples)
    outside = np.flatnonzero(np.abs(samples - settled) > lsb)
    if outside.size == 0:
        raise MeasurementError("output never leaves the settled band, so no wake-up is seen")

    last = outside[-1]
    if last >= samples.size - SETTLED_PERIODS:
        raise MeasurementError(
            f"output never settles: last excursion ends {samples.size - 1 - last} periods "
            f"before the record ends, {SETTLED_PERIODS} needed")
    return float(ends[last] - release), settled
