#!/usr/bin/env python3
# Akerail model against one mismatch sample

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import extract  # noqa: E402
from waveform import MeasureError, figure, log, read_wrdata  # noqa: E402

DECK = ROOT / "model" / "decks" / "agreement.sp"
WAKES = ["offset_n", "offset_p", "offset_n_inv", "offset_p_inv"]
CURVES = [("POL low", "up", "_0"), ("POL low", "down", "_0"), ("POL high", "up", "_1"), ("POL high", "down", "_1")]

# The model with its own offsets must give the transistors' offsets to within this, in mV
OFFSET_CHECK_MV = 0.005

# Sweep points of one curve at which the model may select the other pair, a detector offset of up to 50 mV
MOST_LEFT_OUT = 5


def wake_offsets(folder, name):
    """The four offsets in mV that a run of the deck printed."""
    result = {wake: characterise.printed(folder / name, "run", f"wake_{wake}_mv") for wake in WAKES}
    for wake, value in result.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name}: wake_{wake}_mv is {value}")
    return result


def instance_offsets(transistors, model):
    """Offsets of one part in V that bring the model's offsets, all in mV, to the transistors'."""
    result = {}
    for pair in ("n", "p"):
        low = transistors[f"offset_{pair}"] - model[f"offset_{pair}"]
        high = transistors[f"offset_{pair}_inv"] - model[f"offset_{pair}_inv"]
        result[f"vos_{pair}_fixed"] = 1e-3 * (low + high) / 2
        result[f"vos_{pair}_chopped"] = 1e-3 * (low - high) / 2
    return result


def run(folder, name, text):
    (folder / name).mkdir(exist_ok=True)
    characterise.write_spiceinit(folder / name)
    outputs = [f"static_{direction}_{polarity}.txt" for direction in ("up", "down") for polarity in (0, 1)]
    characterise.simulate(folder / name, "run", text, outputs)


def curves(folder, name):
    """Each sweep as VIN, static error in mV and the selected pair's level (SEL)."""
    result = []
    for _, direction, suffix in CURVES:
        data = read_wrdata(folder / name / f"static_{direction}{suffix}.txt", ["vin", "vout", "sel"],
                           increasing=direction == "up")
        result.append((data["vin"], 1e3 * (data["vout"] - data["vin"]), data["sel"]))
    return result


def same_pair(transistors, model, vdd):
    """Both curves cut to the points at which the model selects the same pair as the transistors.

    The model's detector has the thresholds of the characterisation, not this part's, so near
    GREF the two can select different pairs, and the error there is the step between the pairs'
    offsets, which no offset of the model can follow. Returns both cut curves and the number of
    points left out."""
    vin_t, error_t, sel_t = (np.asarray(values, dtype=float) for values in transistors)
    vin_m, error_m, sel_m = (np.asarray(values, dtype=float) for values in model)
    if vin_t.shape != vin_m.shape or not np.all(np.abs(vin_t - vin_m) < 1e-4):
        raise MeasureError("the model and the transistors were not swept over the same input levels")
    if not (np.all(np.isfinite(sel_t)) and np.all(np.isfinite(sel_m))):
        raise MeasureError("NaN or infinity in SEL")
    same = (sel_t > vdd / 2) == (sel_m > vdd / 2)
    left_out = int(np.count_nonzero(~same))
    if left_out > MOST_LEFT_OUT:
        raise MeasureError(f"the model selects the other pair at {left_out} points, more than {MOST_LEFT_OUT}")
    return (vin_t[same], error_t[same]), (vin_m[same], error_m[same]), left_out


def compare(folder, vdd):
    """Largest static-error difference between the model's run and the transistors' run in folder.

    Returns the difference in mV, the curve of CURVES and the VIN at which it lies, the points
    left out and the largest static error of each."""
    compared_t, compared_m, left_out = [], [], 0
    for (polarity, direction, _), curve_t, curve_m in zip(CURVES, curves(folder, "transistors"),
                                                          curves(folder, "model")):
        cut_t, cut_m, count = same_pair(curve_t, curve_m, vdd)
        compared_t.append(cut_t)
        compared_m.append(cut_m)
        left_out += count
        difference, _, vin = characterise.largest_difference([cut_t], [cut_m])
        log(f"static error at {polarity}, {direction}: transistors {np.max(np.abs(cut_t[1])):.4f} mV, "
            f"model {np.max(np.abs(cut_m[1])):.4f} mV, largest difference {difference:.4f} mV at VIN = {vin:.3f} V, "
            f"{count} points left out where the pairs differ")
    difference, index, vin = characterise.largest_difference(compared_t, compared_m)
    errors = [max(float(np.max(np.abs(error))) for _, error in compared) for compared in (compared_t, compared_m)]
    return difference, CURVES[index], vin, left_out, errors


def main():
    folder, vdd, corner = characterise.environment()
    characterise.write_spiceinit(folder)
    log(f"model against the extracted leaves of this sample at {corner}, VDD = {vdd} V")
    text = DECK.read_text()

    # Take the model's parameters from the blocks, with the part's offsets and static error
    # measured on the transistors in one run beside them
    # The loop deck and the transistors' run, the two longest, each take a thread of their own
    # beside the output, stage and detector decks, so a sample on free cores takes about 130 s
    # where one thread took about 210 s; in a whole sign-off run the cores are busy to the end,
    # and the threads shorten nothing there. No DC sweep depends on the supply decks'
    # parameters, so they are left out to save their runs.
    transistors_job = (run, folder, "transistors", characterise.with_transistors(text))
    with ThreadPoolExecutor(max_workers=2) as side:
        parameters, _ = characterise.characterise(folder, vdd, side, [transistors_job], side_by_side=1,
                                                  supply_decks=False)
    card = characterise.write_card(folder, corner, parameters, left_out=characterise.SUPPLY_PARAMETERS)
    transistors = wake_offsets(folder, "transistors")

    # Give the model this part's offsets, less those that it has of its own
    run(folder, "model_own", characterise.with_model(text, card))
    own = wake_offsets(folder, "model_own")
    instance = instance_offsets(transistors, own)
    run(folder, "model", characterise.with_model(text, card, instance))
    model = wake_offsets(folder, "model")
    for wake in WAKES:
        log(f"{wake}: transistors {transistors[wake]:.4f} mV, model alone {own[wake]:.4f} mV, "
            f"model with the part's offsets {model[wake]:.4f} mV")
        if abs(model[wake] - transistors[wake]) > OFFSET_CHECK_MV:
            raise MeasureError(f"{wake}: the model gives {model[wake]:.4f} mV with the part's offsets, "
                               f"the transistors {transistors[wake]:.4f} mV")

    # Compare the static error over each sweep where both select the same pair
    difference, (polarity, direction, _), vin, left_out, (error_t, error_m) = compare(folder, vdd)

    # Report the sample and the comparison
    log(f"every figure below comes from the extracted leaves of this sample at {corner}; "
        f"largest difference at {polarity}, sweep {direction}, VIN = {vin:.3f} V")
    for wake in WAKES:
        figure(f"{wake}_mv", transistors[wake])
    for name, value in instance.items():
        figure(f"{name}_mv", 1e3 * value)
    figure("static_error_transistors_mv", error_t)
    figure("static_error_model_mv", error_m)
    figure("points_left_out", left_out)
    figure("difference_mv", difference)


if __name__ == "__main__":
    try:
        main()
    except (characterise.SimulationError, MeasureError, extract.ExtractError) as error:
        log(f"agreement: error: {error}")
        sys.exit(1)
