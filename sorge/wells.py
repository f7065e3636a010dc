"""Bench devices that estimate the forward current of the biased wells.

Every MOS device whose body sits on a well line has a source and a drain junction that the
well bias can forward-bias. For each one the dc bench holds a kit device of the same
junction area at the same voltage, through an ideal behavioural source: the vertical
PNP for a p+ diffusion in an n-well, whose emitter current includes the collector current
that the MOS model leaves out, and the n+ to p-well diode for an NMOS, whose bipolar part
the post script adds. The include is generated from the topology, so it follows the sizes.
"""

import sys

from sorge import ROOT
from sorge.kits import load_kit
from sorge.netlist import TopologyError, load_topology

INCLUDE = ROOT / "benches" / "wells.inc"

# pnpMPA's default collector area and perimeter per emitter area and perimeter
PNP_COLLECTOR_AREA = 13.33 / 2.0
PNP_COLLECTOR_PERIMETER = 14.64 / 6.0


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


def _node(net, ports):
    """The bench's name of a block net: ports keep their own name, inner nets go through xdut."""
    if net == "VSS":
        return "0"
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def render_include(kit, topology):
    rule = kit["junctions"]
    lines = [
        "* Forward current of the biased wells, estimated with the kit's own devices at each",
        "* junction's voltage. Written by python3 -m sorge.wells from designs/crr/topology.toml;",
        "* do not edit.",
    ]
    ports = topology["cell"]["crr_frontend"]["ports"]
    for name, kind, p_net, n_net, device, side in biased_junctions(topology):
        geometry = junction_geometry(kit, topology["size"][device["size"]])
        area, perimeter = geometry[f"a{side}"], geometry[f"p{side}"]
        # limited to 0.9 V, so that the operating point's first iterations cannot run away
        lines.append(f"bfw_{name} fwa_{name} 0 v=min(0.9, v({_node(p_net, ports)})-v({_node(n_net, ports)}))")
        lines.append(f"vfw_{name} fwa_{name} fwb_{name} 0")
        if kind == "pnp":
            lines.append(
                f"xfw_{name} 0 0 fwb_{name} {rule['nwell_pnp']} a={area:.4g}p p={perimeter:.4g}u "
                f"ac={area * PNP_COLLECTOR_AREA:.4g}p pc={perimeter * PNP_COLLECTOR_PERIMETER:.4g}u")
        else:
            # dantenna takes l and w, with area l w and perimeter 2 (l + w)
            half = perimeter / 4
            width = half - (half * half - area) ** 0.5
            lines.append(f"xfw_{name} fwb_{name} 0 {rule['pwell_diode']} l={area / width:.4g}u w={width:.4g}u")
    lines += [
        "* the PNP's current gain at the bench's corner, from one device at 0.6 V",
        "vfw_beta_e fw_beta 0 0.6",
        "vfw_beta_c 0 fw_beta_c 0",
        f"xfw_beta fw_beta_c 0 fw_beta {rule['nwell_pnp']}",
    ]
    return "\n".join(lines) + "\n"


def main():
    kit = load_kit("ihp-sg13g2")
    INCLUDE.write_text(render_include(kit, load_topology()))
    print(f"wrote {INCLUDE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
