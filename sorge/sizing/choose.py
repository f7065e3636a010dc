"""The sizer's choices: the signal path's sizes from the topology's [choice] entries.

Each stack transistor is sized by the gm/ID method: its inversion level (g_m/I_D) and
length are the designer's choice, and the width that carries the device's current at that
level comes from the typical table at the device's own V_DS, found over a few rounds with
the stack's solution. The level-shift follower, in weak inversion where g_m/I_D says
little, is sized for the level: the width that puts X midway between M_LP's and M_LN's
saturation edges at the worst corner. The switch width is the one with the highest
worst-corner predicted gain, the trade of R_on against the switches' capacitance at X.
R_FB is the value with the highest least margin over the rows it trades (gain, NF, IIP3,
IF bandwidth) at every corner, each candidate with the C_FB that puts the feedback pole
at its chosen frequency.
"""

import math

from sorge.gmid.table import OutsideTable
from sorge.sizing import bias, figures, rules
from sorge.sizing.device import SizingError

ROUNDS = 3
# the first-cut V_DS of every stack device, before the stack is solved
FIRST_VDS_V = 0.3

# the current each gm/ID-sized device carries, by the half's currents
CURRENTS = {
    "m_lp": lambda half: half.i_half,
    "m_ln": lambda half: half.i_half,
    "m_ai": lambda half: half.i_ai,
    "m_tia": lambda half: half.i_tia,
}
STACK_POINT = {"m_lp": "lp", "m_ln": "ln", "m_ai": "ai", "m_tia": "tia"}
# the rows R_FB trades, by their margins in dB
TRADED = ("conversion_gain", "nf_dsb", "iip3", "if_bandwidth")
# R_FB's first scan takes every fourth step of its grid, the second the steps around the best
COARSE_STEPS = 4


def width_for_gm_id(table, choice, current, vds, vsb=0.0):
    """{w_um, l_um, ng} of a device of the choice's g_m/I_D and length carrying `current`;
    the width is a whole number of the choice's fingers."""
    length = choice["l_um"]
    lengths = [float(value) for value in table.axes["lengths_um"]]
    if not any(abs(length - value) < 1e-9 for value in lengths):
        raise SizingError(f"l_um = {length:g} is not a length of the tables ({', '.join(f'{v:g}' for v in lengths)})")
    axis = table.axes["vds"]
    vds = float(min(max(vds, axis[0]), axis[-1]))
    try:
        vgs = table.vgs_for_gmid(choice["gm_id"], length, vds, vsb)
    except OutsideTable as error:
        raise SizingError(str(error)) from None
    density = table.at("id", length, vds, vsb, vgs) / table.meta["width_um"]
    fingers = max(1, round(current / density / choice["finger_um"]))
    return {"w_um": rules.tidy(fingers * choice["finger_um"]), "l_um": length, "ng": fingers}


def gm_id_sizes(design, choices, corner, tables):
    """The gm/ID-sized devices at the typical corner, after ROUNDS rounds with the stack."""
    sizes = design["size"]
    kinds = {"m_lp": "pmos", "m_ai": "pmos"}
    vds = {name: FIRST_VDS_V for name in CURRENTS}
    currents = {"m_lp": 4 * design["ratio_ai"] * design["ibias_a"],
                "m_ln": 4 * design["ratio_ai"] * design["ibias_a"],
                "m_ai": design["ratio_ai"] * design["ibias_a"],
                "m_tia": 2 * design["ratio_ai"] * design["ibias_a"]}
    for _ in range(ROUNDS):
        for name in CURRENTS:
            table = tables[kinds.get(name, "nmos")]
            try:
                sizes[name] = width_for_gm_id(table, choices[name], currents[name], vds[name])
            except SizingError as error:
                raise SizingError(f"choice.{name}: {error}") from None
        derived, _ = rules.apply(sizes)
        design["size"] = sizes = derived
        half = bias.solve(design, corner, tables)
        for name, point in STACK_POINT.items():
            vds[name] = getattr(half, point).vds
            currents[name] = CURRENTS[name](half)
    return sizes, vds


def worst_margins(design, corners, spec, solve):
    """{row: least margin in dB over the corners} of the rows that R_FB trades."""
    worst = {row: math.inf for row in TRADED}
    for corner in corners:
        half, tables = solve(design, corner)
        predicted = figures.predict(half, design, spec, tables)
        values = {
            "conversion_gain": predicted["gain_db"] - spec["target"]["conversion_gain"]["min"],
            "nf_dsb": spec["target"]["nf_dsb"]["max"] - predicted["nf_dsb_db"],
            "iip3": predicted["iip3_dbm"] - spec["target"]["iip3"]["min"],
            "if_bandwidth": 20 * math.log10(predicted["bw_mhz"] / spec["target"]["if_bandwidth"]["min"]),
        }
        for row, value in values.items():
            worst[row] = min(worst[row], value)
    return worst


def with_value(design, name, field, value):
    sizes = {key: dict(size) for key, size in design["size"].items()}
    sizes[name][field] = value
    derived, _ = rules.apply(sizes)
    return dict(design, size=derived)


def with_feedback(design, r_fb, c_fb_choice):
    """The design at R_FB with C_FB by its pole rule."""
    return with_value(with_value(design, "r_fb", "r_ohm", r_fb), "c_fb", "c_pf", c_fb_for_pole(r_fb, c_fb_choice))


def r_fb_best(design, choice, c_fb_choice, corners, spec, solve):
    """The R_FB on the choice's grid with the highest least margin over the traded rows,
    and the worst margins there; stops when the best lies on an end of the range.

    NF's margin rises with R_FB at first and falls later, so the rows do not fall into two
    monotone sets: the grid is scanned coarsely, then step by step around the best.
    """
    step = choice["step_ohm"]
    low, high = math.ceil(choice["lowest_ohm"] / step), math.floor(choice["highest_ohm"] / step)
    found = {}

    def least(index):
        if index not in found:
            found[index] = worst_margins(with_feedback(design, index * step, c_fb_choice), corners, spec, solve)
        return min(found[index].values())

    coarse = sorted(set(range(low, high + 1, COARSE_STEPS)) | {high})
    best = max(coarse, key=lambda index: (least(index), -index))
    around = range(max(low, best - COARSE_STEPS + 1), min(high, best + COARSE_STEPS - 1) + 1)
    best = max(around, key=lambda index: (least(index), -index))
    if best in (low, high):
        worst_row = min(found[best], key=found[best].get)
        raise SizingError(f"R_FB's best least margin lies at the end of its range, {best * step / 1e3:g} kohm "
                          f"({worst_row} {found[best][worst_row]:.2f} dB): widen choice.r_fb")
    return best * step, found[best]


def fingered(choice, fingers):
    return {"w_um": rules.tidy(fingers * choice["finger_um"]), "l_um": choice["l_um"], "ng": fingers}


def shift_for_margin(design, choice, corners, solve):
    """The follower's finger count, in the choice's range, whose level shift gives the
    highest worst-corner saturation margin of M_LP and M_LN: X sits between their edges."""
    best = None
    for fingers in range(choice["fingers"][0], choice["fingers"][1] + 1):
        trial = dict(design, size=dict(design["size"], m_shift=fingered(choice, fingers)))
        worst = math.inf
        for corner in corners:
            margins = solve(trial, corner)[0].margins()
            worst = min(worst, margins["M_LP"], margins["M_LN"])
        if best is None or worst > best[0] + 1e-9:
            best = (worst, fingers)
    inside("m_shift", choice, best[1])
    return fingered(choice, best[1])


def switch_for_gain(design, choice, corners, spec, solve):
    """The switch's finger count, in the choice's range, with the highest worst-corner
    predicted gain."""
    best = None
    for fingers in range(choice["fingers"][0], choice["fingers"][1] + 1):
        size = fingered(choice, fingers)
        trial = dict(design, size=dict(design["size"], m_switch=size))
        gains = []
        for corner in corners:
            half, tables = solve(trial, corner)
            gains.append(figures.predict(half, trial, spec, tables)["gain_db"])
        gain = min(gains)
        if best is None or gain > best[0] + 1e-9:
            best = (gain, size)
    inside("m_switch", choice, best[1]["ng"])
    return best[1]


def c_fb_for_pole(r_fb, choice):
    """The least C_FB on its grid that puts the R_FB C_FB pole at or under the chosen
    frequency."""
    step = choice["step_pf"]
    value = 1e12 / (2 * math.pi * r_fb * choice["pole_mhz"] * 1e6)
    return rules.tidy(max(1, math.ceil(value / step - 1e-9)) * step)


def inside(name, choice, fingers):
    """Stops when a finger count's search ends on an end of its range, where a wider range
    might do better."""
    least, most = choice["fingers"]
    if least < most and fingers in (least, most):
        raise SizingError(f"choice.{name}: the best finger count lies at the end of its range, {fingers}: "
                          f"widen choice.{name}.fingers")


def required(worst, wanted_db):
    """Stops when a traded row misses the wanted margin at the chosen R_FB."""
    for row in TRADED:
        if worst[row] < wanted_db:
            raise SizingError(f"no R_FB gives {wanted_db:g} dB of predicted margin on every traded row: "
                              f"{row} keeps {worst[row]:.2f} dB at the best R_FB")
