"""Bench devices that estimate the forward current of the biased wells (doc/bias.rst, Junction current)."""

import sys

from sorge import ROOT
from sorge.netlist import TopologyError, device_geometry, device_line, junction_geometry, load_topology

INCLUDE = ROOT / "benches" / "wells.inc"
SWEEP_INCLUDE = ROOT / "benches" / "wells_sweep.inc"
# the DC sweep of the junction copies, in V
SWEEP_TOP = 0.9
SWEEP_STEP = 0.005

# stands for the missing side of a one-junction copy, in um2 and um
NO_JUNCTION = 1e-6

# The parasitic NPN of n+ in an isolated p-well has no model in the kit. Its current gain is
# taken as three times that of the kit's vertical PNP at the same corner, the ratio of
# electron to hole mobility in silicon, which errs on the high side for a deeper base.
NPN_TO_PNP_GAIN = 3.0


def biased_junctions(topology):
    """(name, kind, p-side net, n-side net, device, side) of every junction on a well line."""
    lines = topology.get("wells", {}).get("lines")
    if not lines:
        raise TopologyError("topology has no [wells] lines")
    junctions = []
    for device in topology["cell"]["crr_frontend"]["devices"]:
        if device["kind"] not in ("nmos", "pmos") or device["nets"][3] not in lines:
            continue
        drain, _, source, well = device["nets"]
        for side, net in (("s", source), ("d", drain)):
            name = f"{device['role'].lower()}_{side}"
            if device["kind"] == "pmos":
                junctions.append((name, "pnp", net, well, device, side))
            else:
                junctions.append((name, "diode", well, net, device, side))
    if not junctions:
        raise TopologyError("no device has its body on a well line")
    return junctions


def junction_kind(junction):
    """The copy that stands for a junction in the sweep: its device size, side and sense."""
    name, kind, _, _, device, side = junction
    return f"{device['size']}_{side}_{kind}"


def junction_nets(topology):
    """Every net on either side of a biased junction, in a fixed order."""
    return sorted({net for _, _, p_net, n_net, _, _ in biased_junctions(topology) for net in (p_net, n_net)})


def _copy_lines(kit, size, side, kind, name, drive):
    """A copy of a device with one junction biased from drive and a meter in its well alone."""
    geometry = dict(device_geometry(kit, {"kind": kind_of[kind], "role": name}, size),
                    **junction_geometry(kit, size))
    other = "d" if side == "s" else "s"
    geometry[f"a{other}"] = geometry[f"p{other}"] = NO_JUNCTION
    well = f"fwb_{name}"
    if kind == "pnp":
        # the p+ diffusion at the junction's voltage, the other one and the n-well at 0 V, the
        # gate on the tested diffusion. With the junction reversed the other diffusion is the
        # source and the channel conducts (0.81 mA in the copy of M_AI_IP's drain at tt), but
        # the meter is in the well alone, so that current does not pass it
        test, other_pin, gate = drive, "0", drive
        meter = f"vfw_{name} {well} 0 0"
    else:
        # the p-well and the other n+ diffusion at the junction's voltage, the tested one
        # and the gate at 0 V. With the junction reversed the other diffusion sits below the
        # gate and the channel conducts, but the meter is in the well alone
        test, other_pin, gate = "0", drive, "0"
        meter = f"vfw_{name} {drive} {well} 0"
    drain, source = (test, other_pin) if side == "d" else (other_pin, test)
    device = {"role": f"fw_{name}", "kind": kind_of[kind], "nets": [drain, gate, source, well], "geometry": geometry}
    return [meter, device_line(kit, device)]


kind_of = {"pnp": "pmos", "diode": "nmos"}


def _node(net, ports):
    """The bench's name of a block net: ports keep their own name, inner nets go through xdut."""
    if net == "VSS":
        return "0"
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def _port(net):
    return f"n_{net.lower()}"


def _beta_lines(kit):
    return [
        "* the current gain of the kit's vertical PNP at the bench's corner, from one device fed about",
        "* 1 uA through a resistor: at -40 C a fixed 0.6 V gives pA, which gmin across its junctions",
        "* swamps, and a current source left source stepping without a solution",
        "vfw_beta fw_beta_s 0 1.2",
        "rfw_beta fw_beta_s fw_beta_i 400k",
        "vfw_beta_e fw_beta fw_beta_i 0",
        "vfw_beta_c 0 fw_beta_c 0",
        f"xfw_beta fw_beta_c 0 fw_beta {kit['junctions']['nwell_pnp']}",
    ]


def copies_subcircuit(kit, topology):
    """well_copies: a copy of every biased junction's device, driven from the junction's nets,
    which are its ports, and the reference PNP. The dc bench instantiates it as xwells."""
    nets = [net for net in junction_nets(topology) if net != "VSS"]
    lines = ["* the wells' junctions for the dc bench, each as a copy of its device with that junction",
             "* alone biased and a meter in its well alone",
             f".subckt well_copies {' '.join(_port(net) for net in nets)}"]
    for name, kind, p_net, n_net, device, side in biased_junctions(topology):
        size = topology["size"][device["size"]]
        p_node = "0" if p_net == "VSS" else _port(p_net)
        n_node = "0" if n_net == "VSS" else _port(n_net)
        # limited to 0.9 V, so that the operating point's first iterations cannot run away
        lines.append(f"bfw_{name} fwa_{name} 0 v=min({SWEEP_TOP:g}, v({p_node})-v({n_node}))")
        lines += _copy_lines(kit, size, side, kind, name, f"fwa_{name}")
    lines += _beta_lines(kit)
    lines.append(".ends well_copies")
    return "\n".join(lines) + "\n"


def kinds_subcircuit(kit, topology):
    """junction_kinds: one copy of each junction kind on the swept port, and the reference PNP,
    for the transient benches' table."""
    lines = ["* one copy of each junction kind on a swept source, for the transient benches",
             ".subckt junction_kinds sweep"]
    kinds = {}
    for junction in biased_junctions(topology):
        kinds.setdefault(junction_kind(junction), junction)
    for key, (_, kind, _, _, device, side) in kinds.items():
        lines += _copy_lines(kit, topology["size"][device["size"]], side, kind, key, "sweep")
    lines += _beta_lines(kit)
    lines.append(".ends junction_kinds")
    return "\n".join(lines) + "\n"


def render_include(topology):
    """The dc bench's instance of well_copies, on the bench's names of the junctions' nets."""
    ports = topology["cell"]["crr_frontend"]["ports"]
    nets = [net for net in junction_nets(topology) if net != "VSS"]
    return ("* The wells' junction copies of the bench include's well_copies, on the junctions' nets.\n"
            "* Written by python3 -m sorge.wells from designs/crr/topology.toml; do not edit.\n"
            f"xwells {' '.join(_node(net, ports) for net in nets)} well_copies\n")


def render_sweep_include(topology):
    """The transient benches' junction table: the bench include's junction_kinds on a swept
    source, and the control block that the deck includes after its own. It writes the
    junctions' nets from the transient to junction_nets.txt, then sweeps the copies and writes
    their currents and the reference PNP's to junction_table.txt."""
    ports = topology["cell"]["crr_frontend"]["ports"]
    kinds = sweep_kinds(topology)
    lines = [
        "* Junction currents for the transient benches: the bench include's junction_kinds on the",
        "* swept source vfw_sweep, at 0 V during the transient. Written by python3 -m sorge.wells",
        "* from designs/crr/topology.toml; do not edit.",
        "vfw_sweep fw_sweep 0 0",
        "xkinds fw_sweep junction_kinds",
        ".control",
        "wrdata junction_nets.txt " + " ".join(f"v({_node(net, ports)})" for net in junction_nets(topology)),
        "* a DC sweep right after a transient kept a stale state in the reference PNP (180 times",
        "* its current at 27 C); reset clears it",
        "reset",
        f"dc vfw_sweep 0 {SWEEP_TOP:g} {SWEEP_STEP:g}",
        "wrdata junction_table.txt " + " ".join(f"i(v.xkinds.vfw_{key})" for key in kinds)
        + " i(v.xkinds.vfw_beta_e) i(v.xkinds.vfw_beta_c)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def sweep_kinds(topology):
    """The junction kinds of the sweep include, in its order."""
    kinds = []
    for junction in biased_junctions(topology):
        if junction_kind(junction) not in kinds:
            kinds.append(junction_kind(junction))
    return kinds


def main():
    topology = load_topology()
    INCLUDE.write_text(render_include(topology))
    SWEEP_INCLUDE.write_text(render_sweep_include(topology))
    print(f"wrote {INCLUDE} and {SWEEP_INCLUDE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
