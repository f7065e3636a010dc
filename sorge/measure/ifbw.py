"""IF bandwidth and peaking from the ifbw bench's multitone waveform (doc/benches.rst, ifbw)."""

import os
import sys
from pathlib import Path

from sorge.measure.response import bandwidth, low_if_gain, peaking
from sorge.measure.spectrum import amplitude, last_window, read_waveform
from sorge.measure.twotone import db, settled_bias
from sorge.measure.values import MeasureError, read_values, require
from sorge.measure.run import run_topology
from sorge.sizing.equations import if_bandwidth_hz

VECTORS = ("vi", "vq", "vrf", "vlob")
# IF at which the gain is reported for comparison with the twotone bench
COMPARED_IF_HZ = 10e6


def tone_gains(setup, time, vectors):
    f_lo, f_step, tones, window = require(setup, ("f_lo", "f_step", "tones", "window"), "ifbw_setup.txt")
    if tones < 2 or tones != int(tones) or f_step <= 0:
        raise MeasureError("the grid needs two or more tones on a positive step")
    time, vectors = last_window(time, vectors, window)
    bias_drift_mv = settled_bias(vectors)
    frequencies, gains = [], []
    for k in range(1, int(tones) + 1):
        f_if = k * f_step
        out = amplitude(time, vectors["vi"], f_if)
        rf = amplitude(time, vectors["vrf"], f_lo + f_if)
        frequencies.append(f_if)
        gains.append(db(out / rf))
    return frequencies, gains, bias_drift_mv


def figures(setup, time, vectors, predicted_hz):
    if not predicted_hz > 0:
        raise MeasureError(f"a predicted bandwidth of {predicted_hz!r} Hz sets no grid")
    frequencies, gains, bias_drift_mv = tone_gains(setup, time, vectors)
    if frequencies[-1] < 2 * predicted_hz:
        raise MeasureError(
            f"the grid stops at {frequencies[-1] / 1e6:g} MHz, under twice the predicted "
            f"{predicted_hz / 1e6:.1f} MHz")
    results = {
        "bw_mhz": bandwidth(frequencies, gains, reference_db=low_if_gain(frequencies, gains)) / 1e6,
        "gain_low_if_db": low_if_gain(frequencies, gains),
        "peaking_db": peaking(frequencies, gains),
        "predicted_bw_mhz": predicted_hz / 1e6,
        "vlob_drift_mv": bias_drift_mv,
    }
    for f_if, gain in zip(frequencies, gains):
        if abs(f_if - COMPARED_IF_HZ) < 1.0:
            results["gain_10mhz_db"] = gain
    return results, list(zip(frequencies, gains))


def predicted_bandwidth(topology):
    sizes = topology["size"]
    return if_bandwidth_hz(sizes["r_fb"]["r_ohm"], sizes["c_fb"]["c_pf"] * 1e-12)


def measure(run_dir, predicted_hz=None):
    run_dir = Path(run_dir)
    setup = read_values(run_dir / "ifbw_setup.txt")
    time, vectors = read_waveform(run_dir / "ifbw_wave.txt", VECTORS)
    if predicted_hz is None:
        predicted_hz = predicted_bandwidth(run_topology(run_dir))
    return figures(setup, time, vectors, predicted_hz)


def main():
    try:
        results, response = measure(os.environ.get("SIGNOFF_DIR", "."))
    except (MeasureError, KeyError) as error:
        print(f"ifbw post: {error}", file=sys.stderr)
        return 1
    print("IF MHz   gain dB")
    for f_if, gain in response:
        print(f"{f_if / 1e6:6.1f} {gain:9.3f}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
