"""Figures of the negative rail and of the bench starts that hold it, from waveforms.

The power-on runs, the hold-and-release start of the transient benches and the noise
bench's held operating point all reduce to these few measures. Each function takes arrays
on the uniform time grid that linearize and wrdata give, and raises MeasureError on input
it cannot judge. No bench calls them yet (doc/neg_rail.rst).
"""

import itertools
import math

import numpy as np

from sorge.measure.spectrum import STEP_TOLERANCE
from sorge.measure.values import MeasureError

# limits of the rail's rows
DRIFT_SPAN = 100e-9
DRIFT_LIMIT_MV = 2.0
MATCH_LIMIT = 0.02
SETTLED_ERROR_LIMIT_MV = 50.0
TERMINAL_LIMIT_VDD = 1.1
STACK_CURRENT_LIMIT = 0.05


def _grid(time, *vectors):
    """Checks the time grid and that every vector matches it and is finite."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise MeasureError("the waveform holds fewer than three samples")
    if not np.all(np.isfinite(time)):
        raise MeasureError("the time column holds a value that is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > STEP_TOLERANCE * np.mean(steps):
        raise MeasureError("the time column is not a uniform rising grid")
    for vector in vectors:
        vector = np.asarray(vector, dtype=float)
        if vector.shape != time.shape:
            raise MeasureError(f"a vector has {vector.size} samples against {time.size} times")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("a vector holds a value that is not finite")
    return time, float(np.mean(steps))


def _last_periods(time, step, span, period):
    """The sample count of the whole LO periods that fit in span at the end of the run."""
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"the LO period {period!r} is not a positive number")
    periods = math.floor(span / period + 1e-9)
    if periods < 1:
        raise MeasureError(f"a span of {span:g} s holds no whole LO period of {period:g} s")
    count = round(periods * period / step)
    if count < 2 or count > len(time) - 1:
        raise MeasureError(f"the run spans {time[-1] - time[0]:g} s, less than {periods} LO periods")
    return count


def cycle_mean(time, values, period, periods=10, end=None):
    """Mean of values over the last whole LO periods before end (the run's end if None)."""
    time, step = _grid(time, values)
    values = np.asarray(values, dtype=float)
    if end is not None:
        keep = time <= end + step / 2
        time, values = time[keep], values[keep]
        if len(time) < 3:
            raise MeasureError(f"the run starts after {end:g} s")
    count = _last_periods(time, step, periods * period, period)
    return float(np.mean(values[-count:]))


def drift_mv(time, values, period, span=DRIFT_SPAN):
    """Cycle mean at the run's end less that span earlier, in mV."""
    time = np.asarray(time, dtype=float)
    if time[-1] - time[0] < span + 10 * period:
        raise MeasureError(f"the run spans {time[-1] - time[0]:g} s, too short for a drift over {span:g} s")
    late = cycle_mean(time, values, period)
    early = cycle_mean(time, values, period, end=time[-1] - span)
    return (late - early) * 1e3


def lo_pump_ua(time, currents, period, periods=10):
    """Sum over the LO pins of the mean positive current into the pump, in uA."""
    if not currents:
        raise MeasureError("no LO-pin current of the pump was given")
    time, step = _grid(time, *currents.values())
    count = _last_periods(time, step, periods * period, period)
    total = 0.0
    for values in currents.values():
        values = np.asarray(values, dtype=float)[-count:]
        total += float(np.mean(np.clip(values, 0.0, None)))
    return total * 1e6


def largest_terminal(time, nodes, devices):
    """(volts, device, pair): the largest voltage between two terminals of a device.

    nodes maps a net to its waveform, with 'vss' at ground if absent; devices maps a device
    name to its terminal nets."""
    if not devices:
        raise MeasureError("no device was given")
    waves = dict(nodes)
    _grid(time, *waves.values())
    waves.setdefault("vss", np.zeros(len(time)))
    worst = (-1.0, None, None)
    for name, nets in devices.items():
        missing = [net for net in nets if net not in waves]
        if missing:
            raise MeasureError(f"{name} has terminal nets without a waveform: {', '.join(missing)}")
        for first, second in itertools.combinations(sorted(set(nets)), 2):
            value = float(np.max(np.abs(np.asarray(waves[first]) - np.asarray(waves[second]))))
            if value > worst[0]:
                worst = (value, name, (first, second))
    if worst[1] is None:
        raise MeasureError("no device has two distinct terminal nets")
    return worst


def current_match(operating_point, transient_mean, limit=MATCH_LIMIT):
    """Relative difference of the two supply currents; MeasureError past the limit."""
    for value in (operating_point, transient_mean):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"a supply current of {value!r} A cannot be compared")
    difference = (operating_point - transient_mean) / transient_mean
    if abs(difference) > limit:
        raise MeasureError(f"the operating point draws {operating_point * 1e3:.4f} mA against the "
                           f"transient's {transient_mean * 1e3:.4f} mA, {difference * 100:+.2f} %, "
                           f"past {limit * 100:g} %; is V_NEG held at its cycle mean?")
    return difference
