"""The passive mixer: switch resistance and the input impedance it presents at X.

Each TIA input takes current from both halves, through one switch of each, so the
baseband impedance is reflected to X with twice the single-ended 2/pi^2 of a 25 % mixer.
"""

import math

from sorge.sizing.device import point_at_vgs

REFLECTION = 2 * 2 / math.pi ** 2


def switch_resistance(stack, design, tables):
    """R_on of one mixer switch: the gate's high level over the TIA input."""
    sizes = design["size"]
    switch = sizes["m_switch"]
    vdd = stack.vdd
    v_in = stack.tia.vgs
    # The 25 % LO swings rail to rail behind C_LO around V_LOB, 0.1 V over the TIA input,
    # so its high level is three quarters of the coupled swing over V_LOB. The body sits
    # at VSS, V_in under the source; the tables stop at V_SB = 0.4 V.
    nmos = tables["nmos"]
    body = min(v_in, float(nmos.axes["vsb"][-1]))
    c_lo = sizes["c_lo"]["c_pf"] * 1e-12
    low = point_at_vgs(nmos, switch["w_um"], switch["l_um"], 0.5, 0.05, body)
    coupling = c_lo / (c_lo + low["cgg"])
    vgs_on = min(0.1 + 0.75 * coupling * vdd, float(nmos.axes["vgs"][-1]))
    on = point_at_vgs(nmos, switch["w_um"], switch["l_um"], vgs_on, 0.05, body)
    return 1 / on["gds"], on


def switch_capacitance(stack, design, tables):
    """Drain junction and gate-drain charge of one switch while it is off, at the TIA
    input's level; the switches are symmetric, so it stands for either side."""
    switch = design["size"]["m_switch"]
    nmos = tables["nmos"]
    body = min(stack.tia.vgs, float(nmos.axes["vsb"][-1]))
    off = point_at_vgs(nmos, switch["w_um"], switch["l_um"], 0.0, 0.05, body,
                       switch.get("ng", 1), design.get("junctions"))
    return off["cdb"] + off["cgd"]


def input_impedance(r_on, z_in_tia):
    return r_on + REFLECTION * z_in_tia


def current_share(z_out_lnta, z_in_x):
    """k_X: the part of the LNTA's RF current that enters the mixer."""
    return abs(z_out_lnta / (z_out_lnta + z_in_x))
