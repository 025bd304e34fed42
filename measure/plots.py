# Datasheet curves of the extracted buffer

import argparse
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from handover import kickback_at
from stability import margin
from waveform import MeasureError, crossings, log, read_wrdata, run, window_mean, window_values

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/akerail_top.toml"
BLOCKS_CONFIG = "signoff/akerail.toml"
DPI = 100
MAX_BYTES = 200_000
CAPTION_WIDTH = 150
CAPTION_LINE = 0.024
LAYOUT_VIEW = "extracted layout of the whole buffer"
BLOCKS_VIEW = "each block extracted and joined with no wiring between them"
LADDER = "load 2 kOhm to mid-supply with 100 pF"
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange", "ff_cold": "tab:green"}

KICK_BEFORE = 0.4e-6
KICK_AFTER = 0.8e-6
KICK_LEVEL = 0.2e-6
SLEW_BEFORE = 0.5e-6
SLEW_AFTER = 4e-6
WAKE_BEFORE = 1e-6
WAKE_AFTER = 5e-6
RESIDUAL_SAMPLES = 50
RESIDUAL_TEMP = 125
RESIDUAL_BYTES = 150_000
PAIRS = {"n": "NMOS", "p": "PMOS"}

# Operating points of the stability bench, in the order of its deck
STABILITY_POINTS = {
    "n1": ("n", "VIN = VDD/2 + 0.15 V"),
    "n2": ("n", "VIN = VDD - 0.2 V"),
    "p1": ("p", "VIN = VDD/2 - 0.15 V"),
    "p2": ("p", "VIN = 0.2 V"),
}


class Specification:
    def __init__(self, path=CONFIG):
        self.path = path
        config = tomllib.loads((ROOT / path).read_text())
        limits = tomllib.loads((ROOT / config["include"]).read_text())
        self.corners = {corner["name"]: corner for corner in limits["corner"]}
        rows = limits.get("spec", []) + config.get("spec", [])
        self.rows = [row for row in rows if not row.get("stretch")]

    def corner(self, name, temp=None):
        if name not in self.corners:
            raise MeasureError(f"{self.path} has no corner {name}")
        corner = self.corners[name]
        models = sorted({corner[key] for key in ("res", "cap", "hbt") if key in corner})
        process = ", ".join([corner["process"], *models])
        return f"{name} ({process}, {corner['vdd']:.1f} V, {corner['temp'] if temp is None else temp:g} C)"

    def corner_list(self, names):
        described = [self.corner(name) for name in names]
        if len(described) == 1:
            return described[0]
        return ", ".join(described[:-1]) + " and " + described[-1]

    def limit(self, figure):
        for row in self.rows:
            if row["figure"] == figure:
                unit = f" {row['unit']}" if "unit" in row else ""
                if "min" in row and "max" in row and row["min"] == -row["max"]:
                    return f"within +/-{row['max']:g}{unit}"
                if "min" in row:
                    return f"at least {row['min']:g}{unit}"
                return f"at most {row['max']:g}{unit}"
        raise MeasureError(f"no row of {self.path} judges {figure}")


def printed(folder, name):
    """A figure that the deck or its post script printed as 'name = number'."""
    for log_name in ("post.log", "run.log"):
        path = folder / log_name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            key, equals, value = line.partition("=")
            if equals and key.strip() == name:
                try:
                    return float(value)
                except ValueError:
                    continue
    raise MeasureError(f"{folder}: no figure {name} in run.log or post.log")


def read_sweep(path):
    """VIN and VOUT of one direction of the DC sweep, which may run downwards."""
    data = read_wrdata(path, ["vin", "vout"], increasing="down" not in Path(path).name)
    return data["vin"], data["vout"]


def finish(axes, xlabel, ylabel, legend=True, **options):
    """Axis labels, a light grid and, unless legend is false, a legend with options."""
    if xlabel:
        axes.set_xlabel(xlabel)
    if ylabel:
        axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    if legend:
        axes.legend(**{"fontsize": 8, **options})


def static_error(runs, specification):
    # Draw both sweeps of every corner
    figure, axes = plt.subplots(figsize=(9, 5.5))
    worst = []
    for corner, folder in runs.items():
        for name, style, direction in (("static_up.txt", "-", "up"), ("static_down.txt", "--", "down")):
            vin, vout = read_sweep(folder / name)
            axes.plot(vin, (vout - vin) * 1e3, style, color=COLORS.get(corner), label=f"{corner}, {direction}")
        worst.append((printed(folder, "error_mv"), corner))
    finish(axes, "VIN (V)", "VOUT - VIN (mV)", ncol=3)

    error, corner = max(worst)
    caption = (f"Static error VOUT - VIN against VIN, swept from 0.2 V to VDD - 0.2 V in 10 mV steps up (solid) "
               f"and down (dashed), at {specification.corner_list(runs)}. Source 10 kOhm, load 2 kOhm to "
               f"mid-supply (DC), {LAYOUT_VIEW}. The largest error is {error:.3g} mV at {corner}, the limit "
               f"{specification.limit('static_error.error_mv')}.")
    return figure, "Static error against input level", caption


def handover(runs, specification):
    (corner, folder), = runs.items()
    names = ["time", "vin", "vout", "sel", "vdd", "src"]
    data = read_wrdata(folder / "handover.txt", names)
    t, vin, sel, vdd, src = (data[name] for name in ("time", "vin", "sel", "vdd", "src"))

    # Find the SEL edges
    edges = crossings(t, sel, vdd / 2)
    if [sense for _, sense in edges] != [1, -1]:
        raise MeasureError(f"{folder}: SEL must rise once and then fall once, it crosses VDD/2 as "
                           f"{[sense for _, sense in edges]}")

    # Draw the ramp and SEL over the whole run
    figure = plt.figure(figsize=(9, 7))
    grid = figure.add_gridspec(2, 2, height_ratios=(1.2, 1))
    ramp = figure.add_subplot(grid[0, :])
    ramp.plot(t * 1e6, src, color="tab:gray", linestyle="--", label="SRC")
    ramp.plot(t * 1e6, vin, color="tab:blue", label="VIN")
    ramp.plot(t * 1e6, sel, color="tab:red", label="SEL")
    for edge, _ in edges:
        ramp.axvline(edge * 1e6, color="black", linestyle=":", linewidth=0.8)
    finish(ramp, "time (us)", "voltage (V)", loc="upper right")

    # Draw the kick on the input pin around each SEL edge, against the bench's own baseline
    kicks, peaks = [], []
    for column, (edge, sense) in enumerate(edges):
        kick = kickback_at(t, vin - src, edge) * 1e3
        level = window_mean(t, vin - src, edge - KICK_BEFORE, edge - KICK_LEVEL)
        times, values = window_values(t, vin - src, edge - KICK_BEFORE, min(edge + KICK_AFTER, t[-1]))
        late = times >= edge - KICK_LEVEL
        peak = np.max(np.abs(values[late] - level)) * 1e3
        peak_time = times[late][np.argmax(np.abs(values[late] - level))] - edge
        kicks.append(kick)
        peaks.append((peak, peak_time))
        axes = figure.add_subplot(grid[1, column])
        axes.plot((times - edge) * 1e9, values * 1e3, color="tab:blue",
                  label=f"VIN - SRC, peak {peak:.2f} mV at {peak_time * 1e9:.0f} ns")
        axes.axhline(level * 1e3, color="tab:gray", linestyle="--", linewidth=0.8)
        axes.axvline(0, color="black", linestyle=":", linewidth=0.8)
        axes.set_title(f"SEL {'rises' if sense > 0 else 'falls'} at {edge * 1e6:.2f} us, "
                       f"VIN {np.interp(edge, t, vin):.3f} V", fontsize=9)
        finish(axes, "time from SEL edge (ns)", "VIN - SRC (mV)")

    peak, peak_time = max(peaks)
    caption = (f"Hand-over between the input pairs at {specification.corner(corner)}. SRC ramps from 0 V to VDD "
               f"in 10 us and back through a 10 kOhm source, {LADDER}, {LAYOUT_VIEW}. The lower plots show "
               f"the comparator's kick on VIN (VIN - SRC) around each SEL edge. It peaks {peak:.2f} mV from the "
               f"level 0.4 us to 0.2 us before the edge, {abs(peak_time) * 1e9:.0f} ns "
               f"{'before' if peak_time < 0 else 'after'} SEL crosses VDD/2, as the hand-over bench prints "
               f"({max(kicks):.2f} mV). The output step at the hand-over is {printed(folder, 'step_mv'):.2f} mV.")
    return figure, "Hand-over ramp, SEL and input kickback", caption


def slew(runs, specification):
    figure, (rising, falling) = plt.subplots(1, 2, figsize=(9, 5.5), sharey=True)
    rates = []
    for number, (corner, folder) in enumerate(runs.items()):
        data = read_wrdata(folder / "slew.txt", ["time", "vsrc", "vout"])
        t, vsrc, vout = data["time"], data["vsrc"], data["vout"]

        # Find the source steps
        edges = crossings(t, vsrc, 0.5 * (np.max(vsrc) + np.min(vsrc)))
        if [sense for _, sense in edges] != [1, -1]:
            raise MeasureError(f"{folder}: the source must step up once and then down once")

        # Draw each edge against the time from its step
        rise, fall = printed(folder, "rise_v_per_us"), printed(folder, "fall_v_per_us")
        rates.append(f"{rise:.2f} V/us rising and {fall:.2f} V/us falling at {corner}")
        for axes, (edge, _), rate in ((rising, edges[0], rise), (falling, edges[1], fall)):
            times, source = window_values(t, vsrc, edge - SLEW_BEFORE, min(edge + SLEW_AFTER, t[-1]))
            _, output = window_values(t, vout, edge - SLEW_BEFORE, min(edge + SLEW_AFTER, t[-1]))
            if number == 0:
                axes.plot((times - edge) * 1e6, source, color="tab:gray", linestyle="--", label="SRC")
            axes.plot((times - edge) * 1e6, output, color=COLORS.get(corner),
                      label=f"VOUT {corner}, {rate:.2f} V/us")
    for axes, title, ylabel in ((rising, "0.5 V to 2.8 V", "voltage (V)"), (falling, "2.8 V to 0.5 V", None)):
        axes.set_title(title, fontsize=9)
        finish(axes, "time from source step (us)", ylabel, loc="center right")

    caption = (f"Output response to a source step from 0.5 V to 2.8 V and back at "
               f"{specification.corner_list(runs)}. Source 10 kOhm, {LADDER}, {LAYOUT_VIEW}. The slew rate "
               f"from 20 % to 80 % is {', '.join(rates)}, the limit "
               f"{specification.limit('slew.rise_v_per_us')}.")
    return figure, "Slew step", caption


def stability(runs, specification):
    figure, grid = plt.subplots(2, 2, figsize=(9, 7), sharex=True)
    columns = {"n": 0, "p": 1}
    margins = []
    # Draw every operating point under its pair
    for corner, folder in runs.items():
        for point, (pair, level) in STABILITY_POINTS.items():
            path = folder / f"stab_{point}.txt"
            data = read_wrdata(path, ["frequency", "re", "im"])
            gain = data["re"] + 1j * data["im"]
            phase_margin, _ = margin(path, pair)
            margins.append((phase_margin, corner, pair))
            style = "-" if point.endswith("1") else "--"
            gain_axes, phase_axes = grid[0, columns[pair]], grid[1, columns[pair]]
            gain_axes.semilogx(data["frequency"], 20 * np.log10(np.abs(gain)), style, color=COLORS.get(corner),
                               label=f"{corner}, {level}, PM {phase_margin:.1f} deg")
            phase_axes.semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(gain))), style,
                                color=COLORS.get(corner))

    # Mark unity gain and -180 deg
    for pair, column in columns.items():
        name = "NMOS" if pair == "n" else "PMOS"
        grid[0, column].set_title(f"{name} pair selected", fontsize=9)
        grid[0, column].axhline(0, color="black", linewidth=0.8)
        grid[1, column].axhline(-180, color="black", linewidth=0.8)
        finish(grid[0, column], None, "loop gain (dB)", fontsize=7, loc="lower left")
        finish(grid[1, column], "frequency (Hz)", "loop phase (deg)", legend=False)

    phase_margin, corner, pair = min(margins)
    caption = (f"Loop gain -v(VOUT)/v(VFB), broken at VFB by a series source, with each input pair selected at two "
               f"input levels (solid nearer mid-supply), at {specification.corner_list(runs)}. VIN from an ideal "
               f"source, {LADDER}, {LAYOUT_VIEW}. The smallest phase margin is {phase_margin:.1f} deg "
               f"({'NMOS' if pair == 'n' else 'PMOS'} pair, {corner}), the limit "
               f"{specification.limit(f'stability.pm_{pair}_deg')}.")
    return figure, "Loop gain and phase", caption


def wake(runs, specification):
    figure, (control, output) = plt.subplots(2, 1, figsize=(9, 6.5), sharex=True, height_ratios=(1, 2))
    times = []
    for number, (corner, folder) in enumerate(runs.items()):
        names = ["time", "pd", "vin", "vout"]
        data = read_wrdata(folder / "wake.txt", names)
        t, pd, vin, vout = (data[name] for name in names)

        # Find the PD release
        releases = [instant for instant, sense in crossings(t, pd, 0.5 * np.max(pd)) if sense < 0]
        if len(releases) != 1:
            raise MeasureError(f"{folder}: PD must fall exactly once, it falls {len(releases)} times")
        release = releases[0]

        # Draw PD and VOUT against the time from the release
        wake_time = printed(folder, "wake_us")
        times.append(f"{wake_time:.2f} us at {corner}")
        window = (t >= release - WAKE_BEFORE) & (t <= release + WAKE_AFTER)
        shown = (t[window] - release) * 1e6
        color = COLORS.get(corner)
        control.plot(shown, pd[window], color=color, label=f"PD {corner}")
        if number == 0:
            output.plot(shown, vin[window], color="tab:gray", linestyle="--", label=f"VIN {corner}")
        output.plot(shown, vout[window], color=color, label=f"VOUT {corner}, wake {wake_time:.2f} us")
    finish(control, None, "PD (V)", loc="center right")
    finish(output, "time from PD release (us)", "VOUT (V)", loc="center right")

    caption = (f"Wake from power-down at {specification.corner_list(runs)}. PD is released through 1 kOhm with VIN "
               f"at 2.8 V from a 10 kOhm source, {LADDER}, {LAYOUT_VIEW}. VOUT is within 5 mV of its final level "
               f"{' and '.join(times)} after the release, the limit {specification.limit('wake.wake_us')}.")
    return figure, "Wake from power-down", caption


def statistics(values):
    """Mean, 3 sigma of the samples and the largest magnitude."""
    return np.mean(values), 3 * np.std(values, ddof=1), np.max(np.abs(values))


def residual(runs, specification):
    figure, panels = plt.subplots(1, 2, figsize=(9, 5.5))
    summaries = []
    for axes, (pair, name) in zip(panels, PAIRS.items()):
        offset = np.array([printed(folder, f"offset_{pair}_mv") for folder in runs.values()])
        inverted = np.array([printed(folder, f"offset_{pair}_inv_mv") for folder in runs.values()])
        remainder = np.array([printed(folder, f"residual_{pair}_mv") for folder in runs.values()])

        # Check that each residual is the mean of its part's two offsets
        # The bench prints six significant digits, so the two can differ by a few nV.
        worst_sample = np.argmax(np.abs(remainder - (offset + inverted) / 2))
        if abs(remainder[worst_sample] - (offset[worst_sample] + inverted[worst_sample]) / 2) > 1e-4:
            raise MeasureError(f"{list(runs.values())[worst_sample]}: residual_{pair}_mv is not the mean of "
                               f"offset_{pair}_mv and offset_{pair}_inv_mv")

        # Draw each part at both polarities' offsets
        offset_mean, offset_spread, offset_worst = statistics(offset)
        inverted_mean, inverted_spread, inverted_worst = statistics(inverted)
        residual_mean, residual_spread, residual_worst = statistics(remainder)
        axes.scatter(offset, remainder, s=18, color="tab:blue",
                     label=f"POL low, offset {offset_mean:+.3f} mV +/- {offset_spread:.3f} mV (3 sigma)")
        axes.scatter(inverted, remainder, s=18, facecolors="none", edgecolors="tab:red",
                     label=f"POL high, offset {inverted_mean:+.3f} mV +/- {inverted_spread:.3f} mV")
        axes.axhline(residual_mean, color="black", linewidth=0.8,
                     label=f"residual {residual_mean:+.4f} mV +/- {residual_spread:.4f} mV")
        for bound in (residual_mean - residual_spread, residual_mean + residual_spread):
            axes.axhline(bound, color="black", linestyle="--", linewidth=0.8)
        axes.set_title(f"{name} pair selected, {len(remainder)} samples", fontsize=9)
        finish(axes, "offset at one polarity (mV)", "residual, mean of both polarities (mV)", loc="upper center")
        low, high = axes.get_ylim()
        axes.set_ylim(low, high + 0.35 * (high - low))

        log(f"{name} pair: offset at POL low mean {offset_mean:.4f} mV, 3 sigma {offset_spread:.4f} mV, "
            f"worst |offset| {offset_worst:.4f} mV; at POL high mean {inverted_mean:.4f} mV, 3 sigma "
            f"{inverted_spread:.4f} mV, worst |offset| {inverted_worst:.4f} mV; residual mean "
            f"{residual_mean:.4f} mV, 3 sigma {residual_spread:.4f} mV, worst |residual| {residual_worst:.4f} mV")
        summaries.append(f"With the {name} pair the offset at POL low has a mean of {offset_mean:.3f} mV, a 3 sigma "
                         f"of {offset_spread:.2f} mV and a largest magnitude of {offset_worst:.2f} mV, and the "
                         f"residual a mean of {residual_mean:.3f} mV, a 3 sigma of {residual_spread:.3f} mV and a "
                         f"largest magnitude of {residual_worst:.3f} mV.")

    caption = (f"Residual offset, the mean of one part's offsets at POL low and POL high, against the untrimmed "
               f"offset at each polarity, for {len(runs)} mismatch samples at "
               f"{specification.corner('tt', RESIDUAL_TEMP)}, {BLOCKS_VIEW}. VIN at VDD/2 + 0.4 V for the NMOS "
               f"pair and VDD/2 - 0.4 V for the PMOS pair through 10 kOhm, no load. The solid line is the mean "
               f"residual and the dashed lines its 3 sigma. {' '.join(summaries)} The limit on mean and 3 sigma is "
               f"{specification.limit('offset.offset_n_mv')} for the offset and "
               f"{specification.limit('offset.residual_n_mv')} for the residual.")
    return figure, "Residual offset against untrimmed offset", caption


class Curve(NamedTuple):
    name: str
    corners: list
    draw: object
    bench: str = ""
    config: str = CONFIG
    options: tuple = ()
    samples: int = 0
    max_bytes: int = MAX_BYTES

    def runs(self, out):
        """Run folders of the bench, one for each corner or, with mismatch, one for each sample."""
        folder = out / "spec" / (self.bench or self.name)
        if not self.samples:
            return {corner: folder / corner for corner in self.corners}
        runs = {}
        for corner in self.corners:
            found = sorted(folder.glob(f"{corner}_*sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
            if len(found) != self.samples:
                raise MeasureError(f"{folder}: {len(found)} sample folders at {corner}, expected {self.samples}")
            runs.update((path.name, path) for path in found)
        return runs


CURVES = [
    Curve("static_error", ["tt", "ss_hot", "ff_hot"], static_error),
    Curve("handover", ["tt"], handover),
    Curve("slew", ["tt", "ss_hot"], slew),
    Curve("stability", ["tt", "ff_cold"], stability),
    Curve("wake", ["ss_hot", "tt"], wake),
    Curve("residual", ["tt"], residual, bench="offset", config=BLOCKS_CONFIG,
          options=("--samples", str(RESIDUAL_SAMPLES), "--at", f"temp={RESIDUAL_TEMP}"),
          samples=RESIDUAL_SAMPLES, max_bytes=RESIDUAL_BYTES),
]


def simulate(curve, out, jobs):
    bench = curve.bench or curve.name
    command = ["signoff", "sim", curve.config, bench, "--corner", ",".join(curve.corners), *curve.options,
               "--out", str(out), "-j", str(jobs)]
    log(f"$ {' '.join(command)}")
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, stdout=sys.stderr)
    log(f"{curve.name}: signoff sim took {time.monotonic() - start:.0f} s, exit status {result.returncode}")
    if result.returncode != 0:
        raise MeasureError(f"signoff sim of {bench} at {','.join(curve.corners)} exited with status "
                           f"{result.returncode}")


def save(figure, title, caption, path, max_bytes):
    lines = textwrap.wrap(caption, CAPTION_WIDTH)
    figure.suptitle(title)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=8, va="bottom")
    figure.tight_layout(rect=(0, 0.02 + CAPTION_LINE * len(lines), 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size >= max_bytes:
        raise MeasureError(f"{path}: {size} bytes, over the {max_bytes} bytes allowed")
    return size


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves of the extracted buffer")
    parser.add_argument("--out", default="build/plots", help="folder for the signoff sim runs (default build/plots)")
    parser.add_argument("--plots", default="doc/plots", help="folder for the PNG files (default doc/plots)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for signoff sim (default 2)")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in --out, simulating nothing")
    parser.add_argument("curves", nargs="*", help="curves to draw (default all)")
    arguments = parser.parse_args()
    known = [curve.name for curve in CURVES]
    unknown = [name for name in arguments.curves if name not in known]
    if unknown:
        parser.error(f"unknown curve {', '.join(unknown)}; choose from {', '.join(known)}")

    # Draw each curve from its own fresh run
    plots = ROOT / arguments.plots
    plots.mkdir(parents=True, exist_ok=True)
    failures = []
    for curve in CURVES:
        if arguments.curves and curve.name not in arguments.curves:
            continue
        out = ROOT / arguments.out / curve.name
        path = plots / f"{curve.name}.png"
        log(f"{curve.name}: {', '.join(curve.corners)}")
        try:
            # Drop the old picture so that a failed curve leaves none behind
            path.unlink(missing_ok=True)
            if not arguments.reuse:
                simulate(curve, out, arguments.jobs)
            runs = curve.runs(out)
            missing = [str(folder) for folder in runs.values() if not folder.is_dir()]
            if missing:
                raise MeasureError(f"no run folder {', '.join(missing)}")
            figure, title, caption = curve.draw(runs, Specification(curve.config))
            size = save(figure, title, caption, path, curve.max_bytes)
        except MeasureError as error:
            log(f"{curve.name}: error: {error}")
            plt.close("all")
            failures.append(curve.name)
            continue
        print(f"{path.relative_to(ROOT)}: {size / 1000:.1f} kB", flush=True)
        print(f"caption: {caption}", flush=True)

    if failures:
        raise MeasureError(f"{len(failures)} curve(s) failed: {', '.join(failures)}")


if __name__ == "__main__":
    run(main)
