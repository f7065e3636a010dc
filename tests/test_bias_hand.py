"""Hand checks of the dc bench's new figures against the tt run in tests/cases/dc_tt.

Each new kind of figure is compared once with a calculation from the run's own node
voltages and small-signal values, tightly enough to catch a factor of two or a wrong sign.
"""

from pathlib import Path

import pytest

from sorge.measure.dc import measure, read_values
from sorge.netlist import load_topology

RUN = Path(__file__).parent / "cases" / "dc_tt"


def nodes():
    return read_values(RUN / "dc_nodes.txt")


def resistance(name):
    return load_topology()["size"][name]["r_ohm"]


def test_ls_current_against_its_two_paths():
    # Each I_LS source feeds R_FB from IN to OUT and the fixed sink R_D from IN to ground:
    # (0.28063 - 0.21497) / 16 kohm + 0.28063 / 18 kohm = 4.10 + 15.59 = 19.69 uA per input.
    # The tt run uses typical resistors, so their drawn values hold to a fraction of a percent.
    v = nodes()
    per_input = (v["xdut.in_ip"] - v["out_ip"]) / resistance("r_fb") + v["xdut.in_ip"] / resistance("r_sink")
    _, _, bias = measure(RUN)
    assert bias["ils_ma"] == pytest.approx(4 * per_input * 1e3, rel=0.02)


def test_servo_level_against_v_dsat_plus_its_margin():
    # The servo holds the replica's output at REF, designed near V_DSAT,TIA + 95 mV
    # (doc/bias.rst). At tt V_DSAT,TIA is 129.8 mV, so the level should sit near 225 mV;
    # the run reads 229.6 mV.
    _, _, bias = measure(RUN)
    vdsat_tia = bias["servo_level_mv"] - bias["servo_margin_mv"]
    assert bias["servo_level_mv"] == pytest.approx(vdsat_tia + 95.0, abs=15.0)
    # and the main outputs follow the replica within 20 mV
    assert nodes()["out_ip"] * 1e3 == pytest.approx(bias["servo_level_mv"], abs=20.0)


def test_tia_loop_gain_against_its_conductances():
    # A = (g_m - 1/R_FB) / (g_ds,TIA + g_ds,AI + g_ds,NC + 1/R_FB) from the run's own
    # small-signal values: (9.293 - 0.0625) mS / (0.4889 + 2 x 0.0662 + 0.0625) mS = 13.5,
    # against 12.56 printed by the deck's AC run. The 0.5 pF load and the AI's source
    # resistor account for the rest.
    small = read_values(RUN / "dc_small.txt")
    g_fb = 1.0 / resistance("r_fb")
    gm = small["@n.xdut.xm_tia_ip.nsg13_lv_nmos[gm]"]
    gds = (small["@n.xdut.xm_tia_ip.nsg13_lv_nmos[gds]"] + small["@n.xdut.xm_ai_ip.nsg13_lv_pmos[gds]"]
           + small["@n.xdut.xm_nc_ip.nsg13_lv_pmos[gds]"] + g_fb)
    printed = read_values(RUN / "dc_printed.txt")["tia_loop_gain"]
    assert printed == pytest.approx((gm - g_fb) / gds, rel=0.10)


def test_clamp_holds_the_replicas_room():
    # With the clamp acting (the gate line is 70 mV under VDD at tt), the replica's Z sits
    # within the clamp amplifier's offset of ROOM = VDD - I R_ROOM.
    v = nodes()
    _, _, bias = measure(RUN)
    assert bias["vg_drop_mv"] > 20.0
    assert v["xdut.z_rep"] == pytest.approx(v["xdut.room"], abs=0.03)
    assert bias["vg_drop_mv"] == pytest.approx((v["vdd"] - v["xdut.vg"]) * 1e3)
