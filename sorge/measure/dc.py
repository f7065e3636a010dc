"""Saturation margins, headroom slack and bias figures at the dc bench's operating point, from
net voltages alone (doc/benches.rst, dc)."""

import os
import re
import sys
from pathlib import Path

from sorge.gmid import build
from sorge.gmid.table import OutsideTable, TableError
from sorge.measure.run import run_corner, run_topology
from sorge.measure.values import MeasureError, read_table_point, read_values
from sorge.sizing.device import grid_length
from sorge.wells import NPN_TO_PNP_GAIN, biased_junctions

GROUND_NETS = ("VSS", "0")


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
        raise MeasureError(f"no V_DSAT for {role}")
    return vdsat[role]


def needed_roles(topology):
    """The devices whose V_DSAT the figures use."""
    roles = list(topology["stack"]["devices"])
    rule = topology["headroom"]
    roles.append(rule["gate_sink"])
    roles += [role for pair in rule["windows"] for role in pair]
    if "bias" in topology:
        roles.append(topology["bias"]["servo_tia"])
    return list(dict.fromkeys(roles))


def table_vdsat(run_dir, topology, nodes):
    """V_DSAT by device role from the gm/ID tables at each device's probed bias. A device
    whose length is off the tables' grid is read at the nearest grid length."""
    kit, corner, temperature = run_corner(run_dir)
    devices = _devices(topology)
    tables = {}
    vdsat = {}
    for role in needed_roles(topology):
        if role not in devices:
            raise MeasureError(f"{role} is not in crr_frontend")
        device = devices[role]
        kind = device["kind"]
        if kind not in ("nmos", "pmos"):
            raise MeasureError(f"{role} is no transistor")
        if kind not in tables:
            try:
                tables[kind] = build.load_table(kit, kind, corner, temperature)
            except TableError as error:
                raise MeasureError(str(error)) from None
        lookup = tables[kind]
        drain, gate, source, body = (_voltage(nodes, net) for net in device["nets"])
        sign = 1.0 if kind == "nmos" else -1.0
        vgs, vds, vsb = sign * (gate - source), sign * (drain - source), sign * (source - body)
        # a device outside the grid's V_DS (deep in triode, or reversed) is read at its edge;
        # its margin still takes the probed V_DS
        axis = lookup.axes["vds"]
        vds = min(max(vds, float(axis[0])), float(axis[-1]))
        length = grid_length(lookup, topology["size"][device["size"]]["l_um"])
        try:
            vdsat[role] = lookup.at("vdsat", length, vds, vsb, vgs)
        except OutsideTable as error:
            raise MeasureError(f"{role}: {error}") from None
    return vdsat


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
    V_AIB can still fall before the replica's sink leaves saturation. The window is the
    room that M_LP and M_LN share, from M_LP's source to M_LN's, less both V_DSAT and the
    window's guard. With M_LN's gate on VDD that room is V_GS,LN; the gate clamp adds to it.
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
        room = _voltage(nodes, devices[lp_role]["nets"][2]) - _voltage(nodes, devices[ln_role]["nets"][2])
        windows.append(room - _vdsat(vdsat, ln_role) - _vdsat(vdsat, lp_role) - rule["window_mv"] * 1e-3)
    return {"gate": gate, "output": output, "window": min(windows)}


def resistor_current(topology, nodes, role):
    """The current through one of the block's resistors, from its nets' voltages and its
    drawn value, in A from its first net to its second."""
    device = _devices(topology).get(role)
    if device is None or device["kind"] not in ("resistor", "resistor_high"):
        raise MeasureError(f"{role} is no resistor of crr_frontend")
    first, second = device["nets"]
    return (_voltage(nodes, first) - _voltage(nodes, second)) / topology["size"][device["size"]]["r_ohm"]


def bias_figures(topology, nodes, vdsat):
    """Figures of the bias circuits, in mA and mV.

    ils_ma is the current of the four I_LS sources drawn from VDD, which counts in the
    supply row, read across their source resistors. servo_margin_mv is the replica output's
    height over the TIA's V_DSAT, which the servo holds near 100 mV. vg_drop_mv is how far
    the clamp pulls M_LN's gate line below VDD.
    """
    rule = topology["bias"]
    vdd = _voltage(nodes, "VDD")
    return {
        "ils_ma": sum(resistor_current(topology, nodes, role) for role in rule["ls_resistors"]) * 1e3,
        "servo_level_mv": _voltage(nodes, rule["servo_output"]) * 1e3,
        "servo_margin_mv": (_voltage(nodes, rule["servo_output"]) - _vdsat(vdsat, rule["servo_tia"])) * 1e3,
        "vg_drop_mv": (vdd - _voltage(nodes, rule["gate_line"])) * 1e3,
    }


def _branch(nodes, name):
    key = f"v.xwells.vfw_{name}#branch"
    if key not in nodes:
        raise MeasureError(f"no junction current {key} in dc_nodes.txt")
    return nodes[key]


def well_figures(topology, nodes):
    """Figures of the well lines, in mV and uA.

    For each line: its voltage, its distance to the rail it is pulled towards and the largest
    forward bias over the junctions on it. well_rail_mv is the least distance to a rail.
    well_fwd_ua is the forward current of every junction on the lines. The bench's device
    copies give each junction's current, which is the base current of a parasitic bipolar;
    a p+ junction's is multiplied by one plus the kit PNP's current gain, an n+ junction's
    by one plus the NPN's estimated gain.
    """
    lines = topology["wells"]["lines"]
    figures = {}
    forward = {line: None for line in lines}
    pnp_ua = npn_ua = 0.0
    for name, kind, p_net, n_net, device, _ in biased_junctions(topology):
        line = device["nets"][3]
        bias = _voltage(nodes, p_net) - _voltage(nodes, n_net)
        forward[line] = bias if forward[line] is None else max(forward[line], bias)
        current = max(_branch(nodes, name), 0.0) * 1e6
        if kind == "pnp":
            pnp_ua += current
        else:
            npn_ua += current
    # the reference PNP's sources give the emitter current out of their positive node
    emitter, collector = -_branch(nodes, "beta_e"), -_branch(nodes, "beta_c")
    if not 0 < collector < emitter:
        raise MeasureError(f"the reference PNP gives no current gain (emitter {emitter:.3g} A, collector {collector:.3g} A)")
    beta = collector / (emitter - collector)

    rails = []
    for line, rail in lines.items():
        level = _voltage(nodes, line)
        distance = abs(level - _voltage(nodes, rail))
        rails.append(distance)
        figures[f"{line.lower()}_mv"] = level * 1e3
        figures[f"{line.lower()}_rail_mv"] = distance * 1e3
        figures[f"{line.lower()}_fwd_mv"] = forward[line] * 1e3
    figures["well_rail_mv"] = min(rails) * 1e3
    figures["pnp_beta"] = beta
    figures["well_fwd_ua"] = pnp_ua * (1 + beta) + npn_ua * (1 + NPN_TO_PNP_GAIN * beta)
    return figures


# how far a net of the block may stand outside the rails at an operating point, in V: a
# forward-biased junction's drop, with room
RAIL_SLACK_V = 1.0


def require_physical(nodes):
    """Refuses an operating point with a net of the block far outside the rails, which ngspice
    can return from its gmin and source stepping without a complaint."""
    vdd = _voltage(nodes, "VDD")
    wild = {name: value for name, value in nodes.items()
            if name.startswith("xdut.") and not -RAIL_SLACK_V <= value <= vdd + RAIL_SLACK_V}
    if wild:
        name, value = max(wild.items(), key=lambda item: abs(item[1]))
        raise MeasureError(f"the operating point is not physical: {len(wild)} nets of the block lie more than "
                           f"{RAIL_SLACK_V:g} V outside the rails, {name} at {value:.4g} V")


def measure(run_dir, topology=None, vdsat=None):
    """The figures of one run; vdsat, by role, stands in for the tables' in tests."""
    topology = topology or run_topology(run_dir)
    nodes = read_values(Path(run_dir) / "dc_nodes.txt")
    require_physical(nodes)
    if vdsat is None:
        vdsat = table_vdsat(run_dir, topology, nodes)
    margins = stack_margins(topology, nodes, vdsat)
    terms = headroom_terms(topology, nodes, vdsat)
    bias = bias_figures(topology, nodes, vdsat)
    bias.update(well_figures(topology, nodes))
    return margins, terms, bias


def write_operating_point(run_dir):
    """dc_nodes.txt, in 'name = number' lines, from the last point of the deck's supply sweep."""
    values = read_table_point(Path(run_dir) / "dc_sweep.txt")
    (Path(run_dir) / "dc_nodes.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        write_operating_point(run_dir)
        margins, terms, bias = measure(run_dir)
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
    for name, value in bias.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
