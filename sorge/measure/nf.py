"""The NF model's arithmetic: the LNTA's noise factor, the baseband noise referred to the
source over both sidebands, the flicker corner and the frozen mixer's conduction count."""

import math

import numpy as np

from sorge.measure.values import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def source_density(r_source):
    """Available-noise reference 4 k T0 R of the source, in V^2/Hz of its EMF."""
    if not (math.isfinite(r_source) and r_source > 0):
        raise MeasureError(f"a source resistance of {r_source!r} ohm has no noise reference")
    return 4 * BOLTZMANN * T0 * r_source


def lnta_noise_factor(inoise, r_source):
    """Noise factor of the RF part from its input-referred noise with a noiseless source.

    inoise is the noise density referred to the source EMF, in V/sqrt(Hz), of a deck whose
    source resistors carry no noise of their own.
    """
    if not (math.isfinite(inoise) and inoise >= 0):
        raise MeasureError(f"input-referred noise {inoise!r} is no density")
    return 1 + inoise**2 / source_density(r_source)


def dsb_noise_factor(f_lnta, baseband_density, gain_emf, r_source):
    """DSB noise factor of the whole path.

    The source and the LNTA reach the IF output from both sidebands, each with the
    conversion gain gain_emf (IF output over source EMF). The baseband part adds its output
    density once.
    """
    if gain_emf <= 0 or not math.isfinite(gain_emf):
        raise MeasureError(f"conversion gain {gain_emf!r} cannot refer the baseband noise")
    if f_lnta < 1:
        raise MeasureError(f"an LNTA noise factor of {f_lnta:g} is under one")
    if baseband_density < 0 or not math.isfinite(baseband_density):
        raise MeasureError(f"baseband density {baseband_density!r} is no density")
    source_at_output = 2 * gain_emf**2 * source_density(r_source)
    return f_lnta + baseband_density**2 / source_at_output


def to_db(factor):
    return 10 * math.log10(factor)


def flicker_corner(frequencies, densities, f_top):
    """IF at which the output density is 3 dB above its white floor.

    The white floor w comes from a least-squares fit of density^2 = w^2 + K/f over the
    sweep's last decade up to f_top, so that a flicker tail still present there does not
    lift the floor. Where the fit finds no positive w^2, or one above the least density of
    that decade, the least density stands in. Going down in frequency from f_top, the
    corner is where the density first exceeds the floor by 3 dB, interpolated in log
    density against log frequency. Returns (corner, floor, bound): where the density never
    rises 3 dB over the floor on the sweep, the corner lies below the sweep's first point,
    which is returned as an upper bound with bound True.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.shape != densities.shape or frequencies.size < 2:
        raise MeasureError("a noise sweep needs two or more points, each with one density")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasureError("a noise sweep holds a frequency that is not positive and finite")
    if not (np.all(np.isfinite(densities)) and np.all(densities > 0)):
        raise MeasureError("a noise sweep holds a density that is not positive and finite")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("a noise sweep must rise in frequency")
    inside = np.nonzero(frequencies <= f_top * (1 + 1e-9))[0]
    if inside.size < 2:
        raise MeasureError(f"the sweep has fewer than two points up to {f_top:g} Hz")

    top = inside[-1]
    decade = inside[frequencies[inside] >= frequencies[top] / 10 * (1 - 1e-9)]
    least = float(np.min(densities[decade]))
    floor = least
    if decade.size >= 2:
        matrix = np.column_stack([np.ones(decade.size), 1 / frequencies[decade]])
        (white, _), *_ = np.linalg.lstsq(matrix, densities[decade] ** 2, rcond=None)
        if 0 < white < least**2:
            floor = math.sqrt(white)

    level = floor * math.sqrt(2)
    above = np.nonzero(densities[:top + 1] > level)[0]
    if above.size == 0:
        return float(frequencies[0]), float(floor), True
    upper = above[-1]
    if upper == top:
        raise MeasureError(f"the density at {frequencies[top]:g} Hz is already 3 dB over the "
                           "white floor, so the corner lies above the band")
    lower = upper + 1
    share = math.log(level / densities[upper]) / math.log(densities[lower] / densities[upper])
    corner = frequencies[upper] * (frequencies[lower] / frequencies[upper]) ** share
    return float(corner), float(floor), False


def conducting(transfers, threshold=0.5):
    """Count of TIA inputs that follow a mixer input, from |v(IN)/v(M)| at a low frequency."""
    count = 0
    for name, ratio in transfers.items():
        if not math.isfinite(ratio) or ratio < 0:
            raise MeasureError(f"the transfer to {name} is {ratio!r}")
        count += ratio > threshold
    return count


def commuted_resistance(conductance, capacitance, f_lo):
    """Resistance that a 25 % mixer's RF node shows each TIA input at baseband.

    The node behind C_M is joined to each TIA input for a quarter of the LO period, long
    against R_on C. At each phase's start the node's charge moves from the last input's
    level to the new one's, so each input supplies C f_LO per volt, and it feeds the node's
    conductance for a quarter period, G/4 per volt.
    """
    if capacitance < 0 or conductance < 0 or f_lo <= 0:
        raise MeasureError(f"a mixer input of {conductance:g} S and {capacitance:g} F is no passive node")
    admittance = capacitance * f_lo + conductance / 4
    if admittance == 0:
        raise MeasureError("a mixer input with no admittance shows the TIAs no resistance")
    return 1 / admittance
