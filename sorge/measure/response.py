"""IF response figures of the ifbw bench: the -3 dB bandwidth and the peaking (doc/benches.rst, ifbw)."""

import numpy as np

from sorge.measure.values import MeasureError


def _check(frequencies, gains_db):
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if frequencies.shape != gains_db.shape or frequencies.size < 2:
        raise MeasureError("a response needs at least two tones, each with one gain")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains_db))):
        raise MeasureError("a response holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the tones of a response must rise in frequency")
    return frequencies, gains_db


# tones of the one-pole fit that estimates the gain at low IF
FIT_TONES = 3


def low_if_gain(frequencies, gains_db):
    """The gain at low IF, in dB: 1/|H|^2 = a + b f^2 fitted to the lowest tones gives a
    one-pole response's gain at DC; where the tones do not fall like one pole, or the fit
    lies under the lowest tone, the lowest tone's gain stands."""
    frequencies, gains_db = _check(frequencies, gains_db)
    count = min(FIT_TONES, frequencies.size)
    inverse = 10 ** (-gains_db[:count] / 10)
    slope, intercept = np.polyfit(frequencies[:count] ** 2, inverse, 1)
    if slope <= 0 or intercept <= 0:
        return float(gains_db[0])
    return float(max(-10 * np.log10(intercept), gains_db[0]))


def bandwidth(frequencies, gains_db, drop_db=3.0, reference_db=None):
    """The first frequency at which the gain falls drop_db under the reference, by default
    the lowest tone's gain.

    The crossing is interpolated linearly in dB against log frequency between the two tones
    that bracket it. A response that stays above the level over the whole grid has no
    crossing there, and that is an error, never the top of the grid.
    """
    frequencies, gains_db = _check(frequencies, gains_db)
    level = (gains_db[0] if reference_db is None else reference_db) - drop_db
    below = np.nonzero(gains_db < level)[0]
    if below.size and below[0] == 0:
        # the level lies over the lowest tone: the crossing comes before the grid starts
        raise MeasureError(f"the gain falls {drop_db:g} dB before the grid's first tone at {frequencies[0] / 1e6:g} MHz")
    if below.size == 0:
        raise MeasureError(
            f"no -{drop_db:g} dB crossing up to {frequencies[-1] / 1e6:g} MHz, the last tone of the grid")
    upper = below[0]
    lower = upper - 1
    share = (level - gains_db[lower]) / (gains_db[upper] - gains_db[lower])
    span = np.log(frequencies[upper] / frequencies[lower])
    return float(frequencies[lower] * np.exp(share * span))


def peaking(frequencies, gains_db):
    """How far the greatest gain on the grid rises over that of the lowest tone, in dB."""
    frequencies, gains_db = _check(frequencies, gains_db)
    return float(np.max(gains_db) - gains_db[0])
