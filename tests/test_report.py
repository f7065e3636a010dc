import json
import os
import shutil
import time
from pathlib import Path

import pytest

from sorge import report
from sorge.design import sha256

CASES = Path(__file__).resolve().parent / "cases" / "report"


def make_run(tmp_path, report_case="report_open.json", values_case="values.csv", drawn=True):
    """A design folder with its manifest, and a run that checked it a moment later; a design
    that is not drawn has no GDS."""
    design = tmp_path / "design"
    design.mkdir()
    (design / "crr_frontend.spice").write_text("* netlist\n.end\n")
    (design / "mixer_quad.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58")
    shutil.copy(CASES / "predictions.csv", design / "predictions.csv")
    names = ("crr_frontend.spice", "mixer_quad.gds") if drawn else ("crr_frontend.spice",)
    digests = {name: sha256(design / name) for name in names}
    manifest = {"written": time.time() - 10, "sha256": digests}
    (design / "manifest.json").write_text(json.dumps(manifest))
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    text = (CASES / report_case).read_text()
    try:
        content = json.loads(text)
        content["inputs"] = {f"build/ihp-sg13g2/{name}": digest for name, digest in digests.items()}
        text = json.dumps(content)
    except json.JSONDecodeError:
        pass
    (run / "report.json").write_text(text)
    shutil.copy(CASES / values_case, run / "spec" / "values.csv")
    return design, run


def test_a_complete_fresh_run_is_taken(tmp_path):
    design, run = make_run(tmp_path)
    assert report.check_run(run, design / "manifest.json", design)["verdict"] == "OPEN"
    assert report.read_values(run / "spec" / "values.csv")[("conversion_gain", "tt")] == pytest.approx(31.3535)


@pytest.mark.parametrize("case, words", [
    ("report_partial.json", "verdict 'PARTIAL'"),
    ("report_fail.json", "verdict 'FAIL'"),
    ("report_no_lvs.json", "no lvs item"),
    ("report_empty_pex.json", "no pex item"),
    ("report_garbled.json", "garbled report.json"),
])
def test_an_incomplete_or_failed_run_is_refused(tmp_path, case, words):
    design, run = make_run(tmp_path, report_case=case)
    with pytest.raises(report.ReportError, match=words):
        report.check_run(run, design / "manifest.json", design)


@pytest.mark.parametrize("case", ["report_no_lvs.json", "report_empty_pex.json"])
def test_a_design_with_no_drawn_cell_needs_no_layout_items(tmp_path, case):
    design, run = make_run(tmp_path, report_case=case, drawn=False)
    assert report.check_run(run, design / "manifest.json", design)["verdict"] == "OPEN"


def test_a_design_with_no_drawn_cell_still_refuses_a_partial_run(tmp_path):
    design, run = make_run(tmp_path, report_case="report_partial.json", drawn=False)
    with pytest.raises(report.ReportError, match="verdict 'PARTIAL'"):
        report.check_run(run, design / "manifest.json", design)


def test_a_gds_touched_after_the_run_is_refused(tmp_path):
    design, run = make_run(tmp_path)
    later = (run / "report.json").stat().st_mtime + 5
    os.utime(design / "mixer_quad.gds", (later, later))
    with pytest.raises(report.ReportError, match="touched after the run"):
        report.check_run(run, design / "manifest.json", design)


def test_a_gds_rewritten_since_the_manifest_is_refused(tmp_path):
    design, run = make_run(tmp_path)
    (design / "mixer_quad.gds").write_bytes(b"\x00\x06\x00\x02\x02\x59")
    with pytest.raises(report.ReportError, match="changed since the manifest"):
        report.check_run(run, design / "manifest.json", design)


def test_a_run_older_than_the_manifest_is_refused(tmp_path):
    design, run = make_run(tmp_path)
    manifest = json.loads((design / "manifest.json").read_text())
    manifest["written"] = time.time() + 60
    (design / "manifest.json").write_text(json.dumps(manifest))
    with pytest.raises(report.ReportError, match="older than the manifest"):
        report.check_run(run, design / "manifest.json", design)


def test_a_run_of_another_netlist_is_refused(tmp_path):
    design, run = make_run(tmp_path)
    content = json.loads((run / "report.json").read_text())
    content["inputs"]["build/ihp-sg13g2/crr_frontend.spice"] = "0" * 64
    (run / "report.json").write_text(json.dumps(content))
    with pytest.raises(report.ReportError, match="did not check crr_frontend.spice"):
        report.check_run(run, design / "manifest.json", design)


@pytest.mark.parametrize("case, words", [
    ("values_garbled.csv", "is no number"),
    ("values_short_line.csv", "4 fields"),
    ("values_repeated.csv", "iip3 at tt a second time"),
    ("absent.csv", "no values.csv"),
])
def test_a_garbled_values_file_is_refused(case, words):
    with pytest.raises(report.ReportError, match=words):
        report.read_values(CASES / case)


def measured(**changes):
    values = report.read_values(CASES / "values.csv")
    for row, value in changes.items():
        values[(row, "tt")] = value
    return values


def verdicts(predicted, values):
    return {row: within for row, _, _, _, within in report.compare(predicted, values)}


@pytest.mark.parametrize("offset, within", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_db_bar_just_inside_and_past_in_both_senses(offset, within):
    predicted = report.read_predictions(CASES / "predictions.csv")["tt"]
    assert verdicts(predicted, measured(nf_dsb=predicted["nf_dsb_db"] - offset))["nf_dsb"] is within


@pytest.mark.parametrize("ratio, within", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_relative_bar_just_inside_and_past_in_both_senses(ratio, within):
    predicted = report.read_predictions(CASES / "predictions.csv")["tt"]
    # measured = predicted / ratio gives a relative difference of ratio - 1 against it
    value = predicted["idd_ma"] / ratio
    relative = (predicted["idd_ma"] - value) / value
    assert abs(relative) == pytest.approx(abs(ratio - 1), rel=1e-9)
    assert verdicts(predicted, measured(supply_current=value))["supply_current"] is within


def test_a_non_finite_prediction_is_refused():
    with pytest.raises(report.ReportError, match="bw_mhz at tt is not finite"):
        report.read_predictions(CASES / "predictions_nan.csv")


def test_a_missing_row_is_refused():
    predicted = report.read_predictions(CASES / "predictions.csv")["tt"]
    with pytest.raises(report.ReportError, match="no headroom at tt"):
        report.compare(predicted, report.read_values(CASES / "values_no_headroom.csv"))


def test_prediction_check_fails_only_on_an_unlisted_miss(tmp_path, monkeypatch, capsys):
    design, run = make_run(tmp_path)
    monkeypatch.setattr(report, "build_dir", lambda name: design)
    pending = tmp_path / "pending"
    # the case's bandwidth (59.15 against 45.6 MHz) is 29.7 % high, inside the bar
    pending.write_text("sorge:other   a row of something else\n")
    assert report.main(["spec", "--kit", "ihp-sg13g2", "--run", str(run), "--pending", str(pending)]) == 0
    values = (run / "spec" / "values.csv").read_text().replace("if_bandwidth,tt,45.596", "if_bandwidth,tt,40.0")
    (run / "spec" / "values.csv").write_text(values)
    assert report.main(["spec", "--kit", "ihp-sg13g2", "--run", str(run), "--pending", str(pending)]) == 1
    assert "if_bandwidth miss the bar and are not in" in capsys.readouterr().out
    # a listing for the other kit does not cover it
    pending.write_text("sorge:prediction:sky130A:if_bandwidth   listed for the other kit\n")
    assert report.main(["spec", "--kit", "ihp-sg13g2", "--run", str(run), "--pending", str(pending)]) == 1
    pending.write_text("sorge:prediction:ihp-sg13g2:if_bandwidth   59.15 MHz predicted, 40.0 MHz measured\n")
    assert report.main(["spec", "--kit", "ihp-sg13g2", "--run", str(run), "--pending", str(pending)]) == 0
    assert (design / "comparison.md").read_text().count("no, listed") == 1


def test_report_refuses_a_partial_run_on_the_command_line(tmp_path, monkeypatch, capsys):
    design, run = make_run(tmp_path, report_case="report_partial.json")
    monkeypatch.setattr(report, "build_dir", lambda name: design)
    assert report.main(["spec", "--kit", "ihp-sg13g2", "--run", str(run)]) == 1
    assert "REPORT REFUSED" in capsys.readouterr().out
