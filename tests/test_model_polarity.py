# Model polarity tests on known offsets

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "akerail.va"

VDD = 3.3
CHOPPED = 2e-3
FIXED = 0.1e-3

# Offsets of the stage that is not selected, unlike the selected one's, so that a mix-up of the two shows
OTHER_CHOPPED = -1e-3
OTHER_FIXED = 0.5e-3

# The model with no offsets of its own follows its input within a few nanovolts here
TOLERANCE_MV = 0.02

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "akerail.osdi"
    print(f"compiling {SOURCE.name} with openvaf")
    result = subprocess.run([tool("openvaf"), str(SOURCE), "-o", str(target)], capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return target


def buffers():
    """Two buffers, one on each pair, each with the other pair's offsets set differently."""
    lines = []
    for pair, other, sign in (("n", "p", "+"), ("p", "n", "-")):
        lines += [f"ibias_{pair} vdd ibias_{pair} 10u",
                  f"vsrc_{pair} src_{pair} 0 {{vdd/2 {sign} 0.4}}",
                  f"rsrc_{pair} src_{pair} vin_{pair} 10k",
                  f"ndut_{pair} vdd 0 ibias_{pair} pd vin_{pair} vout_{pair} vout_{pair} pol akerail_model"
                  f" vos_{pair}_chopped={CHOPPED:g} vos_{pair}_fixed={FIXED:g}"
                  f" vos_{other}_chopped={OTHER_CHOPPED:g} vos_{other}_fixed={OTHER_FIXED:g}"]
    return "\n".join(lines)


def simulate(folder, osdi, name, text, names):
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / f"{name}.sp").write_text(text)
    print(f"ngspice {name}.sp")
    result = subprocess.run([tool("ngspice"), "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error\b|aborted|timestep too small", output,
                                           re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice {name}.sp failed:\n{output}")
    figures = {key: float(value) for key, value in FIGURE.findall(output)}
    print("  " + ", ".join(f"{key} = {value:.5g}" for key, value in figures.items()))
    missing = [name for name in names if name not in figures]
    if missing:
        pytest.fail(f"ngspice {name}.sp printed no {', '.join(missing)}:\n{output}")
    return figures


def expected(low):
    """Output less input in mV, at POL low or high."""
    return 1e3 * (FIXED + CHOPPED if low else FIXED - CHOPPED)


def test_polarity_follows_power_down(tmp_path, osdi):
    names = [f"{state}_{pair}" for state in ("low", "high", "held") for pair in "np"]
    names += ["chop_low", "chop_high", "chop_held"]
    echoes = "\n".join(f'echo "{name} = $&{name}"' for name in names)

    # POL low in the first power-down, high in the second, low again while PD is low
    deck = f"""Akerail model offsets at both polarities
.model akerail_model akerail
.param vdd={VDD}
vdd vdd 0 {{vdd}}
vpd pd 0 pwl(0 {{vdd}} 1u {{vdd}} 1.01u 0 6u 0 6.01u {{vdd}} 7u {{vdd}} 7.01u 0)
vpol pol 0 pwl(0 0 6.3u 0 6.31u {{vdd}} 10u {{vdd}} 10.01u 0)
{buffers()}
.control
tran 10n 14u 0 50n
let error_n = (v(vout_n) - v(vin_n)) * 1000
let error_p = (v(vout_p) - v(vin_p)) * 1000
meas tran low_n avg error_n from=5.5u to=6u
meas tran low_p avg error_p from=5.5u to=6u
meas tran high_n avg error_n from=9.5u to=10u
meas tran high_p avg error_p from=9.5u to=10u
meas tran held_n avg error_n from=13.5u to=14u
meas tran held_p avg error_p from=13.5u to=14u
meas tran chop_low avg v(ndut_n#chop) from=5.5u to=6u
meas tran chop_high avg v(ndut_n#chop) from=9.5u to=10u
meas tran chop_held avg v(ndut_n#chop) from=13.5u to=14u
{echoes}
.endc
.end
"""
    figures = simulate(tmp_path / "transient", osdi, "polarity", deck, names)
    for pair in "np":
        assert figures[f"low_{pair}"] == pytest.approx(expected(True), abs=TOLERANCE_MV)
        assert figures[f"high_{pair}"] == pytest.approx(expected(False), abs=TOLERANCE_MV)
        assert abs(figures[f"held_{pair}"] - figures[f"high_{pair}"]) < 1e-3
    assert figures["chop_low"] < 0.1 * VDD
    assert figures["chop_high"] > 0.9 * VDD
    assert figures["chop_held"] > 0.9 * VDD


@pytest.mark.parametrize("pol", [0, 1])
def test_operating_point_takes_pol(tmp_path, osdi, pol):
    deck = f"""Akerail model offsets in an operating point with PD low
.model akerail_model akerail
.param vdd={VDD}
vdd vdd 0 {{vdd}}
vpd pd 0 0
vpol pol 0 {pol * VDD}
{buffers()}
.control
op
let offset_n = (v(vout_n) - v(vin_n)) * 1000
let offset_p = (v(vout_p) - v(vin_p)) * 1000
let chop = v(ndut_n#chop)
echo "offset_n = $&offset_n"
echo "offset_p = $&offset_p"
echo "chop = $&chop"
.endc
.end
"""
    figures = simulate(tmp_path / f"op_{pol}", osdi, "operating_point", deck, ["offset_n", "offset_p", "chop"])
    for pair in "np":
        assert figures[f"offset_{pair}"] == pytest.approx(expected(pol == 0), abs=TOLERANCE_MV)
    assert figures["chop"] == pytest.approx(pol * VDD, abs=0.01)
