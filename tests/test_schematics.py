"""The xschem netlists match the cell netlists the schematics were drawn from."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spice2sch  # noqa: E402

CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.cir"))


def devices(text):
    """{instance: (nodes, model, sorted parameters)} with names in lower case."""
    result = {}
    for line in spice2sch.logical_lines(text):
        words = line.split()
        if not words or words[0][0] in "*." or words[0][0] == "+":
            continue
        name = words[0].lower()
        params = sorted(w.lower() for w in words[1:] if "=" in w)
        plain = [w.lower() for w in words[1:] if "=" not in w]
        if name.startswith("c"):
            result[name] = (plain, "wire", params)
        else:
            result[name] = (plain[:-1], plain[-1], params)
    return result


def source_and_drawn(cell, folder):
    netlist = ROOT / folder / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is missing: run make first"
    return devices((ROOT / "cells" / f"{cell}.cir").read_text()), devices(netlist.read_text())


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_cell(cell):
    source, drawn = source_and_drawn(cell, "build/netlist")
    assert source.keys() == drawn.keys()
    for name, (nodes, model, params) in source.items():
        assert drawn[name][0] == nodes, name
        assert drawn[name][1] == model, name
        assert set(params) <= set(drawn[name][2]), name


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_netlist_drops_only_wire_loads(cell):
    source, drawn = source_and_drawn(cell, "build/lvs")
    assert set(drawn) == {name for name, (_, model, _) in source.items() if model != "wire"}


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_current(cell, tmp_path):
    spice2sch.main([str(ROOT / "cells" / f"{cell}.cir"), "--outdir", str(tmp_path)])
    committed = (ROOT / "cells" / f"{cell}.sch").read_text()
    fresh = (tmp_path / f"{cell}.sch").read_text()
    # the source path in the title differs with the folder it was drawn from
    strip = [line for line in committed.splitlines() if not line.startswith("T {" + cell)]
    assert strip == [line for line in fresh.splitlines() if not line.startswith("T {" + cell)]


def test_ideal_elements_are_refused(tmp_path):
    netlist = tmp_path / "bad.cir"
    netlist.write_text(".subckt bad A B\nR1 A B 50\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools/spice2sch.py"), str(netlist),
                             "--outdir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "only kit subcircuits" in result.stderr


def test_wrong_node_count_is_refused():
    with pytest.raises(spice2sch.NetlistError, match="takes 4 nodes"):
        spice2sch.parse(".subckt bad A B\nXQ1 A B npn13G2 Nx=1\n.ends\n")
