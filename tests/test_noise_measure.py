"""Tests of the NF model's arithmetic and of the noise bench's combination of its files."""

import math

import numpy as np
import pytest

from cases.waveforms import WAVE_FAULTS, WRDATA, grid, spoil, tones, write_values, write_wave
from sorge.measure import nf, noise
from sorge.measure.values import MeasureError

# 4 k T0 50 ohm = 8.0078e-19 V^2/Hz
SOURCE_50 = 4 * 1.380649e-23 * 290 * 50

SWEEP = np.logspace(3, 8, 51)
WHITE = 10e-9

EMF = math.sqrt(8 * 50 * 1e-3 * 10 ** (-60 / 10))
GAIN_EMF = 10.0
SWITCHES = {f"{mixer}_{tia}": 1e-8 for mixer in ("mp", "mn") for tia in ("in_ip", "in_in", "in_qp", "in_qn")}
SWITCHES.update(mp_in_ip=1.0, mn_in_in=1.0)


# noise factors

def test_lnta_noise_factor_of_twenty_ohm():
    # 20 ohm of input noise against the 50 ohm source
    inoise = math.sqrt(4 * 1.380649e-23 * 290 * 20)
    assert nf.lnta_noise_factor(inoise, 50) == pytest.approx(1.4, rel=1e-9)


def test_dsb_factor_counts_both_sidebands():
    # source at the output: 2 x 10^2 x 8.0078e-19 = 1.6016e-16 V^2/Hz
    # baseband: (9.8027 nV)^2 = 9.6093e-17 V^2/Hz, 0.6 of that
    # F = 1.4 + 0.6 = 2.0; one sideband would give 2.6
    assert nf.dsb_noise_factor(1.4, 9.8027e-9, 10.0, 50) == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("f_lnta, baseband, gain", [(0.9, 1e-8, 10), (1.4, 1e-8, 0), (1.4, math.nan, 10)])
def test_dsb_factor_refuses_impossible_parts(f_lnta, baseband, gain):
    with pytest.raises(MeasureError):
        nf.dsb_noise_factor(f_lnta, baseband, gain, 50)


# flicker corner

def test_white_plus_flicker_corner_by_hand():
    # density^2 = w^2 (1 + fc/f) is 3 dB over w at fc = 10 kHz
    # The floor is read at the 10 MHz IF, where 0.1 % of flicker power is left, and that moves
    # the corner to fc / (1 + 2 fc / 10 MHz) = 9.98 kHz.
    corner, floor, bound = nf.flicker_corner(SWEEP, WHITE * np.sqrt(1 + 10e3 / SWEEP), 10e6)
    assert corner == pytest.approx(10e3, rel=0.005)
    assert floor == pytest.approx(WHITE, rel=0.001)
    assert not bound


def test_corner_at_the_limit_by_hand():
    corner, _, _ = nf.flicker_corner(SWEEP, WHITE * np.sqrt(1 + 1e6 / SWEEP), 10e6)
    assert corner == pytest.approx(1e6, rel=0.02)


@pytest.mark.parametrize("dip, floor, corner", [
    # a dip under the last decade is no floor: the fit gives w, and the corner is 10 kHz
    (1e5, 1.0, 10e3),
    # a dip inside it, under the fitted w, is: 1 + fc/f = 2 x 0.8^2 = 1.28 at 35.7 kHz
    (1e7, 0.8, 10e3 / 0.28),
], ids=["below the last decade", "inside the last decade"])
def test_floor_from_the_last_decade(dip, floor, corner):
    densities = WHITE * np.sqrt(1 + 10e3 / SWEEP)
    densities[np.isclose(SWEEP, dip)] = 0.8 * WHITE
    # lower still above the IF, ignored
    densities[np.isclose(SWEEP, 50e6, rtol=0.01)] = 0.5 * WHITE
    found, found_floor, bound = nf.flicker_corner(SWEEP, densities, 10e6)
    assert found_floor == pytest.approx(floor * WHITE, rel=1e-3)
    assert found == pytest.approx(corner, rel=0.01)
    assert not bound


def test_corner_above_the_band_fails():
    densities = WHITE * np.sqrt(1 + 30e6 / SWEEP)
    densities[np.isclose(SWEEP, 1e6)] = 0.5 * WHITE
    with pytest.raises(MeasureError, match="above the band"):
        nf.flicker_corner(SWEEP, densities, 10e6)


@pytest.mark.parametrize("rise, bound", [(1.01, False), (0.99, True)])
def test_first_point_either_side_of_three_db(rise, bound):
    densities = np.full(SWEEP.size, WHITE)
    densities[0] = rise * math.sqrt(2) * WHITE
    corner, _, found_bound = nf.flicker_corner(SWEEP, densities, 10e6)
    assert found_bound == bound
    if bound:
        assert corner == 1e3
    else:
        assert 1e3 < corner < SWEEP[1]


def test_nan_frequency_in_the_sweep_fails():
    frequencies = SWEEP.copy()
    frequencies[3] = math.nan
    with pytest.raises(MeasureError):
        nf.flicker_corner(frequencies, WHITE * np.sqrt(1 + 10e3 / SWEEP), 10e6)


# resistance of the commutated node

def test_commuted_resistance_by_hand():
    # 1 pF x 1.3 GHz = 1.3 mS, and 2.8 mS / 4 = 0.7 mS, so 2 mS in all
    assert nf.commuted_resistance(2.8e-3, 1e-12, 1.3e9) == pytest.approx(500.0, rel=1e-12)


@pytest.mark.parametrize("conductance, capacitance", [(0.0, 0.0), (-1e-3, 1e-12), (1e-3, -1e-12)])
def test_node_that_is_not_passive_fails(conductance, capacitance):
    with pytest.raises(MeasureError):
        nf.commuted_resistance(conductance, capacitance, 1.3e9)


# conduction of the frozen switches

@pytest.mark.parametrize("ratio, count", [(0.499, 0), (0.5, 0), (0.501, 1)])
def test_conduction_threshold(ratio, count):
    assert nf.conducting({"mp_in_ip": ratio, "mp_in_in": 1e-8}) == count


@pytest.mark.parametrize("ratio", [-0.1, math.nan])
def test_impossible_transfer_fails(ratio):
    with pytest.raises(MeasureError, match="mp_in_ip"):
        nf.conducting({"mp_in_ip": ratio})


# switch-gate levels

def gates(time, swing=1.2):
    return {phase: swing * ((1.3e9 * time - index / 4) % 1 < 0.25) for index, phase in enumerate(noise.PHASES)}


def test_gate_levels_of_a_quarter_duty_lo():
    time = grid(20e-9)
    assert noise.gate_levels(time, gates(time), 1.3e9) == {phase: (1.2, 0.0) for phase in noise.PHASES}


@pytest.mark.parametrize("swing, allowed", [(0.1001, True), (0.0999, False)])
def test_gate_swing_either_side_of_limit(swing, allowed):
    time = grid(20e-9)
    if allowed:
        noise.gate_levels(time, gates(time, swing), 1.3e9)
    else:
        with pytest.raises(MeasureError, match="swings only"):
            noise.gate_levels(time, gates(time, swing), 1.3e9)


# the files of the three decks

def write_folder(folder, switches=SWITCHES, bias_move=0.0):
    write_values(folder / "noise_tran_setup.txt", {"f_lo": 1.3e9, "f_rf": 1.31e9, "emf": EMF, "window": 1e-7})
    time = grid(1e-7, start=300e-9)
    vectors = {"vi": tones(time, [(10e6, GAIN_EMF * EMF, 0.4)]), "vrf": tones(time, [(1.31e9, EMF / 2, 0.0)])}
    vectors |= gates(time)
    vectors["vlob"] = 0.6 + bias_move * (time > time.mean())
    write_wave(folder / "noise_tran_wave.txt", time, vectors)

    # F_LNTA = 1.4 and a baseband part of 0.6 over 2 G^2 4 k T0 R
    write_values(folder / "noise_rf.txt", {
        "inoise_spectrum": math.sqrt(0.4 * SOURCE_50), "onoise_spectrum": 1e-6, "r_source": 50})
    write_values(folder / "noise_switches.txt", switches)
    baseband = math.sqrt(0.6 * 2 * GAIN_EMF**2 * SOURCE_50)
    np.savetxt(folder / "noise_bb_sweep.txt", np.column_stack([SWEEP, np.full(SWEEP.size, baseband)]), fmt=WRDATA)
    return folder


def test_combined_figures_by_hand(tmp_path):
    results, bound = noise.combine(write_folder(tmp_path))
    # F = 1.4 + 0.6 = 2.0
    assert results["nf_dsb_db"] == pytest.approx(3.0103, abs=1e-4)
    assert results["nf_lnta_db"] == pytest.approx(1.4613, abs=1e-4)
    assert results["baseband_share_pct"] == pytest.approx(60.0, abs=1e-3)
    # 10 from the EMF, 20 from the pins
    assert results["gain_emf_db"] == pytest.approx(20.0, abs=1e-6)
    assert results["gain_pins_db"] == pytest.approx(26.0206, abs=1e-4)
    assert results["baseband_nv_rthz"] == pytest.approx(9.8027, abs=1e-4)
    # white only, so the sweep's first point is the bound
    assert bound
    assert results["flicker_corner_mhz"] == pytest.approx(0.001)


@pytest.mark.parametrize("changes, message", [
    ({"mp_in_in": 0.9}, "MP follows IN_IP, IN_IN in"),
    ({"mn_in_in": 0.3}, "MN follows no TIA input in"),
    ({"mp_in_ip": 1e-8, "mp_in_qp": 1.0}, "MP follows IN_QP in"),
    ({"mn_in_in": 1e-8, "mn_in_ip": 1.0}, "MN follows IN_IP in"),
])
def test_each_mixer_input_follows_its_own_tia_input(tmp_path, changes, message):
    with pytest.raises(MeasureError, match=message):
        noise.combine(write_folder(tmp_path, dict(SWITCHES, **changes)))


@pytest.mark.parametrize("move, settled", [(4.9e-3, True), (5.1e-3, False)])
def test_bias_drift_either_side_of_limit(tmp_path, move, settled):
    folder = write_folder(tmp_path, bias_move=move)
    if settled:
        assert noise.combine(folder)[0]["vlob_drift_mv"] == pytest.approx(move * 1e3)
    else:
        with pytest.raises(MeasureError, match="V_LOB moves"):
            noise.combine(folder)


def setup_without(field):
    def fault(lines):
        return [line for line in lines if not line.startswith(field)]
    fault.__name__ = f"without_{field}"
    return fault


def nan_value(lines):
    return [lines[0].split("=")[0] + "= nan"] + lines[1:]


def frequency_only(lines):
    return [line.split()[0] for line in lines]


FILE_FAULTS = [
    ("noise_tran_setup.txt", setup_without("emf")),
    ("noise_tran_setup.txt", nan_value),
    ("noise_rf.txt", setup_without("r_source")),
    ("noise_rf.txt", nan_value),
    ("noise_switches.txt", setup_without("mn_in_qn")),
    ("noise_switches.txt", WAVE_FAULTS["empty"]),
    ("noise_bb_sweep.txt", WAVE_FAULTS["empty"]),
    ("noise_bb_sweep.txt", WAVE_FAULTS["garbled number"]),
    ("noise_bb_sweep.txt", WAVE_FAULTS["nan"]),
    ("noise_bb_sweep.txt", frequency_only),
    *[("noise_tran_wave.txt", fault) for fault in WAVE_FAULTS.values()],
]


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name, fault", FILE_FAULTS)
def test_spoiled_file_fails(tmp_path, name, fault):
    spoil(write_folder(tmp_path) / name, fault)
    with pytest.raises(MeasureError):
        noise.combine(tmp_path)


@pytest.mark.parametrize("name", ["noise_tran_setup.txt", "noise_tran_wave.txt", "noise_rf.txt",
                                  "noise_switches.txt", "noise_bb_sweep.txt"])
def test_missing_file_fails(tmp_path, name):
    (write_folder(tmp_path) / name).unlink()
    with pytest.raises(MeasureError, match=f"{name} not found"):
        noise.combine(tmp_path)


def test_nan_frequency_in_the_sweep_file_fails(tmp_path):
    path = write_folder(tmp_path) / "noise_bb_sweep.txt"
    rows = np.loadtxt(path)
    # the NaN row holds three times the density of the rest
    rows[3, 0] = math.nan
    rows[3, 1] = 3 * rows[3, 1]
    np.savetxt(path, rows, fmt=WRDATA)
    with pytest.raises(MeasureError):
        noise.combine(tmp_path)


def test_sweep_without_the_if_fails():
    with pytest.raises(MeasureError, match="no point at 1e\\+07 Hz"):
        noise.density_at(SWEEP[:35], np.full(35, WHITE), 10e6)
