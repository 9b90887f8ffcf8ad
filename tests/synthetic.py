# ------------------------------------------------------------------------------
# synthetic.py  ---  bench tables with known figures for the tests
# ------------------------------------------------------------------------------

import numpy as np

from kitrel.stimulus import CLK_FIRST_RISE, PERIOD

VDD          = 1.8
UNIT_VD      = 1.25e-3
COMMON       = 0.3
CLOCK_RAMP   = 20e-12
OUTPUT_RAMP  = 2e-12
CLK_DELAY    = 0.2e-9
TREE_DELAY   = 0.6e-9


# ------------------------------------------------------------------------------
# Waveform pieces
# ------------------------------------------------------------------------------

def steps(edges, levels, ramp, start_level):
    """Breakpoints of a waveform that ramps to levels[i] centred on edges[i]."""
    times, values = [0.0], [start_level]
    for edge, level in zip(edges, levels):
        times += [edge - ramp / 2, edge + ramp / 2]
        values += [values[-1], level]
    return np.array(times), np.array(values)


def clock(first_rise, period, count, delay, vdd, ramp=CLOCK_RAMP):
    rises = first_rise + delay + period * np.arange(count)
    edges = np.sort(np.concatenate((rises, rises + period / 2)))
    levels = np.tile([vdd, 0.0], count)
    return steps(edges, levels, ramp, 0.0)


def vd_level(code):
    return UNIT_VD * (2 * np.asarray(code, dtype=float) - 255)


def write_table(path, names, grid, columns):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(grid, *columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def on_grid(grid, pieces):
    return [np.interp(grid, times, values) for times, values in pieces]


# ------------------------------------------------------------------------------
# Sine bench
# ------------------------------------------------------------------------------

def sine_bench(directory, vectors, vdd=VDD, current=5e-3, lag=False, second_gain=1.0,
               swap=False, current_sign=-1.0, ck_rate=1, stop=0.72e-6, output_delay=0.0,
               swap_halves=False):
    """sine.txt of an ideal DAC playing the vector file's words.

    Word m, captured at CLK fall m, leaves the A half in the next CK high
    phase and the B half in the CK low phase after it.
    """
    cycles = int(stop / PERIOD) + 2
    clk = clock(CLK_FIRST_RISE, PERIOD, cycles, CLK_DELAY, vdd)
    ck = clock(CLK_FIRST_RISE, PERIOD / ck_rate, cycles * ck_rate, TREE_DELAY, vdd)

    falls = CLK_FIRST_RISE + CLK_DELAY + PERIOD * (np.arange(cycles) + 0.5)
    codes = vectors.codes_at(falls)
    edges, levels = [], []
    for cycle in range(cycles - 2):
        rise = CLK_FIRST_RISE + TREE_DELAY + PERIOD * (cycle + 1) + output_delay
        previous = codes[cycle - 1] if (lag or swap_halves) and cycle > 0 else codes[cycle]
        edges += [rise, rise + PERIOD / 2]
        halves = [vd_level(codes[cycle]), second_gain * vd_level(previous)]
        levels += halves[::-1] if swap_halves else halves
    vd = steps(np.array(edges), np.array(levels), OUTPUT_RAMP, 0.0)

    supply = steps(np.array([20e-9]), np.array([current_sign * current]),
                   1e-9, current_sign * 1e-3)

    grid = np.unique(np.concatenate([clk[0], ck[0], vd[0], supply[0], [stop]]))
    grid = grid[grid <= stop]
    clk_wave, ck_wave, vd_wave, supply_wave = on_grid(grid, [clk, ck, vd, supply])
    outp = vdd - COMMON - vd_wave / 2
    outn = vdd - COMMON + vd_wave / 2
    if swap:
        outp, outn = outn, outp

    write_table(directory / "sine.txt",
                ["time", "v(clk)", "v(ck)", "v(outp)", "v(outn)", "i(vdd)"],
                grid, [clk_wave, ck_wave, outp, outn, supply_wave])


# ------------------------------------------------------------------------------
# Wake bench
# ------------------------------------------------------------------------------

def wake_bench(directory, tau=40e-9, pd_edges=(300e-9,), code=255, vdd=VDD, stop=1.1e-6,
               idle=5e-6, current_sign=-1.0, dip=None, vbn_tau=None, ck_rate=1):
    """wake.txt of an output rising exponentially to its code after each release.

    PD starts high and toggles at each edge. The output is zero while PD is
    high. dip = (time, code) plays one period of that code from the time on.
    vbn_tau adds a VBN column settling to 0.75 V from 10 mV above it.
    """
    cycles = int(stop / PERIOD) + 2
    clk = clock(CLK_FIRST_RISE, PERIOD, cycles, CLK_DELAY, vdd)
    ck = clock(CLK_FIRST_RISE, PERIOD / ck_rate, cycles * ck_rate, TREE_DELAY, vdd)
    levels = [0.0 if index % 2 == 0 else vdd for index in range(len(pd_edges))]
    pd = steps(np.array(pd_edges), np.array(levels), 40e-12, vdd)

    grid = np.unique(np.concatenate([np.arange(0.0, stop, 0.1e-9), clk[0], ck[0], pd[0]]))
    grid = grid[grid <= stop]
    clk_wave, ck_wave, pd_wave = on_grid(grid, [clk, ck, pd])

    final = vd_level(code)
    vd = np.zeros_like(grid)
    vbn = np.full_like(grid, 0.75)
    releases = list(pd_edges[0::2])
    asserts = list(pd_edges[1::2]) + [np.inf]
    taus = np.broadcast_to(np.atleast_1d(tau), (len(releases),))
    for release, end, constant in zip(releases, asserts, taus):
        inside = (grid >= release) & (grid < end)
        vd[inside] = final * (1 - np.exp(-(grid[inside] - release) / constant))
        if vbn_tau:
            vbn[inside] += 10e-3 * np.exp(-(grid[inside] - release) / vbn_tau)
    if dip:
        inside = (grid >= dip[0]) & (grid < dip[0] + PERIOD)
        vd[inside] = vd_level(dip[1])

    release = pd_edges[0]
    supply = np.interp(grid, [0.0, 30e-9, 31e-9, release, release + 1e-9, stop],
                       [7.5e-6, 7.5e-6, idle, idle, 5e-3, 5e-3])
    columns = [pd_wave, clk_wave, vdd - COMMON - vd / 2, vdd - COMMON + vd / 2,
               current_sign * supply]
    names = ["time", "v(pd)", "v(clk)", "v(outp)", "v(outn)", "i(vdd)"]
    if vbn_tau:
        columns.append(vbn)
        names.append("vbn")
    columns.append(ck_wave)
    names.append("ck")
    write_table(directory / "wake.txt", names, grid, columns)


def wake_answer(tau=40e-9, release=300e-9):
    """Wake time after one release from the closed-form period averages."""
    starts = CLK_FIRST_RISE + CLK_DELAY + PERIOD * np.arange(400)
    starts = starts[starts > release]
    decay = (tau / PERIOD) * (np.exp(-(starts - release) / tau)
                              - np.exp(-(starts + PERIOD - release) / tau))
    last = np.flatnonzero(decay > 2 / 255)[-1]
    return starts[last] + PERIOD - release


# ------------------------------------------------------------------------------
# Inl bench
# ------------------------------------------------------------------------------

def bowed_transfer(bow_lsb=0.0, step_code=None, step_lsb=0.0):
    """vd of a ladder whose INL is a parabola of peak bow_lsb, plus one step."""
    code = np.arange(256, dtype=float)
    parabola = bow_lsb * code * (255 - code) / (127 * 128)
    extra = step_lsb * (code >= step_code) if step_code is not None else 0.0
    return vd_level(code) + 2 * UNIT_VD * (parabola + extra)


def inl_bench(path, vd, swap=False, rows=256):
    code = np.arange(256, dtype=float)[:rows]
    vd = vd[:rows]
    outp = VDD - COMMON - vd / 2
    outn = VDD - COMMON + vd / 2
    if swap:
        outp, outn = outn, outp
    write_table(path, ["v-sweep", "v(code)", "v(outp)", "v(outn)"],
                code, [code, outp, outn])
