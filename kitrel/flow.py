# ------------------------------------------------------------------------------
# flow.py  ---  sequencer through the stock flow, routed and timed
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kitrel import MeasurementError, print_figures

DESIGN       = "kitrel_sequencer"
PLATFORM     = "sky130hd"
VARIANT      = "base"
FLOW_HOME    = "/opt/orfs/flow"
CONFIG       = Path("flow") / "config.mk"
SDC          = Path("flow") / "constraint.sdc"
CORES        = 2
RUN_DEFAULT  = Path("build") / "flow"
RUN_FOLDERS  = ("logs", "objects", "reports", "results", "timing")

# Leakage is read with the fast library at its hottest, 1.95 V and 100 C.
LEAKAGE_LIBRARY = "sky130_fd_sc_hd__ff_100C_1v95.lib"
LEAKAGE_VDD     = 1.95

CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def _text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: report missing")
    return path.read_text()


def read_worst_slack(path):
    """Slack in ns from one report_worst_slack report."""
    text = _text(path)
    found = re.findall(r"^worst slack\s+(?:max\s+|min\s+)?(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{path}: no single 'worst slack' line")
    if not re.fullmatch(NUMBER, found[0]):
        raise MeasurementError(f"{path}: worst slack {found[0]!r} is not a number")
    return float(found[0])


def read_session_log(path):
    """A timing session must run without warnings, such as a name that matches nothing."""
    for line in _text(path).splitlines():
        if re.search(r"\bwarning\b|\berror\b", line, re.IGNORECASE):
            raise MeasurementError(f"{path}: {line.strip()}")


def read_check_setup(path):
    """A check_setup report must be empty: no unclocked or unconstrained pin."""
    lines = [line for line in _text(path).splitlines() if line.strip()]
    if lines:
        raise MeasurementError(f"{path}: constraints incomplete, {lines[0].strip()}")


def read_antenna_count(path):
    """Nets that break the antenna rule, from a check_antennas log."""
    text = _text(path)
    found = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", text)
    if len(found) != 1:
        raise MeasurementError(f"{path}: no single antenna net count (ANT-0002)")
    return int(found[0])


def read_route_violations(path):
    """Violations left by the last iteration of the detailed router."""
    text = _text(path)
    found = re.findall(r"DRT-0199\]\s+Number of violations\s*=\s*(\d+)", text)
    if not found:
        raise MeasurementError(f"{path}: no violation count of the detailed router (DRT-0199)")
    if not re.search(r"DRT-0198\]\s+Complete detail routing", text):
        raise MeasurementError(f"{path}: detailed routing did not complete")
    return int(found[-1])


def count_drc_report(path):
    """Markers in the router's DRC report, which is empty for a clean route."""
    text = _text(path)
    markers = re.findall(r"^\s*violation type:", text, re.MULTILINE)
    if text.strip() and not markers:
        raise MeasurementError(f"{path}: text without a violation marker")
    return len(markers)


def read_leakage(path):
    """Leakage of the whole design in W, from the Total row of report_power."""
    text = _text(path)
    header = re.search(r"^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.MULTILINE)
    if header is None:
        raise MeasurementError(f"{path}: no report_power table")
    rows = re.findall(r"^\s*Total\s+(.*)$", text[header.end():], re.MULTILINE)
    if not rows:
        raise MeasurementError(f"{path}: no Total row")
    fields = rows[0].split()
    if len(fields) < 4 or not all(re.fullmatch(NUMBER, field) for field in fields[:4]):
        raise MeasurementError(f"{path}: garbled Total row {rows[0].strip()!r}")
    return float(fields[2])


def worst(values):
    """Smallest slack and the corner it belongs to."""
    if not values:
        raise MeasurementError("no corner timed")
    corner = min(values, key=values.get)
    return values[corner], corner


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, root, folder, flow_home):
        self.root = root
        self.folder = folder
        self.flow_home = flow_home
        self.results = folder / "results" / PLATFORM / DESIGN / VARIANT
        self.reports = folder / "reports" / PLATFORM / DESIGN / VARIANT
        self.logs = folder / "logs" / PLATFORM / DESIGN / VARIANT
        self.timing = folder / "timing"

    def make(self, *targets, log=None):
        """Run the flow's make on targets, into log when one is named."""
        command = ["make", "-C", str(self.flow_home),
                   f"DESIGN_CONFIG={self.root / CONFIG}",
                   f"WORK_HOME={self.folder}",
                   f"FLOW_VARIANT={VARIANT}",
                   f"NUM_CORES={CORES}", *targets]
        if log is None:
            result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        else:
            with open(log, "w") as stream:
                result = subprocess.run(command, cwd=self.folder, stdout=stream,
                                        stderr=subprocess.STDOUT)
        if result.returncode != 0:
            where = f", see {log}" if log else ""
            raise MeasurementError(f"make {' '.join(targets)} failed{where}")
        return result.stdout or ""

    def variable(self, name):
        output = self.make(f"print-{name}")
        found = re.findall(rf"^{name}: (.*)$", output, re.MULTILINE)
        if len(found) != 1 or not found[0].strip():
            raise MeasurementError(f"flow variable {name} not set")
        return found[0].split()

    def build(self):
        for name in RUN_FOLDERS:
            shutil.rmtree(self.folder / name, ignore_errors=True)
        self.make("finish", log=self.folder / "flow.log")
        for name in ("6_final.odb", "6_final.gds"):
            if not (self.results / name).is_file():
                raise MeasurementError(f"{self.results / name}: missing after the flow")

    def openroad(self, name, commands):
        self.timing.mkdir(parents=True, exist_ok=True)
        script = self.timing / f"{name}.tcl"
        log = self.timing / f"{name}.log"
        script.write_text("\n".join(commands + ["exit"]) + "\n")
        with open(log, "w") as stream:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                    cwd=self.timing, stdout=stream, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise MeasurementError(f"openroad {name} failed, see {log}")
        read_session_log(log)
        return log

    def load(self, library):
        commands = [f"read_liberty {library}",
                    f"read_db {self.results / '6_final.odb'}",
                    f"read_sdc {self.root / SDC}",
                    "set_propagated_clock [all_clocks]"]
        spef = self.results / "6_final.spef"
        if spef.is_file():
            commands.append(f"read_spef {spef}")
        return commands

    def time_corner(self, corner):
        libraries = self.variable(f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1:
            raise MeasurementError(f"{corner} corner holds {len(libraries)} libraries, not one")
        check = self.timing / f"check_{corner}.rpt"
        setup = self.timing / f"setup_{corner}.rpt"
        hold = self.timing / f"hold_{corner}.rpt"
        commands = self.load(libraries[0]) + [
            f"check_setup -verbose > {check}",
            f"report_checks -path_delay max -fields {{slew cap}} -digits 4 > {corner}_max.rpt",
            f"report_checks -path_delay min -fields {{slew cap}} -digits 4 > {corner}_min.rpt",
            f"report_worst_slack -max -digits 4 > {setup}",
            f"report_worst_slack -min -digits 4 > {hold}"]
        self.openroad(f"sta_{corner}", commands)
        read_check_setup(check)
        return read_worst_slack(setup), read_worst_slack(hold)

    def leakage(self):
        libraries = Path(self.variable("FAST_LIB_FILES")[0]).parent
        report = self.timing / "power.rpt"
        self.openroad("power", self.load(libraries / LEAKAGE_LIBRARY)
                      + [f"report_power -digits 6 > {report}"])
        return read_leakage(report)

    def antennas(self):
        log = self.openroad("antennas", [f"read_db {self.results / '6_final.odb'}",
                                         "check_antennas -verbose"])
        return read_antenna_count(log)

    def route_violations(self):
        router = read_route_violations(self.logs / "5_2_route.log")
        report = count_drc_report(self.reports / "5_route_drc.rpt")
        if router != report:
            raise MeasurementError(f"router counts {router} violations, its report {report}")
        return router


def measure(root, folder, flow_home):
    run = Run(root, folder, flow_home)
    run.build()

    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = run.time_corner(corner)
    leakage = run.leakage()
    violations = run.route_violations() + run.antennas()

    figures = {
        "setup_slack_ns": worst(setup)[0],
        "hold_slack_ns":  worst(hold)[0],
        "violations":     violations,
        "leakage_nw":     leakage * 1e9,
        "leakage_ua":     leakage / LEAKAGE_VDD * 1e6,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kitrel.flow")
    parser.add_argument("rundir", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or str(RUN_DEFAULT))
    arguments = parser.parse_args(argv)
    root = Path.cwd().resolve()
    folder = Path(arguments.rundir).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", FLOW_HOME))

    def figures():
        if not (root / CONFIG).is_file():
            raise MeasurementError(f"{CONFIG} not found, run from the project root")
        folder.mkdir(parents=True, exist_ok=True)
        return measure(root, folder, flow_home)

    return print_figures("flow", figures)


if __name__ == "__main__":
    sys.exit(main())
