"""The drawn leaf schematics: what xschem writes from them for simulation and for LVS."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from match_netlists import instances  # noqa: E402

CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
KIT_DEVICES = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def netlist(cell, folder):
    path = ROOT / folder / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make first"
    return instances(path.read_text(), cell)


def symbol_pins(cell):
    text = (ROOT / "cells" / f"{cell}.sym").read_text()
    return re.findall(r"\{name=(\w+) dir=", text)


def subcircuit_pins(cell, folder):
    text = (ROOT / folder / f"{cell}.spice").read_text()
    line = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    return line.split()[2:]


def test_every_block_is_drawn():
    assert CELLS == ["bias_cell", "input_stage", "mid_limiter", "offset_servo", "output_stage",
                     "output_stage_hv", "xshift_pair"]
    assert not list((ROOT / "cells").glob("*.cir"))


@pytest.mark.parametrize("cell", CELLS)
def test_only_kit_devices_and_wire_loads(cell):
    for name, (_, model, _) in netlist(cell, "build/netlist").items():
        if name.startswith("c") and model.startswith("capacitor"):
            assert name.startswith("cw"), f"{name}: a plain capacitor that is not a wire load"
        else:
            assert model in KIT_DEVICES, f"{name}: {model} is not a kit device"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_netlist_drops_only_wire_loads(cell):
    simulated = netlist(cell, "build/netlist")
    compared = netlist(cell, "build/lvs")
    loads = {name for name, (_, model, _) in simulated.items() if model.startswith("capacitor")}
    assert set(compared) == set(simulated) - loads
    for name in compared:
        assert compared[name] == simulated[name], name


@pytest.mark.parametrize("cell", CELLS)
def test_wire_loads_are_marked_for_lvs(cell):
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    for line in text.splitlines():
        if line.startswith("C {capa.sym}"):
            assert "lvs_ignore=open" in line, line


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_and_netlist_share_the_pin_order(cell):
    assert [pin.lower() for pin in subcircuit_pins(cell, "build/netlist")] == \
        [pin.lower() for pin in symbol_pins(cell)]


@pytest.mark.parametrize("cell", CELLS)
def test_devices_are_wired(cell):
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    assert len(re.findall(r"^N ", text, re.M)) >= len(netlist(cell, "build/lvs")), \
        "fewer wires than devices: the schematic is labels, not a drawing"
