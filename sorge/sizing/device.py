"""One sized transistor at a corner, read from the gm/ID tables.

The tables hold a 10 um single-finger device, and every current, conductance,
capacitance and noise density scales with W. A device whose length is off the tables'
grid is read at the nearest grid length with its width scaled to keep W/L, which keeps
its inversion level and so its V_GS and V_DSAT close.
"""

from dataclasses import dataclass, field

import numpy as np

from sorge.gmid.table import OutsideTable

SCALED = ("id", "gm", "gds", "gmb", "cgg", "cgd", "sid", "gm3")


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


def grid_length(table, l_um):
    lengths = table.axes["lengths_um"]
    return float(lengths[int(np.argmin(np.abs(lengths - l_um)))])


def scale(table, w_um):
    return w_um / table.meta["width_um"]


def point_at_vgs(table, w_um, l_um, vgs, vds, vsb):
    length = grid_length(table, l_um)
    factor = scale(table, w_um * length / l_um)
    values = {}
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgd", "vth", "vdsat", "sid", "gm3"):
        value = table.at(name, length, vds, vsb, vgs)
        values[name] = value * factor if name in SCALED else value
    return Point(vgs, vds, vsb, values)


def point_at_current(table, w_um, l_um, current, vds, vsb, role="device"):
    """The bias of a device carrying `current` at V_DS and V_SB."""
    length = grid_length(table, l_um)
    try:
        vgs = table.vgs_for_current(current / scale(table, w_um * length / l_um), length, vds, vsb)
    except OutsideTable as error:
        raise SizingError(f"{role} at W = {w_um:g} um, L = {length:g} um: {error}") from None
    return point_at_vgs(table, w_um, l_um, vgs, vds, vsb)


def clamp_vds(table, vds):
    axis = table.axes["vds"]
    return float(min(max(vds, axis[0]), axis[-1]))
