import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import probes  # noqa: E402

INSTANCE = "xdut vcc 0 outp outn top"

NETLIST = """\
.subckt top VCC VSS OUTP OUTN
xstage VCC VSS OUTP OUTN VBT stage m=2
xq1 OUTP B1 E VSS npn13G2 Nx=1
.ends top
.subckt stage VCC VSS OUTP OUTN VBT
X1016 VBT OUTN VSS rppd l=1.655u w=10u b=0
XRrep VCC z VSS rppd w=1e-6 l=30.87e-6 m=5 b=0
+ mm_ok=1
xq2 OUTN B2 E VSS npn13G2 Nx=1
.ends stage
"""


def listed(tmp_path, kind, netlist=NETLIST):
    (tmp_path / "chain.spice").write_text(netlist)
    status = probes.main(["--kind", kind, "--instance", INSTANCE, "--save",
                          str(tmp_path / "probes.inc"), "--list", str(tmp_path / "probes.txt"),
                          str(tmp_path / "chain.spice")])
    return status, (tmp_path / "probes.txt").read_text() if status == 0 else ""


def test_rppd_lines_carry_nodes_width_and_units(tmp_path):
    status, text = listed(tmp_path, "rppd")
    assert status == 0
    rows = [line.split() for line in text.splitlines() if line.startswith("rppd")]
    assert rows == [
        ["rppd", "xdut.xstage.x1016", "i(@n.xdut.xstage.x1016.nr1[ibody])",
         "v(xdut.vbt)", "v(outn)", "10", "2"],
        ["rppd", "xdut.xstage.xrrep", "i(@n.xdut.xstage.xrrep.nr1[ibody])",
         "v(vcc)", "v(xdut.xstage.z)", "1", "10"],
    ]
    saves = (tmp_path / "probes.inc").read_text()
    assert ".save @n.xdut.xstage.x1016.nr1[ibody]" in saves
    assert "npn" not in text and "@q." not in saves


def test_npn_list_leaves_out_the_resistors(tmp_path):
    status, text = listed(tmp_path, "npn")
    assert status == 0
    assert "rppd" not in text
    assert "npn xdut.xq1 i(@q.xdut.xq1.qnpn13g2[ic]) v(outp) v(xdut.e) v(xdut.b1) 1\n" in text
    # one emitter, in a stage placed with m=2
    assert "npn xdut.xstage.xq2 i(@q.xdut.xstage.xq2.qnpn13g2[ic]) v(outn) " in text
    assert [line.split()[-1] for line in text.splitlines() if "xq2" in line] == ["2"]


def test_rppd_without_width_fails(tmp_path):
    with pytest.raises(SystemExit, match="without w"):
        listed(tmp_path, "rppd", NETLIST.replace(" w=10u", ""))


def test_unreadable_width_fails(tmp_path):
    with pytest.raises(SystemExit, match="w"):
        listed(tmp_path, "rppd", NETLIST.replace("w=10u", "w={wbt}"))


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("1e-6", 1e-6), ("0.5U", 0.5e-6),
                                         ("2meg", 2e6), ("3", 3.0), ("1.655um", 1.655e-6)])
def test_spice_numbers(text, value):
    assert probes.number(text, "w") == pytest.approx(value)


def test_npn_emitter_units_are_nx_times_m(tmp_path):
    netlist = (Path(__file__).parent / "cases/cascoded_outputs.spice").read_text()
    (tmp_path / "chain.spice").write_text(netlist)
    status = probes.main(["--instance", "xdut vcc vcco 0 outp outn top", "--save",
                          str(tmp_path / "probes.inc"), "--list", str(tmp_path / "probes.txt"),
                          str(tmp_path / "chain.spice")])
    assert status == 0
    units = {words[1]: int(words[6]) for words in
             (line.split() for line in (tmp_path / "probes.txt").read_text().splitlines())
             if words[0] == "npn"}
    assert units == {"xdut.xstage.xqca": 4, "xdut.xstage.xqcb": 4, "xdut.xstage.xqpa": 8,
                     "xdut.xstage.xqpb": 8, "xdut.xstage.xqf": 10, "xdut.xstage.xqs": 1}


def test_unreadable_nx_fails(tmp_path):
    with pytest.raises(SystemExit, match="Nx"):
        listed(tmp_path, "npn", NETLIST.replace("xq1 OUTP B1 E VSS npn13G2 Nx=1",
                                                "xq1 OUTP B1 E VSS npn13G2 Nx=four"))
