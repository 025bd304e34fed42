# Polarity change, wake-up and hold

import argparse

import numpy as np

from waveform import (MeasureError, crossings, figure, input_file, log, read_wrdata, run, settling_time, window_mean,
                      window_values)

MIN_TAIL = 2e-6
FINAL_WINDOW = 0.1e-6
FINAL_LIMIT = 25e-3
BAND = 5e-3
LOW_LEVEL = 0.1


def level_name(high):
    return "high" if high else "low"


def main():
    parser = argparse.ArgumentParser(description="Polarity change, wake-up and hold")
    parser.add_argument("path", nargs="?", help="wrdata file or run folder (default: $SIGNOFF_DIR/polarity.txt)")
    arguments = parser.parse_args()

    names = ["time", "pd", "pol", "vin", "vout", "vdd", "chop"]
    data = read_wrdata(input_file(arguments.path, "polarity.txt"), names)
    t, pd, pol, vin, vout, vdd, chop = (data[name] for name in names)
    if np.min(vdd) <= 0:
        raise MeasureError("vdd is not positive, so the logic levels cannot be judged")

    def high(signal, time):
        return np.interp(time, t, signal) > np.interp(time, t, vdd) / 2

    # Find the PD and POL edges
    pd_edges = crossings(t, pd, vdd / 2)
    releases = [time for time, sense in pd_edges if sense < 0]
    rises = [time for time, sense in pd_edges if sense > 0]
    pol_events = crossings(t, pol, vdd / 2)
    pol_edges = [time for time, _ in pol_events]
    for time, sense in pd_edges:
        log(f"PD {'rises' if sense > 0 else 'falls'} at {time * 1e6:.3f} us")
    for time, sense in pol_events:
        log(f"POL {'rises' if sense > 0 else 'falls'} at {time * 1e6:.3f} us, PD {level_name(high(pd, time))}")
    if not releases:
        raise MeasureError("PD never falls, so there is no wake-up to judge")
    if t[-1] - releases[-1] < MIN_TAIL - 1e-12:
        raise MeasureError(f"data runs only {(t[-1] - releases[-1]) * 1e6:.3f} us past the PD release at "
                           f"{releases[-1] * 1e6:.3f} us, 2 us needed")

    # Judge every awake interval
    wakes = []
    previous = None
    for release in releases:
        latched = high(pol, release)
        later = [time for time in rises + pol_edges if time > release]
        end = min(later) if later else t[-1]
        log(f"awake from {release * 1e6:.3f} us to {end * 1e6:.3f} us, POL {level_name(latched)} at the release")

        # Check that the latch took POL
        if high(chop, end) != latched:
            raise MeasureError(f"CHOP is {level_name(high(chop, end))} at {end * 1e6:.3f} us, but POL was "
                               f"{level_name(latched)} at the PD release at {release * 1e6:.3f} us")
        change = previous is not None and latched != previous
        previous = latched
        if not change:
            log("no polarity change, wake-up not judged")
            continue

        # Check the final level
        if end - release < FINAL_WINDOW:
            raise MeasureError(f"awake interval after {release * 1e6:.3f} us lasts only "
                               f"{(end - release) * 1e9:.0f} ns, 100 ns needed for the final value")
        final = window_mean(t, vout, end - FINAL_WINDOW, end)
        miss = final - np.interp(end, t, vin)
        log(f"final vout {final:.4f} V, vin {np.interp(end, t, vin):.4f} V")
        if abs(miss) > FINAL_LIMIT:
            raise MeasureError(f"buffer did not wake after {release * 1e6:.3f} us "
                               f"(vout - vin = {miss * 1e3:.1f} mV)")

        # Find the last exit from the 5 mV band
        settled = settling_time(t, vout, release, end, final, BAND)
        if settled is None:
            raise MeasureError(f"vout is still outside the 5 mV band at {end * 1e6:.3f} us")
        log(f"vout settles within 5 mV at {settled * 1e6:.3f} us, {(settled - release) * 1e6:.3f} us after release")
        wakes.append(settled - release)

    # Judge the hold after every POL edge while awake
    # The window ends at the next PD rise, where the latch turns transparent again.
    holds = []
    for edge in pol_edges:
        if high(pd, edge):
            continue
        later = [time for time in rises if time > edge]
        stop = later[0] if later else t[-1]

        # End the window where PD leaves its low level, because the output is released during the edge
        if later:
            low = np.nonzero((t > edge) & (t < stop) & (pd < LOW_LEVEL * vdd))[0]
            if low.size == 0:
                raise MeasureError(f"PD is not low after the POL edge at {edge * 1e6:.3f} us")
            stop = t[low[-1]]
        moves = [time for time, _ in crossings(t, chop, vdd / 2) if edge < time < stop]
        if moves:
            raise MeasureError(f"CHOP changes at {moves[0] * 1e6:.3f} us, after the POL edge at "
                               f"{edge * 1e6:.3f} us while PD is low")
        _, values = window_values(t, vout, edge, stop)
        hold = np.max(np.abs(values - values[0]))
        log(f"hold from {edge * 1e6:.3f} us to {stop * 1e6:.3f} us: {hold * 1e3:.3f} mV")
        holds.append(hold)

    # Report the worst of each
    if not wakes:
        raise MeasureError("POL never differs from its level at the previous PD release, so no change is judged")
    if not holds:
        raise MeasureError("POL has no edge while PD is low, so no hold is judged")
    figure("changes", len(wakes))
    figure("hold_edges", len(holds))
    figure("wake_us", max(wakes) * 1e6)
    figure("hold_mv", max(holds) * 1e3)


if __name__ == "__main__":
    run(main)
