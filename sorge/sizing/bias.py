"""The DC operating point of one half of the CRR's stack at a corner, from the tables.

The stack current is set at the AI gates by the replica, so each AI or NC device
carries its share of N times IBIAS. M_LN's gate sits at VDD, which puts Z one V_GS,LN
below it, unless the gate clamp pulls it down to keep VDD - Z over its room. M_LP's gate follows X down by the level-shift follower's V_GS, which puts X
at VDD - V_SG,LP + V_GS,SH. Each TIA carries two AI or NC currents and its I_LS, and the
servo holds its output a fixed step over V_DSAT,TIA. The drain voltages and the bias
points depend on each other, so the half is solved by a few rounds of substitution.
"""

from dataclasses import dataclass

from sorge.sizing.device import SizingError, clamp_vds, current_at_vgs, point_at_current, vgs_at_current

# per TIA output, over V_DSAT,TIA: the servo's fixed step (R_REF at 10 uA)
SERVO_STEP_V = 0.1
# the follower's current by the mirror ratios alone, half of IBIAS
SHIFT_CURRENT_A = 5e-6
MIRROR_ROUNDS = 8
MIRROR_SETTLED_V = 1e-5
ROUNDS = 12
# The gate clamp's threshold VDD - V(ROOM) against temperature, and how far over it the
# clamp holds Z, as doc/bias.rst measures them on the schematic; not yet from the tables.
CLAMP_DROP_V = ((-40.0, 0.40), (27.0, 0.47), (125.0, 0.57))
CLAMP_HOLD_V = 0.065


def clamp_room(temperature):
    """The least VDD - Z that the gate clamp lets through, at a temperature."""
    (t0, d0), (t1, d1), (t2, d2) = CLAMP_DROP_V
    drop = d0 + (d1 - d0) * (temperature - t0) / (t1 - t0) if temperature <= t1 \
        else d1 + (d2 - d1) * (temperature - t1) / (t2 - t1)
    return drop - CLAMP_HOLD_V


def mirror_chain(design, vdd, v_aib, sh, tables):
    """Currents and nets of the mirrors from IBIAS to the follower, in A and V.

    M_NREF carries IBIAS with its drain held at V_AIB, M_PREF_SINK copies its gate with the
    drain at VPB, one PMOS diode M_PREF, and M_NB_SRC feeds the NMOS unit diode M_REF,
    whose gate NB drives the follower's half-unit sink M_SHS with its drain at SH. The
    copies sit at other V_DS than their references, so the follower runs above its 5 uA.
    """
    sizes = design["size"]
    nmos, pmos = tables["nmos"], tables["pmos"]

    def at_current(table, name, current, vds, role):
        size = sizes[name]
        return vgs_at_current(table, size["w_um"], size["l_um"], current, clamp_vds(table, vds), 0.0, role)

    def at_gate(table, name, vgs, vds):
        size = sizes[name]
        return current_at_vgs(table, size["w_um"], size["l_um"], vgs, clamp_vds(table, vds), 0.0)

    def settled(step, start, what):
        # a diode's gate against the current its copy feeds it, by substitution
        value = start
        for _ in range(MIRROR_ROUNDS):
            value, before = step(value), value
            if abs(value - before) < MIRROR_SETTLED_V:
                return value
        raise SizingError(f"the {what} did not settle in {MIRROR_ROUNDS} rounds")

    gate = at_current(nmos, "m_sink_wide", design["ibias_a"], v_aib, "M_NREF")
    vsg = settled(lambda vsg: at_current(pmos, "m_pbias", at_gate(nmos, "m_sink_wide", gate, vdd - vsg), vsg, "M_PREF"),
                  0.5, "PMOS mirror's gate VPB")
    i_pb = at_gate(nmos, "m_sink_wide", gate, vdd - vsg)
    nb = settled(lambda nb: at_current(nmos, "m_sink", at_gate(pmos, "m_pbias", vsg, vdd - nb), nb, "M_REF"),
                 0.3, "NMOS mirror's gate NB")
    i_nb = at_gate(pmos, "m_pbias", vsg, vdd - nb)
    return {"vpb": vdd - vsg, "nb": nb, "i_pb": i_pb, "i_nb": i_nb,
            "i_shift": at_gate(nmos, "m_sink_half", nb, sh)}


@dataclass
class Stack:
    corner: dict
    vdd: float
    z: float
    x: float
    out: float
    source_ai: float
    v_aib: float
    vg_ln: float
    i_half: float
    i_ai: float
    i_tia: float
    i_ls: float
    lp: object
    ln: object
    sh: object
    ai: object
    tia: object
    i_shift: float = SHIFT_CURRENT_A

    def margins(self):
        """V_DS - V_DSAT of each stack device, in V."""
        return {
            "M_LP": self.lp.vds - self.lp["vdsat"],
            "M_LN": self.ln.vds - self.ln["vdsat"],
            "M_AI": self.ai.vds - self.ai["vdsat"],
            "M_TIA": self.tia.vds - self.tia["vdsat"],
        }


def solve(design, corner, tables, well_forward_v=0.0):
    """The half's operating point; well_forward_v forward-biases M_LN and the AI devices."""
    sizes = design["size"]
    nmos, pmos = tables["nmos"], tables["pmos"]
    vdd = corner["vdd"]
    i_ai = design["ratio_ai"] * design["ibias_a"]
    i_half = 4 * i_ai
    r_s = sizes["r_s"]["r_ohm"]
    r_fb = sizes["r_fb"]["r_ohm"]
    vsb = -well_forward_v

    def device(table, name, current, vds, vsb, role):
        size = sizes[name]
        return point_at_current(table, size["w_um"], size["l_um"], current, clamp_vds(table, vds), vsb,
                                role, size.get("ng", 1), design.get("junctions"))

    vds_ln = vsd_lp = vsd_ai = vds_tia = 0.3
    i_ls = 0.0
    i_shift = SHIFT_CURRENT_A
    for round_index in range(ROUNDS):
        ln = device(nmos, "m_ln", i_half, vds_ln, vsb, "M_LN")
        # M_LN's gate is on VDD unless the clamp pulls it down to keep the room
        z = vdd - max(ln.vgs, clamp_room(corner["temp"]))
        lp = device(pmos, "m_lp", i_half, vsd_lp, 0.0, "M_LP")
        # the follower's drain is on VDD and its source on M_LP's gate
        sh = device(nmos, "m_shift", i_shift, lp.vgs, 0.0, "M_SH")
        x = vdd - lp.vgs + sh.vgs
        source_ai = z - i_ai * r_s
        ai = device(pmos, "m_ai", i_ai, vsd_ai, vsb, "M_AI")
        i_tia = 2 * i_ai + i_ls
        tia = device(nmos, "m_tia", i_tia, vds_tia, 0.0, "M_TIA")
        out = tia["vdsat"] + SERVO_STEP_V
        i_ls = max((tia.vgs - out) / r_fb, 0.0)
        vds_ln, vsd_lp, vsd_ai, vds_tia = x - z, vdd - x, source_ai - out, out
        # the follower's current moves X by a few mV only, so the stack settles first
        if round_index >= ROUNDS // 3:
            i_shift = mirror_chain(design, vdd, source_ai - ai.vgs, vdd - lp.vgs, tables)["i_shift"]
    if vds_ln <= 0 or vsd_lp <= 0 or vsd_ai <= 0:
        raise SizingError(f"{corner['name']}: the stack has no room (V_DS of M_LN {vds_ln:.3f} V, "
                          f"M_LP {vsd_lp:.3f} V, M_AI {vsd_ai:.3f} V)")
    # the points above were taken at the clamped guesses; report them at the solved voltages
    ln.vds, lp.vds, ai.vds, tia.vds = vds_ln, vsd_lp, vsd_ai, vds_tia
    return Stack(corner=corner, vdd=vdd, z=z, x=x, out=out, source_ai=source_ai,
                 v_aib=source_ai - ai.vgs, vg_ln=z + ln.vgs, i_half=i_half, i_ai=i_ai, i_tia=i_tia, i_ls=i_ls,
                 lp=lp, ln=ln, sh=sh, ai=ai, tia=tia, i_shift=i_shift)
