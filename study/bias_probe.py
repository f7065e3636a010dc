"""Loop gains of the CRR's bias loops, outside signoff, for doc/bias.rst.

Each run renders designs/crr/topology.toml with one loop broken at its amplifier's input,
solves the operating point at a point of the corner study with the kit's models and prints
the loop's DC gain, unity-gain frequency and phase margin. A loop whose output stage is off
at the point (the well loop at most points) reports its gain under one.
Run from the project's root: python3 -m study.bias_probe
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
from sorge.netlist import load_topology, render

MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
POINTS = {
    "tt": ("tt", 1.20, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ff_hot": ("ff", 1.32, 125),
    "ss_cold_1.32": ("ss", 1.32, -40),
    "ff_hot_1.08": ("ff", 1.08, 125),
}
XDUT = "xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias out_ip out_in out_qp out_qn crr_frontend"

# loop: (amplifier input device, its broken gate net, the node that drove it)
LOOPS = {
    "clamp": ("M_CL_B", "CLB_IN", "xdut.z_rep"),
    "servo": ("M_OTA_A", "OTA_IN", "xdut.out_r"),
    "sink": ("M_SA_A", "SA_IN", "ibias"),
    "well": ("M_WA_B", "WA_IN", "xdut.vaib"),
}


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {MODELS / 'osdi' / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def block_deck(topology, corner, title):
    """The block at one point, with the dc bench's sources and the LO at rest."""
    process, vdd, temp = corner
    return f"""* {title}
.lib {MODELS / "models" / "cornerMOSlv.lib"} mos_{process}
.lib {MODELS / "models" / "cornerRES.lib"} res_typ
.lib {MODELS / "models" / "cornerCAP.lib"} cap_typ
.temp {temp}
.param vdd={vdd}
{render(load_kit('ihp-sg13g2'), topology)}
{XDUT}
vdd vdd 0 {{vdd}}
iref 0 ibias 10u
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
    role, net, node = LOOPS[loop]
    for device in topology["cell"]["crr_frontend"]["devices"]:
        if device["role"] == role:
            device["nets"] = [device["nets"][0], net] + device["nets"][2:]
    deck = block_deck(topology, POINTS[point], f"{loop} loop gain at {point}") + f"""cl1 out_ip 0 0.5p
cl2 out_in 0 0.5p
cl3 out_qp 0 0.5p
cl4 out_qn 0 0.5p
lbreak {node} xdut.{net.lower()} 1e9
cbreak xdut.{net.lower()} inject 1
vinject inject 0 dc 0 ac 1
.control
op
ac dec 50 100 1g
let t = -v({node})/v(xdut.{net.lower()})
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


def run(job):
    return loop_gain(load_topology(ROOT / "designs" / "crr" / "topology.toml"), *job)


def main():
    jobs = [(point, loop) for loop in LOOPS for point in POINTS]
    with ProcessPoolExecutor(2) as pool:
        for line in pool.map(run, jobs):
            print(line, flush=True)


if __name__ == "__main__":
    main()
