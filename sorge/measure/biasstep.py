"""Figures of the bias-step bench: overshoot and settling of the bias loops' nets.

Each run of the deck steps the block once from its operating point (IBIAS by +5 % or -5 %,
VDD by +20 mV or -20 mV, chosen by the parameter bstep) and writes the loop nets on a
uniform grid. For every net the post script works out the step, the overshoot and the
ringing and the settling time (sorge/measure/settle.py); a net whose first swing is under
1 mV is listed as not judged. The figure overshoot_pct is the largest overshoot judged,
ringing_pct the largest ringing judged, and the run fails if any net never settles or if no
net moved by 1 mV. The overshoot is the row the issue asks for; the ringing stands beside
it because a fast path sharing a net's move dilutes the overshoot of a ringing loop.
"""

import os
import sys
from pathlib import Path

from sorge.measure.settle import step_response
from sorge.measure.spectrum import read_waveform
from sorge.measure.values import MeasureError, read_values, require

STEPS = {1: "ibias_up", 2: "ibias_down", 3: "vdd_up", 4: "vdd_down"}
LOOP_NETS = ("vaib", "vls", "vg", "nwl", "pwl")
# the mean over this long before the step is the net's initial value, in s
BEFORE = 0.5e-6
HOLD = 4e-6
# a net that moved less than this is not judged for overshoot, in V
FLOOR = 1e-3
# settling to 1 % of the net's largest swing, but never to less than 0.1 mV
SHARE = 0.01
LEAST_BAND = 0.1e-3


def measure(run_dir):
    run_dir = Path(run_dir)
    number, step_time = require(read_values(run_dir / "biasstep_setup.txt"), ["bstep", "tstep"], "biasstep_setup.txt")
    if number not in STEPS:
        raise MeasureError(f"bstep = {number:g} names no step")
    step = STEPS[int(number)]
    time, vectors = read_waveform(run_dir / "biasstep_nodes.txt", LOOP_NETS)
    rows = []
    for net in LOOP_NETS:
        response = step_response(time, vectors[net], step_time, BEFORE, HOLD, FLOOR, SHARE, LEAST_BAND, net)
        rows.append((step, net, response))
    judged = [row for row in rows if row[2]["overshoot_pct"] is not None]
    if not judged:
        raise MeasureError(f"no net swung by {FLOOR * 1e3:g} mV or more on {step}")
    figures = {}
    for _, net, response in judged:
        figures[f"overshoot_{net}_pct"] = response["overshoot_pct"]
        figures[f"ringing_{net}_pct"] = response["ringing_pct"]
    for _, net, response in rows:
        figures[f"settle_{net}_us"] = response["settle"] * 1e6
    worst = max(judged, key=lambda row: row[2]["overshoot_pct"])
    figures["overshoot_pct"] = worst[2]["overshoot_pct"]
    ringing = max(judged, key=lambda row: row[2]["ringing_pct"])
    figures["ringing_pct"] = ringing[2]["ringing_pct"]
    figures["settle_us"] = max(row[2]["settle"] for row in rows) * 1e6
    return figures, rows, worst


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, rows, worst = measure(run_dir)
    except MeasureError as error:
        print(f"biasstep post: {error}", file=sys.stderr)
        return 1
    print("step        net    step mV  swing mV  overshoot %  ringing %  settle us")
    for step, net, response in rows:
        overshoot = response["overshoot_pct"]
        shown = "not judged" if overshoot is None else f"{overshoot:11.1f}"
        ring = "" if overshoot is None else f"{response['ringing_pct']:9.1f}"
        print(f"{step:<11} {net:<5} {response['step'] * 1e3:8.3f}  {response['swing'] * 1e3:8.3f}  {shown:>11}"
              f"  {ring:>9}  {response['settle'] * 1e6:9.2f}")
    print(f"largest overshoot on {worst[0]} at {worst[1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
