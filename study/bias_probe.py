"""Loop gains and the well loop's target, outside signoff, for doc/bias.rst.

"loops" renders the sized topology of the last sorge design with one bias loop broken, solves the operating
point at a point of the corner study with the kit's models and prints the loop's DC gain,
unity-gain frequency and phase margin; a loop whose output stage is off at the point (the
well loop at most points) reports its gain under one. "target" forces V_AIB with a swept
source and prints where the well loop's output crosses 0.2 V beside the sink's V_DSAT.
Run from the project's root: python3 -m study.bias_probe loops|target
"""

import copy
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

from sorge import ROOT
from sorge.kits import load_kit
from sorge.netlist import render, sized_topology

MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
POINTS = {
    "tt": ("tt", 1.20, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ff_hot": ("ff", 1.32, 125),
    "ss_cold_1.32": ("ss", 1.32, -40),
    "ff_hot_1.08": ("ff", 1.08, 125),
    # the well loop regulates, with W mid-range, only at ss, -40 C between about 1.1 and 1.2 V
    "ss_cold_1.16": ("ss", 1.16, -40),
}
XDUT = "xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend"

# loop: the device pins moved onto a new net, the net that receives the test signal and
# the net that drives it back. Each loop is broken at an amplifier input, whose gate loads
# the driving net alike on both sides of the break. The sink's loop also reaches its
# amplifier's other input, through the sink and V_AIB; that path stays closed inside the
# measurement. Broken at NG instead, the driving side would lose the three large gates and
# float with a few fF, and the measurement would mean nothing.
LOOPS = {
    "clamp": ([("M_CL_B", 1, "CLB_IN")], "CLB_IN", "Z_REP"),
    "servo": ([("M_OTA_A", 1, "OTA_IN")], "OTA_IN", "OUT_R"),
    "sink": ([("M_SA_A", 1, "SA_IN")], "SA_IN", "IBIAS"),
    "well": ([("M_WA_B", 1, "WA_IN")], "WA_IN", "VAIB"),
}


def bench_node(topology, net):
    return net.lower() if net in topology["cell"]["crr_frontend"]["ports"] else f"xdut.{net.lower()}"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {MODELS / 'osdi' / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def block_deck(topology, corner, title):
    """The block at one point, with the dc bench's sources, its IBIAS pad diodes and the LO at rest."""
    process, vdd, temp = corner
    return f"""* {title}
.lib {MODELS / "models" / "cornerMOSlv.lib"} mos_{process}
.lib {MODELS / "models" / "cornerRES.lib"} res_typ
.lib {MODELS / "models" / "cornerCAP.lib"} cap_typ
.lib {MODELS / "models" / "cornerDIO.lib"} dio_{process}
.temp {temp}
.param vdd={vdd}
{render(load_kit('ihp-sg13g2'), topology)}
{XDUT}
vdd vdd 0 {{vdd}}
iref 0 ibias 10u
xesd_up vdd ibias 0 diodevdd_2kv
xesd_down vdd ibias 0 diodevss_2kv
rsrcp rfp 0 25
rsrcn rfn 0 25
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0
"""


def _ngspice(folder, name, deck):
    (Path(folder) / ".spiceinit").write_text(spiceinit())
    (Path(folder) / name).write_text(deck)
    subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, check=True)


def closed_loop_nodes(topology, point, folder):
    """The block's node voltages at the point with every loop closed, as .nodeset lines.

    The broken deck is the same circuit at DC, but its matrix differs, and without these
    hints the solver can settle in a second solution with the servo's output on VSS.
    """
    _ngspice(folder, "closed.sp", block_deck(topology, POINTS[point], f"closed loops at {point}")
             + ".control\nop\nprint all > closed.txt\n.endc\n.end\n")
    lines = []
    for line in (Path(folder) / "closed.txt").read_text().splitlines():
        match = re.match(r"\s*(xdut\.\w+)\s*=\s*(\S+)", line)
        if match:
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    return "\n".join(lines) + "\n"


def loop_gain(topology, point, loop):
    """Phase margin of one bias loop, broken at its amplifier's input.

    A 1 GH inductor closes the loop for the operating point and opens it for the AC run, in
    which a 1 F capacitor carries the test signal onto the amplifier's input.
    """
    closed = topology
    topology = copy.deepcopy(topology)
    moves, receiver, driver = LOOPS[loop]
    devices = {device["role"]: device for device in topology["cell"]["crr_frontend"]["devices"]}
    for role, pin, net in moves:
        devices[role]["nets"][pin] = net
    receiver, driver = bench_node(topology, receiver), bench_node(topology, driver)
    deck = block_deck(topology, POINTS[point], f"{loop} loop gain at {point}") + f"""cl1 out_ip 0 0.5p
cl2 out_in 0 0.5p
cl3 out_qp 0 0.5p
cl4 out_qn 0 0.5p
lbreak {driver} {receiver} 1e9
cbreak {receiver} inject 1
vinject inject 0 dc 0 ac 1
.control
op
ac dec 50 100 1g
let t = -v({driver})/v({receiver})
wrdata loop.txt t
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        _ngspice(folder, "loop.sp", closed_loop_nodes(closed, point, folder) + deck)
        rows = [line.split() for line in (Path(folder) / "loop.txt").read_text().splitlines() if line.strip()]
    frequency = numpy.array([float(row[0]) for row in rows])
    gain = numpy.array([complex(float(row[1]), float(row[2])) for row in rows])
    magnitude = numpy.abs(gain)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if magnitude[0] < 1:
        return f"{loop:6} {point:13} loop gain under 1 at 100 Hz ({magnitude[0]:.3g}), its output stage is off"
    crossing = numpy.argmax(magnitude < 1)
    return (f"{loop:6} {point:13} DC gain {magnitude[0]:8.1f}  unity at {frequency[crossing] / 1e6:7.3f} MHz  "
            f"phase margin {180 + phase[crossing]:6.1f} deg")


def well_target(topology, point):
    """V_AIB at which the well loop's output crosses 0.2 V, with V_AIB forced by a swept source."""
    deck = block_deck(topology, POINTS[point], f"well loop target at {point}") + """vforce xdut.vaib 0 0.1
.control
op
print @n.xdut.xm_ai_sink.nsg13_lv_nmos[vdss] > vdsat.txt
dc vforce 0.05 0.4 0.0005
meas dc target when v(xdut.w)=0.2 cross=1
print target > target.txt
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        _ngspice(folder, "target.sp", deck)
        target = float((Path(folder) / "target.txt").read_text().split("=")[1])
        vdsat = float((Path(folder) / "vdsat.txt").read_text().split("=")[1])
    return (f"well   {point:13} target V_AIB {target * 1e3:6.1f} mV  sink V_DSAT {vdsat * 1e3:6.1f} mV  "
            f"target slack {(target - vdsat) * 1e3:6.1f} mV")


def run(job):
    kind, *rest = job
    topology = sized_topology("ihp-sg13g2")
    return loop_gain(topology, *rest) if kind == "loops" else well_target(topology, *rest)


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else "loops"
    if kind == "loops":
        jobs = [("loops", point, loop) for loop in LOOPS for point in POINTS]
    elif kind == "target":
        jobs = [("target", point) for point in POINTS]
    else:
        print("usage: python3 -m study.bias_probe loops|target", file=sys.stderr)
        return 2
    with ProcessPoolExecutor(2) as pool:
        for line in pool.map(run, jobs):
            print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
