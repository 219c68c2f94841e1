#!/usr/bin/env python3
"""Level ladder and pole budget of the whole driver, written as a Markdown report.

Runs plain ngspice on the schematic netlists at the corners of the locked limits file:
every npn13G2's Vbe and every lv device's Vds at the balanced point, each npn13G2's
largest Vce while above 10% of its largest current in DC sweeps of the input (2 mV
steps over +-0.3 V, 0.2 mV steps over +-50 mV), each stage's idle-high level and swing,
and the driving-point resistance and capacitance of each signal node.
"""

import argparse
import os
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, ngspice, rawfile  # noqa: E402
from measure.post import node_voltage, read_probes  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LEVEL_CORNERS = ["tt", "slow_cold", "fast_cold"]
POLE_CORNERS = ["tt", "slow_hot"]
CELLS = ["input_stage", "mid_limiter", "xshift_pair", "offset_servo", "output_stage", "bias_cell"]

# stage outputs whose idle-high level H and swing S are read at the ends of the DC sweep
STAGE_OUTPUTS = [
    ("input stage", "xdut.ioutp", "xdut.ioutn"),
    ("middle limiter", "xdut.moutp", "xdut.moutn"),
    ("output stage", "outp", "outn"),
]

# positive-side signal nodes, input to output
SIGNAL_NODES = [
    ("input pin", "inp"),
    ("input stage output", "xdut.ioutp"),
    ("middle follower output", "xdut.xmid.fp"),
    ("middle cascode emitter", "xdut.xmid.cp"),
    ("middle load", "xdut.moutp"),
    ("output follower base", "xdut.xout.bp"),
    ("output follower output", "xdut.xout.fp"),
    ("output", "outp"),
]
LOW_HZ = 100e6
HIGH_HZ = 5e9


def corner_header(corner):
    process = corner["process"]
    models = KIT / "libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        *(f".param {name}={value}" for name, value in corner.get("params", {}).items()),
    ])


def deck(corner, body, seed=True):
    includes = [f".include {ROOT}/build/netlist/{cell}.spice" for cell in CELLS]
    fixture = (ROOT / "benches/fixture.inc").read_text()
    return "\n".join([
        f"LEIRA-DRIVE ladder at {corner['name']}",
        corner_header(corner),
        *includes,
        f".include {ROOT}/spice/leira_drive.spice",
        fixture,
        f".include {ROOT}/build/nodeset/leira_drive.inc" if seed else "",
        "vcc vcc 0 {vdd}",
        "vemf emfp emfn dc 0",
        "rsp emfp inp 50",
        "rsn emfn inn 50",
        body,
        ".end",
    ])


def levels(corner, folder, npn, mos):
    saves = "\n".join(f".save @q.{name}.qnpn13g2[ic]" for name, *_ in npn)
    # the servo's sense capacitor is held at its zero-input voltage, as under data
    body = "\n".join([
        ".save all",
        saves,
        "rhold xdut.xservo.sp hold 1e12",
        "vhold hold xdut.xservo.sn dc 0",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "option method=gear reltol=1e-4",
        "op",
        "write ladder_op.raw",
        "let held = v(xdut.xservo.sp) - v(xdut.xservo.sn)",
        'set held_text = "$&held"',
        "alter vhold dc = $held_text",
        "alter rhold = 1",
        "dc vemf -0.3 0.3 0.002",
        "write ladder_dc.raw",
        "dc vemf -0.05 0.05 0.0002",
        "write ladder_dc_fine.raw",
        ".endc",
    ])
    ngspice.run(folder, "ladder_levels", deck(corner, body))
    point = rawfile.read(folder / "ladder_op.raw")
    coarse = rawfile.read(folder / "ladder_dc.raw")
    fine = rawfile.read(folder / "ladder_dc_fine.raw")
    # the later stages switch within about 40 mV of zero input, which the fine sweep resolves
    sweep = {name: np.concatenate([coarse[name], fine[name]]) for name in coarse if name in fine}
    rows = []
    for name, current, collector, emitter, base, _ in npn:
        ic = rawfile.vector(point, current)[0]
        vbe = node_voltage(point, base, "op")[0] - node_voltage(point, emitter, "op")[0]
        vce = node_voltage(point, collector, "op")[0] - node_voltage(point, emitter, "op")[0]
        swept_ic = rawfile.vector(sweep, current)
        swept_vce = node_voltage(sweep, collector, "dc") - node_voltage(sweep, emitter, "dc")
        on = swept_ic >= 0.1 * swept_ic.max()
        rows.append((name, ic * 1e3, vbe, vce, float(swept_vce[on].max())))
    stages = []
    supply = rawfile.vector(coarse, "v(vcc)").real
    for label, positive, negative in STAGE_OUTPUTS:
        ends = [rawfile.vector(coarse, f"v({node})").real[[0, -1]] for node in (positive, negative)]
        high = max(ends[0].max(), ends[1].max())
        low = min(ends[0].min(), ends[1].min())
        stages.append((label, float(supply[0] - high), float(high - low)))
    tails = []
    for name, drain, gate, source, _ in mos:
        vds = node_voltage(point, drain, "op")[0] - node_voltage(point, source, "op")[0]
        vgs = node_voltage(point, gate, "op")[0] - node_voltage(point, source, "op")[0]
        tails.append((name, vds, vgs))
    return rows, tails, stages


def poles(corner, folder):
    sources = []
    body = [".control", "set num_threads=1", "set filetype=binary"]
    for index, (_, node) in enumerate(SIGNAL_NODES):
        sources.append(f"iprobe{index} 0 {node} dc 0 ac 0")
    for index in range(len(SIGNAL_NODES)):
        if index:
            body.append(f"alter @iprobe{index - 1}[acmag] = 0")
        body.append(f"alter @iprobe{index}[acmag] = 1")
        body.append(f"ac lin 50 {LOW_HZ:g} {HIGH_HZ:g}")
        body.append(f"write pole_{index}.raw")
    body.append(".endc")
    # With the operating-point seed this deck ended in a segmentation fault of ngspice at tt,
    # and it solves without it.
    ngspice.run(folder, "ladder_poles", deck(corner, "\n".join(sources + body), seed=False))
    rows = []
    for index, (label, node) in enumerate(SIGNAL_NODES):
        vectors = rawfile.read(folder / f"pole_{index}.raw")
        impedance = rawfile.vector(vectors, f"v({node})")
        resistance = float(abs(impedance[0]))
        admittance = 1.0 / impedance[-1]
        capacitance = float(admittance.imag / (2 * np.pi * HIGH_HZ))
        rows.append((label, node, resistance, capacitance * 1e15))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--probes", type=Path, default=ROOT / "build/probes/leira_drive_npn.txt")
    args = parser.parse_args(argv)
    limits = tomllib.loads((ROOT / "signoff/leira_drive.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    npn = read_probes(args.probes, "npn")
    mos = read_probes(args.probes, "mos")
    lines = ["# Level ladder and pole budget", "",
             "Generated by tools/ladder.py (`make ladder`) from the schematic netlists of the "
             "leaf cells, with every estimated wire load. Plain ngspice, balanced input, "
             "nominal ISWING and IREF, crossing control at neutral. The largest Vce above 10% "
             "of a device's largest Ic comes from DC sweeps of the differential input EMF, "
             "2 mV steps over +-0.3 V (the PRBS source EMF) and 0.2 mV steps over +-50 mV. The "
             "sweeps hold the offset servo's sense capacitor at its zero-input voltage, as a "
             "data stream does, so the servo does not answer the swept input.", ""]
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as scratch:
        folder = Path(scratch)
        # the kit's init file loads the compiled resistor and MOS models
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        for name in LEVEL_CORNERS:
            rows, tails, stages = levels(corners[name], folder, npn, mos)
            lines += [f"## Levels at {name}", "",
                      "| stage output | H, idle high below VCC (V) | S, swing per side (V) |",
                      "|---|---|---|"]
            lines += [f"| {label} | {h:.3f} | {swing:.3f} |" for label, h, swing in stages]
            lines += ["",
                      "| npn13G2 | Ic (mA) | Vbe (V) | Vce (V) | largest Vce above 10% of its "
                      "largest Ic, DC sweep (V) |", "|---|---|---|---|---|"]
            lines += [f"| {n} | {ic:.3f} | {vbe:.3f} | {vce:.3f} | {v10:.3f} |"
                      for n, ic, vbe, vce, v10 in rows]
            lines += ["", "| lv MOS | Vds (V) | Vgs (V) |", "|---|---|---|"]
            lines += [f"| {n} | {vds:.3f} | {vgs:.3f} |" for n, vds, vgs in tails]
            lines.append("")
        for name in POLE_CORNERS:
            rows = poles(corners[name], folder)
            lines += [f"## Pole budget at {name}", "",
                      f"Driving-point resistance at {LOW_HZ / 1e6:g} MHz and capacitance at "
                      f"{HIGH_HZ / 1e9:g} GHz of each positive-side node, with the rest of the "
                      "driver and its loads in place.", "",
                      "| node | net | R (ohm) | C (fF) | 1/(2 pi R C) (GHz) |",
                      "|---|---|---|---|---|"]
            for label, node, r, c in rows:
                if c > 2:
                    lines.append(f"| {label} | {node} | {r:.1f} | {c:.1f} | "
                                 f"{1e6 / (2 * np.pi * r * c):.1f} |")
                else:
                    lines.append(f"| {label} | {node} | {r:.1f} | inductive | none |")
            lines += ["", "A follower output looks inductive at 5 GHz (or shows under 2 fF), so it has no single pole "
                      "here. The input pin includes the VTERM decoupling seen through its "
                      "termination, so its figure is an upper bound on the pin capacitance."]
            lines.append("")
    args.out.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"ladder: {error}", file=sys.stderr)
        sys.exit(1)
