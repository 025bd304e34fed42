# Measurement script tests on synthetic waveforms

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")


def measure(script, *arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, str(ROOT / "measure" / f"{script}.py"), *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(f"$ {' '.join(command[1:])}  (exit {result.returncode})")
    print(result.stderr, end="")

    # Parse the figures and reject anything else on stdout
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"stdout line is not a figure: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    print(figures)
    return result.returncode, figures, result.stderr


def assert_fails(script, *arguments, message):
    code, figures, stderr = measure(script, *arguments)
    assert code != 0
    assert figures == {}
    assert message in stderr


# Hand-over

def test_handover_worst_first():
    code, figures, _ = measure("handover", CASES / "handover_worst_first.txt")
    assert code == 0
    assert figures["transitions_rising"] == 1
    assert figures["transitions_falling"] == 1
    assert figures["step_mv"] == pytest.approx(26.0, abs=0.3)


def test_handover_worst_last():
    code, figures, _ = measure("handover", CASES / "handover_worst_last.txt")
    assert code == 0
    assert figures["step_mv"] == pytest.approx(24.0, abs=0.3)


def test_handover_sel_glitch_counts_twice():
    code, figures, _ = measure("handover", CASES / "handover_sel_glitch.txt")
    assert code == 0
    assert figures["transitions_rising"] == 3
    assert figures["transitions_falling"] == 1


def test_handover_no_switch_gives_counts_only():
    code, figures, stderr = measure("handover", CASES / "handover_no_switch.txt")
    assert code == 1
    assert figures == {"transitions_rising": 0, "transitions_falling": 0}
    assert "never crosses" in stderr


def test_handover_missing_column():
    assert_fails("handover", CASES / "handover_missing_column.txt", message="missing column sel")


def test_handover_garbled():
    assert_fails("handover", CASES / "handover_garbled.txt", message="line 151")


def test_handover_ignores_power_up():
    code, figures, _ = measure("handover", CASES / "handover_power_up.txt")
    assert code == 0
    assert figures["transitions_rising"] == 1
    assert figures["transitions_falling"] == 1
    assert figures["step_mv"] == pytest.approx(26.0, abs=0.3)


def test_handover_kickback_worst_first():
    code, figures, _ = measure("handover", CASES / "handover_kick_worst_first.txt")
    assert code == 0
    assert figures["kickback_mv"] == pytest.approx(4.4, abs=0.05)
    assert figures["step_mv"] == pytest.approx(26.0, abs=0.3)


def test_handover_kickback_worst_last():
    code, figures, _ = measure("handover", CASES / "handover_kick_worst_last.txt")
    assert code == 0
    assert figures["kickback_mv"] == pytest.approx(3.0, abs=0.05)


def test_handover_kickback_before_the_edge():
    code, figures, _ = measure("handover", CASES / "handover_kick_early.txt")
    assert code == 0
    assert figures["kickback_mv"] == pytest.approx(2.8, abs=0.05)


def test_handover_kickback_missing_source():
    assert_fails("handover", CASES / "handover_kick_missing_column.txt", message="missing column src")


def test_handover_kickback_garbled_source():
    assert_fails("handover", CASES / "handover_kick_garbled.txt", message="line 135 is not numeric")


def test_handover_missing_file(tmp_path):
    assert_fails("handover", tmp_path / "handover.txt", message="file not found")


def test_handover_no_header(tmp_path):
    lines = (CASES / "handover_worst_first.txt").read_text().splitlines()
    path = tmp_path / "handover.txt"
    path.write_text("\n".join(lines[1:]) + "\n")
    assert_fails("handover", path, message="no header line")


# Slew

def test_slew_known():
    code, figures, _ = measure("slew", CASES / "slew_known.txt")
    assert code == 0
    assert figures["rise_v_per_us"] == pytest.approx(2.0, rel=0.01)
    assert figures["fall_v_per_us"] == pytest.approx(1.3, rel=0.01)


def test_slew_stuck_output():
    assert_fails("slew", CASES / "slew_stuck.txt", message="does not follow")


def test_slew_missing_column():
    assert_fails("slew", CASES / "slew_missing_column.txt", message="missing column vout")


def test_slew_garbled():
    assert_fails("slew", CASES / "slew_garbled.txt", message="NaN")


def test_slew_missing_file(tmp_path):
    assert_fails("slew", tmp_path / "slew.txt", message="file not found")


# Wake-up

def test_wake_plain():
    code, figures, _ = measure("wake", CASES / "wake_plain.txt")
    assert code == 0
    assert figures["wake_us"] == pytest.approx(1.660, abs=0.01)


def test_wake_late_bump_sets_last_exit():
    code, figures, _ = measure("wake", CASES / "wake_late_bump.txt")
    assert code == 0
    assert figures["wake_us"] == pytest.approx(3.350, abs=0.01)


def test_wake_asleep():
    assert_fails("wake", CASES / "wake_asleep.txt", message="did not wake")


def test_wake_short_data():
    assert_fails("wake", CASES / "wake_short.txt", message="10 us needed")


def test_wake_missing_column():
    assert_fails("wake", CASES / "wake_missing_column.txt", message="missing column pd")


def test_wake_garbled():
    assert_fails("wake", CASES / "wake_garbled.txt", message="line 101")


def test_wake_missing_file(tmp_path):
    assert_fails("wake", tmp_path / "wake.txt", message="file not found")


# Gray-level function

def test_function_worst_first():
    code, figures, stderr = measure("function", CASES / "function_worst_first.txt")
    assert code == 0
    assert figures["error_mv"] == pytest.approx(12.0, abs=0.05)
    assert stderr.count("plateau ") == 8


def test_function_worst_last():
    code, figures, _ = measure("function", "--steps", 8, CASES / "function_worst_last.txt")
    assert code == 0
    assert figures["error_mv"] == pytest.approx(11.0, abs=0.05)


def test_function_ignores_the_next_edge():
    code, figures, _ = measure("function", CASES / "function_edge_samples.txt")
    assert code == 0
    assert figures["error_mv"] == pytest.approx(0.1, abs=0.01)


def test_function_wrong_step_count():
    assert_fails("function", "--steps", 7, CASES / "function_worst_first.txt", message="expected 7")


def test_function_missing_column():
    assert_fails("function", CASES / "function_missing_column.txt", message="missing column vin")


def test_function_short_file():
    assert_fails("function", CASES / "function_short.txt", message="only 3 data rows")


def test_function_missing_file(tmp_path):
    assert_fails("function", tmp_path / "function.txt", message="file not found")


# Stability

def test_stability_n_worst_last():
    code, figures, _ = measure("stability", CASES / "stability_n_worst_last")
    assert code == 0
    assert figures["pm_n_deg"] == pytest.approx(52.5, abs=0.2)
    assert figures["pm_p_deg"] == pytest.approx(47.0, abs=0.2)


def test_stability_n_worst_first():
    code, figures, _ = measure("stability", CASES / "stability_n_worst_first")
    assert code == 0
    assert figures["pm_n_deg"] == pytest.approx(55.0, abs=0.2)
    assert figures["pm_p_deg"] == pytest.approx(58.0, abs=0.2)


def test_stability_loop_gain_worst_first():
    code, figures, _ = measure("stability", CASES / "stability_gain_worst_first")
    assert code == 0
    assert figures["loop_gain_n_db"] == pytest.approx(61.21, abs=0.05)
    assert figures["loop_gain_p_db"] == pytest.approx(55.23, abs=0.05)
    assert figures["pm_n_deg"] == pytest.approx(60.0, abs=0.2)


def test_stability_loop_gain_worst_last():
    code, figures, _ = measure("stability", CASES / "stability_gain_worst_last")
    assert code == 0
    assert figures["loop_gain_n_db"] == pytest.approx(61.21, abs=0.05)
    assert figures["loop_gain_p_db"] == pytest.approx(55.23, abs=0.05)


def test_stability_loop_gain_needs_100hz():
    assert_fails("stability", CASES / "stability_no_100hz", message="does not cover 100 Hz")


def test_stability_wrong_sel():
    assert_fails("stability", CASES / "stability_wrong_sel", message="not selected")


def test_stability_no_p_file():
    assert_fails("stability", CASES / "stability_no_p", message="no stab_p")


def test_stability_low_gain():
    assert_fails("stability", CASES / "stability_low_gain", message="not above 1")


def test_stability_missing_column():
    assert_fails("stability", CASES / "stability_missing_column", message="missing column im")


def test_stability_garbled():
    assert_fails("stability", CASES / "stability_garbled", message="not numeric")


def test_stability_missing_files(tmp_path):
    assert_fails("stability", tmp_path, message="no stab_*.txt")


# Polarity change

def test_polarity_worst_first():
    code, figures, stderr = measure("polarity", CASES / "polarity_worst_first.txt")
    assert code == 0
    assert figures["changes"] == 2
    assert figures["hold_edges"] == 2
    assert figures["wake_us"] == pytest.approx(1.660, abs=0.01)
    assert figures["hold_mv"] == pytest.approx(3.0, abs=0.05)
    assert stderr.count("wake-up not judged") == 1


def test_polarity_worst_last():
    code, figures, _ = measure("polarity", CASES / "polarity_worst_last.txt")
    assert code == 0
    assert figures["wake_us"] == pytest.approx(1.956, abs=0.01)
    assert figures["hold_mv"] == pytest.approx(2.6, abs=0.05)


def test_polarity_hold_ends_before_power_down():
    code, figures, _ = measure("polarity", CASES / "polarity_release_early.txt")
    assert code == 0
    assert figures["hold_mv"] == pytest.approx(3.0, abs=0.05)


def test_polarity_no_change():
    assert_fails("polarity", CASES / "polarity_no_change.txt", message="no change is judged")


def test_polarity_no_edge_while_awake():
    assert_fails("polarity", CASES / "polarity_no_hold.txt", message="no hold is judged")


def test_polarity_latch_stuck():
    assert_fails("polarity", CASES / "polarity_latch_stuck.txt", message="CHOP is low at 17.000 us")


def test_polarity_chop_moves_in_hold():
    assert_fails("polarity", CASES / "polarity_chop_follows.txt", message="CHOP changes at 7.050 us")


def test_polarity_asleep():
    assert_fails("polarity", CASES / "polarity_asleep.txt", message="did not wake after 21.000 us")


def test_polarity_short_data():
    assert_fails("polarity", CASES / "polarity_short.txt", message="2 us needed")


def test_polarity_missing_column():
    assert_fails("polarity", CASES / "polarity_missing_column.txt", message="missing column chop")


def test_polarity_garbled():
    assert_fails("polarity", CASES / "polarity_garbled.txt", message="line 401")


def test_polarity_missing_file(tmp_path):
    assert_fails("polarity", tmp_path / "polarity.txt", message="file not found")


# Run folder from SIGNOFF_DIR

@pytest.mark.parametrize("script, case, name, expected", [
    ("handover", "handover_worst_first.txt", "step_mv", 26.0),
    ("slew", "slew_known.txt", "rise_v_per_us", 2.0),
    ("wake", "wake_plain.txt", "wake_us", 1.66),
    ("function", "function_worst_last.txt", "error_mv", 11.0),
    ("polarity", "polarity_worst_first.txt", "wake_us", 1.66),
])
def test_signoff_dir(tmp_path, script, case, name, expected):
    shutil.copy(CASES / case, tmp_path / f"{script}.txt")
    code, figures, _ = measure(script, folder=tmp_path)
    assert code == 0
    assert figures[name] == pytest.approx(expected, rel=0.02)


def test_signoff_dir_stability(tmp_path):
    for path in (CASES / "stability_n_worst_first").glob("stab_*.txt"):
        shutil.copy(path, tmp_path / path.name)
    code, figures, _ = measure("stability", folder=tmp_path)
    assert code == 0
    assert figures["pm_p_deg"] == pytest.approx(58.0, abs=0.2)
