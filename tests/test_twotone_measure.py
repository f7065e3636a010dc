"""Tests of the twotone bench's gain, IIP3 and LO feedthrough on synthetic waveforms."""

import math

import numpy as np
import pytest

from cases.waveforms import grid, tones, write_values, write_wave
from sorge.measure.twotone import VECTORS, figures, measure
from sorge.measure.values import MeasureError

SETUP = {"f_lo": 1.3e9, "f_rf1": 1.31e9, "f_rf2": 1.311e9, "p_in_dbm": -60, "window": 1e-6}
TIME = grid(1e-6, start=300e-9)

# EMF of one -60 dBm tone from 50 ohm, sqrt(8 x 50 x 1 nW) = 632.5 uV
EMF = math.sqrt(8 * 50 * 1e-3 * 10 ** (-60 / 10))

# cubic output, y = a1 x + a3 x^3 with x the baseband EMF
A1 = 10.0
A3 = -1000 / 3


def pins():
    # the matched pins see half of each tone's EMF
    return tones(TIME, [(1.31e9, EMF / 2, 0.0), (1.311e9, EMF / 2, 0.0)])


def cubic_output():
    x = tones(TIME, [(10e6, EMF, 0.0), (11e6, EMF, 0.0)])
    return A1 * x + A3 * x**3


def vectors(vi, vlob=None):
    vlob = np.full_like(TIME, 0.6) if vlob is None else vlob
    return {"vi": vi, "vq": 0.5 * vi, "vrf": pins(), "vlob": vlob}


def output_tones(low_product, high_product, *extra, envelope=(0.0, 0.0)):
    """Fundamentals of 10 mV, so that a product of 1 uV is -80 dBc, each with a linear envelope."""
    ramp = (TIME - TIME.mean()) / (TIME[-1] - TIME[0])
    first = (1 + envelope[0] * ramp) * tones(TIME, [(10e6, 1e-2, 0.0)])
    second = (1 + envelope[1] * ramp) * tones(TIME, [(11e6, 1e-2, 0.4)])
    return first + second + tones(TIME, [(9e6, low_product, 0.9), (12e6, high_product, 1.7), *extra])


def test_vectors_are_the_decks():
    assert tuple(vectors(cubic_output())) == VECTORS


# hand values

def test_cubic_gain_by_hand(tmp_path):
    # a1 EMF over EMF/2 at the pins = 20, 26.02 dB
    write_values(tmp_path / "twotone_setup.txt", SETUP)
    write_wave(tmp_path / "twotone_wave.txt", TIME, vectors(cubic_output()))
    result = measure(tmp_path)
    assert result["gain_db"] == pytest.approx(26.02, abs=0.001)
    assert result["gain_q_db"] == pytest.approx(26.02 - 6.02, abs=0.001)


def test_cubic_iip3_by_hand(tmp_path):
    # intercept: EMF of sqrt(4 a1 / (3 |a3|)) = sqrt(40 / 1000) = 0.2 V
    # IIP3: 0.2^2 / (8 x 50) = 0.1 mW, -10 dBm
    # IM3: 3/4 |a3| EMF^3 against a1 EMF, -100 dBc
    write_values(tmp_path / "twotone_setup.txt", SETUP)
    write_wave(tmp_path / "twotone_wave.txt", TIME, vectors(cubic_output()))
    result = measure(tmp_path)
    assert result["im3_low_dbc"] == pytest.approx(-100.0, abs=0.01)
    assert result["im3_high_dbc"] == pytest.approx(-100.0, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)


def test_lo_feedthrough_is_the_peak_in_millivolts():
    # 5.4 mV peak at the LO; its rms would read 3.82 mV
    vi = cubic_output() + tones(TIME, [(1.3e9, 5.4e-3, 1.0)])
    assert figures(SETUP, TIME, vectors(vi))["lo_feedthrough_mv"] == pytest.approx(5.4, rel=1e-6)


# the lower IIP3 side

@pytest.mark.parametrize("low, high, side", [(1e-6, 1e-7, "low"), (1e-7, 1e-6, "high")])
def test_lower_iip3_side_in_both_orders(low, high, side):
    # -80 dBc gives -60 + 80 / 2 = -20 dBm, -100 dBc gives -10 dBm
    result = figures(SETUP, TIME, vectors(output_tones(low, high)))
    assert result["iip3_dbm"] == pytest.approx(-20.0, abs=1e-4)
    assert result[f"iip3_{side}_dbm"] == pytest.approx(-20.0, abs=1e-4)
    other = "high" if side == "low" else "low"
    assert result[f"iip3_{other}_dbm"] == pytest.approx(-10.0, abs=1e-4)


@pytest.mark.parametrize("guard", [6e6, 7e6, 14e6, 15e6])
def test_faint_guard_bin_leaves_iip3_alone(guard):
    # 40 dB under the products, about as far as the runs' floors lie under theirs
    result = figures(SETUP, TIME, vectors(output_tones(1e-6, 1e-6, (guard, 1e-8, 0.2))))
    assert result["iip3_low_dbm"] == pytest.approx(-20.0, abs=0.1)
    assert result["iip3_high_dbm"] == pytest.approx(-20.0, abs=0.1)


RAISED_BY_GUARD = pytest.mark.xfail(strict=True, reason=(
    "content in an empty bin is partly taken for drift of the tones, whose leakage the fit then "
    "removes from the products: 20 dB under the products at 6 MHz it raises the lower IIP3 side "
    "by 0.37 dB, and the leftover that is added as floor is smaller than the content"))


@pytest.mark.parametrize("guard", [pytest.param(6e6, marks=RAISED_BY_GUARD), 7e6, 14e6, 15e6])
def test_guard_bin_never_raises_iip3(guard):
    result = figures(SETUP, TIME, vectors(output_tones(1e-6, 1e-6, (guard, 1e-7, 0.2))))
    assert result["iip3_low_dbm"] <= -20.0 + 0.01
    assert result["iip3_high_dbm"] <= -20.0 + 0.01


@pytest.mark.parametrize("guard", [6e6, 15e6])
def test_loud_guard_bin_fails_as_unsettled(guard):
    # as loud as the products, it reads as 0.015 dB of drift and the run refuses
    with pytest.raises(MeasureError, match="has not settled"):
        figures(SETUP, TIME, vectors(output_tones(1e-6, 1e-6, (guard, 1e-6, 0.2))))


def test_fifth_order_product_is_no_guard_bin():
    # one spacing beyond the lower product, fitted on its own bin
    result = figures(SETUP, TIME, vectors(output_tones(1e-6, 1e-6, (8e6, 1e-6, 0.0))))
    assert result["iip3_dbm"] == pytest.approx(-20.0, abs=0.01)


def test_other_products_leave_iip3_alone():
    # IM2 at 1, 20, 21 and 22 MHz, IM5 at 8 and 13 MHz, each -100 dBc
    others = [(frequency, 1e-7, 0.3 * index) for index, frequency in enumerate((1e6, 20e6, 21e6, 22e6, 8e6, 13e6))]
    result = figures(SETUP, TIME, vectors(output_tones(1e-6, 1e-6, *others)))
    assert result["iip3_low_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(-20.0, abs=0.01)


# settling of the block

@pytest.mark.parametrize("tone, change_db, settled", [
    (0, 0.009, True), (0, 0.011, False),
    (1, 0.009, True), (1, 0.011, False),
], ids=["10 MHz 0.009", "10 MHz 0.011", "11 MHz 0.009", "11 MHz 0.011"])
def test_tone_drift_either_side_of_limit(tone, change_db, settled):
    envelope = [0.0, 0.0]
    envelope[tone] = 10 ** (change_db / 20) - 1
    vi = output_tones(1e-6, 1e-6, envelope=envelope)
    if settled:
        figures(SETUP, TIME, vectors(vi))
    else:
        with pytest.raises(MeasureError, match="has not settled"):
            figures(SETUP, TIME, vectors(vi))


@pytest.mark.parametrize("tone", [0, 1], ids=["10 MHz", "11 MHz"])
def test_settling_tone_leaves_products_alone(tone):
    envelope = [0.0, 0.0]
    envelope[tone] = 10 ** (0.009 / 20) - 1
    result = figures(SETUP, TIME, vectors(output_tones(1e-6, 1e-6, envelope=envelope)))
    assert result["iip3_low_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("move, settled", [(4.9e-3, True), (5.1e-3, False), (-5.1e-3, False)])
def test_bias_drift_either_side_of_limit(move, settled):
    # V_LOB steps half way, so its last tenth sits move above its first
    vlob = 0.6 + move * (TIME > TIME.mean())
    if settled:
        assert figures(SETUP, TIME, vectors(cubic_output(), vlob))["vlob_drift_mv"] == pytest.approx(move * 1e3)
    else:
        with pytest.raises(MeasureError, match="V_LOB moves"):
            figures(SETUP, TIME, vectors(cubic_output(), vlob))


# set-ups the figures refuse

def test_rf_tones_below_the_lo_fail():
    with pytest.raises(MeasureError, match="above the LO"):
        figures(dict(SETUP, f_rf1=1.29e9), TIME, vectors(cubic_output()))


@pytest.mark.filterwarnings("ignore:divide by zero")
def test_zero_rf_pin_vector_fails():
    with pytest.raises(MeasureError):
        figures(SETUP, TIME, dict(vectors(cubic_output()), vrf=np.zeros_like(TIME)))
