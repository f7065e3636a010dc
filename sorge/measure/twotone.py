"""Conversion gain, in-band IIP3 and LO feedthrough from the twotone bench's waveform.

The deck writes the differential I and Q outputs and the differential RF pin voltage on a
uniform grid, and its tone set-up to twotone_setup.txt. The two IF tones and their third-
and fifth-order products are fitted on their bins together with a linear envelope on each
tone, against five empty bins on each side, so that a tone still settling cannot leak into
the products one bin away. IIP3 is referred to the available power of one tone, and each
product is read with the largest leftover of the nearest empty bins added, so that a
residual floor can only lower it. The run fails when a tone's amplitude still changes by
more than 0.01 dB across the window.
"""

import math
import os
import sys
from pathlib import Path

from sorge.measure.spectrum import amplitude, drift, fit_tones, last_window, read_waveform
from sorge.measure.values import MeasureError, read_values, require

VECTORS = ("vi", "vq", "vrf", "vlob")
# largest move of V_LOB across the window, in mV
SETTLED_MV = 5.0
# empty bins beside each product, in tone spacings beyond it; the first two give the floor
EMPTY_BINS = (2, 3, 4, 5, 6)
GUARD_BINS = (2, 3)
# largest change of a tone's amplitude across the window, in dB
SETTLED_DB = 0.01


def db(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"a level ratio of {ratio:g} has no decibel value")
    return 20 * math.log10(ratio)


def iip3_dbm(p_in_dbm, fundamental, product):
    """Input intercept from one tone's output amplitude and its neighbouring IM3 product."""
    return p_in_dbm + (db(fundamental) - db(product)) / 2


def settled_bias(vectors):
    """V_LOB's move across the window in mV, failing the run when it is still settling."""
    moved = drift(vectors["vlob"]) * 1e3
    if abs(moved) > SETTLED_MV:
        raise MeasureError(f"V_LOB moves {moved:.2f} mV across the window, more than {SETTLED_MV:g} mV; "
                           "the block has not settled")
    return moved


def figures(setup, time, vectors):
    f_lo, f_rf1, f_rf2, p_in, window = require(
        setup, ("f_lo", "f_rf1", "f_rf2", "p_in_dbm", "window"), "twotone_setup.txt")
    if not f_lo < f_rf1 < f_rf2:
        raise MeasureError("the RF tones must lie above the LO, the lower one first")
    time, vectors = last_window(time, vectors, window)
    out, rf = vectors["vi"], vectors["vrf"]
    bias_drift_mv = settled_bias(vectors)

    f_if1 = f_rf1 - f_lo
    f_if2 = f_rf2 - f_lo
    spacing = f_if2 - f_if1
    low_product = 2 * f_if1 - f_if2
    high_product = 2 * f_if2 - f_if1
    if low_product - max(EMPTY_BINS) * spacing <= 0:
        raise MeasureError("the lower IM3 product and its guard bins must lie above DC")

    products5 = [low_product - spacing, high_product + spacing]
    empty = [low_product - k * spacing for k in EMPTY_BINS] + [high_product + k * spacing for k in EMPTY_BINS]
    guards = [low_product - k * spacing for k in GUARD_BINS] + [high_product + k * spacing for k in GUARD_BINS]
    fitted, changes, leftover = fit_tones(
        time, out, [f_if1, f_if2, low_product, high_product, *products5], (f_if1, f_if2), empty)
    drift_db = max(abs(db(1 + change)) for change in changes.values())
    if drift_db > SETTLED_DB:
        raise MeasureError(f"a tone's amplitude changes by {drift_db:.3f} dB across the window, "
                           f"more than {SETTLED_DB} dB; the block has not settled")

    fundamental1 = abs(fitted[f_if1])
    fundamental2 = abs(fitted[f_if2])
    floor = max(leftover[frequency] for frequency in guards)
    product_low = abs(fitted[low_product])
    product_high = abs(fitted[high_product])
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
        "tone_drift_db": drift_db,
        "vlob_drift_mv": bias_drift_mv,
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
