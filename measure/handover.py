# Hand-over transitions and output step

import argparse

import numpy as np

from waveform import MeasureError, crossings, figure, input_file, log, read_wrdata, run, window_values

FIT_LENGTH = 0.5e-6
FIT_GAP = 0.1e-6
STEP_WINDOW = 2e-6
FIT_POINTS = 51


def step_at(t, error, crossing):
    # Fit the error trend before the crossing
    fit_stop = crossing - FIT_GAP
    fit_start = fit_stop - FIT_LENGTH
    if fit_start < t[0]:
        raise MeasureError(f"crossing at {crossing * 1e6:.3f} us leaves no 0.5 us of data to fit before it")
    # Resample the fit window evenly so that dense time steps do not weigh more
    fit_times = np.linspace(fit_start, fit_stop, FIT_POINTS)
    fit_values = np.interp(fit_times, t, error)
    slope, intercept = np.polyfit(fit_times - crossing, fit_values, 1)

    # Compare against the extrapolated line
    stop = min(crossing + STEP_WINDOW, t[-1])
    if stop <= crossing:
        raise MeasureError(f"no data after the crossing at {crossing * 1e6:.3f} us")
    times, values = window_values(t, error, crossing, stop)
    deviation = values - (intercept + slope * (times - crossing))
    return np.max(np.abs(deviation))


def main():
    parser = argparse.ArgumentParser(description="Hand-over transitions and output step")
    parser.add_argument("path", nargs="?", help="wrdata file or run folder (default: $SIGNOFF_DIR/handover.txt)")
    arguments = parser.parse_args()

    data = read_wrdata(input_file(arguments.path, "handover.txt"), ["time", "vin", "vout", "sel", "vdd"])
    t, vin, vout, sel, vdd = (data[name] for name in ("time", "vin", "vout", "sel", "vdd"))

    # Check the input ramp
    turn = int(np.argmax(vin))
    supply = np.median(vdd)
    if supply <= 0:
        raise MeasureError("vdd is not positive")
    rise = vin[turn] - np.min(vin[: turn + 1])
    fall = vin[turn] - np.min(vin[turn:])
    if rise < 0.8 * supply or fall < 0.8 * supply:
        raise MeasureError(
            f"vin does not ramp across the supply and back (up {rise:.3f} V, down {fall:.3f} V, vdd {supply:.3f} V)"
        )
    turn_time = t[turn]
    log(f"vin turns at {turn_time * 1e6:.3f} us, {vin[turn]:.3f} V")

    # Count SEL crossings on each ramp
    events = crossings(t, sel, vdd / 2)
    edges = [time for time, _ in events]
    rising = [time for time in edges if time < turn_time]
    falling = [time for time in edges if time >= turn_time]
    for time, direction in events:
        log(f"SEL {'rises' if direction > 0 else 'falls'} at {time * 1e6:.3f} us, vin {np.interp(time, t, vin):.3f} V")
    figure("transitions_rising", len(rising))
    figure("transitions_falling", len(falling))

    # Measure the output step at every crossing
    if not edges:
        raise MeasureError("SEL never crosses vdd/2, so there is no step to measure")
    error = vout - vin
    worst = 0.0
    for time in edges:
        step = step_at(t, error, time) * 1e3
        log(f"step at {time * 1e6:.3f} us: {step:.3f} mV")
        worst = max(worst, step)
    figure("step_mv", worst)


if __name__ == "__main__":
    run(main)
