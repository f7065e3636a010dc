"""Design charts of the gm/ID tables: gm/ID against I_D/W, f_T and gm/gds against gm/ID,
per kit and device at the three sign-off corners, as PNG files under build/plots/."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sorge import ROOT  # noqa: E402
from sorge.gmid import build, sweep  # noqa: E402
from sorge.kits import load_kit  # noqa: E402

# the corners of the sign-off: process and temperature together
CORNERS = (("tt", 27.0), ("ss", -40.0), ("ff", 125.0))
STYLES = {"tt": "-", "ss": "--", "ff": ":"}


def curves(table, l_um, vds, vsb=0.0):
    """gm/ID, I_D/W, f_T and gm/gds along the gate sweep at one length and bias."""
    index = table.length_index(l_um)
    drain = int(np.argmin(np.abs(table.axes["vds"] - vds)))
    body = int(np.argmin(np.abs(table.axes["vsb"] - vsb)))
    pick = lambda name: table.arrays[name][index, body, drain]
    current, gm = pick("id"), pick("gm")
    width = table.meta["width_um"]
    keep = (current / width > 1e-9) & (gm > 0)
    return {
        "gmid": (gm / current)[keep],
        "density": (current / width)[keep],
        "ft": (gm / (2 * np.pi * pick("cgg")))[keep],
        "gain": (gm / pick("gds"))[keep],
    }


def plot_kit(name, folder, root=None):
    kit = load_kit(name)
    tables = build.load_tables(kit, root)
    lengths = kit["tables"]["lengths_um"]
    chosen = (lengths[0], lengths[3])
    vds = kit["vdd"] / 2
    written = []
    for kind in sweep.KINDS:
        figure, axes = plt.subplots(1, 3, figsize=(15, 4.5))
        for corner, temperature in CORNERS:
            table = tables[(kind, corner, temperature)]
            for l_um, colour in zip(chosen, ("tab:blue", "tab:red")):
                data = curves(table, l_um, vds)
                label = f"{corner} {temperature:g} C, L = {l_um:g} um"
                style = dict(linestyle=STYLES[corner], color=colour, label=label)
                axes[0].semilogx(data["density"], data["gmid"], **style)
                axes[1].semilogy(data["gmid"], data["ft"], **style)
                axes[2].semilogy(data["gmid"], data["gain"], **style)
        axes[0].set(xlabel="I_D/W (A/um)", ylabel="gm/ID (1/V)")
        axes[1].set(xlabel="gm/ID (1/V)", ylabel="f_T (Hz)")
        axes[2].set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
        for axis in axes:
            axis.grid(True, which="both", alpha=0.3)
        axes[0].legend(fontsize=7)
        figure.suptitle(f"{kit['devices'][kind]} ({name}), V_DS = {vds:g} V, V_SB = 0")
        figure.tight_layout()
        path = folder / f"{name}_{kind}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or ("ihp-sg13g2", "sky130A")
    folder = ROOT / "build" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        for path in plot_kit(name, folder):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
