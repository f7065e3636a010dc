"""Hand checks of the dc bench's figures against the runs in tests/cases/dc_tt, dc_ss_cold and dc_ff_hot.

Each new kind of figure is compared once with a calculation from the run's own node
voltages and small-signal values, or with a second simulation, tightly enough to catch a
factor of two or a wrong sign.
"""

import math
from pathlib import Path

import pytest

from sorge.measure.dc import measure, read_values
from sorge.netlist import sized_topology

RUN = Path(__file__).parent / "cases" / "dc_tt"
COLD = Path(__file__).parent / "cases" / "dc_ss_cold"
ATTEMPT3 = Path(__file__).parent / "cases" / "sizes" / "attempt3.toml"
HOT = Path(__file__).parent / "cases" / "dc_ff_hot"

# pnpMPA_mod of the kit's sg13g2_hbt_mod.lib at hbt_typ
PNP = {"bf": 1.10}
BOLTZMANN_OVER_Q = 8.617333e-5


def nodes(run=RUN):
    return read_values(run / "dc_nodes.txt")


def resistance(name):
    return sized_topology("ihp-sg13g2", ATTEMPT3)["size"][name]["r_ohm"]


def test_ls_current_against_its_two_paths():
    # Each I_LS source feeds R_FB from IN to OUT and the fixed sink R_D from IN to ground:
    # (0.27951 - 0.21320) / 16 kohm + 0.27951 / 18 kohm = 4.14 + 15.53 = 19.67 uA per input.
    # The tt run uses typical resistors, so their drawn values hold to a fraction of a percent.
    v = nodes()
    per_input = (v["xdut.in_ip"] - v["out_ip"]) / resistance("r_fb") + v["xdut.in_ip"] / resistance("r_sink")
    _, _, bias = measure(RUN)
    assert bias["ils_ma"] == pytest.approx(4 * per_input * 1e3, rel=0.02)


def test_servo_level_against_v_dsat_plus_its_margin():
    # The servo holds the replica's output at REF, designed near V_DSAT,TIA + 95 mV
    # (doc/bias.rst). At tt V_DSAT,TIA is 129.4 mV, so the level should sit near 224 mV;
    # the run reads 231.0 mV.
    _, _, bias = measure(RUN)
    vdsat_tia = bias["servo_level_mv"] - bias["servo_margin_mv"]
    assert bias["servo_level_mv"] == pytest.approx(vdsat_tia + 95.0, abs=15.0)
    # and the main outputs follow the replica within 20 mV
    assert nodes()["out_ip"] * 1e3 == pytest.approx(bias["servo_level_mv"], abs=20.0)


def test_tia_loop_gain_against_its_conductances():
    # A = (g_m - 1/R_FB) / (g_ds,TIA + g_ds,AI + g_ds,NC + 1/R_FB) from the run's own
    # small-signal values: (9.138 - 0.0625) mS / (0.4814 + 2 x 0.0574 + 0.0625) mS = 13.8,
    # against 12.45 printed by the deck's AC run. The 0.5 pF load, the drains' junctions on
    # the n-well line and the AI's source resistor account for the rest.
    small = read_values(RUN / "dc_small.txt")
    g_fb = 1.0 / resistance("r_fb")
    gm = small["@n.xdut.xm_tia_ip.nsg13_lv_nmos[gm]"]
    gds = (small["@n.xdut.xm_tia_ip.nsg13_lv_nmos[gds]"] + small["@n.xdut.xm_ai_ip.nsg13_lv_pmos[gds]"]
           + small["@n.xdut.xm_nc_ip.nsg13_lv_pmos[gds]"] + g_fb)
    printed = read_values(RUN / "dc_printed.txt")["tia_loop_gain"]
    assert printed == pytest.approx((gm - g_fb) / gds, rel=0.10)


def test_clamp_holds_the_replicas_room():
    # With the clamp acting at ff_hot, the replica's Z sits over ROOM by the clamp loop's
    # error. The loop gain there is about 7 (python3 -m study.bias_probe loops), so the error
    # is a sizeable part of the pull but stays under half of it: 74 mV against 160 mV.
    v = nodes(HOT)
    _, _, bias = measure(HOT)
    assert bias["vg_drop_mv"] > 100.0
    error_mv = (v["xdut.z_rep"] - v["xdut.room"]) * 1e3
    assert 0 < error_mv < bias["vg_drop_mv"] / 2
    assert bias["vg_drop_mv"] == pytest.approx((v["vdd"] - v["xdut.vg"]) * 1e3)


def test_room_drop_is_the_ptat_voltage_times_the_resistor_ratio():
    # M_ROOM_PTAT carries V(RX)/R_ROOM_X, all of it through R_ROOM: at ff_hot the drop is
    # 0.13691 V x 83 kohm / 20 kohm = 0.5682 V, whatever the resistor corner.
    v = nodes(HOT)
    drop = v["xdut.rx"] * resistance("r_room") / resistance("r_room_x")
    assert v["vdd"] - v["xdut.room"] == pytest.approx(drop, rel=0.01)


def test_room_drop_grows_with_temperature():
    # V(RX) is a difference of two V_GS in moderate inversion: 97.1, 113.2 and 136.9 mV at
    # -40, 27 and 125 C, rising with temperature as the pair's V_DSAT does
    cold, typical, hot = (nodes(run)["xdut.rx"] for run in (COLD, RUN, HOT))
    assert cold < typical < hot


def test_sink_amplifier_holds_the_reference_drain_at_v_aib():
    # the amplifier's loop gain is 7 to 30, so the two drains agree within a few mV
    for run in (RUN, COLD, HOT):
        v = nodes(run)
        assert v["ibias"] == pytest.approx(v["xdut.vaib"], abs=0.006)


def test_well_loop_target_is_the_pairs_ptat_offset():
    # The pair, 4.5 times as wide on V_AIB's side, balances in weak inversion with V_AIB
    # n kT/q ln 4.5 over SE: 30.2 mV times n at -40 C, with n between 1.1 and 1.6. At ss_cold
    # the loop drives (W high) with both lines at their drive limits, so V_AIB stands over SE
    # but short of that target: 26.9 mV in the run.
    v = nodes(COLD)
    thermal = BOLTZMANN_OVER_Q * (273.15 - 40.0)
    offset = v["xdut.vaib"] - v["xdut.se"]
    assert v["xdut.w"] > 0.3
    assert 0 < offset < 1.6 * thermal * math.log(4.5)


def test_well_loop_rests_when_v_aib_is_far_over_its_target():
    for run in (RUN, HOT):
        v = nodes(run)
        assert v["xdut.w"] < 0.01
        assert v["xdut.vaib"] > v["xdut.se"] + 0.15


def test_pnp_gain_against_the_model_at_tnom():
    # at 27 C the reference PNP's gain is the model's BF of 1.10, less its small ISE term
    _, _, bias = measure(RUN)
    assert bias["pnp_beta"] == pytest.approx(PNP["bf"], rel=0.02)


@pytest.mark.parametrize("run", [COLD, HOT], ids=["ss_cold", "ff_hot"])
def test_junction_copies_carry_the_blocks_own_junction_current(run):
    # Second simulation: the bench's copy of a junction against the block's own device,
    # whose junction currents the deck prints by name (schematic only). Same model, same
    # geometry, same voltage: they agree to 1e-4, in both senses of the current.
    v, printed = nodes(run), read_values(run / "dc_junctions.txt")
    pairs = [("m_ai_ip_s", "@n.xdut.xm_ai_ip.nsg13_lv_pmos[ijs]"), ("m_ai_ip_d", "@n.xdut.xm_ai_ip.nsg13_lv_pmos[ijd]"),
             ("m_ln_p_s", "@n.xdut.xm_ln_p.nsg13_lv_nmos[ijs]"), ("m_ln_p_d", "@n.xdut.xm_ln_p.nsg13_lv_nmos[ijd]")]
    for copy, own in pairs:
        assert v[f"v.xwells.vfw_{copy}#branch"] == pytest.approx(printed[own], rel=1e-3), copy


def test_forward_current_worked_out_from_the_hot_run():
    # At ff_hot the forward junctions on NWL are the AI and NC sources, times 1 + 2.18 of the
    # PNP's gain, and on PWL M_LN's sources, times 1 + 3 x 2.18; the sum is the figure.
    v = nodes(HOT)
    _, _, bias = measure(HOT)
    beta = bias["pnp_beta"]
    pnp = npn = 0.0
    for name, value in v.items():
        if name.startswith("v.xwells.vfw_m_") and value > 0:
            if name.startswith(("v.xwells.vfw_m_ai_", "v.xwells.vfw_m_nc_")):
                pnp += value
            else:
                npn += value
    assert bias["well_fwd_ua"] == pytest.approx((pnp * (1 + beta) + npn * (1 + 3 * beta)) * 1e6, rel=1e-6)
    # the eight AI and NC sources, each like M_AI_IP's, carry most of it
    sources = 8 * v["v.xwells.vfw_m_ai_ip_s#branch"] * (1 + beta) * 1e6
    assert sources < bias["well_fwd_ua"] < 2 * sources
