"""Figures of the start-up bench: settled supply current, junction current and settling (doc/benches.rst)."""

import os
import sys
from pathlib import Path

import numpy as np

from sorge.measure.settle import settling_time
from sorge.measure.spectrum import WaveformError, read_columns, read_waveform
from sorge.measure.values import MeasureError, read_values, require
from sorge.measure.run import run_topology
from sorge.wells import NPN_TO_PNP_GAIN, SWEEP_TOP, biased_junctions, junction_kind, junction_nets, sweep_kinds

VECTORS = ("idd_ma", "vaib", "vls", "vg", "nwl", "pwl", "ibias", "vdd")
LOOP_NETS = ("vaib", "vls", "vg", "nwl", "pwl")
# a net has settled within 1 % of its final value, or 1 mV for a net near 0 V
SHARE = 0.01
LEAST_BAND = 1e-3
# every net must stay in its band for this long before the end of the run, in s
HOLD = 4e-6
# the settled current is the mean over this long at the end, in s
CURRENT_WINDOW = 1e-6


def junction_table(path, kinds):
    """Sweep voltage, each kind's current and the reference PNP's gain, from the DC sweep."""
    data = read_columns(path, 2 * (len(kinds) + 2))
    voltage = data[:, 0]
    if np.any(np.diff(voltage) <= 0) or voltage[0] > 0 or voltage[-1] < SWEEP_TOP * 0.999:
        raise WaveformError(f"{Path(path).name}: the sweep does not rise from 0 to {SWEEP_TOP:g} V")
    currents = {kind: data[:, 2 * index + 1] for index, kind in enumerate(kinds)}
    emitter, collector = -data[0, -3], -data[0, -1]
    if not 0 < collector < emitter:
        raise MeasureError(f"the reference PNP gives no current gain (emitter {emitter:.3g} A, collector {collector:.3g} A)")
    return voltage, currents, collector / (emitter - collector)


def forward_current(topology, time, nets, voltage, currents, beta):
    """The wells' forward current in uA at every instant, with the parasitic bipolars' share."""
    total = np.zeros_like(time)
    for junction in biased_junctions(topology):
        _, kind, p_net, n_net, _, _ = junction
        bias = nets[p_net] - nets[n_net]
        if np.max(bias) > SWEEP_TOP:
            raise MeasureError(f"{junction[0]} is forward-biased by {np.max(bias):.3f} V, beyond the table's {SWEEP_TOP:g} V")
        current = np.where(bias > 0, np.interp(np.maximum(bias, 0), voltage, currents[junction_kind(junction)]), 0.0)
        gain = 1 + beta if kind == "pnp" else 1 + NPN_TO_PNP_GAIN * beta
        total += np.maximum(current, 0.0) * gain
    return total * 1e6


def measure(run_dir, topology=None):
    run_dir = Path(run_dir)
    topology = topology or run_topology(run_dir)
    setup = read_values(run_dir / "startup_setup.txt")
    (ramp,) = require(setup, ["tramp"], "startup_setup.txt")
    operating_point = read_values(run_dir / "startup_op.txt")
    idd_op, ibias_op, *nets_op = require(operating_point, ["idd_op_ma", "ibias_op_ua"] + [f"{net}_op" for net in LOOP_NETS],
                                         "startup_op.txt")
    if not np.all(np.isfinite([idd_op, ibias_op] + nets_op)):
        raise MeasureError("startup_op.txt holds a value that is not a number")
    if idd_op <= 0:
        raise MeasureError(f"the operating point draws {idd_op:g} mA")
    time, vectors = read_waveform(run_dir / "startup_nodes.txt", VECTORS)
    if time[-1] <= ramp + 2 * HOLD:
        raise MeasureError(f"the run ends at {time[-1]:g} s, too soon after the {ramp:g} s ramp")

    figures = {}
    settled = time >= time[-1] - CURRENT_WINDOW
    idd_end = float(vectors["idd_ma"][settled].mean())
    figures["idd_end_ma"] = idd_end
    figures["idd_op_ma"] = idd_op
    figures["ibias_op_ua"] = ibias_op
    figures["idd_error_pct"] = 100.0 * abs(idd_end - idd_op) / idd_op
    net_names = junction_nets(topology)
    net_time, net_values = read_waveform(run_dir / "junction_nets.txt", net_names)
    if not np.array_equal(net_time, time):
        raise WaveformError("junction_nets.txt and startup_nodes.txt are on different time grids")
    voltage, currents, beta = junction_table(run_dir / "junction_table.txt", sweep_kinds(topology))
    forward = forward_current(topology, time, net_values, voltage, currents, beta)
    figures["fwd_ua"] = float(forward[time >= ramp].max())
    figures["pnp_beta"] = beta
    figures["pin_over_vdd_mv"] = float(np.max(vectors["ibias"] - vectors["vdd"])) * 1e3
    times = {}
    off = {}
    for net, value_op in zip(LOOP_NETS, nets_op):
        values = vectors[net]
        final = float(values[settled].mean())
        off[net] = abs(final - value_op) * 1e3
        figures[f"state_{net}_mv"] = off[net]
        times[net] = settling_time(time, values, ramp, max(SHARE * abs(final), LEAST_BAND), HOLD, net)
        figures[f"settle_{net}_us"] = times[net] * 1e6
    worst = max(times, key=times.get)
    figures["settle_us"] = times[worst] * 1e6
    figures["state_mv"] = max(off.values())
    return figures, worst


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, worst = measure(run_dir)
    except MeasureError as error:
        print(f"startup post: {error}", file=sys.stderr)
        return 1
    print(f"last net to settle: {worst}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
