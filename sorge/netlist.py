"""Writes the block's SPICE netlist from the kit-neutral topology and the Jinja2 templates.

The topology names each device by role, kind and nets. Resistor lengths and MIM sides
are worked out here from the kit's fitted resistor and capacitor figures, and the kit's
template turns each kind into the kit's device line.
"""

import copy
import math
import tomllib
from pathlib import Path

import jinja2

from sorge import ROOT
from sorge.kits import build_dir, known_kits

DESIGN_DIR = ROOT / "designs" / "crr"
KINDS = {"nmos": 4, "pmos": 4, "resistor": 2, "resistor_high": 2, "mim": 2}


class TopologyError(Exception):
    pass


SIZE_FIELDS = {"nmos": ("w_um", "l_um"), "pmos": ("w_um", "l_um"), "resistor": ("r_ohm",),
               "resistor_high": ("r_ohm",), "mim": ("c_pf",)}


# what the sizer needs of each choice
GM_ID_FIELDS = ("gm_id", "l_um", "finger_um")
CHOICE_FIELDS = {
    "m_lp": GM_ID_FIELDS, "m_ln": GM_ID_FIELDS, "m_ai": GM_ID_FIELDS, "m_tia": GM_ID_FIELDS,
    "m_shift": ("l_um", "finger_um"),
    "m_switch": ("l_um", "finger_um"),
    "r_fb": ("start_ohm", "step_ohm", "lowest_ohm", "highest_ohm"),
    "c_fb": ("pole_mhz", "step_pf"),
}


def _positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def for_kit(topology, kit_name):
    """The topology as one kit sees it: inside a [choice], [size] or [mechanism] entry, or in
    [benches], a table named after a kit sets the fields on that kit, and is dropped on the
    others; a device with a kits list is drawn on those kits alone."""
    kits = set(known_kits())
    if kit_name not in kits:
        raise TopologyError(f"unknown kit {kit_name!r}")
    view = copy.deepcopy(topology)
    for cell in view.get("cell", {}).values():
        if isinstance(cell, dict) and isinstance(cell.get("devices"), list):
            cell["devices"] = [device for device in cell["devices"] if kit_name in device.get("kits", [kit_name])]
    entries = [entry for section in ("choice", "size", "mechanism") for entry in view.get(section, {}).values()]
    for entry in entries + [view.get("benches", {})]:
        if not isinstance(entry, dict):
            continue
        own = entry.get(kit_name, {})
        for name in [name for name in entry if name in kits]:
            del entry[name]
        entry.update(own)
    return view


def load_topology(path=None, choices=False, kit=None):
    """The topology file, checked, as the kit sees it where one is named; with choices, it
    must also hold the sizer's [choice] entries."""
    path = Path(path or DESIGN_DIR / "topology.toml")
    try:
        with open(path, "rb") as handle:
            topology = tomllib.load(handle)
    except FileNotFoundError:
        raise TopologyError(f"{path}: no such topology file") from None
    except tomllib.TOMLDecodeError as error:
        raise TopologyError(f"{path}: garbled topology file ({error})") from None
    try:
        if kit is not None:
            topology = for_kit(topology, kit)
        _check_topology(topology)
        if choices and "choice" not in topology:
            raise TopologyError("no [choice] entries for the sizer")
    except TopologyError as error:
        raise TopologyError(f"{path}: {error}") from None
    return topology


def _check_choices(choices):
    if not isinstance(choices, dict):
        raise TopologyError("[choice] is not a table")
    for name, fields in CHOICE_FIELDS.items():
        choice = choices.get(name)
        if not isinstance(choice, dict):
            raise TopologyError(f"choice.{name} is missing")
        for field in fields:
            if not _positive(choice.get(field)):
                raise TopologyError(f"choice.{name}.{field} is missing or not a positive number")
    for name in ("m_shift", "m_switch"):
        fingers = choices[name].get("fingers")
        whole = isinstance(fingers, list) and len(fingers) == 2 and all(
            isinstance(count, int) and not isinstance(count, bool) for count in fingers)
        if not whole or not 1 <= fingers[0] <= fingers[1]:
            raise TopologyError(f"choice.{name}.fingers must be [least, most] whole counts from 1")
    feedback = choices["r_fb"]
    if not feedback["lowest_ohm"] <= feedback["start_ohm"] <= feedback["highest_ohm"]:
        raise TopologyError("choice.r_fb.start_ohm must lie from lowest_ohm to highest_ohm")


def _check_topology(topology):
    sizes = topology.get("size", {})
    cells = topology.get("cell", {})
    if not isinstance(sizes, dict) or not isinstance(cells, dict) or not cells:
        raise TopologyError("no [cell] tables")
    choices = topology.get("choice", {})
    if "choice" in topology:
        _check_choices(choices)
    for cell_name, cell in cells.items():
        roles = set()
        for device in cell.get("devices", []):
            role = device.get("role", "?")
            if role in roles:
                raise TopologyError(f"{cell_name}: role {role} appears twice")
            roles.add(role)
            kind = device.get("kind")
            if kind not in KINDS:
                raise TopologyError(f"{cell_name}: {role} has unknown kind {kind!r}")
            if len(device.get("nets", [])) != KINDS[kind]:
                raise TopologyError(f"{cell_name}: {role} needs {KINDS[kind]} nets")
            if device.get("size") in choices:
                continue
            if device.get("size") not in sizes:
                raise TopologyError(f"{cell_name}: {role} has unknown size {device.get('size')!r}")
            size = sizes[device["size"]]
            for field in SIZE_FIELDS[kind]:
                value = size.get(field) if isinstance(size, dict) else None
                if not _positive(value):
                    raise TopologyError(f"size.{device['size']}.{field} is missing or not a positive number")
        for instance in cell.get("instances", []):
            child = cells.get(instance["cell"])
            if child is None:
                raise TopologyError(f"{cell_name}: instance of unknown cell {instance['cell']}")
            if len(instance["nets"]) != len(child["ports"]):
                raise TopologyError(f"{cell_name}: {instance['role']} has the wrong net count")


def load_sizes(path):
    """The sizes that sorge design wrote, without their sources."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle)
    except FileNotFoundError:
        raise TopologyError(f"{path}: no sizes; sorge design writes them") from None
    except tomllib.TOMLDecodeError as error:
        raise TopologyError(f"{path}: garbled sizes file ({error})") from None
    return {name: {key: value for key, value in entry.items() if key != "source"} for name, entry in entries.items()}


def sized_topology(kit_name, sizes_path=None, topology_path=None):
    """The topology with the sizes of the kit's last sorge design, each device's checked."""
    topology = load_topology(topology_path, kit=kit_name)
    path = Path(sizes_path or build_dir(kit_name) / "sizes.toml")
    sizes = load_sizes(path)
    for cell_name, cell in topology["cell"].items():
        for device in cell.get("devices", []):
            size = sizes.get(device["size"])
            for field in SIZE_FIELDS[device["kind"]]:
                if not _positive((size or {}).get(field)):
                    raise TopologyError(f"{path}: {device['size']}.{field} of {cell_name}'s {device['role']} "
                                        f"is missing or not a positive number")
    return dict(topology, size=sizes)


def _snap(value_um, grid_um):
    return round(round(value_um / grid_um) * grid_um, 4)


def resistor_geometry(kit, kind, r_ohm):
    """Length of a resistor of the kit's fixed width for a target resistance."""
    table = kit["resistors"][kind]
    length = (r_ohm - table["end_ohm"]) / table["ohm_per_um"]
    if length <= 0:
        raise TopologyError(f"{r_ohm} ohm is below the end resistance of {table['device']}")
    return {"w_um": table["w_um"], "l_um": _snap(length, kit["rules"]["grid"])}


def mim_geometry(kit, c_pf):
    """Side of a square MIM capacitor for a target capacitance."""
    area = kit["mim"]["area_ff_um2"]
    perimeter = kit["mim"]["perimeter_ff_um"]
    c_ff = c_pf * 1000.0
    side = (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * c_ff)) / (2 * area)
    side = _snap(side, kit["rules"]["grid"])
    return {"w_um": side, "l_um": side}


def junction_geometry(kit, size):
    """Source and drain area (um2) and perimeter (um) of a MOS size, as the kit's subcircuit
    sets them by default (form "sg13") or as its schematics write them (form "strips", every
    diffusion strip z1 long)."""
    rule = kit["junctions"]
    z1, z2 = rule["z1_um"], rule["z2_um"]
    fingers = size.get("ng", 1)
    finger = max(size["w_um"] / fingers, rule["wmin_um"])
    if rule.get("form", "sg13") == "strips":
        drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
        return {"as": sources * finger * z1, "ps": 2 * sources * (finger + z1),
                "ad": drains * finger * z1, "pd": 2 * drains * (finger + z1)}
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


def device_geometry(kit, device, size):
    kind = device["kind"]
    if kind in ("nmos", "pmos"):
        limits = kit["devices"]
        fingers = size.get("ng", 1)
        if size["l_um"] < limits["min_l_um"] - 1e-9 or size["w_um"] / fingers < limits["min_w_um"] - 1e-9:
            raise TopologyError(f"{device['role']}: W = {size['w_um']:g} um in {fingers} fingers, L = {size['l_um']:g} um "
                                f"is under {kit['name']}'s least L {limits['min_l_um']:g} um or finger "
                                f"{limits['min_w_um']:g} um")
        geometry = {"w_um": size["w_um"], "l_um": size["l_um"], "ng": fingers}
        # a kit whose MOS models take no default junctions gets them written on each device
        if kit.get("junctions", {}).get("form") == "strips":
            geometry.update(junction_geometry(kit, size))
        return geometry
    if kind in ("resistor", "resistor_high"):
        return resistor_geometry(kit, kind, size["r_ohm"])
    return mim_geometry(kit, size["c_pf"])


def device_line(kit, device):
    """One device's line in the kit's form; device holds role, kind, nets and geometry."""
    module = templates().get_template(f"kit_{kit['name']}.j2").module
    return str(module.device(device)).strip()


def templates():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(DESIGN_DIR / "templates"),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def render(kit, topology=None):
    topology = topology or sized_topology(kit["name"])
    cells = []
    for name, cell in topology["cell"].items():
        devices = []
        for device in cell.get("devices", []):
            size = topology["size"][device["size"]]
            devices.append({**device, "geometry": device_geometry(kit, device, size)})
        cells.append({"name": name, "ports": cell["ports"], "devices": devices,
                      "instances": cell.get("instances", [])})

    # children before parents, so that every subcircuit is defined before its use
    order = {name: index for index, name in enumerate(topology["cell"])}
    cells.sort(key=lambda cell: (bool(cell["instances"]), order[cell["name"]]))

    template = templates().get_template("block.spice.j2")
    return template.render(kit=kit, cells=cells, device_template=f"kit_{kit['name']}.j2")


def write_netlist(kit, out_dir=None, topology=None):
    out_dir = Path(out_dir or build_dir(kit["name"]))
    text = render(kit, topology)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "crr_frontend.spice"
    temporary = path.with_suffix(".spice.tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path
