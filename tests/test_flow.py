# ------------------------------------------------------------------------------
# test_flow.py  ---  report readers of the sequencer flow
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from kitrel import MeasurementError
from kitrel.flow import (Run, count_drc_report, main, read_antenna_count, read_check_setup,
                         read_leakage, read_route_violations, read_session_log,
                         read_worst_slack, worst)

CASES = Path(__file__).parent / "cases" / "flow"


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_known_slacks():
    assert read_worst_slack(CASES / "setup_slow.rpt") == pytest.approx(0.3125, abs=1e-9)
    assert read_worst_slack(CASES / "hold_fast.rpt") == pytest.approx(-0.042, abs=1e-9)


@pytest.mark.parametrize("slacks, expected", [
    ({"slow": 0.27, "fast": 1.44}, (0.27, "slow")),
    ({"slow": 1.44, "fast": 0.27}, (0.27, "fast")),
    ({"slow": 0.21, "fast": -0.05}, (-0.05, "fast")),
    ({"slow": -0.05, "fast": 0.21}, (-0.05, "slow")),
])
def test_worst_corner_in_either_order(slacks, expected):
    assert worst(slacks) == expected


def test_no_corner_fails():
    with pytest.raises(MeasurementError):
        worst({})


@pytest.mark.parametrize("name", ["slack_garbled.rpt", "slack_unconstrained.rpt",
                                  "power.rpt", "missing.rpt"])
def test_unreadable_slack_fails(name):
    with pytest.raises(MeasurementError):
        read_worst_slack(CASES / name)


def test_check_setup():
    read_check_setup(CASES / "check_clean.rpt")
    with pytest.raises(MeasurementError, match="unconstrained"):
        read_check_setup(CASES / "check_unconstrained.rpt")
    with pytest.raises(MeasurementError):
        read_check_setup(CASES / "missing.rpt")


def test_session_warning_fails():
    read_session_log(CASES / "session_clean.log")
    with pytest.raises(MeasurementError, match="bogus"):
        read_session_log(CASES / "session_warning.log")


# ------------------------------------------------------------------------------
# Routing and antennas
# ------------------------------------------------------------------------------

def test_last_router_iteration_counts():
    assert read_route_violations(CASES / "route.log") == 2


def test_unfinished_route_fails():
    with pytest.raises(MeasurementError):
        read_route_violations(CASES / "route_unfinished.log")
    with pytest.raises(MeasurementError):
        read_route_violations(CASES / "antennas.log")


def test_drc_report_markers():
    assert count_drc_report(CASES / "route_drc.rpt") == 2
    assert count_drc_report(CASES / "route_drc_clean.rpt") == 0
    with pytest.raises(MeasurementError):
        count_drc_report(CASES / "route_drc_garbled.rpt")
    with pytest.raises(MeasurementError):
        count_drc_report(CASES / "missing.rpt")


def test_router_and_report_must_agree(tmp_path):
    run = Run(tmp_path, tmp_path, tmp_path)
    run.logs.mkdir(parents=True)
    run.reports.mkdir(parents=True)
    shutil.copy(CASES / "route.log", run.logs / "5_2_route.log")
    shutil.copy(CASES / "route_drc.rpt", run.reports / "5_route_drc.rpt")
    assert run.route_violations() == 2

    shutil.copy(CASES / "route_drc_clean.rpt", run.reports / "5_route_drc.rpt")
    with pytest.raises(MeasurementError, match="router counts 2"):
        run.route_violations()


def test_antenna_nets_not_pins():
    assert read_antenna_count(CASES / "antennas.log") == 3
    with pytest.raises(MeasurementError):
        read_antenna_count(CASES / "antennas_no_net.log")


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def test_leakage_from_total_row():
    assert read_leakage(CASES / "power.rpt") == pytest.approx(7.5e-7, rel=1e-9)


@pytest.mark.parametrize("name", ["power_garbled.rpt", "setup_slow.rpt", "missing.rpt"])
def test_unreadable_power_fails(name):
    with pytest.raises(MeasurementError):
        read_leakage(CASES / name)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_outside_the_project_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main([str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "flow/config.mk" in output.err
