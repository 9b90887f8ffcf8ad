# ------------------------------------------------------------------------------
# timing.py  ---  switching margins, leaf skew and headroom
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from kitrel import MeasurementError, print_figures
from kitrel.readout import crossings, read_table

VDD_DEFAULT = 1.8
LEAVES      = range(6, 25)

# Measurement starts at the first capture of a word that moves cells 0 and 18,
# after the lead-in of two mid-scale words.
SPAN_START  = 12.5e-9

# Cells probed by the switching bench: name, sub-DAC, cell index, leaf index.
# A's pass device is gated by CK of its leaf and B's by CKB, and each closes on
# a falling edge of its own gate.
CELLS = (("a18", "a", 18, 24), ("b18", "b", 18, 24),
         ("a0",  "a", 0,  6),  ("b0",  "b", 0,  6))


# ------------------------------------------------------------------------------
# Run environment
# ------------------------------------------------------------------------------

def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD", str(VDD_DEFAULT))
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not vdd > 0:
        raise MeasurementError(f"SIGNOFF_VDD={text!r} is not positive")
    return vdd


# ------------------------------------------------------------------------------
# Data edges against the pass device
# ------------------------------------------------------------------------------

def data_margins(time, gate, positive, negative, vdd, span):
    """Hold and setup of one cell's data pair against its own pass gate.

    The pass device closes when its gate falls through half the supply and
    opens when it rises. A data edge starts when the falling side leaves 90 %
    of the supply and ends when the rising side reaches it. Hold runs from the
    last close to the start, setup from the end to the next open. Returns the
    smallest of each over the data edges that start inside span.
    """
    half = vdd / 2
    high = 0.9 * vdd
    closes = crossings(time, gate, half, "fall")
    opens = crossings(time, gate, half, "rise")
    starts = np.sort(np.concatenate([crossings(time, positive, high, "fall"),
                                     crossings(time, negative, high, "fall")]))
    ends = np.sort(np.concatenate([crossings(time, positive, high, "rise"),
                                   crossings(time, negative, high, "rise")]))
    starts = starts[(starts >= span[0]) & (starts < span[1])]
    if starts.size == 0:
        raise MeasurementError("no data edge of the cell inside the measured span")

    holds, setups = [], []
    for start in starts:
        closed = closes[closes <= start]
        settled = ends[ends >= start]
        if closed.size == 0 or settled.size == 0:
            raise MeasurementError(f"data edge at {start:.4g} s has no pass edge before it")
        opened = opens[opens >= settled[0]]
        if opened.size == 0:
            raise MeasurementError(f"data edge at {start:.4g} s settles after the last pass edge")
        holds.append(start - closed[-1])
        setups.append(opened[0] - settled[0])
    return float(min(holds)), float(min(setups))


# ------------------------------------------------------------------------------
# Leaf skew
# ------------------------------------------------------------------------------

def edge_skew(time, clocks, vdd, span, edge):
    """Largest spread of one edge's half-supply crossings across the clocks.

    Each crossing of the first clock inside span is matched with the nearest
    crossing of every other clock, which must lie within a quarter of the
    clock's period.
    """
    if len(clocks) < 2:
        raise MeasurementError("skew needs at least two clocks")
    half = vdd / 2
    times = [crossings(time, clock, half, edge) for clock in clocks]
    reference = times[0][(times[0] >= span[0]) & (times[0] < span[1])]
    if reference.size < 2:
        raise MeasurementError(f"fewer than two {edge} edges of the clock inside the span")
    quarter = np.min(np.diff(reference)) / 4

    worst = 0.0
    for moment in reference:
        matched = []
        for index, found in enumerate(times):
            if found.size == 0:
                raise MeasurementError(f"clock {index} has no {edge} edge")
            nearest = found[np.argmin(np.abs(found - moment))]
            if abs(nearest - moment) > quarter:
                raise MeasurementError(
                    f"clock {index} has no {edge} edge near {moment:.4g} s")
            matched.append(nearest)
        worst = max(worst, max(matched) - min(matched))
    return float(worst)


def leaf_skew(time, clocks, vdd, span):
    """Worst spread over both edges of every clock group given."""
    return max(edge_skew(time, group, vdd, span, edge)
               for group in clocks for edge in ("rise", "fall"))


def crossing_skew(time, cks, ckbs, vdd, span):
    """Worst spread of the points where each leaf's CK and CKB cross.

    The current of a cell moves between its pass and dump devices there.
    """
    if len(cks) != len(ckbs):
        raise MeasurementError("CK and CKB leaves differ in number")
    differences = [np.asarray(ck) - np.asarray(ckb) + vdd / 2 for ck, ckb in zip(cks, ckbs)]
    return leaf_skew(time, (differences,), vdd, span)


# ------------------------------------------------------------------------------
# Switching bench
# ------------------------------------------------------------------------------

def measure_switching(rundir):
    ck_names = [f"xdac.xcore.ck{leaf}" for leaf in LEAVES]
    ckb_names = [f"xdac.xcore.ckb{leaf}" for leaf in LEAVES]
    data_names = [f"xdac.{side}{dac}{cell}" for _, dac, cell, _ in CELLS
                  for side in ("dp", "dn")]
    node_names = [f"xdac.xcore.{name}" for name in
                  ("aa18", "xsa18_c", "xsa18_s", "ab18", "xsb18_c", "xsb18_s")]
    table = read_table(Path(rundir) / "switching.txt",
                       ["time", "clk"] + ck_names + ckb_names + data_names + node_names)
    vdd = supply_voltage()
    time = table["time"]
    span = (SPAN_START, float(time[-1]))
    if span[1] <= span[0]:
        raise MeasurementError(f"record ends at {time[-1]:.4g} s, before the measured span")

    figures = {}
    holds, setups = [], []
    for name, dac, cell, leaf in CELLS:
        gate = table[f"xdac.xcore.ck{leaf}"] if dac == "a" else table[f"xdac.xcore.ckb{leaf}"]
        hold, setup = data_margins(time, gate, table[f"xdac.dp{dac}{cell}"],
                                   table[f"xdac.dn{dac}{cell}"], vdd, span)
        figures[f"hold_{name}_ns"] = hold * 1e9
        figures[f"setup_{name}_ns"] = setup * 1e9
        holds.append(hold)
        setups.append(setup)
    figures["hold_min_ns"] = min(holds) * 1e9
    figures["setup_min_ns"] = min(setups) * 1e9

    cks = [table[name] for name in ck_names]
    ckbs = [table[name] for name in ckb_names]
    figures["skew_ps"] = leaf_skew(time, (cks, ckbs), vdd, span) * 1e12
    figures["skew_crossing_ps"] = crossing_skew(time, cks, ckbs, vdd, span) * 1e12

    # headroom of cell 18 through the crossings
    inside = (time >= span[0]) & (time <= span[1])
    nodes = {}
    for dac in ("a", "b"):
        unit = table[f"xdac.xcore.a{dac}18"][inside]
        common = table[f"xdac.xcore.xs{dac}18_c"][inside]
        source = table[f"xdac.xcore.xs{dac}18_s"][inside]
        nodes[dac] = (common.min(), source.min(), unit.min(), (common - unit).min())
    figures["c_min_mv"] = min(value[0] for value in nodes.values()) * 1e3
    figures["s_min_mv"] = min(value[1] for value in nodes.values()) * 1e3
    figures["unit_vds_min_mv"] = min(value[2] for value in nodes.values()) * 1e3
    figures["cascode_vds_min_mv"] = min(value[3] for value in nodes.values()) * 1e3
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

MEASURES = {"switching": measure_switching}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kitrel.timing")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("rundir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.rundir:
        print(f"timing {arguments.bench}: no run folder (argument or SIGNOFF_DIR)",
              file=sys.stderr)
        return 1

    return print_figures(f"timing {arguments.bench}",
                         lambda: MEASURES[arguments.bench](arguments.rundir))


if __name__ == "__main__":
    sys.exit(main())
