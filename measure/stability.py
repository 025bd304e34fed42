# Phase margin of each input pair

import argparse
from pathlib import Path

import numpy as np

from waveform import MeasureError, figure, log, read_wrdata, run, run_folder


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
    return result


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
    worst = {pair: min(margin(path, pair) for path in paths) for pair, paths in groups.items()}
    figure("pm_n_deg", worst["n"])
    figure("pm_p_deg", worst["p"])


if __name__ == "__main__":
    run(main)
