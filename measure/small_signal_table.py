# Small-signal table and curves

import argparse
import os
import subprocess
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waveform import MeasureError, log, read_wrdata, run

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/akerail.limits.toml"
BENCH = "small_signal"
PLOT_CORNER = "tt"
DPI = 100
WIDTH = 90
MAX_BYTES = 200_000

VIEWS = {
    "top": ("Whole buffer", "signoff/akerail_top.toml", "the extracted layout of the whole buffer"),
    "blocks": ("Joined blocks", "signoff/akerail.toml", "each block extracted and joined with no wiring between them"),
}
POINTS = {
    "n0": "NMOS pair, POL low",
    "n1": "NMOS pair, POL high",
    "p0": "PMOS pair, POL low",
    "p1": "PMOS pair, POL high",
}
COLORS = {"n": "tab:blue", "p": "tab:red"}

# Figures of one point, with their headings in the table
FIGURES = [
    ("psrr_{}_100_db", "PSRR at 100 Hz (dB)"),
    ("psrr_{}_10k_db", "PSRR at 10 kHz (dB)"),
    ("psrr_{}_130k_db", "PSRR at 130 kHz (dB)"),
    ("psrr_{}_259k_db", "PSRR at 259 kHz (dB)"),
    ("psrr_{}_1meg_db", "PSRR at 1 MHz (dB)"),
    ("zout_{}_1k_ohm", "Output impedance at 1 kHz (Ohm)"),
    ("zout_{}_1meg_ohm", "Output impedance at 1 MHz (Ohm)"),
    ("noise_in_{}_1k_nv", "Input noise at 1 kHz (nV/rtHz)"),
    ("noise_in_{}_100k_nv", "Input noise at 100 kHz (nV/rtHz)"),
    ("noise_out_{}_uv", "Output noise, 1 Hz to 10 MHz (uV rms)"),
]


def corners():
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    return [corner["name"] for corner in limits["corner"]]


def printed(path):
    """Every 'name = number' line of a run log, the last value of each name."""
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        key, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            found[key.strip()] = float(value)
        except ValueError:
            continue
    return found


def read_view(out, names):
    """{corner: {figure: value}} of one view's runs."""
    table = {}
    for corner in names:
        folder = out / "spec" / BENCH / corner
        figures = printed(folder / "run.log")
        wanted = [name.format(point) for point in POINTS for name, _ in FIGURES] + ["noise_mv"]
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise MeasureError(f"{folder}: no figure {', '.join(missing[:4])}"
                               f"{' and more' if len(missing) > 4 else ''} in run.log")
        table[corner] = figures
        log(f"{out.name} {corner}: noise_mv = {figures['noise_mv']:.4g}")
    return table


def wrap(text):
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False)


def number(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


def simple_table(header, rows):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def view_section(view, table, names):
    title, config, description = VIEWS[view]
    source = f"These figures were simulated by ``{config}`` on {description}."
    lines = [title, "-" * len(title), "", *wrap(source), ""]
    rows = []
    for name, heading in FIGURES:
        for point, label in POINTS.items():
            rows.append([heading, label, *(number(table[corner][name.format(point)]) for corner in names)])
    rows.append(["Worst output noise (mV rms)", "all four", *(f"{table[corner]['noise_mv']:.4f}" for corner in names)])
    return lines + simple_table(["Figure", "Point", *names], rows) + [""]


def write_table(path, tables, names, revision, corner_text, picture):
    lines = [
        "Small-signal characteristics",
        "============================",
        "",
        "The small-signal testbench (``benches/small_signal.sp``) closes the buffer's loop at VFB",
        "and drives VIN from an ideal source through 10 kOhm. The output carries 2 kOhm to",
        "mid-supply with 100 pF. Each pair is selected by its own input level, VIN = VDD/2 + 0.4 V",
        "for the NMOS pair and VDD/2 - 0.4 V for the PMOS pair, and each is run at POL low and at",
        "POL high.",
        "",
        "The supply rejection is 20 log10(1/|VOUT|) with 1 V of ripple on VDD, which the POL pin",
        "and the polarity latch follow where they are high. The output impedance is |VOUT| for 1 A",
        "injected into VOUT, so it includes the load in parallel. The noise densities are referred",
        "to the input source and include the 10 kOhm source resistor, which alone gives",
        "12.9 nV/rtHz at 27 C. The output noise is integrated from 1 Hz to 10 MHz.",
        "",
        "Note that the noise analysis sees the awake, settled buffer and not its power-down at",
        "every line, so every noise figure is an estimate for the awake buffer. The worst output",
        "noise is judged by the row ``output_noise`` of both sign-off configurations.",
        "",
        *wrap(f"The tables were simulated at revision {revision}, at the corners {corner_text} of ``{LIMITS}``. "
              "You can run them again with ``make small-signal``."),
        "",
    ]
    for view, table in tables.items():
        lines += view_section(view, table, names)
    lines += [
        "Curves",
        "------",
        "",
        f".. figure:: {picture}",
        "",
        f"   Supply rejection and output noise density of the whole buffer at {PLOT_CORNER}, with",
        "   POL high dashed. The curves of the joined blocks lie on these.",
        "",
    ]
    path.write_text("\n".join(lines).rstrip() + "\n")
    log(f"wrote {path}")


def draw(path, out):
    figure, (psrr_axes, noise_axes) = plt.subplots(1, 2, figsize=(11, 4.5))
    folder = out / "spec" / BENCH / PLOT_CORNER
    for point, label in POINTS.items():
        style = "--" if point.endswith("1") else "-"
        psrr = read_wrdata(folder / f"small_psrr_{point}.txt", ["frequency", "psrr"])
        noise = read_wrdata(folder / f"small_noise_{point}.txt", ["frequency", "density"])
        psrr_axes.semilogx(psrr["frequency"], psrr["psrr"], style, color=COLORS[point[0]], label=label)
        noise_axes.loglog(noise["frequency"], noise["density"] * 1e9, style, color=COLORS[point[0]], label=label)
    psrr_axes.set_xlabel("Frequency (Hz)")
    psrr_axes.set_ylabel("PSRR from VDD (dB)")
    noise_axes.set_xlabel("Frequency (Hz)")
    noise_axes.set_ylabel("Output noise density (nV/rtHz)")
    for axes in (psrr_axes, noise_axes):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle(f"Akerail supply rejection and output noise at {PLOT_CORNER}, whole buffer, 2 kOhm with 100 pF")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise MeasureError(f"{path}: {size} bytes, over the {MAX_BYTES} bytes allowed")
    log(f"wrote {path}, {size / 1000:.1f} kB")


def revision_of(argument):
    if argument:
        return argument
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Table and curves of the small-signal bench")
    parser.add_argument("--blocks", default="build/small_signal/blocks", help="signoff sim folder of the blocks view")
    parser.add_argument("--top", default="build/small_signal/top", help="signoff sim folder of the whole buffer")
    parser.add_argument("--corners", help="corners with commas between them (default: every corner of the specification)")
    parser.add_argument("--revision", help="revision of the runs (default: git describe of the tree)")
    parser.add_argument("--table", default="doc/small_signal.rst", help="RST file to write")
    parser.add_argument("--plot", default="doc/small_signal.png", help="PNG file to write")
    arguments = parser.parse_args()

    # Read every corner of both views
    names = arguments.corners.split(",") if arguments.corners else corners()
    outs = {"top": ROOT / arguments.top, "blocks": ROOT / arguments.blocks}
    tables = {view: read_view(out, names) for view, out in outs.items()}

    # Write the table and draw the curves
    corner_text = " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)
    picture = os.path.relpath(ROOT / arguments.plot, (ROOT / arguments.table).parent)
    write_table(ROOT / arguments.table, tables, names, revision_of(arguments.revision), corner_text, picture)
    draw(ROOT / arguments.plot, outs["top"])


if __name__ == "__main__":
    run(main)
