"""|Z_AI| against frequency for the present sizes at the three sign-off corners, written
to build/plots/crr_z_ai_KIT.png."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sorge import ROOT  # noqa: E402
from sorge.gmid import build  # noqa: E402
from sorge.kits import load_kit  # noqa: E402
from sorge.netlist import sized_topology  # noqa: E402
from sorge.sizing import ai, bias, predict  # noqa: E402
from sorge.spec import load_spec  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def z_ai_curves(kit, spec, topology, frequencies, table_root=None):
    tables = build.load_tables(kit, table_root)
    design = predict.design_of(topology, spec, kit)
    sizes = design["size"]
    corners = {corner["name"]: corner for corner in predict.signoff_corners(predict.default_config(kit))}
    curves = {}
    for name in CORNERS:
        half = bias.solve(design, corners[name], predict.corner_tables(tables, corners[name]))
        # the AI's own gate-source and gate-body charge stands for the parasitic at Z
        c_par = half.ai["cgg"] - half.ai["cgd"]
        curves[name] = ai.impedance(frequencies, half.ai["gm"], sizes["r_s"]["r_ohm"],
                                    sizes["r_ai"]["r_ohm"], sizes["c_ai"]["c_pf"] * 1e-12, c_par)
    return curves


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or ("ihp-sg13g2",)
    spec = load_spec(ROOT / "specs" / "crr_lband.toml")
    frequencies = np.logspace(4, 10, 300)
    folder = ROOT / "build" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        figure, axis = plt.subplots(figsize=(7, 4.5))
        topology = sized_topology(name)
        for corner, values in z_ai_curves(load_kit(name), spec, topology, frequencies).items():
            axis.loglog(frequencies, np.abs(values), label=corner)
        axis.axvline(spec["signal"]["rf_hz"][0], color="grey", linestyle=":", label="RF tone")
        axis.set(xlabel="frequency (Hz)", ylabel="|Z_AI| (ohm)", title=f"Active inductor looking in from Z ({name})")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
        figure.tight_layout()
        path = folder / f"crr_z_ai_{name}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
