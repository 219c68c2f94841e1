"""Merging of parallel MOS fingers in an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_parallel  # noqa: E402

CASE = ROOT / "tests/cases/merge_fingers.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_merge_across_orientation():
    out, count, dropped = merge_parallel.merge(CASE.read_text().splitlines(keepends=True))
    merged = devices(out)
    assert count == 3 and dropped == 1
    # X0 and X1 are one finger geometry seen from either end
    first = [d for d in merged if d[0] == "X0"][0]
    assert first[-1] == "m=2"
    assert first[1:4] == ["A", "G", "B"] and "ad=0.38p" in first and "as=0.68p" in first
    # a different diffusion share or length stays apart
    assert [d for d in merged if d[0] == "X2"][0][-1] == "m=1"
    assert [d for d in merged if d[0] == "X4"][0][-1] == "m=1"
    assert not [d for d in merged if d[0] == "X3"]


def test_capacitors_and_subckt_lines_kept():
    out, _, _ = merge_parallel.merge(CASE.read_text().splitlines(keepends=True))
    text = "".join(out)
    assert "C0 A VSS 1.5f" in text
    assert text.count(".subckt cell") == 1 and ".ends" in text


def test_netlist_without_mos_fails(tmp_path):
    empty = tmp_path / "none.spice"
    empty.write_text(".subckt cell A VSS\nC0 A VSS 1f\n.ends\n")
    run = subprocess.run([sys.executable, str(ROOT / "tools/merge_parallel.py"), str(empty),
                          "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "no MOS device" in run.stderr


def test_multiplied_finger_is_refused():
    with pytest.raises(ValueError):
        merge_parallel.merge(["X0 A G B VSS sg13_lv_nmos w=2u l=0.5u m=2\n"])
