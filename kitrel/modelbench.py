# ------------------------------------------------------------------------------
# modelbench.py  ---  model bench: block runs, fit, tones, transistor check
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from kitrel import MeasurementError, print_figures
from kitrel import model
from kitrel.blocks import run_blocks
from kitrel.fit import fit
from kitrel.post import measure_sine
from kitrel.spectrum import continuous_spectrum, continuous_sfdr, error_spur
from kitrel.stimulus import Vectors, sine_codes

# Twelve coherent tones of a prime number of cycles in 4096 samples, from
# 0.6 MHz to 97.8 MHz at 200 MS/s
TONES        = (13, 29, 61, 127, 251, 397, 601, 797, 1009, 1291, 1597, 2003)
TONE_SAMPLES = 4096
# The readout interpolates linearly between step boundaries, so the steps
# must be short against the output pole (about 0.1 ns). At 64 steps a period a
# dead time's charge read 2 % short.
STEPS        = 128

# A file or a variable that leaves out the whole-DAC transistor run. The
# planted model fault reruns only sfdr_model, which needs no transistors.
TONES_ONLY_FILE     = Path("build") / "model" / "tones_only"
TONES_ONLY_VARIABLE = "KITREL_MODEL_TONES_ONLY"

# The 63-cycle record of the Nyquist survey uses the same bench
STIMULUS_VARIABLE   = "KITREL_MODEL_STIMULUS"


# ------------------------------------------------------------------------------
# Run environment
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by the sign-off: {' '.join(missing)} not set")
    rundir = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return rundir, header, netlist


def tones_only(root):
    return os.environ.get(TONES_ONLY_VARIABLE) == "1" or (root / TONES_ONLY_FILE).is_file()


# ------------------------------------------------------------------------------
# Model tones
# ------------------------------------------------------------------------------

def tone_figures(parameters_path, workdir, tones=TONES, samples=TONE_SAMPLES):
    """SFDR of each tone from the model's continuous output, and the worst."""
    figures = {}
    for cycles in tones:
        codes = sine_codes(samples=samples, cycles=cycles)
        record = model.run(parameters_path, codes, steps=STEPS, workdir=workdir)
        value = record.vn - record.vp
        sfdr, _ = continuous_sfdr(record.time, value, 0.0, record.period, samples, cycles)
        figures[f"sfdr_{cycles}_dbc"] = sfdr
    worst = min(tones, key=lambda cycles: figures[f"sfdr_{cycles}_dbc"])
    figures["sfdr_nyquist_dbc"] = figures[f"sfdr_{worst}_dbc"]
    figures["worst_tone_cycles"] = worst
    return figures


# ------------------------------------------------------------------------------
# Whole-DAC transistor run
# ------------------------------------------------------------------------------

def write_sine_deck(root, header, netlist, folder, stimulus="sine"):
    """The sine bench's deck with the sign-off's header and cells included."""
    lines = (root / "benches" / "sine.sp").read_text().splitlines()
    if not lines:
        raise MeasurementError("benches/sine.sp is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    if stimulus != "sine":
        body = body.replace("build/stimulus/sine.pwl", f"build/stimulus/{stimulus}.pwl")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sine.sp"
    deck.write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    return deck


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped with exit {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if line.lower().startswith("error"):
            raise MeasurementError(f"{log}: {line.strip()}")
    return log


def read_periods(path):
    """Applied codes and period values that the sine measurement wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][:2] != ["code", "value"]:
        raise MeasurementError(f"{path}: no header 'code value'")
    try:
        rows = np.array([[float(field) for field in fields[:2]] for fields in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric field") from None
    if rows.ndim != 2 or rows.shape[0] < 8:
        raise MeasurementError(f"{path}: too few periods")
    return rows[:, 0].astype(int), rows[:, 1]


def transistor_record(root, header, netlist, folder, stimulus="sine"):
    deck = write_sine_deck(root, header, netlist, folder, stimulus)
    run_ngspice(deck)
    vector = root / "build" / "stimulus" / f"{stimulus}.vec"
    figures = measure_sine(folder, vector)
    codes, values = read_periods(folder / "periods.txt")
    return figures, codes, values


def read_spectrum(path):
    """Continuous spectrum that the sine measurement wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["bin", "amplitude"]:
        raise MeasurementError(f"{path}: no header 'bin amplitude'")
    try:
        rows = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric field") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 5:
        raise MeasurementError(f"{path}: garbled spectrum")
    return rows[:, 1]


def write_spectra(path, model_amplitudes, transistor_amplitudes, cycles):
    """Both continuous spectra in dB against their own fundamentals."""
    floor = 1e-12
    model_db = 20 * np.log10(np.maximum(model_amplitudes / model_amplitudes[cycles], floor))
    transistor_db = 20 * np.log10(
        np.maximum(transistor_amplitudes / transistor_amplitudes[cycles], floor))
    lines = ["bin model_dbc transistor_dbc"]
    for index, (first, second) in enumerate(zip(model_db, transistor_db)):
        lines.append(f"{index} {first:.4f} {second:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def comparison(parameters_path, codes, values, transistor_sfdr, cycles, workdir,
               transistor_spectrum=None):
    """Model against transistors on the same codes, read by the same code."""
    parameters = model.read_parameters(parameters_path)
    record = model.run(parameters_path, codes, steps=STEPS, workdir=workdir)
    model_sfdr, _ = continuous_sfdr(record.time, record.vn - record.vp, 0.0, record.period,
                                    len(codes), cycles)
    if transistor_spectrum is not None:
        model_spectrum = continuous_spectrum(record.time, record.vn - record.vp, 0.0,
                                             record.period, len(codes), cycles)
        Path(workdir).mkdir(parents=True, exist_ok=True)
        write_spectra(Path(workdir) / "spectra.txt", model_spectrum, transistor_spectrum, cycles)
    model_values = model.period_values(record, parameters)
    model_spur = error_spur(model_values, codes)
    transistor_spur = error_spur(values, codes)
    return {
        "model_sfdr_dbc":           model_sfdr,
        "transistor_sfdr_dbc":      transistor_sfdr,
        "agree_db":                 abs(model_sfdr - transistor_sfdr),
        "error_spur_model_db":      model_spur.db,
        "error_spur_transistor_db": transistor_spur.db,
        "error_spur_model_bin":     model_spur.bin,
        "error_spur_transistor_bin": transistor_spur.bin,
        "error_rms_model_lsb":      model_spur.rms_lsb,
        "error_rms_transistor_lsb": transistor_spur.rms_lsb,
        "error_spur_db":            abs(model_spur.db - transistor_spur.db),
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(root, rundir, header, netlist, stimulus="sine", transistors=True):
    run_blocks(rundir, header, netlist, root)
    _, figures = fit(rundir)
    parameters_path = rundir / "model.params"
    figures = dict(figures)
    figures.update(tone_figures(parameters_path, rundir / "tones"))

    if transistors:
        folder = rundir / "transistors"
        sine, codes, values = transistor_record(root, header, netlist, folder, stimulus)
        cycles = _cycles(root, stimulus)
        spectrum = read_spectrum(folder / "spectrum.txt")
        figures.update(comparison(parameters_path, codes, values, sine["sfdr_dbc"], cycles,
                                  rundir / "compare", spectrum))

    lines = [f"{name} = {float(value):.6g}" for name, value in figures.items()]
    (rundir / "figures.txt").write_text("\n".join(lines) + "\n")
    return figures


def _cycles(root, stimulus):
    return Vectors.read(root / "build" / "stimulus" / f"{stimulus}.vec").integer("cycles")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kitrel.modelbench")
    parser.add_argument("--stimulus", default=os.environ.get(STIMULUS_VARIABLE, "sine"))
    arguments = parser.parse_args(argv)
    root = Path.cwd()

    def measure():
        rundir, header, netlist = environment()
        return bench(root, rundir, header, netlist, arguments.stimulus,
                     transistors=not tones_only(root))

    return print_figures("model", measure)


if __name__ == "__main__":
    sys.exit(main())
