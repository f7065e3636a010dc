"""Tests of the twotone and ifbw post scripts on good and spoiled bench folders."""

import shutil

import numpy as np
import pytest

from cases.waveforms import WAVE_FAULTS, grid, spoil, tones, write_values, write_wave
from sorge.measure import ifbw, twotone
from sorge.measure.values import MeasureError

SETUPS = {
    "twotone": {"f_lo": 1.3e9, "f_rf1": 1.31e9, "f_rf2": 1.311e9, "p_in_dbm": -60, "window": 1e-6},
    "ifbw": {"f_lo": 1.3e9, "f_step": 5e6, "tones": 30, "p_in_dbm": -70, "window": 200e-9},
}
SCRIPTS = {"twotone": twotone, "ifbw": ifbw}
FIGURES = {"twotone": "gain_db = 26.0206", "ifbw": "bw_mhz = 59.85"}


def twotone_wave():
    # a 100 ps grid keeps the file small and still holds 1.311 GHz
    time = grid(1e-6, step=100e-12, start=300e-9)
    vi = tones(time, [(10e6, 0.2, 0.0), (11e6, 0.2, 0.3), (9e6, 2e-6, 0.0), (12e6, 2e-6, 0.0)])
    vrf = tones(time, [(1.31e9, 1e-2, 0.0), (1.311e9, 1e-2, 0.0)])
    return time, {"vi": vi, "vq": vi, "vrf": vrf, "vlob": np.full_like(time, 0.6)}


def ifbw_wave():
    time = grid(200e-9, start=300e-9)
    frequencies = 5e6 * np.arange(1, 31)
    gains = 20 / np.sqrt(1 + (frequencies / 60e6) ** 2)
    vrf = tones(time, [(1.3e9 + f_if, 1e-4, 0.1 * f_if / 5e6) for f_if in frequencies])
    vi = tones(time, [(f_if, 1e-4 * gain, 0.0) for f_if, gain in zip(frequencies, gains)])
    return time, {"vi": vi, "vq": vi, "vrf": vrf, "vlob": np.full_like(time, 0.6)}


@pytest.fixture(scope="module")
def good_folders(tmp_path_factory):
    folders = {}
    for bench, waveform in (("twotone", twotone_wave), ("ifbw", ifbw_wave)):
        folder = tmp_path_factory.mktemp(bench)
        write_values(folder / f"{bench}_setup.txt", SETUPS[bench])
        write_wave(folder / f"{bench}_wave.txt", *waveform())
        folders[bench] = folder
    return folders


@pytest.fixture
def run_folder(good_folders, tmp_path, monkeypatch):
    """A copy of a bench's good folder, with SIGNOFF_DIR pointing at it."""
    monkeypatch.setattr(ifbw, "run_topology", lambda run_dir: None)
    monkeypatch.setattr(ifbw, "predicted_bandwidth", lambda topology: 60e6)

    def copy(bench):
        folder = tmp_path / bench
        shutil.copytree(good_folders[bench], folder)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        return folder
    return copy


def without_window(lines):
    return [line for line in lines if not line.startswith("window")]


def nan_lo(lines):
    return ["f_lo = nan"] + lines[1:]


FAULTS = [("wave", name, fault) for name, fault in WAVE_FAULTS.items()] + [
    ("setup", "without window", without_window),
    ("setup", "nan", nan_lo),
    ("setup", "empty", WAVE_FAULTS["empty"]),
]


@pytest.mark.parametrize("bench", SCRIPTS)
def test_good_folder_passes(run_folder, capsys, bench):
    run_folder(bench)
    assert SCRIPTS[bench].main() == 0
    assert FIGURES[bench] in capsys.readouterr().out


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("bench", SCRIPTS)
@pytest.mark.parametrize("kind, name, fault", FAULTS, ids=[f"{kind} {name}" for kind, name, _ in FAULTS])
def test_spoiled_folder_fails(run_folder, capsys, bench, kind, name, fault):
    folder = run_folder(bench)
    spoil(folder / f"{bench}_{kind}.txt", fault)
    with pytest.raises(MeasureError):
        SCRIPTS[bench].measure(folder)
    assert SCRIPTS[bench].main() == 1
    assert f"{bench} post:" in capsys.readouterr().err


@pytest.mark.parametrize("bench", SCRIPTS)
@pytest.mark.parametrize("kind", ["setup", "wave"])
def test_missing_file_fails(run_folder, capsys, bench, kind):
    folder = run_folder(bench)
    (folder / f"{bench}_{kind}.txt").unlink()
    assert SCRIPTS[bench].main() == 1
    assert f"{bench}_{kind}.txt not found" in capsys.readouterr().err
