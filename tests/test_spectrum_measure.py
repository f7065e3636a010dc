"""Tests of the value files and of the waveform reading under the transient benches."""

import numpy as np
import pytest

from cases.waveforms import WAVE_FAULTS, WRDATA, grid, spoil, tones, write_values, write_wave
from sorge.measure.spectrum import (WaveformError, amplitude, drift, fit_tones, last_window, read_waveform,
                                    tone)
from sorge.measure.values import MeasureError, read_values, require

NAMES = ("vi", "vq", "vrf")


def small_wave(folder, rows=101):
    time = grid((rows - 1) * 20e-12, start=300e-9)
    vectors = {name: tones(time, [(1e9 * (index + 1), 0.1, 0.0)]) for index, name in enumerate(NAMES)}
    return write_wave(folder / "wave.txt", time, vectors), time, vectors


# value files

def test_values_read_with_lowered_names(tmp_path):
    path = tmp_path / "setup.txt"
    path.write_text("F_LO = 1.3E+09\n\nwindow = 1E-06\n")
    assert read_values(path) == {"f_lo": 1.3e9, "window": 1e-6}


def test_require_names_the_missing_field(tmp_path):
    values = read_values(write_values(tmp_path / "setup.txt", {"f_lo": 1.3e9}))
    with pytest.raises(MeasureError, match="setup.txt lacks window"):
        require(values, ("f_lo", "window"), "setup.txt")


@pytest.mark.parametrize("text", ["", "\n  \n", "f_lo = inf\n", "f_lo = -nan\n"])
def test_empty_or_infinite_values_fail(tmp_path, text):
    path = tmp_path / "setup.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_values(path)


def test_setup_that_is_not_text_fails(tmp_path):
    path = tmp_path / "setup.txt"
    path.write_bytes(b"f_lo = 1.3E+09\n\xff\xfe\x00\x81\n")
    with pytest.raises(MeasureError):
        read_values(path)


# waveform files

def test_waveform_read_in_written_order(tmp_path):
    path, time, vectors = small_wave(tmp_path)
    read_time, read_vectors = read_waveform(path, NAMES)
    assert list(read_vectors) == list(NAMES)
    assert np.allclose(read_time, time, rtol=1e-10, atol=0)
    for name in NAMES:
        assert np.allclose(read_vectors[name], vectors[name], rtol=0, atol=1e-11)


READ_FAULTS = {name: fault for name, fault in WAVE_FAULTS.items() if name != "truncated window"}


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("fault", READ_FAULTS.values(), ids=READ_FAULTS.keys())
def test_spoiled_waveform_fails(tmp_path, fault):
    path, _, _ = small_wave(tmp_path)
    spoil(path, fault)
    with pytest.raises(WaveformError):
        read_waveform(path, NAMES)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="wave.txt not found"):
        read_waveform(tmp_path / "wave.txt", NAMES)


def test_differing_time_columns_fail(tmp_path):
    path, _, _ = small_wave(tmp_path)
    rows = np.loadtxt(path)
    rows[5, 2] += 1e-12
    np.savetxt(path, rows, fmt=WRDATA)
    with pytest.raises(WaveformError, match="time columns differ"):
        read_waveform(path, NAMES)


def test_falling_time_fails(tmp_path):
    path, time, vectors = small_wave(tmp_path)
    write_wave(path, time[::-1], vectors)
    with pytest.raises(WaveformError, match="uniform, rising"):
        read_waveform(path, NAMES)


def test_uniform_grid_at_wrdata_digits_is_read(tmp_path):
    # 1/(40 x 1.3 GHz) = 19.23 ps; the 20 ps grid of the benches happens to print exactly
    time = grid(1e-6, step=1 / (40 * 1.3e9), start=300e-9)
    path = write_wave(tmp_path / "wave.txt", time, {"vi": tones(time, [(10e6, 0.1, 0.0)])})
    read_waveform(path, ("vi",))


# the last window

def test_last_window_takes_the_last_samples():
    time = grid(1e-9, start=300e-9)
    window_time, vectors = last_window(time, {"vi": np.arange(time.size)}, 200e-12)
    assert window_time.size == 10
    assert window_time[-1] == time[-1]
    assert list(vectors["vi"]) == list(range(41, 51))


def test_window_longer_than_the_waveform_fails(tmp_path):
    path, _, _ = small_wave(tmp_path)
    spoil(path, WAVE_FAULTS["truncated window"])
    time, vectors = read_waveform(path, NAMES)
    with pytest.raises(WaveformError, match="less than"):
        last_window(time, vectors, 100 * 20e-12)


def test_window_off_the_grid_fails():
    time = grid(1e-9)
    with pytest.raises(WaveformError, match="no whole number"):
        last_window(time, {"vi": time}, 210e-12)


# single-bin tones

WINDOW_TIME = 20e-12 * np.arange(50000)


def test_tone_is_the_peak_amplitude():
    values = tones(WINDOW_TIME, [(10e6, 0.25, 1.1), (11e6, 0.5, 0.0)]) + 0.125
    assert amplitude(WINDOW_TIME, values, 10e6) == pytest.approx(0.25, rel=1e-9)
    assert amplitude(WINDOW_TIME, values, 11e6) == pytest.approx(0.5, rel=1e-9)
    assert tone(WINDOW_TIME, values, 0.0) == pytest.approx(0.125, rel=1e-9)


@pytest.mark.parametrize("offset, coherent", [
    (0.9e-6, True), (1.1e-6, False), (-0.9e-6, True), (-1.1e-6, False)])
def test_coherence_tolerance_either_side(offset, coherent):
    # ten periods of the 1 us window, off by offset periods
    frequency = (10 + offset) / 1e-6
    if coherent:
        tone(WINDOW_TIME, WINDOW_TIME, frequency)
    else:
        with pytest.raises(WaveformError, match="not a whole number"):
            tone(WINDOW_TIME, WINDOW_TIME, frequency)


@pytest.mark.parametrize("frequency, allowed", [(24.999e9, True), (25e9, False)])
def test_nyquist_limit_of_the_grid(frequency, allowed):
    if allowed:
        tone(WINDOW_TIME, WINDOW_TIME, frequency)
    else:
        with pytest.raises(WaveformError, match="Nyquist"):
            tone(WINDOW_TIME, WINDOW_TIME, frequency)


# least-squares tones

EMPTY = [3e6, 4e6, 5e6, 6e6, 7e6, 14e6, 15e6, 16e6, 17e6, 18e6]


def test_fit_recovers_tones_and_envelope():
    # 10 MHz rises by 1 % from the window's start to its end; the LO lies outside the fit
    ramp = (WINDOW_TIME - WINDOW_TIME.mean()) / (WINDOW_TIME[-1] - WINDOW_TIME[0])
    values = ((1 + 0.01 * ramp) * tones(WINDOW_TIME, [(10e6, 0.25, 1.1)])
              + tones(WINDOW_TIME, [(9e6, 1e-6, 0.0), (1.3e9, 0.01, 0.5)]))
    fitted, changes, leftover = fit_tones(WINDOW_TIME, values, [10e6, 11e6, 9e6], (10e6,), EMPTY)
    assert abs(fitted[10e6]) == pytest.approx(0.25, rel=1e-9)
    assert abs(fitted[9e6]) == pytest.approx(1e-6, rel=1e-6)
    assert changes[10e6] == pytest.approx(0.01, rel=1e-6)
    assert max(leftover.values()) < 1e-12


def test_leftover_of_an_empty_bin():
    # the baseline ramp takes a little of it, so it reads 1 % low
    values = tones(WINDOW_TIME, [(10e6, 0.25, 1.1), (5e6, 1e-6, 0.3)])
    _, _, leftover = fit_tones(WINDOW_TIME, values, [10e6], (), EMPTY)
    assert leftover[5e6] == pytest.approx(1e-6, rel=0.02)


@pytest.mark.parametrize("frequencies, drifting, empty, message", [
    ([10e6, 11e6], (12e6,), EMPTY, "must be among the fitted"),
    ([10e6, 11e6], (10e6,), [10e6, 3e6], "empty bins apart from its tones"),
    ([10e6, 11e6], (10e6, 11e6), [3e6, 4e6], "empty bins apart from its tones"),
    ([10e6, 10e6], (), EMPTY, "not independent"),
])
def test_fit_refuses(frequencies, drifting, empty, message):
    with pytest.raises(WaveformError, match=message):
        fit_tones(WINDOW_TIME, np.cos(WINDOW_TIME), frequencies, drifting, empty)


def test_drift_is_last_tenth_less_first():
    values = np.concatenate([np.full(10, 0.6), np.linspace(0.6, 0.7, 80), np.full(10, 0.7)])
    assert drift(values) == pytest.approx(0.1)
