"""Operating-point probes of attempt 2 outside signoff, for doc/operating_point.rst.

Each probe renders a variant of designs/crr/topology.toml, runs one ngspice operating
point with the kit's models at a point of the corner study and prints the stack's margins
and headroom slacks. "ideal" replaces the servo, the gate clamp and the replica's sink by
ideal sources to find their targets; the window candidates hold the clamp off and change
M_LN instead; "loops" breaks the clamp's and the servo's loops for their phase margins.
Run from the project's root: python3 -m study.attempt2_probe ideal|window|loops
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
from sorge.measure.dc import headroom_terms, stack_margins
from sorge.netlist import load_topology, render

MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
POINTS = {
    "tt": ("tt", 1.20, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ff_hot": ("ff", 1.32, 125),
    "ss_cold_1.32": ("ss", 1.32, -40),
    "ff_hot_1.08": ("ff", 1.08, 125),
}
# where the clamp just starts to pull, for its loop's phase margin near the edge
EDGE_POINTS = {"tt_1.14": ("tt", 1.14, 27), "tt_1.26": ("tt", 1.26, 27), "ss_cold_1.20": ("ss", 1.20, -40)}
XDUT = "xdut vdd 0 rfp rfn lo0 lo90 lo180 lo270 ibias vneg out_ip out_in out_qp out_qn crr_frontend"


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
vneg vneg 0 -0.2
rsrcp rfp 0 25
rsrcn rfn 0 25
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0
"""


def operating_point(topology, point, extra):
    devices = {d["role"]: d for d in topology["cell"]["crr_frontend"]["devices"]}
    roles = topology["stack"]["devices"] + [topology["headroom"]["gate_sink"]]
    model = {"nmos": "nsg13_lv_nmos", "pmos": "nsg13_lv_pmos"}
    probes = [f"@n.xdut.x{role.lower()}.{model[devices[role]['kind']]}[vdss]" for role in roles]
    deck = block_deck(topology, POINTS[point], f"attempt 2 probe at {point}") + f"""{extra}
.control
op
print -i(vdd) > idd.txt
print all > nodes.txt
""" + "".join(f"print {probe} >> vdsat.txt\n" for probe in probes) + ".endc\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(spiceinit())
        (Path(folder) / "probe.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, check=True)
        values = {}
        for name in ("idd.txt", "nodes.txt", "vdsat.txt"):
            for line in (Path(folder) / name).read_text().splitlines():
                match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    vdsat = {role: values[probe] for role, probe in zip(roles, probes)}
    margins = stack_margins(topology, values, vdsat)
    terms = headroom_terms(topology, values, vdsat)
    worst = min(margins, key=lambda row: row[3])
    return (f"{point:13} idd {values['-i(vdd)'] * 1e3:.3f} mA  sat {worst[3] * 1e3:6.1f} mV ({worst[0]})  "
            f"gate {terms['gate'] * 1e3:6.1f}  output {terms['output'] * 1e3:6.1f}  window {terms['window'] * 1e3:6.1f}")


def ideal(topology, point):
    """The three mechanisms as ideal sources, at the targets of the plan's prototype."""
    topology = copy.deepcopy(topology)
    vdd = POINTS[point][1]
    targets = {"tt": 0.25, "ss_cold": 0.225, "ff_hot": 0.284, "ss_cold_1.32": 0.225, "ff_hot_1.08": 0.28}
    # the kit-device mechanisms held off or taken out
    kept = []
    for device in topology["cell"]["crr_frontend"]["devices"]:
        role = device["role"]
        if role.startswith("R_D_") and role != "R_D_REP":
            continue
        if role == "M_CL_PULL":
            device["nets"] = ["VG", "VSS", "VSS", "VSS"]
        if role == "M_AI_SINK":
            device["nets"] = ["VAIB", "VNEG", "VNEG", "VNEG"]
        if role in ("M_LS_IP", "M_LS_IN", "M_LS_QP", "M_LS_QN"):
            device["nets"] = [device["nets"][0], "VDD", device["nets"][2], "VDD"]
        kept.append(device)
    topology["cell"]["crr_frontend"]["devices"] = kept
    lines = [
        # ideal clamp: the replica's Z held at or under VDD - 0.55 V
        f"bgate xdut.vg 0 v=min({vdd}, {vdd} - 30*(v(xdut.z_rep) - {vdd - 0.55}))",
        # ideal sink of the AI-gate replica
        "isink xdut.vaib 0 10u",
        # ideal I_LS servo on the outputs' common mode, frozen by a 1 s filter
        "bcm cmraw 0 v=(v(out_ip)+v(out_in)+v(out_qp)+v(out_qn))/4",
        "rcm cmraw cmf 1meg",
        "ccm cmf 0 1",
    ]
    lines += [f"bls_{o} vdd xdut.in_{o} i=0.02*(v(cmf)-{targets[point]})" for o in ("ip", "in", "qp", "qn")]
    return operating_point(topology, point, "\n".join(lines))


def window(topology, point, candidate):
    """A window candidate, with the clamp held off so that VG stays on VDD."""
    topology = copy.deepcopy(topology)
    for device in topology["cell"]["crr_frontend"]["devices"]:
        if device["role"] == "M_CL_PULL":
            device["nets"] = ["VG", "VSS", "VSS", "VSS"]
        if candidate == "body_on_vss" and device["role"] in ("M_LN_P", "M_LN_N", "M_LN_REP"):
            device["nets"] = device["nets"][:3] + ["VSS"]
    if candidate == "longer":
        topology["size"]["m_ln"].update({"l_um": 0.26, "w_um": 576, "ng": 72})
        topology["size"]["m_ln_replica"].update({"l_um": 0.26, "w_um": 5.76})
    return operating_point(topology, point, "")


def run(job):
    kind, candidate, point = job
    topology = load_topology(ROOT / "designs" / "crr" / "topology.toml")
    if kind == "loops":
        return loop_gain(topology, point, candidate)
    if kind == "ideal":
        return f"ideal       {ideal(topology, point)}"
    if candidate == "clamp":
        return f"{candidate:11} {operating_point(topology, point, '')}"
    return f"{candidate:11} {window(topology, point, candidate)}"


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else "window"
    if kind == "ideal":
        jobs = [("ideal", "", point) for point in POINTS]
    elif kind == "loops":
        jobs = [("loops", loop, point) for loop in ("clamp", "servo") for point in {**POINTS, **EDGE_POINTS}]
    else:
        jobs = [("window", candidate, point) for candidate in ("clamp", "none", "body_on_vss", "longer")
                for point in ("tt", "ss_cold", "ff_hot", "ff_hot_1.08")]
    with ProcessPoolExecutor(2) as pool:
        for line in pool.map(run, jobs):
            print(line, flush=True)



def loop_gain(topology, point, loop):
    """Phase margin of the clamp or the servo, the loop broken at its amplifier's input.

    A 1 GH inductor closes the loop for the operating point and opens it for the AC run, in
    which a 1 F capacitor carries the test signal onto the amplifier's input.
    """
    topology = copy.deepcopy(topology)
    role, net, node = {"clamp": ("M_CL_B", "CLB_IN", "z_rep"), "servo": ("M_OTA_A", "OTA_IN", "out_r")}[loop]
    for device in topology["cell"]["crr_frontend"]["devices"]:
        if device["role"] == role:
            device["nets"] = [device["nets"][0], net] + device["nets"][2:]
    deck = block_deck(topology, {**POINTS, **EDGE_POINTS}[point], f"{loop} loop gain at {point}") + f"""cl1 out_ip 0 0.5p
cl2 out_in 0 0.5p
cl3 out_qp 0 0.5p
cl4 out_qn 0 0.5p
lbreak xdut.{node} xdut.{net.lower()} 1e9
cbreak xdut.{net.lower()} inject 1
vinject inject 0 dc 0 ac 1
.control
op
print v(xdut.vg) > op.txt
ac dec 50 100 1g
let t = -v(xdut.{node})/v(xdut.{net.lower()})
wrdata loop.txt t
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(spiceinit())
        (Path(folder) / "loop.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, check=True)
        rows = [line.split() for line in (Path(folder) / "loop.txt").read_text().splitlines() if line.strip()]
        drop = float((Path(folder) / "op.txt").read_text().split("=")[1])
    frequency = numpy.array([float(row[0]) for row in rows])
    gain = numpy.array([complex(float(row[1]), float(row[2])) for row in rows])
    magnitude = numpy.abs(gain)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if magnitude[0] < 1:
        return f"{loop:6} {point:13} loop gain under 1 at 100 Hz ({magnitude[0]:.3g}), VG {drop:.3f} V"
    crossing = numpy.argmax(magnitude < 1)
    return (f"{loop:6} {point:13} DC gain {magnitude[0]:8.1f}  unity at {frequency[crossing] / 1e6:7.3f} MHz  "
            f"phase margin {180 + phase[crossing]:6.1f} deg  VG {drop:.3f} V")


if __name__ == "__main__":
    main()
