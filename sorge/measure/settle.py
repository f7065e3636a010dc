"""Settling and overshoot of bias nets in the start-up and bias-step benches.

A net's final value is its mean over the last stretch of the run. It has settled once it
stays within a band of that value to the end, and the run must show it inside the band for
a hold time before the end, or else the net never settled and no figure is given.

The overshoot is the largest swing past the final value that follows the net's largest
excursion from it, in % of that excursion. For a net that steps from one value to another
the largest excursion is the step itself, and the measure is the usual overshoot. A net
that a loop holds, and that a disturbance kicks away and the loop brings back, has almost
no net step; there the measure is the swing back past the final value against the kick,
which for a second-order loop follows the same damping law. A net that is kicked one way
and then drawn slowly the other way, with no swing back after its largest excursion, has
none. A net whose largest excursion is under a floor is reported as not judged.

The overshoot mixes the loop's damping with any fast path that moves the net at once: a
fast share of the move dilutes a ringing loop's overshoot, and a fast kick followed by a
slow relaxation reads as overshoot with no ringing at all. The ringing is the damping
alone: the second swing past the final value against the first, in %. A fast path that
has finished moving scales both swings alike, so the ratio stays that of the loop, and for
a second-order loop it equals the loop's own step overshoot. A net with no first swing
past its final value, or with one under a tenth of its largest excursion, is not judged for
ringing and reads 0; a loop whose fast share keeps its first swing under a tenth of the
move goes unjudged this way. A step's edge can kick a net past its final value for a few
tens of ns through the junctions, after which the loops bring it back from the far side;
such a run under 100 ns is a glitch, not a swing, and is left out. The first swing is the
largest run back past the final value and the second the largest run on the far side after
it, because a 30 uV wiggle of a well line lasting a few hundred ns once stood for the
second swing and read 2.5 % where the swings gave 42 %.
"""

import numpy as np

from sorge.measure.values import MeasureError


# a first swing past the final value under this share of the largest excursion is not judged
# for ringing: the ratio of two small swings says little of a loop's damping (36 % after a
# 5 % overshoot of V_LS at tt)
RING_SHARE = 0.10
# a run past the final value shorter than this is a coupling glitch, in s: the glitches on
# the bias-step runs last 65 ns at most, and the fastest loop, the sink's at 2.4 MHz, swings
# for about 200 ns
GLITCH = 100e-9


class NotSettled(MeasureError):
    pass


def final_value(time, values, window):
    """Mean over the last window of the run."""
    if time[-1] - time[0] <= window:
        raise MeasureError(f"the run spans {time[-1] - time[0]:g} s, not more than the {window:g} s window")
    return float(np.mean(values[time >= time[-1] - window]))


def settling_time(time, values, start, band, hold, name):
    """Time from start until the net stays within band of its final value to the end.

    Fails when the net is outside the band at any point of the last hold, since a figure
    for a net still moving at the end of the run would only say how long the run was.
    """
    if band <= 0:
        raise MeasureError(f"{name}: a settling band of {band:g} V")
    final = final_value(time, values, hold / 2)
    outside = np.abs(values - final) > band
    outside[time < start] = False
    if np.any(outside & (time >= time[-1] - hold)):
        raise NotSettled(f"{name} is still moving at the end of the run: outside +-{band * 1e3:.3g} mV "
                         f"of {final * 1e3:.4g} mV within the last {hold * 1e6:g} us")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[min(last + 1, len(time) - 1)] - start)


def largest_excursion(values, final):
    """The net's distance from final, the index of its largest excursion and that excursion."""
    error = values - final
    peak = int(np.argmax(np.abs(error)))
    return error, peak, float(abs(error[peak]))


def overshoot_pct(values, final, floor):
    """The largest swing past final after the largest excursion, in % of that excursion.

    Returns None when the largest excursion is under floor.
    """
    error, peak, largest = largest_excursion(values, final)
    if largest < floor:
        return None
    back = -np.sign(error[peak]) * error[peak:]
    return 100.0 * max(float(np.max(back)), 0.0) / largest


def swings(time, error, shortest):
    """The runs of one sign of error, each as (sign, largest distance), without glitches.

    A run shorter than shortest is a glitch, not a loop's swing: it is dropped, and the runs
    on either side of it, which then have the same sign, are merged.
    """
    sign = np.sign(error)
    starts = np.r_[0, np.nonzero(np.diff(sign))[0] + 1]
    ends = np.r_[starts[1:], len(error)]
    runs = []
    for first, last in zip(starts, ends):
        if sign[first] == 0:
            continue
        if first > 0 and time[last - 1] - time[first] < shortest:
            continue
        size = float(np.max(np.abs(error[first:last])))
        if runs and runs[-1][0] == sign[first]:
            runs[-1] = (sign[first], max(runs[-1][1], size))
        else:
            runs.append((sign[first], size))
    return runs


def ringing_pct(time, values, final, floor, share, shortest):
    """The second swing past final against the first, after the largest excursion, in %.

    A swing is a run on one side of final, taken at its largest distance from it; runs
    shorter than shortest do not count. The first swing is the largest run back past final
    from the excursion's side, and the second the largest run on the excursion's side after
    it, so that a small wiggle between them cannot stand for either. A first swing under
    share of the largest excursion counts as none and gives 0, as does a net with no second
    swing. Returns None when the largest excursion is under floor.
    """
    error, peak, largest = largest_excursion(values, final)
    if largest < floor:
        return None
    runs = swings(time[peak:], error[peak:], shortest)
    back = [(size, index) for index, (_, size) in enumerate(runs) if index % 2 == 1]
    if not back:
        return 0.0
    first, where = max(back)
    later = [size for index, (_, size) in enumerate(runs) if index % 2 == 0 and index > where]
    if first < share * largest or not later:
        return 0.0
    return 100.0 * max(later) / first


def step_response(time, values, step_time, before, hold, floor, share, least_band, name):
    """Step, overshoot in %, settling time and the first swing of a net after a step at step_time.

    The step is the final value less the mean over `before` ahead of step_time. The settling
    band is share of the net's first swing, but never under least_band.
    """
    if step_time - before < time[0]:
        raise MeasureError(f"{name}: the run starts after the {before:g} s before the step")
    ahead = values[(time >= step_time - before) & (time < step_time)]
    if len(ahead) < 2:
        raise MeasureError(f"{name}: fewer than two samples before the step")
    initial = float(np.mean(ahead))
    final = final_value(time, values, hold / 2)
    after = values[time >= step_time]
    swing = float(np.max(np.abs(after - final)))
    band = max(share * swing, least_band)
    settle = settling_time(time, values, step_time, band, hold, name)
    return {"step": final - initial, "swing": swing, "overshoot_pct": overshoot_pct(after, final, floor),
            "ringing_pct": ringing_pct(time[time >= step_time], after, final, floor, RING_SHARE, GLITCH),
            "settle": settle}
