"""Prints the gm/ID tables' comparisons with direct ngspice runs at tt, 27 C: the worst
error over the ten quantities at the on-grid and off-grid points of tests/test_tables.py,
the forward body effect at V_SB = -0.5 V, and the second simulations (AC capacitances,
noise by another route, g_m3 against a current stencil). Needs make tables first."""

import sys
import tempfile
from pathlib import Path

from sorge.gmid import build, sweep, table, verify
from sorge.kits import load_kit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests"))
from test_tables import POINTS, QUANTITY_NAMES  # noqa: E402


def worst(errors):
    name = max(errors, key=lambda key: abs(errors[key]))
    return f"{100 * errors[name]:+.3f} % ({name})"


def main():
    folder = Path(tempfile.mkdtemp(prefix="sorge-checks-"))
    for kit_name in ("ihp-sg13g2", "sky130A"):
        kit = load_kit(kit_name)
        for kind in ("nmos", "pmos"):
            run = sweep.Run(kit, kind, "tt", 27.0)
            lookup = table.load(build.table_path(run))
            print(f"{kit_name} {run.device}")
            for label in ("on", "off"):
                point = POINTS[kit_name][label]
                direct = verify.operating_point(run, *point, folder / label)
                errors = {name: lookup.at(name, *point) / direct[name] - 1 for name in QUANTITY_NAMES}
                print(f"  {label}-grid point {point}: worst {worst(errors)}")
            length, vds, _, vgs = POINTS[kit_name]["on"]
            vgs += 0.01
            forward = verify.operating_point(run, length, vds, -0.5, vgs, folder / "forward")
            plain = verify.operating_point(run, length, vds, 0.0, vgs, folder / "plain")
            shift = lookup.at("vth", length, vds, -0.5, vgs) - lookup.at("vth", length, vds, 0.0, vgs)
            direct_shift = forward["vth"] - plain["vth"]
            errors = {name: lookup.at(name, length, vds, -0.5, vgs) / forward[name] - 1
                      for name in ("id", "gm", "gmb")}
            print(f"  V_SB = -0.5 V: V_TH shift {1000 * shift:.2f} mV against {1000 * direct_shift:.2f} mV "
                  f"({100 * (shift / direct_shift - 1):+.3f} %), worst of I_D, g_m, g_mb {worst(errors)}")
            point = POINTS[kit_name]["on"]
            capacitances = verify.ac_capacitances(run, *point, folder / "ac")
            print("  AC: " + ", ".join(f"{name} {100 * (lookup.at(name, *point) / capacitances[name] - 1):+.3f} %"
                                     for name in ("cgg", "cgd", "cdb")))
            if kit_name == "ihp-sg13g2":
                prefix = f"onoise_n.x1.n{run.device}"
                density = verify.noise_density(run, *point, folder / "noise",
                                               sources=[prefix + "_idid", prefix + "_igig"])
                noise_point = point
            else:
                noise_point = POINTS[kit_name]["off"]
                source = kit["tables"]["noise_source"][kind].format(instance="x1")
                density = verify.noise_density_loaded(run, *noise_point, folder / "noise", source)
            print(f"  noise by .noise at {noise_point}: {100 * (lookup.at('sid', *noise_point) / density - 1):+.4f} %")
            stencil = verify.gm3_stencil(run, *point, folder / "gm3", step=0.01)
            print(f"  g_m3 {lookup.at('gm3', *point):.4g} A/V^3 against {stencil:.4g} from the current "
                  f"({100 * (lookup.at('gm3', *point) / stencil - 1):+.2f} %), "
                  f"stated error {lookup.at('gm3_error', *point):.2g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
