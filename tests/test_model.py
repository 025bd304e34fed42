# Model extraction tests on synthetic curves

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import characterise  # noqa: E402
import extract  # noqa: E402
from extract import ExtractError  # noqa: E402
from waveform import MeasureError, read_wrdata  # noqa: E402


# zero crossings and slopes

def test_zero_crossing_of_a_line():
    x = np.linspace(-1e-3, 1e-3, 201)
    assert extract.zero_crossing(x, 4.0 * (x - 0.37e-3)) == pytest.approx(0.37e-3, abs=1e-9)


def test_zero_crossing_keeps_the_sign():
    x = np.linspace(-1e-3, 1e-3, 201)
    assert extract.zero_crossing(x, -4.0 * (x + 0.37e-3)) == pytest.approx(-0.37e-3, abs=1e-9)


def test_zero_crossing_of_a_falling_sweep():
    x = np.linspace(1e-3, -1e-3, 201)
    assert extract.zero_crossing(x, x - 0.2e-3) == pytest.approx(0.2e-3, abs=1e-9)


def test_zero_crossing_on_a_sample():
    x = np.linspace(-1, 1, 101)
    assert extract.zero_crossing(x, x - 0.5) == pytest.approx(0.5, abs=1e-12)


def test_zero_crossing_missing():
    x = np.linspace(0, 1, 11)
    with pytest.raises(ExtractError, match="never crosses zero"):
        extract.zero_crossing(x, x + 1)


def test_zero_crossing_twice():
    x = np.linspace(-1, 1, 101)
    with pytest.raises(ExtractError, match="crosses zero 2 times"):
        extract.zero_crossing(x, x * x - 0.25)
    with pytest.raises(ExtractError, match="crosses zero 2 times"):
        extract.zero_crossing(x, x * x - 0.2401)


def test_garbled_curve_fails():
    x = np.linspace(-1, 1, 11)
    y = x.copy()
    y[4] = np.nan
    with pytest.raises(ExtractError, match="NaN"):
        extract.zero_crossing(x, y)
    with pytest.raises(ExtractError, match="differ in shape"):
        extract.slope_at(x, y[:-1], 0.0, 0.5)


def test_slope_at_a_point():
    x = np.linspace(0, 3.3, 3301)
    y = 2.5e-3 * (x - 1.2) ** 2
    assert extract.slope_at(x, y, 2.0, 0.01) == pytest.approx(2 * 2.5e-3 * 0.8, rel=1e-3)


def test_slope_needs_points():
    x = np.linspace(0, 1, 11)
    with pytest.raises(ExtractError, match="fewer than 3 points"):
        extract.slope_at(x, x, 0.5, 0.05)


# current limits

@pytest.mark.parametrize("high, low", [(22e-6, -15e-6), (15e-6, -22e-6)])
def test_limits_of_a_tanh_curve(high, low):
    x = np.linspace(-0.6, 0.6, 1201)
    gm = 400e-6
    depth = -low
    y = np.where(x > 0, high * np.tanh(gm * x / high), depth * np.tanh(gm * x / depth))
    top, bottom = extract.limits(x, y)
    assert top == pytest.approx(high, rel=1e-3)
    assert bottom == pytest.approx(low, rel=1e-3)


def test_limits_of_a_line_fail():
    x = np.linspace(-0.6, 0.6, 121)
    with pytest.raises(ExtractError, match="does not limit"):
        extract.limits(x, 80e-6 * x)


# detector

def hysteresis(rise, fall):
    up = np.linspace(1.35, 1.95, 601)
    down = up[::-1]
    return up, np.where(up > rise, 3.3, 0.0), down, np.where(down > fall, 3.3, 0.0)


def test_thresholds_of_a_hysteresis_loop():
    rise, fall = extract.thresholds(*hysteresis(1.6703, 1.6281), 1.65)
    assert rise == pytest.approx(1.6703, abs=1.1e-3)
    assert fall == pytest.approx(1.6281, abs=1.1e-3)


def test_thresholds_swapped_fail():
    with pytest.raises(ExtractError, match="not above falling"):
        extract.thresholds(*hysteresis(1.6281, 1.6703), 1.65)


def test_thresholds_with_a_glitch_fail():
    up, sel_up, down, sel_down = hysteresis(1.6703, 1.6281)
    sel_up[100] = 3.3
    with pytest.raises(ExtractError, match="3 transitions on the rising sweep"):
        extract.thresholds(up, sel_up, down, sel_down, 1.65)


def test_detector_fold_lies_at_vhalf():
    vhalf, loop_h = 0.021, 2.0
    k = extract.detector_slope(vhalf, loop_h)

    def states(x):
        s = np.linspace(-1, 1, 200000)
        f = np.tanh(k * x + loop_h * s) - s
        return np.count_nonzero(np.sign(f[1:]) != np.sign(f[:-1]))

    assert states(0.0) == 3
    assert states(0.98 * vhalf) == 3
    assert states(1.02 * vhalf) == 1
    assert states(-1.02 * vhalf) == 1


def test_detector_tau_from_an_independent_integration():
    vhalf, loop_h, tau = 0.021, 2.0, 57e-9
    k = extract.detector_slope(vhalf, loop_h)
    low, high = -0.2, 0.2

    # Integrate ds/dt = (tanh(k x + h s) - s)/tau by forward Euler in seconds
    state = -1.0
    for _ in range(500):
        state = math.tanh(k * low + loop_h * state)
    step, time = 1e-12, 0.0
    while state < 0:
        state += step * (math.tanh(k * high + loop_h * state) - state) / tau
        time += step
    assert extract.detector_tau(time, low, high, vhalf, loop_h) == pytest.approx(tau, rel=2e-3)


def test_detector_step_inside_the_folds_fails():
    with pytest.raises(ExtractError, match="must cross both folds"):
        extract.detector_tau(40e-9, -0.01, 0.2, 0.021, 2.0)


# time and frequency

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 3e-6, 30001)
    tau = 0.12e-6
    x = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / tau))
    assert extract.settle_time(t, x, 1e-6, 0.05) == pytest.approx(tau * math.log(20), rel=2e-3)


def test_settle_time_never_settled_fails():
    t = np.linspace(0, 3e-6, 301)
    x = np.where(t < 2.9e-6, 0.0, 1.0) + np.where(t > 2.995e-6, 0.5, 0.0)
    with pytest.raises(ExtractError, match="too near the end"):
        extract.settle_time(t, x, 1e-6, 0.05)


def test_first_crossing_after_a_time():
    t = np.linspace(0, 2e-6, 2001)
    x = np.sin(2 * np.pi * 1e6 * t)
    assert extract.first_crossing(t, x, 0.0, 0.25e-6) == pytest.approx(0.5e-6, abs=1e-12)


def test_capacitance_from_a_current():
    f = np.logspace(4, 5, 11)
    assert extract.capacitance(f, 2 * np.pi * f * 8.2e-12) == pytest.approx(8.2e-12, rel=1e-9)


def test_corner_of_a_single_pole():
    f = np.logspace(3, 9, 241)
    magnitude = 88e-6 / np.abs(1 + 1j * f / 10e6)
    assert extract.corner_frequency(f, magnitude) == pytest.approx(10e6, rel=1e-2)


def test_corner_of_a_mirror_doublet():
    f = np.logspace(3, 9, 241)
    s = 1j * f / 7e6
    magnitude = 84e-6 * np.abs((1 + s / 2) / (1 + s))
    assert extract.corner_frequency(f, magnitude) / math.sqrt(2) == pytest.approx(7e6, rel=1e-2)


def test_corner_never_reached_fails():
    f = np.logspace(3, 6, 61)
    with pytest.raises(ExtractError, match="does not fall 3 dB"):
        extract.corner_frequency(f, 1 / np.abs(1 + 1j * f / 1e9))


def test_quadratic_through_three_offsets():
    levels = [1.8, 2.45, 3.1]
    values = [0.5e-3 - 0.2e-3 * (x - 2.45) + 0.3e-3 * (x - 2.45) ** 2 for x in levels]
    assert extract.quadratic(levels, values, 2.45) == pytest.approx((0.5e-3, -0.2e-3, 0.3e-3), abs=1e-12)


# decks and inputs

DECK = """Akerail test deck
.include circuit/akerail.spice
vdd vdd 0 {vdd}
xdut vdd 0 ibias pd vin vout vout akerail
.nodeset v(xdut.outn)=2.5 v(xdut.outp)=2.5
.nodeset v(vout)=1.0
+ v(xdut.sel)=0
.nodeset v(vin)=1.0
.control
let vsel = v(xdut.sel)
.endc
.end
"""


def test_model_deck_replaces_the_buffer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    text = characterise.with_model(DECK, "/run/akerail_tt.model")
    assert "ndut vdd 0 ibias pd vin vout vout akerail_model" in text
    assert ".include /run/akerail_tt.model" in text
    assert ".nodeset v(vin)=1.0" in text
    assert "xdut" not in text
    assert "v(ndut#sel)" in text


def test_model_deck_drops_ties_to_inner_nets(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    tied = DECK.replace(".control\n", "vtie_d tie_d 0 0\nrtie_d xdut.xpolarity.d tie_d 100\n.control\n")
    text = characterise.with_model(tied, "/run/akerail_tt.model")
    assert "vtie_d tie_d 0 0" in text
    assert "rtie_d" not in text


def test_model_deck_with_two_buffers_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    twice = DECK.replace(".end\n", "xdut vdd 0 ibias pd vin vout vout akerail\n.end\n")
    with pytest.raises(characterise.SimulationError, match="found 2"):
        characterise.with_model(twice, "/run/akerail_tt.model")


def test_model_card_needs_every_parameter(tmp_path):
    parameters = {name: 1.0 for name in characterise.MODEL_PARAMETERS if name != "cmiller"}
    with pytest.raises(MeasureError, match="no value for cmiller"):
        characterise.write_card(tmp_path, "tt", parameters)


def test_falling_sweep_read_as_falling(tmp_path):
    path = tmp_path / "static_down.txt"
    rows = "\n".join(f"{v:.4f} {v:.4f} {v + 1e-5:.6f}" for v in np.linspace(3.1, 0.2, 30))
    path.write_text("v-sweep v(vin) v(vout)\n" + rows + "\n")
    data = read_wrdata(path, ["v(vin)", "v(vout)"], increasing=False)
    assert data["v(vin)"][0] == pytest.approx(3.1)
    with pytest.raises(MeasureError, match="decreases"):
        read_wrdata(path, ["v(vin)", "v(vout)"])


def test_characterise_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0
    assert "not set: SIGNOFF_HEADER" in result.stderr
    assert result.stdout == ""
