# ------------------------------------------------------------------------------
# spectrum.py  ---  SFDR of a coherent record
# ------------------------------------------------------------------------------

import math

import numpy as np

from kitrel import MeasurementError


def amplitudes(samples, length, cycles):
    """Peak amplitude in every bin 0..length/2 of a coherent, unwindowed record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasurementError("record must be one-dimensional")
    if samples.size != length:
        raise MeasurementError(f"record holds {samples.size} samples, {length} expected")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("record holds a non-finite sample")
    if length < 8 or length % 2:
        raise MeasurementError(f"record length {length} must be even and at least 8")
    if not 0 < cycles < length // 2:
        raise MeasurementError(f"{cycles} cycles lie outside bins 1..{length // 2 - 1}")
    if math.gcd(cycles, length) != 1:
        raise MeasurementError(f"{cycles} cycles in {length} samples repeat codes")

    # The Nyquist bin holds a real tone once, the others twice.
    spectrum = np.abs(np.fft.rfft(samples)) / length
    spectrum[1:length // 2] *= 2.0
    return spectrum


def sfdr(samples, length, cycles):
    """SFDR in dBc and the fundamental's peak amplitude."""
    spectrum = amplitudes(samples, length, cycles)
    fundamental = spectrum[cycles]

    spurs = spectrum.copy()
    spurs[0] = 0.0
    spurs[cycles] = 0.0
    spur = spurs.max()

    if fundamental <= 0.0:
        raise MeasurementError("record holds no fundamental")
    if spur <= 0.0:
        raise MeasurementError("record holds no spur to compare")
    return 20.0 * math.log10(fundamental / spur), float(fundamental)


def worst_spur_bin(samples, length, cycles):
    spectrum = amplitudes(samples, length, cycles)
    spectrum[0] = 0.0
    spectrum[cycles] = 0.0
    return int(np.argmax(spectrum))
