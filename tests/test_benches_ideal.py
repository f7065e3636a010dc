"""The twotone, ifbw and noise benches on the ideal-element stand-in, against hand values.

The three benches run once, side by side, through `signoff sim` at tt. The stand-in and the
hand values are in tests/cases/ideal_crr.
"""

import math
import subprocess

import pytest

from sorge import ROOT, rig
from sorge.kits import load_kit
from sorge.netlist import sized_topology
from sorge.measure.nf import T0
from sorge.measure.spectrum import read_waveform
from sorge.sizing.equations import conversion_gain, conversion_gain_db
from sorge.spec import load_spec

CONFIG = "tests/cases/ideal_crr/signoff.toml"
ATTEMPT3 = ROOT / "tests" / "cases" / "sizes" / "attempt3.toml"
BENCHES = ("twotone", "ifbw", "noise")
TEMPERATURE = 300.15

GM = 30e-3
R_FB = 2000.0
C_FB = 1.3263e-12
R_INPUT_NOISE = 20.0
R_SERIES_NOISE = 2 * 10.0
A3 = 40.0
LEAK = 0.01
VDD = 1.2


def figures_of(text):
    found = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                pass
    return found


@pytest.fixture(scope="module")
def figures():
    rig.write(load_spec(ROOT / "specs" / "crr_lband.toml"), load_kit("ihp-sg13g2"),
              sized_topology("ihp-sg13g2", ATTEMPT3), ROOT / "build" / "tests" / "ideal_default")
    runs = {
        bench: subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for bench in BENCHES
    }
    results = {}
    for bench, run in runs.items():
        output, _ = run.communicate(timeout=600)
        log = ROOT / "build" / "signoff" / f"ideal_crr.sim.{bench}" / "spec" / bench / "tt"
        text = (log / ("command.log" if bench == "noise" else "post.log")).read_text()
        results[bench] = figures_of(text)
        assert results[bench], f"{bench} printed no figures:\n{output}"
    return results


def pole_loss(frequency):
    pole = 1 / (2 * math.pi * R_FB * C_FB)
    return 1 / math.sqrt(1 + (frequency / pole) ** 2)


def test_gain_against_the_gain_function(figures):
    # 28.6 dB within 0.3 dB; the old factor 2 sqrt 2/pi would give 34.6 dB
    expected = conversion_gain_db(GM, R_FB)
    assert expected == pytest.approx(28.63, abs=0.01)
    assert figures["twotone"]["gain_db"] == pytest.approx(expected, abs=0.3)


def test_gain_with_the_feedback_pole(figures):
    expected = 20 * math.log10(conversion_gain(GM, R_FB) * pole_loss(10e6))
    assert figures["twotone"]["gain_db"] == pytest.approx(expected, abs=0.05)
    assert figures["twotone"]["gain_q_db"] == pytest.approx(expected, abs=0.05)


def test_iip3_from_the_cubic_term(figures):
    per_half = math.sqrt(4 * GM / (3 * A3))
    expected = 10 * math.log10((2 * per_half) ** 2 / (8 * 50) / 1e-3)
    assert expected == pytest.approx(-20.0, abs=0.01)
    assert figures["twotone"]["iip3_dbm"] == pytest.approx(expected, abs=0.2)


def test_lo_feedthrough_of_the_leak(figures):
    fundamental = 2 * VDD / math.pi * math.sin(math.pi / 4)
    assert figures["twotone"]["lo_feedthrough_mv"] == pytest.approx(LEAK * fundamental * 1e3, rel=0.1)


def test_if_bandwidth_of_the_pole(figures):
    # -3 dB under the gain at low IF, which a one-pole fit of the lowest tones gives
    pole = 1 / (2 * math.pi * R_FB * C_FB)
    expected = pole * math.sqrt(10 ** 0.3 - 1)
    assert figures["ifbw"]["bw_mhz"] == pytest.approx(expected / 1e6, rel=0.01)
    assert figures["ifbw"]["peaking_db"] == pytest.approx(0.0, abs=0.01)


def test_ifbw_gain_agrees_with_twotone(figures):
    assert figures["ifbw"]["gain_10mhz_db"] == pytest.approx(figures["twotone"]["gain_db"], abs=0.3)


def test_nf_by_hand(figures):
    f_lnta = 1 + R_SERIES_NOISE / 50 * TEMPERATURE / T0
    gain_emf = conversion_gain(GM, R_FB)
    baseband = R_FB * (1 + R_FB / R_INPUT_NOISE) * TEMPERATURE / T0
    expected = 10 * math.log10(f_lnta + baseband / (gain_emf**2 * 50))
    assert expected == pytest.approx(8.54, abs=0.01)
    assert figures["noise"]["nf_lnta_db"] == pytest.approx(10 * math.log10(f_lnta), abs=0.02)
    assert figures["noise"]["nf_dsb_db"] == pytest.approx(expected, abs=0.1)


def test_no_flicker_gives_the_sweep_start_as_bound(figures):
    assert figures["noise"]["flicker_corner_mhz"] == pytest.approx(0.001)


def test_noise_bench_gain_agrees_with_twotone(figures):
    assert figures["noise"]["gain_pins_db"] == pytest.approx(figures["twotone"]["gain_db"], abs=0.3)


def test_waveform_is_the_window_on_the_grid(figures):
    # the twotone run left 1 us of samples on its 20 ps grid, after the settling time
    folder = ROOT / "build" / "signoff" / "ideal_crr.sim.twotone" / "spec" / "twotone" / "tt"
    time, vectors = read_waveform(folder / "twotone_wave.txt", ("vi", "vq", "vrf", "vlob"))
    assert time[1] - time[0] == pytest.approx(20e-12, rel=1e-6)
    assert time[-1] - time[0] == pytest.approx(1e-6, rel=1e-6)
