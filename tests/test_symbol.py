# Port order of the buffer symbol in its xschem netlist

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUBCIRCUIT = ROOT / "circuit" / "akerail.spice"
SYMBOLS = ROOT / "xschem"
TESTBENCH = SYMBOLS / "akerail_tb.sch"
NAME = "akerail"


class PortOrderError(Exception):
    pass


def statements(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def nodes(words):
    return [word for word in words if "=" not in word]


def subcircuit_ports(path=SUBCIRCUIT):
    for line in statements(path.read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == NAME:
            return nodes(words[2:])
    raise PortOrderError(f"{path}: no .subckt {NAME}")


def check_order(netlist, ports):
    """Raise unless the netlist has one instance of the buffer, on nets named after its ports in order."""
    instances = []
    for line in statements(netlist):
        words = nodes(line.split())
        if words[0][0].lower() == "x" and words[-1].lower() == NAME:
            instances.append(words)
    if len(instances) != 1:
        raise PortOrderError(f"{len(instances)} instances of {NAME} in the netlist, expected 1")

    # The testbench names each net after the port that it feeds
    name, *connections, _ = instances[0]
    expected = [port.lower() for port in ports]
    found = [net.lower() for net in connections]
    if found != expected:
        raise PortOrderError(f"{name} connects {' '.join(found)}, expected {' '.join(expected)}")
    return name


def netlist_testbench(folder):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not installed")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    command = [xschem, "-n", "-s", "-q", "-x", "-o", str(folder), "--rcfile", str(rcfile), str(TESTBENCH)]
    environment = {**os.environ, "XSCHEM_USER_LIBRARY_PATH": str(SYMBOLS)}
    print(f"$ {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr, end="", flush=True)
    assert result.returncode == 0, f"xschem exited with status {result.returncode}"
    path = folder / f"{TESTBENCH.stem}.spice"
    assert path.is_file(), f"xschem wrote no {path.name}"
    return path.read_text()


def test_subcircuit_ports_are_read():
    ports = subcircuit_ports()
    print(f"{SUBCIRCUIT.relative_to(ROOT)}: {NAME} {' '.join(ports)}", flush=True)
    assert len(ports) == len(set(ports)) > 0


def test_testbench_netlist_keeps_port_order(tmp_path):
    ports = subcircuit_ports()
    netlist = netlist_testbench(tmp_path)

    # Compare the instance with the .subckt line
    name = check_order(netlist, ports)
    print(f"{name}: ports in the order of {SUBCIRCUIT.relative_to(ROOT)}", flush=True)


@pytest.mark.parametrize("case, message", [
    ("symbol_ports_exchanged.spice", "xdut connects"),
    ("symbol_port_dropped.spice", "xdut connects"),
    ("symbol_missing.spice", "0 instances"),
    ("symbol_twice.spice", "2 instances"),
])
def test_check_rejects_wrong_netlists(case, message):
    print(f"checking tests/cases/{case}", flush=True)
    with pytest.raises(PortOrderError, match=message) as error:
        check_order((CASES / case).read_text(), subcircuit_ports())
    print(f"rejected: {error.value}", flush=True)


def test_check_accepts_continued_instance():
    print("checking tests/cases/symbol_continued.spice", flush=True)
    assert check_order((CASES / "symbol_continued.spice").read_text(), subcircuit_ports()) == "xdut"
