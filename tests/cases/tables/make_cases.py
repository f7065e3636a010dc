"""Writes the table cases of tests/test_tables.py (PYTHONPATH=.
python3 tests/cases/tables/make_cases.py). The tables come from a smooth made-up device on a
small grid, so they are not any kit's figures; every file but good.npz and good.raw
is broken in one way that the readers must refuse. The raw files are written by the
tests themselves through write_raw_cases."""

import json
from pathlib import Path

import numpy as np

from sorge.gmid import table
from sorge.gmid.families import QUANTITIES

HERE = Path(__file__).resolve().parent

AXES = {
    "lengths_um": np.array([0.2, 1.0]),
    "vsb": np.array([-0.4, 0.0]),
    "vds": np.array([0.1, 1.2]),
    "vgs": np.round(np.arange(13) * 0.1, 3),
}
KEY = "0" * 64


def device():
    """A square law joined to an exponential, enough to give every quantity a value."""
    length, vsb, vds, vgs = np.meshgrid(*AXES.values(), indexing="ij")
    vth = 0.4 + 0.2 * (np.sqrt(0.7 + vsb) - np.sqrt(0.7))
    overdrive = 2 * 1.4 * 0.026 * np.log1p(np.exp((vgs - vth) / (2 * 1.4 * 0.026)))
    current = 1e-4 / length * overdrive ** 2 * np.tanh(vds / 0.2) * (1 + 0.1 * vds)
    gm = np.gradient(current, AXES["vgs"], axis=3)
    values = {
        "id": current, "gm": gm, "gds": 0.05 * gm + 1e-9, "gmb": 0.2 * gm,
        "cgg": 1e-15 * length * (1 + vgs), "cgd": 3e-16 * np.ones_like(vgs),
        "cdb": 2e-15 * np.ones_like(vgs),
        "vth": vth, "vdsat": overdrive / 2 + 0.05, "sid": 4 * 1.38e-23 * 300 * gm + 1e-30,
    }
    values["gm3"], values["gm3_error"] = table.derived(gm, 0.1)
    return values


def write_raw(path, plots, truncate=0, count_offset=0):
    data = b""
    for names, rows in plots:
        header = ["Title: case", "Date: none", "Plotname: DC transfer characteristic",
                  "Flags: real", f"No. Variables: {len(names) + count_offset}",
                  f"No. Points: {len(rows)}", "Variables:"]
        header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
        data += ("\n".join(header) + "\nBinary:\n").encode()
        data += np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(data[:len(data) - truncate] if truncate else data)


def write_raw_cases(folder):
    """The raw-file cases, written where a test asks: waveform files are not committed."""
    folder = Path(folder)
    names = ["v(v-sweep)", "v(d)", "i(@m.x0_0.mcase[id])"]
    rows = [[0.1 * index, 0.4, 1e-6 * index] for index in range(5)]
    write_raw(folder / "good.raw", [(names, rows), (names, rows)])
    write_raw(folder / "truncated.raw", [(names, rows), (names, rows)], truncate=12)
    write_raw(folder / "garbled_header.raw", [(names, rows)], count_offset=1)
    (folder / "no_binary.raw").write_text("Title: case\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tx\tvoltage\n")


def main():
    values = device()
    meta = {"kit": "case", "device": "made-up", "key": KEY, "width_um": 1.0, "vgs_step": 0.1}

    table.write(HERE / "good.npz", AXES, values, meta)
    data = (HERE / "good.npz").read_bytes()
    (HERE / "truncated.npz").write_bytes(data[: len(data) * 3 // 5])
    garbled = bytearray(data)
    middle = len(garbled) // 2
    garbled[middle:middle + 64] = bytes(range(64))
    (HERE / "garbled.npz").write_bytes(bytes(garbled))

    shifted = dict(AXES, vgs=AXES["vgs"] + 0.05)
    table.write(HERE / "grid_differs.npz", shifted, values, meta)
    table.write(HERE / "stale_key.npz", AXES, values, dict(meta, key="1" * 64))

    broken = {name: values[name].copy() for name in QUANTITIES}
    broken["gm"][1, 1, 1, 7] = np.nan
    table.write(HERE / "nan.npz", AXES, broken, meta)

    broken = {name: values[name].copy() for name in QUANTITIES}
    broken["id"][0, 1, 1, 9] = broken["id"][0, 1, 1, 8] * 0.5
    table.write(HERE / "falling.npz", AXES, broken, meta)

    # a row of points cut off the end of the gate axis of one quantity
    arrays = dict(np.load(HERE / "good.npz"))
    arrays["cgd"] = arrays["cgd"][..., :-1]
    np.savez(HERE / "missing_points.npz", **arrays)

    # the gap list names a point whose noise has a value
    arrays = dict(np.load(HERE / "good.npz"))
    arrays["sid_gap"] = arrays["sid_gap"].copy()
    arrays["sid_gap"][0, 0, 0, 0] = True
    np.savez(HERE / "gap_mismatch.npz", **arrays)

    arrays = dict(np.load(HERE / "good.npz"))
    meta_text = json.loads(str(arrays["meta"]))
    arrays["meta"] = np.array(json.dumps(dict(meta_text, format=0)))
    np.savez(HERE / "old_format.npz", **arrays)




if __name__ == "__main__":
    main()
