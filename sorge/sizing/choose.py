"""The sizer's first choice: R_FB for the wanted gain margin at every corner.

The gain grows with R_FB at every corner, so the least R_FB on a 0.5 kohm grid whose
predicted gain clears the target by the wanted margin everywhere is found by bisection.
R_FB's replica follows by rule. The choice is reported beside the netlist's value and not
yet taken into it (signoff/pending, sorge:sizing:choice).
"""

from sorge.sizing import figures, rules
from sorge.sizing.device import SizingError

STEP_OHM = 500
LOWEST_OHM = 1000
HIGHEST_OHM = 200000


def with_r_fb(design, r_fb):
    sizes = {name: dict(size) for name, size in design["size"].items()}
    sizes["r_fb"]["r_ohm"] = r_fb
    derived, _ = rules.apply(sizes)
    return dict(design, size=derived)


def worst_gain(design, corners, spec, solve):
    """The lowest predicted gain over the corners; solve(design, corner) gives the half and
    the corner's tables."""
    gains = []
    for corner in corners:
        half, tables = solve(design, corner)
        gains.append(figures.predict(half, design, spec, tables)["gain_db"])
    return min(gains)


def r_fb_for_margin(design, corners, spec, solve):
    """The least R_FB on the grid whose worst predicted gain meets target plus margin."""
    wanted = spec["target"]["conversion_gain"]["min"] + spec["sizing"]["margin_db"]
    low, high = LOWEST_OHM // STEP_OHM, HIGHEST_OHM // STEP_OHM
    if worst_gain(with_r_fb(design, high * STEP_OHM), corners, spec, solve) < wanted:
        raise SizingError(f"no R_FB up to {HIGHEST_OHM / 1e3:g} kohm gives {wanted:g} dB at every corner")
    if worst_gain(with_r_fb(design, low * STEP_OHM), corners, spec, solve) >= wanted:
        return low * STEP_OHM
    while high - low > 1:
        middle = (low + high) // 2
        if worst_gain(with_r_fb(design, middle * STEP_OHM), corners, spec, solve) >= wanted:
            high = middle
        else:
            low = middle
    return high * STEP_OHM

