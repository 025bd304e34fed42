# Hand-over transitions and output step

import argparse

import numpy as np

from waveform import MeasureError, crossings, figure, input_file, log, read_wrdata, run, window_mean, window_values

FIT_LENGTH = 0.5e-6
FIT_GAP = 0.1e-6
STEP_WINDOW = 2e-6
FIT_POINTS = 51

# Kickback is the largest deviation of v(vin) - v(src) within 200 ns after a SEL edge from its mean over the 100 ns that end 20 ns before the edge.
KICK_BASELINE = 200e-9
KICK_GAP = 200e-9
KICK_WINDOW = 200e-9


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


def kickback_at(t, kick, edge):
    # Average the steady load drop well before the edge
    # The comparator kicks the pin while it regenerates, some 50 ns before SEL crosses mid-supply.
    stop = edge - KICK_GAP
    start = stop - KICK_BASELINE
    if start < t[0]:
        raise MeasureError(f"SEL edge at {edge * 1e6:.3f} us leaves no {(KICK_GAP + KICK_BASELINE) * 1e9:.0f} ns "
                           "of data before it")
    baseline = window_mean(t, kick, start, stop)

    # Take the largest deviation from it
    end = min(edge + KICK_WINDOW, t[-1])
    if end <= edge:
        raise MeasureError(f"no data after the SEL edge at {edge * 1e6:.3f} us")
    _, values = window_values(t, kick, stop, end)
    return np.max(np.abs(values - baseline))


def worst_edge(edges, name, measure):
    """Largest of a measurement in mV over the SEL edges, each logged."""
    worst = 0.0
    for time in edges:
        value = measure(time) * 1e3
        log(f"{name} at {time * 1e6:.3f} us: {value:.3f} mV")
        worst = max(worst, value)
    return worst


def main():
    parser = argparse.ArgumentParser(description="Hand-over transitions and output step")
    parser.add_argument("path", nargs="?", help="wrdata file or run folder (default: $SIGNOFF_DIR/handover.txt)")
    arguments = parser.parse_args()

    names = ["time", "vin", "vout", "sel", "vdd", "src"]
    data = read_wrdata(input_file(arguments.path, "handover.txt"), names)
    t, vin, vout, sel, vdd, src = (data[name] for name in names)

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

    # Count SEL crossings on each ramp, from where the source starts to rise
    # The comparator may toggle while the supply and bias ramp up, before any input crossing.
    moving = np.nonzero(src > src[0] + 0.01 * supply)[0]
    if moving.size == 0:
        raise MeasureError("src never rises, so the input ramp has no start")
    start = t[max(moving[0] - 1, 0)]
    if sel[moving[0] - 1] > vdd[moving[0] - 1] / 2:
        raise MeasureError(f"SEL is high at {start * 1e6:.3f} us, where the input ramp starts from 0 V")
    log(f"input ramp starts at {start * 1e6:.3f} us")
    events = [(time, direction) for time, direction in crossings(t, sel, vdd / 2) if time >= start]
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
    figure("step_mv", worst_edge(edges, "step", lambda time: step_at(t, vout - vin, time)))

    # Measure the comparator kick on the input pin at every crossing
    figure("kickback_mv", worst_edge(edges, "kickback", lambda time: kickback_at(t, vin - src, time)))


if __name__ == "__main__":
    run(main)
