"""In-band IIP3: the lower of the LNTA's term and the output-room term.

Both are given as the available power of the differential source, whose EMF reaches
the pins unloaded because the gates draw little current.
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


def iip3(lnta_dbm, room_dbm):
    return min(lnta_dbm, room_dbm)
