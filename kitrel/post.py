# ------------------------------------------------------------------------------
# post.py  ---  figures of the sine, wake and inl benches
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from kitrel import MeasurementError, print_figures
from kitrel.linearity import endpoint_fit, worst
from kitrel.readout import (clock_windows, crossings, half_averages, period_averages,
                            read_table, window_average)
from kitrel.spectrum import continuous_sfdr, continuous_spectrum, error_spur, sfdr
from kitrel.stimulus import Vectors
from kitrel.wake import excursion, settled_value, wake_time

SINE_COLUMNS = ("time", "v(clk)", "v(ck)", "v(outp)", "v(outn)", "i(vdd)")
WAKE_COLUMNS = ("time", "v(pd)", "v(clk)", "v(outp)", "v(outn)", "i(vdd)")
INL_COLUMNS  = ("v(code)", "v(outp)", "v(outn)")

# A word's A half starts at the first leaf CK rise a quarter period after its
# capturing CLK fall, which skips the rise that ends the previous word.
WINDOW_DELAY = 1.25e-9
NRZ_DELAY_MAX  = 0.5e-9
NRZ_DELAY_STEP = 0.01e-9
IDLE_SPAN    = 100e-9

# At the cold corners the power-down current is a few nA, under the tens of nA
# of integration noise in i(vdd), so the bench reads it as at most 0.1 uA.
IDLE_FLOOR   = 0.1e-6
PD_LAG       = 2e-9
CK_PERIODS   = 8
VBN_BAND     = 0.6e-3
VDD_DEFAULT  = 1.8
FULL_SCALE   = 255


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


def vector_path(kind, argument=None):
    if argument:
        return Path(argument)
    variable = os.environ.get(f"KITREL_{kind.upper()}_VEC")
    if variable:
        return Path(variable)
    return Path(os.environ.get("ROOT", ".")) / "build" / "stimulus" / f"{kind}.vec"


def read_vectors(path, kind):
    vectors = Vectors.read(path)
    if vectors.header.get("stimulus") != kind:
        raise MeasurementError(f"{path}: not a {kind} stimulus")
    return vectors


def differential(table):
    return table["v(outn)"] - table["v(outp)"]


def mean_supply_current(table, start, end, floor=0.0):
    """Mean current drawn from VDD, positive when the DAC draws it.

    Below floor the transient cannot resolve the current, so floor is
    returned as its upper bound. A reading below -floor is a sign error.
    """
    current = -window_average(table["time"], table["i(vdd)"], [start], [end])[0]
    if not current > -floor or (floor == 0.0 and current == 0.0):
        raise MeasurementError(
            f"mean supply current {current:.4g} A over [{start:.4g}, {end:.4g}] s is "
            "not drawn from VDD (check the sign of i(vdd))")
    return max(current, floor)


# ------------------------------------------------------------------------------
# Fits against the applied codes
# ------------------------------------------------------------------------------

def line_fit(codes, values):
    """Least-squares gain and offset of values against codes."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.ndim != 1:
        raise MeasurementError("codes and values differ in number")
    if np.ptp(codes) == 0:
        raise MeasurementError("every applied code is the same, so no gain can be fitted")
    gain, offset = np.polyfit(codes, values, 1)
    if gain == 0:
        raise MeasurementError("output does not move with the code")
    return float(gain), float(offset)


def nrz_check(codes, first, second):
    """Worst residual in LSB of both halves after one common fit, and gain ratio."""
    first_gain, _ = line_fit(codes, first)
    second_gain, _ = line_fit(codes, second)

    both_codes = np.concatenate((codes, codes))
    both = np.concatenate((first, second))
    gain, offset = line_fit(both_codes, both)
    residual = both - (gain * both_codes + offset)
    return float(np.max(np.abs(residual)) / abs(gain)), second_gain / first_gain


def nrz_split(time, vd, starts, middles, ends, codes):
    """Half-period error with its windows at the edges and at their best delay.

    The output follows each resampling edge after its own settling. Shifting
    every window by one common delay takes out what the window placement
    explains, and what remains is the circuit's own error. The delay is
    searched only up to NRZ_DELAY_MAX, a fifth of a half period, so a word
    played in the wrong half is never fitted away.
    """
    results = []
    for delay in np.arange(0.0, NRZ_DELAY_MAX + NRZ_DELAY_STEP / 2, NRZ_DELAY_STEP):
        first, second = half_averages(time, vd, starts + delay, middles + delay, ends + delay)
        error, ratio = nrz_check(codes, first, second)
        results.append((error, delay, ratio))
    best = min(results)
    return {
        "nrz_error_lsb":        best[0],
        "nrz_window_delay_ns":  best[1] * 1e9,
        "half_gain_ratio":      best[2],
        "nrz_error_at_edge_lsb": results[0][0],
    }


# ------------------------------------------------------------------------------
# Sine bench
# ------------------------------------------------------------------------------

def record_falls(falls, start, period, length):
    """The one CLK fall nearest each capture edge of the record."""
    chosen = []
    for index in range(length):
        expected = start + index * period
        near = falls[np.abs(falls - expected) < period / 4]
        if near.size != 1:
            raise MeasurementError(
                f"{near.size} CLK falls near the capture edge at {expected:.4g} s, one expected")
        chosen.append(near[0])
    return np.array(chosen)


def write_periods(path, codes, values, first, second):
    lines = ["code value first second"]
    lines += [f"{code:d} {value:.9e} {a:.9e} {b:.9e}"
              for code, value, a, b in zip(codes, values, first, second)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_spectrum(path, amplitudes):
    lines = ["bin amplitude"]
    lines += [f"{index:d} {value:.9e}" for index, value in enumerate(amplitudes)]
    Path(path).write_text("\n".join(lines) + "\n")


def measure_sine(rundir, vector=None):
    table = read_table(Path(rundir) / "sine.txt", SINE_COLUMNS)
    vectors = read_vectors(vector_path("sine", vector), "sine")
    vdd = supply_voltage()
    time = table["time"]
    level = vdd / 2

    start = vectors.number("record_start")
    period = vectors.number("period")
    length = vectors.integer("samples")
    cycles = vectors.integer("cycles")

    # Windows of each captured word
    clk_falls = crossings(time, table["v(clk)"], level, "fall")
    falls = record_falls(clk_falls, start, period, length)
    ck_rises = crossings(time, table["v(ck)"], level, "rise")
    ck_falls = crossings(time, table["v(ck)"], level, "fall")
    starts, middles, ends = clock_windows(ck_rises, ck_falls, falls + WINDOW_DELAY)

    # Period and half-period averages
    vd = differential(table)
    samples = window_average(time, vd, starts, ends)
    first, second = half_averages(time, vd, starts, middles, ends)
    codes = vectors.codes_at(falls)
    gain, _ = line_fit(codes, samples)
    if gain < 0:
        raise MeasurementError("vd falls as the code rises (OUTP and OUTN swapped)")
    if ends[-1] + NRZ_DELAY_MAX > time[-1]:
        raise MeasurementError("record ends before the last half-period window")

    # Spectrum of the output itself, and of the period values for reference
    sfdr_dbc, _ = continuous_sfdr(time, vd, starts[0], period, length, cycles)
    sfdr_period_dbc, _ = sfdr(samples, length, cycles)
    spur = error_spur(samples, codes)

    # Count over whole periods offset by a quarter, so no edge sits on a limit
    span = (starts[0] - period / 4, starts[0] + (length - 0.25) * period)
    toggles = np.count_nonzero((ck_rises >= span[0]) & (ck_rises < span[1])) / length
    current = mean_supply_current(table, starts[0], ends[-1])

    figures = {
        "sfdr_dbc":              sfdr_dbc,
        "sfdr_period_dbc":       sfdr_period_dbc,
        "error_spur_db":         spur.db,
        "error_rms_lsb":         spur.rms_lsb,
        "power_mw":              vdd * current * 1e3,
        "ck_toggles_per_period": toggles,
        "lsb_mv":                gain * 1e3,
        "fullscale_mv":          FULL_SCALE * gain * 1e3,
    }
    figures.update(nrz_split(time, vd, starts, middles, ends, codes))

    # Data edges against the resampling edges, one cell of each sub-DAC
    if all(name in table for name in ("dpa", "dna", "dpb", "dnb")):
        hold_a, setup_a = switching_margins(time, table["v(ck)"], table["dpa"], table["dna"],
                                            vdd, span, "fall")
        hold_b, setup_b = switching_margins(time, table["v(ck)"], table["dpb"], table["dnb"],
                                            vdd, span, "rise")
        figures["hold_ns"] = min(hold_a, hold_b) * 1e9
        figures["setup_ns"] = min(setup_a, setup_b) * 1e9

    write_periods(Path(rundir) / "periods.txt", codes, samples, first, second)
    write_spectrum(Path(rundir) / "spectrum.txt",
                   continuous_spectrum(time, vd, starts[0], period, length, cycles))
    return figures


def switching_margins(time, ck, positive, negative, vdd, span, close):
    """Hold and setup of one cell's data pair against its pass device.

    The pass device closes on the given CK edge and opens on the other one.
    Movement starts when the falling side leaves 90 % of the supply and ends
    when the rising side reaches it.
    """
    opening = "rise" if close == "fall" else "fall"
    closes = crossings(time, ck, vdd / 2, close)
    opens = crossings(time, ck, vdd / 2, opening)
    high = 0.9 * vdd
    moves = np.sort(np.concatenate([crossings(time, positive, high, "fall"),
                                    crossings(time, negative, high, "fall")]))
    settles = np.sort(np.concatenate([crossings(time, positive, high, "rise"),
                                      crossings(time, negative, high, "rise")]))
    moves = moves[(moves >= span[0]) & (moves < span[1])]
    if moves.size == 0:
        raise MeasurementError("no data edge of the margin cell in the record")

    holds, setups = [], []
    for move in moves:
        before = closes[closes <= move]
        settled = settles[settles >= move]
        if before.size == 0 or settled.size == 0:
            raise MeasurementError("data edge without a resampling edge around it")
        after = opens[opens >= settled[0]]
        if after.size == 0:
            raise MeasurementError("data edge after the last resampling edge")
        holds.append(move - before[-1])
        setups.append(after[0] - settled[0])
    return float(min(holds)), float(min(setups))


# ------------------------------------------------------------------------------
# Wake bench
# ------------------------------------------------------------------------------

def matched_edges(measured, stated, kind):
    """Measured PD edges, one just after each edge of the vector file."""
    if measured.size != stated.size:
        raise MeasurementError(
            f"{measured.size} PD {kind}s in the record, {stated.size} in the vector file")
    lag = measured - stated
    if np.any(lag < 0) or np.any(lag > PD_LAG):
        raise MeasurementError(f"a PD {kind} in the record is not the vector file's")
    return measured


def measure_wake(rundir, vector=None):
    table = read_table(Path(rundir) / "wake.txt", WAKE_COLUMNS)
    vectors = read_vectors(vector_path("wake", vector), "wake")
    vdd = supply_voltage()
    time = table["time"]
    level = vdd / 2

    releases = matched_edges(crossings(time, table["v(pd)"], level, "fall"),
                             vectors.pd_edges(0), "release")
    asserts = matched_edges(crossings(time, table["v(pd)"], level, "rise"),
                            vectors.pd_edges(1), "assertion")
    if releases.size == 0:
        raise MeasurementError("no PD release in the record")
    first, last = releases[0], releases[-1]
    if first - IDLE_SPAN < time[0]:
        raise MeasurementError(
            f"record starts less than {IDLE_SPAN * 1e9:.0f} ns before the PD release")
    idle = mean_supply_current(table, first - IDLE_SPAN, first, IDLE_FLOOR)

    edges = crossings(time, table["v(clk)"], level, "rise")
    samples = period_averages(time, differential(table), edges)
    starts, ends = edges[:-1], edges[1:]

    codes = vectors.codes_at(edges[edges > first])
    if codes.size == 0 or np.any(codes != codes[0]):
        raise MeasurementError("host code is not static after the PD release")
    host = int(codes[0])
    steps = 2 * host - FULL_SCALE
    if abs(steps) < 64:
        raise MeasurementError(f"code {host} is too near mid-scale to give the LSB")

    settled = settled_value(samples)
    if settled * steps <= 0:
        raise MeasurementError(
            f"settled vd {settled:.4g} V has the wrong sign for code {host}")
    lsb = 2 * settled / steps

    # Wake from the long power-down, then after the interrupted wake
    figures = {"ipd_ua": idle * 1e6}
    names = {"first": first, "last": last} if last > first else {"first": first}
    windows = {}
    for name, release in names.items():
        later = asserts[asserts > release]
        stop = later[0] if later.size else np.inf
        windows[name] = (starts >= release) & (ends <= stop)
        wake, _ = wake_time(ends[windows[name]], samples[windows[name]], release, lsb, settled)
        figures[f"wake_{name}_ns"] = wake * 1e9
    figures["wake_ns"] = max(value for key, value in figures.items() if key.startswith("wake_"))

    # No period after release may leave the range of mute and host codes
    mute = vectors.integer("mute_code")
    figures["excursion_lsb"] = excursion(samples[starts >= first], lsb, mute, host)

    # VBN period averages within 0.6 mV, 1 LSB of a full-scale current
    if "vbn" in table:
        line = period_averages(time, table["vbn"], edges)
        for name, release in names.items():
            inside = windows[name]
            settle, _ = wake_time(ends[inside], line[inside], release, VBN_BAND)
            figures[f"vbn_settle_{name}_ns"] = settle * 1e9
        figures["vbn_settle_ns"] = max(figures[f"vbn_settle_{name}_ns"] for name in names)

    # Resampling clock at a leaf after the last wake, one rising edge a period
    if "ck" in table:
        span = (last + figures["wake_last_ns" if "last" in names else "wake_first_ns"] * 1e-9,
                ends[-1])
        periods = np.count_nonzero((starts >= span[0]) & (ends <= span[1]))
        if periods < CK_PERIODS:
            raise MeasurementError(
                f"{periods} periods after the last wake, {CK_PERIODS} needed to count CK edges")
        rises = crossings(time, table["ck"], level, "rise")
        counted = (rises >= starts[starts >= span[0]][0]) & (rises < ends[-1])
        figures["ck_toggles_per_period"] = np.count_nonzero(counted) / periods

    figures["settled_mv"] = settled * 1e3
    figures["lsb_mv"] = lsb * 1e3
    return figures


# ------------------------------------------------------------------------------
# INL bench
# ------------------------------------------------------------------------------

def transfer(path):
    """Endpoint fit of one sub-DAC's sweep, read at the integer codes.

    The bench may step finer than one code, so rows between codes are dropped.
    """
    table = read_table(path, INL_COLUMNS, min_rows=1)
    codes = table["v(code)"]
    whole = np.abs(codes - np.round(codes)) < 1e-6
    result = endpoint_fit(codes[whole], differential(table)[whole])
    if result.lsb < 0:
        raise MeasurementError(f"{path}: vd falls as the code rises (OUTP and OUTN swapped)")
    return result


def measure_inl(rundir, vector=None):
    results = {name: transfer(Path(rundir) / f"inl_{name}.txt") for name in ("a", "b")}
    worst_case = worst(results)
    return {
        "inl_lsb":   worst_case.inl_lsb,
        "dnl_lsb":   worst_case.dnl_lsb,
        "inl_a_lsb": results["a"].inl_max,
        "inl_b_lsb": results["b"].inl_max,
        "dnl_a_lsb": results["a"].dnl_max,
        "dnl_b_lsb": results["b"].dnl_max,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

MEASURES = {"sine": measure_sine, "wake": measure_wake, "inl": measure_inl}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kitrel.post")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("rundir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("vector", nargs="?", default=None)
    arguments = parser.parse_args(argv)
    if not arguments.rundir:
        print(f"post {arguments.bench}: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 1

    return print_figures(f"post {arguments.bench}",
                         lambda: MEASURES[arguments.bench](arguments.rundir, arguments.vector))


if __name__ == "__main__":
    sys.exit(main())
