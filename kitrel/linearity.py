# ------------------------------------------------------------------------------
# linearity.py  ---  endpoint INL and DNL of the sub-DACs
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from kitrel import MeasurementError

LEVELS = 256


@dataclass
class Linearity:
    inl: np.ndarray
    dnl: np.ndarray
    lsb: float

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))


@dataclass
class Worst:
    inl_lsb: float
    inl_name: str
    dnl_lsb: float
    dnl_name: str


def endpoint_fit(codes, output):
    """INL and DNL in LSB of one transfer curve against its endpoint line."""
    codes = np.asarray(codes, dtype=float)
    output = np.asarray(output, dtype=float)
    if codes.shape != (LEVELS,) or output.shape != (LEVELS,):
        raise MeasurementError(
            f"transfer curve holds {codes.size} codes and {output.size} outputs, "
            f"{LEVELS} of each expected")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(output))):
        raise MeasurementError("transfer curve holds a non-finite value")

    steps = np.diff(codes)
    if np.any(steps <= 0):
        raise MeasurementError("code axis is not strictly increasing")
    if not np.allclose(steps, steps[0], rtol=1e-6, atol=0.0):
        raise MeasurementError("code axis is not evenly spaced")

    lsb = (output[-1] - output[0]) / (LEVELS - 1)
    if lsb == 0.0:
        raise MeasurementError("transfer curve has equal endpoints")

    ideal = output[0] + lsb * np.arange(LEVELS)
    inl = (output - ideal) / lsb
    dnl = np.diff(output) / lsb - 1.0
    return Linearity(inl=inl, dnl=dnl, lsb=float(lsb))


def worst(results):
    """Largest |INL| and |DNL| over named results, with the name that gave each."""
    if not results:
        raise MeasurementError("no transfer curve to compare")
    inl_name = max(results, key=lambda name: results[name].inl_max)
    dnl_name = max(results, key=lambda name: results[name].dnl_max)
    return Worst(inl_lsb=results[inl_name].inl_max, inl_name=inl_name,
                 dnl_lsb=results[dnl_name].dnl_max, dnl_name=dnl_name)
