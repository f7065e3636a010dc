"""Tone amplitudes of the transient benches' waveforms.

The decks resample their vectors onto a uniform grid with ngspice's linearize and write them
with wrdata, a time column before every value column. A tone is read as one DFT bin over the
last whole window of the file. Every tone must complete a whole number of periods in that
window, so that no leakage from the large tones reaches the small products beside them.
"""

from pathlib import Path

import numpy as np

from sorge.measure.values import MeasureError

# grid steps may differ by this share of the step, which wrdata's 11 digits allow
STEP_TOLERANCE = 1e-4
# a tone may be off a whole number of periods in the window by this many periods
COHERENCE_TOLERANCE = 1e-6


class WaveformError(MeasureError):
    pass


def read_columns(path, count):
    """The rows of a wrdata file with count columns, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path.name} not found in {path.parent}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path.name} is garbled: {error}") from None
    if data.shape[0] < 2:
        raise WaveformError(f"{path.name} holds {data.shape[0]} rows")
    if data.shape[1] != count:
        raise WaveformError(f"{path.name} has {data.shape[1]} columns where {count} were written")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path.name} holds a value that is not finite")
    return data


def read_waveform(path, names):
    """Time and the named vectors from a wrdata file, in the order the deck wrote them."""
    path = Path(path)
    data = read_columns(path, 2 * len(names))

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


def fit_tones(time, values, frequencies, drifting, empty):
    """Tone amplitudes over the window, with the leakage of tones still settling removed.

    The fit works on the DFT bins of frequencies and of empty, and on no others, so that
    content elsewhere (the LO, harmonics, far products) cannot bias it. Each of
    frequencies is free in its own bin. Each of drifting also gets a linear envelope, and
    one ramp takes up a settling baseline. Those leak into every bin with their known
    pattern, and the empty bins, which must hold nothing but that leakage, tell how large
    they are. Returns, for each frequency, its complex peak amplitude at the window's
    centre, for each drifting one the relative change of its amplitude from the window's
    start to its end, and for each empty bin what the fit leaves there.
    """
    frequencies, empty = list(frequencies), list(empty)
    if not set(drifting) <= set(frequencies):
        raise WaveformError("a drifting tone must be among the fitted ones")
    if set(frequencies) & set(empty) or len(empty) < len(drifting) + 1:
        raise WaveformError("the fit needs empty bins apart from its tones, more than its drifting tones")
    for frequency in frequencies + empty:
        tone(time, values, frequency)

    count = len(time)
    step = (time[-1] - time[0]) / (count - 1)
    bins = [round(frequency * count * step) for frequency in frequencies + empty]
    ramp = (time - (time[0] + time[-1]) / 2) / (time[-1] - time[0])
    columns = [ramp]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    for frequency in drifting:
        phase = 2 * np.pi * frequency * time
        columns += [ramp * np.cos(phase), ramp * np.sin(phase)]

    def selected(signal):
        spectrum = np.fft.rfft(signal)[bins] * 2 / count
        return np.concatenate([spectrum.real, spectrum.imag])

    matrix = np.column_stack([selected(column) for column in columns])
    data = selected(values)
    solution, _, rank, _ = np.linalg.lstsq(matrix, data, rcond=None)
    if rank < matrix.shape[1]:
        raise WaveformError("the fitted tones are not independent over the window")
    residual = data - matrix @ solution
    half = len(bins)

    amplitudes, changes, leftover = {}, {}, {}
    for index, frequency in enumerate(frequencies):
        cosine, sine = solution[1 + 2 * index: 3 + 2 * index]
        amplitudes[frequency] = complex(cosine, -sine)
    start = 1 + 2 * len(frequencies)
    for index, frequency in enumerate(drifting):
        cosine, sine = solution[start + 2 * index: start + 2 + 2 * index]
        centre = amplitudes[frequency]
        if abs(centre) == 0:
            raise WaveformError(f"the drifting tone at {frequency:g} Hz has no amplitude")
        changes[frequency] = abs(complex(cosine, -sine)) / abs(centre)
    for index, frequency in enumerate(empty):
        position = len(frequencies) + index
        leftover[frequency] = abs(complex(residual[position], residual[half + position]))
    return amplitudes, changes, leftover


def drift(values, share=0.1):
    """How far a bias net moves across the window: the mean of its last tenth less that of
    its first tenth."""
    count = max(1, int(len(values) * share))
    return float(np.mean(values[-count:]) - np.mean(values[:count]))
