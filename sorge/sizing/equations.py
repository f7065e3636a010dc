"""Design equations of the current-reuse receiver front-end."""

import math


def conversion_gain(gm_eff, r_fb, k_tia=1.0, k_x=1.0, k_in=1.0, k_z=1.0):
    """Differential I output over differential RF input of the 25 % double-balanced CRR.

    Each half's gates see half of the differential input, and the mixer's fundamental
    carries sqrt 2 / pi of the RF current to each TIA. The four factors are the losses of
    the TIA loop gain, the share of RF current that reaches the mixer, the gate divider and
    C_Z in M_LN's source.
    """
    return math.sqrt(2) / math.pi * gm_eff * r_fb * k_tia * k_x * k_in * k_z


def conversion_gain_db(gm_eff, r_fb, **losses):
    return 20 * math.log10(conversion_gain(gm_eff, r_fb, **losses))


def if_bandwidth_hz(r_fb, c_fb):
    """First estimate of the IF -3 dB point, the TIA feedback pole alone."""
    return 1 / (2 * math.pi * r_fb * c_fb)
