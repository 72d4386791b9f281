"""Figures of the controller's routed netlist and its timing reports"""

import json
import re

BUFFERS = re.compile(r"^sky130_fd_sc_hd__(buf|clkbuf|clkdlybuf\w*|dlygate\w*|dlymetal\w*|dlybuf\w*)_\d+$")
FLOP = re.compile(r"^sky130_fd_sc_hd__(df|ed|sdf)\w*$")
ASYNC_PINS = ("RESET_B", "SET_B")
INSTANCE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def instances(netlist):
    """Cells of a flat gate-level netlist as (cell, name, {pin: net})"""
    body = re.sub(r"//[^\n]*", "", netlist)
    body = re.sub(r"/\*.*?\*/", "", body, flags=re.S)
    module = re.search(r"\bmodule\b.*?;(.*)\bendmodule\b", body, re.S)
    if not module:
        raise ValueError("netlist: no module")
    cells = []
    for cell, name, pins in INSTANCE.findall(module.group(1)):
        if cell in ("input", "output", "inout", "wire", "assign", "reg"):
            continue
        connections = dict(PIN.findall(pins))
        if not connections:
            raise ValueError(f"netlist: instance {name} of {cell} has no named pins")
        cells.append((cell, name, connections))
    if not cells:
        raise ValueError("netlist: no cells")
    return cells


def reset_flops(netlist, port="rst_n"):
    """Flip-flops whose asynchronous set or reset pin the port reaches through buffers alone"""
    cells = instances(netlist)
    nets = {port}
    grown = True
    while grown:
        grown = False
        for cell, _, pins in cells:
            if BUFFERS.match(cell) and pins.get("A") in nets and pins.get("X") not in nets:
                nets.add(pins["X"])
                grown = True
    return sorted(name for cell, name, pins in cells
                  if FLOP.match(cell) and any(pins.get(pin) in nets for pin in ASYNC_PINS))


def route_violations(metrics_text):
    """Detailed-route DRC errors plus antenna-violating nets, from the route step's metrics"""
    metrics = json.loads(metrics_text)
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise ValueError(f"route metrics: no {', '.join(missing)}")
    return sum(int(metrics[key]) for key in keys)


def worst_slacks(report):
    """Setup and hold worst slack in ns from report_worst_slack -max and -min"""
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", report, re.M):
        if kind in found:
            raise ValueError(f"timing report: worst slack {kind} twice")
        found[kind] = float(value)
    if set(found) != {"max", "min"}:
        raise ValueError("timing report: worst slack max and min expected")
    return found["max"], found["min"]


def total_power_uw(report):
    """Total of report_power's Total line, in uW"""
    lines = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", report, re.M)
    if len(lines) != 1:
        raise ValueError(f"power report: {len(lines)} Total lines, one expected")
    return float(lines[0][3]) * 1e6


def deck_constant(deck, name):
    """Value of a `let name = value` line of an ngspice deck"""
    values = re.findall(rf"^let\s+{name}\s*=\s*(\S+)\s*$", deck, re.M)
    if len(values) != 1:
        raise ValueError(f"deck: {len(values)} lines set {name}, one expected")
    return float(values[0])
