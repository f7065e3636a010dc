import copy
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sorge.gmid import build, sweep, table, verify
from sorge.gmid.raw import RawError, read_plots
from sorge.kits import UnknownKit, load_kit

CASES = Path(__file__).resolve().parent / "cases"
KITS = ("ihp-sg13g2", "sky130A")
CASE_GRID = sweep.Grid(lengths_um=(0.2, 1.0), vsb=(-0.4, 0.0), vds=(0.1, 1.2),
                       vgs=tuple(round(0.1 * index, 3) for index in range(13)))
CASE_KEY = "0" * 64


# g_m3 and its error estimate

def test_gm3_of_a_cubic_is_exact_inside():
    vgs = np.arange(0, 1.01, 0.02)
    gm = 1e-3 + 2e-3 * vgs + 5e-3 * vgs ** 2 - 4e-3 * vgs ** 3
    gm3, error = table.derived(gm, 0.02)
    expected = 2 * 5e-3 - 6 * 4e-3 * vgs
    assert np.allclose(gm3[1:-1], expected[1:-1], rtol=0, atol=1e-9)
    assert gm3[0] == gm3[1] and gm3[-1] == gm3[-2]
    assert np.all(error[2:-2] < 1e-9)


def test_gm3_error_estimate_sees_a_fifth_derivative():
    vgs = np.arange(0, 1.01, 0.02)
    gm = np.exp(3 * vgs)
    gm3, error = table.derived(gm, 0.02)
    true = 9 * np.exp(3 * vgs)
    actual = np.abs(gm3 - true)[2:-2]
    assert np.all(error[2:-2] > 0.5 * actual) and np.all(error[2:-2] < 2 * actual)


# the table file and its checks

def test_good_case_loads():
    loaded = table.load(CASES / "tables" / "good.npz", grid=CASE_GRID, key=CASE_KEY)
    assert loaded.arrays["id"].shape == CASE_GRID.shape


@pytest.mark.parametrize("name, words", [
    ("truncated.npz", "unreadable"),
    ("garbled.npz", "unreadable"),
    ("grid_differs.npz", "vgs grid differs"),
    ("stale_key.npz", "stale key"),
    ("nan.npz", "gm is not finite"),
    ("falling.npz", "I_D does not rise"),
    ("missing_points.npz", "cgd has shape"),
    ("gap_mismatch.npz", "gap"),
    ("old_format.npz", "format"),
    ("absent.npz", "no such table"),
])
def test_broken_table_is_refused_by_name(name, words):
    path = CASES / "tables" / name
    with pytest.raises(table.TableError) as error:
        table.load(path, grid=CASE_GRID, key=CASE_KEY)
    assert str(path) in str(error.value) and words in str(error.value)


def test_grid_one_point_short_is_refused():
    short = sweep.Grid(CASE_GRID.lengths_um, CASE_GRID.vsb, CASE_GRID.vds, CASE_GRID.vgs[:-1])
    with pytest.raises(table.TableError, match="vgs grid differs"):
        table.load(CASES / "tables" / "good.npz", grid=short)


# lookups on a made-up table

def made_up(gmid_curve):
    """A table whose g_m/I_D along the gate axis is gmid_curve at every length and bias."""
    vgs = np.round(np.arange(len(gmid_curve)) * 0.02, 4)
    current = 1e-9 * np.exp(np.concatenate(([0.0], np.cumsum(0.5 * (gmid_curve[1:] + gmid_curve[:-1]) * 0.02))))
    shape = (2, 2, 2, len(vgs))
    arrays = {"lengths_um": np.array([0.2, 1.0]), "vsb": np.array([-0.2, 0.0]),
              "vds": np.array([0.2, 1.0]), "vgs": vgs}
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdb", "vth", "vdsat", "sid", "gm3", "gm3_error"):
        arrays[name] = np.ones(shape)
    arrays["id"] = np.broadcast_to(current, shape).copy()
    arrays["gm"] = np.broadcast_to(current * gmid_curve, shape).copy()
    arrays["sid_gap"] = np.zeros(shape, dtype=bool)
    return table.Table(arrays, {})


def test_lookup_refuses_a_length_off_the_grid():
    lookup = made_up(np.linspace(25, 2, 40))
    assert lookup.at("gds", 1.0, 0.6, -0.1, 0.3) == pytest.approx(1.0)
    with pytest.raises(table.OutsideTable, match="not one of the table's lengths"):
        lookup.at("gds", 0.5, 0.6, -0.1, 0.3)


@pytest.mark.parametrize("axis, edge, past", [("vds", 1.0, 1.0 + 1e-6), ("vds", 0.2, 0.2 - 1e-6),
                                               ("vsb", 0.0, 1e-6), ("vsb", -0.2, -0.2 - 1e-6),
                                               ("vgs", 0.78, 0.78 + 1e-6), ("vgs", 0.0, -1e-6)])
def test_lookup_refuses_just_past_each_end(axis, edge, past):
    lookup = made_up(np.linspace(25, 2, 40))
    bias = {"vds": 0.6, "vsb": -0.1, "vgs": 0.3}
    lookup.at("id", 0.2, **dict(bias, **{axis: edge}))
    with pytest.raises(table.OutsideTable):
        lookup.at("id", 0.2, **dict(bias, **{axis: past}))


def test_gmid_lookup_takes_the_upper_of_two_crossings():
    # a hump: 20 at the bottom, a dip to 14, 18 again at 0.3 V, then falling
    vgs = np.arange(40) * 0.02
    curve = 20 - 6 * np.sin(np.pi * np.minimum(vgs, 0.3) / 0.3) ** 2 * (vgs < 0.15) \
        + np.where(vgs >= 0.15, -2 - 16 * np.clip((vgs - 0.3) / 0.48, 0, 1), 0)
    curve[(vgs >= 0.15) & (vgs < 0.3)] = np.linspace(14, 18, np.sum((vgs >= 0.15) & (vgs < 0.3)))
    lookup = made_up(curve)
    upper = lookup.vgs_for_gmid(16.0, 0.2, 0.6, -0.1)
    assert upper > 0.3
    ratio = lookup.at("gm", 0.2, 0.6, -0.1, upper) / lookup.at("id", 0.2, 0.6, -0.1, upper)
    assert ratio == pytest.approx(16.0, rel=1e-6)
    # above the hump's top only the weak-inversion side crosses
    lower = lookup.vgs_for_gmid(19.0, 0.2, 0.6, -0.1)
    assert lower < 0.15


def test_gmid_lookup_refuses_values_beyond_the_curve():
    lookup = made_up(np.linspace(25, 2, 40))
    with pytest.raises(table.OutsideTable, match="above"):
        lookup.vgs_for_gmid(25.5, 0.2, 0.6, -0.1)
    with pytest.raises(table.OutsideTable, match="below"):
        lookup.vgs_for_gmid(1.9, 0.2, 0.6, -0.1)
    assert lookup.vgs_for_gmid(24.9, 0.2, 0.6, -0.1) < 0.05


def test_gap_refuses_a_lookup_that_needs_it():
    lookup = made_up(np.linspace(25, 2, 40))
    lookup.arrays["sid"][0, 1, 1, 30] = np.nan
    with pytest.raises(table.OutsideTable, match="no value"):
        lookup.at("sid", 0.2, 1.0, 0.0, 0.6)
    assert lookup.at("sid", 0.2, 1.0, 0.0, 0.4) == pytest.approx(1.0)


# raw files

@pytest.fixture
def raw_cases(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "tables" / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.write_raw_cases(tmp_path)
    return tmp_path


def test_raw_reader_reads_every_plot(raw_cases):
    plots = read_plots(raw_cases / "good.raw")
    assert len(plots) == 2 and plots[1]["@m.x0_0.mcase[id]"][4] == pytest.approx(4e-6)


@pytest.mark.parametrize("name", ["truncated.raw", "garbled_header.raw", "no_binary.raw", "absent.raw"])
def test_raw_reader_refuses_a_broken_file(raw_cases, name):
    with pytest.raises(RawError, match=name):
        read_plots(raw_cases / name)


# keys and sweep definitions

def test_key_follows_definition_models_and_version(tmp_path):
    kit = load_kit("ihp-sg13g2")
    run = sweep.Run(kit, "nmos", "tt", 27.0)
    base = sweep.key(run, "ngspice-45")
    assert sweep.key(run, "ngspice-44") != base
    changed = copy.deepcopy(kit)
    changed["tables"]["vds"] = changed["tables"]["vds"][:-1]
    assert sweep.key(sweep.Run(changed, "nmos", "tt", 27.0), "ngspice-45") != base
    assert sweep.key(sweep.Run(kit, "nmos", "ss", 27.0), "ngspice-45") != base

    model = tmp_path / "model.lib"
    model.write_text("* one\n")
    own = copy.deepcopy(kit)
    own["tables"]["model_files"] = [str(model)]
    first = sweep.key(sweep.Run(own, "nmos", "tt", 27.0), "ngspice-45")
    model.write_text("* two\n")
    assert sweep.key(sweep.Run(own, "nmos", "tt", 27.0), "ngspice-45") != first


def test_missing_model_file_or_section_stops_the_key(tmp_path):
    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["tables"]["model_files"] = [str(tmp_path / "absent.lib")]
    with pytest.raises(sweep.SweepError, match="absent.lib"):
        sweep.key(sweep.Run(kit, "nmos", "tt", 27.0), "ngspice-45")
    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["tables"]["sections"]["tt"] = "mos_nocorner"
    with pytest.raises(sweep.SweepError, match="no section mos_nocorner"):
        sweep.key(sweep.Run(kit, "nmos", "tt", 27.0), "ngspice-45")


def test_gate_step_must_divide_the_sweep():
    kit = copy.deepcopy(load_kit("ihp-sg13g2"))
    kit["tables"]["vgs_step"] = 0.07
    with pytest.raises(sweep.SweepError, match="whole number"):
        sweep.grid(kit)


def test_unknown_kit_stops_the_builder():
    with pytest.raises(UnknownKit, match="nokit"):
        load_kit("nokit")
    assert build.main(["--kit", "nokit"]) == 2


# the builder on a small grid

def small(kit_name):
    kit = copy.deepcopy(load_kit(kit_name))
    kit["tables"].update(lengths_um=kit["tables"]["lengths_um"][:1], vsb=[-0.3, 0.0], vds=[0.3, 0.6],
                         vgs_step=0.1, noise_vgs_step=0.3)
    return kit


def test_builder_keeps_a_current_table_and_rebuilds_a_stale_or_broken_one(tmp_path):
    kit = small("ihp-sg13g2")
    run = sweep.Run(kit, "nmos", "tt", 27.0)
    path, built = build.build_one(run, root=tmp_path)
    assert built and not list(path.parent.glob("*.tmp"))
    assert build.build_one(run, root=tmp_path) == (path, False)

    path.write_bytes(path.read_bytes()[:1000])
    assert build.build_one(run, root=tmp_path) == (path, True)

    changed = copy.deepcopy(kit)
    changed["tables"]["vds"] = [0.3, 0.7]
    assert build.build_one(sweep.Run(changed, "nmos", "tt", 27.0), root=tmp_path) == (path, True)
    with pytest.raises(table.TableError, match="vds grid differs"):
        table.load(path, grid=sweep.grid(kit))


def test_builder_reads_noise_by_analysis(tmp_path):
    kit = small("sky130A")
    path, built = build.build_one(sweep.Run(kit, "pmos", "tt", 27.0), root=tmp_path)
    loaded = table.load(path, grid=sweep.grid(kit))
    assert built and np.all(loaded.arrays["sid"][..., 3:] > 0)


def test_builder_fails_when_ngspice_fails(tmp_path):
    kit = small("ihp-sg13g2")
    kit["tables"]["model_lines"] = [f".include {tmp_path / 'absent.lib'}"]
    with pytest.raises(build.BuildError, match="sg13_lv_nmos_tt_27c"):
        build.build_one(sweep.Run(kit, "nmos", "tt", 27.0), root=tmp_path)
    assert not (tmp_path / "ihp-sg13g2" / "sg13_lv_nmos_tt_27c.npz").exists()


def test_builder_refuses_a_run_with_a_sweep_missing(tmp_path):
    kit = small("ihp-sg13g2")
    run = sweep.Run(kit, "nmos", "tt", 27.0)
    build.build_one(run, root=tmp_path)
    folder = tmp_path / "ihp-sg13g2" / "runs" / run.name
    assert not list(folder.glob("*.raw"))
    build._simulate(run, folder)
    raw = folder / "dc.raw"
    raw.write_bytes(raw.read_bytes()[: len(raw.read_bytes()) // 2 + 100])
    with pytest.raises((build.BuildError, RawError)):
        build._gather(run, folder)


# the built tables against direct simulation

def built(kit_name, kind, corner="tt", temperature=27.0):
    kit = load_kit(kit_name)
    run = sweep.Run(kit, kind, corner, temperature)
    path = build.table_path(run)
    if not path.exists():
        pytest.fail(f"{path} is missing: run make tables first")
    return run, table.load(path, grid=sweep.grid(kit), key=sweep.key(run, sweep.ngspice_version()))


# one bias per kit: on the grid, and off it in V_GS, V_DS and V_SB (lengths are on the grid)
POINTS = {
    "ihp-sg13g2": {"on": (0.2, 0.6, 0.0, 0.6), "off": (0.2, 0.45, -0.15, 0.613)},
    "sky130A": {"on": (0.25, 0.95, 0.0, 0.9), "off": (0.25, 0.575, -0.15, 0.913)},
}
QUANTITY_NAMES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdb", "vth", "vdsat", "sid")


def compare(run, lookup, point, folder):
    direct = verify.operating_point(run, *point, folder)
    return {name: lookup.at(name, *point) / direct[name] - 1 for name in QUANTITY_NAMES}


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_table_on_grid_within_one_percent(kit_name, kind, tmp_path):
    run, lookup = built(kit_name, kind)
    errors = compare(run, lookup, POINTS[kit_name]["on"], tmp_path)
    assert max(abs(value) for value in errors.values()) < 0.01, errors


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_table_off_grid_within_two_percent(kit_name, kind, tmp_path):
    run, lookup = built(kit_name, kind)
    errors = compare(run, lookup, POINTS[kit_name]["off"], tmp_path)
    assert max(abs(value) for value in errors.values()) < 0.02, errors


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_forward_body_effect_within_one_percent(kit_name, kind, tmp_path):
    run, lookup = built(kit_name, kind)
    length, vds, _, vgs = POINTS[kit_name]["on"]
    vgs += 0.01
    forward = verify.operating_point(run, length, vds, -0.5, vgs, tmp_path / "forward")
    plain = verify.operating_point(run, length, vds, 0.0, vgs, tmp_path / "plain")
    shift = lookup.at("vth", length, vds, -0.5, vgs) - lookup.at("vth", length, vds, 0.0, vgs)
    assert shift == pytest.approx(forward["vth"] - plain["vth"], rel=0.01)
    assert forward["vth"] < plain["vth"] - 0.02
    for name in ("id", "gm", "gmb"):
        assert lookup.at(name, length, vds, -0.5, vgs) == pytest.approx(forward[name], rel=0.01)


def test_sg13_pmos_table_is_a_pmos():
    _, lookup = built("ihp-sg13g2", "pmos")
    _, nmos = built("ihp-sg13g2", "nmos")
    assert lookup.at("id", 0.2, 0.6, 0.0, 0.6) < 0.6 * nmos.at("id", 0.2, 0.6, 0.0, 0.6)


# second simulations and hand checks, one point each

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_capacitances_match_an_ac_analysis(kit_name, kind, tmp_path):
    run, lookup = built(kit_name, kind)
    point = POINTS[kit_name]["on"]
    measured = verify.ac_capacitances(run, *point, tmp_path)
    assert lookup.at("cgg", *point) == pytest.approx(measured["cgg"], rel=0.02)
    assert lookup.at("cgd", *point) == pytest.approx(measured["cgd"], rel=0.02)
    assert lookup.at("cdb", *point) == pytest.approx(measured["cdb"], rel=0.02)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_sg13_noise_vector_matches_a_noise_analysis(kind, tmp_path):
    run, lookup = built("ihp-sg13g2", kind)
    point = POINTS["ihp-sg13g2"]["on"]
    # PSP splits the channel noise into these two generators
    prefix = f"onoise_n.x1.n{run.device}"
    density = verify.noise_density(run, *point, tmp_path, sources=[prefix + "_idid", prefix + "_igig"])
    assert lookup.at("sid", *point) == pytest.approx(density, rel=0.01)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_sky130_noise_matches_a_loaded_drain(kind, tmp_path):
    run, lookup = built("sky130A", kind)
    point = POINTS["sky130A"]["off"]
    source = run.kit["tables"]["noise_source"][kind].format(instance="x1")
    density = verify.noise_density_loaded(run, *point, tmp_path, source)
    assert lookup.at("sid", *point) == pytest.approx(density, rel=0.02)


@pytest.mark.parametrize("kit_name", KITS)
def test_noise_near_shot_noise_in_weak_inversion(kit_name):
    # in weak inversion and saturation the channel noise is close to 2 q I_D
    run, lookup = built(kit_name, "nmos")
    length, vds = POINTS[kit_name]["on"][:2]
    vgs = 0.3 if kit_name == "ihp-sg13g2" else 0.35
    ratio = lookup.at("sid", length, vds, 0.0, vgs) / (2 * 1.602e-19 * lookup.at("id", length, vds, 0.0, vgs))
    assert 0.7 < ratio < 2.2
    gamma = lookup.noise_factor(length, vds, 0.0, vgs)
    thermal = 4 * 1.380649e-23 * 300.15 * lookup.at("gm", length, vds, 0.0, vgs)
    assert gamma == pytest.approx(lookup.at("sid", length, vds, 0.0, vgs) / thermal, rel=1e-9)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gm3_matches_a_current_stencil(kit_name, kind, tmp_path):
    run, lookup = built(kit_name, kind)
    point = POINTS[kit_name]["on"]
    stencil = verify.gm3_stencil(run, *point, tmp_path, step=0.01)
    assert lookup.at("gm3", *point) == pytest.approx(stencil, rel=0.05)


@pytest.mark.parametrize("kit_name, bound", [("ihp-sg13g2", 0.005), ("sky130A", 0.05)])
def test_gm_against_the_slope_of_the_current(kit_name, bound):
    # SKY130's subcircuit adds source resistance, which the model's own g_m leaves out
    _, lookup = built(kit_name, "nmos")
    length, vds, vsb, vgs = POINTS[kit_name]["on"]
    slope = (lookup.at("id", length, vds, vsb, vgs + 0.01)
             - lookup.at("id", length, vds, vsb, vgs - 0.01)) / 0.02
    assert lookup.at("gm", length, vds, vsb, vgs) == pytest.approx(slope, rel=bound)


def test_sky130_noise_gap_refuses_its_lookup():
    _, lookup = built("sky130A", "nmos", "ff", -40.0)
    gaps = int(lookup.arrays["sid_gap"].sum())
    assert 0 < gaps <= 40
    with pytest.raises(table.OutsideTable):
        lookup.at("sid", 0.15, 0.05, -0.6, 1.78)


def test_every_table_of_both_kits_is_current():
    for name in KITS:
        tables = build.load_tables(load_kit(name))
        assert len(tables) == 18


def test_plots_are_written(tmp_path):
    from sorge.gmid import plots

    written = plots.plot_kit("ihp-sg13g2", tmp_path)
    assert len(written) == 2 and all(path.stat().st_size > 20000 for path in written)


def test_block_commands_stop_on_a_kit_with_tables_only(tmp_path, monkeypatch):
    from sorge import kits
    from sorge.cli import main

    monkeypatch.setattr(kits, "KIT_DIR", Path(build.ROOT, "tests", "cases", "kits", "tables_only"))
    before = set(Path(build.ROOT, "build").glob("*"))
    assert main(["netlist", "--kit", "sky130A"]) == 2
    assert main(["layout", "--kit", "sky130A"]) == 2
    assert set(Path(build.ROOT, "build").glob("*")) == before


def test_vgs_for_current_inverts_the_lookup():
    lookup = made_up(np.linspace(25, 2, 40))
    current = lookup.at("id", 0.2, 0.6, -0.1, 0.333)
    assert lookup.vgs_for_current(current, 0.2, 0.6, -0.1) == pytest.approx(0.333, abs=1e-9)
    with pytest.raises(table.OutsideTable, match="outside the gate sweep"):
        lookup.vgs_for_current(lookup.at("id", 0.2, 0.6, -0.1, 0.78) * 1.001, 0.2, 0.6, -0.1)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_stated_error_against_a_direct_point(kit_name, kind, tmp_path):
    run, lookup = built(kit_name, kind)
    assert lookup.error("gds", *POINTS[kit_name]["on"]) == 0.0
    point = POINTS[kit_name]["off"]
    direct = verify.operating_point(run, *point, tmp_path)
    for name in QUANTITY_NAMES:
        value = lookup.at(name, *point)
        assert abs(value - direct[name]) <= 3 * lookup.error(name, *point) + 1e-3 * abs(direct[name]), name
