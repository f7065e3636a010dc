"""Bench devices that estimate the forward current of the biased wells (doc/bias.rst, Junction current)."""

import sys

from sorge import ROOT
from sorge.kits import load_kit
from sorge.netlist import TopologyError, sized_topology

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


def junction_geometry(kit, size):
    """Source and drain area (um2) and perimeter (um) of a MOS size, as the kit's subcircuit sets them."""
    rule = kit["junctions"]
    z1, z2 = rule["z1_um"], rule["z2_um"]
    fingers = size.get("ng", 1)
    finger = max(size["w_um"] / fingers, rule["wmin_um"])
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (z1 + inner * z2)
        perimeter = 2 * (finger * (inner + 1) + z1 + inner * z2)
        return {"as": area, "ps": perimeter, "ad": area, "pd": perimeter}
    inner = max(0, (fingers - 2) / 2)
    return {
        "as": finger * (2 * z1 + inner * z2),
        "ps": 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2),
        "ad": finger * z2 / 2 * fingers,
        "pd": (finger + z2) * fingers,
    }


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


def _copy_lines(devices, size, side, kind, geometry, name, drive):
    """A copy of a device with one junction biased from drive and a meter in its well."""
    other = "d" if side == "s" else "s"
    areas = (f"a{side}={geometry[f'a{side}']:.4g}p p{side}={geometry[f'p{side}']:.4g}u "
             f"a{other}={NO_JUNCTION}p p{other}={NO_JUNCTION}u")
    shape = f"w={size['w_um']}u l={size['l_um']}u ng={size.get('ng', 1)}"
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
    model = devices["pmos"] if kind == "pnp" else devices["nmos"]
    return [meter, f"xfw_{name} {drain} {gate} {source} {well} {model} {shape} {areas}"]


def _node(net, ports):
    """The bench's name of a block net: ports keep their own name, inner nets go through xdut."""
    if net == "VSS":
        return "0"
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def render_include(kit, topology):
    rule = kit["junctions"]
    devices = kit["devices"]
    lines = [
        "* Forward current of the biased wells: each junction on a well line as a copy of its",
        "* device with that junction alone biased and a meter in its well alone. Written by",
        "* python3 -m sorge.wells from designs/crr/topology.toml; do not edit.",
    ]
    ports = topology["cell"]["crr_frontend"]["ports"]
    for name, kind, p_net, n_net, device, side in biased_junctions(topology):
        size = topology["size"][device["size"]]
        geometry = junction_geometry(kit, size)
        # limited to 0.9 V, so that the operating point's first iterations cannot run away
        lines.append(f"bfw_{name} fwa_{name} 0 v=min({SWEEP_TOP:g}, v({_node(p_net, ports)})-v({_node(n_net, ports)}))")
        lines += _copy_lines(kit["devices"], size, side, kind, geometry, name, f"fwa_{name}")
    lines += [
        "* the current gain of the kit's vertical PNP at the bench's corner, from one device at 0.6 V",
        "vfw_beta_e fw_beta 0 0.6",
        "vfw_beta_c 0 fw_beta_c 0",
        f"xfw_beta fw_beta_c 0 fw_beta {rule['nwell_pnp']}",
    ]
    return "\n".join(lines) + "\n"


def render_sweep_include(kit, topology):
    """Copies of each junction kind on one swept source, and the control block that sweeps them.

    The deck includes this after its own control block, so that its control block runs after
    the deck's transient: it writes the junctions' nets from the transient's current plot to
    junction_nets.txt, then sweeps the copies and writes their currents and the reference
    PNP's to junction_table.txt.
    """
    rule = kit["junctions"]
    ports = topology["cell"]["crr_frontend"]["ports"]
    lines = [
        "* Junction currents for the transient benches: one copy of each junction kind on the",
        "* swept source vfw_sweep, at 0 V during the transient. Written by python3 -m sorge.wells",
        "* from designs/crr/topology.toml; do not edit.",
        "vfw_sweep fw_sweep 0 0",
    ]
    kinds = {}
    for junction in biased_junctions(topology):
        kinds.setdefault(junction_kind(junction), junction)
    for key, (_, kind, _, _, device, side) in kinds.items():
        size = topology["size"][device["size"]]
        lines += _copy_lines(kit["devices"], size, side, kind, junction_geometry(kit, size), key, "fw_sweep")
    lines += [
        "vfw_beta_e fw_beta 0 0.6",
        "vfw_beta_c 0 fw_beta_c 0",
        f"xfw_beta fw_beta_c 0 fw_beta {rule['nwell_pnp']}",
        ".control",
        "wrdata junction_nets.txt " + " ".join(f"v({_node(net, ports)})" for net in junction_nets(topology)),
        "* a DC sweep right after a transient kept a stale state in the reference PNP (180 times",
        "* its current at 27 C); reset clears it",
        "reset",
        f"dc vfw_sweep 0 {SWEEP_TOP:g} {SWEEP_STEP:g}",
        "wrdata junction_table.txt " + " ".join(f"i(vfw_{key})" for key in kinds)
        + " i(vfw_beta_e) i(vfw_beta_c)",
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
    kit = load_kit("ihp-sg13g2")
    topology = sized_topology(kit["name"])
    INCLUDE.write_text(render_include(kit, topology))
    SWEEP_INCLUDE.write_text(render_sweep_include(kit, topology))
    print(f"wrote {INCLUDE} and {SWEEP_INCLUDE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
