"""Tests of the well-line junction estimate that benches/wells.inc holds."""

import copy
import re
from pathlib import Path

import pytest

from sorge.kits import load_kit
from sorge.netlist import TopologyError, sized_topology
from sorge.wells import (
    INCLUDE,
    SWEEP_INCLUDE,
    biased_junctions,
    junction_geometry,
    junction_kind,
    junction_nets,
    render_include,
    render_sweep_include,
    sweep_kinds,
)

ATTEMPT3 = Path(__file__).parent / "cases" / "sizes" / "attempt3.toml"
KIT = load_kit("ihp-sg13g2")


# junction geometry, as the kit's MOS subcircuit works it out

def test_even_fingers_worked_out():
    # m_ai: 240 um in 24 fingers of 10 um; sources 10 x (2 x 0.34 + 11 x 0.38) = 48.6 um2,
    # drains 10 x 0.38 / 2 x 24 = 45.6 um2
    geometry = junction_geometry(KIT, {"w_um": 240, "l_um": 0.3, "ng": 24})
    assert geometry["as"] == pytest.approx(48.6)
    assert geometry["ad"] == pytest.approx(45.6)
    assert geometry["ps"] == pytest.approx(2 * (10 * 13 + 0.68 + 11 * 0.38))
    assert geometry["pd"] == pytest.approx(10.38 * 24)


def test_odd_fingers_worked_out():
    # one finger of 2.88 um: both sides 2.88 x 0.34 um2
    geometry = junction_geometry(KIT, {"w_um": 2.88, "l_um": 0.13, "ng": 1})
    assert geometry["as"] == geometry["ad"] == pytest.approx(0.9792)
    assert geometry["ps"] == geometry["pd"] == pytest.approx(2 * (2.88 + 0.34))


def test_narrow_finger_is_widened_to_the_kit_minimum():
    geometry = junction_geometry(KIT, {"w_um": 0.2, "l_um": 0.13, "ng": 2})
    assert geometry["as"] == pytest.approx(0.15 * 2 * 0.34)


# which junctions the bench estimates

def test_every_device_on_a_well_line_gives_two_junctions():
    topology = sized_topology("ihp-sg13g2", ATTEMPT3)
    devices = [d for d in topology["cell"]["crr_frontend"]["devices"]
               if d["kind"] in ("nmos", "pmos") and d["nets"][3] in ("NWL", "PWL")]
    junctions = biased_junctions(topology)
    assert len(junctions) == 2 * len(devices)
    # the eight AI and NC devices and their replica on the n-well line, M_LN and its replica on the p-well line
    assert sum(1 for j in junctions if j[1] == "pnp") == 2 * 9
    assert sum(1 for j in junctions if j[1] == "diode") == 2 * 3


def test_forward_sense_of_each_kind():
    junctions = {j[0]: j for j in biased_junctions(sized_topology("ihp-sg13g2", ATTEMPT3))}
    # a PMOS junction is forward when its diffusion is over the n-well line
    assert junctions["m_ai_ip_s"][2:4] == ("S_AI_IP", "NWL")
    # an NMOS junction is forward when the p-well line is over its diffusion
    assert junctions["m_ln_p_s"][2:4] == ("PWL", "Z_P")


def test_topology_without_well_lines_is_refused():
    topology = copy.deepcopy(sized_topology("ihp-sg13g2", ATTEMPT3))
    del topology["wells"]
    with pytest.raises(TopologyError, match="wells"):
        biased_junctions(topology)


def test_well_lines_without_devices_are_refused():
    topology = copy.deepcopy(sized_topology("ihp-sg13g2", ATTEMPT3))
    topology["wells"]["lines"] = {"NOWHERE": "VSS"}
    with pytest.raises(TopologyError, match="no device"):
        biased_junctions(topology)


# the include itself

def test_committed_include_is_the_generated_one():
    assert INCLUDE.read_text() == render_include(KIT, sized_topology("ihp-sg13g2"))


def test_committed_sweep_include_is_the_generated_one():
    assert SWEEP_INCLUDE.read_text() == render_sweep_include(KIT, sized_topology("ihp-sg13g2"))


def test_sweep_holds_one_copy_of_each_kind_in_the_table_order():
    topology = sized_topology("ihp-sg13g2", ATTEMPT3)
    text = render_sweep_include(KIT, topology)
    kinds = sweep_kinds(topology)
    assert len(kinds) == len({junction_kind(j) for j in biased_junctions(topology)}) == 8
    table = re.search(r"^wrdata junction_table.txt (.*)$", text, re.M).group(1).split()
    assert table == [f"i(vfw_{kind})" for kind in kinds] + ["i(vfw_beta_e)", "i(vfw_beta_c)"]
    nets = re.search(r"^wrdata junction_nets.txt (.*)$", text, re.M).group(1).split()
    assert len(nets) == len(junction_nets(topology))


def test_sweep_resets_before_its_dc_run():
    text = render_sweep_include(KIT, sized_topology("ihp-sg13g2", ATTEMPT3))
    assert text.index("\nreset\n") < text.index("\ndc vfw_sweep ")


def test_ports_keep_their_names_and_inner_nets_go_through_the_instance():
    text = render_include(KIT, sized_topology("ihp-sg13g2", ATTEMPT3))
    assert "v(out_ip)-v(xdut.nwl)" in text
    assert "v(xdut.pwl)-v(xdut.z_p)" in text
    assert "xdut.out_ip" not in text


def test_each_copy_carries_one_junction():
    text = render_include(KIT, sized_topology("ihp-sg13g2", ATTEMPT3))
    source = re.search(r"^xfw_m_ai_ip_s (.*)$", text, re.M).group(1)
    drain = re.search(r"^xfw_m_ai_ip_d (.*)$", text, re.M).group(1)
    assert "as=48.6p" in source and "ad=1e-06p" in source
    assert "ad=45.6p" in drain and "as=1e-06p" in drain


def test_meters_sit_in_the_wells():
    # a PMOS copy's meter runs from its n-well to 0 V, an NMOS copy's from the source that
    # sets the p-well's voltage into the well, so no channel current passes either
    text = render_include(KIT, sized_topology("ihp-sg13g2", ATTEMPT3))
    assert re.search(r"^vfw_m_ai_ip_s fwb_m_ai_ip_s 0 0$", text, re.M)
    assert re.search(r"^xfw_m_ai_ip_s 0 fwa_m_ai_ip_s fwa_m_ai_ip_s fwb_m_ai_ip_s sg13_lv_pmos ", text, re.M)
    assert re.search(r"^vfw_m_ln_p_s fwa_m_ln_p_s fwb_m_ln_p_s 0$", text, re.M)
    assert re.search(r"^xfw_m_ln_p_s fwa_m_ln_p_s 0 0 fwb_m_ln_p_s sg13_lv_nmos ", text, re.M)
