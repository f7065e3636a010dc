"""The design equations against hand figures."""

import math

import pytest

from sorge.sizing.equations import conversion_gain, conversion_gain_db, if_bandwidth_hz


def test_gain_at_30_ms_and_4_kohm():
    # (sqrt 2 / pi) x 30 mS x 4 kohm = 54.02, which is 34.65 dB (finding 26)
    assert conversion_gain(30e-3, 4000) == pytest.approx(54.02, abs=0.01)
    assert conversion_gain_db(30e-3, 4000) == pytest.approx(34.65, abs=0.01)


def test_loss_factors_multiply():
    # each factor scales the gain; halving two of them costs 12.04 dB
    full = conversion_gain_db(30e-3, 4000)
    assert conversion_gain_db(30e-3, 4000, k_x=0.5, k_tia=0.5) == pytest.approx(full - 12.04, abs=0.01)


def test_feedback_pole():
    # 1 / (2 pi x 16 kohm x 0.1 pF) = 99.47 MHz
    assert if_bandwidth_hz(16e3, 0.1e-12) == pytest.approx(1 / (2 * math.pi * 16e3 * 0.1e-12))
    assert if_bandwidth_hz(16e3, 0.1e-12) / 1e6 == pytest.approx(99.47, abs=0.01)
