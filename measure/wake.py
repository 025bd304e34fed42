# Wake-up time after power-down release

import argparse

from waveform import MeasureError, crossings, figure, input_file, log, read_wrdata, run, settling_time, window_mean

MIN_TAIL = 10e-6
FINAL_WINDOW = 0.1e-6
FINAL_LIMIT = 25e-3
BAND = 5e-3


def main():
    parser = argparse.ArgumentParser(description="Wake-up time after power-down release")
    parser.add_argument("path", nargs="?", help="wrdata file or run folder (default: $SIGNOFF_DIR/wake.txt)")
    arguments = parser.parse_args()

    data = read_wrdata(input_file(arguments.path, "wake.txt"), ["time", "pd", "vin", "vout", "vdd"])
    t, pd, vin, vout, vdd = (data[name] for name in ("time", "pd", "vin", "vout", "vdd"))

    # Find the PD release
    events = crossings(t, pd, vdd / 2)
    releases = [index for index, (_, sense) in enumerate(events) if sense < 0]
    if len(releases) != 1:
        raise MeasureError(f"PD must fall exactly once, it falls {len(releases)} times")
    if releases[0] != len(events) - 1:
        raise MeasureError("PD rises again after its release")
    release = events[releases[0]][0]
    log(f"PD falls at {release * 1e6:.3f} us")
    if t[-1] - release < MIN_TAIL - 1e-12:
        raise MeasureError(f"data runs only {(t[-1] - release) * 1e6:.3f} us past the PD edge, 10 us needed")

    # Check the final level
    final = window_mean(t, vout, t[-1] - FINAL_WINDOW, t[-1])
    miss = final - vin[-1]
    log(f"final vout {final:.4f} V, vin {vin[-1]:.4f} V")
    if abs(miss) > FINAL_LIMIT:
        raise MeasureError(f"buffer did not wake to the input level (vout - vin = {miss * 1e3:.1f} mV)")

    # Find the last exit from the 5 mV band
    settled = settling_time(t, vout, release, t[-1], final, BAND)
    if settled is None:
        raise MeasureError("vout is still outside the 5 mV band at the end of the data")
    wake = settled - release
    log(f"vout settles within 5 mV at {(release + wake) * 1e6:.3f} us")
    figure("wake_us", wake * 1e6)


if __name__ == "__main__":
    run(main)
