"""Predicted figures of a sized CRR at every corner of its sign-off configuration."""

from sorge import ROOT
from sorge.gmid import build
from sorge.configs import corner_entries
from sorge.sizing import bias, choose, figures, headroom, rules
from sorge.sizing.device import SizingError

# a row of the sign-off, the predicted figure that stands for it, and its unit
ROWS = {
    "conversion_gain": ("gain_db", "dB"),
    "if_bandwidth": ("bw_mhz", "MHz"),
    "nf_dsb": ("nf_dsb_db", "dB"),
    "iip3": ("iip3_dbm", "dBm"),
    "supply_current": ("idd_ma", "mA"),
    "sat_margin": ("sat_margin_mv", "mV"),
    "headroom": ("headroom_mv", "mV"),
    "peaking": ("peaking_db", "dB"),
}


# the rows on which the sizer aims for the spec file's margin in dB; the others
# need only to be met
MARGIN_ROWS = ("conversion_gain", "nf_dsb", "iip3")


def margin(value, target):
    """How far a predicted figure is inside its target, in the figure's unit."""
    if "min" in target:
        return value - target["min"]
    return target["max"] - value


def margins(predictions, spec):
    """[(row, corner, margin, unit)] of every predicted row that has a target."""
    rows = []
    for row, (figure, unit) in ROWS.items():
        target = spec["target"].get(row)
        if target is None:
            continue
        for corner, figures in predictions.items():
            rows.append((row, corner, margin(figures[figure], target), "dB" if unit == "dBm" else unit))
    return rows


def short_of(margin_rows, wanted_db):
    """The rows under the wanted margin (MARGIN_ROWS) or under their target (the rest)."""
    return [row for row in margin_rows if row[2] < (wanted_db if row[0] in MARGIN_ROWS else 0.0)]


def signoff_corners(config_path):
    """Every [[corner]] of a configuration and the limits file it includes."""
    return corner_entries(config_path, ROOT)


def design_of(topology, spec, kit=None):
    sizes = topology["size"]
    return {
        "size": sizes,
        "headroom": topology["headroom"],
        "junctions": (kit or {}).get("junctions"),
        "ibias_a": spec["signal"]["ibias_ua"] * 1e-6,
        # the AI replica runs at 1/N of an AI device's current, its R_S N times larger
        "ratio_ai": sizes["r_s_replica"]["r_ohm"] / sizes["r_s"]["r_ohm"],
    }


def corner_tables(tables, corner):
    return {kind: tables[(kind, corner["process"], float(corner["temp"]))] for kind in ("nmos", "pmos")}


# the well loop's target for the replica sink's room over V_DSAT (doc/bias.rst)
WELL_TARGET_V = 0.029


def well_bias(design, corner, tables, spec):
    """The operating point with the forward bias the well loop applies: none while the
    replica's sink keeps its target room, else what brings it there, up to the range."""
    half = bias.solve(design, corner, tables)
    if headroom.bench_terms(half, design, tables)["gate"] >= WELL_TARGET_V:
        return half, 0.0
    low, high = 0.0, spec["sizing"]["well_forward_v"]
    top = bias.solve(design, corner, tables, well_forward_v=high)
    if headroom.bench_terms(top, design, tables)["gate"] < WELL_TARGET_V:
        return top, high
    for _ in range(20):
        middle = 0.5 * (low + high)
        trial = bias.solve(design, corner, tables, well_forward_v=middle)
        if headroom.bench_terms(trial, design, tables)["gate"] < WELL_TARGET_V:
            low = middle
        else:
            high, top = middle, trial
    return top, high


def predict_corner(design, corner, tables, spec):
    half, forward = well_bias(design, corner, tables, spec)
    result = figures.predict(half, design, spec, tables)
    result["well_forward_mv"] = 1e3 * forward
    slacks = headroom.check(design, corner, tables, spec, 10 ** (result["gain_db"] / 20))
    result.update({f"{name}_mv": 1e3 * value for name, value in slacks.items()})
    terms = headroom.bench_terms(half, design, tables)
    result.update({f"headroom_{name}_mv": 1e3 * value for name, value in terms.items()})
    result["headroom_mv"] = 1e3 * min(terms.values())
    result["z_v"], result["x_v"], result["out_v"] = half.z, half.x, half.out
    result["i_shift_ua"] = 1e6 * half.i_shift
    return result


def width_fault(design):
    """The design with M_LP and M_LN halved in both halves and the bias unchanged."""
    sizes = {name: dict(size) for name, size in design["size"].items()}
    for name in ("m_lp", "m_ln"):
        sizes[name]["w_um"] = sizes[name]["w_um"] / 2
        sizes[name]["ng"] = max(1, sizes[name].get("ng", 1) // 2)
    return dict(design, size=sizes)


def well_limit_notes(predictions, spec):
    """Corners where the well bias stands at the end of its range, with the sink's room
    there against the loop's target: the loop is open at those corners in the model."""
    notes = []
    for corner, figures in predictions.items():
        if figures["well_forward_mv"] >= 1e3 * spec["sizing"]["well_forward_v"] - 1e-6:
            notes.append(f"{corner}: the well bias stands at its {spec['sizing']['well_forward_v']:g} V limit, and the "
                         f"replica's sink keeps {figures['headroom_gate_mv']:.1f} mV against the loop's "
                         f"{1e3 * WELL_TARGET_V:g} mV target")
    return notes


def require_headroom(corner, figures):
    """Stops on the first part of the headroom condition that the corner misses."""
    for part in ("gate_chain", "output_chain", "inverter_window"):
        slack = figures[f"{part}_mv"]
        if slack < 0:
            raise SizingError(f"{corner}: the headroom condition's {part.replace('_', ' ')} "
                              f"misses by {-slack:.1f} mV")


def predict(topology, spec, kit, config_path, table_root=None):
    """{corner name: figures} for every corner of the configuration, with the width
    fault's gain beside each; stops when the headroom condition fails anywhere."""
    tables = build.load_tables(kit, table_root)
    design = design_of(topology, spec, kit)
    faulted = width_fault(design)
    predictions = {}
    for corner in signoff_corners(config_path):
        here = corner_tables(tables, corner)
        try:
            figures_here = predict_corner(design, corner, here, spec)
            figures_here["fault_gain_db"] = predict_corner(faulted, corner, here, spec)["gain_db"]
        except SizingError as error:
            raise SizingError(f"{corner['name']}: {error}") from None
        require_headroom(corner["name"], figures_here)
        predictions[corner["name"]] = figures_here
    return predictions


def default_config(kit):
    names = {"ihp-sg13g2": "crr_sg13g2", "sky130A": "crr_sky130"}
    return ROOT / "signoff" / f"{names[kit['name']]}.toml"


def held_well_solver(design, corners, tables, spec):
    """solve(candidate, corner) at each corner's well bias of `design`. The follower, the
    switch, R_FB and C_FB leave the gate chain alone, so their choices hold it."""
    forward = {}
    for corner in corners:
        _, forward[corner["name"]] = well_bias(design, corner, corner_tables(tables, corner), spec)

    def solve(candidate, corner):
        here = corner_tables(tables, corner)
        return bias.solve(candidate, corner, here, well_forward_v=forward[corner["name"]]), here

    return solve


def size(topology, spec, kit, config_path, table_root=None):
    """The sizer: the stack devices by gm/ID, then the switch, R_FB and C_FB, and the bias
    copies by rule. Returns the sizes, where each came from, and the worst margins of the
    rows that R_FB trades; stops when a choice cannot be met."""
    tables = build.load_tables(kit, table_root)
    corners = signoff_corners(config_path)
    choices = topology["choice"]
    typical = next((corner for corner in corners if corner["name"] == "tt"), None)
    if typical is None:
        raise SizingError(f"{config_path} has no tt corner to size at")

    # first cut: the feedback and switch at their starting points
    sizes = {name: dict(value) for name, value in topology["size"].items()}
    sizes["r_fb"] = {"r_ohm": choices["r_fb"]["start_ohm"]}
    sizes["c_fb"] = {"c_pf": choose.c_fb_for_pole(choices["r_fb"]["start_ohm"], choices["c_fb"])}
    low = choices["m_switch"]["fingers"][0]
    sizes["m_switch"] = {"w_um": low * choices["m_switch"]["finger_um"], "l_um": choices["m_switch"]["l_um"], "ng": low}
    for name in (*choose.CURRENTS, "m_shift"):
        sizes[name] = {"w_um": 100.0, "l_um": choices[name]["l_um"], "ng": 10}
    derived, _ = rules.apply(sizes)
    design = design_of(dict(topology, size=derived), spec, kit)

    typical_tables = corner_tables(tables, typical)
    choose.gm_id_sizes(design, choices, typical, typical_tables)
    solve = held_well_solver(design, corners, tables, spec)

    shift = choose.shift_for_margin(design, choices["m_shift"], corners, solve)
    design = dict(design, size=dict(design["size"], m_shift=shift))
    switch = choose.switch_for_gain(design, choices["m_switch"], corners, spec, solve)
    design = dict(design, size=dict(design["size"], m_switch=switch))
    r_fb, worst = choose.r_fb_best(design, choices["r_fb"], choices["c_fb"], corners, spec, solve)
    choose.required(worst, spec["sizing"]["margin_db"])
    sizes = choose.with_feedback(design, r_fb, choices["c_fb"])["size"]

    sources = {}
    for name in choose.CURRENTS:
        choice = choices[name]
        sources[name] = f"choice: gm/ID {choice['gm_id']:g} at L = {choice['l_um']:g} um, {choice['finger_um']:g} um fingers"
    sources["m_shift"] = "choice: the finger count of the highest worst-corner saturation margin of M_LP and M_LN"
    sources["m_switch"] = "choice: the finger count of the highest worst-corner predicted gain"
    sources["r_fb"] = "choice: the highest least margin of the traded rows, " + ", ".join(
        f"{row} {value:.2f} dB" for row, value in worst.items())
    sources["c_fb"] = f"choice: the feedback pole at or under {choices['c_fb']['pole_mhz']:g} MHz"
    derived, sources = rules.apply({key: dict(value) for key, value in sizes.items()}, sources)
    return derived, sources, worst
