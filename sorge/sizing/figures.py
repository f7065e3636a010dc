"""Predicted figures of the CRR at one corner, by the design equations on the tables.

Conversion gain is (sqrt 2/pi) g_m,eff R_FB k_TIA k_X, where g_m,eff already carries the
gate divider k_IN of each device and M_LN's loss to C_Z (k_Z). k_X divides the RF
current at X between the LNTA's own output impedance and the mixer's input impedance,
which is the switch resistance plus the TIA input impedance reflected by the 25 %
mixer. Each TIA input takes current from both halves, so the reflection factor is
twice the single-ended 2/pi^2. The IF response comes from a nodal solution of the TIA
with its input and load capacitances. IIP3 is the lowest of the LNTA's g_m3 term, its
swing term at X and the output-room term. NF is the LNTA term 2 gamma/(g_m,eff R_S) plus the baseband resistors and
devices referred to the input, in double-sideband form.
"""

import math

from sorge.sizing import equations, linearity, lnta, mixer, tia

BOLTZMANN = 1.380649e-23
# bias branches outside the stacks, as budgeted
BIAS_CURRENT_A = 0.1e-3


def _kelvin(corner):
    return corner["temp"] + 273.15


def predict(stack, design, spec, tables):
    sizes = design["size"]
    r_fb = sizes["r_fb"]["r_ohm"]
    corner = stack.corner
    kelvin = _kelvin(corner)
    # each X node feeds four switches through C_M, each TIA input takes two
    c_switch = mixer.switch_capacitance(stack, design, tables)
    front = lnta.lnta(stack, design, spec, c_mixer=4 * c_switch)
    r_on, _ = mixer.switch_resistance(stack, design, tables)
    back = tia.tia(stack, design, spec, spec["signal"]["if_hz"])
    z_in_x = mixer.input_impedance(r_on, back["z_in"])
    k_x = mixer.current_share(front["z_out"], z_in_x)
    # g_m,eff already carries k_IN and k_Z
    gain = equations.conversion_gain(front["gm_eff"], r_fb, k_tia=back["k_tia"], k_x=k_x)
    gain_db = 20 * math.log10(gain)

    source_conductance = mixer.REFLECTION / (r_on + abs(front["z_out"]))
    bw_hz, peaking_db = tia.bandwidth(stack, design, spec, source_conductance, c_input=2 * c_switch)

    # noise: the LNTA term, then the baseband at each output, both outputs of the pair
    source_ohm = spec["signal"]["source_ohm"]
    thermal = 4 * BOLTZMANN * kelvin
    lnta_noise = 2 * (stack.lp["sid"] + stack.ln["sid"] * front["k_z"] ** 2) / front["gm_eff"] ** 2
    r_sink = sizes["r_sink"]["r_ohm"]
    r_ls = sizes["r_ls_source"]["r_ohm"]
    z_out_cl = 1 / stack.tia["gm"]
    # R_FB, the fixed sink and the degenerated I_LS source at each input, the TIA and its AI and NC drains
    baseband = (thermal * r_fb + thermal / r_sink * r_fb ** 2 + thermal / r_ls * r_fb ** 2
                + stack.tia["sid"] * z_out_cl ** 2 + 2 * stack.ai["sid"] * z_out_cl ** 2)
    baseband_in = 2 * baseband / (2 * gain ** 2)
    factor = 1 + (lnta_noise + baseband_in) / (thermal * source_ohm)
    nf_db = 10 * math.log10(factor)

    # IIP3: the LNTA's g_m3 and its swing at X, and the room above the AI's edge at the output
    a1 = stack.lp["gm"] + stack.ln["gm"]
    a3 = (stack.lp["gm3"] + stack.ln["gm3"]) / 6
    iip3_lnta = linearity.lnta_term(a1, a3, front["gm_eff"] / a1, source_ohm)
    margins = stack.margins()
    # each half's gates see half the EMF; the mixer's share of the RF current sets X
    x_per_emf = front["gm_eff"] * k_x * abs(z_in_x) / 2
    iip3_swing = linearity.swing_term(margins["M_LP"], margins["M_LN"], x_per_emf, source_ohm)
    room = stack.source_ai - stack.ai["vdsat"] - stack.out
    iip3_room = linearity.room_term(room, gain, source_ohm)

    # each I_LS source feeds R_FB and the fixed sink R_D at its TIA input
    i_source = stack.i_ls + stack.tia.vgs / sizes["r_sink"]["r_ohm"]
    idd = 2 * stack.i_half + 4 * i_source + BIAS_CURRENT_A + design["ibias_a"]
    return {
        "gain_db": gain_db,
        "bw_mhz": bw_hz / 1e6,
        "peaking_db": peaking_db,
        "nf_dsb_db": nf_db,
        "iip3_dbm": linearity.iip3(iip3_lnta, iip3_swing, iip3_room),
        "iip3_lnta_dbm": iip3_lnta,
        "iip3_swing_dbm": iip3_swing,
        "iip3_room_dbm": iip3_room,
        "idd_ma": idd * 1e3,
        "i_ls_ua": i_source * 1e6,
        "sat_margin_mv": 1e3 * min(margins.values()),
        "gm_eff_ms": front["gm_eff"] * 1e3,
        "k_x": k_x,
        "k_tia": back["k_tia"],
        "k_in_p": front["k_in_p"],
        "k_in_n": front["k_in_n"],
        "k_z": front["k_z"],
        "tia_loop_gain": back["loop_gain"],
        "r_on_ohm": r_on,
        "z_in_x_ohm": abs(z_in_x),
    }
