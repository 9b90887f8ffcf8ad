# ------------------------------------------------------------------------------
# test_margins.py  ---  data edges against resampling edges
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from kitrel import MeasurementError
from kitrel.post import switching_margins

VDD = 1.8
PERIOD = 5e-9


def ramp(time, edges, rising_first, width=50e-12):
    """A logic waveform that toggles at the given times with linear edges."""
    level = np.zeros_like(time) if rising_first else np.full_like(time, VDD)
    state = not rising_first
    for edge in edges:
        state = not state
        target = VDD if state else 0.0
        start = level.copy()
        fraction = np.clip((time - edge) / width, 0, 1)
        level = np.where(time >= edge, start + (target - start) * fraction, start)
    return level


def cell(hold, settle_gap, close="fall"):
    """CK square wave and one data pair that moves hold after each close."""
    time = np.linspace(0, 40e-9, 40001)
    ck = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    first_close = PERIOD / 2 if close == "fall" else PERIOD
    moves = first_close + np.arange(6) * PERIOD + hold
    odd = np.arange(moves.size) % 2 == 1
    negative = ramp(time, moves + odd * settle_gap, rising_first=False)
    positive = ramp(time, moves + ~odd * settle_gap, rising_first=True)
    return time, ck, positive, negative


def test_hold_and_setup_against_falling_close():
    time, ck, positive, negative = cell(0.45e-9, 0.1e-9)
    hold, setup = switching_margins(time, ck, positive, negative, VDD, (0, 40e-9), "fall")
    assert hold == pytest.approx(0.45e-9 + 5e-12, abs=2e-12)
    assert setup == pytest.approx(PERIOD / 2 - 0.45e-9 - 0.1e-9 - 45e-12, abs=3e-12)


def test_swapped_edge_gives_other_margin():
    time, ck, positive, negative = cell(0.45e-9, 0.1e-9, close="rise")
    hold, _ = switching_margins(time, ck, positive, negative, VDD, (0, 40e-9), "rise")
    wrong, _ = switching_margins(time, ck, positive, negative, VDD, (0, 40e-9), "fall")
    assert hold == pytest.approx(0.455e-9, abs=2e-12)
    assert wrong == pytest.approx(0.455e-9 + PERIOD / 2, abs=2e-12)


def test_worst_edge_is_taken_in_both_orders():
    time, ck, late_p, late_n = cell(0.45e-9, 0.1e-9)
    _, _, early_p, early_n = cell(0.2e-9, 0.1e-9)
    first = time < 20e-9
    for (p1, n1), (p2, n2) in (((early_p, early_n), (late_p, late_n)),
                               ((late_p, late_n), (early_p, early_n))):
        positive = np.where(first, p1, p2)
        negative = np.where(first, n1, n2)
        hold, _ = switching_margins(time, ck, positive, negative, VDD, (0, 40e-9), "fall")
        assert hold == pytest.approx(0.205e-9, abs=2e-12)


def test_no_data_edge_fails():
    time = np.linspace(0, 40e-9, 4001)
    ck = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    flat = np.full_like(time, VDD)
    with pytest.raises(MeasurementError):
        switching_margins(time, ck, flat, np.zeros_like(time), VDD, (0, 40e-9), "fall")
