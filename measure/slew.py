# Slew rate, 20 % to 80 %

import argparse

import numpy as np

from waveform import MeasureError, crossings, figure, input_file, log, read_wrdata, run, window_mean

LEVEL_WINDOW = 0.2e-6


def first_crossing(t, x, level, direction, start, stop, name):
    for time, sense in crossings(t, x, level):
        if start <= time <= stop and sense == direction:
            return time
    raise MeasureError(f"vout never reaches the {name} level ({level:.4f} V) between "
                       f"{start * 1e6:.3f} us and {stop * 1e6:.3f} us")


def slope(t, vout, low, high, edge, stop, direction):
    span = high - low
    level20 = low + 0.2 * span
    level80 = low + 0.8 * span
    if direction > 0:
        t20 = first_crossing(t, vout, level20, 1, edge, stop, "20 %")
        t80 = first_crossing(t, vout, level80, 1, edge, stop, "80 %")
        duration = t80 - t20
    else:
        t80 = first_crossing(t, vout, level80, -1, edge, stop, "80 %")
        t20 = first_crossing(t, vout, level20, -1, edge, stop, "20 %")
        duration = t20 - t80
    if duration <= 0:
        raise MeasureError(f"20 % and 80 % crossings are out of order after the edge at {edge * 1e6:.3f} us")
    return 0.6 * span / duration * 1e-6, duration


def main():
    parser = argparse.ArgumentParser(description="Slew rate, 20 % to 80 %")
    parser.add_argument("path", nargs="?", help="wrdata file or run folder (default: $SIGNOFF_DIR/slew.txt)")
    arguments = parser.parse_args()

    data = read_wrdata(input_file(arguments.path, "slew.txt"), ["time", "vsrc", "vout"])
    t, vsrc, vout = data["time"], data["vsrc"], data["vout"]

    # Find the source edges
    source_step = np.max(vsrc) - np.min(vsrc)
    if source_step < 0.1:
        raise MeasureError(f"vsrc does not step (range {source_step * 1e3:.1f} mV)")
    middle = 0.5 * (np.max(vsrc) + np.min(vsrc))
    edges = crossings(t, vsrc, middle)
    senses = [sense for _, sense in edges]
    if senses != [1, -1]:
        raise MeasureError(f"vsrc must rise once and then fall once, its crossings of {middle:.3f} V go {senses}")
    rise_edge, fall_edge = edges[0][0], edges[1][0]
    log(f"source rises at {rise_edge * 1e6:.3f} us and falls at {fall_edge * 1e6:.3f} us")

    # Average the settled levels
    start_level = window_mean(t, vout, rise_edge - LEVEL_WINDOW, rise_edge)
    high_level = window_mean(t, vout, fall_edge - LEVEL_WINDOW, fall_edge)
    if t[-1] - LEVEL_WINDOW < fall_edge:
        raise MeasureError("data ends less than 0.2 us after the falling edge")
    end_level = window_mean(t, vout, t[-1] - LEVEL_WINDOW, t[-1])
    log(f"vout levels {start_level:.4f} V, {high_level:.4f} V, {end_level:.4f} V")
    for low in (start_level, end_level):
        if high_level - low < 0.1 * source_step:
            raise MeasureError(f"vout does not follow the source step (levels {low:.4f} V and {high_level:.4f} V)")

    # Time each edge
    rise, rise_time = slope(t, vout, start_level, high_level, rise_edge, fall_edge, 1)
    fall, fall_time = slope(t, vout, end_level, high_level, fall_edge, t[-1], -1)
    log(f"rise 20-80 % in {rise_time * 1e9:.2f} ns, fall 80-20 % in {fall_time * 1e9:.2f} ns")
    figure("rise_v_per_us", rise)
    figure("fall_v_per_us", fall)


if __name__ == "__main__":
    run(main)
