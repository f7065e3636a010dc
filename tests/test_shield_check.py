"""Tests of the LO shield layout check."""

import random

import klayout.db as db
import pytest

from cases.shield_cases import CELL, write_case
from sorge.checks.shield import DROP_MARGIN_UM, check_shield
from sorge.cli import main
from sorge.kits import UnknownKit, layer, load_kit, rule

GRID = rule(load_kit("ihp-sg13g2"), "grid")
SEGMENT = "LO segment without grounded shield"


def segment_problems(problems):
    return [problem for problem in problems if problem.startswith(SEGMENT)]


# synthetic cells

def test_clean_case_passes(tmp_path):
    assert check_shield(write_case(tmp_path)) == []


def test_shield_removed_fails(tmp_path):
    problems = check_shield(write_case(tmp_path, "no_shield", shield=False))
    assert problems == [
        f"{SEGMENT}: {label} Metal5 at (0.000, {low:.3f})-(19.145, {low + 0.5:.3f}) um "
        "is over no VSS Metal4"
        for label, low in (("LO0", -0.25), ("LO90", 1.75), ("LO180", 3.75), ("LO270", 5.75))
    ]


def test_floating_shield_fails(tmp_path):
    problems = check_shield(write_case(tmp_path, "floating", tie=None))
    assert len(problems) == 4
    assert problems[0] == (
        "LO shield not tied to VSS: Metal4 under LO0 at (0.000, -0.250)-(19.145, 0.250) um "
        "is on an unlabelled net"
    )
    assert segment_problems(problems) == []


def test_shield_on_other_net_fails(tmp_path):
    problems = check_shield(write_case(tmp_path, "on_vdd", tie="VDD"))
    assert len(problems) == 4
    assert all(problem.startswith("LO shield not tied to VSS") for problem in problems)
    assert all(problem.endswith("is on VDD") for problem in problems)


def test_drop_hole_past_margin_fails(tmp_path):
    hole = DROP_MARGIN_UM + GRID
    problems = check_shield(write_case(tmp_path, "wide", wide_hole=("LO90", hole)))
    assert problems == [
        f"{SEGMENT}: LO90 Metal5 at (19.140, 1.750)-(19.145, 2.250) um is over no VSS Metal4"
    ]


def test_drop_hole_inside_margin_passes(tmp_path):
    hole = DROP_MARGIN_UM - GRID
    assert check_shield(write_case(tmp_path, "inside", wide_hole=("LO90", hole))) == []


def test_slit_under_segment_fails(tmp_path):
    problems = check_shield(write_case(tmp_path, "slit", slit=("LO180", 2 * GRID)))
    assert problems == [
        f"{SEGMENT}: LO180 Metal5 at (10.000, 3.750)-(10.010, 4.250) um is over no VSS Metal4"
    ]


def test_missing_lo_label_fails(tmp_path):
    path = write_case(tmp_path, "no_lo90", lo_labels=("LO0", "LO180", "LO270"))
    assert check_shield(path) == [f"LO label LO90 missing on Metal5 in cell {CELL}"]


def test_no_lo_label_fails(tmp_path):
    path = write_case(tmp_path, "no_lo", lo_labels=())
    assert check_shield(path) == [
        f"no LO label (LO0, LO90, LO180, LO270) on Metal5 in cell {CELL}"
    ]


def test_lo_label_off_metal_fails(tmp_path):
    path = write_case(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    text_layer = layout.layer(*layer(load_kit("ihp-sg13g2"), "Metal5_text"))
    layout.cell(CELL).shapes(text_layer).insert(db.Text("LO0", db.Trans(-5000, -5000)))
    layout.write(str(path))
    assert check_shield(path) == ["label LO0 at (-5.000, -5.000) um sits on no Metal5"]


def test_missing_vss_label_fails(tmp_path):
    path = write_case(tmp_path, "no_vss", ground_label=False)
    assert check_shield(path) == [f"no VSS label on a metal in cell {CELL}"]


def test_lo_shorted_to_vss_fails(tmp_path):
    path = write_case(tmp_path, "short", lo_to_shield="LO180")
    assert check_shield(path) == ["LO net LO180 is shorted to VSS"]


# inputs the check cannot judge

def test_missing_gds_fails(tmp_path):
    path = tmp_path / "absent.gds"
    assert check_shield(path) == [f"GDS {path} not found"]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    problems = check_shield(path)
    assert len(problems) == 1
    assert problems[0].startswith(f"cannot read GDS {path}")


def test_truncated_gds_fails(tmp_path):
    path = write_case(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    problems = check_shield(path)
    assert len(problems) == 1
    assert problems[0].startswith(f"cannot read GDS {path}")


def test_missing_cell_fails(tmp_path):
    path = write_case(tmp_path)
    assert check_shield(path, "mixer_quad") == [f"cell mixer_quad not found in {path}"]


def test_several_top_cells_need_a_name(tmp_path):
    path = write_case(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    assert check_shield(path) == [
        f"GDS {path} has several top cells (shield_case, spare); name one with --cell"
    ]
    assert check_shield(path, CELL) == []


def test_unknown_kit_raises(tmp_path):
    with pytest.raises(UnknownKit):
        check_shield(write_case(tmp_path), kit_name="nokit")


# command line

def test_cli_passes_clean_case(tmp_path, capsys):
    assert main(["check-layout", str(write_case(tmp_path))]) == 0
    assert capsys.readouterr().out == "LAYOUT CHECK PASS\n"


def test_cli_fails_without_shield(tmp_path, capsys):
    path = write_case(tmp_path, "no_shield", shield=False)
    assert main(["check-layout", str(path), "--cell", CELL]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"layout check: {SEGMENT}: LO0 ")
    assert lines[-1] == "LAYOUT CHECK FAIL"


def test_cli_fails_on_missing_gds(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    assert main(["check-layout", str(path)]) == 1
    assert capsys.readouterr().out == f"layout check: GDS {path} not found\nLAYOUT CHECK FAIL\n"
