"""The sizer on the sky130A tables with the SG13G2 choices moved to SKY130's lengths and
least widths and a wider range for the follower: the sizes it chooses and its predictions at the locked corners, for two well
ranges. A model-only first look at the gate chain on SKY130, before its kit file, its
mechanism and its benches exist. Needs make tables first."""

import copy
import sys

from sorge import ROOT
from sorge.kits import load_kit
from sorge.netlist import load_topology
from sorge.sizing import predict
from sorge.sizing.device import SizingError
from sorge.spec import load_spec

CONFIG = ROOT / "signoff" / "crr_sky130.limits.toml"
# the SG13G2 choices' lengths, moved to the nearest length of the sky130A tables
LENGTHS = {0.13: 0.15, 0.3: 0.35, 0.52: 0.5}
LEAST_L_UM = 0.15
LEAST_FINGER_UM = 0.42
# SKY130's weaker devices want a wider follower than SG13G2's range of 30 fingers allows
SHIFT_FINGERS = [1, 80]
FIGURES = ("gain_db", "nf_dsb_db", "iip3_dbm", "idd_ma", "sat_margin_mv", "headroom_mv",
           "headroom_gate_mv", "gate_chain_mv", "well_forward_mv")


def moved_topology():
    topology = copy.deepcopy(load_topology(choices=True))
    for choice in topology["choice"].values():
        if "l_um" in choice:
            choice["l_um"] = LENGTHS.get(choice["l_um"], choice["l_um"])
    topology["choice"]["m_shift"]["fingers"] = SHIFT_FINGERS
    for size in topology["size"].values():
        if "l_um" in size:
            size["l_um"] = max(size["l_um"], LEAST_L_UM)
        if "w_um" in size:
            size["w_um"] = max(size["w_um"], LEAST_FINGER_UM * size.get("ng", 1))
    return topology


def main(ranges=(0.5, 0.6)):
    kit = load_kit("sky130A")
    topology = moved_topology()
    for well_range in ranges:
        spec = load_spec(ROOT / "specs" / "crr_lband.toml")
        spec["sizing"]["well_forward_v"] = well_range
        print(f"well range {well_range:g} V")
        try:
            sizes, _, traded = predict.size(topology, spec, kit, CONFIG)
            predictions = predict.predict(dict(topology, size=sizes), spec, kit, CONFIG)
        except SizingError as error:
            print(f"  stop: {error}")
            continue
        chosen = ("m_lp", "m_ln", "m_ai", "m_tia", "m_shift", "m_switch")
        print("  " + ", ".join(f"{name} {sizes[name]['w_um']:g} um" for name in chosen)
              + f", r_fb {sizes['r_fb']['r_ohm'] / 1e3:g} kohm, c_fb {sizes['c_fb']['c_pf']:g} pF")
        print("  traded margins: " + ", ".join(f"{row} {value:.2f} dB" for row, value in traded.items()))
        print("  corner        " + " ".join(f"{name:>18}" for name in FIGURES))
        for corner, figures in predictions.items():
            print(f"  {corner:13} " + " ".join(f"{figures[name]:18.2f}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
