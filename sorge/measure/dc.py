"""Saturation margins and headroom slack of the CRR stack at the dc bench's operating point.

The dc deck leaves every node voltage in dc_nodes.txt and each stack device's V_DSAT in
dc_vdsat.txt. This script reads both, works out V_DS - V_DSAT for the stack devices listed
in the topology and the three terms of the headroom condition, and prints them as figures.
"""

import os
import re
import sys
from pathlib import Path

from sorge.measure.values import MeasureError, read_values
from sorge.netlist import load_topology

VDSAT_NAME = re.compile(r"^@n\.xdut\.x(\w+)\.\w+\[vdss\]$")
GROUND_NETS = ("VSS", "0")


def read_vdsat(path):
    """V_DSAT by device role, from the deck's @n.xdut.x<role>...[vdss] lines."""
    vdsat = {}
    for name, value in read_values(path).items():
        match = VDSAT_NAME.match(name)
        if match is None:
            raise MeasureError(f"{Path(path).name}: {name} is no V_DSAT probe of the block")
        vdsat[match.group(1).upper()] = value
    return vdsat


def _devices(topology):
    return {device["role"]: device for device in topology["cell"]["crr_frontend"]["devices"]}


def _voltage(nodes, net):
    if net in GROUND_NETS:
        return 0.0
    for key in (f"xdut.{net.lower()}", net.lower()):
        if key in nodes:
            return nodes[key]
    raise MeasureError(f"no voltage for net {net} in dc_nodes.txt")


def _vdsat(vdsat, role):
    if role not in vdsat:
        raise MeasureError(f"no V_DSAT for {role} in dc_vdsat.txt")
    return vdsat[role]


def device_margin(device, nodes, vdsat):
    """V_DS (V_SD for PMOS), V_DSAT and their difference, in volts."""
    drain, _, source, _ = device["nets"]
    vds = _voltage(nodes, drain) - _voltage(nodes, source)
    if device["kind"] == "pmos":
        vds = -vds
    elif device["kind"] != "nmos":
        raise MeasureError(f"{device['role']} is no transistor")
    saturation = _vdsat(vdsat, device["role"])
    return vds, saturation, vds - saturation


def stack_margins(topology, nodes, vdsat):
    """Margin of every stack device, in the order the topology lists them."""
    devices = _devices(topology)
    rows = []
    for role in topology["stack"]["devices"]:
        if role not in devices:
            raise MeasureError(f"stack device {role} is not in crr_frontend")
        rows.append((role, *device_margin(devices[role], nodes, vdsat)))
    return rows


def headroom_terms(topology, nodes, vdsat):
    """Slack of the gate chain, the output chain and the level-shift window, in volts.

    At an operating point the gate chain always sums to VDD, so its slack is how far
    V_AIB can still fall before the replica's sink leaves saturation.
    """
    devices = _devices(topology)
    rule = topology["headroom"]

    sink = devices[rule["gate_sink"]]
    gate = device_margin(sink, nodes, vdsat)[2]

    peak = rule["v_out_peak_mv"] * 1e-3
    guard = rule["output_mv"] * 1e-3
    output = min(device_margin(devices[role], nodes, vdsat)[2] - guard - peak for role in rule["output"])

    windows = []
    for ln_role, lp_role in rule["windows"]:
        ln = devices[ln_role]
        v_gs = _voltage(nodes, ln["nets"][1]) - _voltage(nodes, ln["nets"][2])
        windows.append(v_gs - _vdsat(vdsat, ln_role) - _vdsat(vdsat, lp_role) - rule["window_mv"] * 1e-3)
    return {"gate": gate, "output": output, "window": min(windows)}


def measure(run_dir, topology=None):
    topology = topology or load_topology()
    nodes = read_values(Path(run_dir) / "dc_nodes.txt")
    vdsat = read_vdsat(Path(run_dir) / "dc_vdsat.txt")
    margins = stack_margins(topology, nodes, vdsat)
    terms = headroom_terms(topology, nodes, vdsat)
    return margins, terms


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        margins, terms = measure(run_dir)
    except (MeasureError, KeyError) as error:
        print(f"dc post: {error}", file=sys.stderr)
        return 1

    print("device      V_DS mV  V_DSAT mV  margin mV")
    for role, vds, saturation, margin in margins:
        print(f"{role:<10} {vds * 1e3:8.1f} {saturation * 1e3:10.1f} {margin * 1e3:10.1f}")
    worst = min(margins, key=lambda row: row[3])
    print(f"least margin at {worst[0]}")
    print(f"sat_margin_mv = {worst[3] * 1e3:.2f}")
    for name, slack in terms.items():
        print(f"headroom_{name}_mv = {slack * 1e3:.2f}")
    print(f"headroom_mv = {min(terms.values()) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
