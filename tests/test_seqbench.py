# ------------------------------------------------------------------------------
# test_seqbench.py  ---  sequencer bench: wake part, logic runs
# ------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kitrel import MeasurementError
from kitrel import model
from kitrel import seqbench

ROOT      = Path(__file__).resolve().parent.parent
START     = 100e-9
TAU       = 20e-9
KICK      = 5e-3
FINAL_VBN = 0.92
FINAL_I   = 1.2e-3


def step_run(end=700e-9, kick=KICK, rises=1):
    """BEN step at START, VBN kick decaying with TAU, current rising with TAU."""
    time = np.arange(0.0, end, 0.1e-9)
    ben = np.where(time >= START, 1.8, 0.0)
    if rises == 2:
        ben = np.where((time >= START) & (time < 200e-9) | (time >= 300e-9), 1.8, 0.0)
    elif rises == 0:
        ben = np.zeros_like(time)
    after = np.maximum(time - START, 0.0)
    vbn = FINAL_VBN + np.where(time >= START, kick * np.exp(-after / TAU), 0.0)
    current = np.where(time >= START, FINAL_I * (1 - np.exp(-after / TAU)), 0.0)
    return time, ben, vbn, current


# ------------------------------------------------------------------------------
# Wake part
# ------------------------------------------------------------------------------

def test_wake_part_known_answer():
    part = seqbench.wake_part(*step_run())
    # The kick is within 0.6 mV after TAU ln(5 / 0.6), about 42.4 ns
    assert part.vbn_settle == pytest.approx(TAU * math.log(KICK / 0.6e-3), abs=0.2e-9)
    index = int(round(TAU / seqbench.WAKE_STEP))
    assert part.bias[index] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert part.bias[0] == pytest.approx(0.0, abs=0.01)
    assert part.bias[-1] == pytest.approx(1.0, abs=1e-6)
    assert part.time[0] == 0.0


def test_wake_part_larger_kick_settles_later():
    small = seqbench.wake_part(*step_run(kick=2e-3))
    large = seqbench.wake_part(*step_run(kick=20e-3))
    assert large.vbn_settle > small.vbn_settle + 20e-9


@pytest.mark.parametrize("case", ["no rise", "two rises", "short run", "no settling"])
def test_wake_part_refuses(case):
    if case == "no rise":
        run = step_run(rises=0)
    elif case == "two rises":
        run = step_run(rises=2)
    elif case == "short run":
        run = step_run(end=400e-9)
    else:
        time, ben, vbn, current = step_run()
        run = time, ben, vbn + 2e-3 * (time > 600e-9), current
    with pytest.raises(MeasurementError):
        seqbench.wake_part(*run)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_read_step_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(MeasurementError):
        seqbench.read_step(tmp_path / "none.txt")
    path = tmp_path / "bias_step.txt"
    path.write_text("0 1 0 2 0\n" * 20)
    with pytest.raises(MeasurementError):
        seqbench.read_step(path)
    path.write_text("0 1 0 x 0 3\n" * 20)
    with pytest.raises(MeasurementError):
        seqbench.read_step(path)


def test_step_deck_replaces_the_run(tmp_path):
    source = tmp_path / "bias.sp"
    source.write_text("title\nv1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n")
    deck = seqbench.write_step_deck(source, tmp_path / "step.sp", "/h.spice", "/n.spice")
    text = deck.read_text()
    assert text.splitlines()[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert "tran 1n 10n" not in text and "tran 0.1n 790n" in text
    source.write_text("title\nv1 a 0 1\n.end\n")
    with pytest.raises(MeasurementError):
        seqbench.write_step_deck(source, tmp_path / "step.sp", "/h.spice", "/n.spice")


def test_read_printed():
    text = "FAIL 1 ns: something\nfailures = 3\nchecks = 10\n"
    assert seqbench.read_printed(text, ("failures", "checks"), "log") == \
        {"failures": 3.0, "checks": 10.0}
    with pytest.raises(MeasurementError):
        seqbench.read_printed("failures = 3\n", ("failures", "checks"), "log")
    with pytest.raises(MeasurementError):
        seqbench.read_printed("failures = three\nchecks = 1\n", ("failures", "checks"), "log")


# ------------------------------------------------------------------------------
# Logic runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["make", "seq"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"make seq failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}"
    return ROOT


def bench(tmp_path, vbn_settle, wake_scale=1.0):
    parameters = tmp_path / "model.params"
    model.write_parameters(parameters, model.ideal_parameters())
    part = seqbench.wake_part(*step_run())
    part.bias *= wake_scale
    wake = tmp_path / "wake.table"
    seqbench.write_wake(wake, part)
    command = [str(ROOT / seqbench.BENCH_BINARY), f"+params={parameters}", f"+wake={wake}",
               f"+vbn_settle={vbn_settle:.6e}", "+random_runs=5"]
    return seqbench.run_logic(command, tmp_path / "bench.log", seqbench.BENCH_FIGURES)


def test_bench_passes_ideal_model(built, tmp_path):
    figures = bench(tmp_path, 42e-9)
    assert figures["failures"] == 0
    assert figures["wakes"] >= 100
    # Ideal unit of 10 uA into 125 ohm on each side
    assert figures["lsb_mv"] == pytest.approx(2.5, rel=1e-3)
    assert figures["unmute_margin_ns"] == pytest.approx(160 - 42, abs=0.5)


def test_bench_catches_late_line(built, tmp_path):
    # Unmute 160 ns after BEN leaves 12.5 ns over a line settling at 147.5 ns
    assert bench(tmp_path, 147.5e-9)["failures"] > 0


def test_bench_catches_low_current(built, tmp_path):
    # A current 1 % low moves code 255 by 1 % of its 127.5 LSB from the middle
    figures = bench(tmp_path, 42e-9, wake_scale=0.99)
    assert figures["failures"] > 0
    assert figures["settled_error_lsb"] == pytest.approx(1.275, abs=0.02)


def test_reset_test_has_no_unknown_output(built, tmp_path):
    figures = seqbench.reset_test(ROOT, tmp_path / "reset.log")
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] >= 190
