"""In-band IIP3: the lowest of the LNTA's g_m3 term, its swing term at X and the
output-room term.

All are given as the available power of the differential source, whose EMF reaches the
pins unloaded because the gates draw little current. The swing term takes IP3 where the
RF swing at X reaches the room that M_LP and M_LN leave between their saturation edges,
the mean of their two margins.
"""

import math

# an output that clips at a room of V has its third-order intercept about 10 dB above
OUTPUT_ROOM_TO_IP3_DB = 10.0


def _dbm(emf, source_ohm):
    return 10 * math.log10(emf ** 2 / (8 * source_ohm) / 1e-3)


def lnta_term(a1, a3, k_in, source_ohm):
    """From the inverter's Taylor terms a1 = g_m,p + g_m,n and a3 = (g_m3,p + g_m3,n)/6;
    each half's gate sees k_IN of half the EMF."""
    if a3 == 0:
        return math.inf
    gate_amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return _dbm(2 * gate_amplitude / k_in, source_ohm)


def room_term(room_v, gain, source_ohm):
    """From the room each output has above the AI's saturation edge; the differential
    output swings twice that before one side reaches it."""
    oip3_amplitude = 2 * max(room_v, 1e-6) * 10 ** (OUTPUT_ROOM_TO_IP3_DB / 20)
    return _dbm(oip3_amplitude / gain, source_ohm)


def swing_term(margin_p, margin_n, x_per_emf, source_ohm):
    """From the room at X: x_per_emf is the RF amplitude at X per volt of source EMF."""
    room = max((margin_p + margin_n) / 2, 1e-6)
    return _dbm(room / x_per_emf, source_ohm)


def iip3(*terms_dbm):
    return min(terms_dbm)
