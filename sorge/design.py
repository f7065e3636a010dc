"""sorge design SPEC --kit KIT: sizes, predicted figures, netlist, layout and manifest.

The signal path's sizes are still the hand sizes of attempt 3 in designs/crr/topology.toml,
and the bias copies follow from them by rule. The sizer predicts their figures at every
corner from the gm/ID tables and checks the headroom condition, and the sizes table says
where each size came from. Everything is
written under a temporary name and renamed once the whole set is ready, so a stop
leaves the previous set untouched.
"""

import csv
import hashlib
import io
import json
import time
from pathlib import Path

from sorge.kits import build_dir
from sorge.layout import write_layouts
from sorge.netlist import load_topology, write_netlist
from sorge.sizing import predict as predictor
from sorge.sizing import rules
from sorge.spec import load_spec

FIGURE_ORDER = ("gain_db", "bw_mhz", "peaking_db", "nf_dsb_db", "iip3_dbm", "iip3_lnta_dbm",
                "iip3_swing_dbm", "iip3_room_dbm", "idd_ma", "sat_margin_mv", "headroom_mv",
                "headroom_gate_mv", "headroom_output_mv", "headroom_window_mv", "gate_chain_mv",
                "output_chain_mv", "inverter_window_mv", "gm_eff_ms", "k_x", "k_tia", "k_in_p",
                "k_in_n", "k_z", "tia_loop_gain", "r_on_ohm", "z_in_x_ohm", "z_v", "x_v", "out_v",
                "i_ls_ua", "well_forward_mv", "fault_gain_db")


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def sizes_text(sizes, sources):
    lines = ["# Sizes of the CRR as the netlist takes them. Written by sorge design: the hand",
             "# sizes of attempt 3 from designs/crr/topology.toml, and the bias copies that",
             "# follow from them by the rules of sorge/sizing/rules.py.", ""]
    for name, size in sizes.items():
        lines.append(f"[{name}]")
        for key, value in size.items():
            if key != "why":
                lines.append(f"{key} = {value!r}")
        lines.append(f"source = {sources[name]!r}")
        lines.append("")
    return "\n".join(lines)


def predictions_text(predictions):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", *FIGURE_ORDER])
    for corner, figures in predictions.items():
        writer.writerow([corner, *(f"{figures[name]:.6g}" for name in FIGURE_ORDER)])
    return buffer.getvalue()


def _replace(path, text):
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def design(spec_path, kit, out_dir=None, config_path=None, table_root=None, topology_path=None):
    """Writes the design set of one kit; returns the manifest's path and the predicted
    margin of every row at every corner."""
    spec = load_spec(spec_path)
    hand = load_topology(topology_path)
    sizes, sources = rules.apply(hand["size"])
    topology = dict(hand, size=sizes)
    predictions = predictor.predict(topology, spec, kit, config_path or predictor.default_config(kit),
                                    table_root)
    out_dir = Path(out_dir or build_dir(kit["name"]))
    out_dir.mkdir(parents=True, exist_ok=True)

    sizes_path = out_dir / "sizes.toml"
    _replace(sizes_path, sizes_text(sizes, sources))
    table = out_dir / "predictions.csv"
    _replace(table, predictions_text(predictions))
    netlist = write_netlist(kit, out_dir, topology)
    layouts = write_layouts(kit, out_dir, topology)

    manifest = {
        "spec": str(spec_path),
        "kit": kit["name"],
        "written": time.time(),
        "sha256": {str(path.name): sha256(path) for path in (sizes_path, table, netlist, *layouts)},
    }
    path = out_dir / "manifest.json"
    _replace(path, json.dumps(manifest, indent=2, sort_keys=True) + "\n")
    return path, predictor.margins(predictions, spec)


def advice(spec_path, kit, config_path=None, table_root=None, topology_path=None):
    """The sizer's R_FB for the wanted gain margin, beside the netlist's."""
    spec = load_spec(spec_path)
    hand = load_topology(topology_path)
    sizes, _ = rules.apply(hand["size"])
    topology = dict(hand, size=sizes)
    chosen = predictor.sizer_r_fb(topology, spec, kit, config_path or predictor.default_config(kit), table_root)
    return chosen, sizes["r_fb"]["r_ohm"]
