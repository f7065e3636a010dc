"""Tests of the settling and overshoot measures and of the start-up and bias-step post scripts."""

import math
from pathlib import Path

import numpy as np
import pytest

from sorge.measure import biasstep, startup
from sorge.measure.settle import GLITCH, RING_SHARE, NotSettled, overshoot_pct, ringing_pct, settling_time, step_response
from sorge.measure.values import MeasureError
from sorge.netlist import sized_topology
from sorge.wells import SWEEP_STEP, SWEEP_TOP, biased_junctions, junction_nets, sweep_kinds

ATTEMPT3 = Path(__file__).parent / "cases" / "sizes" / "attempt3.toml"

STEP = 5e-9
TIME = np.arange(0, 40e-6 + STEP / 2, STEP)
T_STEP = 2e-6


def second_order_step(zeta, omega=2 * math.pi * 1e6, size=0.01, start=0.2):
    """A unit-gain second-order step of size volts at T_STEP, from start volts."""
    t = np.clip(TIME - T_STEP, 0, None)
    damped = omega * math.sqrt(1 - zeta * zeta)
    response = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(damped * t))
    return start + size * response


def overshoot_of(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def final(values):
    return float(np.mean(values[TIME >= TIME[-1] - 2e-6]))


# the overshoot measure

@pytest.mark.parametrize("zeta", [0.3, 0.4, 0.6])
def test_second_order_step_overshoot(zeta):
    values = second_order_step(zeta)
    after = values[TIME >= T_STEP]
    assert overshoot_pct(after, final(values), 1e-3) == pytest.approx(overshoot_of(zeta), abs=0.3)


def kick_and_return(zeta, omega=2 * math.pi * 1e6):
    """A loop that holds the net at 0.2 V: a disturbance kicks it by 10 mV and it rings back
    to where it was; successive swings shrink by the step overshoot's factor."""
    t = np.clip(TIME - T_STEP, 0, None)
    damped = omega * math.sqrt(1 - zeta * zeta)
    return 0.2 + 0.01 * np.exp(-zeta * omega * t) * np.sin(damped * t) / 0.55


def test_kick_and_return_follows_the_same_damping_law():
    values = kick_and_return(0.4)
    after = values[TIME >= T_STEP]
    assert overshoot_pct(after, 0.2, 1e-3) == pytest.approx(overshoot_of(0.4), abs=0.5)


def test_first_order_step_has_none():
    values = 0.2 + 0.01 * (1 - np.exp(-np.clip(TIME - T_STEP, 0, None) / 1e-6))
    assert overshoot_pct(values[TIME >= T_STEP], final(values), 1e-3) == pytest.approx(0.0, abs=1e-6)


def test_kicked_one_way_and_drawn_slowly_the_other_has_none():
    # a fast rise by 8 mV that a slow loop draws back to +5 mV without swinging past it
    t = np.clip(TIME - T_STEP, 0, None)
    values = 0.2 + 0.013 * (1 - np.exp(-t / 0.2e-6)) - 0.008 * (1 - np.exp(-t / 3e-6))
    assert overshoot_pct(values[TIME >= T_STEP], final(values), 1e-3) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("size, judged", [(1.01e-3, True), (0.99e-3, False)])
def test_floor_either_side(size, judged):
    values = second_order_step(0.4, size=size)
    result = overshoot_pct(values[TIME >= T_STEP], final(values), 1e-3)
    assert (result is not None) == judged


@pytest.mark.parametrize("zeta, sign", [(0.4, -1), (0.403, 1)])
def test_just_either_side_of_the_rows_25_percent(zeta, sign):
    # zeta 0.4 gives 25.4 %, 0.403 gives 25.0 %
    values = second_order_step(zeta)
    measured = overshoot_pct(values[TIME >= T_STEP], final(values), 1e-3)
    assert sign * (25.2 - measured) > 0


# the ringing measure

def ring(values, final_value, share=RING_SHARE, shortest=GLITCH):
    after = TIME >= T_STEP
    return ringing_pct(TIME[after], values[after], final_value, 1e-3, share, shortest)


def two_path_step(zeta, share, size=0.01, start=0.2, tau_fast=20e-9):
    """A net that share of its move takes at once through a fast path and the rest through a
    second-order loop."""
    t = np.clip(TIME - T_STEP, 0, None)
    loop = (second_order_step(zeta, size=1.0, start=0.0))
    return start + size * (share * (1 - np.exp(-t / tau_fast)) + (1 - share) * loop)


@pytest.mark.parametrize("zeta", [0.3, 0.4, 0.5])
def test_second_order_ringing_equals_its_overshoot(zeta):
    values = second_order_step(zeta)
    after = values[TIME >= T_STEP]
    assert ring(values, final(values), RING_SHARE) == pytest.approx(overshoot_of(zeta), abs=0.5)


def test_fast_share_dilutes_the_overshoot_but_not_the_ringing():
    # a loop at 30 degrees of phase margin with half of the net's move through a fast path:
    # the overshoot reads under the row's 25 %, the ringing reads the loop's own 37 %
    zeta = damping_from_phase_margin(30)
    values = two_path_step(zeta, 0.5)
    after = values[TIME >= T_STEP]
    assert overshoot_pct(after, final(values), 1e-3) < 25
    assert ring(values, final(values), RING_SHARE) == pytest.approx(overshoot_of(zeta), abs=0.5)
    assert ring(values, final(values), RING_SHARE) > 25


def kicked_well_line(wiggle, ahead=False):
    """The p-well line's run at ss_cold on VDD +20 mV, by its swings: an edge kick of +7.2 mV,
    then -1.1 mV, +0.48 mV and -0.75 mV, each swing 1 us long; wiggle, if not zero, puts a
    run of +wiggle and one of -wiggle volts, 200 ns each, between the first two swings, or
    with ahead, -wiggle and +wiggle between the kick and the first swing."""
    t = TIME - T_STEP
    values = np.zeros_like(TIME)
    plan = [(0.0, 0.5e-6, 7.2e-3)]
    if wiggle and ahead:
        plan += [(0.5e-6, 0.7e-6, -wiggle), (0.7e-6, 0.9e-6, wiggle)]
    start = plan[-1][1]
    plan += [(start, start + 1e-6, -1.1e-3)]
    if wiggle and not ahead:
        plan += [(start + 1e-6, start + 1.2e-6, wiggle), (start + 1.2e-6, start + 1.4e-6, -wiggle)]
    start = plan[-1][1]
    plan += [(start, start + 1e-6, 0.48e-3), (start + 1e-6, start + 2e-6, -0.75e-3)]
    for begin, end, height in plan:
        inside = (t >= begin) & (t < end)
        values[inside] = height * np.sin(np.pi * (t[inside] - begin) / (end - begin))
    return 0.95 + values


@pytest.mark.parametrize("wiggle", [30e-6, 0.0])
def test_a_wiggle_between_swings_does_not_stand_for_one(wiggle):
    # 0.48 / 1.1 = 43.6 % with the wiggle or without
    after = TIME >= T_STEP
    values = kicked_well_line(wiggle)
    measured = ringing_pct(TIME[after], values[after], 0.95, 1e-3, RING_SHARE, GLITCH)
    assert measured == pytest.approx(100 * 0.48 / 1.1, rel=0.01)


def ringing_under_a_kick(kick, ratio, first=0.261e-3):
    """A fast kick of kick volts relaxing in 30 ns, then a 1 MHz loop whose swings past the
    final value fall by ratio each half period from first volts."""
    t = TIME - T_STEP
    values = np.where(t >= 0, kick * np.exp(-np.clip(t, 0, None) / 30e-9), 0.0)
    ring = (t >= 0.1e-6)
    phase = (t[ring] - 0.1e-6) * 2e6
    half = np.floor(phase)
    values[ring] += -first * ratio ** half * (-1) ** half * np.sin(np.pi * (phase - half))
    return 0.95 + values


@pytest.mark.parametrize("kick, ratio", [(2e-3, 0.363), (1.2e-3, 0.60)])
def test_small_swings_of_a_ringing_loop_are_judged(kick, ratio):
    # swings of 0.261 mV and less still ring at 36 % or 60 %, over the row's 25 %
    after = TIME >= T_STEP
    values = ringing_under_a_kick(kick, ratio)
    measured = ringing_pct(TIME[after], values[after], 0.95, 1e-3, RING_SHARE, GLITCH)
    assert measured == pytest.approx(100 * ratio, rel=0.02)


def test_a_wiggle_before_the_first_swing_does_not_stand_for_it():
    # runs of 20 uV ahead of the -1.1 mV swing: the first swing is still 1.1 mV
    after = TIME >= T_STEP
    values = kicked_well_line(20e-6, ahead=True)
    measured = ringing_pct(TIME[after], values[after], 0.95, 1e-3, RING_SHARE, GLITCH)
    assert measured == pytest.approx(100 * 0.48 / 1.1, rel=0.01)


def test_fast_kick_and_slow_overdamped_return_has_no_ringing():
    # a fast step of 10 mV and a slow, overdamped relaxation of -4.2 mV: the overshoot reads
    # 72 %, and there is no second swing
    t = np.clip(TIME - T_STEP, 0, None)
    values = 0.2 + 0.01 * (1 - np.exp(-t / 20e-9)) - 0.0042 * (1 - np.exp(-t / 2e-6))
    after = values[TIME >= T_STEP]
    assert overshoot_pct(after, final(values), 1e-3) > 25
    assert ring(values, final(values), RING_SHARE) == pytest.approx(0.0, abs=0.01)


def test_kick_and_return_rings_at_the_same_damping_law():
    assert ring(kick_and_return(0.4), 0.2) == pytest.approx(overshoot_of(0.4), abs=0.5)


@pytest.mark.parametrize("zeta, sign", [(0.4, -1), (0.403, 1)])
def test_ringing_just_either_side_of_25_percent(zeta, sign):
    values = second_order_step(zeta)
    measured = ring(values, final(values), RING_SHARE)
    assert sign * (25.2 - measured) > 0


@pytest.mark.parametrize("zeta, rings", [(0.58, True), (0.60, False)])
def test_first_swing_either_side_of_its_share(zeta, rings):
    # the first swing past final is 10.8 % of the step at zeta 0.58 and 9.5 % at 0.60
    values = second_order_step(zeta)
    measured = ring(values, final(values), RING_SHARE)
    assert (measured > 0) == rings


def glitched_relaxation(glitch_time, glitch_size):
    """A net 10 mV from its final value at the step that relaxes without crossing it, except
    for a glitch of glitch_size volts past it lasting glitch_time from the sample after the
    step, as PWL does at ss_cold on a VDD step."""
    t = np.clip(TIME - T_STEP, 0, None)
    values = 0.2 + 0.01 * np.exp(-t / 3e-6)
    start = np.searchsorted(TIME, T_STEP) + 1
    values[start:start + int(round(glitch_time / STEP)) + 1] = 0.2 - glitch_size
    return values


def test_one_sample_glitch_is_not_ringing():
    values = glitched_relaxation(0.0, 0.5e-3)
    assert ring(values, final(values)) == 0.0
    assert ring(values, final(values), share=0.04) == 0.0
    # without the glitch rule the return from the glitch reads as a second swing 20 times the first
    assert ring(values, final(values), share=0.04, shortest=0.0) > 1000


@pytest.mark.parametrize("glitch_time, rings", [(95e-9, False), (105e-9, True)])
def test_run_past_final_either_side_of_the_glitch_time(glitch_time, rings):
    # a run 2 mV past the final value, a fifth of the move, lasting either side of 100 ns
    values = glitched_relaxation(glitch_time, 2e-3)
    assert (ring(values, final(values)) > 100) == rings


def test_ringing_under_the_floor_is_not_judged():
    values = second_order_step(0.3, size=0.5e-3)
    assert ring(values, final(values), RING_SHARE) is None


# settling

def test_first_order_settles_in_tau_ln_100():
    tau = 1e-6
    values = 0.2 + 0.01 * (1 - np.exp(-np.clip(TIME - T_STEP, 0, None) / tau))
    settle = settling_time(TIME, values, T_STEP, 0.01 * 0.01, 4e-6, "net")
    assert settle == pytest.approx(tau * math.log(100), abs=2 * STEP)


def test_net_still_moving_at_the_end_fails():
    values = 0.2 + 0.005 * np.sin(2 * math.pi * 1e6 * TIME)
    with pytest.raises(NotSettled, match="still moving"):
        settling_time(TIME, values, T_STEP, 1e-4, 4e-6, "net")


def test_slow_tail_inside_the_hold_fails():
    # a tail of 30 us still moves by 0.4 mV across the last 4 us, against a band of 0.1 mV
    values = 0.2 + 0.01 * (1 - np.exp(-np.clip(TIME - T_STEP, 0, None) / 30e-6))
    with pytest.raises(NotSettled):
        settling_time(TIME, values, T_STEP, 1e-4, 4e-6, "net")


def test_step_response_worked_out():
    values = second_order_step(0.4, size=-0.02, start=0.3)
    response = step_response(TIME, values, T_STEP, 0.5e-6, 4e-6, 1e-3, 0.01, 0.1e-3, "net")
    assert response["step"] == pytest.approx(-0.02, abs=1e-6)
    assert response["swing"] == pytest.approx(0.02, abs=1e-6)
    assert response["overshoot_pct"] == pytest.approx(overshoot_of(0.4), abs=0.3)


# the bias-step post script

def write_step_run(folder, nets, bstep=1):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "biasstep_setup.txt").write_text(f"bstep = {bstep}\ntstep = {T_STEP}\n")
    columns = []
    for net in biasstep.LOOP_NETS:
        columns += [TIME, nets[net]]
    np.savetxt(folder / "biasstep_nodes.txt", np.column_stack(columns), fmt="%.10e")
    return folder


def quiet_nets(**moving):
    nets = {net: np.full_like(TIME, 0.3) for net in biasstep.LOOP_NETS}
    nets.update(moving)
    return nets


@pytest.mark.parametrize("first, second, worst", [(0.3, 0.5, "vaib"), (0.5, 0.3, "vg")])
def test_largest_overshoot_in_both_orders(tmp_path, first, second, worst):
    nets = quiet_nets(vaib=second_order_step(first), vg=second_order_step(second))
    figures, _, picked = biasstep.measure(write_step_run(tmp_path, nets))
    assert picked[1] == worst
    assert figures["overshoot_pct"] == pytest.approx(overshoot_of(min(first, second)), abs=0.3)


@pytest.mark.parametrize("first, second, worst", [(0.3, 0.4, "vaib"), (0.4, 0.3, "pwl")])
def test_largest_ringing_in_both_orders(tmp_path, first, second, worst):
    nets = quiet_nets(vaib=two_path_step(first, 0.5), pwl=two_path_step(second, 0.5))
    figures, _, _ = biasstep.measure(write_step_run(tmp_path, nets))
    assert figures["ringing_pct"] == pytest.approx(overshoot_of(min(first, second)), abs=0.5)
    assert figures[f"ringing_{worst}_pct"] == figures["ringing_pct"]


def test_nets_under_the_floor_are_listed_not_judged(tmp_path):
    nets = quiet_nets(vls=second_order_step(0.5), vg=second_order_step(0.2, size=0.5e-3))
    figures, rows, _ = biasstep.measure(write_step_run(tmp_path, nets))
    judged = {net for _, net, response in rows if response["overshoot_pct"] is not None}
    assert judged == {"vls"}
    assert "overshoot_vg_pct" not in figures


def test_step_with_no_net_moving_fails(tmp_path):
    with pytest.raises(MeasureError, match="no net swung"):
        biasstep.measure(write_step_run(tmp_path, quiet_nets()))


def test_step_that_never_settles_fails(tmp_path):
    nets = quiet_nets(vls=0.3 + 0.01 * np.sin(2 * math.pi * 3e5 * TIME))
    with pytest.raises(NotSettled):
        biasstep.measure(write_step_run(tmp_path, nets))


def test_unknown_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="names no step"):
        biasstep.measure(write_step_run(tmp_path, quiet_nets(vls=second_order_step(0.5)), bstep=7))


def test_truncated_waveform_fails(tmp_path):
    folder = write_step_run(tmp_path, quiet_nets(vls=second_order_step(0.5)))
    rows = (folder / "biasstep_nodes.txt").read_text().splitlines()
    (folder / "biasstep_nodes.txt").write_text("\n".join(rows[:-1] + [rows[-1][:40]]) + "\n")
    with pytest.raises(MeasureError):
        biasstep.measure(folder)


def test_missing_setup_fails(tmp_path):
    folder = write_step_run(tmp_path, quiet_nets(vls=second_order_step(0.5)))
    (folder / "biasstep_setup.txt").unlink()
    with pytest.raises(MeasureError, match="not found"):
        biasstep.measure(folder)


# the start-up post script

RAMP = 1e-6


def write_startup_run(folder, idd_end=2.15, idd_op=2.15, wiggle=0.0, pwl_over=0.2, beta=(5e-9, 2.5e-9), nets_op=None,
                      pin_bumps=()):
    """A start-up run: nets that settle by 10 us to 0.5 V, one junction voltage on PWL over Z_P.

    nets_op gives a loop net's operating-point value where it is not 0.5 V, and each of
    pin_bumps a (time, height) at which IBIAS stands over VDD for 0.1 us.
    """
    topology = sized_topology("ihp-sg13g2", ATTEMPT3)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "startup_setup.txt").write_text(f"tramp = {RAMP}\n")
    values_op = {net: 0.5 for net in startup.LOOP_NETS}
    values_op.update(nets_op or {})
    (folder / "startup_op.txt").write_text(f"idd_op_ma = {idd_op}\nibias_op_ua = 10.0\n"
                                           + "".join(f"{net}_op = {value}\n" for net, value in values_op.items()))
    settle = 1 - np.exp(-np.clip(TIME - RAMP, 0, None) / 1e-6)
    columns = []
    for name in startup.VECTORS:
        level = idd_end if name == "idd_ma" else 0.5
        values = level * settle + wiggle * np.sin(2 * math.pi * 2e5 * TIME)
        if name == "ibias":
            for time, height in pin_bumps:
                values = values + np.where((TIME >= time) & (TIME < time + 0.1e-6), height, 0.0)
        columns += [TIME, values]
    np.savetxt(folder / "startup_nodes.txt", np.column_stack(columns), fmt="%.10e")
    nets = junction_nets(topology)
    columns = []
    for net in nets:
        # every junction reversed, except PWL over Z_P by pwl_over volts for 1 us after the ramp
        level = np.full_like(TIME, 0.6)
        if net in ("NWL",):
            level = np.full_like(TIME, 0.9)
        if net == "PWL":
            level = np.where((TIME > 2e-6) & (TIME < 3e-6), 0.6 + pwl_over, 0.5)
        columns += [TIME, level]
    np.savetxt(folder / "junction_nets.txt", np.column_stack(columns), fmt="%.10e")
    sweep = np.arange(0, SWEEP_TOP + SWEEP_STEP / 2, SWEEP_STEP)
    columns = []
    for kind in sweep_kinds(topology):
        columns += [sweep, 1e-9 * sweep / SWEEP_TOP]
    columns += [sweep, np.full_like(sweep, -beta[0]), sweep, np.full_like(sweep, -beta[1])]
    np.savetxt(folder / "junction_table.txt", np.column_stack(columns), fmt="%.10e")
    return folder, topology


def test_startup_worked_out(tmp_path):
    folder, topology = write_startup_run(tmp_path, idd_end=2.2, idd_op=2.15)
    figures, _ = startup.measure(folder, topology)
    assert figures["idd_error_pct"] == pytest.approx(100 * 0.05 / 2.15, rel=1e-3)
    assert figures["pnp_beta"] == pytest.approx(1.0)
    # every n+ junction on PWL sees 0.2 V for 1 us: 0.222 nA each on the table's line of 1 nA
    # at 0.9 V, times 1 + 3 x 1; every p+ junction is reversed
    forward = [j for j in biased_junctions(topology) if j[1] != "pnp"]
    assert figures["fwd_ua"] == pytest.approx(len(forward) * 1e-9 * 0.2 / SWEEP_TOP * 4 * 1e6, rel=1e-3)
    # a first-order settling of 1 us time constant to 1 % of 0.5 V
    assert figures["settle_us"] == pytest.approx(math.log(100), abs=0.02)


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_pin_over_vdd_is_the_largest_in_both_orders(tmp_path, first, second):
    folder, topology = write_startup_run(tmp_path, pin_bumps=((0.5e-6, first), (5e-6, second)))
    figures, _ = startup.measure(folder, topology)
    assert figures["pin_over_vdd_mv"] == pytest.approx(700.0, abs=1e-6)
    assert figures["ibias_op_ua"] == 10.0


def test_startup_operating_point_without_the_reference_current_fails(tmp_path):
    folder, topology = write_startup_run(tmp_path)
    text = (folder / "startup_op.txt").read_text()
    (folder / "startup_op.txt").write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("ibias_op")))
    with pytest.raises(MeasureError, match="lacks ibias_op_ua"):
        startup.measure(folder, topology)


@pytest.mark.parametrize("idd_end, sign", [(2.15 * 1.0501, 1), (2.15 * 1.0499, -1)])
def test_settled_current_either_side_of_5_percent(tmp_path, idd_end, sign):
    folder, topology = write_startup_run(tmp_path, idd_end=idd_end)
    figures, _ = startup.measure(folder, topology)
    assert sign * (figures["idd_error_pct"] - 5.0) > 0


@pytest.mark.parametrize("shift, sign", [(5.05e-3, 1), (4.95e-3, -1)])
def test_settled_state_either_side_of_5_mv(tmp_path, shift, sign):
    folder, topology = write_startup_run(tmp_path, nets_op={"vls": 0.5 - shift})
    figures, _ = startup.measure(folder, topology)
    assert sign * (figures["state_mv"] - 5.0) > 0


@pytest.mark.parametrize("vls_op, nwl_op, worst", [(0.49, 0.52, "nwl"), (0.48, 0.51, "vls")])
def test_settled_state_worst_net_in_both_orders(tmp_path, vls_op, nwl_op, worst):
    folder, topology = write_startup_run(tmp_path, nets_op={"vls": vls_op, "nwl": nwl_op})
    figures, _ = startup.measure(folder, topology)
    assert figures["state_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures[f"state_{worst}_mv"] == figures["state_mv"]


def test_servo_resting_on_its_second_state_fails_the_state_row(tmp_path):
    # the servo's output on VSS leaves V_LS at VDD: a settled net 0.64 V from its operating point
    folder, topology = write_startup_run(tmp_path, nets_op={"vls": 0.5 - 0.64})
    figures, _ = startup.measure(folder, topology)
    assert figures["state_mv"] > 5.0


def test_startup_operating_point_without_a_net_fails(tmp_path):
    folder, topology = write_startup_run(tmp_path)
    text = (folder / "startup_op.txt").read_text()
    (folder / "startup_op.txt").write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("vg_op")))
    with pytest.raises(MeasureError, match="lacks vg_op"):
        startup.measure(folder, topology)


def test_startup_operating_point_not_a_number_fails(tmp_path):
    folder, topology = write_startup_run(tmp_path, nets_op={"pwl": "nan"})
    with pytest.raises(MeasureError):
        startup.measure(folder, topology)


def test_startup_junction_beyond_the_table_fails(tmp_path):
    folder, topology = write_startup_run(tmp_path, pwl_over=0.95)
    with pytest.raises(MeasureError, match="beyond the table"):
        startup.measure(folder, topology)


def test_startup_reference_pnp_without_gain_fails(tmp_path):
    folder, topology = write_startup_run(tmp_path, beta=(2.5e-9, 5e-9))
    with pytest.raises(MeasureError, match="reference PNP"):
        startup.measure(folder, topology)


def test_startup_that_never_settles_fails(tmp_path):
    folder, topology = write_startup_run(tmp_path, wiggle=0.01)
    with pytest.raises(NotSettled):
        startup.measure(folder, topology)


def test_startup_without_its_table_fails(tmp_path):
    folder, topology = write_startup_run(tmp_path)
    (folder / "junction_table.txt").unlink()
    with pytest.raises(MeasureError, match="not found"):
        startup.measure(folder, topology)


def test_startup_garbled_operating_point_fails(tmp_path):
    folder, topology = write_startup_run(tmp_path)
    (folder / "startup_op.txt").write_text("idd_op_ma = nan\n")
    with pytest.raises(MeasureError):
        startup.measure(folder, topology)


# one loop's overshoot against its phase margin

def damping_from_phase_margin(degrees):
    """Damping of the second-order loop whose open loop has this phase margin."""
    target = math.radians(degrees)
    low, high = 0.01, 1.0
    for _ in range(60):
        zeta = (low + high) / 2
        margin = math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))
        low, high = (zeta, high) if margin < target else (low, zeta)
    return zeta


def test_servo_overshoot_against_its_phase_margin():
    # python3 -m study.bias_probe loops gives the servo 60.9 degrees at tt (doc/bias.rst); a
    # second-order loop with that margin has zeta 0.63 and overshoots by 8.0 %. The servo's
    # output V_LS in the recorded tt run with VDD stepped by +20 mV overshoots by 8.8 %.
    # Agreement within a factor of two is what this comparison can ask of a loop with more
    # than two poles; a factor of two or a wrong sense fails it.
    from pathlib import Path

    predicted = overshoot_of(damping_from_phase_margin(60.9))
    figures, _, _ = biasstep.measure(Path(__file__).parent / "cases" / "biasstep_tt")
    assert predicted == pytest.approx(8.0, abs=0.1)
    assert predicted / 2 < figures["overshoot_vls_pct"] < predicted * 2
