"""Conversion gain, in-band IIP3 and LO feedthrough from the twotone bench's waveform.

The deck writes the differential I and Q outputs and the differential RF pin voltage on a
uniform grid, and its tone set-up to twotone_setup.txt. Gain is the I output at the lower IF
tone over the pin voltage at the lower RF tone. IIP3 is referred to the available power of
one tone. The third-order products are read together with the leakage floor beside them, so
that the floor can lower the reported IIP3 but never raise it.
"""

import math
import os
import sys
from pathlib import Path

from sorge.measure.spectrum import amplitude, last_window, read_waveform
from sorge.measure.values import MeasureError, read_values, require

VECTORS = ("vi", "vq", "vrf")
# empty bins beside each product, in tone spacings beyond it, that give the leakage floor
GUARD_BINS = (2, 3)


def db(ratio):
    if ratio <= 0:
        raise MeasureError(f"a level of {ratio:g} has no decibel value")
    return 20 * math.log10(ratio)


def iip3_dbm(p_in_dbm, fundamental, product):
    """Input intercept from one tone's output amplitude and its neighbouring IM3 product."""
    return p_in_dbm + (db(fundamental) - db(product)) / 2


def figures(setup, time, vectors):
    f_lo, f_rf1, f_rf2, p_in, window = require(
        setup, ("f_lo", "f_rf1", "f_rf2", "p_in_dbm", "window"), "twotone_setup.txt")
    if not f_lo < f_rf1 < f_rf2:
        raise MeasureError("the RF tones must lie above the LO, the lower one first")
    time, vectors = last_window(time, vectors, window)
    out, rf = vectors["vi"], vectors["vrf"]

    f_if1 = f_rf1 - f_lo
    f_if2 = f_rf2 - f_lo
    spacing = f_if2 - f_if1
    low_product = 2 * f_if1 - f_if2
    high_product = 2 * f_if2 - f_if1
    if low_product - max(GUARD_BINS) * spacing <= 0:
        raise MeasureError("the lower IM3 product and its guard bins must lie above DC")

    fundamental1 = amplitude(time, out, f_if1)
    fundamental2 = amplitude(time, out, f_if2)
    floor = max(
        [amplitude(time, out, low_product - k * spacing) for k in GUARD_BINS]
        + [amplitude(time, out, high_product + k * spacing) for k in GUARD_BINS])
    product_low = amplitude(time, out, low_product)
    product_high = amplitude(time, out, high_product)
    iip3_low = iip3_dbm(p_in, fundamental1, product_low + floor)
    iip3_high = iip3_dbm(p_in, fundamental2, product_high + floor)

    rf1 = amplitude(time, rf, f_rf1)
    return {
        "gain_db": db(fundamental1 / rf1),
        "gain_q_db": db(amplitude(time, vectors["vq"], f_if1) / rf1),
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "im3_low_dbc": db(product_low / fundamental1),
        "im3_high_dbc": db(product_high / fundamental2),
        "im3_floor_dbc": db(floor / fundamental1),
        "lo_feedthrough_mv": amplitude(time, out, f_lo) * 1e3,
    }


def measure(run_dir):
    run_dir = Path(run_dir)
    setup = read_values(run_dir / "twotone_setup.txt")
    time, vectors = read_waveform(run_dir / "twotone_wave.txt", VECTORS)
    return figures(setup, time, vectors)


def main():
    try:
        results = measure(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"twotone post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
