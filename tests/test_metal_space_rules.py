"""The wide-metal spacing check that stands in for the kit deck's M1.e, M1.f, Mn.e
and Mn.f, on a copy of the output stage with a planted spacing slip. `make
layout-rules` runs the same check on the drawn stage itself.

The planted case reads the kit PCells that `make layout` puts in build/layout/cells.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools/metal_space_rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
SLIP = ROOT / "tests/cases/sink_vss_strip_close.patch"


def check(gds):
    run = subprocess.run([PYTHON, str(TOOL), str(gds)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def draw(tmp_path, patch):
    """Draw a copy of the output stage in tmp_path, with patch applied to the copy."""
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/output_stage.tcl", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    cells = ROOT / "build/layout/cells"
    assert list(cells.glob("*.gds")), "no kit PCells in build/layout/cells: run make layout"
    (tmp_path / "cells").symlink_to(cells)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                    str(tmp_path / "layout/output_stage.tcl")],
                   cwd=tmp_path, check=True, capture_output=True)
    gds = tmp_path / "output_stage.gds"
    assert gds.stat().st_size > 0
    return gds


def test_planted_spacing_slip_is_reported(tmp_path):
    code, out = check(draw(tmp_path, SLIP))
    assert code == 1, out
    assert "M2.e: 4 violation(s)" in out
    gaps = re.findall(r"^  (\d+\.\d+) um at", out, re.M)
    assert gaps == ["0.230"] * 4, out
    # no other rule reports anything
    assert re.findall(r"^(M\d\.[ef]): [1-9]", out, re.M) == ["M2.e"], out


def test_missing_layout_fails(tmp_path):
    code, out = check(tmp_path / "none.gds")
    assert code == 2 and "no layout" in out
