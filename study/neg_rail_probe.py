"""Candidates for the LO-driven negative rail, outside signoff and the block.

Each candidate is a SPICE file in study/neg_rail/. "pumps" runs the three pump candidates
alone with a fixed load on their output at two load currents; "rail" runs the whole rail
candidate (pump, series resistor, shunt regulator, cascoded reference and sinks) with V_AIB
and VPB held at the values of the dc bench at each point. Every run is one ngspice thread in
its own folder; a process pool shares the cores. doc/neg_rail.rst holds the results.
Run from the project's root: python3 -m study.neg_rail_probe pumps|rail [workers]
"""

import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from sorge import ROOT
from study.attempt2_probe import MODELS, spiceinit

FOLDER = ROOT / "study" / "neg_rail"
POINTS = {
    "tt": ("tt", 1.20, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ff_hot": ("ff", 1.32, 125),
    "ff_hot_1.08": ("ff", 1.08, 125),
}
# V_AIB and VPB of the dc bench at commit 3aa9881; the (ff, 125 C, 1.08 V) pair is from the
# crossing corner ff_hot_lv_wcs, with worst-case resistors and capacitors
BIAS = {"tt": (0.207, 0.672), "ss_cold": (-0.002, 0.498), "ff_hot": (0.413, 0.878),
        "ff_hot_1.08": (0.164, 0.642)}
PUMPS = ("cross_cells.inc", "inverter_cells.inc", "kick_cells.inc")
LOADS = ("30u", "120u")


def head(point, title):
    process, vdd, temp = POINTS[point]
    return f"""* {title}
.lib {MODELS / "models" / "cornerMOSlv.lib"} mos_{process}
.lib {MODELS / "models" / "cornerRES.lib"} res_typ
.lib {MODELS / "models" / "cornerCAP.lib"} cap_typ
.temp {temp}
.param vdd={vdd} flo=1.3g
.include {ROOT / "benches" / "lo_drivers.inc"}
"""


def run(job):
    """Runs one deck and returns its printed figures."""
    name, deck = job
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(spiceinit())
        (Path(folder) / "probe.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+_(?:mv|ua))\s*=\s*(\S+)", done.stdout, re.M))
    if done.returncode != 0 or not figures:
        return name, f"failed (exit {done.returncode})"
    return name, "  ".join(f"{key} {float(value):8.1f}" for key, value in figures.items())


def pump_jobs():
    load = (FOLDER / "load.sp").read_text()
    for cells in PUMPS:
        for point in ("ss_cold", "ff_hot"):
            for current in LOADS:
                body = (FOLDER / cells).read_text() + load.replace(".param iload=60u", f".param iload={current}")
                yield f"{cells:20} {point:8} {current:5}", head(point, f"pump {cells} at {point}") + body


def rail_jobs():
    cells = (FOLDER / "kick_cells.inc").read_text()
    rail = (FOLDER / "rail.sp").read_text()
    for point, (vaib, vpb) in BIAS.items():
        body = rail.replace("vaib_v=0.2 vpb_v=0.6", f"vaib_v={vaib} vpb_v={vpb}")
        yield f"{point:12}", head(point, f"rail at {point}") + cells + body


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in ("pumps", "rail"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    workers = int(sys.argv[2]) if len(sys.argv) > 2 else 2
    jobs = list(pump_jobs() if sys.argv[1] == "pumps" else rail_jobs())
    failed = False
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for name, line in pool.map(run, jobs):
            print(f"{name}  {line}")
            failed |= line.startswith("failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
