# ------------------------------------------------------------------------------
# plot_datasheet.py  ---  generates the datasheet's curves from recorded runs
# ------------------------------------------------------------------------------
# Generates doc/datasheet_*.png. RUN is a sign-off run folder holding spec/sine,
# spec/inl and spec/model; WAKE is one holding spec/wake with BEN, REN and MUTE:
#   python3 doc/plot_datasheet.py RUN WAKE doc

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kitrel import model                                     # noqa: E402
from kitrel.post import transfer                             # noqa: E402
from kitrel.readout import read_table                        # noqa: E402
from kitrel.spectrum import continuous_spectrum              # noqa: E402
from kitrel.stimulus import sine_codes                       # noqa: E402

RATE      = 200e6
SIZE      = (6.4, 3.4)
DPI       = 100
FLOOR_DB  = -100.0


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def dbc(amplitudes, cycles):
    amplitudes = np.asarray(amplitudes, dtype=float)
    return 20 * np.log10(np.maximum(amplitudes / amplitudes[cycles], 10 ** (FLOOR_DB / 20)))


def spectrum_plot(axes, amplitudes, length, cycles, title):
    level = dbc(amplitudes, cycles)
    frequency = np.arange(len(level)) * RATE / length / 1e6
    axes.vlines(frequency[1:], FLOOR_DB, level[1:], color="tab:blue", linewidth=0.8)
    spurs = np.delete(level[1:], cycles - 1)
    axes.axhline(np.max(spurs), color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"largest spur {np.max(spurs):.1f} dBc")
    axes.set_xlim(0, RATE / 2e6)
    axes.set_ylim(FLOOR_DB, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(title, fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)


def read_spectrum(path):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    return rows[:, 1]


def transistor_spectrum(run, target):
    amplitudes = read_spectrum(run / "spec" / "sine" / "tt" / "spectrum.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    spectrum_plot(axes, amplitudes, 128, 15,
                  "15 cycles in 128 samples, tt (transistors, extracted core)")
    save(figure, target)


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            figures[name.strip()] = float(value)
    return figures


def model_spectrum(run, target):
    folder = run / "spec" / "model" / "ss_cold"
    cycles = int(read_figures(folder / "figures.txt")["worst_tone_cycles"])
    codes = sine_codes(samples=4096, cycles=cycles)
    with tempfile.TemporaryDirectory() as workdir:
        record = model.run(folder / "model.params", codes, steps=128, workdir=workdir)
    amplitudes = continuous_spectrum(record.time, record.vn - record.vp, 0.0, record.period,
                                     len(codes), cycles)
    figure, axes = plt.subplots(figsize=SIZE)
    spectrum_plot(axes, amplitudes, 4096, cycles,
                  f"{cycles} cycles in 4096 samples, ss_cold (model)")
    save(figure, target)


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

def linearity(run, target):
    samples = sorted((run / "spec" / "inl").glob("tt_sample_*"))
    if not samples:
        raise SystemExit(f"{run}: no INL samples")
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for sample in samples:
        for side, colour in (("a", "tab:blue"), ("b", "tab:orange")):
            result = transfer(sample / f"inl_{side}.txt")
            inl_axes.plot(result.inl, color=colour, linewidth=0.6)
            dnl_axes.plot(np.arange(1, 256), result.dnl, color=colour, linewidth=0.6)
    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("Code")
    inl_axes.set_title(f"{len(samples)} mismatch seeds at tt, sub-DAC A blue and B orange "
                       "(extracted core)", fontsize=10)
    for axes in (inl_axes, dnl_axes):
        axes.set_xlim(0, 255)
        axes.grid(alpha=0.3)
    save(figure, target)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wake(run, target):
    table = read_table(run / "spec" / "wake" / "tt" / "wake.txt",
                       ("time", "v(pd)", "v(ben)", "v(ren)", "v(mute)", "v(outp)", "v(outn)",
                        "vbn"))
    time = table["time"] * 1e9
    figure, (logic, output) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                           gridspec_kw={"height_ratios": [1, 1.4]})
    for offset, name in enumerate(("pd", "ben", "ren", "mute")):
        level = table[f"v({name})"] / 1.8
        logic.plot(time, 1.5 * (3 - offset) + level, linewidth=0.8)
        logic.text(-8, 1.5 * (3 - offset) + 0.3, name.upper(), ha="right", fontsize=8)
    logic.set_yticks([])
    logic.set_title("Wake-up at tt with code 255 (transistors, extracted core)", fontsize=10)
    output.plot(time, 1e3 * (table["v(outn)"] - table["v(outp)"]), linewidth=0.6)
    output.set_ylabel("OUTN - OUTP (mV)")
    output.set_xlabel("Time (ns)")
    for axes in (logic, output):
        axes.set_xlim(time[0], time[-1])
        axes.grid(alpha=0.3)
    save(figure, target)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{target}: {Path(target).stat().st_size // 1024} kB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_datasheet.py")
    parser.add_argument("run", type=Path)
    parser.add_argument("wake", type=Path)
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    folder = arguments.folder
    transistor_spectrum(arguments.run, folder / "datasheet_spectrum_tt.png")
    model_spectrum(arguments.run, folder / "datasheet_model_ss_cold.png")
    linearity(arguments.run, folder / "datasheet_linearity.png")
    wake(arguments.wake, folder / "datasheet_wake.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
