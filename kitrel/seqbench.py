# ------------------------------------------------------------------------------
# seqbench.py  ---  sequencer bench: bias step, model, logic runs
# ------------------------------------------------------------------------------

import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kitrel import MeasurementError, print_figures
from kitrel.blocks import run_blocks, run_deck
from kitrel.fit import fit
from kitrel.modelbench import environment

BIAS_DECK     = Path("benches") / "blocks" / "bias.sp"
BENCH_BINARY  = Path("build") / "seq" / "kitrel_seq_bench"
RESET_BINARY  = Path("build") / "seq" / "kitrel_seq_reset.vvp"

# A full-scale current's LSB on the VBN line
VBN_BAND      = 0.6e-3
FINAL_SPAN    = 100e-9
WAKE_STEP     = 0.5e-9
WAKE_SPAN     = 350e-9

# The bias bench's own deck up to its run, then this run. It stops before the
# bias bench drops its test charge on the line.
STEP_TABLE    = "bias_step.txt"
STEP_CONTROL  = f"""\
.control
set num_threads=1
save v(ben) v(vbn) @m.xunit1.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 790n 0 0.2n
wrdata {STEP_TABLE} v(ben) v(vbn) @m.xunit1.msky130_fd_pr__nfet_01v8[id]
.endc

.end
"""

BENCH_FIGURES = ("failures", "checks", "wakes", "excursion_lsb", "settled_error_lsb",
                 "unmute_margin_ns", "vbn_settle_ns", "lsb_mv")
RESET_FIGURES = ("unknown_outputs", "checks")


# ------------------------------------------------------------------------------
# Bias step
# ------------------------------------------------------------------------------

@dataclass
class WakePart:
    time: np.ndarray
    bias: np.ndarray
    vbn_settle: float


def write_step_deck(source, target, header, netlist):
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{source}: empty deck")
    body = "\n".join(lines[1:])
    if ".control" not in body:
        raise MeasurementError(f"{source}: no .control block")
    body = body[:body.index(".control")]
    Path(target).write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}"
                            f"{STEP_CONTROL}")
    return Path(target)


def read_step(path):
    """Time, BEN, VBN and unit current from the step run's table."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric field") from None
    if table.shape[1] != 6 or table.shape[0] < 10:
        raise MeasurementError(f"{path}: expected six columns and ten rows or more")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


def wake_part(time, ben, vbn, current):
    """Unit current over its final value against time after BEN rises."""
    time, ben, vbn, current = (np.asarray(x, dtype=float) for x in (time, ben, vbn, current))
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")

    high = np.max(ben)
    rising = np.flatnonzero((ben[:-1] < high / 2) & (ben[1:] >= high / 2))
    if high <= 0 or len(rising) != 1:
        raise MeasurementError("BEN must rise exactly once")
    i = rising[0]
    start = time[i] + (high / 2 - ben[i]) * (time[i + 1] - time[i]) / (ben[i + 1] - ben[i])
    if time[-1] - start < WAKE_SPAN + FINAL_SPAN:
        raise MeasurementError("run ends too soon after BEN rises")

    tail = time >= time[-1] - FINAL_SPAN
    final_current = np.mean(current[tail])
    final_vbn = np.mean(vbn[tail])
    if not final_current > 0:
        raise MeasurementError("no unit current after the wake")

    outside = np.flatnonzero((np.abs(vbn - final_vbn) > VBN_BAND) & (time >= start))
    vbn_settle = max(time[outside[-1]] - start, 0.0) if len(outside) else 0.0
    if time[-1] - start - vbn_settle < FINAL_SPAN:
        raise MeasurementError("VBN does not settle within 0.6 mV")

    grid = np.arange(0.0, WAKE_SPAN + WAKE_STEP / 2, WAKE_STEP)
    bias = np.interp(start + grid, time, current) / final_current
    return WakePart(grid, np.maximum(bias, 0.0), vbn_settle)


def write_wake(path, part):
    lines = ["# time after BEN rises (s), unit current over its final value"]
    lines += [f"{t:.6e} {b:.8f}" for t, b in zip(part.time, part.bias)]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Logic runs
# ------------------------------------------------------------------------------

def read_printed(text, names, source):
    figures = {}
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in names:
            try:
                figures[fields[0].strip()] = float(fields[1])
            except ValueError:
                raise MeasurementError(f"{source}: garbled line '{line.strip()}'") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    return figures


def run_logic(command, log, names):
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{Path(command[0]).name} exited with {result.returncode}, "
                               f"see {log}")
    return read_printed(result.stdout, names, log)


def sequencer_bench(root, parameters, wake, vbn_settle, log):
    binary = root / BENCH_BINARY
    if not binary.is_file():
        raise MeasurementError(f"{binary}: no bench binary (make seq)")
    return run_logic([str(binary), f"+params={parameters}", f"+wake={wake}",
                      f"+vbn_settle={vbn_settle:.6e}"], log, BENCH_FIGURES)


def reset_test(root, log):
    binary = root / RESET_BINARY
    if not binary.is_file():
        raise MeasurementError(f"{binary}: no reset test (make seq)")
    return run_logic(["vvp", "-n", str(binary)], log, RESET_FIGURES)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(root, rundir, header, netlist):
    run_blocks(rundir, header, netlist, root)
    fit(rundir)

    deck = write_step_deck(root / BIAS_DECK, rundir / "bias_step.sp", Path(header).resolve(),
                           Path(netlist).resolve())
    run_deck(deck, (STEP_TABLE,))
    part = wake_part(*read_step(rundir / STEP_TABLE))
    write_wake(rundir / "wake.table", part)

    figures = sequencer_bench(root, rundir / "model.params", rundir / "wake.table",
                              part.vbn_settle, rundir / "seq_bench.log")
    reset = reset_test(root, rundir / "seq_reset.log")
    figures["unknown_outputs"] = reset["unknown_outputs"]
    figures["reset_checks"] = reset["checks"]
    return figures


def main(argv=None):
    root = Path.cwd()

    def measure():
        rundir, header, netlist = environment()
        return bench(root, rundir, header, netlist)

    return print_figures("seq", measure)


if __name__ == "__main__":
    sys.exit(main())
