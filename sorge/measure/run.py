"""What a bench run's deck says of itself: the kit, process corner and temperature."""

import re
from pathlib import Path

from sorge.kits import known_kits, load_kit
from sorge.measure.values import MeasureError
from sorge.netlist import sized_topology


def _sections(kit, text):
    """The MOS corners whose model section the deck loads: a .lib of the kit's section file,
    or the include of the section's own file where signoff writes the section out."""
    spec = kit["tables"]
    marker = kit.get("models", {}).get("corner_file")
    suffix = f"(?:{re.escape(spec['mismatch_suffix'])})?" if "mismatch_suffix" in spec else ""
    found = []
    for corner, section in spec["sections"].items():
        library = re.escape(Path(spec["section_file"]).name)
        if re.search(rf"^\.lib\s+\S*{library}\s+{re.escape(section)}{suffix}\s*$", text, re.M | re.I):
            found.append(corner)
        elif marker and re.search(rf"^\.include\s+\S*/{re.escape(marker.format(section=section))}\s*$", text, re.M | re.I):
            found.append(corner)
    return found


def run_corner(run_dir):
    """The kit, process corner and temperature of the run's deck (run.sp)."""
    path = Path(run_dir) / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    text = path.read_text(errors="replace")
    temperatures = re.findall(r"^\.temp\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(temperatures) != 1:
        raise MeasureError(f"{path} sets the temperature {len(temperatures)} times, where once is expected")
    try:
        temperature = float(temperatures[0])
    except ValueError:
        raise MeasureError(f"{path}: .temp {temperatures[0]} is no number") from None
    found = []
    for name in known_kits():
        kit = load_kit(name)
        found += [(kit, corner) for corner in _sections(kit, text)]
    if len(found) != 1:
        raise MeasureError(f"{path} names {len(found)} MOS corner sections of a known kit, where one is expected")
    kit, corner = found[0]
    return kit, corner, temperature


def run_topology(run_dir):
    """The sized topology of the last sorge design for the run's kit."""
    kit, _, _ = run_corner(run_dir)
    return sized_topology(kit["name"])
