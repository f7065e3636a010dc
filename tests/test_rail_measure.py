"""Tests of the rail figures (sorge/measure/rail.py) on synthetic waveforms."""

import math

import numpy as np
import pytest

from sorge.measure import rail
from sorge.measure.values import MeasureError

PERIOD = 1 / 1.3e9
STEP = PERIOD / 100


def grid(span):
    return np.arange(round(span / STEP) + 1) * STEP


# cycle means and drift

def test_cycle_mean_removes_the_lo_ripple():
    time = grid(40 * PERIOD)
    values = -0.3 + 0.05 * np.sin(2 * math.pi * time / PERIOD)
    assert rail.cycle_mean(time, values, PERIOD) == pytest.approx(-0.3, abs=1e-6)


def test_drift_of_a_ramp_is_its_slope_times_100_ns():
    # 15 mV/us over 100 ns is 1.5 mV, under the 2 mV row
    time = grid(400e-9)
    # 15 mV/us under 20 mV of LO ripple
    values = 0.1 + 15e3 * time + 0.02 * np.sin(2 * math.pi * time / PERIOD)
    assert rail.drift_mv(time, values, PERIOD) == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("slope, sign", [(20.1e3, 1), (-20.1e3, -1)])
def test_drift_just_past_the_limit_in_both_senses(slope, sign):
    # 20.1 mV/us gives 2.01 mV, rising or falling
    time = grid(400e-9)
    drift = rail.drift_mv(time, slope * time, PERIOD)
    assert sign * drift > rail.DRIFT_LIMIT_MV
    assert abs(drift) == pytest.approx(2.01, abs=0.01)


def test_drift_refuses_a_run_shorter_than_its_span():
    time = grid(80e-9)
    with pytest.raises(MeasureError, match="too short"):
        rail.drift_mv(time, np.zeros_like(time), PERIOD)


# the pump's LO-pin current

def lo_pin(time, phase, peak):
    """A pin current: +peak for the first tenth of each period after phase, -peak for the
    next tenth, zero otherwise; its positive part averages to peak / 10."""
    where = ((time / PERIOD) - phase) % 1.0
    return np.where(where < 0.1, peak, np.where(where < 0.2, -peak, 0.0))


def test_lo_pump_current_is_the_mean_of_the_charging_current():
    time = grid(30 * PERIOD)
    currents = {"lo0": lo_pin(time, 0.0, 1e-3), "lo90": lo_pin(time, 0.25, 2e-3)}
    # 100 uA + 200 uA
    assert rail.lo_pump_ua(time, currents, PERIOD) == pytest.approx(300.0, rel=2e-2)


def test_lo_pump_current_of_a_pin_order_is_the_same():
    time = grid(30 * PERIOD)
    first = {"lo0": lo_pin(time, 0.0, 1e-3), "lo90": lo_pin(time, 0.25, 2e-3)}
    second = {"lo90": first["lo90"], "lo0": first["lo0"]}
    assert rail.lo_pump_ua(time, first, PERIOD) == rail.lo_pump_ua(time, second, PERIOD)


def test_lo_pump_current_refuses_no_pins_and_a_garbled_pin():
    time = grid(30 * PERIOD)
    with pytest.raises(MeasureError, match="no LO-pin current"):
        rail.lo_pump_ua(time, {}, PERIOD)
    spoiled = lo_pin(time, 0.0, 1e-3)
    spoiled[17] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        rail.lo_pump_ua(time, {"lo0": spoiled}, PERIOD)


# terminal voltages

def two_devices(time, first_peak, second_peak):
    """P_0 sees first_peak between F_0 and VSS at the LO's troughs; T_0 sees second_peak."""
    nodes = {"f0": -first_peak * np.abs(np.sin(2 * math.pi * time / PERIOD)),
             "h0": np.full(len(time), -second_peak)}
    devices = {"P_0": ["f0", "f0", "vss", "vss"], "T_0": ["h0", "vss", "vss", "h0"]}
    return nodes, devices


@pytest.mark.parametrize("first, second, device", [(1.0, 0.1, "P_0"), (0.1, 0.9, "T_0")])
def test_largest_terminal_picks_the_greater_in_both_orders(first, second, device):
    time = grid(5 * PERIOD)
    nodes, devices = two_devices(time, first, second)
    value, name, pair = rail.largest_terminal(time, nodes, devices)
    assert name == device
    # P_0's largest pair is F_0 against VSS (1.0 V); T_0's is H_0 against VSS (0.9 V)
    assert value == pytest.approx(max(first, second), abs=2e-3)
    assert "vss" in pair


def test_largest_terminal_just_past_1_1_vdd():
    time = grid(5 * PERIOD)
    nodes = {"f0": np.full(len(time), -1.3211)}
    value, _, _ = rail.largest_terminal(time, nodes, {"T_0": ["f0", "vss"]})
    assert value > rail.TERMINAL_LIMIT_VDD * 1.2


def test_largest_terminal_refuses_a_net_without_waveform():
    time = grid(5 * PERIOD)
    with pytest.raises(MeasureError, match="without a waveform: g0"):
        rail.largest_terminal(time, {"f0": np.zeros(len(time))}, {"T_0": ["f0", "g0", "vss"]})


def test_largest_terminal_refuses_no_devices():
    time = grid(5 * PERIOD)
    with pytest.raises(MeasureError, match="no device"):
        rail.largest_terminal(time, {"f0": np.zeros(len(time))}, {})


# the noise bench's operating point against its transient

@pytest.mark.parametrize("ratio", [1.0199, 0.9801])
def test_current_match_passes_inside_two_percent(ratio):
    assert abs(rail.current_match(2.0e-3 * ratio, 2.0e-3)) < rail.MATCH_LIMIT


@pytest.mark.parametrize("ratio", [1.0201, 0.9799])
def test_current_match_fails_just_past_two_percent_either_side(ratio):
    with pytest.raises(MeasureError, match="past 2 %"):
        rail.current_match(2.0e-3 * ratio, 2.0e-3)


@pytest.mark.parametrize("value", [math.nan, 0.0, -1e-3])
def test_current_match_refuses_garbled_currents(value):
    with pytest.raises(MeasureError, match="cannot be compared"):
        rail.current_match(value, 2.0e-3)


# grids

def test_a_non_uniform_grid_fails():
    time = grid(20 * PERIOD)
    time[50] += STEP / 3
    with pytest.raises(MeasureError, match="uniform"):
        rail.cycle_mean(time, np.zeros(len(time)), PERIOD)


def test_a_short_vector_fails():
    time = grid(20 * PERIOD)
    with pytest.raises(MeasureError, match="samples against"):
        rail.cycle_mean(time, np.zeros(len(time) - 1), PERIOD)


# the recorded case of issue 3b: an operating point that leaves V_NEG unforced

def test_an_operating_point_with_v_neg_unforced_fails_the_check():
    from pathlib import Path

    from sorge.measure.values import read_values

    currents = read_values(Path(__file__).parent / "cases" / "vneg_unforced" / "currents.txt")
    with pytest.raises(MeasureError, match="is V_NEG held"):
        rail.current_match(currents["idd_op_unforced"], currents["idd_transient"])
    # the same block with V_NEG held matches its transient within 0.02 %
    assert abs(rail.current_match(currents["idd_op_held"], currents["idd_transient"])) < 2e-4
