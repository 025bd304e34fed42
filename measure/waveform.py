# Shared wrdata reader and helpers

import os
import sys
from pathlib import Path

import numpy as np

MIN_ROWS = 10


class MeasureError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    if isinstance(value, (int, np.integer)):
        text = str(int(value))
    else:
        text = f"{float(value):.6g}"
    print(f"{name} = {text}", flush=True)


def run(main):
    script = Path(sys.argv[0]).stem
    try:
        main()
    except MeasureError as error:
        log(f"{script}: error: {error}")
        sys.exit(1)


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def input_file(argument, default_name):
    if argument is None:
        return run_folder() / default_name
    path = Path(argument)
    if path.is_dir():
        return path / default_name
    return path


def read_wrdata(path, columns, increasing=True):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # Parse header
    header = [name.lower() for name in lines[0].split()]
    try:
        [float(name) for name in header]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line of column names (set wr_vecnames in the deck)")

    # Locate columns
    # A complex vector is written as two columns under one name, so the first one (the real part) is taken.
    wanted = [name.lower() for name in columns]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} (header has {' '.join(header)})")
    positions = {name: header.index(name) for name in wanted}

    # Parse rows
    table = np.empty((len(lines) - 1, len(header)))
    for row, line in enumerate(lines[1:]):
        fields = line.split()
        number = row + 2
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            table[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
        if not np.all(np.isfinite(table[row])):
            raise MeasureError(f"{path}: line {number} contains NaN or infinity")
    if len(table) < MIN_ROWS:
        raise MeasureError(f"{path}: only {len(table)} data rows, at least {MIN_ROWS} needed")

    # Check the scale column
    # A DC sweep downwards writes a falling scale, which the caller asks for.
    scale = table[:, 0] if increasing else -table[:, 0]
    if np.any(np.diff(scale) < 0):
        step = int(np.argmax(np.diff(scale) < 0)) + 3
        turn = "decreases" if increasing else "increases"
        raise MeasureError(f"{path}: {header[0]} {turn} at line {step}")
    if scale[-1] <= scale[0]:
        raise MeasureError(f"{path}: {header[0]} does not advance")

    log(f"read {len(table)} rows from {path}")
    return {name: table[:, position] for name, position in positions.items()}


def crossings(t, x, level):
    """Times and directions (+1 up, -1 down) at which x passes level (scalar or per sample)."""
    difference = x - level
    high = difference > 0
    indices = np.nonzero(high[1:] != high[:-1])[0]
    result = []
    for i in indices:
        before, after = difference[i], difference[i + 1]
        fraction = before / (before - after)
        time = t[i] + fraction * (t[i + 1] - t[i])
        result.append((time, 1 if high[i + 1] else -1))
    return result


def window_mean(t, x, start, stop):
    """Time-weighted mean of the piecewise-linear waveform over [start, stop]."""
    tolerance = 1e-15
    if start < t[0] - tolerance or stop > t[-1] + tolerance or stop <= start:
        raise MeasureError(
            f"averaging window {start * 1e6:.3f} us to {stop * 1e6:.3f} us lies outside the data "
            f"({t[0] * 1e6:.3f} us to {t[-1] * 1e6:.3f} us)"
        )
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (stop - start)


def window_values(t, x, start, stop):
    """Samples inside [start, stop] with the interpolated end points added."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return times, values


def settling_time(t, x, start, stop, final, band):
    """Time over [start, stop] after which x stays within band of final, or None if x is outside at stop."""
    inside = (t > start) & (t <= stop)
    times = np.concatenate(([start], t[inside]))
    deviation = np.concatenate(([np.interp(start, t, x)], x[inside])) - final
    if times[-1] < stop:
        times = np.append(times, stop)
        deviation = np.append(deviation, np.interp(stop, t, x) - final)

    # Interpolate the last exit from the band
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last == len(times) - 1:
        return None
    boundary = band if deviation[last] > 0 else -band
    fraction = (deviation[last] - boundary) / (deviation[last] - deviation[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last])
