"""Tests of the gain agreement between the twotone and ifbw benches."""

import pytest

from sorge import ROOT, configs
from sorge.configs import ConfigError
from sorge.measure import agree
from sorge.measure.values import MeasureError

TWOTONE_LOG = """\
gain_db = {gain}
gain_q_db = 28.4906
iip3_dbm = -20.0058
lo_feedthrough_mv = 5.50349
"""

IFBW_LOG = """\
IF MHz   gain dB
   5.0    28.620
  10.0    {gain:9.3f}
  15.0    28.365
bw_mhz = 60.2630
peaking_db = 0
predicted_bw_mhz = 60
gain_10mhz_db = {gain}
"""


def write_run(run_dir, gains):
    """Post logs of both benches, from (twotone, ifbw) gains by corner."""
    for corner, (twotone, ifbw) in gains.items():
        for bench, text in (("twotone", TWOTONE_LOG.format(gain=twotone)), ("ifbw", IFBW_LOG.format(gain=ifbw))):
            folder = run_dir / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(text)
    return run_dir


def write_limits(path, corners):
    path.write_text("".join(f'[[corner]]\nname = "{corner}"\ntemp = 27\n\n' for corner in corners))
    return path


def run_main(tmp_path, gains, capsys):
    limits = write_limits(tmp_path / "limits.toml", gains)
    code = agree.main([str(limits), str(write_run(tmp_path / "run", gains))])
    return code, capsys.readouterr().out


# the 0.3 dB limit

@pytest.mark.parametrize("ifbw, within", [(28.79, True), (28.81, False), (28.21, True), (28.19, False)])
def test_limit_either_side(tmp_path, ifbw, within):
    rows = agree.compare(write_run(tmp_path, {"tt": (28.5, ifbw)}), ["tt"])
    assert rows == [("tt", 28.5, ifbw, pytest.approx(ifbw - 28.5), within)]


@pytest.mark.parametrize("ifbw, code, verdict", [(28.79, 0, "GAIN AGREEMENT PASS"), (28.81, 1, "GAIN AGREEMENT FAIL")])
def test_main_verdict_either_side(tmp_path, capsys, ifbw, code, verdict):
    found_code, printed = run_main(tmp_path, {"tt": (28.5, ifbw)}, capsys)
    assert found_code == code
    assert verdict in printed


@pytest.mark.parametrize("gains", [
    {"tt": (28.5, 28.55), "ss_cold": (27.1, 27.5)},
    {"tt": (28.5, 28.9), "ss_cold": (27.1, 27.15)},
], ids=["worst last", "worst first"])
def test_worst_corner_fails_in_both_orders(tmp_path, capsys, gains):
    code, printed = run_main(tmp_path, gains, capsys)
    assert code == 1
    assert "GAIN AGREEMENT FAIL (more than 0.3 dB apart)" in printed


# corners of the limits file

def test_corners_of_the_project_limits():
    assert configs.corners(ROOT / "signoff" / "crr_sg13g2.limits.toml") == ["tt", "ss_cold", "ff_hot"]


def test_corners_of_the_project_configuration():
    # the locked limits' three corners, then the crossing the project adds
    assert configs.corners(ROOT / "signoff" / "crr_sg13g2.toml", ROOT) == ["tt", "ss_cold", "ff_hot", "ff_hot_lv_wcs"]


def test_included_corners_come_first(tmp_path):
    write_limits(tmp_path / "limits.toml", ["tt", "ss_cold"])
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n\n[[corner]]\nname = "extra"\n')
    assert configs.corners(tmp_path / "config.toml", tmp_path) == ["tt", "ss_cold", "extra"]


def test_missing_included_file_fails(tmp_path):
    (tmp_path / "config.toml").write_text('include = "gone.toml"\n')
    with pytest.raises(FileNotFoundError):
        configs.corners(tmp_path / "config.toml", tmp_path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(ConfigError, match="names no corner"):
        configs.corners(path)


def test_corner_without_a_name_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\ntemp = 125\n')
    assert agree.main([str(limits), str(write_run(tmp_path / "run", {"tt": (28.5, 28.5)}))]) == 1
    assert "GAIN AGREEMENT FAIL" in capsys.readouterr().out


# post logs the check refuses

def missing_log(run_dir):
    (run_dir / "spec" / "ifbw" / "tt" / "post.log").unlink()


def repeated_figure(run_dir):
    with open(run_dir / "spec" / "twotone" / "tt" / "post.log", "a") as handle:
        handle.write("gain_db = 28.1\n")


def nan_figure(run_dir):
    (run_dir / "spec" / "ifbw" / "tt" / "post.log").write_text("gain_10mhz_db = nan\n")


def empty_log(run_dir):
    (run_dir / "spec" / "twotone" / "tt" / "post.log").write_text("")


def garbled_figure(run_dir):
    (run_dir / "spec" / "twotone" / "tt" / "post.log").write_text("gain_db = 28.5.1\n")


@pytest.mark.parametrize("fault", [missing_log, repeated_figure, nan_figure, empty_log, garbled_figure])
def test_spoiled_log_fails(tmp_path, capsys, fault):
    limits = write_limits(tmp_path / "limits.toml", ["tt"])
    run_dir = write_run(tmp_path / "run", {"tt": (28.5, 28.5)})
    fault(run_dir)
    with pytest.raises(MeasureError):
        agree.compare(run_dir, ["tt"])
    assert agree.main([str(limits), str(run_dir)]) == 1
    assert "GAIN AGREEMENT FAIL" in capsys.readouterr().out


def test_missing_limits_file_fails(tmp_path, capsys):
    assert agree.main([str(tmp_path / "limits.toml"), str(tmp_path)]) == 1
    assert "GAIN AGREEMENT FAIL" in capsys.readouterr().out
