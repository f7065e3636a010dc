"""Tests of the IF bandwidth and peaking, on gain lists and on synthetic multitones."""

import math

import numpy as np
import pytest

from cases.waveforms import grid, tones
from sorge.measure.ifbw import VECTORS, figures, tone_gains
from sorge.measure.response import bandwidth, peaking
from sorge.measure.values import MeasureError

SETUP = {"f_lo": 1.3e9, "f_step": 5e6, "tones": 30, "p_in_dbm": -70, "window": 200e-9}
GRID = 5e6 * np.arange(1, 31)
SHORT_GRID = 5e6 * np.arange(1, 7)

# pin amplitude of a -70 dBm tone, half its 200 uV of EMF
PIN = 1e-4


def multitone(gains, bias_move=0.0):
    """The bench's waveform for a given I output over pin voltage at each tone."""
    time = grid(200e-9, start=300e-9)
    k = np.arange(1, 31)
    phases = -np.pi * k * (k - 1) / 30
    vrf = tones(time, [(1.3e9 + f_if, PIN, phase) for f_if, phase in zip(GRID, phases)])
    vi = tones(time, [(f_if, PIN * gain, phase + 0.3) for f_if, gain, phase in zip(GRID, gains, phases)])
    vlob = 0.6 + bias_move * (time > time.mean())
    return time, {"vi": vi, "vq": vi, "vrf": vrf, "vlob": vlob}


def one_pole(pole, gain=20.0):
    return gain / np.sqrt(1 + (GRID / pole) ** 2)


# the bench's grid

def test_vectors_are_the_decks():
    assert tuple(multitone(one_pole(60e6))[1]) == VECTORS


def test_tone_gains_of_the_grid():
    frequencies, gains, bias_drift_mv = tone_gains(SETUP, *multitone(one_pole(60e6)))
    assert frequencies == list(GRID)
    assert gains == pytest.approx(list(20 * np.log10(one_pole(60e6))), abs=1e-6)
    assert bias_drift_mv == 0.0


@pytest.mark.parametrize("move, settled", [(4.9e-3, True), (-5.1e-3, False)])
def test_bias_drift_either_side_of_limit(move, settled):
    waveform = multitone(one_pole(60e6), bias_move=move)
    if settled:
        assert figures(SETUP, *waveform, 60e6)[0]["vlob_drift_mv"] == pytest.approx(move * 1e3)
    else:
        with pytest.raises(MeasureError, match="V_LOB moves"):
            figures(SETUP, *waveform, 60e6)


@pytest.mark.parametrize("pole", [60e6, 19.33e6])
def test_one_pole_bandwidth_at_the_pole(pole):
    # The reference is the gain at low IF from a one-pole fit of the lowest tones, so the
    # -3 dB point is the pole itself; against the 5 MHz tone it would read
    # fp sqrt(10^0.3 (1 + (5/fp)^2) - 1), 60.27 and 20.60 MHz.
    results, _ = figures(SETUP, *multitone(one_pole(pole)), predicted_hz=min(pole, 60e6))
    # the crossing is interpolated in dB against log f between tones 5 MHz apart, which
    # reads a pole near 20 MHz 0.5 % low
    assert results["bw_mhz"] == pytest.approx(pole / 1e6 * (10 ** 0.3 - 1) ** 0.5, rel=0.01)
    assert results["bw_mhz"] <= pole / 1e6 * (10 ** 0.3 - 1) ** 0.5
    assert results["gain_low_if_db"] == pytest.approx(20 * math.log10(20.0), abs=0.01)
    assert results["peaking_db"] == pytest.approx(0.0, abs=1e-9)


def test_ten_megahertz_gain_of_a_one_pole():
    results, _ = figures(SETUP, *multitone(one_pole(60e6)), predicted_hz=60e6)
    # 26.02 dB less 10 log(1 + (10/60)^2)
    assert results["gain_10mhz_db"] == pytest.approx(25.9016, abs=1e-4)


@pytest.mark.parametrize("gains, expected", [
    # flat, and rising: the lowest tone stands
    ([-1, -1, -1], -1.0), ([-1, 0, 1], -1.0),
    # falling faster than a pole would over the first three, yet the fit lies over the first tone
    ([0, -0.1, -0.3], None),
])
def test_low_if_gain_falls_back_to_the_lowest_tone(gains, expected):
    from sorge.measure.response import low_if_gain
    found = low_if_gain(SHORT_GRID[:3], gains)
    assert found >= gains[0]
    if expected is not None:
        assert found == pytest.approx(expected)


@pytest.mark.parametrize("predicted_hz, allowed", [(74.99e6, True), (75.01e6, False)])
def test_grid_must_reach_twice_the_prediction(predicted_hz, allowed):
    waveform = multitone(one_pole(60e6))
    if allowed:
        assert figures(SETUP, *waveform, predicted_hz)[0]["predicted_bw_mhz"] == pytest.approx(74.99)
    else:
        with pytest.raises(MeasureError, match="under twice"):
            figures(SETUP, *waveform, predicted_hz)


def test_single_tone_grid_fails():
    with pytest.raises(MeasureError, match="two or more tones"):
        tone_gains(dict(SETUP, tones=1), *multitone(one_pole(60e6)))


# the -3 dB crossing

@pytest.mark.parametrize("last_db", [-2.99, -3.01])
def test_last_tone_either_side_of_three_db(last_db):
    gains = np.zeros(30)
    gains[-1] = last_db
    if last_db > -3:
        with pytest.raises(MeasureError, match="no -3 dB crossing up to 150 MHz"):
            bandwidth(GRID, gains)
    else:
        # 3/3.01 of the way from 145 to 150 MHz in log f
        assert bandwidth(GRID, gains) == pytest.approx(145e6 * (150 / 145) ** (3 / 3.01), rel=1e-9)


@pytest.mark.parametrize("gains, expected", [
    # deep dip first: half way from 10 to 15 MHz
    ([0, -1, -5, -1, -3.5, -1], 10e6 * 1.5 ** 0.5),
    # shallow dip first: 2/2.5 of the way from 10 to 15 MHz
    ([0, -1, -3.5, -1, -5, -1], 10e6 * 1.5 ** 0.8),
])
def test_first_of_two_dips_sets_the_bandwidth(gains, expected):
    assert bandwidth(SHORT_GRID, gains) == pytest.approx(expected, rel=1e-9)


def test_crossing_is_under_the_lowest_tone_not_the_peak():
    # -3 dB under the 5 MHz tone, although the gain peaks at 2 dB first
    assert bandwidth(SHORT_GRID, [0, 2, -2, -4, -6, -8]) == pytest.approx(15e6 * (20 / 15) ** 0.5, rel=1e-9)


@pytest.mark.parametrize("values", [[0, -1, math.nan, -5, -6, -7], [0, -1, -2, -5, -6]])
def test_malformed_response_fails(values):
    with pytest.raises(MeasureError):
        bandwidth(SHORT_GRID, values)


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError, match="rise in frequency"):
        bandwidth(SHORT_GRID[::-1], [0, -1, -2, -4, -6, -8])


# peaking

@pytest.mark.parametrize("gains", [[0, 0.7, 0.2, -1, -4, -6], [0, 0.2, -0.5, 0.7, -4, -6]],
                         ids=["early", "late"])
def test_peaking_is_the_greatest_rise(gains):
    assert peaking(SHORT_GRID, gains) == pytest.approx(0.7, abs=1e-12)


def test_falling_response_has_no_peaking():
    assert peaking(SHORT_GRID, [0, -1, -2, -4, -6, -8]) == 0.0
