# Agreement measurement tests on synthetic sweeps

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import agreement  # noqa: E402
import characterise  # noqa: E402
from extract import ExtractError  # noqa: E402
from waveform import MeasureError  # noqa: E402

VDD = 3.3


def compare(case):
    print(f"comparing the runs of {case}")
    result = agreement.compare(CASES / case, VDD)
    print(f"  difference {result[0]:.4f} mV at {result[1][0]}, {result[1][1]}, VIN = {result[2]:.3f} V, "
          f"{result[3]} points left out")
    return result


# part offsets

def test_instance_offsets_known_answer():
    transistors = {"offset_n": 0.3, "offset_n_inv": -0.22, "offset_p": -0.45, "offset_p_inv": 0.47}
    model = {"offset_n": -0.2, "offset_n_inv": -0.2, "offset_p": 0.2, "offset_p_inv": 0.2}
    result = agreement.instance_offsets(transistors, model)
    assert result["vos_n_fixed"] == pytest.approx(0.24e-3, abs=1e-12)
    assert result["vos_n_chopped"] == pytest.approx(0.26e-3, abs=1e-12)
    assert result["vos_p_fixed"] == pytest.approx(-0.19e-3, abs=1e-12)
    assert result["vos_p_chopped"] == pytest.approx(-0.46e-3, abs=1e-12)


def test_wake_offsets_read():
    offsets = agreement.wake_offsets(CASES / "agreement_known", "transistors")
    assert offsets == {"offset_n": 0.1, "offset_p": -0.3, "offset_n_inv": -0.1, "offset_p_inv": 0.2}


def test_wake_offset_garbled_fails():
    with pytest.raises(MeasureError, match="wake_offset_p_inv_mv is nan"):
        agreement.wake_offsets(CASES / "agreement_wake_garbled", "transistors")


def test_wake_offset_missing_fails():
    with pytest.raises(characterise.SimulationError, match="printed no wake_offset_p_inv_mv"):
        agreement.wake_offsets(CASES / "agreement_wake_missing", "transistors")


# static error comparison

def test_compare_known_answer():
    difference, (polarity, direction, _), vin, left_out, errors = compare("agreement_known")
    assert difference == pytest.approx(0.25, abs=1e-6)
    assert (polarity, direction) == ("POL high", "down")
    assert vin == pytest.approx(1.0, abs=1e-6)
    assert left_out == 2
    assert errors[0] == pytest.approx(0.3, abs=1e-6)


def test_compare_worst_first():
    difference, (polarity, direction, _), vin, _, _ = compare("agreement_worst_first")
    assert difference == pytest.approx(0.31, abs=1e-6)
    assert (polarity, direction, vin) == ("POL low", "up", pytest.approx(0.3))


def test_compare_worst_last():
    difference, (polarity, direction, _), vin, _, _ = compare("agreement_worst_last")
    assert difference == pytest.approx(0.31, abs=1e-6)
    assert (polarity, direction, vin) == ("POL high", "down", pytest.approx(2.9))


def test_compare_other_pair_fails():
    with pytest.raises(MeasureError, match="selects the other pair at 10 points"):
        compare("agreement_other_pair")


def test_compare_missing_column_fails():
    with pytest.raises(MeasureError, match="missing column sel"):
        compare("agreement_missing_column")


def test_compare_garbled_fails():
    with pytest.raises(MeasureError, match="static_down_0.txt"):
        compare("agreement_garbled")


def test_compare_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        agreement.compare(tmp_path, VDD)


# largest difference of two sets of curves

def curve(values, start=0.2, stop=3.1):
    vin = np.linspace(start, stop, len(values))
    return vin, np.asarray(values, dtype=float)


def test_largest_difference_interpolates_the_model():
    vin = np.linspace(0.2, 3.1, 30)
    transistors = [(vin, 0.1 * vin)]
    model = [(np.linspace(0.2, 3.1, 59), 0.1 * np.linspace(0.2, 3.1, 59) + 0.02)]
    difference, index, _ = characterise.largest_difference(transistors, model)
    assert difference == pytest.approx(0.02, abs=1e-9)
    assert index == 0


@pytest.mark.parametrize("first, last, index", [(0.4, 0.3, 0), (0.3, 0.4, 1)])
def test_largest_difference_picks_the_worst(first, last, index):
    flat = curve(np.zeros(30))
    transistors = [flat, flat]
    model = [curve(np.where(np.arange(30) == 3, first, 0.0)), curve(np.where(np.arange(30) == 25, -last, 0.0))]
    difference, found, _ = characterise.largest_difference(transistors, model)
    assert difference == pytest.approx(0.4)
    assert found == index


def test_largest_difference_with_nan_fails():
    values = np.zeros(30)
    values[7] = np.nan
    with pytest.raises(ExtractError, match="NaN"):
        characterise.largest_difference([curve(np.zeros(30))], [curve(values)])


def test_largest_difference_needs_as_many_curves():
    with pytest.raises(MeasureError, match="2 curves of the transistors against 1"):
        characterise.largest_difference([curve(np.zeros(30))] * 2, [curve(np.zeros(30))])


def test_largest_difference_needs_the_whole_span():
    with pytest.raises(MeasureError, match="short of"):
        characterise.largest_difference([curve(np.zeros(30))], [curve(np.zeros(30), stop=2.0)])
