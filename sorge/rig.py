"""The bench include: the specification's bench parameters and the kit's bench subcircuits."""

from pathlib import Path

from sorge import wells
from sorge.kits import build_dir
from sorge.netlist import templates

# every parameter of the include, in its order
PARAMETERS = ("flo", "frf", "frf2", "rsrc", "cload", "ibias_a", "ptone_dbm", "pgrid_dbm", "tsettle", "opsweep")


def parameters(spec, topology):
    """The specification's signal, the time the design's LO-driven bias takes to settle, and
    whether the dc and start-up benches take their operating point from a supply sweep."""
    signal = spec["signal"]
    return {
        "flo": signal["lo_hz"],
        "frf": signal["rf_hz"][0],
        "frf2": signal["rf_hz"][1],
        "rsrc": signal["source_ohm"],
        "cload": signal["load_pf"] * 1e-12,
        "ibias_a": signal["ibias_ua"] * 1e-6,
        "ptone_dbm": signal["tone_dbm"],
        "pgrid_dbm": signal["grid_tone_dbm"],
        "tsettle": topology["benches"]["settle_ns"] * 1e-9,
        "opsweep": topology["benches"]["op_sweep"],
    }


def render(spec, kit, topology):
    """The include for a sized topology, whose junction copies it holds."""
    template = templates().get_template("bench.inc.j2")
    return template.render(kit=kit, spec_path=spec["path"], parameters=parameters(spec, topology),
                           device_template=f"kit_{kit['name']}.j2",
                           wells=wells.copies_subcircuit(kit, topology) + "\n" + wells.kinds_subcircuit(kit, topology))


def write(spec, kit, topology, out_dir=None):
    out_dir = Path(out_dir or build_dir(kit["name"]))
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "bench.inc"
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(render(spec, kit, topology))
    temporary.replace(path)
    return path
