#!/usr/bin/env python3
# Akerail panel frame record on the model

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from waveform import MeasureError, log, read_wrdata  # noqa: E402

OSDI = ROOT / "build" / "model" / "akerail.osdi"

# Panel timing: 1080 lines at 60 Hz, 2 us of power-down at the start of each line
LINE = 15.4e-6
BLANK = 2e-6
EDGE = 10e-9
TAPS = 10
GAMMA = 2.2

# Gamma string and sources
TAP_RESISTANCE = 1e3
TAP_CAPACITANCE = 100e-12
SOURCE_RESISTANCE = 10e3
SETTLED = 5e-3


def levels(vdd):
    """Positive and negative gamma sets, mirrored about mid-supply, tap 0 nearest mid-supply."""
    mid = vdd / 2
    gray = (np.arange(TAPS) / (TAPS - 1)) ** (1 / GAMMA)
    positive = mid + 0.1 + (vdd - 0.2 - mid - 0.1) * gray
    return positive, vdd - positive


def pwl(points):
    # Write ten digits of each time and nine of each level, because six digits merge the 10 ns
    # edges into the line starts from 10 ms on and move a level by up to 5 uV.
    text = " ".join(f"{t:.10g} {v:.9g}" for t, v in points)
    words, lines, line = text.split(" "), [], ""
    for pair in zip(words[0::2], words[1::2]):
        if len(line) > 100:
            lines.append(line)
            line = ""
        line += f" {pair[0]} {pair[1]}"
    lines.append(line)
    return "pwl(" + "\n+".join(lines) + " )"


def deck(card, vdd, lines, inverted_from=None, offsets=None):
    """The frame deck; POL goes high in the power-down of line inverted_from, and offsets
    holds each buffer's own instance parameters."""
    positive, negative = levels(vdd)
    text = [f"Akerail frame of {lines} lines on the gamma string",
            f".include {card}",
            f"vdd vdd 0 {vdd}"]

    # Power-down at the start of every line, released through 1 kOhm
    points = [(0, vdd)]
    for line in range(lines):
        start = line * LINE
        if line:
            points += [(start, 0), (start + EDGE, vdd)]
        points += [(start + BLANK, vdd), (start + BLANK + EDGE, 0)]
    text += [f"vpd pdsrc 0 {pwl(points)}", "rpd pdsrc pd 1k"]

    # POL low, or high from the middle of one line's power-down on
    pol = "0"
    if inverted_from is not None:
        change = inverted_from * LINE + BLANK / 2
        text.append(f"vpol pol 0 pwl(0 0 {change:.6g} 0 {change + EDGE:.6g} {vdd})")
        pol = "pol"

    # Levels step at the start of every line, the positive set on even lines
    for tap in range(TAPS):
        points = []
        for line in range(lines):
            level = positive[tap] if line % 2 == 0 else negative[tap]
            start = line * LINE
            points += [(start + EDGE, level), (start + LINE, level)] if line else [(0, level), (LINE, level)]
        own = "".join(f" {name}={value:.8g}" for name, value in (offsets[tap] if offsets else {}).items())
        text += [f"vlevel{tap} src{tap} 0 {pwl(points)}",
                 f"rsrc{tap} src{tap} in{tap} {SOURCE_RESISTANCE:g}",
                 f"ibias{tap} vdd ibias{tap} 10u",
                 f"nbuffer{tap} vdd 0 ibias{tap} pd in{tap} tap{tap} tap{tap} {pol} akerail_model{own}",
                 f"ctap{tap} tap{tap} 0 {TAP_CAPACITANCE:g}"]
        if tap:
            text.append(f"rtap{tap} tap{tap - 1} tap{tap} {TAP_RESISTANCE:g}")

    # Save the taps and PD only
    names = " ".join(f"v(tap{tap})" for tap in range(TAPS))
    text += [".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"save v(pd) {names}",
             f"tran 10n {lines * LINE:.6g} 0 50n",
             f"wrdata frame.txt v(pd) {names}",
             ".endc",
             ".end"]
    return "\n".join(text) + "\n"


def measure(path, vdd, lines):
    columns = ["time", "v(pd)"] + [f"v(tap{tap})" for tap in range(TAPS)]
    data = read_wrdata(path, columns)
    t = data["time"]
    positive, negative = levels(vdd)
    worst_error, worst_wake = (0.0, 0, 0), (0.0, 0, 0)
    for line in range(lines):
        start, end = line * LINE, (line + 1) * LINE - EDGE
        release = start + BLANK + EDGE / 2
        target = positive if line % 2 == 0 else negative
        inside = (t >= release) & (t <= end)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"line {line}: only {np.count_nonzero(inside)} samples after the release")
        for tap in range(TAPS):
            wave = data[f"v(tap{tap})"]
            final = float(np.interp(end, t, wave))
            error = abs(final - target[tap])
            if error > worst_error[0]:
                worst_error = (error, line, tap)

            # Wake time to within 5 mV of the value at the end of the line
            outside = np.nonzero(np.abs(wave[inside] - final) > SETTLED)[0]
            wake = t[inside][outside[-1] + 1] - release if outside.size else 0.0
            if outside.size and outside[-1] + 1 >= np.count_nonzero(inside):
                wake = end - release
            if wake > worst_wake[0]:
                worst_wake = (wake, line, tap)
    return worst_error, worst_wake


def vdd_of(folder):
    header = (folder / "header.spice").read_text()
    match = re.search(r"^\.param vdd=(\S+)", header, re.MULTILINE)
    if not match:
        raise MeasureError(f"{folder / 'header.spice'}: no .param vdd")
    return float(match.group(1))


def plot(folder, vdd, corner, png, lines):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = ["time", "v(pd)"] + [f"v(tap{tap})" for tap in range(TAPS)]
    data = read_wrdata(folder / "frame.txt", columns)
    t = data["time"]
    shown = t <= lines * LINE
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(9, 6), sharex=True,
                                          gridspec_kw={"height_ratios": [4, 1]})
    for tap in range(TAPS):
        upper.plot(1e6 * t[shown], data[f"v(tap{tap})"][shown], linewidth=0.9, label=f"tap {tap}")
    upper.set_ylabel("tap voltage (V)")
    upper.set_title(f"Frame record on the model at {corner} ({vdd:g} V), first {lines} lines")
    upper.legend(ncol=5, fontsize=7, loc="upper right")
    upper.grid(alpha=0.3)
    lower.plot(1e6 * t[shown], data["v(pd)"][shown], color="black", linewidth=0.9)
    lower.set_ylabel("PD (V)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)
    log(f"wrote {png} ({png.stat().st_size / 1e3:.1f} kB)")


def main():
    parser = argparse.ArgumentParser(description="Akerail panel frame record on the model")
    parser.add_argument("--cards", type=Path, required=True, help="run folders of the model bench, one per corner")
    parser.add_argument("--corners", default="tt,ss_hot,ff_hot")
    parser.add_argument("--lines", type=int, default=1080)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "frame" / "runs")
    parser.add_argument("--plot", type=Path, help="PNG of the first lines at the first corner")
    arguments = parser.parse_args()
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} not found (make model)")

    # Start one ngspice run per corner, each in its own folder
    runs = {}
    for corner in arguments.corners.split(","):
        card = arguments.cards / corner / f"akerail_{corner}.model"
        if not card.is_file():
            raise MeasureError(f"{card} not found (the model bench at {corner} wrote no parameters)")
        vdd = vdd_of(arguments.cards / corner)
        folder = arguments.out / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
        (folder / "frame.sp").write_text(deck(card.resolve(), vdd, arguments.lines))
        log(f"{corner}: {arguments.lines} lines at {vdd:g} V with {card}")
        output = open(folder / "frame.log", "w")
        runs[corner] = (vdd, folder, time.monotonic(), output,
                        subprocess.Popen(["ngspice", "-b", "frame.sp"], cwd=folder, stdout=output,
                                         stderr=subprocess.STDOUT))

    # Wait for every run, noting when each one ends
    ended = {}
    while len(ended) < len(runs):
        for corner, (_, _, _, output, process) in runs.items():
            if corner not in ended and process.poll() is not None:
                ended[corner] = time.monotonic()
                output.close()
        time.sleep(0.2)

    # Report each corner, failures included
    failed = False
    for corner, (vdd, folder, started, _, process) in runs.items():
        status = process.returncode
        seconds = ended[corner] - started
        text = (folder / "frame.log").read_text(errors="replace")
        if status != 0 or re.search(r"^\s*error\b|timestep too small|aborted", text, re.IGNORECASE | re.MULTILINE):
            print(f"{corner}: ngspice failed after {seconds:.0f} s (exit status {status}), see {folder / 'frame.log'}")
            failed = True
            continue
        try:
            (error, error_line, error_tap), (wake, wake_line, wake_tap) = \
                measure(folder / "frame.txt", vdd, arguments.lines)
        except MeasureError as problem:
            print(f"{corner}: no figures: {problem}")
            failed = True
            continue
        print(f"{corner}: VDD {vdd:g} V, {arguments.lines} lines, worst error {1e3 * error:.3f} mV "
              f"(line {error_line}, tap {error_tap}), worst wake {1e6 * wake:.3f} us "
              f"(line {wake_line}, tap {wake_tap}), ngspice {seconds:.0f} s")
        if arguments.plot and corner == next(iter(runs)):
            plot(folder, vdd, corner, arguments.plot, 4)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        log(f"frame: error: {error}")
        sys.exit(1)
