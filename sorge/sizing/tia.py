"""The TIA: loop gain, input impedance and the IF response with its capacitances."""

import math

import numpy as np

FREQUENCIES_HZ = np.logspace(6, 9.5, 400)


def tia(stack, design, spec, frequency):
    """TIA loop figures and input impedance at a baseband frequency."""
    sizes = design["size"]
    r_fb = sizes["r_fb"]["r_ohm"]
    c_fb = sizes["c_fb"]["c_pf"] * 1e-12
    gm_t = stack.tia["gm"]
    # the output node holds the TIA drain, one AI and one NC drain and the load
    g_o = stack.tia["gds"] + 2 * stack.ai["gds"]
    c_out = output_capacitance(stack, spec)
    omega = 2 * math.pi * frequency
    y_f = 1 / r_fb + 1j * omega * c_fb
    y_o = g_o + 1j * omega * c_out
    z_in = (1 + y_o / y_f) / (y_o + gm_t)
    k_tia = (gm_t * r_fb - 1) / (gm_t * r_fb + g_o * r_fb)
    loop_gain = gm_t / (g_o + 1 / r_fb)
    return {"k_tia": k_tia, "z_in": z_in, "loop_gain": loop_gain, "g_o": g_o}


def output_capacitance(stack, spec):
    """The load, the TIA's drain junction, and the drain junction and gate-drain charge of
    the one AI and one NC device on each output (their gates sit behind C_AI)."""
    return (spec["signal"]["load_pf"] * 1e-12 + stack.tia["cdb"]
            + 2 * (stack.ai["cdb"] + stack.ai["cgd"]))


def transimpedance(stack, design, spec, frequencies, source_conductance, c_input=0.0):
    """|V_out / I_in| of the TIA with its input capacitance, load and feedback network."""
    sizes = design["size"]
    r_fb = sizes["r_fb"]["r_ohm"]
    c_fb = sizes["c_fb"]["c_pf"] * 1e-12
    c_rf = sizes["c_rf"]["c_pf"] * 1e-12
    gm_t = stack.tia["gm"]
    g_o = stack.tia["gds"] + 2 * stack.ai["gds"]
    c_in = c_rf + stack.tia["cgg"] - stack.tia["cgd"] + c_input
    c_out = output_capacitance(stack, spec)
    s = 2j * math.pi * np.asarray(frequencies)
    y_f = 1 / r_fb + s * (c_fb + stack.tia["cgd"])
    y_i = source_conductance + s * c_in
    y_o = g_o + s * c_out
    # nodal equations: (y_i + y_f) v_i - y_f v_o = i ; (gm - y_f) v_i + (y_o + y_f) v_o = 0
    determinant = (y_i + y_f) * (y_o + y_f) + y_f * (gm_t - y_f)
    return np.abs(-(gm_t - y_f) / determinant)


def bandwidth(stack, design, spec, source_conductance, c_input=0.0):
    """-3 dB point against the IF reference, and the peaking over it, of the transimpedance."""
    response = transimpedance(stack, design, spec, FREQUENCIES_HZ, source_conductance, c_input)
    reference = transimpedance(stack, design, spec, [spec["signal"]["if_hz"]], source_conductance, c_input)[0]
    relative = 20 * np.log10(response / reference)
    beyond = np.nonzero((FREQUENCIES_HZ > spec["signal"]["if_hz"]) & (relative < -3.0))[0]
    bw = math.inf
    if len(beyond):
        # the -3 dB point between the grid's two neighbours, in dB against log frequency
        upper = beyond[0]
        share = (relative[upper - 1] + 3.0) / (relative[upper - 1] - relative[upper])
        bw = float(10 ** (np.log10(FREQUENCIES_HZ[upper - 1])
                          + share * (np.log10(FREQUENCIES_HZ[upper]) - np.log10(FREQUENCIES_HZ[upper - 1]))))
    peaking = float(max(0.0, relative[FREQUENCIES_HZ > spec["signal"]["if_hz"]].max()))
    return bw, peaking
