# Writes the synthetic wrdata case files for the measurement tests into tests/cases/

import sys
from pathlib import Path

import numpy as np

VDD = 3.3
NS = 1e-9


def write_wrdata(path, columns, digits=8):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .{digits}e} " for value in row) for row in table]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path} ({len(table)} rows)")


def time_grid(*segments):
    """Union of (start, stop, step) segments in whole nanoseconds, returned in seconds."""
    points = set()
    for start, stop, step in segments:
        points.update(range(start, stop + 1, step))
    return np.array(sorted(points), dtype=float) * NS


def piecewise(t, corners):
    times = np.array([corner[0] for corner in corners], dtype=float) * NS
    values = np.array([corner[1] for corner in corners], dtype=float)
    return np.interp(t, times, values)


def bump(t, start, width, amplitude):
    """Glitch that rises from zero and peaks at amplitude, width after start."""
    x = np.clip((t - start) / width, 0, None)
    return amplitude * x * np.exp(1 - x)


def drop_column(columns, name):
    return {key: value for key, value in columns.items() if key != name}


def garble(path, line_number, text):
    lines = path.read_text().splitlines()
    lines[line_number] = text
    path.write_text("\n".join(lines) + "\n")
    print(f"garbled line {line_number + 1} of {path}")


def garble_field(path, name, time, text):
    """Replace one column's value on the first line at or after the given time."""
    lines = path.read_text().splitlines()
    column = lines[0].split().index(name)
    for number, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if float(fields[0]) >= time:
            fields[column] = text
            lines[number] = " ".join(fields)
            break
    path.write_text("\n".join(lines) + "\n")
    print(f"garbled {name} on line {number + 1} of {path}")


# Hand-over

HANDOVER_RISE = 6600
HANDOVER_FALL = 17000


def handover_columns(rise_step, fall_step, sel_glitch=False, switching=True, kicks=(1e-3, -1.5e-3), kick_lead=0,
                     power_up=False):
    crossings = [HANDOVER_RISE, HANDOVER_FALL]
    segments = [(0, 22500, 200)]
    for crossing in crossings:
        segments += [(crossing - 700, crossing + 2100, 20), (crossing - 150, crossing + 250, 2)]
    segments += [(10595, 10645, 5)]
    t = time_grid(*segments)

    vin = piecewise(t, [(0, 0), (2000, 0), (12000, VDD), (22000, 0), (22500, 0)])
    if switching:
        corners = [(0, 0), (HANDOVER_RISE - 5, 0), (HANDOVER_RISE + 5, VDD)]
        if power_up:
            corners[1:1] = [(300, 0), (310, VDD), (600, VDD), (610, 0)]
        if sel_glitch:
            corners += [(10595, VDD), (10605, 0), (10635, 0), (10645, VDD)]
        corners += [(HANDOVER_FALL - 5, VDD), (HANDOVER_FALL + 5, 0), (22500, 0)]
        sel = piecewise(t, corners)
    else:
        sel = np.zeros_like(t)

    # Gain error ramp, then a lasting offset change and a decaying glitch at each SEL edge
    error = -0.03 * vin + 2e-3
    for crossing, (offset, glitch) in zip(crossings, (rise_step, fall_step)):
        start = crossing * NS
        error += np.where(t >= start, offset, 0.0) + bump(t, start, 200 * NS, glitch)

    # Pin lags the source by 0.5 mV on each ramp, then a 10 ns kick at or before each SEL edge
    pin_drop = piecewise(t, [(0, 0), (2000, 0), (2010, -0.5e-3), (12000, -0.5e-3), (12010, 0.5e-3),
                             (22000, 0.5e-3), (22010, 0), (22500, 0)])
    for crossing, kick in zip(crossings, kicks):
        pin_drop += bump(t, (crossing - kick_lead) * NS, 10 * NS, kick)
    return {"time": t, "vin": vin, "vout": vin + error, "sel": sel, "vdd": np.full_like(t, VDD),
            "src": vin - pin_drop}


def make_handover(folder):
    write_wrdata(folder / "handover_worst_first.txt", handover_columns((6e-3, 20e-3), (-3e-3, -9e-3)))
    write_wrdata(folder / "handover_worst_last.txt", handover_columns((3e-3, 8e-3), (-7e-3, -17e-3)))
    write_wrdata(folder / "handover_sel_glitch.txt", handover_columns((6e-3, 20e-3), (-3e-3, -9e-3), sel_glitch=True))
    write_wrdata(folder / "handover_no_switch.txt", handover_columns((0, 0), (0, 0), switching=False))
    write_wrdata(folder / "handover_power_up.txt", handover_columns((6e-3, 20e-3), (-3e-3, -9e-3), power_up=True))
    columns = handover_columns((6e-3, 20e-3), (-3e-3, -9e-3))
    write_wrdata(folder / "handover_missing_column.txt", drop_column(columns, "sel"))
    write_wrdata(folder / "handover_garbled.txt", columns)
    garble(folder / "handover_garbled.txt", 150, "Warning: singular matrix:  check node xdut.a")

    # Kickback on the input pin, worst edge first and last
    write_wrdata(folder / "handover_kick_worst_first.txt", handover_columns((6e-3, 20e-3), (-3e-3, -9e-3), kicks=(4.4e-3, -1.4e-3)))
    write_wrdata(folder / "handover_kick_worst_last.txt", handover_columns((6e-3, 20e-3), (-3e-3, -9e-3), kicks=(1.4e-3, -3.0e-3)))
    write_wrdata(folder / "handover_kick_early.txt",
                 handover_columns((6e-3, 20e-3), (-3e-3, -9e-3), kicks=(0.8e-3, -2.8e-3), kick_lead=50))
    write_wrdata(folder / "handover_kick_missing_column.txt", drop_column(columns, "src"))
    write_wrdata(folder / "handover_kick_garbled.txt", columns)
    garble_field(folder / "handover_kick_garbled.txt", "src", 6.6e-6, "-")


# Slew

def slew_columns(rise_rate, fall_rate, moving=True):
    t = time_grid((0, 6000, 10))
    vsrc = piecewise(t, [(0, 0.5), (1000, 0.5), (1010, 2.8), (3500, 2.8), (3510, 0.5), (6000, 0.5)])
    low, high = 0.503, 2.795
    rise_end = 1040 + (high - low) / rise_rate * 1e3
    fall_end = 3540 + (high - low) / fall_rate * 1e3
    if moving:
        vout = piecewise(t, [(0, low), (1040, low), (rise_end, high), (3540, high), (fall_end, low), (6000, low)])
    else:
        vout = np.full_like(t, low)
    return {"time": t, "vsrc": vsrc, "vout": vout}


def make_slew(folder):
    write_wrdata(folder / "slew_known.txt", slew_columns(2.0, 1.3))
    write_wrdata(folder / "slew_stuck.txt", slew_columns(2.0, 1.3, moving=False))
    columns = slew_columns(2.0, 1.3)
    write_wrdata(folder / "slew_missing_column.txt", drop_column(columns, "vout"))
    write_wrdata(folder / "slew_garbled.txt", columns)
    garble(folder / "slew_garbled.txt", 300, " 2.99000000e-06  nan  1.27800000e+00 ")


# Wake-up

WAKE_RELEASE = 1000


def wake_columns(awake=True, late_bump=False, stop=13000):
    t = time_grid((0, stop, 200), (WAKE_RELEASE, 5000, 20), (WAKE_RELEASE - 5, WAKE_RELEASE + 5, 5))
    pd = piecewise(t, [(0, VDD), (WAKE_RELEASE - 5, VDD), (WAKE_RELEASE + 5, 0), (stop, 0)])
    vin = np.full_like(t, 2.8)
    vout = np.full_like(t, VDD / 2)
    if awake:
        # Output leaves mid-supply 0.3 us after release and settles with 0.25 us
        start = (WAKE_RELEASE + 300) * NS
        settled = 2.802 - (2.802 - VDD / 2) * np.exp(-np.clip(t - start, 0, None) / 250e-9)
        vout = np.where(t >= start, settled, vout)
    if late_bump:
        vout = vout + piecewise(t, [(0, 0), (4000, 0), (4100, 10e-3), (4600, 0), (stop, 0)])
    return {"time": t, "pd": pd, "vin": vin, "vout": vout, "vdd": np.full_like(t, VDD)}


def make_wake(folder):
    write_wrdata(folder / "wake_plain.txt", wake_columns())
    write_wrdata(folder / "wake_late_bump.txt", wake_columns(late_bump=True))
    write_wrdata(folder / "wake_asleep.txt", wake_columns(awake=False))
    write_wrdata(folder / "wake_short.txt", wake_columns(stop=9000))
    columns = wake_columns()
    write_wrdata(folder / "wake_missing_column.txt", drop_column(columns, "pd"))
    write_wrdata(folder / "wake_garbled.txt", columns)
    garble(folder / "wake_garbled.txt", 100, " 3.00000000e-06  0.00000000e+00  2.80000000e+00 ")


# Gray-level function

FUNCTION_LEVELS = [0.2, 0.8, 1.4, 1.6, 1.7, 2.3, 2.9, 3.1]
FUNCTION_HOLD = 5000


def function_columns(errors):
    levels = [1.0] + FUNCTION_LEVELS
    edges = [FUNCTION_HOLD * (index + 1) for index in range(len(FUNCTION_LEVELS))]
    stop = FUNCTION_HOLD * len(levels)
    segments = [(0, stop, 250)]
    for edge in edges + [stop]:
        segments += [(edge - 300, edge, 20), (edge, edge + 10, 5), (edge, edge + 400, 40)]
    t = time_grid(*segments)

    corners = [(0, levels[0])]
    for edge, before, after in zip(edges, levels, levels[1:]):
        corners += [(edge, before), (edge + 10, after)]
    vsrc = piecewise(t, corners + [(stop, levels[-1])])

    # Input lags through the source resistor, output rings after each edge and then holds its error
    vin = vsrc.copy()
    vout = vin + 40e-3
    for index, edge in enumerate(edges):
        after = t >= (edge + 10) * NS
        elapsed = t[after] - (edge + 10) * NS
        vin[after] -= (levels[index + 1] - levels[index]) * np.exp(-elapsed / 20e-9)
        ringing = 80e-3 * np.exp(-elapsed / 300e-9) * np.cos(elapsed / 100e-9)
        vout[after] = vin[after] + errors[index] + ringing
    return {"time": t, "vsrc": vsrc, "vin": vin, "vout": vout}


def function_with_edge_samples(errors, fraction=1e-3):
    """A sample just after each edge, where VIN has followed the source and VOUT not yet."""
    columns = function_columns(errors)
    t, vsrc, vin, vout = (columns[name].copy() for name in ("time", "vsrc", "vin", "vout"))
    levels = [1.0] + FUNCTION_LEVELS
    for index in range(len(FUNCTION_LEVELS)):
        edge = FUNCTION_HOLD * (index + 1) * NS
        at = int(np.searchsorted(t, edge, side="right"))
        moved = levels[index] + (levels[index + 1] - levels[index]) * fraction
        t, vsrc, vin = np.insert(t, at, edge + 10 * NS * fraction), np.insert(vsrc, at, moved), np.insert(vin, at, moved)
        vout = np.insert(vout, at, vout[at - 1])
    return {"time": t, "vsrc": vsrc, "vin": vin, "vout": vout}


def make_function(folder):
    worst_first = [-12e-3, 3e-3, 2.5e-3, -4e-3, 1e-3, 5e-3, -2e-3, 6e-3]
    worst_last = [3e-3, -2.5e-3, 4e-3, 1e-3, -6e-3, 2e-3, 5e-3, -11e-3]
    write_wrdata(folder / "function_worst_first.txt", function_columns(worst_first))
    write_wrdata(folder / "function_worst_last.txt", function_columns(worst_last))
    columns = function_columns(worst_first)
    write_wrdata(folder / "function_missing_column.txt", drop_column(columns, "vin"))
    write_wrdata(folder / "function_short.txt", {name: values[:3] for name, values in columns.items()})
    write_wrdata(folder / "function_edge_samples.txt", function_with_edge_samples([0.1e-3] * 8))


# Loop gain

def loop_columns(margin, crossover, pole=100.0, sel=VDD, gain_scale=1.0, start=1):
    """Two-pole loop gain with the given phase margin (deg) at the given unity-gain frequency (Hz)."""
    frequency = np.logspace(start, 9, 20 * (9 - start) + 1)
    second_phase = np.radians(180 - margin) - np.arctan(crossover / pole)
    second = crossover / np.tan(second_phase)
    dc_gain = abs((1 + 1j * crossover / pole) * (1 + 1j * crossover / second)) * gain_scale
    gain = dc_gain / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / second))
    return {"frequency": frequency, "re": gain.real, "im": gain.imag,
            "sel": np.full_like(frequency, sel), "vdd": np.full_like(frequency, VDD)}


def make_stability(folder):
    pairs = {
        "stability_n_worst_last": [("stab_n1", 63.0, 1.3e6), ("stab_n2", 52.5, 1.7e6),
                                   ("stab_p1", 47.0, 0.9e6), ("stab_p2", 71.0, 2.2e6)],
        "stability_n_worst_first": [("stab_n1", 55.0, 1.1e6), ("stab_n2", 66.0, 2.7e6),
                                    ("stab_p1", 74.0, 1.9e6), ("stab_p2", 58.0, 0.7e6)],
    }
    for name, files in pairs.items():
        for stem, margin, crossover in files:
            sel = VDD if stem.startswith("stab_n") else 0.0
            write_wrdata(folder / name / f"{stem}.txt", loop_columns(margin, crossover, sel=sel))

    # Fault cases, each beside a good file of the other pair
    good_n = loop_columns(60.0, 1.0e6, sel=VDD)
    good_p = loop_columns(60.0, 1.0e6, sel=0.0)
    wrong = loop_columns(60.0, 1.0e6, sel=VDD)
    wrong["sel"][80:83] = 0.0
    write_wrdata(folder / "stability_wrong_sel" / "stab_n1.txt", wrong)
    write_wrdata(folder / "stability_wrong_sel" / "stab_p1.txt", good_p)
    write_wrdata(folder / "stability_no_p" / "stab_n1.txt", good_n)
    write_wrdata(folder / "stability_low_gain" / "stab_n1.txt", good_n)
    write_wrdata(folder / "stability_low_gain" / "stab_p1.txt", loop_columns(60.0, 1.0e6, sel=0.0, gain_scale=1e-5))
    write_wrdata(folder / "stability_missing_column" / "stab_n1.txt", good_n)
    write_wrdata(folder / "stability_missing_column" / "stab_p1.txt", drop_column(good_p, "im"))
    write_wrdata(folder / "stability_garbled" / "stab_n1.txt", good_n)
    write_wrdata(folder / "stability_garbled" / "stab_p1.txt", good_p)
    garble(folder / "stability_garbled" / "stab_p1.txt", 40, " 1.00000000e+03  **overflow**  0 0 3.3")

    # Loop gain at 100 Hz set by the first pole, worst point of each pair first and last
    gains = {
        "stability_gain_worst_first": [("stab_n1", 1.0e3), ("stab_n2", 250.0), ("stab_p1", 2.0e3), ("stab_p2", 500.0)],
        "stability_gain_worst_last": [("stab_n1", 250.0), ("stab_n2", 1.0e3), ("stab_p1", 500.0), ("stab_p2", 2.0e3)],
    }
    for name, files in gains.items():
        for stem, pole in files:
            sel = VDD if stem.startswith("stab_n") else 0.0
            write_wrdata(folder / name / f"{stem}.txt", loop_columns(60.0, 1.0e6, pole=pole, sel=sel))
    write_wrdata(folder / "stability_no_100hz" / "stab_n1.txt", good_n)
    write_wrdata(folder / "stability_no_100hz" / "stab_p1.txt", loop_columns(60.0, 1.0e6, sel=0.0, start=3))


# Polarity change

POLARITY_RELEASES = [2000, 11000, 21000]
POLARITY_RISES = [10000, 20000]
POLARITY_STEP = 20200


def polarity_columns(taus=(0.4e-6, 0.25e-6, 0.15e-6), holds=((1e-3, 2e-3), (-0.5e-3, -1e-3)), pol_edges=(7000, 17000),
                     latch="good", stop=30000, release_lead=0):
    """Three wake-ups with POL edges between them. Each hold is a lasting step with a kick of the same sign on top."""
    releases = [time for time in POLARITY_RELEASES if time < stop]
    rises = [time for time in POLARITY_RISES if time < stop]
    segments = [(0, stop, 200), (releases[0], releases[0] + 3000, 20)]
    segments += [(release, release + 2600, 10) for release in releases[1:]]
    segments += [(edge - 10, edge + 60, 5) for edge in releases + rises + list(pol_edges)]
    segments += [(edge, edge + 400, 10) for edge in pol_edges]
    t = time_grid(*[(start, min(end, stop), step) for start, end, step in segments])

    # Draw PD, POL and the input
    corners = [(0, VDD)]
    for rise, release in zip([None] + rises, releases):
        if rise is not None:
            corners += [(rise - 5, 0), (rise + 5, VDD)]
        corners += [(release - 5, VDD), (release + 5, 0)]
    pd = piecewise(t, corners + [(stop, 0)])
    corners = [(0, 0)]
    for number, edge in enumerate(pol_edges):
        before, after = (0, VDD) if number % 2 == 0 else (VDD, 0)
        corners += [(edge - 5, before), (edge + 5, after)]
    pol = piecewise(t, corners + [(stop, corners[-1][1])])
    vin = piecewise(t, [(0, 2.8), (POLARITY_STEP - 5, 2.8), (POLARITY_STEP + 5, 0.4), (stop, 0.4)])

    # Latch POL into CHOP 50 ns after each edge that reaches it
    def pd_high(time):
        return any(rise <= time < release for rise, release in zip([0] + rises, releases))

    level = 0
    corners = [(0, 0)]
    for edge in sorted(rises + list(pol_edges)):
        if latch == "stuck" or not (latch == "transparent" or pd_high(edge)):
            continue
        target = sum(1 for time in pol_edges if time <= edge) % 2
        if target != level:
            corners += [(edge + 45, level * VDD), (edge + 55, target * VDD)]
            level = target
    chop = piecewise(t, corners + [(stop, level * VDD)])

    # Settle VOUT from mid-supply after each release, 2 mV above VIN
    # Every hold step and kick starts at a POL edge while PD is low, and VOUT falls back to mid-supply after a PD rise.
    vout = np.full_like(t, VDD / 2)
    awake_edges = [edge for edge in pol_edges if not pd_high(edge)]
    for release, rise, tau in zip(releases, rises + [stop], taus):
        start = (release + 300) * NS
        target = np.interp(rise * NS, t, vin) + 2e-3
        awake = np.full_like(t, VDD / 2)
        if tau is not None:
            decay = np.exp(-np.clip(t - start, 0, None) / tau)
            awake = np.where(t >= start, target - (target - VDD / 2) * decay, awake)
        for edge in awake_edges:
            if release < edge < rise:
                step, kick = holds[awake_edges.index(edge)]
                awake += piecewise(t, [(0, 0), (edge, 0), (edge + 10, step), (stop, step)])
                awake += bump(t, edge * NS, 100 * NS, kick)
        inside = (t >= release * NS) & (t <= rise * NS)
        vout[inside] = awake[inside]
        if rise < stop:
            first = rise - release_lead
            ramp = (t > first * NS) & (t < (first + 200) * NS)
            vout[ramp] = np.interp(t[ramp], [first * NS, (first + 200) * NS], [np.interp(first * NS, t, awake), VDD / 2])
    return {"time": t, "pd": pd, "pol": pol, "vin": vin, "vout": vout, "vdd": np.full_like(t, VDD), "chop": chop}


def make_polarity(folder):
    def write(name, columns):
        write_wrdata(folder / name, columns, digits=6)

    # Make the first wake the slowest in every case
    # It follows no earlier release, so it is no polarity change and must not set wake_us.
    write("polarity_worst_first.txt", polarity_columns())
    write("polarity_worst_last.txt", polarity_columns(taus=(0.4e-6, 0.15e-6, 0.3e-6),
                                                      holds=((0.4e-3, 0.8e-3), (-1e-3, -1.6e-3))))
    write("polarity_no_change.txt", polarity_columns(pol_edges=()))

    # Release the output from the start of each PD rise, 5 ns before its crossing, as the buffer does
    write("polarity_release_early.txt", polarity_columns(release_lead=5))
    write("polarity_no_hold.txt", polarity_columns(pol_edges=(10500, 20500)))
    write("polarity_latch_stuck.txt", polarity_columns(latch="stuck"))
    write("polarity_chop_follows.txt", polarity_columns(latch="transparent"))
    write("polarity_asleep.txt", polarity_columns(taus=(0.4e-6, 0.25e-6, None)))
    write("polarity_short.txt", polarity_columns(stop=22500))
    columns = polarity_columns()
    write("polarity_missing_column.txt", drop_column(columns, "chop"))
    write("polarity_garbled.txt", columns)
    garble(folder / "polarity_garbled.txt", 400, "Warning: timestep too small; time = 1.23e-05, timestep = 1.25e-20")


# agreement runs: static sweeps of the transistors and the model at both polarities

SWEEP = np.round(np.arange(0.2, VDD - 0.2 + 1e-9, 0.01), 2)
WAKES = {"offset_n": 0.1, "offset_p": -0.3, "offset_n_inv": -0.1, "offset_p_inv": 0.2}


def static_curve(polarity, direction, switch, changes=()):
    """VIN, VOUT and SEL of one sweep, with the error of each pair in mV and changes of (VIN, mV)."""
    vin = SWEEP if direction == "up" else SWEEP[::-1]
    suffix = "_inv" if polarity else ""
    selected = vin >= switch if direction == "up" else vin > switch
    error = np.where(selected, WAKES[f"offset_n{suffix}"], WAKES[f"offset_p{suffix}"])
    for level, change in changes:
        error = error + np.where(np.isclose(vin, level), change, 0.0)
    return {"vin": vin, "vout": vin + 1e-3 * error, "sel": np.where(selected, VDD, 0.0)}


def agreement_run(folder, changes=None, switch_up=1.66, switch_down=1.63):
    """Sweeps of one run; changes maps (polarity, direction) to its changes of the error."""
    for polarity in (0, 1):
        for direction, switch in (("up", switch_up), ("down", switch_down)):
            columns = static_curve(polarity, direction, switch, (changes or {}).get((polarity, direction), ()))
            write_wrdata(folder / f"static_{direction}_{polarity}.txt", columns)


def wake_log(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"wake_{name}_mv = {value}\n" for name, value in values.items()))
    print(f"wrote {path}")


def make_agreement(folder):
    # Worst at POL high down, and a larger one where the model's threshold lies one point higher
    case = folder / "agreement_known"
    agreement_run(case / "transistors")
    agreement_run(case / "model", {(0, "up"): [(0.5, 0.05)], (1, "down"): [(1.0, 0.25), (2.5, -0.1)]},
                  switch_up=1.67)
    wake_log(case / "transistors" / "run.log", WAKES)
    wake_log(case / "model" / "run.log", WAKES)

    # Unequal differences in the first and the last curve, in both orders
    for name, first, last in (("worst_first", 0.31, 0.2), ("worst_last", 0.2, 0.31)):
        case = folder / f"agreement_{name}"
        agreement_run(case / "transistors")
        agreement_run(case / "model", {(0, "up"): [(0.3, first)], (1, "down"): [(2.9, -last)]})

    # The model's detector far from the transistors', a column missing, a garbled line
    case = folder / "agreement_other_pair"
    agreement_run(case / "transistors")
    agreement_run(case / "model", switch_up=1.76)
    case = folder / "agreement_missing_column"
    agreement_run(case / "transistors")
    agreement_run(case / "model")
    write_wrdata(case / "model" / "static_up_1.txt", drop_column(static_curve(1, "up", 1.66), "sel"))
    case = folder / "agreement_garbled"
    agreement_run(case / "transistors")
    agreement_run(case / "model")
    garble(case / "transistors" / "static_down_0.txt", 40, " 2.80000000e+00  2.80010000e+00 ")

    # Wake offsets printed as nan, or not at all
    wake_log(folder / "agreement_wake_garbled" / "transistors" / "run.log", dict(WAKES, offset_p_inv="nan"))
    wake_log(folder / "agreement_wake_missing" / "transistors" / "run.log",
             {name: value for name, value in WAKES.items() if name != "offset_p_inv"})


# bank: offset bench runs and a short record of two frames

BANK_LINE = 15.4e-6
BANK_EDGE = 10e-9


def bank_levels():
    """The frame record's gamma levels at 3.3 V, tap 0 nearest mid-supply."""
    gray = (np.arange(10) / 9) ** (1 / 2.2)
    positive = VDD / 2 + 0.1 + (VDD - 0.2 - VDD / 2 - 0.1) * gray
    return positive, VDD - positive


def bank_record(errors, lines_per_frame=4, stop=None):
    """Tap voltages that end each line at its level plus errors[frame][set][tap] in V, and move within each line."""
    positive, negative = bank_levels()
    lines = 2 * lines_per_frame
    t = np.linspace(0, lines * BANK_LINE, lines * 20 + 1)
    t = np.union1d(t, (np.arange(lines) + 1) * BANK_LINE - BANK_EDGE)
    t = t[t <= (stop if stop is not None else lines * BANK_LINE)]
    columns = {"time": t, "v(pd)": np.zeros_like(t)}
    line = np.minimum((t / BANK_LINE).astype(int), lines - 1)
    into = t - line * BANK_LINE
    for tap in range(10):
        level = np.where(line % 2 == 0, positive[tap], negative[tap])
        error = np.array([errors[index // lines_per_frame][index % 2][tap] for index in line])
        columns[f"v(tap{tap})"] = level + error + 0.05 * np.exp(-into / 1e-6)
    return columns


def make_bank(folder):
    # Offsets of ten samples and of the nominal run, then a sample missing and a garbled one
    for number in range(1, 11):
        values = {"offset_n": 0.1 * number, "offset_n_inv": -0.1 * number + 0.01, "offset_p": -0.2 * number,
                  "offset_p_inv": 0.2 * number + 0.02}
        path = folder / "bank_samples" / f"tt_temp_125_sample_{number}" / "run.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("".join(f"{name}_mv = {value:.6g}\n" for name, value in values.items()))
        if number != 3:
            missing = folder / "bank_samples_missing" / path.parent.name / "run.log"
            missing.parent.mkdir(parents=True, exist_ok=True)
            missing.write_text(path.read_text())
    nominal = folder / "bank_nominal" / "tt_temp_125" / "run.log"
    nominal.parent.mkdir(parents=True, exist_ok=True)
    nominal.write_text("offset_n_mv = 0.03\noffset_n_inv_mv = 0.02\noffset_p_mv = -0.01\noffset_p_inv_mv = 0.0\n")
    garbled = folder / "bank_garbled" / "tt_temp_125" / "run.log"
    garbled.parent.mkdir(parents=True, exist_ok=True)
    garbled.write_text(nominal.read_text().replace("offset_p_mv = -0.01", "offset_p_mv = -0.0l"))

    # Two frames of four lines with known errors, one cut short and one garbled
    errors = [[[1e-3 * (tap + 1) for tap in range(10)], [-2e-3] * 10],
              [[-1e-3 * (tap + 1) + 1e-4 for tap in range(10)], [2e-3 + 3e-4] * 10]]
    write_wrdata(folder / "bank_known.txt", bank_record(errors))
    write_wrdata(folder / "bank_short.txt", bank_record(errors, stop=7.5 * BANK_LINE))
    write_wrdata(folder / "bank_garbled.txt", bank_record(errors))
    garble(folder / "bank_garbled.txt", 90, "Warning: singular matrix")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    make_handover(folder)
    make_slew(folder)
    make_wake(folder)
    make_function(folder)
    make_stability(folder)
    make_polarity(folder)
    make_agreement(folder)
    make_bank(folder)


if __name__ == "__main__":
    main()
