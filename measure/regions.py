# Saturation margins of the current sources and cascodes

import argparse

import numpy as np

from waveform import MeasureError, figure, input_file, log, run

COLUMNS = ["point", "vin", "sel", "device", "type", "vds", "vdss", "ids"]
POINTS = ["low", "mid_low", "mid_high", "high"]
REQUIRED_MV = 50.0
SHOWN_MV = 150.0

# A pair's tail leaves saturation once the input passes the pair's range, which is the
# hand-over's purpose, so it is judged only where its pair can be selected.
OUT_OF_RANGE = {("xstage_n.xtail", "low"), ("xstage_p.xtail", "high")}


def read_regions(path):
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != COLUMNS:
        raise MeasureError(f"{path}: header must be '{' '.join(COLUMNS)}'")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(COLUMNS)}")
        point, _, _, device, kind = fields[:5]
        try:
            vin, sel, vds, vdss, ids = (float(fields[index]) for index in (1, 2, 5, 6, 7))
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {' '.join(fields)[:60]!r}") from None
        if not np.all(np.isfinite([vin, sel, vds, vdss, ids])):
            raise MeasureError(f"{path}: line {number} contains NaN or infinity")
        if point not in POINTS:
            raise MeasureError(f"{path}: line {number} names unknown point {point!r}")
        rows.append({"point": point, "vin": vin, "device": device, "type": kind,
                     "margin_mv": (vds - vdss) * 1e3, "vdss": vdss, "ids": ids})

    # Check that every point was solved
    missing = [point for point in POINTS if not any(row["point"] == point for row in rows)]
    if missing:
        raise MeasureError(f"{path}: no devices at point {', '.join(missing)}")
    log(f"read {len(rows)} device rows from {path}")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Saturation margins of the current sources and cascodes")
    parser.add_argument("path", nargs="?", help="regions.txt or run folder (default: $SIGNOFF_DIR/regions.txt)")
    arguments = parser.parse_args()

    rows = read_regions(input_file(arguments.path, "regions.txt"))
    judged = [row for row in rows if (row["device"], row["point"]) not in OUT_OF_RANGE]

    # List the tight devices, worst first
    judged.sort(key=lambda row: row["margin_mv"])
    for row in judged:
        if row["margin_mv"] < SHOWN_MV:
            log(f"{row['point']:9s} vin {row['vin']:.3f} V  {row['device']:22s} {row['type']}  "
                f"vds - vdsat {row['margin_mv']:7.1f} mV  (vdsat {row['vdss'] * 1e3:.0f} mV, "
                f"{row['ids'] * 1e6:.2f} uA)")

    worst = judged[0]
    log(f"worst: {worst['device']} at {worst['point']}, {worst['margin_mv']:.1f} mV")
    figure("margin_min_mv", worst["margin_mv"])
    figure("below_50mv", sum(1 for row in judged if row["margin_mv"] < REQUIRED_MV))


if __name__ == "__main__":
    run(main)
