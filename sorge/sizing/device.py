"""One sized transistor at a corner, read from the gm/ID tables.

The tables hold a 10 um single-finger device, and every current, conductance,
capacitance and noise density scales with W. A device whose length is off the tables'
grid is read at the nearest grid length with its width scaled to keep W/L, which keeps
its inversion level and so its V_GS and V_DSAT close.
"""

from dataclasses import dataclass, field

import numpy as np

from sorge.gmid.table import OutsideTable

SCALED = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdb", "sid", "gm3")


class SizingError(Exception):
    pass


@dataclass
class Point:
    """A device's figures at one bias; currents and the like for the whole device."""

    vgs: float
    vds: float
    vsb: float
    values: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.values[name]


def drain_share(junctions, ng):
    """Drain junction area per width of a device of ng fingers over that of the tables'
    single finger, by the kit subcircuit's default diffusion lengths (z1 for an outer
    diffusion, z2 for an inner one). The sidewall is taken to scale the same way."""
    if not junctions or ng <= 1:
        return 1.0
    z1, z2 = junctions["z1_um"], junctions["z2_um"]
    per_width = z2 / 2 if ng % 2 == 0 else (z1 + (ng - 1) / 2 * z2) / ng
    return per_width / z1


def grid_length(table, l_um):
    lengths = table.axes["lengths_um"]
    return float(lengths[int(np.argmin(np.abs(lengths - l_um)))])


def scale(table, w_um):
    return w_um / table.meta["width_um"]


def point_at_vgs(table, w_um, l_um, vgs, vds, vsb, ng=1, junctions=None):
    length = grid_length(table, l_um)
    factor = scale(table, w_um * length / l_um)
    values = {}
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdb", "vth", "vdsat", "sid", "gm3"):
        value = table.at(name, length, vds, vsb, vgs)
        values[name] = value * factor if name in SCALED else value
    values["cdb"] *= drain_share(junctions, ng)
    return Point(vgs, vds, vsb, values)


def current_at_vgs(table, w_um, l_um, vgs, vds, vsb):
    """I_D alone, where a mirror needs no other figure."""
    length = grid_length(table, l_um)
    return table.at("id", length, vds, vsb, vgs) * scale(table, w_um * length / l_um)


def vgs_at_current(table, w_um, l_um, current, vds, vsb, role="device"):
    length = grid_length(table, l_um)
    try:
        return table.vgs_for_current(current / scale(table, w_um * length / l_um), length, vds, vsb)
    except OutsideTable as error:
        raise SizingError(f"{role} at W = {w_um:g} um, L = {length:g} um: {error}") from None


def point_at_current(table, w_um, l_um, current, vds, vsb, role="device", ng=1, junctions=None):
    """The bias of a device carrying `current` at V_DS and V_SB."""
    vgs = vgs_at_current(table, w_um, l_um, current, vds, vsb, role)
    return point_at_vgs(table, w_um, l_um, vgs, vds, vsb, ng, junctions)


def clamp_vds(table, vds):
    axis = table.axes["vds"]
    return float(min(max(vds, axis[0]), axis[-1]))
