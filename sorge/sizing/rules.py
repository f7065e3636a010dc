"""Sizes of the bias devices that follow from others by a fixed ratio.

Each replica and mirror copy is derived from its master, so that a change to a signal
device carries over to the bias that must track it. A rule scales the width (and the
finger count, which keeps the finger width) of a transistor, or the value of a resistor.
"""

from dataclasses import dataclass

# the AI replica's current ratio to one AI device, and the TIA replica's to one TIA
AI_RATIO = 25
TIA_RATIO = 16


@dataclass(frozen=True)
class Rule:
    name: str
    master: str
    factor: float
    why: str


RULES = (
    Rule("m_ln_replica", "m_ln", 1 / (4 * AI_RATIO), "a copy of M_LN at the replica's 10 uA for 1 mA a half"),
    Rule("m_ai_replica", "m_ai", 1 / AI_RATIO, "a copy of one AI device at 1/25 of its current"),
    Rule("r_s_replica", "r_s", AI_RATIO, "R_S at 1/25 of the current"),
    Rule("m_tia_replica", "m_tia", 1 / TIA_RATIO, "a copy of M_TIA at 1/16 of its current"),
    Rule("r_fb_replica", "r_fb", TIA_RATIO, "R_FB at 1/16 of the current"),
    Rule("m_ls_replica", "m_ls", 1 / TIA_RATIO, "a copy of M_LS at 1/16 of its current"),
    Rule("r_ls_source_replica", "r_ls_source", TIA_RATIO, "R_LSS at 1/16 of the current"),
    Rule("r_sink_replica", "r_sink", TIA_RATIO, "R_D at 1/16 of the current"),
    Rule("m_sink_half", "m_sink", 1 / 2, "half a mirror unit"),
    Rule("m_sink_wide", "m_sink", 3, "three mirror units"),
    Rule("m_room_ptat", "m_sink", 4, "four mirror units"),
    Rule("m_well_limit", "m_sink", 0.4, "four tenths of a mirror unit"),
    Rule("m_pbias3", "m_pbias", 3, "three PMOS mirror units"),
    Rule("m_lob_source", "m_pbias", 1, "one PMOS mirror unit"),
    Rule("m_lob", "m_tia", 1 / 50, "a copy of M_TIA at its density: 10 uA against two AI currents of 0.25 mA"),
    Rule("m_ref_diode", "m_tia", 1 / 100, "a copy of M_TIA at twice its density at 10 uA"),
    Rule("m_ref_follower", "m_tia", 1 / 25, "a copy of M_TIA at half its density at 10 uA"),
    Rule("m_clamp_tail", "m_ota_tail", 1 / 2, "half the amplifiers' tail, for the gate clamp's slower loop"),
    Rule("m_well_tail", "m_ota_tail", 1 / 4, "a quarter of the amplifiers' tail, for the well loop's low crossing"),
)


def tidy(value):
    # whole numbers stay integers, so the netlist reads as the hand sizes did
    value = round(value, 6)
    return int(value) if value == int(value) else value


def _scaled(master, factor):
    if "r_ohm" in master:
        return {"r_ohm": tidy(master["r_ohm"] * factor)}
    fingers = master.get("ng", 1)
    scaled_fingers = fingers * factor
    # keep the finger width where the count comes out whole, else one finger
    ng = int(round(scaled_fingers)) if abs(scaled_fingers - round(scaled_fingers)) < 1e-9 and scaled_fingers >= 1 else 1
    return {"w_um": tidy(master["w_um"] * factor), "l_um": master["l_um"], "ng": ng}


def apply(sizes, sources=None):
    """The sizes with every ruled one derived from its master, and where each came from;
    a size not ruled keeps the given source, by default a hand size."""
    derived = {name: dict(size) for name, size in sizes.items()}
    sources = {name: (sources or {}).get(name, "hand") for name in sizes}
    for rule in RULES:
        if rule.master not in derived or rule.name not in derived:
            continue
        # a copy that the simulation found off its ratio carries a trim of its width
        trim = derived[rule.name].get("trim", 1.0)
        value = _scaled(derived[rule.master], rule.factor * trim)
        derived[rule.name].update(value)
        sources[rule.name] = f"rule: {rule.factor * trim:g} x {rule.master}, {rule.why}" + (
            f", trimmed by {trim:g}" if trim != 1.0 else "")
    return derived, sources


def departures(sizes):
    """Ruled sizes whose hand value differs from the rule's, as (name, field, hand, ruled)."""
    derived, _ = apply(sizes)
    found = []
    for rule in RULES:
        if rule.name not in sizes:
            continue
        for field, value in derived[rule.name].items():
            hand = sizes[rule.name].get(field)
            if field != "why" and hand is not None and abs(hand - value) > 1e-9 * max(abs(value), 1.0):
                found.append((rule.name, field, hand, value))
    return found
