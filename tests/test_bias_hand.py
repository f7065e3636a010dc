"""Hand checks of the dc bench's figures against the runs in tests/cases/dc_tt and dc_ss_cold.

Each new kind of figure is compared once with a calculation from the run's own node
voltages and small-signal values, tightly enough to catch a factor of two or a wrong sign.
"""

import math
from pathlib import Path

import pytest

from sorge.measure.dc import measure, read_values
from sorge.netlist import load_topology

RUN = Path(__file__).parent / "cases" / "dc_tt"
COLD = Path(__file__).parent / "cases" / "dc_ss_cold"

# pnpMPA_mod of the kit's sg13g2_hbt_mod.lib at hbt_typ, per um2 of emitter
PNP = {"is": 1.660e-19, "nf": 1.015, "bf": 1.10, "xtb": 2.44, "xti": 2.54, "eg": 1.17}
BOLTZMANN_OVER_Q = 8.617333e-5
GMIN = 1e-12


def nodes(run=RUN):
    return read_values(run / "dc_nodes.txt")


def pnp_emitter_current(area_um2, v_eb, celsius):
    """Emitter current of pnpMPA by the Gummel-Poon equations at the collector-base short."""
    kelvin = celsius + 273.15
    ratio = kelvin / 300.15
    vt = BOLTZMANN_OVER_Q * kelvin
    saturation = PNP["is"] * area_um2 * math.exp((ratio - 1) * PNP["eg"] / vt + PNP["xti"] * math.log(ratio))
    collector = saturation * math.exp(v_eb / (PNP["nf"] * vt))
    beta = PNP["bf"] * ratio ** PNP["xtb"]
    return collector * (1 + 1 / beta)


def resistance(name):
    return load_topology()["size"][name]["r_ohm"]


def test_ls_current_against_its_two_paths():
    # Each I_LS source feeds R_FB from IN to OUT and the fixed sink R_D from IN to ground:
    # (0.27955 - 0.21347) / 16 kohm + 0.27955 / 18 kohm = 4.13 + 15.53 = 19.66 uA per input.
    # The tt run uses typical resistors, so their drawn values hold to a fraction of a percent.
    v = nodes()
    per_input = (v["xdut.in_ip"] - v["out_ip"]) / resistance("r_fb") + v["xdut.in_ip"] / resistance("r_sink")
    _, _, bias = measure(RUN)
    assert bias["ils_ma"] == pytest.approx(4 * per_input * 1e3, rel=0.02)


def test_servo_level_against_v_dsat_plus_its_margin():
    # The servo holds the replica's output at REF, designed near V_DSAT,TIA + 95 mV
    # (doc/bias.rst). At tt V_DSAT,TIA is 129.4 mV, so the level should sit near 224 mV;
    # the run reads 231.8 mV.
    _, _, bias = measure(RUN)
    vdsat_tia = bias["servo_level_mv"] - bias["servo_margin_mv"]
    assert bias["servo_level_mv"] == pytest.approx(vdsat_tia + 95.0, abs=15.0)
    # and the main outputs follow the replica within 20 mV
    assert nodes()["out_ip"] * 1e3 == pytest.approx(bias["servo_level_mv"], abs=20.0)


def test_tia_loop_gain_against_its_conductances():
    # A = (g_m - 1/R_FB) / (g_ds,TIA + g_ds,AI + g_ds,NC + 1/R_FB) from the run's own
    # small-signal values: (9.145 - 0.0625) mS / (0.4816 + 2 x 0.0586 + 0.0625) mS = 13.7,
    # against 12.44 printed by the deck's AC run. The 0.5 pF load, the drains' junctions on
    # the n-well line and the AI's source resistor account for the rest.
    small = read_values(RUN / "dc_small.txt")
    g_fb = 1.0 / resistance("r_fb")
    gm = small["@n.xdut.xm_tia_ip.nsg13_lv_nmos[gm]"]
    gds = (small["@n.xdut.xm_tia_ip.nsg13_lv_nmos[gds]"] + small["@n.xdut.xm_ai_ip.nsg13_lv_pmos[gds]"]
           + small["@n.xdut.xm_nc_ip.nsg13_lv_pmos[gds]"] + g_fb)
    printed = read_values(RUN / "dc_printed.txt")["tia_loop_gain"]
    assert printed == pytest.approx((gm - g_fb) / gds, rel=0.10)


def test_clamp_holds_the_replicas_room():
    # With the clamp acting (the gate line is 14 mV under VDD at tt), the replica's Z sits
    # within the clamp amplifier's offset of ROOM.
    v = nodes()
    _, _, bias = measure(RUN)
    assert bias["vg_drop_mv"] > 10.0
    assert v["xdut.z_rep"] == pytest.approx(v["xdut.room"], abs=0.03)
    assert bias["vg_drop_mv"] == pytest.approx((v["vdd"] - v["xdut.vg"]) * 1e3)


def test_room_drop_is_the_ptat_voltage_times_the_resistor_ratio():
    # M_ROOM_PTAT carries V(RX)/R_ROOM_X, all of it through R_ROOM: the drop is
    # 0.11326 V x 87 kohm / 20 kohm = 0.4927 V, whatever the resistor corner.
    v = nodes()
    drop = v["xdut.rx"] * resistance("r_room") / resistance("r_room_x")
    assert v["vdd"] - v["xdut.room"] == pytest.approx(drop, rel=0.01)


def test_sink_amplifier_holds_the_reference_drain_at_v_aib():
    # the amplifier's loop gain is 7 to 30, so the two drains agree within a few mV
    for run in (RUN, COLD):
        v = nodes(run)
        assert v["ibias"] == pytest.approx(v["xdut.vaib"], abs=0.005)


def test_well_loop_holds_v_aib_at_its_target_only_when_short():
    # at ss_cold the loop drives (W high) and V_AIB sits on SET; at tt V_AIB is far over
    # SET and W rests near VSS, so no forward bias is applied
    cold, typical = nodes(COLD), nodes()
    assert cold["xdut.w"] > 0.3
    assert cold["xdut.vaib"] == pytest.approx(cold["xdut.set"], abs=0.005)
    assert typical["xdut.w"] < 0.01
    assert typical["xdut.vaib"] > typical["xdut.set"] + 0.1


def test_pnp_gain_against_the_model_at_tnom():
    # at 27 C the reference PNP's gain is the model's BF of 1.10, less its small ISE term
    _, _, bias = measure(RUN)
    assert bias["pnp_beta"] == pytest.approx(PNP["bf"], rel=0.02)


def test_junction_current_against_the_diode_equation():
    # M_AI_IP's source junction at ss_cold: 0.5568 - 0.1213 = 0.4355 V across 48.6 um2 at
    # -40 C gives 5.3e-14 A by the Gummel-Poon equations, and ngspice's GMIN of 1e-12 S
    # across the junction adds 4.4e-13 A, so the bench device should carry 4.9e-13 A.
    v = nodes(COLD)
    v_eb = v["xdut.s_ai_ip"] - v["xdut.nwl"]
    expected = pnp_emitter_current(48.6, v_eb, -40.0) + GMIN * v_eb
    assert v["vfw_m_ai_ip_s#branch"] == pytest.approx(expected, rel=0.05)
    # the well figure adds every junction; the sixteen AI and NC ones alone make most of it
    _, _, bias = measure(COLD)
    assert bias["well_fwd_ua"] > 16 * 0.5 * expected * 1e6
