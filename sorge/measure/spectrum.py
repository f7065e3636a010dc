"""Tone amplitudes of the transient benches' waveforms.

The decks resample their vectors onto a uniform grid with ngspice's linearize and write them
with wrdata, a time column before every value column. A tone is read as one DFT bin over the
last whole window of the file. Every tone must complete a whole number of periods in that
window, so that no leakage from the large tones reaches the small products beside them.
"""

from pathlib import Path

import numpy as np

from sorge.measure.values import MeasureError

# grid steps may differ by this share of the step, the rounding of wrdata's 15 digits
STEP_TOLERANCE = 1e-6
# a tone may be off a whole number of periods in the window by this many periods
COHERENCE_TOLERANCE = 1e-6


class WaveformError(MeasureError):
    pass


def read_waveform(path, names):
    """Time and the named vectors from a wrdata file, in the order the deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path.name} not found in {path.parent}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] < 2:
        raise WaveformError(f"{path.name} holds {data.shape[0]} rows")
    if data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path.name} has {data.shape[1]} columns where {2 * len(names)} were written")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path.name} holds a value that is not finite")

    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise WaveformError(f"{path.name}: the time columns differ")
    steps = np.diff(time)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise WaveformError(f"{path.name} is not on a uniform, rising time grid")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def last_window(time, vectors, window):
    """The samples of the last whole window, as many as fit its length exactly."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    count = round(window / step)
    if count < 2 or abs(count * step - window) > 1e-3 * step:
        raise WaveformError(f"a window of {window:g} s is no whole number of {step:g} s steps")
    if count > len(time) - 1:
        raise WaveformError(
            f"the waveform spans {time[-1] - time[0]:g} s, less than the {window:g} s window")
    return time[-count:], {name: values[-count:] for name, values in vectors.items()}


def tone(time, values, frequency):
    """Complex peak amplitude of one tone over the window, from a single DFT bin."""
    count = len(time)
    step = (time[-1] - time[0]) / (count - 1)
    periods = frequency * count * step
    if abs(periods - round(periods)) > COHERENCE_TOLERANCE:
        raise WaveformError(
            f"{frequency:g} Hz makes {periods:.6f} periods in the window, not a whole number")
    if frequency >= 0.5 / step:
        raise WaveformError(f"{frequency:g} Hz is above the grid's Nyquist frequency {0.5 / step:g} Hz")
    phase = np.exp(-2j * np.pi * frequency * time)
    scale = 1.0 if frequency == 0 else 2.0
    return scale * np.sum(values * phase) / count


def amplitude(time, values, frequency):
    return abs(tone(time, values, frequency))
