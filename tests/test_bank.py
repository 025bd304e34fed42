# Bank record measurement tests on synthetic runs

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import bank  # noqa: E402
import characterise  # noqa: E402
from waveform import MeasureError, read_wrdata  # noqa: E402

VDD = 3.3
COLUMNS = ["time"] + [f"v(tap{tap})" for tap in range(10)]


def frame_errors(name):
    print(f"reading {name}")
    data = read_wrdata(CASES / name, COLUMNS)
    errors, spread = bank.frame_errors(bank.line_errors(data, VDD, 8), 2)
    print(f"  worst frame error {1e3 * np.max(np.abs(errors)):.4f} mV, spread {1e3 * spread:.4f} mV")
    return errors, spread


# offsets of the samples

def test_first_samples_in_order():
    folders = bank.first_samples(CASES / "bank_samples", 10)
    assert [folder.name for folder in folders] == [f"tt_temp_125_sample_{number}" for number in range(1, 11)]


def test_first_samples_missing_one_fails():
    with pytest.raises(MeasureError, match="no run folder of sample 3"):
        bank.first_samples(CASES / "bank_samples_missing", 10)


def test_only_run_of_the_nominal_bench():
    assert bank.only_run(CASES / "bank_nominal").name == "tt_temp_125"


def test_only_run_among_many_fails():
    with pytest.raises(MeasureError, match="10 run folders, expected one"):
        bank.only_run(CASES / "bank_samples")


def test_only_run_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="0 run folders"):
        bank.only_run(tmp_path / "nominal")


def test_buffer_offsets_less_the_nominal_run():
    folders = bank.first_samples(CASES / "bank_samples", 10)
    nominal = bank.sample_offsets(bank.only_run(CASES / "bank_nominal"))
    offsets = bank.buffer_offsets([bank.sample_offsets(folder) for folder in folders], nominal)

    # Sample 4: NMOS 0.4 and -0.39 mV, PMOS -0.8 and 0.82 mV; nominal 0.03, 0.02, -0.01 and 0 mV
    assert offsets[3]["vos_n_fixed"] == pytest.approx(1e-3 * ((0.4 - 0.03) + (-0.39 - 0.02)) / 2, abs=1e-12)
    assert offsets[3]["vos_n_chopped"] == pytest.approx(1e-3 * ((0.4 - 0.03) - (-0.39 - 0.02)) / 2, abs=1e-12)
    assert offsets[3]["vos_p_fixed"] == pytest.approx(1e-3 * ((-0.8 + 0.01) + 0.82) / 2, abs=1e-12)
    assert offsets[3]["vos_p_chopped"] == pytest.approx(1e-3 * ((-0.8 + 0.01) - 0.82) / 2, abs=1e-12)


def test_garbled_offset_fails():
    with pytest.raises(characterise.SimulationError, match="offset_p_mv = '-0.0l'"):
        bank.sample_offsets(CASES / "bank_garbled" / "tt_temp_125")


def test_missing_offset_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="run.log not found"):
        bank.sample_offsets(tmp_path)


# errors at the end of the lines

def test_frame_errors_known_answer():
    errors, spread = frame_errors("bank_known.txt")
    taps = np.arange(10)
    assert errors[0, 0] == pytest.approx(1e-3 * (taps + 1), abs=1e-7)
    assert errors[0, 1] == pytest.approx(np.full(10, -2e-3), abs=1e-7)
    assert errors[1, 0] == pytest.approx(-1e-3 * (taps + 1) + 1e-4, abs=1e-7)
    assert errors[1, 1] == pytest.approx(np.full(10, 2.3e-3), abs=1e-7)
    assert spread < 1e-6


def test_worst_mean_of_the_known_record():
    errors, _ = frame_errors("bank_known.txt")
    value, name, tap = bank.worst_mean(errors)
    assert value == pytest.approx(0.15e-3, abs=1e-7)
    assert name == "negative"


@pytest.mark.parametrize("first, last, tap, name", [(3e-4, 2e-4, 0, "positive"), (2e-4, -3e-4, 9, "negative")])
def test_worst_mean_in_both_orders(first, last, tap, name):
    errors = np.zeros((2, 2, 10))
    errors[:, 0, 0] = first
    errors[:, 1, 9] = last
    value, found_name, found_tap = bank.worst_mean(errors)
    assert abs(value) == pytest.approx(3e-4)
    assert (found_name, found_tap) == (name, tap)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="before the end of line 7"):
        frame_errors("bank_short.txt")


def test_garbled_record_fails():
    with pytest.raises(MeasureError, match="bank_garbled.txt"):
        frame_errors("bank_garbled.txt")


def test_odd_frames_fail():
    with pytest.raises(MeasureError, match="do not split"):
        bank.frame_errors(np.zeros((6, 10)), 2)
