# Phase margin of each input pair

import argparse
from pathlib import Path

import numpy as np

from waveform import MeasureError, figure, log, read_wrdata, run, run_folder

GAIN_FREQUENCY = 100.0


def collect(arguments):
    paths = []
    for argument in arguments or [run_folder()]:
        path = Path(argument)
        if path.is_dir():
            found = sorted(path.glob("stab_*.txt"))
            if not found:
                raise MeasureError(f"{path}: no stab_*.txt files")
            paths.extend(found)
        elif path.is_file():
            paths.append(path)
        else:
            raise MeasureError(f"{path}: file not found")
    return paths


def low_frequency_gain(path, frequency, magnitude):
    # Interpolate |L| at 100 Hz in log frequency
    if frequency[0] > GAIN_FREQUENCY or frequency[-1] < GAIN_FREQUENCY:
        raise MeasureError(f"{path.name}: sweep {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz "
                           f"does not cover {GAIN_FREQUENCY:.0f} Hz")
    gain_db = 20 * np.log10(magnitude)
    result = float(np.interp(np.log(GAIN_FREQUENCY), np.log(frequency), gain_db))
    log(f"{path.name}: |L| at {GAIN_FREQUENCY:.0f} Hz {result:.2f} dB")
    return result


def margin(path, pair):
    data = read_wrdata(path, ["frequency", "re", "im", "sel", "vdd"])
    frequency = data["frequency"]
    gain = data["re"] + 1j * data["im"]

    # Check the selected pair
    high = data["sel"] > data["vdd"] / 2
    wrong = np.nonzero(~high if pair == "n" else high)[0]
    if wrong.size:
        expected = "NMOS (sel high)" if pair == "n" else "PMOS (sel low)"
        raise MeasureError(f"{path.name}: {expected} pair not selected at {wrong.size} points, "
                           f"first at {frequency[wrong[0]]:.4g} Hz")
    if frequency[0] <= 0:
        raise MeasureError(f"{path.name}: frequency must be positive")

    # Unwrap the phase from the low-frequency end
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasureError(f"{path.name}: |L| is zero at {np.count_nonzero(magnitude <= 0)} points")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"{path.name}: |L| starts at {magnitude[0]:.3g}, not above 1")
    if abs(phase[0]) > 90:
        raise MeasureError(f"{path.name}: loop gain phase is {phase[0]:.1f} deg at the lowest frequency, "
                           "expected near 0 for negative feedback")

    # Interpolate the unity-gain point in log frequency
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"{path.name}: |L| never falls below 1 (last {magnitude[-1]:.3g} at {frequency[-1]:.4g} Hz)")
    after = below[0]
    before = after - 1
    fraction = np.log(magnitude[before]) / (np.log(magnitude[before]) - np.log(magnitude[after]))
    log_frequency = np.log(frequency[before]) + fraction * (np.log(frequency[after]) - np.log(frequency[before]))
    crossing_phase = phase[before] + fraction * (phase[after] - phase[before])
    result = 180.0 + crossing_phase
    if np.any(magnitude[after:] >= 1):
        log(f"{path.name}: |L| rises above 1 again beyond the first crossing, which alone is judged")
    log(f"{path.name}: fc {np.exp(log_frequency) / 1e6:.4g} MHz, phase margin {result:.2f} deg")
    return result, low_frequency_gain(path, frequency, magnitude)


def main():
    parser = argparse.ArgumentParser(description="Phase margin of each input pair")
    parser.add_argument("paths", nargs="*", help="run folder or stab_*.txt files (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()

    # Sort the files by pair
    groups = {"n": [], "p": []}
    for path in collect(arguments.paths):
        name = path.name.lower()
        if name.startswith("stab_n"):
            groups["n"].append(path)
        elif name.startswith("stab_p"):
            groups["p"].append(path)
        else:
            raise MeasureError(f"{path.name}: name must start with stab_n or stab_p")
    for pair, paths in groups.items():
        if not paths:
            raise MeasureError(f"no stab_{pair}*.txt file, so pm_{pair}_deg has no point")

    # Take the worst point of each pair
    results = {pair: [margin(path, pair) for path in paths] for pair, paths in groups.items()}
    figure("pm_n_deg", min(phase for phase, _ in results["n"]))
    figure("pm_p_deg", min(phase for phase, _ in results["p"]))
    figure("loop_gain_n_db", min(gain for _, gain in results["n"]))
    figure("loop_gain_p_db", min(gain for _, gain in results["p"]))


if __name__ == "__main__":
    run(main)
