"""Tests of the dc bench's margin and headroom script."""

import copy
from pathlib import Path

import pytest

from sorge.measure import dc, run
from sorge.netlist import sized_topology
from sorge.measure.dc import (
    NPN_TO_PNP_GAIN,
    MeasureError,
    bias_figures,
    headroom_terms,
    measure,
    read_table_point,
    read_values,
    stack_margins,
    well_figures,
)

CASES = Path(__file__).parent / "cases"
ATTEMPT3 = CASES / "sizes" / "attempt3.toml"

# a half stack: M_LP over M_LN on the p-well line, two AI devices on the n-well line over
# one TIA, and the replica's sink
TOPOLOGY = {
    "cell": {
        "crr_frontend": {
            "devices": [
                {"role": "M_LP_P", "kind": "pmos", "nets": ["X_P", "GLP_P", "VDD", "VDD"]},
                {"role": "M_LN_P", "kind": "nmos", "nets": ["X_P", "GLN_P", "Z_P", "PWL"]},
                {"role": "M_AI_IP", "kind": "pmos", "nets": ["OUT_IP", "G_IP", "S_IP", "NWL"]},
                {"role": "M_AI_QP", "kind": "pmos", "nets": ["OUT_QP", "G_QP", "S_QP", "NWL"]},
                {"role": "M_TIA_IP", "kind": "nmos", "nets": ["OUT_IP", "IN_IP", "VSS", "VSS"]},
                {"role": "M_AI_SINK", "kind": "nmos", "nets": ["VAIB", "NG", "VSS", "VSS"]},
                {"role": "M_LS_IP", "kind": "pmos", "nets": ["IN_IP", "VLS", "LSS_IP", "VDD"]},
                {"role": "M_LS_QP", "kind": "pmos", "nets": ["IN_QP", "VLS", "LSS_QP", "VDD"]},
                {"role": "R_LSS_IP", "kind": "resistor_high", "size": "r_lss", "nets": ["VDD", "LSS_IP"]},
                {"role": "R_LSS_QP", "kind": "resistor_high", "size": "r_lss", "nets": ["VDD", "LSS_QP"]},
            ]
        }
    },
    "stack": {"devices": ["M_LP_P", "M_LN_P", "M_AI_IP", "M_AI_QP", "M_TIA_IP"]},
    "headroom": {
        "gate_sink": "M_AI_SINK",
        "windows": [["M_LN_P", "M_LP_P"]],
        "window_mv": 100,
        "output": ["M_AI_IP", "M_AI_QP"],
        "output_mv": 50,
        "v_out_peak_mv": 80,
    },
    "size": {"r_lss": {"r_ohm": 10000}},
    "bias": {
        "ls_resistors": ["R_LSS_IP", "R_LSS_QP"],
        "servo_output": "OUT_R",
        "servo_tia": "M_TIA_IP",
        "gate_line": "VG",
    },
    "wells": {"lines": {"NWL": "VSS", "PWL": "VDD"}},
}

# the junctions of the three devices on the well lines, in A, and the reference PNP's
# emitter and collector currents out of their sources' positive nodes (gain 1.5)
JUNCTIONS = {
    "m_ln_p_s": 4.0e-12, "m_ln_p_d": -1.0e-13,
    "m_ai_ip_s": 2.0e-12, "m_ai_ip_d": 1.0e-12,
    "m_ai_qp_s": 2.0e-12, "m_ai_qp_d": -3.0e-13,
    "beta_e": -5.0e-7, "beta_c": -3.0e-7,
}

NODES = {
    "vdd": 1.2, "ibias": 0.3, "out_ip": 0.35, "out_qp": 0.35,
    "xdut.x_p": 0.95, "xdut.glp_p": 0.65, "xdut.gln_p": 1.2, "xdut.z_p": 0.65,
    "xdut.s_ip": 0.64, "xdut.s_qp": 0.64, "xdut.g_ip": 0.2, "xdut.g_qp": 0.2,
    "xdut.in_ip": 0.45, "xdut.vaib": 0.2,
    "xdut.out_r": 0.24, "xdut.vg": 1.2,
    "xdut.nwl": 0.3, "xdut.pwl": 0.9,
    # 20 uA and 30 uA through the I_LS sources' 10 kohm
    "xdut.lss_ip": 1.0, "xdut.lss_qp": 0.9,
    **{f"v.xwells.vfw_{name}#branch": value for name, value in JUNCTIONS.items()},
}

VDSAT = {"M_LP_P": 0.15, "M_LN_P": 0.16, "M_AI_IP": 0.12, "M_AI_QP": 0.12, "M_TIA_IP": 0.13, "M_AI_SINK": 0.15}
def write_run(folder, nodes=NODES):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dc_nodes.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in nodes.items()))
    names = " ".join(["v-sweep", *nodes])
    (folder / "dc_sweep.txt").write_text(f" {names}\n 1.2 {' '.join(f'{value:.10e}' for value in nodes.values())}\n")
    return folder


def margins_mv(folder, vdsat=VDSAT):
    margins, terms, _ = measure(folder, TOPOLOGY, vdsat=vdsat)
    return {row[0]: round(row[3] * 1e3, 3) for row in margins}, {k: round(v * 1e3, 3) for k, v in terms.items()}


# figures worked out from the node voltages

def test_margins_worked_out(tmp_path):
    margins, terms = margins_mv(write_run(tmp_path))
    # M_LP_P: V_SD = 1.2 - 0.95 = 0.25, less 0.15
    assert margins["M_LP_P"] == 100.0
    # M_LN_P: V_DS = 0.95 - 0.65 = 0.30, less 0.16
    assert margins["M_LN_P"] == 140.0
    # M_AI_IP: V_SD = 0.64 - 0.35 = 0.29, less 0.12
    assert margins["M_AI_IP"] == 170.0
    # M_TIA_IP: V_DS = 0.35, less 0.13
    assert margins["M_TIA_IP"] == 220.0
    # gate chain: V_AIB 0.2 less the sink's 0.15
    assert terms["gate"] == 50.0
    # output chain: 170 mV of AI margin less 50 mV and the 80 mV peak
    assert terms["output"] == 40.0
    # window: the pair's room VDD - Z = 0.55 less 0.16, 0.15 and 0.1
    assert terms["window"] == 140.0


def test_window_is_the_pairs_room_not_v_gs(tmp_path):
    # the clamp pulls M_LN's gate 0.1 V below VDD and Z with it: V_GS,LN stays 0.55 V,
    # but the pair now shares 1.2 - 0.55 = 0.65 V
    nodes = dict(NODES, **{"xdut.gln_p": 1.1, "xdut.z_p": 0.55})
    _, terms = margins_mv(write_run(tmp_path, nodes))
    assert terms["window"] == 240.0


def test_real_tt_run_worked_out():
    margins, terms, _ = measure(CASES / "dc_tt")
    by_role = {row[0]: row for row in margins}
    # 1.2 - 0.95836122306 V of the node file, less the table's V_DSAT of about 0.1651 V
    assert by_role["M_LP_P"][3] * 1e3 == pytest.approx(76.54, abs=0.1)
    # 0.71580860484 - 0.21319821452 - 0.1372 (the table's) - 0.05 - 0.08
    assert terms["output"] * 1e3 == pytest.approx(235.41, abs=0.1)


def device_vdsat(folder):
    """The devices' own V_DSAT that an earlier form of the deck printed, by role."""
    values = read_values(folder / "dc_vdsat.txt")
    return {name.split(".")[2][1:].upper(): value for name, value in values.items()}


@pytest.mark.parametrize("case", ["dc_tt", "dc_ss_cold", "dc_ff_hot"])
def test_table_vdsat_against_the_devices_own(case):
    # lengths on the tables' grid agree closely; M_TIA (0.52 um, read at 0.5) and the sink
    # (4 um, read at 2) read a few millivolts under, M_LN (8 um fingers) a little over
    folder = CASES / case
    table = dc.table_vdsat(folder, sized_topology("ihp-sg13g2", ATTEMPT3), read_values(folder / "dc_nodes.txt"))
    for role, own in device_vdsat(folder).items():
        bound = 0.005 if role.startswith(("M_LP", "M_AI_I", "M_AI_Q", "M_NC")) else 0.07
        assert table[role] == pytest.approx(own, rel=bound), role


def test_run_corner_of_a_real_deck():
    kit, corner, temperature = run.run_corner(CASES / "dc_ff_hot")
    assert (kit["name"], corner, temperature) == ("ihp-sg13g2", "ff", 125.0)


def test_run_corner_of_a_sky130_deck_that_writes_its_section_out(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss_cold\n.param mc_mm_switch=0\n"
                                      ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice\n"
                                      ".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice\n"
                                      ".temp -40\n")
    kit, corner, temperature = run.run_corner(tmp_path)
    assert (kit["name"], corner, temperature) == ("sky130A", "ss", -40.0)


def test_run_corner_of_a_mismatch_sample(tmp_path):
    # signoff loads the kit's mismatch section of the same corner for a sample
    text = (CASES / "dc_tt" / "run.sp").read_text().replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_tt_mismatch")
    (tmp_path / "run.sp").write_text(text)
    kit, corner, temperature = run.run_corner(tmp_path)
    assert (kit["name"], corner, temperature) == ("ihp-sg13g2", "tt", 27.0)


@pytest.mark.parametrize("change, words", [
    ((".temp 27\n", ""), "0 times"),
    ((".temp 27\n", ".temp 27\n.temp 30\n"), "2 times"),
    ((".temp 27\n", ".temp hot\n"), "no number"),
    (("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_xx"), "0 MOS corner sections"),
    (("cornerMOSlv.lib mos_tt", "nokit.lib mos_tt"), "0 MOS corner sections"),
    (("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_tt_stat"), "0 MOS corner sections"),
    (("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_tt_mismatch_mismatch"), "0 MOS corner sections"),
])
def test_run_corner_refuses_a_deck_it_cannot_place(tmp_path, change, words):
    text = (CASES / "dc_tt" / "run.sp").read_text()
    assert change[0] in text
    (tmp_path / "run.sp").write_text(text.replace(change[0], change[1]))
    with pytest.raises(MeasureError, match=words):
        run.run_corner(tmp_path)


# limits inside the headroom terms, just either side

@pytest.mark.parametrize("source_v, sign", [(0.6001, 1), (0.5999, -1)])
def test_output_chain_either_side_of_zero(tmp_path, source_v, sign):
    nodes = dict(NODES, **{"xdut.s_ip": source_v, "xdut.s_qp": source_v})
    _, terms = margins_mv(write_run(tmp_path, nodes))
    assert terms["output"] == pytest.approx(sign * 0.1, abs=1e-6)


@pytest.mark.parametrize("lp_vdsat, sign", [(0.2899, 1), (0.2901, -1)])
def test_window_either_side_of_zero(tmp_path, lp_vdsat, sign):
    _, terms = margins_mv(write_run(tmp_path), vdsat=dict(VDSAT, M_LP_P=lp_vdsat))
    assert terms["window"] == pytest.approx(sign * 0.1, abs=1e-6)


@pytest.mark.parametrize("vaib, sign", [(0.1501, 1), (0.1499, -1)])
def test_gate_chain_either_side_of_zero(tmp_path, vaib, sign):
    _, terms = margins_mv(write_run(tmp_path, dict(NODES, **{"xdut.vaib": vaib})))
    assert terms["gate"] == pytest.approx(sign * 0.1, abs=1e-6)


# the least margin, whichever device holds it

@pytest.mark.parametrize("first, second", [(0.12, 0.2), (0.2, 0.12)])
def test_least_output_slack_in_both_orders(tmp_path, first, second):
    _, terms = margins_mv(write_run(tmp_path), vdsat=dict(VDSAT, M_AI_IP=first, M_AI_QP=second))
    assert terms["output"] == 40.0 - 80.0


@pytest.mark.parametrize("first, second, worst", [(0.12, 0.25, "M_AI_QP"), (0.25, 0.12, "M_AI_IP")])
def test_least_stack_margin_in_both_orders(tmp_path, first, second, worst, capsys, monkeypatch):
    folder = write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(dc, "run_topology", lambda *_: copy.deepcopy(TOPOLOGY))
    monkeypatch.setattr(dc, "table_vdsat", lambda *_: dict(VDSAT, M_AI_IP=first, M_AI_QP=second))
    assert dc.main() == 0
    printed = capsys.readouterr().out
    assert "sat_margin_mv = 40.00" in printed
    assert f"least margin at {worst}" in printed


def test_pmos_sense(tmp_path):
    # a PMOS whose drain sits above its source is reversed, so its margin is negative
    nodes = dict(NODES, **{"xdut.x_p": 1.25})
    margins, _ = margins_mv(write_run(tmp_path, nodes))
    assert margins["M_LP_P"] == -200.0


# inputs the script must refuse

@pytest.mark.parametrize("name", ["dc_nodes.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match=f"{name} not found"):
        measure(folder, TOPOLOGY, vdsat=VDSAT)


def test_missing_deck_fails_the_table_lookup(tmp_path):
    with pytest.raises(MeasureError, match="run.sp not found"):
        measure(write_run(tmp_path), TOPOLOGY)


def test_missing_source_resistor_node_fails(tmp_path):
    nodes = {name: value for name, value in NODES.items() if name != "xdut.lss_qp"}
    with pytest.raises(MeasureError, match="net LSS_QP"):
        measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)


def test_source_resistor_must_be_a_resistor(tmp_path):
    topology = copy.deepcopy(TOPOLOGY)
    topology["bias"]["ls_resistors"] = ["R_LSS_IP", "M_LS_QP"]
    with pytest.raises(MeasureError, match="M_LS_QP is no resistor"):
        measure(write_run(tmp_path), topology, vdsat=VDSAT)


@pytest.mark.parametrize("line", ["xdut.x_p = nan", "xdut.x_p = 0.9.5", "xdut.x_p 0.95", "Error: no such vector"])
def test_garbled_line_fails(tmp_path, line):
    folder = write_run(tmp_path)
    with open(folder / "dc_nodes.txt", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(MeasureError):
        read_values(folder / "dc_nodes.txt")


def test_empty_file_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "dc_nodes.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure(folder, TOPOLOGY, vdsat=VDSAT)


def test_missing_device_fails(tmp_path):
    vdsat = {role: value for role, value in VDSAT.items() if role != "M_AI_QP"}
    with pytest.raises(MeasureError, match="no V_DSAT for M_AI_QP"):
        measure(write_run(tmp_path), TOPOLOGY, vdsat=vdsat)


def test_missing_node_fails(tmp_path):
    nodes = {name: value for name, value in NODES.items() if name != "xdut.z_p"}
    with pytest.raises(MeasureError, match="net Z_P"):
        measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc.main() == 1
    assert "not found" in capsys.readouterr().err


def test_stack_device_must_exist(tmp_path):
    topology = copy.deepcopy(TOPOLOGY)
    topology["stack"]["devices"].append("M_GONE")
    with pytest.raises(MeasureError, match="M_GONE"):
        stack_margins(topology, read_values(write_run(tmp_path) / "dc_nodes.txt"), VDSAT)


def test_headroom_needs_its_section(tmp_path):
    topology = copy.deepcopy(TOPOLOGY)
    del topology["headroom"]
    with pytest.raises(KeyError):
        headroom_terms(topology, NODES, VDSAT)


# figures of the bias circuits

def test_bias_figures_worked_out(tmp_path):
    _, _, bias = measure(write_run(tmp_path), TOPOLOGY, vdsat=VDSAT)
    # 20 uA and 30 uA from VDD
    assert bias["ils_ma"] == pytest.approx(0.05)
    # the replica's output 0.24 V over the TIA's V_DSAT of 0.13 V
    assert bias["servo_level_mv"] == pytest.approx(240.0)
    assert bias["servo_margin_mv"] == pytest.approx(110.0)
    # the gate line on VDD
    assert bias["vg_drop_mv"] == pytest.approx(0.0)


def test_bias_figures_follow_their_nets(tmp_path):
    nodes = dict(NODES, **{"xdut.vg": 1.05, "xdut.out_r": 0.2})
    _, _, bias = measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)
    assert bias["vg_drop_mv"] == pytest.approx(150.0)
    assert bias["servo_margin_mv"] == pytest.approx(70.0)


def test_source_current_in_both_senses(tmp_path):
    # a source whose resistor carries current towards VDD takes it off the sum
    nodes = dict(NODES, **{"xdut.lss_ip": 1.4})
    _, _, bias = measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)
    assert bias["ils_ma"] == pytest.approx(0.01)


def test_gate_sink_measured_against_vss(tmp_path):
    # the replica's sink sits on VSS: its slack is V_AIB less its V_DSAT
    _, terms = margins_mv(write_run(tmp_path, dict(NODES, **{"xdut.vaib": 0.17})))
    assert terms["gate"] == 20.0


# figures of the well lines

def test_well_figures_worked_out(tmp_path):
    _, _, bias = measure(write_run(tmp_path), TOPOLOGY, vdsat=VDSAT)
    assert bias["nwl_mv"] == pytest.approx(300.0)
    assert bias["pwl_mv"] == pytest.approx(900.0)
    # the n-well line 0.3 V over VSS, the p-well line 0.3 V under VDD
    assert bias["nwl_rail_mv"] == pytest.approx(300.0)
    assert bias["pwl_rail_mv"] == pytest.approx(300.0)
    # sources at 0.64 V over a line at 0.3 V; the p-well line 0.25 V over Z at 0.65 V
    assert bias["nwl_fwd_mv"] == pytest.approx(340.0)
    assert bias["pwl_fwd_mv"] == pytest.approx(250.0)
    # gain 3e-7 / 2e-7 = 1.5
    assert bias["pnp_beta"] == pytest.approx(1.5)
    # p+ junctions 2 + 1 + 2 pA times 1 + 1.5; the n+ junction's 4 pA times 1 + 3 x 1.5;
    # reversed junctions count nothing
    assert bias["well_fwd_ua"] == pytest.approx((5.0e-12 * 2.5 + 4.0e-12 * (1 + NPN_TO_PNP_GAIN * 1.5)) * 1e6)


@pytest.mark.parametrize("first, second, largest", [(0.5, 0.6, 300.0), (0.6, 0.5, 300.0)])
def test_largest_forward_bias_in_both_orders(tmp_path, first, second, largest):
    nodes = dict(NODES, **{"xdut.s_ip": first, "xdut.s_qp": second})
    _, _, bias = measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)
    assert bias["nwl_fwd_mv"] == pytest.approx(largest)


@pytest.mark.parametrize("nwl, pwl, least", [(0.1, 0.9, 100.0), (0.5, 1.15, 50.0)])
def test_least_distance_to_a_rail_in_both_orders(tmp_path, nwl, pwl, least):
    nodes = dict(NODES, **{"xdut.nwl": nwl, "xdut.pwl": pwl})
    _, _, bias = measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)
    assert bias["well_rail_mv"] == pytest.approx(least)


@pytest.mark.parametrize("current_a, sign", [(2.00004e-6, 1), (1.99996e-6, -1)])
def test_forward_current_either_side_of_the_row(tmp_path, current_a, sign):
    # one p+ junction carries nearly all of it, times 1 + 1.5 of the PNP's gain; the others
    # are reversed
    junctions = {name: -1.0e-15 for name in JUNCTIONS if not name.startswith("beta")}
    nodes = dict(NODES, **{f"v.xwells.vfw_{name}#branch": value for name, value in junctions.items()})
    nodes["v.xwells.vfw_m_ai_ip_s#branch"] = current_a
    _, _, bias = measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)
    assert sign * (bias["well_fwd_ua"] - 5.0) > 0


def test_missing_junction_current_fails(tmp_path):
    nodes = {name: value for name, value in NODES.items() if name != "v.xwells.vfw_m_ai_qp_d#branch"}
    with pytest.raises(MeasureError, match="vfw_m_ai_qp_d"):
        measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)


@pytest.mark.parametrize("emitter, collector", [(-5.0e-7, 0.0), (-3.0e-7, -5.0e-7), (1.0e-7, -1.0e-7)])
def test_reference_pnp_without_gain_fails(tmp_path, emitter, collector):
    nodes = dict(NODES, **{"v.xwells.vfw_beta_e#branch": emitter, "v.xwells.vfw_beta_c#branch": collector})
    with pytest.raises(MeasureError, match="reference PNP"):
        measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)


def test_missing_well_line_fails(tmp_path):
    nodes = {name: value for name, value in NODES.items() if name != "xdut.pwl"}
    with pytest.raises(MeasureError, match="net PWL"):
        measure(write_run(tmp_path, nodes), TOPOLOGY, vdsat=VDSAT)


def test_wells_need_their_section():
    topology = copy.deepcopy(TOPOLOGY)
    del topology["wells"]
    with pytest.raises(Exception, match="wells"):
        well_figures(topology, NODES)


def test_bias_needs_its_section(tmp_path):
    topology = copy.deepcopy(TOPOLOGY)
    del topology["bias"]
    with pytest.raises(KeyError):
        bias_figures(topology, NODES, VDSAT)


# an operating point that ngspice returns far outside the rails

@pytest.mark.parametrize("net, value, refused", [
    ("xdut.in_r", -562.0, True), ("xdut.vlob", 1.2 + 1.01, True), ("xdut.in_r", -0.99, False),
    ("xdut.vlob", 1.2 + 0.99, False)])
def test_an_operating_point_outside_the_rails_is_refused(tmp_path, net, value, refused):
    folder = write_run(tmp_path, dict(NODES, **{net: value}))
    if refused:
        with pytest.raises(MeasureError, match=f"not physical: 1 nets of the block .* {net} at"):
            measure(folder, TOPOLOGY, vdsat=VDSAT)
    else:
        measure(folder, TOPOLOGY, vdsat=VDSAT)


def test_the_farthest_net_is_named_in_both_orders(tmp_path):
    for first, second, named in ((-5.0, -50.0, "xdut.b"), (-50.0, -5.0, "xdut.a")):
        folder = write_run(tmp_path, dict(NODES, **{"xdut.a": first, "xdut.b": second}))
        with pytest.raises(MeasureError, match=f"2 nets of the block .* {named} at"):
            measure(folder, TOPOLOGY, vdsat=VDSAT)


# the supply sweep's last point, which the dc post takes as the operating point

SWEEP_HEADER = " v-sweep  xdut.ng  out_ip  v-sweep  vdd#branch\n"


def test_table_point_is_the_last_row(tmp_path):
    path = tmp_path / "dc_sweep.txt"
    path.write_text(SWEEP_HEADER + " 0.0  0.0  0.0  0.0  0.0\n 1.08  0.31  0.25  1.08  -2.2e-03\n")
    assert read_table_point(path) == {"xdut.ng": 0.31, "out_ip": 0.25, "vdd#branch": -2.2e-3}


def test_table_point_is_the_last_row_in_either_order(tmp_path):
    path = tmp_path / "dc_sweep.txt"
    path.write_text(SWEEP_HEADER + " 1.08  0.31  0.25  1.08  -2.2e-03\n 0.0  0.0  0.0  0.0  0.0\n")
    assert read_table_point(path)["xdut.ng"] == 0.0


@pytest.mark.parametrize("body, words", [
    ("", "no row under its header"),
    (" 0.0  0.0  0.0  0.0\n", "4 columns under a header of 5"),
    (" 1.08  0.31  0.25  1.08  x\n", "no number for vdd#branch"),
    (" 1.08  0.31  nan  1.08  -2.2e-03\n", "nan for out_ip"),
])
def test_garbled_table_fails(tmp_path, body, words):
    path = tmp_path / "dc_sweep.txt"
    path.write_text(SWEEP_HEADER + body)
    with pytest.raises(MeasureError, match=words):
        read_table_point(path)


def test_name_given_twice_with_two_values_fails(tmp_path):
    path = tmp_path / "dc_sweep.txt"
    path.write_text(" v-sweep  a  a\n 1.0  0.5  0.6\n")
    with pytest.raises(MeasureError, match="gives a twice"):
        read_table_point(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="dc_sweep.txt not found"):
        read_table_point(tmp_path / "dc_sweep.txt")


def test_operating_point_written_from_the_sweep(tmp_path):
    (tmp_path / "dc_sweep.txt").write_text(SWEEP_HEADER + " 0.0  0.0  0.0  0.0  0.0\n 1.08  0.31  0.25  1.08  -2.2e-03\n")
    dc.write_operating_point(tmp_path)
    assert read_values(tmp_path / "dc_nodes.txt") == {"xdut.ng": 0.31, "out_ip": 0.25, "vdd#branch": -2.2e-3}
