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
ringing and reads 0. A loop whose fast share keeps its first swing under a tenth of the
move goes unjudged this way, and a coupling glitch past the final value of more than a
tenth would be taken for a first swing.
"""

import numpy as np

from sorge.measure.values import MeasureError


# a first swing past the final value under this share of the largest excursion is not judged
# for ringing: the ratio of two small swings says little of a loop's damping, and a step's
# coupling glitch crosses the final value for a few ns (PWL by 5 % of its move at ss_cold
# on a VDD step)
RING_SHARE = 0.10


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


def overshoot_pct(values, final, floor):
    """The largest swing past final after the largest excursion, in % of that excursion.

    Returns None when the largest excursion is under floor.
    """
    error = values - final
    peak = int(np.argmax(np.abs(error)))
    largest = float(abs(error[peak]))
    if largest < floor:
        return None
    back = -np.sign(error[peak]) * error[peak:]
    return 100.0 * max(float(np.max(back)), 0.0) / largest


def ringing_pct(values, final, floor, share):
    """The second swing past final against the first, after the largest excursion, in %.

    A swing starts when the net crosses final and is the largest distance from final before
    it crosses back. A first swing under share of the largest excursion
    counts as none and gives 0. Returns None when the largest excursion is under floor.
    """
    error = values - final
    peak = int(np.argmax(np.abs(error)))
    largest = float(abs(error[peak]))
    if largest < floor:
        return None
    sense = np.sign(error[peak])
    rest = -sense * error[peak:]
    crossed = np.nonzero(rest > 0)[0]
    if len(crossed) == 0:
        return 0.0
    rest = rest[crossed[0]:]
    back = np.nonzero(rest <= 0)[0]
    first = float(np.max(rest[:back[0]] if len(back) else rest))
    if first < share * largest:
        return 0.0
    if len(back) == 0:
        return 0.0
    rest = -rest[back[0]:]
    ahead = np.nonzero(rest < 0)[0]
    second = float(np.max(rest[:ahead[0]] if len(ahead) else rest))
    return 100.0 * max(second, 0.0) / first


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
            "ringing_pct": ringing_pct(after, final, floor, RING_SHARE), "settle": settle}
