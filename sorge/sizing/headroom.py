"""The headroom condition at one corner, from the tables with V_SB.

The gate chain needs VDD - V_AIB >= V_GS,LN + V_SG,AI + I_AI R_S with V_AIB at or above
ground, where the well bias may forward-bias M_LN and the AI devices up to its range.
The output chain needs Z - (OUT + v_out,peak) >= V_DSAT,AI + I_AI R_S + 50 mV, and the
inverter window V_GS,LN - V_DSAT,n - V_DSAT,p >= 100 mV.
"""

import math

from sorge.sizing import bias
from sorge.sizing.device import clamp_vds, point_at_current

SAT_MARGIN_V = 0.05
WINDOW_V = 0.1


def gate_chain_slack(design, corner, tables, forward_v):
    half = bias.solve(design, corner, tables, well_forward_v=forward_v)
    need = half.ln.vgs + half.ai.vgs + half.i_ai * design["size"]["r_s"]["r_ohm"]
    return corner["vdd"] - need


def bench_terms(half, design, tables):
    """The dc bench's three headroom terms at the operating point, in V: how far V_AIB can
    fall before the replica's sink leaves saturation, the AI devices' margin less the
    guard and the output peak, and the inverter window."""
    rule = design["headroom"]
    sink = design["size"][rule.get("sink_size", "m_sink")]
    sink_point = point_at_current(tables["nmos"], sink["w_um"], sink["l_um"], design["ibias_a"],
                                  clamp_vds(tables["nmos"], half.v_aib), 0.0, "M_AI_SINK")
    gate = half.v_aib - sink_point["vdsat"]
    output = half.ai.vds - half.ai["vdsat"] - 1e-3 * (rule["output_mv"] + rule["v_out_peak_mv"])
    window = (half.vdd - half.z) - half.ln["vdsat"] - half.lp["vdsat"] - 1e-3 * rule["window_mv"]
    return {"gate": gate, "output": output, "window": window}


def check(design, corner, tables, spec, gain):
    """Slacks of the three parts, in V; the gate chain with the well bias's whole range."""
    forward = spec["sizing"]["well_forward_v"]
    gate = gate_chain_slack(design, corner, tables, forward)
    half = bias.solve(design, corner, tables)
    emf = math.sqrt(8 * spec["signal"]["source_ohm"] * 1e-3 * 10 ** (spec["signal"]["tone_dbm"] / 10))
    swing = gain * emf / 2
    output = half.z - (half.out + swing) - (half.ai["vdsat"] + half.i_ai * design["size"]["r_s"]["r_ohm"]
                                           + SAT_MARGIN_V)
    window = (half.vdd - half.z) - half.ln["vdsat"] - half.lp["vdsat"] - WINDOW_V
    return {"gate_chain": gate, "output_chain": output, "inverter_window": window}
