import itertools
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sorge import ROOT
from sorge.kits import load_kit
from sorge.netlist import load_topology
from sorge.sizing import ai, device, linearity, mixer, predict, tia
from sorge.sizing.device import SizingError
from sorge.spec import load_spec

CASES = Path(__file__).resolve().parent / "cases"
SPEC = ROOT / "specs" / "crr_lband.toml"


# each part's equation against a hand figure

@pytest.mark.parametrize("terms", list(itertools.permutations((-10.0, -25.0, -18.0))))
def test_iip3_takes_the_lowest_term_in_any_order(terms):
    assert linearity.iip3(*terms) == -25.0


def test_swing_term_by_hand():
    # margins of 60 and 80 mV leave 70 mV of room at X; 2 V at X per volt of EMF puts IP3
    # at 35 mV of EMF, 3.0625 uW into 50 ohm
    assert linearity.swing_term(0.06, 0.08, 2.0, 50) == pytest.approx(10 * math.log10(3.0625e-3), abs=1e-9)


def test_room_term_by_hand():
    # 0.1 V of room, 10 dB to the intercept, 30 dB of gain: 20 mV of EMF into 50 ohm
    assert linearity.room_term(0.1, 10 ** 1.5, 50) == pytest.approx(-30.0, abs=1e-9)


def test_lnta_term_by_hand():
    # a1 / a3 = 4 V^-2 gives 2.309 V at each gate, 4.619 V of EMF
    assert linearity.lnta_term(0.03, 0.0075, 1.0, 50) == pytest.approx(17.27, abs=0.01)
    assert linearity.lnta_term(0.03, 0.0, 1.0, 50) == math.inf


def test_ai_impedance_of_the_thesis_example():
    # g_m 3.5 mS, C_AI 1 pF, R_AI 30 kohm, R_S 200 ohm, C_par 30 fF
    low, high = ai.impedance([1e3, 1e11], 3.5e-3, 200, 30e3, 1e-12, 0.0)
    assert abs(low) == pytest.approx(200, rel=1e-3)
    assert abs(high) == pytest.approx(30e3, rel=1e-2)
    # far above the resonance the parasitic alone is left
    far = ai.impedance(1e12, 3.5e-3, 200, 30e3, 1e-12, 30e-15)
    assert abs(far) == pytest.approx(1 / (2 * math.pi * 1e12 * 30e-15), rel=0.01)


def test_drain_share_of_multi_finger_devices():
    junctions = {"z1_um": 0.34, "z2_um": 0.38}
    assert device.drain_share(junctions, 1) == 1.0
    # an even count shares every drain between two fingers: z2/2 per width against z1
    assert device.drain_share(junctions, 24) == pytest.approx(0.19 / 0.34)
    # three fingers: one outer diffusion and one inner of z2 over three widths
    assert device.drain_share(junctions, 3) == pytest.approx((0.34 + 0.38) / 3 / 0.34)
    assert device.drain_share(None, 24) == 1.0


def test_mixer_reflection_by_hand():
    assert mixer.input_impedance(25.0, 500.0) == pytest.approx(25 + 4 / math.pi ** 2 * 500)
    assert mixer.current_share(100.0, 100.0) == pytest.approx(0.5)
    assert mixer.current_share(300.0, 100.0) > mixer.current_share(100.0, 300.0)


def fake_stack(gm=0.2, gds=1e-9):
    device = {"gm": gm, "gds": gds, "cgg": 1e-18, "cgd": 0.0, "cdb": 0.0}
    return SimpleNamespace(tia=device, ai={"gds": 0.0, "cdb": 0.0, "cgd": 0.0})


def test_tia_with_a_strong_device_is_its_feedback_pole():
    design = {"size": {"r_fb": {"r_ohm": 10e3}, "c_fb": {"c_pf": 1.0}, "c_rf": {"c_pf": 1e-6}}}
    spec = {"signal": {"load_pf": 1e-6, "if_hz": 1e6}}
    bw, peaking = tia.bandwidth(fake_stack(), design, spec, 0.0)
    assert bw == pytest.approx(1 / (2 * math.pi * 10e3 * 1e-12), rel=0.03)
    assert peaking < 0.01
    loop = tia.tia(fake_stack(gm=5e-3, gds=1e-4), design, spec, 0.0)
    assert loop["k_tia"] == pytest.approx((50 - 1) / (50 + 1))
    assert abs(loop["z_in"]) == pytest.approx((1 + 1e-4 * 10e3) / (1e-4 + 5e-3), rel=1e-6)


# the sizer on the tables

def test_sizer_rejects_the_first_cut_bias_at_the_cold_corner():
    # bodies on their sources and V_AIB at or above ground, as in the first cut
    spec = load_spec(CASES / "spec" / "no_well_bias.toml")
    kit = load_kit("ihp-sg13g2")
    with pytest.raises(SizingError, match="ss_cold: the headroom condition's gate chain misses"):
        predict.predict(load_topology(), spec, kit, predict.default_config(kit))


def test_sizer_predicts_every_corner_with_the_well_bias():
    kit = load_kit("ihp-sg13g2")
    predictions = predict.predict(load_topology(), load_spec(SPEC), kit, predict.default_config(kit))
    assert set(predictions) == {"tt", "ss_cold", "ff_hot", "ff_hot_lv_wcs"}
    for figures in predictions.values():
        assert figures["gate_chain_mv"] >= 0 and figures["output_chain_mv"] >= 0
        assert 20 < figures["gain_db"] < 45 and figures["iip3_dbm"] == min(
            figures["iip3_lnta_dbm"], figures["iip3_swing_dbm"], figures["iip3_room_dbm"])


def test_sizer_on_the_sky130_tables_gives_a_point_or_names_the_condition():
    kit = load_kit("sky130A")
    try:
        predictions = predict.predict(load_topology(), load_spec(SPEC), kit,
                                      ROOT / "signoff" / "crr_sky130.limits.toml")
    except SizingError as error:
        assert "headroom condition" in str(error) or "needs more than" in str(error)
    else:
        assert set(predictions) >= {"tt", "ss_cold", "ff_hot"}


def test_width_fault_halves_both_lnta_devices_only():
    design = predict.design_of(load_topology(), load_spec(SPEC))
    faulted = predict.width_fault(design)
    assert faulted["size"]["m_lp"]["w_um"] == design["size"]["m_lp"]["w_um"] / 2
    assert faulted["size"]["m_ln"]["w_um"] == design["size"]["m_ln"]["w_um"] / 2
    assert faulted["size"]["m_ai"] == design["size"]["m_ai"]
    assert design["size"]["m_lp"]["w_um"] == 240


# predicted margins

@pytest.mark.parametrize("value, target, expected", [
    (30.5, {"min": 28}, 2.5), (27.5, {"min": 28}, -0.5), (2.1, {"max": 2.5}, 0.4), (2.6, {"max": 2.5}, -0.1)])
def test_margin_in_both_senses(value, target, expected):
    assert predict.margin(value, target) == pytest.approx(expected)


def test_short_rows_just_either_side_of_the_wanted_margin():
    rows = [("conversion_gain", "tt", 1.999, "dB"), ("conversion_gain", "ss_cold", 2.001, "dB"),
            ("headroom", "tt", -0.001, "mV"), ("headroom", "ss_cold", 0.001, "mV"),
            ("peaking", "tt", 0.5, "dB")]
    assert predict.short_of(rows, 2.0) == [rows[0], rows[2]]


# bias copies by rule

def test_rules_give_the_hand_sizes_of_attempt_3():
    from sorge.sizing import rules

    assert rules.departures(load_topology()["size"]) == []


def test_a_master_carries_to_its_copies():
    from sorge.sizing import rules

    sizes = load_topology()["size"]
    sizes["m_ln"]["w_um"] = 300
    sizes["r_fb"]["r_ohm"] = 20000
    derived, sources = rules.apply(sizes)
    assert derived["m_ln_replica"]["w_um"] == 3 and derived["m_ln_replica"]["ng"] == 1
    assert derived["r_fb_replica"]["r_ohm"] == 320000
    assert sources["r_fb_replica"].startswith("rule: 16 x r_fb")
    assert sources["m_ln"] == "hand, attempt 3"


@pytest.mark.parametrize("hand", [2.5, 3.5])
def test_a_hand_copy_off_its_rule_is_found_either_way(hand):
    from sorge.sizing import rules

    sizes = load_topology()["size"]
    sizes["m_ln_replica"]["w_um"] = hand
    assert rules.departures(sizes) == [("m_ln_replica", "w_um", hand, 2.88)]


def test_design_netlist_takes_the_ruled_copies(tmp_path):
    from sorge.design import design

    text = (ROOT / "designs" / "crr" / "topology.toml").read_text()
    start = text.index("[size.m_ln]")
    changed = text[:start] + text[start:].replace("w_um = 288", "w_um = 300", 1)
    (tmp_path / "topology.toml").write_text(changed)
    design(SPEC, load_kit("ihp-sg13g2"), out_dir=tmp_path / "out", topology_path=tmp_path / "topology.toml")
    netlist = (tmp_path / "out" / "crr_frontend.spice").read_text()
    assert "sg13_lv_nmos w=3u l=0.13u ng=1" in netlist and "w=2.88u" not in netlist


# the sizer's R_FB

def fake_gain(monkeypatch, at_10k):
    """Gains of an ideal stage: at_10k dB at 10 kohm, 6 dB more for each doubling."""
    from sorge.sizing import choose

    def predict_gain(half, design, spec, tables):
        return {"gain_db": at_10k[half] + 20 * math.log10(design["size"]["r_fb"]["r_ohm"] / 10e3)}

    monkeypatch.setattr(choose.figures, "predict", predict_gain)
    return [{"name": name} for name in at_10k]


def choose_with(monkeypatch, at_10k, target=28.0, margin=2.0):
    from sorge.sizing import choose

    corners = fake_gain(monkeypatch, at_10k)
    spec = {"target": {"conversion_gain": {"min": target}}, "sizing": {"margin_db": margin}}
    design = predict.design_of(load_topology(), load_spec(SPEC))
    return choose.r_fb_for_margin(design, corners, spec, lambda candidate, corner: (corner["name"], None))


@pytest.mark.parametrize("at_10k", [{"a": 27.0, "b": 29.0}, {"a": 29.0, "b": 27.0}])
def test_r_fb_meets_the_worst_corner_in_either_order(monkeypatch, at_10k):
    # 27 dB at 10 kohm needs 3 dB more: 14.13 kohm, so 14.5 kohm on the 0.5 kohm grid
    assert choose_with(monkeypatch, at_10k) == 14500


def test_r_fb_exactly_on_a_grid_step(monkeypatch):
    # 30 - 20 log10(1.2) dB at 10 kohm reaches 30 dB at exactly 12 kohm
    assert choose_with(monkeypatch, {"a": 30 - 20 * math.log10(1.2)}) == 12000


def test_r_fb_out_of_reach_stops(monkeypatch):
    with pytest.raises(SizingError, match="no R_FB up to 200 kohm"):
        choose_with(monkeypatch, {"a": 0.0})


def test_r_fb_copy_follows_the_choice():
    from sorge.sizing import choose

    design = predict.design_of(load_topology(), load_spec(SPEC))
    assert choose.with_r_fb(design, 14000)["size"]["r_fb_replica"]["r_ohm"] == 224000


def test_z_ai_curves_start_at_r_s():
    from sorge.sizing import plots

    curves = plots.z_ai_curves(load_kit("ihp-sg13g2"), load_spec(SPEC), load_topology(), np.array([1e4, 1.3e9]))
    r_s = load_topology()["size"]["r_s"]["r_ohm"]
    for corner, values in curves.items():
        assert abs(values[0]) == pytest.approx(r_s, rel=0.02), corner
        assert abs(values[1]) > 2 * r_s, corner
