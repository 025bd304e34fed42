#!/usr/bin/env python3
# Akerail model characterisation

import glob
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
import stability  # noqa: E402
from waveform import MeasureError, figure, log, read_wrdata  # noqa: E402

DECKS = ROOT / "model" / "decks"
OSDI = ROOT / "build" / "model" / "akerail.osdi"
TOP = ROOT / "circuit" / "akerail.spice"

# Conditions of the block decks, not fitted
BIAS_CURRENT = 10e-6
LOAD = 2e3
RAIL_MARGIN = 0.2

# The detector's loop gain h only shapes the fold; k and tau are fitted around it.
DETECTOR_FEEDBACK = 2.0

# ngspice runs at once, each on one thread: the block decks in this thread and two beside it,
# one of which runs the loop deck of each pair side by side
SIDE_RUNS = 2

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|singular matrix|cannot open", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)} (run through signoff)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SimulationError(f"{name}: {os.environ[name]} not found")
    if not OSDI.is_file():
        raise SimulationError(f"{OSDI.relative_to(ROOT)} not found (make model)")
    return folder, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = sorted(glob.glob(str(kit / "*.osdi")))
    if not libraries:
        raise SimulationError(f"no OSDI libraries in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in libraries + [str(OSDI)]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log(f"ngspice {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failure = FAILURE.search(output)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise SimulationError(f"{deck.name}: {reason} (see {name}.log)")
    for output_name in outputs:
        if not (folder / output_name).is_file():
            raise SimulationError(f"{deck.name}: wrote no {output_name} (see {name}.log)")


def with_transistors(text, parameters=None):
    """A deck on the extracted leaves of this run and the buffer's own wiring."""
    title, body = text.split("\n", 1)
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {TOP}"]
    for name, value in (parameters or {}).items():
        lines.append(f".param {name}={value:.6g}")
    body = re.sub(r"^\.include\s+circuit/akerail\.spice\s*$", "", body, flags=re.MULTILINE)
    return "\n".join(lines) + "\n" + body


def with_model(text, card, instance=None):
    """The same deck with the model in place of xdut and no nodesets on its inner nets."""
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.include\s+circuit/akerail\.spice\s*$", f".include {card}", body, flags=re.MULTILINE)
    settings = "".join(f" {name}={value:.8g}" for name, value in (instance or {}).items())
    body, count = re.subn(r"^xdut(\s+.*\s)akerail\s*$", lambda match: f"ndut{match.group(1)}akerail_model{settings}",
                          body, flags=re.MULTILINE)
    if count != 1:
        raise SimulationError(f"expected one xdut instance of akerail, found {count}")

    # Drop every .nodeset statement that names an inner net of xdut
    kept, statement = [], []
    for line in body.split("\n") + [""]:
        if line.startswith("+") and statement:
            statement.append(line)
            continue
        if statement and not any("xdut." in part for part in statement):
            kept.extend(statement)
        statement = [line] if line.lower().startswith(".nodeset") else []
        if not statement:
            kept.append(line)
    body = "\n".join(kept)

    # Drop the bench's ties to inner nets of xdut, such as those that hold the polarity latch
    body = re.sub(r"^r\S*\s+xdut\.\S+\s+\S+\s+\S+\s*$", "", body, flags=re.MULTILINE | re.IGNORECASE)

    # Read the detector state as a logic level
    body = re.sub(r"v\(xdut\.sel\)", "((v(ndut#sel) + 1) * $supply / 2)", body)

    # Read CHOP from the model's own latch
    body = re.sub(r"v\(xdut\.chop\)", "v(ndut#chop)", body)
    if "xdut." in body:
        raise SimulationError(f"an inner net of xdut is still named: {body[body.index('xdut.'):][:40]!r}")
    header = os.environ["SIGNOFF_HEADER"]
    return f"{title}\n.include {header}\n{body}"


def block_deck(name, parameters=None):
    return with_transistors((DECKS / f"{name}.sp").read_text(), parameters)


# ---- block benches ----


def output_stage(folder, vdd):
    mid = vdd / 2
    simulate(folder, "output_transfer", block_deck("output_transfer"), ["output_transfer.txt"])
    sweep = read_wrdata(folder / "output_transfer.txt", ["va", "vout"])
    va, vout = sweep["va"], sweep["vout"]
    vquiet = extract.zero_crossing(va, vout - mid, "VOUT at mid-supply")

    # Output conductance and capacitances with node A at its quiescent level
    simulate(folder, "output_small", block_deck("output_small", {"vquiet": vquiet}),
             ["output_conductance.txt", "output_capacitance.txt"])
    held = read_wrdata(folder / "output_conductance.txt", ["vforce", "iout"])
    ac = read_wrdata(folder / "output_capacitance.txt", ["frequency", "cmiller_current", "cnode_current"])
    gout = extract.slope_at(held["vforce"], held["iout"], mid, 0.1, "output conductance")
    cmiller = extract.capacitance(ac["frequency"], ac["cmiller_current"], "Miller current")
    total = extract.capacitance(ac["frequency"], ac["cnode_current"], "node A current")
    if gout < 0 or cmiller <= 0 or total <= 0:
        raise MeasureError(f"output: conductance {gout:.3g} S and capacitances {cmiller:.3g} F and "
                           f"{total:.3g} F are not physical")

    # B follows A only in part when A is driven, so A can show less than both Miller
    # capacitors; the node keeps no capacitance of its own then.
    cnode = max(total - cmiller, 0.0)
    log(f"output: {1e12 * cmiller:.3f} pF from VOUT into A, {1e12 * total:.3f} pF at A with VOUT held")

    # Core current, which feeds the load and the output conductance
    core = (vout - mid) * (1 / LOAD + gout)
    gm_out = -extract.slope_at(va, core, vquiet, 0.004, "output transconductance")
    result = {"vquiet": vquiet, "gm_out": gm_out, "gout": gout, "cmiller": cmiller, "cnode": cnode}

    # Rail limits with A at the far rail, where the headroom left sets the scale of the clamp
    for side, extreme, rail in (("p", 0, vdd), ("n", -1, 0.0)):
        room = abs(rail - vout[extreme])
        result[f"vroom_{side}"] = room
        result["isource_out" if side == "p" else "isink_out"] = abs(core[extreme]) / math.tanh(1)
        log(f"output: {1e3 * abs(core[extreme]):.3f} mA with A at {va[extreme]:.2f} V, "
            f"{1e3 * room:.1f} mV from the rail")
    return result


def stage_centres(vdd):
    """Input levels at the middle of each pair's range, where the stage decks linearise."""
    return {"n": (vdd / 2 + 0.15 + vdd - RAIL_MARGIN) / 2, "p": (RAIL_MARGIN + vdd / 2 - 0.15) / 2}


def stages(folder, vdd, vquiet):
    centres = stage_centres(vdd)
    simulate(folder, "stages", block_deck("stages", {"vcm_n": centres["n"], "vcm_p": centres["p"],
                                                     "vquiet": vquiet}),
             ["stage_n_dc.txt", "stage_p_dc.txt", "stage_ac.txt"])
    ac = read_wrdata(folder / "stage_ac.txt", ["frequency", "gm_n", "gm_p"])
    result = {}
    for pair in ("n", "p"):
        data = read_wrdata(folder / f"stage_{pair}_dc.txt", ["vd", "iout"])

        # Current drawn from node A, positive for a positive input
        drive = -data["iout"]
        zero = extract.zero_crossing(data["vd"], drive, f"stage {pair} current")
        result[f"gm_{pair}"] = extract.slope_at(data["vd"], drive, zero, 0.01, f"stage {pair} transconductance")
        high, low = extract.limits(data["vd"], drive, f"stage {pair} current")
        result[f"isource_{pair}"] = high
        result[f"isink_{pair}"] = -low

        # Half the signal current passes the mirror, whose pole-zero doublet is 3 dB down at sqrt(2) times its pole
        corner = extract.corner_frequency(ac["frequency"], ac[f"gm_{pair}"], f"stage {pair} gm")
        result[f"fstage_{pair}"] = corner / math.sqrt(2)
        result[f"vcm_{pair}"] = centres[pair]
        if result[f"gm_{pair}"] <= 0 or high <= 0 or low >= 0:
            raise MeasureError(f"stage {pair}: transconductance or current limits have the wrong sign")
    return result


def loop_zeros(folder, pair, window, step, centres):
    """Sweep the three levels of one pair about the given zeros; each pair runs on its own."""
    names = [f"loop_{pair}{index}.txt" for index in (1, 2, 3)]
    first = 0 if pair == "n" else 3
    values = {"window": window, "step": step, "level_from": first, "level_to": first + 2}
    values.update({f"centre_{other}{index}": 0.0 for other in "np" for index in (1, 2, 3)})
    values.update({f"centre_{pair}{index}": centre for index, centre in zip((1, 2, 3), centres)})
    simulate(folder, f"loop_{pair}", block_deck("loop", values), names)
    result = []
    for name in names:
        data = read_wrdata(folder / name, ["vd", "iout", "va", "vp"])
        result.append((name, data, extract.zero_crossing(data["vd"], data["iout"], f"{name} output current")))
    return result


def loop(folder, vdd, centres, side_by_side=2):
    levels = {"n": [vdd / 2 + 0.15, centres["n"], vdd - RAIL_MARGIN],
              "p": [RAIL_MARGIN, centres["p"], vdd / 2 - 0.15]}

    # Find each zero coarsely, then sweep 40 uV either side of it, the two pairs side by side
    def zeros(pair):
        coarse = loop_zeros(folder, pair, 5e-3, 50e-6, [0.0] * 3)
        return loop_zeros(folder, pair, 40e-6, 0.4e-6, [zero for _, _, zero in coarse])

    with ThreadPoolExecutor(max_workers=side_by_side) as pairs:
        jobs = {pair: pairs.submit(zeros, pair) for pair in "np"}
        fine = {pair: job.result() for pair, job in jobs.items()}
    result = {}
    for pair in ("n", "p"):
        offsets, gains = [], []
        for name, data, zero in fine[pair]:
            node = data["va"] if pair == "n" else data["vp"]
            offsets.append(-zero)
            gains.append(abs(extract.slope_at(data["vd"], node, zero, 10e-6, f"{name} node A")))
        vos = extract.quadratic(levels[pair], offsets, centres[pair])
        for order, value in enumerate(vos):
            result[f"vos_{pair}{order}"] = value
        result[f"gain_{pair}"] = gains[1]
        log(f"loop {pair}: offsets {', '.join(f'{1e3 * value:.4f}' for value in offsets)} mV, "
            f"first-stage gains {', '.join(f'{value:.0f}' for value in gains)}")
    return result


def detector(folder, vdd):
    simulate(folder, "detector", block_deck("detector"),
             ["detector_rising.txt", "detector_falling.txt", "detector_step.txt"])
    rising = read_wrdata(folder / "detector_rising.txt", ["vin", "sel"])
    falling = read_wrdata(folder / "detector_falling.txt", ["vin", "sel"], increasing=False)
    step = read_wrdata(folder / "detector_step.txt", ["time", "vin", "sel"])
    rise, fall = extract.thresholds(rising["vin"], rising["sel"], falling["vin"], falling["sel"], vdd / 2)
    centre, half = (rise + fall) / 2, (rise - fall) / 2

    # Delay from the input passing the centre to SEL at half supply
    start = extract.first_crossing(step["time"], step["vin"], centre, 1e-6, "detector input")
    delay = extract.first_crossing(step["time"], step["sel"], vdd / 2, start, "SEL") - start
    tau = extract.detector_tau(delay, vdd / 2 - 0.2 - centre, vdd / 2 + 0.2 - centre, half, DETECTOR_FEEDBACK)
    return {"gref_ratio": centre / vdd, "vhalf": half, "loop_h": DETECTOR_FEEDBACK, "tau_sel": tau,
            "threshold_rise": rise, "threshold_fall": fall, "delay_sel": delay}


def printed(folder, name, figure_name):
    text = (folder / f"{name}.log").read_text()
    match = re.search(rf"^{figure_name} = (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"{name}.sp printed no {figure_name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise SimulationError(f"{name}.sp printed {figure_name} = {match.group(1)!r}") from None


def supply(folder, vdd, vquiet):
    simulate(folder, "supply_awake", block_deck("supply_awake"), ["supply_awake.txt"])
    simulate(folder, "supply_asleep", block_deck("supply_asleep"), [])
    simulate(folder, "wake_bias", block_deck("wake_bias", {"vquiet": vquiet}), ["wake_bias.txt"])
    awake = read_wrdata(folder / "supply_awake.txt", ["time", "idd", "vibias"])
    waking = read_wrdata(folder / "wake_bias.txt", ["time", "idd"])
    last = awake["time"] >= awake["time"][-1] - 0.5e-6
    iq = float(np.mean(awake["idd"][last])) - BIAS_CURRENT
    ipd = printed(folder, "supply_asleep", "idd_asleep")

    # Wake of the bias as a first-order settling to 5 %
    settle = extract.settle_time(waking["time"], waking["idd"], 1.01e-6, 0.05, "bias wake")
    if iq <= 0 or ipd < 0:
        raise MeasureError(f"supply: currents {iq:.3g} A awake and {ipd:.3g} A asleep are not physical")
    return {"iq": iq, "ipd": ipd, "tau_bias": settle / math.log(20), "vibias": float(awake["vibias"][-1]),
            "ibias_nom": BIAS_CURRENT, "wake_bias": settle}


# ---- model against transistors ----


SUPPLY_PARAMETERS = ["ibias_nom", "vibias", "tau_bias", "iq", "ipd"]
MODEL_PARAMETERS = SUPPLY_PARAMETERS + [
    "gm_n", "gain_n", "isource_n", "isink_n", "fstage_n", "vos_n0", "vos_n1", "vos_n2", "vcm_n",
    "gm_p", "gain_p", "isource_p", "isink_p", "fstage_p", "vos_p0", "vos_p1", "vos_p2", "vcm_p",
    "gref_ratio", "vhalf", "loop_h", "tau_sel",
    "cmiller", "cnode", "vquiet", "gm_out", "gout", "isource_out", "isink_out",
    "vroom_p", "vroom_n"]


def write_card(folder, corner, parameters, name=None, left_out=()):
    wanted = [name for name in MODEL_PARAMETERS if name not in left_out]
    missing = [name for name in wanted if name not in parameters]
    if missing:
        raise MeasureError(f"model card: no value for {', '.join(missing)}")
    lines = [f"* Akerail model parameters at {corner}, from the extracted leaves of this run"]
    if left_out:
        lines.append(f"* left at the model's defaults: {', '.join(left_out)}")
    lines.append(".model akerail_model akerail")
    lines += [f"+ {name}={parameters[name]:.8g}" for name in wanted]
    card = folder / (name or f"akerail_{corner}.model")
    card.write_text("\n".join(lines) + "\n")
    log(f"wrote {card}")
    return card


def sweeps(folder, name):
    up = read_wrdata(folder / name / "static_up.txt", ["vin", "vout"])
    down = read_wrdata(folder / name / "static_down.txt", ["vin", "vout"], increasing=False)
    return [(data["vin"], 1e3 * (data["vout"] - data["vin"])) for data in (up, down)]


def largest_difference(transistors, model):
    """Largest |model - transistors| of static error curves, the model read at the transistors' inputs.

    Both are lists of (VIN, error) curves in the same order; returns the difference, the index
    of its curve and its VIN."""
    if len(transistors) != len(model) or not transistors:
        raise MeasureError(f"{len(transistors)} curves of the transistors against {len(model)} of the model")
    worst = (-1.0, 0, 0.0)
    for index, ((vin_t, error_t), (vin_m, error_m)) in enumerate(zip(transistors, model)):
        vin_t, error_t = extract.checked(vin_t, error_t, f"curve {index} of the transistors")
        vin_m, error_m = extract.checked(vin_m, error_m, f"curve {index} of the model")
        order = np.argsort(vin_m)
        if vin_t.min() < vin_m.min() - 1e-6 or vin_t.max() > vin_m.max() + 1e-6:
            raise MeasureError(f"curve {index}: the model spans {vin_m.min():.3f} V to {vin_m.max():.3f} V, "
                               f"short of the transistors' {vin_t.min():.3f} V to {vin_t.max():.3f} V")
        difference = np.abs(error_t - np.interp(vin_t, vin_m[order], error_m[order]))
        place = int(np.argmax(difference))
        if difference[place] > worst[0]:
            worst = (float(difference[place]), index, float(vin_t[place]))
    return worst


def static_run(folder, name, deck):
    (folder / name).mkdir(exist_ok=True)
    write_spiceinit(folder / name)
    simulate(folder / name, "run", deck, ["static_up.txt", "static_down.txt"])


def static_difference(folder, card):
    """Largest difference of the static error curves; the transistors' sweep has run already."""
    text = (ROOT / "benches" / "static_error.sp").read_text()
    static_run(folder, "static_model", with_model(text, card))
    worst = 0.0
    transistors, model = sweeps(folder, "static_transistors"), sweeps(folder, "static_model")
    for direction, curve_t, curve_m in zip(("up", "down"), transistors, model):
        difference, _, vin = largest_difference([curve_t], [curve_m])
        worst = max(worst, difference)
        log(f"static error {direction}: transistors {np.max(np.abs(curve_t[1])):.4f} mV, "
            f"model {np.max(np.abs(curve_m[1])):.4f} mV, largest difference {difference:.4f} mV "
            f"at VIN = {vin:.3f} V")
    return worst, max(float(np.max(np.abs(error))) for _, error in transistors), \
        max(float(np.max(np.abs(error))) for _, error in model)


def margins(folder, card):
    """Phase margin and loop gain of the model; the stability bench gives the transistors' own."""
    text = (ROOT / "benches" / "stability.sp").read_text()
    name = "stability_model"
    (folder / name).mkdir(exist_ok=True)
    write_spiceinit(folder / name)
    files = ["stab_n1.txt", "stab_n2.txt", "stab_p1.txt", "stab_p2.txt"]
    simulate(folder / name, "run", with_model(text, card), files)
    result = {}
    for pair in ("n", "p"):
        points = [stability.margin(folder / name / file, pair) for file in files if file[5] == pair]
        result[pair] = min(phase for phase, _ in points)
        result[(pair, "gain")] = min(gain for _, gain in points)
    return result


# Benches run on the model as well, with the names under which their figures are printed
MODEL_BENCHES = [
    ("quiescent", None, {"idd_ua": "quiescent_model_ua"}),
    ("slew", "slew.py", {"rise_v_per_us": "slew_rise_model_v_per_us", "fall_v_per_us": "slew_fall_model_v_per_us"}),
    ("wake", "wake.py", {"wake_us": "wake_model_us"}),
    ("power_down", None, {"ipd_na": "power_down_model_na"}),
    ("function", "function.py --steps 8", {"error_mv": "function_model_mv"}),
]
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)


def bench_figures(folder, bench, post=None, card=None, name=None):
    """Every figure that a bench deck and its post script print, on the model or the transistors."""
    run_folder = folder / (name or f"{bench}_{'model' if card else 'transistors'}")
    run_folder.mkdir(exist_ok=True)
    write_spiceinit(run_folder)
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    simulate(run_folder, "run", with_model(text, card) if card else with_transistors(text), [])
    output = (run_folder / "run.log").read_text()

    # Add the figures of the post script, which reads the run folder
    if post:
        script, *arguments = post.split()
        environment = dict(os.environ, SIGNOFF_DIR=str(run_folder))
        done = subprocess.run([sys.executable, str(ROOT / "measure" / script), *arguments], cwd=ROOT,
                              env=environment, capture_output=True, text=True)
        (run_folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SimulationError(f"{bench} in {run_folder.name}: {script} failed (see {run_folder / 'post.log'})")
        output += "\n" + done.stdout
    return {figure_name: float(value) for figure_name, value in FIGURE.findall(output)}


def model_benches(folder, card):
    result = {}
    for bench, post, names in MODEL_BENCHES:
        figures = bench_figures(folder, bench, post, card)
        for name, printed_name in names.items():
            if name not in figures:
                raise SimulationError(f"{bench} on the model printed no {name}")
            result[printed_name] = figures[name]
    return result


def wake_transistors(folder):
    figures = bench_figures(folder, "wake", "wake.py")
    if "wake_us" not in figures:
        raise SimulationError("wake on the transistors printed no wake_us")
    return figures["wake_us"]


def fit_wake(folder, corner, parameters, target):
    """Bias time constant at which the model's wake bench gives the transistors' wake time."""

    def wake_of(tau):
        card = write_card(folder, corner, dict(parameters, tau_bias=tau), f"akerail_{corner}_wake.model")
        figures = bench_figures(folder, "wake", "wake.py", card, "wake_fit")
        if "wake_us" not in figures:
            raise SimulationError("wake on the model printed no wake_us")
        return figures["wake_us"]

    # Bisect in log time between an instant bias and one far slower than the bias block
    low, high = 1e-9, 20 * parameters["tau_bias"]
    fastest = wake_of(low)
    if fastest >= target:
        log(f"wake: the model takes {fastest:.3f} us with an instant bias, more than the "
            f"transistors' {target:.3f} us, so the bias block's own time constant stays")
        return parameters["tau_bias"], target
    if wake_of(high) <= target:
        raise MeasureError(f"wake: the model wakes within {target:.3f} us even with tau {high:.3g} s")
    for _ in range(14):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if wake_of(middle) < target else (low, middle)
    tau = math.sqrt(low * high)
    log(f"wake: tau {tau * 1e9:.1f} ns gives the transistors' {target:.3f} us")
    return tau, target


def characterise(folder, vdd, side, beside=(), side_by_side=2, supply_decks=True):
    """Model parameters from the blocks at this corner, and the results of the jobs beside.

    The loop deck, the longest, runs in side beside the output, stage and detector decks, and
    the jobs of beside run in side as well, after it or beside it as its threads allow. The
    stage and supply decks wait for the output deck's quiescent level. Without the supply
    decks the parameters of SUPPLY_PARAMETERS are left out."""
    loop_job = side.submit(loop, folder, vdd, stage_centres(vdd), side_by_side)
    jobs = [side.submit(function, *arguments) for function, *arguments in beside]
    parameters = output_stage(folder, vdd)
    if supply_decks:
        supply_job = side.submit(supply, folder, vdd, parameters["vquiet"])
    parameters.update(stages(folder, vdd, parameters["vquiet"]))
    parameters.update(detector(folder, vdd))
    parameters.update(loop_job.result())
    if supply_decks:
        parameters.update(supply_job.result())
    return parameters, [job.result() for job in jobs]


def main():
    folder, vdd, corner = environment()
    write_spiceinit(folder)
    log(f"characterising the extracted leaves at {corner}, VDD = {vdd} V")

    # Take every parameter from the blocks at this corner, with the transistors' wake and static error beside
    static_deck = with_transistors((ROOT / "benches" / "static_error.sp").read_text())
    with ThreadPoolExecutor(max_workers=SIDE_RUNS) as side:
        parameters, (wake_target, _) = characterise(
            folder, vdd, side, [(wake_transistors, folder), (static_run, folder, "static_transistors", static_deck)])

    # Let the bias state carry the whole wake, the detector and the output gates included
    parameters["tau_bias"], wake_time = fit_wake(folder, corner, parameters, wake_target)
    card = write_card(folder, corner, parameters)

    # Compare the model with the transistors
    difference, error_transistors, error_model = static_difference(folder, card)
    phase = margins(folder, card)
    views = model_benches(folder, card)

    # Report the parameters and the comparison
    log(f"every figure below comes from the extracted leaves of this run at {corner}")
    figure("static_error_difference_mv", difference)
    figure("static_error_transistors_mv", error_transistors)
    figure("static_error_model_mv", error_model)
    figure("pm_n_deg", phase["n"])
    figure("pm_p_deg", phase["p"])
    figure("loop_gain_n_model_db", phase[("n", "gain")])
    for pair in ("n", "p"):
        figure(f"gbw_{pair}_mhz", parameters[f"gm_{pair}"] / (2 * math.pi * parameters["cmiller"]) / 1e6)
        figure(f"slew_{pair}_v_per_us", min(parameters[f"isource_{pair}"], parameters[f"isink_{pair}"])
               / parameters["cmiller"] / 1e6)
        figure(f"gm_{pair}_us", parameters[f"gm_{pair}"] * 1e6)
        figure(f"gain_{pair}_db", 20 * math.log10(parameters[f"gain_{pair}"]))
        figure(f"offset_{pair}_mv", parameters[f"vos_{pair}0"] * 1e3)
        figure(f"fstage_{pair}_mhz", parameters[f"fstage_{pair}"] / 1e6)
    figure("cmiller_pf", parameters["cmiller"] * 1e12)
    figure("cnode_pf", parameters["cnode"] * 1e12)
    figure("gm_out_ms", parameters["gm_out"] * 1e3)
    figure("threshold_rise_v", parameters["threshold_rise"])
    figure("threshold_fall_v", parameters["threshold_fall"])
    figure("detector_delay_ns", parameters["delay_sel"] * 1e9)
    figure("iq_ua", (parameters["iq"] + BIAS_CURRENT) * 1e6)
    figure("ipd_na", parameters["ipd"] * 1e9)
    figure("wake_bias_us", parameters["wake_bias"] * 1e6)
    figure("wake_transistors_us", wake_time)
    figure("tau_bias_ns", parameters["tau_bias"] * 1e9)
    for name, value in views.items():
        figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, extract.ExtractError) as error:
        log(f"characterise: error: {error}")
        sys.exit(1)
