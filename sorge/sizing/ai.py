"""The active inductor: the impedance looking into an AI device from Z (thesis, "Low-Power
Wideband Receiver Front-End Design for Short-Range IoT Applications", equation 4.5)."""

import numpy as np


def impedance(frequency, gm, r_s, r_ai, c_ai, c_par):
    """Z_AI with its source resistor R_S, in parallel with the parasitic C_par."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    core = (gm * r_s * (r_ai * c_ai * s + 1) + r_ai * c_ai * s) / (gm * r_s * c_ai * s + gm + c_ai * s)
    return 1 / (1 / core + s * c_par)
