# ------------------------------------------------------------------------------
# meshdrop.py  ---  rail drops and unit currents of an extracted cell
# ------------------------------------------------------------------------------

import argparse
import fnmatch
import os
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass

from kitrel import MeasurementError

INSTANCE    = "xdut"
NODE_SUFFIX = re.compile(r"\.[tn]\d+$")
PRINTED     = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
PER_LINE    = 8
UNIT        = 10e-6


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float


@dataclass
class Result:
    units: int
    size: tuple
    source_drop: float
    source_unit: str
    source_least: float
    gate_drop: float
    gate_unit: str
    nets: dict
    mean: float
    spread: float
    spread_net: str


def net_of(node):
    """Net of an extresist node name (VSS.t12 and VSS.n5 are both on VSS)."""
    return NODE_SUFFIX.sub("", node)


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(text, cell):
    """Ports and MOS devices of one subcircuit of a flat extracted netlist."""
    ports = None
    devices = []
    resistors = 0
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            break
        if keyword[0] == "r":
            resistors += 1
        if keyword[0] not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or "fet" not in nodes[4]:
            continue
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        try:
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise MeasurementError(f"device {words[0]} has no plain w and l") from None
        devices.append(Device(words[0], *nodes[:4], nodes[4], width, length))
    if ports is None:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise MeasurementError(f"subcircuit {cell} holds no MOS device")
    if not resistors:
        raise MeasurementError(f"subcircuit {cell} holds no resistor, so it was not extracted "
                               "with resistance")
    return ports, devices


def unit_devices(devices, gate_net):
    """Devices gated by the bias net at the most common size among them."""
    gated = [device for device in devices if net_of(device.gate) == gate_net]
    if not gated:
        raise MeasurementError(f"no device has its gate on {gate_net}")
    size, _ = Counter((device.width, device.length) for device in gated).most_common(1)[0]
    return [device for device in gated if (device.width, device.length) == size]


def drain_groups(units, source_net):
    """Units of each drain net, leaving out spares whose drain is on the source net."""
    groups = defaultdict(list)
    for device in units:
        net = net_of(device.drain)
        if net != source_net:
            groups[net].append(device)
    if not groups:
        raise MeasurementError("every unit has its drain on the source net")
    return dict(sorted(groups.items(), key=lambda item: natural(item[0])))


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def port_value(port, fixed, default):
    """Voltage of the first pattern in fixed that matches the port.

    Patterns that match no port are ignored, so one list serves every cell.
    """
    for pattern, value in fixed.items():
        if fnmatch.fnmatchcase(port, pattern):
            return value
    return default


def voltage(node):
    return f"v({INSTANCE}.{node})".lower()


def current(device):
    return f"@m.{INSTANCE}.{device.name}.m{device.model}[id]".lower()


def write_deck(netlist_text, netlist_path, cell, library, corner, source_net,
               gate_net, bias, drain, fixed):
    ports, devices = read_cell(netlist_text, cell)
    units = unit_devices(devices, gate_net)
    for net in (source_net, gate_net):
        if net not in ports:
            raise MeasurementError(f"{net} is no port of {cell}")

    lines = [
        f"* {cell} extracted with resistance, DC operating point",
        f".lib {library} {corner}",
        f".include {os.path.abspath(netlist_path)}",
        "",
        f"{INSTANCE} {' '.join(ports)} {cell}",
        "",
    ]
    for port in ports:
        if port == source_net:
            value = 0.0
        elif port == gate_net:
            value = bias
        else:
            value = port_value(port, fixed, drain)
        lines.append(f"v_{port.lower():<10} {port:<10} 0  {value:g}")

    probes = [f"v({source_net})".lower(), f"v({gate_net})".lower()]
    for device in units:
        probes += [voltage(device.source), voltage(device.gate), current(device)]
    # KLU takes the operating point of the mesh in seconds, where the default
    # solver needs about a minute
    lines += ["", ".options klu", ".control", "set num_threads=1", "op"]
    for first in range(0, len(probes), PER_LINE):
        lines.append("print " + " ".join(probes[first:first + PER_LINE]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def read_printed(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"unreadable value in: {line.strip()}") from None
    return values


def measure(netlist_text, cell, log_text, source_net, gate_net, unit=UNIT):
    _, devices = read_cell(netlist_text, cell)
    units = unit_devices(devices, gate_net)
    groups = drain_groups(units, source_net)
    values = read_printed(log_text)

    def value(name):
        if name not in values:
            raise MeasurementError(f"the simulation printed no {name}")
        return values[name]

    source_pin = value(f"v({source_net})".lower())
    gate_pin = value(f"v({gate_net})".lower())
    source_drops = {device.name: value(voltage(device.source)) - source_pin for device in units}
    gate_drops = {device.name: gate_pin - value(voltage(device.gate)) for device in units}
    source_unit = max(source_drops, key=lambda name: abs(source_drops[name]))
    carrying = [device.name for members in groups.values() for device in members]
    source_least = min(source_drops[name] for name in carrying)
    gate_unit = max(gate_drops, key=lambda name: abs(gate_drops[name]))

    nets = {}
    for net, members in groups.items():
        total = sum(value(current(device)) for device in members)
        nets[net] = (len(members), total)
    per_unit = {net: total / count for net, (count, total) in nets.items()}
    mean = sum(per_unit.values()) / len(per_unit)
    # a starved bench gives tiny currents whose spread means nothing
    if not 0.5 * unit < mean < 1.5 * unit:
        raise MeasurementError(f"units carry {1e6 * mean:.4g} uA on average against "
                               f"{1e6 * unit:g} uA, so the bench does not bias them")
    spread_net = max(per_unit, key=lambda net: abs(per_unit[net] - mean))

    return Result(
        units=len(units),
        size=(units[0].width, units[0].length),
        source_drop=source_drops[source_unit],
        source_unit=source_unit,
        source_least=source_least,
        gate_drop=gate_drops[gate_unit],
        gate_unit=gate_unit,
        nets=nets,
        mean=mean,
        spread=100 * (per_unit[spread_net] - mean) / mean,
        spread_net=spread_net,
    )


def report(result, cell, source_net, gate_net, budget):
    width, length = result.size
    lines = [
        f"Cell              {cell}",
        f"Units             {result.units} (w {width:g} l {length:g}), {len(result.nets)} drain nets",
        f"Source drop       {1e3 * result.source_drop:.4f} mV worst on {source_net} ({result.source_unit}), "
        f"least {1e3 * result.source_least:.4f} mV",
        f"Source spread     {1e3 * (result.source_drop - result.source_least):.4f} mV "
        "between units that carry current",
        f"Gate drop         {1e3 * result.gate_drop:.4f} mV worst on {gate_net} ({result.gate_unit})",
        f"Current spread    {result.spread:+.4f} % worst ({result.spread_net}), "
        f"mean {1e6 * result.mean:.4f} uA a unit",
        f"Drop budget       {1e3 * budget:.3f} mV",
        "",
        "Net        units   current uA   per unit uA   deviation %",
    ]
    for net, (count, total) in result.nets.items():
        deviation = 100 * (total / count - result.mean) / result.mean
        lines.append(f"{net:<10} {count:5d}   {1e6 * total:10.4f}   {1e6 * total / count:11.5f}"
                     f"   {deviation:+11.4f}")
    over = [name for name, drop in ((source_net, result.source_drop), (gate_net, result.gate_drop))
            if abs(drop) > budget]
    lines.append("")
    if over:
        lines.append(f"OVER BUDGET: {', '.join(over)} drop above {1e3 * budget:.3f} mV")
    else:
        lines.append("Both drops within budget")
    return "\n".join(lines) + "\n", not over


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="rail drops of a cell extracted with resistance")
    parser.add_argument("--source", default="VSS", help="source rail port")
    parser.add_argument("--gate", default="VBN", help="bias port on the unit gates")
    commands = parser.add_subparsers(dest="command", required=True)

    deck = commands.add_parser("deck", help="write the operating-point deck")
    deck.add_argument("netlist")
    deck.add_argument("cell")
    deck.add_argument("output")
    deck.add_argument("--library", required=True)
    deck.add_argument("--corner", default="tt")
    deck.add_argument("--bias", type=float, required=True, help="gate bias in V")
    deck.add_argument("--drain", type=float, default=1.0, help="every other port in V")
    deck.add_argument("--port", action="append", default=[], metavar="NAME=V",
                      help="ports matching NAME (a glob) at their own voltage")

    check = commands.add_parser("measure", help="read the simulation log")
    check.add_argument("netlist")
    check.add_argument("cell")
    check.add_argument("log")
    check.add_argument("output")
    check.add_argument("--budget", type=float, default=0.1e-3, help="drop budget in V")
    check.add_argument("--unit", type=float, default=UNIT, help="unit current in A")

    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            netlist = handle.read()
        if args.command == "deck":
            fixed = {}
            for item in args.port:
                name, _, value = item.partition("=")
                fixed[name] = float(value)
            text = write_deck(netlist, args.netlist, args.cell, args.library, args.corner,
                              args.source, args.gate, args.bias, args.drain, fixed)
            with open(args.output, "w") as handle:
                handle.write(text)
            return 0

        with open(args.log) as handle:
            log = handle.read()
        result = measure(netlist, args.cell, log, args.source, args.gate, args.unit)
        text, within = report(result, args.cell, args.source, args.gate, args.budget)
    except (OSError, ValueError) as error:
        print(f"meshdrop: {error}", file=sys.stderr)
        return 2
    with open(args.output, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
