#!/usr/bin/env python3
# Akerail bank record on the model

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import agreement  # noqa: E402
import characterise  # noqa: E402
import frame  # noqa: E402
from waveform import MeasureError, log, read_wrdata  # noqa: E402

BUFFERS = frame.TAPS
SCHEMES = {"chopped": "POL inverted before the second frame", "held": "POL low in both frames"}
SETS = ("positive", "negative")
ORDER = ["offset_n", "offset_n_inv", "offset_p", "offset_p_inv"]

# ngspice runs at once
SIDE_BY_SIDE = 2


def sample_offsets(folder):
    """Offsets in mV of one run of the offset bench, from its run.log."""
    if not (folder / "run.log").is_file():
        raise MeasureError(f"{folder / 'run.log'} not found")
    result = {}
    for wake in agreement.WAKES:
        result[wake] = characterise.printed(folder, "run", f"{wake}_mv")
        if not np.isfinite(result[wake]):
            raise MeasureError(f"{folder}: {wake}_mv is {result[wake]}")
    return result


def first_samples(folder, count):
    """The run folders of samples 1 to count of one bench and corner, named ..._sample_N."""
    found = {}
    for path in folder.glob("*_sample_*"):
        match = re.fullmatch(r".*_sample_(\d+)", path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    missing = [str(number) for number in range(1, count + 1) if number not in found]
    if missing:
        raise MeasureError(f"{folder}: no run folder of sample {', '.join(missing)}")
    if len({path.name.rsplit("_sample_", 1)[0] for path in found.values()}) != 1:
        raise MeasureError(f"{folder}: samples of more than one corner or temperature")
    return [found[number] for number in range(1, count + 1)]


def only_run(folder):
    """The one run folder of a bench run with no mismatch at one corner."""
    runs = [path for path in folder.iterdir() if path.is_dir()] if folder.is_dir() else []
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} run folders, expected one")
    return runs[0]


def buffer_offsets(samples, nominal):
    """Each buffer's own offsets: a sample's offsets less those of the nominal run, which the model has already."""
    return [agreement.instance_offsets(sample, nominal) for sample in samples]


def line_errors(data, vdd, lines):
    """Error in V of each tap at the end of each line, 10 ns before the next edge, as [line, tap]."""
    t = data["time"]
    positive, negative = frame.levels(vdd)
    ends = (np.arange(lines) + 1) * frame.LINE - frame.EDGE
    if t[-1] < ends[-1] - 1e-12:
        raise MeasureError(f"the record ends at {t[-1]:.6g} s, before the end of line {lines - 1}")
    result = np.empty((lines, BUFFERS))
    for tap in range(BUFFERS):
        targets = np.where(np.arange(lines) % 2 == 0, positive[tap], negative[tap])
        result[:, tap] = np.interp(ends, t, data[f"v(tap{tap})"]) - targets
    return result


def frame_errors(errors, frames):
    """Mean error of each tap over the lines of each set in each frame, as [frame, set, tap], and the
    largest spread of one tap's errors within a frame and set."""
    lines = errors.shape[0]
    if lines % frames or (lines // frames) % 2:
        raise MeasureError(f"{lines} lines do not split into {frames} frames of an even number of lines")
    per_frame = lines // frames
    result = np.empty((frames, len(SETS), BUFFERS))
    spread = 0.0
    for index in range(frames):
        part = errors[index * per_frame:(index + 1) * per_frame]
        for set_index in range(len(SETS)):
            chosen = part[set_index::2]
            result[index, set_index] = chosen.mean(axis=0)
            spread = max(spread, float(np.max(chosen.max(axis=0) - chosen.min(axis=0))))
    return result, spread


def worst_mean(errors):
    """The largest |mean of the frames| over every set and tap, with its set and tap."""
    mean = errors.mean(axis=0)
    set_index, tap = np.unravel_index(int(np.argmax(np.abs(mean))), mean.shape)
    return float(mean[set_index, tap]), SETS[set_index], int(tap)


def run_all(jobs):
    """Run ngspice in each job's folder, SIDE_BY_SIDE at once, and return each run's seconds."""
    waiting, running, seconds = list(jobs), {}, {}
    while waiting or running:
        while waiting and len(running) < SIDE_BY_SIDE:
            key, folder = waiting.pop(0)
            output = open(folder / "bank.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "bank.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            running[key] = (folder, output, process, time.monotonic())
            log(f"ngspice {folder / 'bank.sp'}")
        for key, (folder, output, process, started) in list(running.items()):
            if process.poll() is not None:
                output.close()
                seconds[key] = (process.returncode, time.monotonic() - started)
                del running[key]
        time.sleep(0.2)
    return seconds


def plot(results, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(results)
    figure, axes = plt.subplots(len(corners), 2, figsize=(10, 2.6 * len(corners)), sharex=True, squeeze=False)
    taps = np.arange(BUFFERS)
    for row, corner in enumerate(corners):
        vdd, errors = results[corner]["vdd"], results[corner]["errors"]
        step = vdd / 1024
        for column, name in enumerate(SETS):
            axis = axes[row, column]
            chopped, held = errors["chopped"][:, column] / step, errors["held"][:, column] / step
            axis.bar(taps - 0.2, held.mean(axis=0), 0.4, color="0.75", label="mean, POL held low")
            axis.bar(taps + 0.2, chopped.mean(axis=0), 0.4, color="tab:blue", label="mean, POL inverted")
            axis.plot(taps + 0.2, chopped[0], "v", color="tab:red", markersize=4, label="frame 1, POL low")
            axis.plot(taps + 0.2, chopped[1], "^", color="tab:green", markersize=4, label="frame 2, POL high")
            for level in (-0.5, 0.5):
                axis.axhline(level, color="black", linewidth=0.7, linestyle="--")
            axis.axhline(0, color="black", linewidth=0.5)
            axis.set_title(f"{corner} ({vdd:g} V), {name} set", fontsize=9)
            axis.set_ylabel("error (10-bit steps)", fontsize=8)
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=8)
    for axis in axes[-1]:
        axis.set_xticks(taps)
        axis.set_xlabel("tap", fontsize=8)
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=8, loc="lower center", ncol=4)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=72)
    plt.close(figure)
    log(f"wrote {png} ({png.stat().st_size / 1e3:.1f} kB)")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def record(path, revision, lines, folders, samples, nominal, results, seconds, spread):
    """The bank page of the documentation, from this run's figures."""
    text = ["Bank record", "===========", "",
            "Ten Akerail models drive the ten taps of the gamma string of the frame record, with its",
            f"panel timing and levels, through two whole frames of {lines} lines each. The driver inverts",
            "POL in the power-down at the start of the second frame's first line, so every buffer holds",
            "its level with one sign of its offset in the first frame and the other sign in the second.",
            "The eye sees the mean of the two frames. The same bank is also run with POL held low in both",
            "frames, where the mean keeps the whole offset.", "",
            "Every figure on this page comes from the behavioural model. Its parameters come from the",
            "model bench, which characterises the extracted blocks at each corner in the same run, and",
            "each buffer's own offsets come from one mismatch sample of the offset bench on the",
            "extracted blocks.", "",
            "Buffers and samples", "-------------------", "",
            f"Buffer k takes mismatch sample k + 1 of the offset bench at tt and 125 C (seed k + 1), whose",
            "NMOS pair and PMOS pair each give their offsets at POL low and at POL high from one",
            "instance. The offsets of the same bench with no mismatch are taken off, because the model",
            "carries its own nominal offsets from the characterisation at each corner, and each buffer",
            "gets the rest as its changing and fixed offsets. The positive set uses the NMOS pair and",
            "the negative set the PMOS pair.", ""]
    rows = []
    for tap, (folder, sample) in enumerate(zip(folders, samples)):
        rows.append([str(tap), folder.name] + [f"{sample[wake]:.4f}" for wake in ORDER])
    rows.append(["none", "no mismatch"] + [f"{nominal[wake]:.4f}" for wake in ORDER])
    text += table(["Buffer", "Sample", "NMOS, POL low (mV)", "NMOS, POL high (mV)", "PMOS, POL low (mV)",
                   "PMOS, POL high (mV)"], rows)

    text += ["Results", "-------", "",
             "The error of a tap is its voltage at the end of a line, 10 ns before the next edge, against",
             "its level. Each frame's figure is the mean over the lines of the set, whose errors lie within",
             f"{1e6 * spread:.2g} uV of each other in every run. A 10-bit step is VDD/1024. The aim is at most",
             "half a step for the mean of the two frames with POL inverted. The ngspice time is that of each",
             "run of two frames, on one thread, with two runs at a time.", ""]
    rows = []
    for corner, result in results.items():
        step = result["vdd"] / 1024
        chopped, name, tap = worst_mean(result["errors"]["chopped"])
        held, held_name, held_tap = worst_mean(result["errors"]["held"])
        rows.append([corner, f"{result['vdd']:.1f} V", f"{1e3 * step:.3f} mV",
                     f"{1e3 * chopped:.4f} mV, {abs(chopped) / step:.3f} steps (tap {tap}, {name})",
                     f"{1e3 * held:.4f} mV, {abs(held) / step:.3f} steps (tap {held_tap}, {held_name})",
                     "met" if abs(chopped) <= step / 2 else "missed",
                     f"{seconds[(corner, 'chopped')]:.0f} s, {seconds[(corner, 'held')]:.0f} s"])
    text += table(["Corner", "VDD", "10-bit step", "Worst mean error, POL inverted",
                   "Worst mean error, POL held low", "Aim", "ngspice time, inverted and held"], rows)

    text += [".. image:: bank.png", "   :alt: Each tap's error in 10-bit steps at every corner, both sets", "",
             "The plot gives each tap's error in 10-bit steps: the mean of the two frames with POL",
             "held low (grey), the mean with POL inverted (blue), and the first and second frame with POL",
             "inverted (triangles). The dashed lines lie at half a step.", "",
             "Command and record", "------------------", "",
             f"``make bank`` at revision {revision} wrote this page, ``doc/bank.png`` and ``doc/bank.log``,",
             "which holds the command lines, the figures of the model bench and the offset bench, and every",
             "tap's error in each frame at each corner, failures included.", ""]
    path.write_text("\n".join(text))
    log(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Akerail bank record on the model")
    parser.add_argument("--cards", type=Path, required=True, help="run folders of the model bench, one per corner")
    parser.add_argument("--samples", type=Path, required=True,
                        help="folder of the offset bench's mismatch runs, of which samples 1 to 10 are taken")
    parser.add_argument("--nominal", type=Path, required=True,
                        help="folder of the offset bench's run with no mismatch, at the samples' corner")
    parser.add_argument("--corners", default="tt,ss_hot,ff_hot")
    parser.add_argument("--lines", type=int, default=1080, help="lines a frame")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bank" / "runs")
    parser.add_argument("--plot", type=Path, help="PNG of the errors at every corner")
    parser.add_argument("--record", type=Path, help="page of the documentation to write")
    parser.add_argument("--revision", default="unknown")
    arguments = parser.parse_args()
    if not frame.OSDI.is_file():
        raise MeasureError(f"{frame.OSDI} not found (make model)")

    # Give each buffer one sample's offsets
    folders = first_samples(arguments.samples, BUFFERS)
    nominal = sample_offsets(only_run(arguments.nominal))
    samples = [sample_offsets(folder) for folder in folders]
    offsets = buffer_offsets(samples, nominal)
    log(f"nominal offsets {', '.join(f'{name} {value:.4f} mV' for name, value in nominal.items())}")
    print("Buffer offsets in mV (offset bench, extracted blocks; less the nominal run for the model):")
    print(f"{'tap':>4} {'sample':<28} {'n':>8} {'n_inv':>8} {'p':>8} {'p_inv':>8}"
          f" {'n_fixed':>8} {'n_chop':>8} {'p_fixed':>8} {'p_chop':>8}")
    for tap, (folder, sample, own) in enumerate(zip(folders, samples, offsets)):
        print(f"{tap:>4} {folder.name:<28} " + " ".join(f"{sample[wake]:8.4f}" for wake in ORDER) + " "
              + " ".join(f"{1e3 * own[name]:8.4f}" for name in
                         ("vos_n_fixed", "vos_n_chopped", "vos_p_fixed", "vos_p_chopped")))

    # Write one deck a corner and scheme, two frames each
    jobs, vdds = [], {}
    for corner in arguments.corners.split(","):
        card = arguments.cards / corner / f"akerail_{corner}.model"
        if not card.is_file():
            raise MeasureError(f"{card} not found (the model bench at {corner} wrote no parameters)")
        vdds[corner] = frame.vdd_of(arguments.cards / corner)
        for scheme in SCHEMES:
            folder = arguments.out / corner / scheme
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {frame.OSDI}\n")
            inverted = arguments.lines if scheme == "chopped" else None
            text = frame.deck(card.resolve(), vdds[corner], 2 * arguments.lines, inverted, offsets)
            (folder / "bank.sp").write_text(text.replace("wrdata frame.txt", "wrdata bank.txt"))
            jobs.append(((corner, scheme), folder))
    seconds = run_all(jobs)

    # Measure each run, failures included
    results, failed, widest = {}, False, 0.0
    for (corner, scheme), folder in jobs:
        status, spent = seconds[(corner, scheme)]
        text = (folder / "bank.log").read_text(errors="replace")
        if status != 0 or re.search(r"^\s*error\b|timestep too small|aborted", text, re.IGNORECASE | re.MULTILINE):
            print(f"{corner}, {scheme}: ngspice failed after {spent:.0f} s (exit status {status}), "
                  f"see {folder / 'bank.log'}")
            failed = True
            continue
        try:
            columns = ["time"] + [f"v(tap{tap})" for tap in range(BUFFERS)]
            data = read_wrdata(folder / "bank.txt", columns)
            errors, spread = frame_errors(line_errors(data, vdds[corner], 2 * arguments.lines), 2)
        except MeasureError as problem:
            print(f"{corner}, {scheme}: no figures: {problem}")
            failed = True
            continue
        results.setdefault(corner, {"vdd": vdds[corner], "errors": {}})["errors"][scheme] = errors
        widest = max(widest, spread)
        print(f"{corner}, {SCHEMES[scheme]}: ngspice {spent:.0f} s, the line errors of a tap within a frame "
              f"and set lie within {1e6 * spread:.2g} uV")

    # Report each tap, then the worst mean a corner
    for corner, result in results.items():
        if set(result["errors"]) != set(SCHEMES):
            continue
        vdd = result["vdd"]
        step = vdd / 1024
        print(f"\n{corner}, VDD {vdd:g} V, 10-bit step {1e3 * step:.3f} mV; errors in mV at the end of the lines")
        print(f"{'tap':>4} {'set':<9} {'frame 1':>9} {'frame 2':>9} {'mean':>9} {'held 1':>9} {'held 2':>9} "
              f"{'held mean':>9}")
        chopped, held = result["errors"]["chopped"], result["errors"]["held"]
        for set_index, name in enumerate(SETS):
            for tap in range(BUFFERS):
                values = [chopped[0, set_index, tap], chopped[1, set_index, tap],
                          chopped[:, set_index, tap].mean(), held[0, set_index, tap], held[1, set_index, tap],
                          held[:, set_index, tap].mean()]
                print(f"{tap:>4} {name:<9} " + " ".join(f"{1e3 * value:9.4f}" for value in values))
        for scheme, errors in (("chopped", chopped), ("held", held)):
            value, name, tap = worst_mean(errors)
            print(f"{corner}: worst mean error, {SCHEMES[scheme]}: {1e3 * value:.4f} mV = "
                  f"{abs(value) / step:.3f} steps (tap {tap}, {name} set)")
    complete = {corner: result for corner, result in results.items() if set(result["errors"]) == set(SCHEMES)}
    if arguments.plot and complete:
        plot(complete, arguments.plot)
    if arguments.record and not failed:
        record(arguments.record, arguments.revision, arguments.lines, folders, samples, nominal, complete,
               {key: spent for key, (_, spent) in seconds.items()}, widest)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, characterise.SimulationError) as error:
        log(f"bank: error: {error}")
        sys.exit(1)
