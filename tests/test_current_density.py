# Current-density check of the output path in the drawing script

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "strip_narrowed.patch"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
ROW = re.compile(r"^(.+?)\s+(Metal\d|TopMetal1|Cont|Via\d|TopVia1)\s+(\d+\.\d+)\s+(\S+)\s+(\S+)\s+(\S+ mA/(?:um|cut))$")


def copy_project(folder):
    # Copy the drawing script and the netlists it reads
    (folder / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "draw.py", folder / "layout" / "draw.py")
    shutil.copytree(ROOT / "circuit", folder / "circuit")
    print(f"copied layout/draw.py and circuit/ to {folder}", flush=True)


def draw(folder):
    # Run KLayout with the kit's PCells on the copy
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH, so the drawing script cannot run")
    if not KIT_KLAYOUT.is_dir():
        pytest.fail(f"the kit's KLayout folder {KIT_KLAYOUT} is missing")
    (folder / "build" / "tmp").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT), TMPDIR=str(folder / "build" / "tmp"))
    environment.pop("AKERAIL_ROOT", None)
    environment.pop("AKERAIL_CELLS", None)
    command = [klayout, "-zz", "-r", str(folder / "layout" / "draw.py")]
    print(f"$ klayout -zz -r {folder / 'layout' / 'draw.py'}", flush=True)
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, end="", flush=True)
    print(result.stderr, end="", flush=True)
    print(f"exit status {result.returncode}", flush=True)
    return result


def read_table(folder):
    # Parse every row of the table, and reject a line that is not one
    path = folder / "build" / "gds" / "current_density.txt"
    assert path.is_file(), f"{path} was not written"
    lines = path.read_text().splitlines()
    assert lines[2].split()[:6] == ["segment", "layer", "mA", "drawn", "required", "limit"]
    rows = {}
    for line in lines[3:]:
        match = ROW.match(line)
        assert match, f"unexpected table line: {line!r}"
        segment, layer, current, drawn, need = match.group(1, 2, 3, 4, 5)
        rows[segment] = (layer, float(current), float(drawn), float(need))
    return rows


def test_clean_drawing_meets_the_limits(tmp_path):
    copy_project(tmp_path)
    result = draw(tmp_path)
    assert result.returncode == 0, "the unpatched drawing script stopped"
    assert "current density exceeded" not in result.stderr
    rows = read_table(tmp_path)
    print(f"{len(rows)} segments in the table", flush=True)
    for name in ("MP inner drain strip", "MN inner drain strip", "VOUT column", "buffer VOUT track to the pin",
                 "buffer VDD track to the pin", "buffer VSS track to the pin"):
        assert name in rows, f"{name} is missing from the table"
    for segment, (layer, current, drawn, need) in rows.items():
        assert current > 0.0, segment
        assert drawn >= need, f"{segment} is drawn {drawn} for {need} needed"


def test_narrowed_strip_stops_the_drawing(tmp_path):
    copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=tmp_path, check=True)
    print(f"applied {PATCH.name}", flush=True)
    result = draw(tmp_path)
    assert result.returncode != 0, "the narrowed strip was drawn without an error"
    assert "current density exceeded on the output path: MN inner drain strip (Metal1) is 0.16 um" in result.stderr
    assert "MP inner drain strip" not in result.stderr, "a segment that the patch leaves alone was flagged"
