# ------------------------------------------------------------------------------
# fit.py  ---  behavioural model parameters from the block runs
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kitrel import MeasurementError, print_figures
from kitrel.readout import crossings, read_table, window_average

# ------------------------------------------------------------------------------
# Cells and parameters
# ------------------------------------------------------------------------------

PERIOD      = 5e-9
SIDES       = ("a", "b")
CELLS       = 19
WEIGHTS     = (1, 2, 4, 8) + (16,) * 15
LEAF_OFFSET = 6
READOUT     = 11
UNARY       = 11

GLOBALS = ("period", "vdd_load", "r_load_p", "r_load_n", "c_out", "v0", "t_b",
           "delta_a", "delta_b")
FIELDS  = ("i0", "g", "trickle", "tau", "tc", "q", "td")
NAMES   = GLOBALS + tuple(f"{field}_{side}_{k}"
                          for field in FIELDS for side in SIDES for k in range(CELLS))

# ------------------------------------------------------------------------------
# Block run layout, as benches/model/dc.sp and steps.sp play it
# ------------------------------------------------------------------------------

INDEXES      = 1 + 2 * CELLS
SUPPLY_STEP  = 0.1
SWEEPS       = {("a", 0): "dc_a_0.txt", ("a", 1): "dc_a_1.txt",
                ("b", 0): "dc_b_0.txt", ("b", 1): "dc_b_1.txt"}
DC_COLUMNS   = ("v(idx)", "v(outp)", "v(outn)", "v(vload)", "i(vsensep)", "i(vsensen)",
                "v(vbn)", "v(vcas)", "v(rck)", "v(rckb)")
HELD_BIAS    = 1e-3
HELD_CLOCK   = 0.05

AC_FILES       = {"p": ("ac_p.txt", "vp_re", "vp_im"), "n": ("ac_n.txt", "vn_re", "vn_im")}
AC_FREQUENCIES = (200e6, 500e6)
AC_SPREAD      = 0.05
AC_LOAD_MATCH  = 0.02

# Code 128 sets cells 4 to 11. After two lead-in words, slot j flips one cell
# of A for words 2 + 5j and 3 + 5j, the same cell of B for the next two words,
# and plays one base word.
BASE_CODE_CELLS = range(4, 12)
STEPPED         = (0, 1, 2, 3, 11)
LEAD_WORDS      = 2
SLOT_WORDS      = 5
STEP_WORDS      = 2

# The base reference is the period from 3.5 ns after word 0's pass start,
# which ends 0.35 ns before the first data edge of slot 0.
BASE_START      = 3.5e-9

# The slot's fit window opens 1 ns before its first data edge and closes
# 0.2 ns before the next slot's first data edge, and at least TAIL after the
# last pass window of its B step.
WINDOW_BEFORE = 1e-9
WINDOW_AFTER  = 0.2e-9
TAIL          = 2e-9
GRID_STEP     = 5e-12

DATA_MARGIN   = 0.5e-9
DATA_MATCH    = PERIOD / 4
PERIOD_MATCH  = 1e-3

# Starts of the settling and dead-time search (ns) and their ranges
TC_STARTS     = (0.05, 0.3, 1.0)
TD_STARTS     = (0.0, 0.5)
TC_MAX_NS     = 5.0
TD_MAX_NS     = 2.0

# A fit is rejected when its residual exceeds this fraction of the largest
# deviation of the slot's differential output. A fitted settling time
# constant is taken as determined when doubling it raises the residual by
# FIT_MARGIN.
FIT_LIMIT     = 0.15
FIT_MARGIN    = 0.05


def cell_name(field, side, k):
    return f"{field}_{side}_{k}"


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, parameters, comment):
    missing = [name for name in NAMES if name not in parameters]
    unknown = sorted(set(parameters) - set(NAMES))
    if missing or unknown:
        raise MeasurementError(f"parameter set is wrong: missing {' '.join(missing[:5])} "
                               f"unknown {' '.join(unknown[:5])}")
    bad = [name for name in NAMES if not math.isfinite(parameters[name])]
    if bad:
        raise MeasurementError(f"non-finite parameter {' '.join(bad)}")

    width = max(len(name) for name in NAMES)
    lines = [f"# {comment}"]
    lines += [f"{name:<{width}} = {parameters[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Every parameter of a `name = value` file, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or not name or "=" in text:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line")
        if name not in NAMES:
            raise MeasurementError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} repeated")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: {len(missing)} parameters missing: {missing[0]} ...")
    return {name: values[name] for name in NAMES}


# ------------------------------------------------------------------------------
# DC sweeps
# ------------------------------------------------------------------------------

@dataclass
class Sweep:
    supply: float
    vp: np.ndarray
    vn: np.ndarray
    ip: np.ndarray
    i_n: np.ndarray


def read_sweep(path, passing):
    """One index sweep, checked for a held bias, clock and load supply."""
    table = read_table(path, DC_COLUMNS, min_rows=INDEXES)
    if len(table) != INDEXES:
        raise MeasurementError(f"{path}: {len(table)} rows, {INDEXES} expected")
    if np.any(np.abs(table["v(idx)"] - np.arange(INDEXES)) > 1e-6):
        raise MeasurementError(f"{path}: index column is not 0 to {INDEXES - 1}")

    drift = np.ptp(table["v(vbn)"]) + np.ptp(table["v(vcas)"])
    if drift > HELD_BIAS:
        raise MeasurementError(f"{path}: bias moved by {drift * 1e3:.3g} mV over the sweep")
    supply = table["v(vload)"]
    if np.ptp(supply) > 1e-6:
        raise MeasurementError(f"{path}: load supply moved over the sweep")

    high, low = table["v(rck)"], table["v(rckb)"]
    if passing == "b":
        high, low = low, high
    swing = high + low
    if np.any(low > HELD_CLOCK * swing) or np.any(high < (1 - HELD_CLOCK) * swing):
        raise MeasurementError(f"{path}: resampling clock is not held for {passing.upper()}")

    return Sweep(float(supply[0]), table["v(outp)"], table["v(outn)"],
                 table["i(vsensep)"], table["i(vsensen)"])


def read_sweeps(rundir):
    sweeps = {key: read_sweep(Path(rundir) / name, key[0]) for key, name in SWEEPS.items()}
    for passing in SIDES:
        step = sweeps[(passing, 0)].supply - sweeps[(passing, 1)].supply
        if abs(step - SUPPLY_STEP) > 1e-6:
            raise MeasurementError(
                f"load supplies of the {passing.upper()} sweeps differ by {step:.6g} V, "
                f"{SUPPLY_STEP} V expected")
    if abs(sweeps[("a", 0)].supply - sweeps[("b", 0)].supply) > 1e-6:
        raise MeasurementError("the two clock states ran at different load supplies")
    return sweeps


def cell_index(side, k):
    return 1 + k + (CELLS if side == "b" else 0)


def load_resistance(sweeps, side):
    """Slope through the origin of the load's drop against its current."""
    drops, currents = [], []
    for sweep in sweeps.values():
        drops.append(sweep.supply - (sweep.vp if side == "p" else sweep.vn))
        currents.append(sweep.ip if side == "p" else sweep.i_n)
    drop, current = np.concatenate(drops), np.concatenate(currents)
    if not np.max(current) > 0:
        raise MeasurementError(f"no current through the OUT{side.upper()} load")
    resistance = float(np.dot(drop, current) / np.dot(current, current))
    carried = current > 1e-6
    error = np.abs(drop[carried] - resistance * current[carried]) / drop[carried]
    if not resistance > 0 or error.max() > 1e-2:
        raise MeasurementError(f"OUT{side.upper()} load is not one resistance "
                               f"({resistance:.6g} ohm, {error.max() * 100:.3g} % off)")
    return resistance


def dc_fit(sweeps):
    """Loads, and each cell's current against its output's voltage and its trickle.

    A step read in the passing sub-DAC is the cell's current plus its trickle,
    and one read in the dumping sub-DAC is its trickle alone, taken at the
    same load supply.
    """
    parameters = {
        "vdd_load": sweeps[("a", 0)].supply,
        "r_load_p": load_resistance(sweeps, "p"),
        "r_load_n": load_resistance(sweeps, "n"),
    }

    readings = {}
    for side in SIDES:
        dumping = "b" if side == "a" else "a"
        for k in range(CELLS):
            index = cell_index(side, k)
            points, trickles = [], []
            for supply in (0, 1):
                passing = sweeps[(side, supply)]
                other = sweeps[(dumping, supply)]
                trickle = other.ip[index] - other.ip[0]
                current = passing.ip[index] - passing.ip[0] - trickle
                points.append((passing.vp[index], current))
                trickles.append(trickle)
            readings[(side, k)] = (points, trickles)

    voltages = [v for points, _ in readings.values() for v, _ in points]
    v0 = float(np.mean(voltages))
    parameters["v0"] = v0
    for (side, k), (points, trickles) in readings.items():
        (v1, i1), (v2, i2) = points
        if abs(v1 - v2) < 0.5 * SUPPLY_STEP:
            raise MeasurementError(f"cell {side.upper()}{k}: output moved by only "
                                   f"{abs(v1 - v2) * 1e3:.3g} mV between the supplies")
        slope = (i1 - i2) / (v1 - v2)
        current = i1 + slope * (v0 - v1)
        if not current > 0:
            raise MeasurementError(f"cell {side.upper()}{k} carries no current when passing")
        parameters[cell_name("i0", side, k)] = float(current)
        parameters[cell_name("g", side, k)] = float(slope)
        parameters[cell_name("trickle", side, k)] = float(np.mean(trickles))
    return parameters


# ------------------------------------------------------------------------------
# Output admittance
# ------------------------------------------------------------------------------

def read_admittance(path, real, imaginary):
    table = read_table(path, ("frequency", real, imaginary))
    impedance = table[real] + 1j * table[imaginary]
    if np.any(impedance == 0):
        raise MeasurementError(f"{path}: zero impedance")
    return table["frequency"], 1 / impedance


def output_capacitance(frequency, admittance, resistance, source):
    """Capacitance from Im(Y) at AC_FREQUENCIES, checked against the load."""
    values, conductances = [], []
    for target in AC_FREQUENCIES:
        match = np.flatnonzero(np.abs(frequency - target) < 1e-3 * target)
        if match.size != 1:
            raise MeasurementError(f"{source}: no point at {target / 1e6:g} MHz")
        y = admittance[match[0]]
        values.append(y.imag / (2 * math.pi * target))
        conductances.append(y.real)
    if not min(values) > 0:
        raise MeasurementError(f"{source}: output admittance is not capacitive")
    if (max(values) - min(values)) / np.mean(values) > AC_SPREAD:
        raise MeasurementError(
            f"{source}: capacitance {values[0] * 1e12:.4g} pF at {AC_FREQUENCIES[0] / 1e6:g} MHz "
            f"but {values[1] * 1e12:.4g} pF at {AC_FREQUENCIES[1] / 1e6:g} MHz")
    load = 1 / conductances[0]
    if abs(load / resistance - 1) > AC_LOAD_MATCH:
        raise MeasurementError(f"{source}: Re(Y) gives {load:.5g} ohm, the DC load is "
                               f"{resistance:.5g} ohm")
    return float(np.mean(values)), load


# ------------------------------------------------------------------------------
# Leaf timing
# ------------------------------------------------------------------------------

@dataclass
class Timing:
    origin: float
    t_b: float
    delta: dict
    tau: dict

    def pass_start(self, side, k, word):
        start = self.origin + word * PERIOD + self.tau[side][k]
        return start + self.t_b if side == "b" else start

    def pass_end(self, side, k, word):
        return self.pass_start(side, k, word) + PERIOD / 2 + self.delta[side]

    def data_time(self, side, word):
        middle = -(PERIOD / 2 - self.delta[side]) / 2
        return self.origin + word * PERIOD + middle + (self.t_b if side == "b" else 0.0)


def leaf_edges(time, wave, level, first, words):
    """Rise and the next fall of a leaf in each word after first."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    rises = rises[rises >= first]
    if rises.size < words:
        raise MeasurementError(f"{rises.size} leaf rises in the record, {words} needed")
    rises = rises[:words]
    ends = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0 or later[0] - rise > PERIOD:
            raise MeasurementError(f"leaf rise at {rise:.4g} s has no fall after it")
        ends.append(later[0])
    return rises, np.array(ends)


def leaf_timing(table, vdd):
    """Pass windows of the 19 real leaves, from the crossings of CK and CKB.

    The resampling pair crosses high, so both devices conduct near mid-supply
    and the current moves from one to the other where the two gates cross.
    A passes while CK is above CKB, B while CKB is above CK.
    """
    time = table["time"]
    level = 0.0
    ck = [table[f"xcore.ck{k + LEAF_OFFSET}"] - table[f"xcore.ckb{k + LEAF_OFFSET}"]
          for k in range(CELLS)]
    ckb = [-wave for wave in ck]

    firsts = []
    for k, wave in enumerate(ck):
        rises = crossings(time, wave, level, "rise")
        if rises.size == 0:
            raise MeasurementError(f"CK of leaf {k + LEAF_OFFSET} never rises above its CKB")
        firsts.append(rises[0])
    first = float(np.mean(firsts))
    if not 0 < first < PERIOD:
        raise MeasurementError(f"first leaf CK rise at {first:.4g} s, not in the first period")
    words = int((time[-1] - first) // PERIOD)
    if words < 4:
        raise MeasurementError("record holds fewer than four periods")

    # The first word follows the operating point and is left out. B's word
    # starts at the first CKB rise after A's mean rise.
    start = first + PERIOD / 2
    edges = {"a": [leaf_edges(time, wave, level, start, words - 1) for wave in ck]}
    after = np.mean([rise[0] for rise, _ in edges["a"]])
    edges["b"] = [leaf_edges(time, wave, level, after, words - 1) for wave in ckb]
    rises = {side: np.array([rise for rise, _ in edges[side]]) for side in SIDES}
    falls = {side: np.array([fall for _, fall in edges[side]]) for side in SIDES}

    mean_a = rises["a"].mean(axis=0)
    spacing = np.diff(mean_a)
    if np.any(np.abs(spacing / PERIOD - 1) > PERIOD_MATCH):
        raise MeasurementError(f"leaf period {spacing.min():.6g} to {spacing.max():.6g} s, "
                               f"{PERIOD:.6g} s expected")
    numbers = np.arange(1, words)
    origin = float(np.mean(mean_a - numbers * PERIOD))

    mean_b = rises["b"].mean(axis=0)
    if np.any(mean_b <= mean_a) or np.any(mean_b > mean_a + PERIOD):
        raise MeasurementError("CKB rises are not one a period after the CK rises")
    t_b = float(np.mean(mean_b - mean_a))

    delta = {side: float(np.mean(falls[side] - rises[side]) - PERIOD / 2) for side in SIDES}
    tau = {side: (rises[side] - rises[side].mean(axis=0)).mean(axis=1) for side in SIDES}
    for side in SIDES:
        if not abs(delta[side]) < PERIOD / 4:
            raise MeasurementError(f"{side.upper()}'s pass window is {delta[side]:.4g} s off "
                                   "half a period")
    return Timing(origin, t_b, delta, tau)


def data_margin(table, timing, vdd):
    """Closest data edge of a stepped cell to its own pass edges.

    Also checks that every stepped pin moves exactly at its slot's two data
    times, so the record and this fit agree on the slot layout.
    """
    time = table["time"]
    level = vdd / 2
    margin = np.inf
    for side in SIDES:
        for slot, k in enumerate(STEPPED):
            gate = table[f"xcore.{'ck' if side == 'a' else 'ckb'}{k + LEAF_OFFSET}"]
            pass_edges = np.concatenate([crossings(time, gate, level, "rise"),
                                         crossings(time, gate, level, "fall")])
            first = first_step_word(side, slot)
            expected = [timing.data_time(side, first), timing.data_time(side, first + STEP_WORDS)]
            for pin in (f"dp{side}{k}", f"dn{side}{k}"):
                moves = np.sort(np.concatenate([crossings(time, table[pin], level, "rise"),
                                                crossings(time, table[pin], level, "fall")]))
                if moves.size != 2 or np.any(np.abs(moves - expected) > DATA_MATCH):
                    raise MeasurementError(
                        f"pin {pin.upper()} moves at {np.round(moves * 1e9, 3).tolist()} ns, "
                        f"its slot expects {np.round(np.array(expected) * 1e9, 3).tolist()} ns")
                for move in moves:
                    margin = min(margin, np.min(np.abs(pass_edges - move)))
    if margin < DATA_MARGIN:
        raise MeasurementError(f"a data edge falls {margin * 1e9:.3g} ns from a pass edge, "
                               f"{DATA_MARGIN * 1e9:g} ns needed")
    return float(margin)


def first_step_word(side, slot):
    return LEAD_WORDS + slot * SLOT_WORDS + (STEP_WORDS if side == "b" else 0)


# ------------------------------------------------------------------------------
# Response of one stepped cell
# ------------------------------------------------------------------------------

@dataclass
class Step:
    """One cell flipped for some words: its windows, data change and DC terms."""
    windows: list
    data: tuple
    change: int
    current_p: float
    current_n: float
    trickle: float


def two_pole_step(t, tc, pole):
    """Output of the cell's settling and the output pole to a unit step at t = 0."""
    t = np.asarray(t, dtype=float)
    late = np.maximum(t, 0.0)
    if tc <= 0:
        value = -np.expm1(-late / pole)
    elif abs(tc - pole) < 1e-4 * pole:
        value = 1 - (1 + late / pole) * np.exp(-late / pole)
    else:
        value = 1 - (tc * np.exp(-late / tc) - pole * np.exp(-late / pole)) / (tc - pole)
    return np.where(t > 0, value, 0.0)


def step_response(time, step, tc, q, td, c_out, r_load_p, r_load_n):
    """Deviation of v_P and v_N from the base run caused by one stepped cell.

    Each pass window and the data change are steps through the cell's own
    settling and the output pole, and each edge charge is an impulse into
    the output pole, so the response is exact at any time. The cell's current
    and its edge charge start td after the window opens.
    """
    time = np.asarray(time, dtype=float)
    deviations = []
    for current, resistance, direction in ((step.current_p, r_load_p, step.change),
                                           (step.current_n, r_load_n, -step.change)):
        pole = resistance * c_out
        passing = np.zeros(time.size)
        impulses = np.zeros(time.size)
        for on, off in step.windows:
            on = on + td
            passing += two_pole_step(time - on, tc, pole) - two_pole_step(time - off, tc, pole)
            impulses += (np.where(time >= on, np.exp(-np.maximum(time - on, 0) / pole), 0.0)
                         - np.where(time >= off, np.exp(-np.maximum(time - off, 0) / pole), 0.0))
        trickle = (two_pole_step(time - step.data[0], 0.0, pole)
                   - two_pole_step(time - step.data[1], 0.0, pole))
        drawn = current * passing + step.trickle * trickle
        deviations.append(-direction * (resistance * drawn + q / c_out * impulses))
    return deviations[0], deviations[1]


def cell_current(parameters, side, k, voltage):
    return (parameters[cell_name("i0", side, k)]
            + parameters[cell_name("g", side, k)] * (voltage - parameters["v0"]))


def make_step(parameters, timing, side, k, first, change, vp, vn):
    words = range(first, first + STEP_WORDS)
    windows = [(timing.pass_start(side, k, word), timing.pass_end(side, k, word))
               for word in words]
    data = (timing.data_time(side, first), timing.data_time(side, first + STEP_WORDS))
    return Step(windows, data, change,
                float(cell_current(parameters, side, k, np.mean(vp))),
                float(cell_current(parameters, side, k, np.mean(vn))),
                parameters[cell_name("trickle", side, k)])


# ------------------------------------------------------------------------------
# Step fit
# ------------------------------------------------------------------------------

@dataclass
class Slot:
    """Measured deviation of one slot, its steps in time order and readout windows."""
    grid: np.ndarray
    vp: np.ndarray
    vn: np.ndarray
    steps: list
    windows: tuple
    r_load_p: float
    r_load_n: float


def readout_windows(timing, first, words):
    """Period and half-period windows of the given words, and the A half after."""
    starts, ends = [], []
    for word in range(first, first + words):
        start = timing.origin + word * PERIOD + timing.tau["a"][READOUT]
        middle = start + PERIOD / 2 + timing.delta["a"]
        starts += [start, start, middle]
        ends += [start + PERIOD, middle, start + PERIOD]
    start = timing.origin + (first + words) * PERIOD + timing.tau["a"][READOUT]
    starts.append(start)
    ends.append(start + PERIOD / 2 + timing.delta["a"])
    return np.array(starts), np.array(ends)


def model_deviation(slot, values, c_out):
    vp, vn = np.zeros(slot.grid.size), np.zeros(slot.grid.size)
    for step, (tc, q, td) in zip(slot.steps, values):
        dp, dn = step_response(slot.grid, step, tc, q, td, c_out, slot.r_load_p,
                               slot.r_load_n)
        vp += dp
        vn += dn
    return vp, vn


def residuals(slot, values, c_out):
    """Waveform residual of both outputs, then the window averages of vd."""
    vp, vn = model_deviation(slot, values, c_out)
    waveform = np.concatenate([vp - slot.vp, vn - slot.vn])
    starts, ends = slot.windows
    model = window_average(slot.grid, vn - vp, starts, ends)
    measured = window_average(slot.grid, slot.vn - slot.vp, starts, ends)
    weight = np.sqrt((ends - starts) / (slot.grid[1] - slot.grid[0]))
    return waveform, (model - measured) * weight


def fit_slot(slot, c_out, fit_c_out=False):
    """Settling time constant, edge charge and dead time of each step.

    Least squares, with variables scaled to ns and fC. With fit_c_out the
    output capacitance (pF) is fitted as well.
    """
    count = len(slot.steps)

    def unpack(x):
        values = [(x[3 * i] * 1e-9, x[3 * i + 1] * 1e-15, x[3 * i + 2] * 1e-9)
                  for i in range(count)]
        return values, (x[-1] * 1e-12 if fit_c_out else c_out)

    def cost(x):
        values, capacitance = unpack(x)
        return np.concatenate(residuals(slot, values, capacitance))

    lower = [0.0, -np.inf, 0.0] * count + ([0.05] if fit_c_out else [])
    upper = [TC_MAX_NS, np.inf, TD_MAX_NS] * count + ([20.0] if fit_c_out else [])
    best = None
    for start in TC_STARTS:
        for dead in TD_STARTS:
            x0 = [start, 0.0, dead] * count + ([c_out * 1e12] if fit_c_out else [])
            result = least_squares(cost, x0, bounds=(lower, upper), x_scale="jac")
            if best is None or result.cost < best.cost:
                best = result
    values, capacitance = unpack(best.x)
    return values, capacitance


def fit_quality(slot, values, c_out):
    """Rms waveform residual and its ratio to the slot's largest deviation of vd."""
    waveform, _ = residuals(slot, values, c_out)
    rms = float(np.sqrt(np.mean(waveform ** 2)))
    peak = float(np.max(np.abs(slot.vn - slot.vp)))
    if not peak > 0:
        raise MeasurementError("slot shows no deviation from the base word")
    return rms, rms / peak


def rejected(slot, values, best, c_out):
    """True when values fit the slot worse than best by more than FIT_MARGIN."""
    rms, _ = fit_quality(slot, values, c_out)
    best_rms, _ = fit_quality(slot, best, c_out)
    return rms > (1 + FIT_MARGIN) * best_rms


def doubled(values, index):
    """The step's lateness doubled: its settling time constant and dead time."""
    changed = list(values)
    tc, q, td = changed[index]
    changed[index] = (2 * tc, q, 2 * td)
    return changed


def step_charge(slot, index):
    """Charge a period that step index moved, from the measured waveform.

    A slot's steps follow one another, so each step's area runs from its own
    data change to the next step's. The loads turn each output's area into
    charge, and the differential area drops what both outputs share.
    """
    step = slot.steps[index]
    begin = slot.grid[0] if index == 0 else step.data[0]
    end = slot.steps[index + 1].data[0] if index + 1 < len(slot.steps) else slot.grid[-1]
    inside = (slot.grid >= begin) & (slot.grid <= end)
    area_p = np.trapezoid(slot.vp[inside], slot.grid[inside]) / slot.r_load_p
    area_n = np.trapezoid(slot.vn[inside], slot.grid[inside]) / slot.r_load_n
    return (area_n - area_p) / (2 * step.change * len(step.windows))


def predicted_charge(step):
    """Charge a period that the DC current and trickle give for the step."""
    length = np.mean([off - on for on, off in step.windows])
    current = 0.5 * (step.current_p + step.current_n)
    return current * length + step.trickle * PERIOD


# ------------------------------------------------------------------------------
# Step record
# ------------------------------------------------------------------------------

def base_of(time, wave, timing, grid):
    """Base word's waveform, repeated every period, on grid."""
    start = timing.origin + BASE_START
    phase = np.mod(grid - start, PERIOD)
    return np.interp(start + phase, time, wave)


def slot_record(table, timing, parameters, slot_number, k):
    """Deviation of slot slot_number from the base, and its two steps of cell k."""
    time = table["time"]
    first_a = first_step_word("a", slot_number)
    first_b = first_step_word("b", slot_number)
    begin = timing.data_time("a", first_a) - WINDOW_BEFORE
    end = min(timing.data_time("a", first_a + SLOT_WORDS) - WINDOW_AFTER, time[-1])
    grid = begin + np.arange(int((end - begin) / GRID_STEP) + 1) * GRID_STEP

    vp = np.interp(grid, time, table["outp"])
    vn = np.interp(grid, time, table["outn"])
    change = -1 if k in BASE_CODE_CELLS else 1
    steps = [make_step(parameters, timing, "a", k, first_a, change, vp, vn),
             make_step(parameters, timing, "b", k, first_b, change, vp, vn)]
    if grid[-1] < steps[-1].windows[-1][1] + TAIL:
        raise MeasurementError(f"record ends before the tail of slot {slot_number}")

    return Slot(grid, vp - base_of(time, table["outp"], timing, grid),
                vn - base_of(time, table["outn"], timing, grid), steps,
                readout_windows(timing, first_a, 2 * STEP_WORDS),
                parameters["r_load_p"], parameters["r_load_n"])


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(rundir):
    """Fit every parameter from the block runs in rundir.

    Writes rundir/model.params and returns the parameters and the figures.
    """
    rundir = Path(rundir)
    parameters = {"period": PERIOD}
    parameters.update(dc_fit(read_sweeps(rundir)))

    # Output capacitance
    capacitances = []
    for side, (name, real, imaginary) in AC_FILES.items():
        frequency, admittance = read_admittance(rundir / name, real, imaginary)
        value, _ = output_capacitance(frequency, admittance, parameters[f"r_load_{side}"],
                                      rundir / name)
        capacitances.append(value)
    parameters["c_out"] = float(np.mean(capacitances))

    # Leaf timing
    table = read_table(rundir / "steps.txt", ("time", "outp", "outn"))
    vdd = parameters["vdd_load"]
    timing = leaf_timing(table, vdd)
    parameters["t_b"] = timing.t_b
    for side in SIDES:
        parameters[f"delta_{side}"] = timing.delta[side]
        for k in range(CELLS):
            parameters[cell_name("tau", side, k)] = float(timing.tau[side][k])
    margin = data_margin(table, timing, vdd)

    # Steps
    squares, samples = 0.0, 0
    ratios = {}
    for slot_number, k in enumerate(STEPPED):
        slot = slot_record(table, timing, parameters, slot_number, k)
        values, _ = fit_slot(slot, parameters["c_out"])
        rms, relative = fit_quality(slot, values, parameters["c_out"])
        if relative > FIT_LIMIT:
            raise MeasurementError(f"fit of cell {k} leaves {relative * 100:.3g} % of the "
                                   f"step ({rms * 1e3:.3g} mV rms)")
        squares += rms ** 2 * 2 * slot.grid.size
        samples += 2 * slot.grid.size
        for index, side in enumerate(SIDES):
            if not rejected(slot, doubled(values, index), values, parameters["c_out"]):
                raise MeasurementError(f"step of cell {side.upper()}{k} does not determine its "
                                       "settling time constant and dead time")
            tc, q, td = values[index]
            parameters[cell_name("tc", side, k)] = tc
            parameters[cell_name("q", side, k)] = q
            parameters[cell_name("td", side, k)] = td
            ratios[(side, k)] = step_charge(slot, index) / predicted_charge(slot.steps[index])

    # Unary cells not stepped
    for side in SIDES:
        for k in set(range(CELLS)) - set(STEPPED):
            for field in ("tc", "q", "td"):
                parameters[cell_name(field, side, k)] = parameters[cell_name(field, side, UNARY)]

    write_parameters(rundir / "model.params", parameters,
                     f"Generated by kitrel.fit from the block runs in {rundir.resolve()}")

    figures = late_figures(parameters)
    figures["c_out_pf"] = parameters["c_out"] * 1e12
    figures["r_load_ohm"] = 0.5 * (parameters["r_load_p"] + parameters["r_load_n"])
    figures["fit_rms_mv"] = math.sqrt(squares / samples) * 1e3
    figures.update(ratio_figures(ratios))
    figures["data_margin_ns"] = margin * 1e9
    return parameters, figures


def lateness(parameters, side, k):
    """Delay of a cell's charge behind its pass edge: dead time and settling."""
    return parameters[cell_name("td", side, k)] + parameters[cell_name("tc", side, k)]


def late_figures(parameters):
    """Charge delay of each binary cell behind its sub-DAC's unary cell, and the latest."""
    figures = {}
    for side in SIDES:
        unary = lateness(parameters, side, UNARY)
        for k in STEPPED:
            if k != UNARY:
                figures[f"late_{side}_{k}_ns"] = (lateness(parameters, side, k) - unary) * 1e9
    figures["late_charge_ns"] = max(figures.values())
    for side in SIDES:
        for k in STEPPED:
            figures[f"dead_{side}_{k}_ns"] = parameters[cell_name("td", side, k)] * 1e9
    return figures


def ratio_figures(ratios):
    """Step charge over DC charge of each stepped cell, and the extremes."""
    figures = {"charge_ratio_min": min(ratios.values()),
               "charge_ratio_max": max(ratios.values())}
    for (side, k), ratio in ratios.items():
        figures[f"charge_ratio_{side}_{k}"] = ratio
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kitrel.fit")
    parser.add_argument("rundir")
    arguments = parser.parse_args(argv)
    return print_figures("fit", lambda: fit(arguments.rundir)[1])


if __name__ == "__main__":
    sys.exit(main())
