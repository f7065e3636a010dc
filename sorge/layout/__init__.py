"""Layouts drawn by SORGE's own generators from the topology file."""

from pathlib import Path

import gdstk

from sorge.kits import build_dir
from sorge.layout.mixer import draw_mixer
from sorge.netlist import sized_topology


# the kits whose rule names the generators know
DRAWN_KITS = ("ihp-sg13g2",)


def write_layouts(kit, out_dir=None, topology=None):
    """Writes the GDS of every drawn cell and returns their paths; none for a kit that the
    generators do not draw yet."""
    if kit["name"] not in DRAWN_KITS:
        return []
    topology = topology or sized_topology(kit["name"])
    out_dir = Path(out_dir or build_dir(kit["name"]))
    out_dir.mkdir(parents=True, exist_ok=True)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw_mixer(kit, library, topology)
    path = out_dir / f"{cell.name}.gds"
    temporary = path.with_suffix(".gds.tmp")
    library.write_gds(temporary)
    temporary.replace(path)
    return [path]
