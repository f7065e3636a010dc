"""The LNTA: g_m,eff with each device's gate divider and M_LN's loss to C_Z, and the
output impedance at X, at the RF tone."""

import math


def lnta(stack, design, spec, c_mixer=0.0):
    """g_m,eff, the gate dividers, k_Z and the LNTA output impedance at the RF tone;
    c_mixer is what the mixer's switches add at X through C_M."""
    sizes = design["size"]
    omega = 2 * math.pi * spec["signal"]["rf_hz"][0]
    lp, ln = stack.lp, stack.ln
    c_in = sizes["c_in"]["c_pf"] * 1e-12
    z_cz = 1 / (1j * omega * sizes["c_z"]["c_pf"] * 1e-12)
    k_z = abs(1 / (1 + (ln["gm"] + ln["gmb"]) * z_cz))
    g_out = lp["gds"] + ln["gds"] * k_z
    c_x = lp["cgd"] + ln["cgd"] + lp["cdb"] + ln["cdb"] + stack.sh["cgg"] + c_mixer
    z_out = 1 / (g_out + 1j * omega * c_x)
    gm_raw = lp["gm"] + ln["gm"] * k_z
    gain_x = gm_raw * abs(z_out)
    k_in_p = c_in / (c_in + lp["cgg"] + (1 + gain_x) * lp["cgd"])
    k_in_n = c_in / (c_in + ln["cgg"] + (1 + gain_x) * ln["cgd"])
    gm_eff = lp["gm"] * k_in_p + ln["gm"] * k_in_n * k_z
    return {"gm_eff": gm_eff, "k_in_p": k_in_p, "k_in_n": k_in_n, "k_z": k_z, "z_out": z_out}
