import itertools
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sorge import ROOT
from sorge.kits import load_kit
from sorge.netlist import sized_topology
from sorge.sizing import ai, device, linearity, mixer, predict, tia
from sorge.sizing.device import SizingError
from sorge.spec import load_spec

CASES = Path(__file__).resolve().parent / "cases"
SPEC = ROOT / "specs" / "crr_lband.toml"
# the sizes of attempt 3, the hand design that the sign-off runs of doc/sizing.rst measured
HAND = sized_topology("ihp-sg13g2", CASES / "sizes" / "attempt3.toml")


def hand():
    return {key: dict(value) if isinstance(value, dict) else value for key, value in HAND.items()} | {
        "size": {name: dict(size) for name, size in HAND["size"].items()}}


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
    assert bw == pytest.approx(1 / (2 * math.pi * 10e3 * 1e-12), rel=0.005)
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
        predict.predict(hand(), spec, kit, predict.default_config(kit))


def test_sizer_predicts_every_corner_with_the_well_bias():
    kit = load_kit("ihp-sg13g2")
    predictions = predict.predict(hand(), load_spec(SPEC), kit, predict.default_config(kit))
    assert set(predictions) == {"tt", "ss_cold", "ff_hot", "ff_hot_lv_wcs"}
    for figures in predictions.values():
        assert figures["gate_chain_mv"] >= 0 and figures["output_chain_mv"] >= 0
        assert 20 < figures["gain_db"] < 45 and figures["iip3_dbm"] == min(
            figures["iip3_lnta_dbm"], figures["iip3_swing_dbm"], figures["iip3_room_dbm"])


def test_sizer_on_the_sky130_tables_gives_a_point_or_names_the_condition():
    kit = load_kit("sky130A")
    try:
        predictions = predict.predict(hand(), load_spec(SPEC), kit,
                                      ROOT / "signoff" / "crr_sky130.limits.toml")
    except SizingError as error:
        assert "headroom condition" in str(error) or "needs more than" in str(error)
    else:
        assert set(predictions) >= {"tt", "ss_cold", "ff_hot"}


def test_width_fault_halves_both_lnta_devices_only():
    design = predict.design_of(hand(), load_spec(SPEC))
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

def test_rules_against_the_hand_sizes_of_attempt_3():
    from sorge.sizing import rules

    # two hand sizes of attempt 3 sat a little off the TIA's density, which their rules now hold
    assert rules.departures(hand()["size"]) == [("m_lob", "w_um", 6.5, 6.4), ("m_ref_follower", "w_um", 13, 12.8)]


def test_a_master_carries_to_its_copies():
    from sorge.sizing import rules

    sizes = hand()["size"]
    sizes["m_ln"]["w_um"] = 300
    sizes["r_fb"]["r_ohm"] = 20000
    derived, sources = rules.apply(sizes)
    assert derived["m_ln_replica"]["w_um"] == 3 and derived["m_ln_replica"]["ng"] == 1
    assert derived["r_fb_replica"]["r_ohm"] == 320000
    assert sources["r_fb_replica"].startswith("rule: 16 x r_fb")
    assert sources["m_ln"] == "hand"


@pytest.mark.parametrize("width", [2.5, 3.5])
def test_a_hand_copy_off_its_rule_is_found_either_way(width):
    from sorge.sizing import rules

    sizes = hand()["size"]
    sizes["m_ln_replica"]["w_um"] = width
    assert rules.departures(sizes)[0] == ("m_ln_replica", "w_um", width, 2.88)


# the sizer's choices

def fake_figures(monkeypatch, at_10k, nf_slope=0.0):
    """An ideal stage at each corner: gain at_10k[corner] dB at 10 kohm, 6 dB more for each
    doubling of R_FB, and IIP3 falling as the gain rises; NF rises by nf_slope dB for each
    dB of gain, and the bandwidth stays far inside."""
    from sorge.sizing import choose

    def predict_figures(half, design, spec, tables):
        rise = 20 * math.log10(design["size"]["r_fb"]["r_ohm"] / 10e3)
        gain, iip3 = at_10k[half]
        return {"gain_db": gain + rise, "iip3_dbm": iip3 - rise, "nf_dsb_db": 5.0 + nf_slope * rise, "bw_mhz": 1e6}

    monkeypatch.setattr(choose.figures, "predict", predict_figures)
    return [{"name": name} for name in at_10k]


SPEC_TARGETS = {"target": {"conversion_gain": {"min": 28.0}, "iip3": {"min": -32.0},
                           "nf_dsb": {"max": 10.0}, "if_bandwidth": {"min": 20.0}},
                "sizing": {"margin_db": 2.0}}
R_FB_CHOICE = {"start_ohm": 10000, "step_ohm": 500, "lowest_ohm": 4000, "highest_ohm": 60000}
C_FB_CHOICE = {"pole_mhz": 100, "step_pf": 0.01}


def best(monkeypatch, at_10k, nf_slope=0.0):
    from sorge.sizing import choose

    corners = fake_figures(monkeypatch, at_10k, nf_slope)
    design = predict.design_of(hand(), load_spec(SPEC))
    return choose.r_fb_best(design, R_FB_CHOICE, C_FB_CHOICE, corners, SPEC_TARGETS,
                            lambda candidate, corner: (corner["name"], None))


@pytest.mark.parametrize("at_10k", [{"a": (29.0, -26.0), "b": (31.0, -22.0)},
                                    {"a": (31.0, -22.0), "b": (29.0, -26.0)}])
def test_r_fb_takes_the_best_least_margin_in_either_order(monkeypatch, at_10k):
    # worst gain margin 1 + x dB against worst IIP3 margin 6 - x dB: they meet at x = 2.5 dB,
    # 13.34 kohm, and of the grid's 13.0 and 13.5 kohm the second leaves more (3.39 dB)
    r_fb, worst = best(monkeypatch, at_10k)
    assert r_fb == 13500
    rise = 20 * math.log10(1.35)
    assert worst["conversion_gain"] == pytest.approx(1 + rise) and worst["iip3"] == pytest.approx(6 - rise)


def test_r_fb_exactly_on_a_grid_step(monkeypatch):
    # gain margin 2 + x against IIP3 margin 2 + 2 r - x, with r = 20 log10(1.2): they meet
    # at x = r, exactly 12 kohm
    rise = 20 * math.log10(1.2)
    r_fb, _ = best(monkeypatch, {"a": (30.0, -30.0 + 2 * rise)})
    assert r_fb == 12000


def test_r_fb_follows_an_nf_margin_that_falls(monkeypatch):
    # NF rising 0.5 dB for each dB of gain: NF margin 5 - x/2 meets the gain margin 2 + x at
    # x = 2, 12.59 kohm, under IIP3's crossing (8 - x) at 14.13 kohm; of 12.5 and 13.0 kohm
    # the first leaves more (3.94 against 3.86 dB)
    r_fb, worst = best(monkeypatch, {"a": (30.0, -24.0)}, nf_slope=0.5)
    assert r_fb == 12500
    assert worst["nf_dsb"] == pytest.approx(5 - 0.5 * 20 * math.log10(1.25))


def test_r_fb_at_an_end_of_its_range_stops(monkeypatch):
    with pytest.raises(SizingError, match="end of its range, 4 kohm"):
        best(monkeypatch, {"a": (50.0, -31.0)})
    with pytest.raises(SizingError, match="end of its range, 60 kohm"):
        best(monkeypatch, {"a": (0.0, 10.0)})


def test_each_r_fb_candidate_carries_its_own_c_fb():
    from sorge.sizing import choose

    design = predict.design_of(hand(), load_spec(SPEC))
    candidate = choose.with_feedback(design, 15000, C_FB_CHOICE)["size"]
    assert candidate["c_fb"]["c_pf"] == pytest.approx(0.11) and candidate["r_fb_replica"]["r_ohm"] == 240000


@pytest.mark.parametrize("margin, stops", [(1.999, True), (2.0, False)])
def test_a_traded_row_just_under_the_margin_stops(margin, stops):
    from sorge.sizing import choose

    worst = {"conversion_gain": 3.0, "nf_dsb": 4.0, "iip3": margin, "if_bandwidth": 9.0}
    if stops:
        with pytest.raises(SizingError, match="iip3 keeps 2.00 dB at the best R_FB"):
            choose.required(worst, 2.0)
    else:
        choose.required(worst, 2.0)


def test_c_fb_by_hand():
    from sorge.sizing import choose

    # 1 / (2 pi 14 kohm 100 MHz) = 0.1137 pF, 0.12 pF on the 0.01 pF grid, so the pole
    # sits at 94.7 MHz, under its 100 MHz
    assert choose.c_fb_for_pole(14000, {"pole_mhz": 100, "step_pf": 0.01}) == pytest.approx(0.12)
    # 1 / (2 pi 15.9155 kohm 100 MHz) = 0.1 pF exactly stays 0.1 pF
    assert choose.c_fb_for_pole(1e4 / (2 * math.pi) * 10, {"pole_mhz": 100, "step_pf": 0.01}) == pytest.approx(0.1)
    # a pole past the grid's reach still leaves one step
    assert choose.c_fb_for_pole(1e9, {"pole_mhz": 100, "step_pf": 0.01}) == pytest.approx(0.01)


def test_r_fb_copy_follows_the_choice():
    from sorge.sizing import choose

    design = predict.design_of(hand(), load_spec(SPEC))
    assert choose.with_value(design, "r_fb", "r_ohm", 14000)["size"]["r_fb_replica"]["r_ohm"] == 224000


def fake_solve(margins_by_corner):
    """solve() of a stack whose M_LP and M_LN margins follow the follower's finger count."""
    def solve(design, corner):
        fingers = design["size"]["m_shift"]["ng"]
        lp, ln = margins_by_corner[corner["name"]](fingers)
        return SimpleNamespace(margins=lambda: {"M_LP": lp, "M_LN": ln, "M_AI": 1.0, "M_TIA": 1.0}), None
    return solve


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_shift_takes_the_best_worst_margin_in_either_order(order):
    from sorge.sizing import choose

    # a wider follower lowers V_GS,SH and raises X: M_LN gains what M_LP loses. Corner a
    # balances at 6 fingers, corner b at 10; the worst of both is best at 8
    curves = {"a": lambda n: (0.12 - 0.01 * n, 0.01 * n), "b": lambda n: (0.16 - 0.01 * n, 0.01 * n - 0.04)}
    corners = [{"name": name} for name in order]
    design = {"size": {}}
    choice = {"l_um": 0.13, "finger_um": 8, "fingers": [1, 20]}
    assert choose.shift_for_margin(design, choice, corners, fake_solve(curves)) == {"w_um": 64, "l_um": 0.13, "ng": 8}


@pytest.mark.parametrize("slope", [0.01, -0.01])
def test_follower_best_at_an_end_of_its_range_stops(slope):
    from sorge.sizing import choose

    # M_LN's margin grows with every finger faster than M_LP's falls, or the other way:
    # the best count is the last of the range or the first
    curves = {"a": lambda n: (0.5 - slope * n, 0.5 + slope * n) if slope < 0 else (0.5, 0.01 * n)}
    corners = [{"name": "a"}]
    choice = {"l_um": 0.13, "finger_um": 8, "fingers": [1, 20]}
    end = 20 if slope > 0 else 1
    with pytest.raises(SizingError, match=f"choice.m_shift: the best finger count lies at the end of its range, {end}"):
        choose.shift_for_margin({"size": {}}, choice, corners, fake_solve(curves))


def test_gm_id_width_by_a_second_lookup():
    from sorge.gmid import build
    from sorge.sizing import choose

    kit = load_kit("ihp-sg13g2")
    table = build.load_tables(kit)[("nmos", "tt", 27.0)]
    choice = {"gm_id": 18, "l_um": 0.13, "finger_um": 8}
    size = choose.width_for_gm_id(table, choice, 1e-3, 0.2)
    assert size["w_um"] == size["ng"] * 8 and size["l_um"] == 0.13
    # the device at that width and current reads the chosen g_m/I_D to within one finger's share
    point = device.point_at_current(table, size["w_um"], 0.13, 1e-3, 0.2, 0.0)
    assert point["gm"] / point["id"] == pytest.approx(18, rel=1.5 / size["ng"])


@pytest.mark.parametrize("choice, words", [
    ({"gm_id": 18, "l_um": 0.15, "finger_um": 8}, "l_um = 0.15 is not a length of the tables"),
    ({"gm_id": 60, "l_um": 0.13, "finger_um": 8}, "above the device's greatest"),
])
def test_gm_id_choice_out_of_the_tables_stops(choice, words):
    from sorge.gmid import build
    from sorge.sizing import choose

    table = build.load_tables(load_kit("ihp-sg13g2"))[("nmos", "tt", 27.0)]
    with pytest.raises(SizingError, match=words):
        choose.width_for_gm_id(table, choice, 1e-3, 0.2)


def test_z_ai_curves_start_at_r_s():
    from sorge.sizing import plots

    curves = plots.z_ai_curves(load_kit("ihp-sg13g2"), load_spec(SPEC), hand(), np.array([1e4, 1.3e9]))
    r_s = hand()["size"]["r_s"]["r_ohm"]
    for corner, values in curves.items():
        assert abs(values[0]) == pytest.approx(r_s, rel=0.02), corner
        assert abs(values[1]) > 2 * r_s, corner


# the bias mirrors against an operating point of the block

def test_mirror_chain_against_the_blocks_operating_point():
    # ngspice's operating point of the sized design (commit 2429ed6, the dc bench's deck of
    # its signoff run at tt with the devices' currents printed): V_AIB 0.2733 V, M_LP's V_SG
    # 0.5203 V, VPB 0.6712 V, NB 0.3133 V and 6.655 uA in the follower, 33 % over the 5 uA
    # that the mirror ratios alone give
    from sorge.gmid import build
    from sorge.sizing import bias

    kit = load_kit("ihp-sg13g2")
    tables = build.load_tables(kit)
    here = {"nmos": tables[("nmos", "tt", 27.0)], "pmos": tables[("pmos", "tt", 27.0)]}
    design = predict.design_of(hand(), load_spec(SPEC), kit)
    chain = bias.mirror_chain(design, 1.2, 0.2733, 1.2 - 0.5203, here)
    assert chain["vpb"] == pytest.approx(0.6712, abs=0.002)
    # M_REF's 8 um fingers read a few mV over the tables' 10 um finger
    assert chain["nb"] == pytest.approx(0.3133, abs=0.008)
    assert chain["i_shift"] == pytest.approx(6.655e-6, rel=0.02)


def test_mirror_chain_that_does_not_settle_stops(monkeypatch):
    from sorge.gmid import build
    from sorge.sizing import bias

    kit = load_kit("ihp-sg13g2")
    tables = build.load_tables(kit)
    here = {"nmos": tables[("nmos", "tt", 27.0)], "pmos": tables[("pmos", "tt", 27.0)]}
    design = predict.design_of(hand(), load_spec(SPEC), kit)
    monkeypatch.setattr(bias, "MIRROR_ROUNDS", 1)
    with pytest.raises(SizingError, match="did not settle in 1 rounds"):
        bias.mirror_chain(design, 1.2, 0.2733, 1.2 - 0.5203, here)
