# ------------------------------------------------------------------------------
# test_timing.py  ---  switching margins, leaf skew and the switching bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from kitrel import MeasurementError
from kitrel.timing import CELLS, LEAVES, crossing_skew, data_margins, edge_skew, leaf_skew, main

VDD    = 1.8
PERIOD = 5e-9
RAMP   = 50e-12
STOP   = 57e-9


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def toggles(time, edges, start_high, ramp=RAMP):
    """Logic level that starts high or low and ramps to the other at each edge."""
    level = np.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for edge in edges:
        high = not high
        fraction = np.clip((time - edge) / ramp, 0, 1)
        target = VDD if high else 0.0
        level = np.where(time >= edge, level + (target - level) * fraction, level)
    return level


def square(time, delay):
    """Clock high from delay to delay + half a period, every period."""
    phase = (time - delay) % PERIOD
    return np.where(phase < PERIOD / 2, VDD, 0.0)


def pair(time, moves, gap):
    """Data pair whose rising side follows its falling side by gap."""
    odd = np.arange(moves.size) % 2 == 1
    negative = toggles(time, moves + odd * gap, start_high=True)
    positive = toggles(time, moves + ~odd * gap, start_high=False)
    return positive, negative


def gate_and_pair(hold, gap=0.1e-9):
    time = np.linspace(0, 40e-9, 40001)
    gate = square(time, 0.0)
    moves = PERIOD / 2 + np.arange(6) * PERIOD + hold
    positive, negative = pair(time, moves, gap)
    return time, gate, positive, negative


# ------------------------------------------------------------------------------
# Data margins
# ------------------------------------------------------------------------------

def test_hold_and_setup_known_answer():
    time, gate, positive, negative = gate_and_pair(0.45e-9)
    hold, setup = data_margins(time, gate, positive, negative, VDD, (0, 40e-9))
    assert hold == pytest.approx(0.45e-9 + 0.1 * RAMP, abs=2e-12)
    assert setup == pytest.approx(PERIOD / 2 - 0.45e-9 - 0.1e-9 - 0.9 * RAMP, abs=3e-12)


def test_other_gate_moves_hold_by_half_a_period():
    time, gate, positive, negative = gate_and_pair(0.45e-9)
    other = VDD - gate
    hold, _ = data_margins(time, other, positive, negative, VDD, (4e-9, 40e-9))
    assert hold == pytest.approx(0.45e-9 + 0.1 * RAMP + PERIOD / 2, abs=2e-12)


def test_worst_edge_in_both_orders():
    time, gate, late_p, late_n = gate_and_pair(0.6e-9)
    _, _, early_p, early_n = gate_and_pair(0.25e-9)
    first = time < 20e-9
    for (p1, n1), (p2, n2) in (((early_p, early_n), (late_p, late_n)),
                               ((late_p, late_n), (early_p, early_n))):
        positive = np.where(first, p1, p2)
        negative = np.where(first, n1, n2)
        hold, setup = data_margins(time, gate, positive, negative, VDD, (0, 40e-9))
        assert hold == pytest.approx(0.25e-9 + 0.1 * RAMP, abs=2e-12)
        assert setup == pytest.approx(PERIOD / 2 - 0.6e-9 - 0.1e-9 - 0.9 * RAMP, abs=3e-12)


def test_flat_data_fails():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(MeasurementError):
        data_margins(time, square(time, 0.0), np.full_like(time, VDD), np.zeros_like(time),
                     VDD, (0, 40e-9))


# ------------------------------------------------------------------------------
# Skew
# ------------------------------------------------------------------------------

def test_skew_known_answer_in_both_orders():
    time = np.linspace(0, 40e-9, 400001)
    early = square(time, 0.5e-9)
    late = square(time, 0.5e-9 + 7e-12)
    middle = square(time, 0.5e-9 + 3e-12)
    for clocks in ([early, middle, late], [late, middle, early]):
        assert edge_skew(time, clocks, VDD, (2e-9, 40e-9), "rise") == \
            pytest.approx(7e-12, abs=0.3e-12)


def test_skew_takes_the_worse_group():
    time = np.linspace(0, 40e-9, 400001)
    ck = [square(time, 0.5e-9), square(time, 0.5e-9 + 2e-12)]
    ckb = [VDD - square(time, 0.5e-9), VDD - square(time, 0.5e-9 + 9e-12)]
    assert leaf_skew(time, (ck, ckb), VDD, (2e-9, 40e-9)) == pytest.approx(9e-12, abs=0.3e-12)
    assert leaf_skew(time, (ckb, ck), VDD, (2e-9, 40e-9)) == pytest.approx(9e-12, abs=0.3e-12)


def ramp_clock(time, delay, rising_first=True):
    """Clock with 40 ps linear edges, first edge at delay."""
    edges = delay + np.arange(16) * PERIOD / 2
    return toggles(time, edges, start_high=not rising_first, ramp=40e-12)


def test_crossing_skew_is_the_mean_of_ck_and_ckb_shifts():
    time = np.linspace(0, 40e-9, 400001)
    cks = [ramp_clock(time, 0.5e-9), ramp_clock(time, 0.5e-9 + 6e-12)]
    ckbs = [ramp_clock(time, 0.5e-9, False), ramp_clock(time, 0.5e-9 + 2e-12, False)]
    assert crossing_skew(time, cks, ckbs, VDD, (2e-9, 40e-9)) == pytest.approx(4e-12, abs=0.3e-12)
    assert crossing_skew(time, cks[::-1], ckbs[::-1], VDD, (2e-9, 40e-9)) == \
        pytest.approx(4e-12, abs=0.3e-12)
    assert leaf_skew(time, (cks, ckbs), VDD, (2e-9, 40e-9)) == pytest.approx(6e-12, abs=0.3e-12)


def test_stopped_leaf_fails():
    time = np.linspace(0, 40e-9, 40001)
    clocks = [square(time, 0.5e-9), np.zeros_like(time)]
    with pytest.raises(MeasurementError):
        edge_skew(time, clocks, VDD, (2e-9, 40e-9), "rise")


# ------------------------------------------------------------------------------
# Switching bench
# ------------------------------------------------------------------------------

def switching_table(path, hold=0.5e-9, late_leaf=None, lag=0.0, c_dip=0.0):
    """switching.txt of a DAC whose data pairs move hold after their pass close."""
    time = np.linspace(0, STOP, 11401)
    tree = 0.6e-9
    columns = {"time": time, "clk": square(time, 2.5e-9), "outp": np.full_like(time, 1.5),
               "outn": np.full_like(time, 1.5)}
    for leaf in LEAVES:
        delay = 2.5e-9 + tree + (lag if leaf == late_leaf else 0.0)
        columns[f"xdac.xcore.ck{leaf}"] = square(time, delay)
        columns[f"xdac.xcore.ckb{leaf}"] = VDD - square(time, delay)

    # A's data moves after CK falls, B's after CKB falls (CK rises)
    for _, dac, cell, _ in CELLS:
        first = 2.5e-9 + tree + (PERIOD / 2 if dac == "a" else PERIOD)
        moves = first + PERIOD * np.arange(2, 10) + hold
        positive, negative = pair(time, moves, 0.1e-9)
        columns[f"xdac.dp{dac}{cell}"] = positive
        columns[f"xdac.dn{dac}{cell}"] = negative

    dip = np.where((time > 30e-9) & (time < 30.1e-9), c_dip, 0.0)
    for dac in ("a", "b"):
        columns[f"xdac.xcore.a{dac}18"] = np.full_like(time, 0.45)
        columns[f"xdac.xcore.xs{dac}18_c"] = 0.80 - (dip if dac == "b" else 0.0 * time)
        columns[f"xdac.xcore.xs{dac}18_s"] = np.full_like(time, 0.90)

    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (path / "switching.txt").write_text("\n".join(lines) + "\n")


def figures(capsys, directory):
    code = main(["switching", str(directory)])
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values


def test_switching_figures(tmp_path, capsys):
    switching_table(tmp_path, hold=0.5e-9, late_leaf=6, lag=20e-12, c_dip=0.2)
    code, values = figures(capsys, tmp_path)
    assert code == 0
    assert values["hold_min_ns"] == pytest.approx(0.5 + 0.005 - 0.020, abs=0.003)
    assert values["hold_a0_ns"] == pytest.approx(0.5 + 0.005 - 0.020, abs=0.003)
    assert values["hold_b18_ns"] == pytest.approx(0.5 + 0.005, abs=0.003)
    assert values["setup_min_ns"] == pytest.approx(2.5 - 0.5 - 0.1 - 0.045, abs=0.003)
    assert values["setup_a0_ns"] == pytest.approx(2.5 - 0.5 - 0.1 - 0.045 + 0.020, abs=0.003)
    assert values["skew_ps"] == pytest.approx(20, abs=1.5)
    assert values["skew_crossing_ps"] == pytest.approx(20, abs=1.5)
    assert values["c_min_mv"] == pytest.approx(600, abs=1)
    assert values["cascode_vds_min_mv"] == pytest.approx(150, abs=1)
    assert values["s_min_mv"] == pytest.approx(900, abs=1)


def test_missing_column_fails(tmp_path, capsys):
    switching_table(tmp_path)
    path = tmp_path / "switching.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("xdac.dpb0", "xdac.dpb1")
    path.write_text("\n".join(lines) + "\n")
    assert main(["switching", str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert main(["switching", str(tmp_path)]) == 1
