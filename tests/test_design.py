import json
import tomllib
from pathlib import Path

import pytest

from sorge import ROOT
from sorge.cli import main
from sorge.design import design
from sorge.kits import KitError, load_kit
from sorge.netlist import TopologyError, load_topology, sized_topology, write_netlist
from sorge.spec import SpecError, load_spec, looser_than

CASES = Path(__file__).resolve().parent / "cases"
DEFAULT_SPEC = ROOT / "specs" / "crr_lband.toml"
LIMITS = (ROOT / "signoff" / "crr_sg13g2.limits.toml", ROOT / "signoff" / "crr_sky130.limits.toml")


# the specification file

@pytest.mark.parametrize("limits", LIMITS)
def test_default_spec_is_no_looser_than_the_locked_limits(limits):
    assert looser_than(load_spec(DEFAULT_SPEC), limits) == []


@pytest.mark.parametrize("name, words", [
    ("loose_gain.toml", "conversion_gain: target min 27.99 under the limit's 28"),
    ("loose_supply.toml", "supply_current: target max 2.51 over the limit's 2.5"),
    ("no_area.toml", "area: no target"),
])
def test_a_spec_just_past_a_limit_is_found(name, words):
    problems = looser_than(load_spec(CASES / "spec" / name), LIMITS[0])
    assert problems and words in " ".join(problems)


def test_a_spec_just_inside_a_limit_passes():
    assert looser_than(load_spec(CASES / "spec" / "tight_gain.toml"), LIMITS[0]) == []


@pytest.mark.parametrize("name, field", [
    ("garbled.toml", "garbled specification file"),
    ("no_signal.toml", "no [signal] table"),
    ("missing_lo.toml", "signal.lo_hz is missing"),
    ("text_gain.toml", "target.conversion_gain.min must be a number"),
    ("both_bounds.toml", "target.iip3 needs exactly one of min and max"),
    ("one_tone.toml", "signal.rf_hz must list the two tones"),
    ("no_grid_tone.toml", "signal.grid_tone_dbm is missing"),
    ("if_mismatch.toml", "signal.if_hz 1.2e+07 is not the first tone less the LO (1e+07)"),
    ("absent.toml", "no such specification file"),
])
def test_a_broken_spec_names_its_file_and_field(name, field):
    path = CASES / "spec" / name
    with pytest.raises(SpecError) as error:
        load_spec(path)
    assert str(path) in str(error.value) and field in str(error.value)


# topology and kit files

@pytest.mark.parametrize("name, field", [
    ("garbled.toml", "garbled topology file"),
    ("no_width.toml", "size.m_one.w_um"),
    ("text_resistor.toml", "size.r_one.r_ohm"),
    ("unknown_size.toml", "unknown size 'r_two'"),
])
def test_a_broken_topology_names_its_file_and_field(name, field):
    path = CASES / "topology" / name
    with pytest.raises(TopologyError) as error:
        load_topology(path)
    assert str(path) in str(error.value) and field in str(error.value)


def test_the_small_topology_case_loads():
    assert "pair" in load_topology(CASES / "topology" / "good.toml")["cell"]


@pytest.mark.parametrize("name, field", [("garbled", "garbled kit file"), ("no_vdd", "vdd is missing")])
def test_a_broken_kit_names_its_file_and_field(name, field):
    with pytest.raises(KitError) as error:
        load_kit(name, CASES / "kits")
    assert f"{name}.toml" in str(error.value) and field in str(error.value)


# sorge design

@pytest.fixture(scope="module")
def designed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("design")
    manifest, margins, traded, notes = design(DEFAULT_SPEC, load_kit("ihp-sg13g2"), out_dir=folder)
    return folder, manifest, margins, traded, notes


def test_design_writes_the_set_with_its_manifest(designed):
    folder, manifest, margins, traded, notes = designed
    assert len(margins) == 8 * 4
    assert set(traded) == {"conversion_gain", "nf_dsb", "iip3", "if_bandwidth"}
    # the model's well loop stands at its limit at ss_cold, as the schematic's does
    assert len(notes) == 1 and notes[0].startswith("ss_cold: the well bias stands at its 0.5 V limit")
    written = json.loads(manifest.read_text())
    assert set(written["sha256"]) == {"sizes.toml", "predictions.csv", "crr_frontend.spice", "bench.inc", "mixer_quad.gds"}
    header = (folder / "predictions.csv").read_text().splitlines()[0]
    assert header.startswith("corner,gain_db,bw_mhz")
    assert len((folder / "predictions.csv").read_text().splitlines()) == 5


def test_design_takes_the_sizers_choices_and_their_copies(designed):
    folder = designed[0]
    sizes = tomllib.loads((folder / "sizes.toml").read_text())
    for name in ("m_lp", "m_ln", "m_ai", "m_tia", "m_shift", "m_switch", "r_fb", "c_fb"):
        assert sizes[name]["source"].startswith("choice: "), name
    assert sizes["m_ln_replica"]["w_um"] == pytest.approx(sizes["m_ln"]["w_um"] / 100)
    assert sizes["r_fb_replica"]["r_ohm"] == 16 * sizes["r_fb"]["r_ohm"]
    assert sizes["m_lp"]["w_um"] == sizes["m_lp"]["ng"] * 10
    # the topology holds no hand size of a chosen device
    assert not set(load_topology()["size"]) & {"m_lp", "m_ln", "m_ai", "m_tia", "m_shift", "m_switch", "r_fb", "c_fb"}


def test_netlist_from_the_written_sizes_is_the_designs(designed, tmp_path):
    folder = designed[0]
    kit = load_kit("ihp-sg13g2")
    again = write_netlist(kit, tmp_path, sized_topology("ihp-sg13g2", folder / "sizes.toml"))
    assert again.read_text() == (folder / "crr_frontend.spice").read_text()


def test_design_needs_the_choices(tmp_path):
    text = (ROOT / "designs" / "crr" / "topology.toml").read_text()
    start, end = text.index("[choice.m_lp]"), text.index("# sizes")
    (tmp_path / "topology.toml").write_text(text[:start] + text[end:])
    with pytest.raises(TopologyError, match="unknown size 'm_switch'"):
        design(DEFAULT_SPEC, load_kit("ihp-sg13g2"), out_dir=tmp_path / "out", topology_path=tmp_path / "topology.toml")
    # a topology whose every device has a hand size still gives the sizer nothing to choose from
    with pytest.raises(TopologyError, match="no \\[choice\\] entries"):
        design(DEFAULT_SPEC, load_kit("ihp-sg13g2"), out_dir=tmp_path / "out", topology_path=CASES / "topology" / "good.toml")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("spec, topology", [
    (CASES / "spec" / "garbled.toml", None),
    (CASES / "spec" / "missing_lo.toml", None),
    (DEFAULT_SPEC, CASES / "topology" / "garbled.toml"),
])
def test_design_stops_and_writes_nothing_on_a_broken_input(spec, topology, tmp_path):
    with pytest.raises((SpecError, TopologyError)):
        design(spec, load_kit("ihp-sg13g2"), out_dir=tmp_path / "out", topology_path=topology)
    assert not (tmp_path / "out").exists()


def test_design_command_stops_with_the_file_and_field(capsys):
    assert main(["design", str(CASES / "spec" / "missing_lo.toml"), "--kit", "ihp-sg13g2"]) == 2
    assert "signal.lo_hz is missing" in capsys.readouterr().err
    assert main(["design", str(DEFAULT_SPEC), "--kit", "nokit"]) == 2
