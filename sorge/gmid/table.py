"""A gm/ID table on disk: its format, its checks and its lookup.

A table is a NumPy .npz file holding the four axes of the grid (channel length, V_SB,
V_DS and V_GS), one array per quantity over that grid and a JSON header with the key.
Every value is a magnitude, so a PMOS table reads like an NMOS one, and V_SB < 0 is
forward body bias for both. A lookup takes one of the table's lengths and interpolates
V_SB, V_DS and V_GS with cubic Lagrange polynomials (on the logarithm where all the
points it uses are positive). It never extrapolates.
"""

import json
import zipfile
from pathlib import Path

import numpy as np

from sorge.gmid.families import QUANTITIES
from sorge.gmid.sweep import AXES

FORMAT = 2
BOLTZMANN = 1.380649e-23


class TableError(Exception):
    pass


class OutsideTable(LookupError):
    pass


def derived(gm, vgs_step):
    """g_m3 = d^2 g_m / dV_GS^2 along the gate axis, and an estimate of its error.

    The second difference over one step is compared with the one over two steps; its
    truncation error is a third of their difference (Richardson). The two points at each
    end take the value of their inner neighbour.
    """
    gm3 = np.empty_like(gm)
    coarse = np.empty_like(gm)
    gm3[..., 1:-1] = (gm[..., 2:] - 2 * gm[..., 1:-1] + gm[..., :-2]) / vgs_step ** 2
    coarse[..., 2:-2] = (gm[..., 4:] - 2 * gm[..., 2:-2] + gm[..., :-4]) / (2 * vgs_step) ** 2
    gm3[..., 0] = gm3[..., 1]
    gm3[..., -1] = gm3[..., -2]
    for index in (0, 1):
        coarse[..., index] = coarse[..., 2]
        coarse[..., -1 - index] = coarse[..., -3]
    error = np.abs(gm3 - coarse) / 3
    return gm3, error


def write(path, axes, values, meta):
    path = Path(path)
    arrays = {name: np.asarray(axes[name], dtype=float) for name in AXES}
    arrays.update({name: np.asarray(values[name], dtype=float) for name in QUANTITIES})
    arrays["sid_gap"] = ~np.isfinite(arrays["sid"])
    arrays["meta"] = np.array(json.dumps(dict(meta, format=FORMAT), sort_keys=True))
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)


def check(arrays, path):
    """Refuses a table whose points are missing, not finite or whose I_D does not rise.

    The one exception is the drain noise at the points listed in sid_gap, where the
    model's own noise expression failed (BSIM4's returns a negative density in deep
    triode with forward body bias at the cold fast corner). Those must be NaN, and a
    lookup that needs one of them is refused.
    """
    shape = tuple(len(arrays[name]) for name in AXES)
    gap = arrays["sid_gap"]
    if gap.shape != shape or gap.dtype != bool:
        raise TableError(f"{path}: sid_gap is not a boolean array over the grid")
    for name in QUANTITIES:
        if arrays[name].shape != shape:
            raise TableError(f"{path}: {name} has shape {arrays[name].shape}, the grid {shape}")
        bad = ~np.isfinite(arrays[name])
        if name == "sid":
            if not bad[gap].all():
                raise TableError(f"{path}: sid has a value at a point listed as a gap")
            bad &= ~gap
        if bad.any():
            where = tuple(int(index[0]) for index in np.nonzero(bad))
            raise TableError(f"{path}: {name} is not finite at grid index {where}")
    for name in AXES:
        if len(arrays[name]) > 1 and not np.all(np.diff(arrays[name]) > 0):
            raise TableError(f"{path}: axis {name} is not rising")
    falling = np.diff(arrays["id"], axis=3) <= 0
    if falling.any():
        where = tuple(int(index[0]) for index in np.nonzero(falling))
        raise TableError(f"{path}: I_D does not rise with V_GS at grid index {where}")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    try:
        with np.load(path, allow_pickle=False) as archive:
            names = set(archive.files)
            missing = [name for name in (*AXES, *QUANTITIES, "sid_gap", "meta") if name not in names]
            if missing:
                raise TableError(f"{path}: no {', '.join(missing)}")
            arrays = {name: archive[name] for name in (*AXES, *QUANTITIES, "sid_gap")}
            meta = json.loads(str(archive["meta"]))
    except TableError:
        raise
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: unreadable table ({error})") from error
    if meta.get("format") != FORMAT:
        raise TableError(f"{path}: format {meta.get('format')!r}, expected {FORMAT}")
    return arrays, meta


def load(path, grid=None, key=None):
    """Reads and checks a table. With grid or key given, a table that differs is refused."""
    arrays, meta = _read(path)
    if grid is not None:
        for name, axis in grid.axes().items():
            if arrays[name].shape != axis.shape or not np.allclose(arrays[name], axis, rtol=0, atol=1e-9):
                raise TableError(f"{path}: the {name} grid differs from the sweep definition")
    if key is not None and meta.get("key") != key:
        raise TableError(f"{path}: stale key {str(meta.get('key'))[:12]}, expected {key[:12]}")
    check(arrays, path)
    return Table(arrays, meta, path)


def _weights(axis, value, name, order=4):
    """Indices and Lagrange weights of the `order` grid points around value (cubic for four)."""
    low, high = axis[0], axis[-1]
    span = max(abs(high - low), 1e-12)
    if value < low - 1e-9 * span or value > high + 1e-9 * span:
        raise OutsideTable(f"{name} = {value:g} is outside the table's {low:g} to {high:g}")
    count = len(axis)
    order = min(order, count)
    nearest = int(np.searchsorted(axis, value))
    start = min(max(nearest - order // 2, 0), count - order)
    indices = np.arange(start, start + order)
    nodes = axis[indices]
    weights = np.ones(order)
    for i in range(order):
        for j in range(order):
            if i != j:
                weights[i] *= (value - nodes[j]) / (nodes[i] - nodes[j])
    return indices, weights


def _interpolate(block, weights):
    """Tensor-product interpolation of a block, on the logarithm where every value is positive."""
    if np.all(block > 0):
        return float(np.exp(_contract(np.log(block), weights)))
    return float(_contract(block, weights))


def _contract(block, weights):
    for axis_weights in weights:
        block = np.tensordot(axis_weights, block, axes=(0, 0))
    return block


class Table:
    def __init__(self, arrays, meta, path=None):
        self.arrays = arrays
        self.meta = meta
        self.path = path
        self.axes = {name: arrays[name] for name in AXES}

    def length_index(self, l_um):
        """Lengths are design choices, so a lookup takes one of the table's own."""
        lengths = self.axes["lengths_um"]
        match = np.nonzero(np.abs(lengths - l_um) <= 1e-9 * max(l_um, 1.0))[0]
        if len(match) != 1:
            raise OutsideTable(f"L = {l_um:g} um is not one of the table's lengths "
                               f"({', '.join(f'{value:g}' for value in lengths)})")
        return int(match[0])

    def _data(self, quantity):
        if quantity not in QUANTITIES:
            raise KeyError(f"no quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        return self.arrays[quantity]

    def at(self, quantity, l_um, vds, vsb, vgs, order=4):
        data = self._data(quantity)[self.length_index(l_um)]
        bodies, body_weights = _weights(self.axes["vsb"], vsb, "V_SB", order)
        drains, drain_weights = _weights(self.axes["vds"], vds, "V_DS", order)
        gates, gate_weights = _weights(self.axes["vgs"], vgs, "V_GS", order)
        block = data[np.ix_(bodies, drains, gates)]
        if not np.all(np.isfinite(block)):
            raise OutsideTable(f"{quantity} at L = {l_um:g} um, V_DS = {vds:g} V, V_SB = {vsb:g} V, "
                               f"V_GS = {vgs:g} V needs a point where the model gave no value")
        return _interpolate(block, (body_weights, drain_weights, gate_weights))

    def error(self, quantity, l_um, vds, vsb, vgs):
        """The stated error of a lookup: how far the cubic interpolation lies from the
        quadratic one through three of the same points. It is zero on the grid and, where
        the quantity is smooth, larger than the cubic's own error."""
        return abs(self.at(quantity, l_um, vds, vsb, vgs) - self.at(quantity, l_um, vds, vsb, vgs, order=3))

    def vgs_for_current(self, current, l_um, vds, vsb):
        """The V_GS at which the table's device carries `current`, by bisection on the
        same interpolation as at(): log I_D contracted over V_SB and V_DS first."""
        data = self._data("id")[self.length_index(l_um)]
        bodies, body_weights = _weights(self.axes["vsb"], vsb, "V_SB")
        drains, drain_weights = _weights(self.axes["vds"], vds, "V_DS")
        block = data[np.ix_(bodies, drains)]
        if not np.all(block > 0):
            raise OutsideTable(f"I_D is not positive near V_DS = {vds:g} V, V_SB = {vsb:g} V")
        column = _contract(np.log(block), (body_weights, drain_weights))
        gates = self.axes["vgs"]
        target = np.log(current)
        if not column[0] <= target <= column[-1]:
            raise OutsideTable(f"I_D = {current:.3g} A lies outside the gate sweep at L = {l_um:g} um, "
                               f"V_DS = {vds:g} V, V_SB = {vsb:g} V")
        above = int(np.searchsorted(column, target))
        low, high = float(gates[max(above - 1, 0)]), float(gates[min(above, len(gates) - 1)])
        for _ in range(40):
            middle = 0.5 * (low + high)
            indices, weights = _weights(gates, middle, "V_GS")
            if weights @ column[indices] < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def vgs_for_gmid(self, gmid, l_um, vds, vsb):
        """The V_GS at which g_m/I_D equals gmid.

        Where the curve crosses the value more than once (the SKY130 PMOS has a hump in
        weak inversion) the crossing at the highest V_GS is taken, the one with the most
        current per width.
        """
        vgs = self.axes["vgs"]
        ratio = lambda gate: self.at("gm", l_um, vds, vsb, gate) / self.at("id", l_um, vds, vsb, gate)
        samples = np.array([ratio(gate) for gate in vgs])
        reached = np.nonzero(samples >= gmid)[0]
        if len(reached) == 0:
            raise OutsideTable(f"gm/ID = {gmid:g} is above the device's greatest {samples.max():.3g} 1/V")
        last = int(reached[-1])
        if last == len(vgs) - 1:
            raise OutsideTable(f"gm/ID = {gmid:g} is below {samples[-1]:.3g} 1/V at the top of the gate sweep")
        low, high = vgs[last], vgs[last + 1]
        for _ in range(50):
            middle = 0.5 * (low + high)
            if ratio(middle) >= gmid:
                low = middle
            else:
                high = middle
        return float(0.5 * (low + high))

    def noise_factor(self, l_um, vds, vsb, vgs):
        """gamma = S_id / (4 k T g_m), at the table's temperature."""
        kelvin = self.meta["temperature"] + 273.15
        return self.at("sid", l_um, vds, vsb, vgs) / (4 * BOLTZMANN * kelvin * self.at("gm", l_um, vds, vsb, vgs))

    def at_gmid(self, quantity, gmid, l_um, vds, vsb):
        return self.at(quantity, l_um, vds, vsb, self.vgs_for_gmid(gmid, l_um, vds, vsb))
