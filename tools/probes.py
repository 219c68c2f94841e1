#!/usr/bin/env python3
"""List the devices of a bench's device under test, with their nodes, for the deck and for
measure.post.

The hierarchy is flattened from the netlists given, starting at one instance line of the
bench. The npn kind lists every npn13G2 (collector current, collector and emitter saved)
and lv MOS device; the rppd kind lists every rppd with its drawn width and unit count and
saves its per-unit current.
"""

import argparse
import re
import sys
from pathlib import Path

NPN = "npn13g2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RPPD = "rppd"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


def logical_lines(text):
    """SPICE lines with their '+' continuations joined, stripped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subckts[current] = {"ports": [w.lower() for w in words[2:]
                                              if "=" not in w], "instances": []}
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] == "x":
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                subckts[current]["instances"].append((keyword, nodes[:-1], nodes[-1],
                                                      parameters))
    return subckts


def number(text, what):
    """A SPICE number with its scale suffix (10u, 1e-6, 0.5u)."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise SystemExit(f"probes: {what}: cannot read {text!r} as a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def flatten(subckts, cell, path, mapping, found, units=1):
    for name, nodes, model, parameters in subckts[cell]["instances"]:
        local = [mapping.get(node, f"{path}.{node}") for node in nodes]
        full = f"{path}.{name}"
        count = units * round(number(parameters.get("m", "1"), f"{full} m"))
        if model == NPN:
            found.append(("npn", full, local, None))
        elif model in MOS:
            found.append(("mos", full, local, None))
        elif model == RPPD:
            if "w" not in parameters:
                raise SystemExit(f"probes: {full}: rppd without w")
            width = number(parameters["w"], f"{full} w")
            found.append(("rppd", full, local, (width / 1e-6, count)))
        elif model in subckts:
            ports = subckts[model]["ports"]
            if len(ports) != len(local):
                raise SystemExit(f"probes: {full}: {model} has {len(ports)} ports, "
                                 f"the instance gives {len(local)}")
            flatten(subckts, model, full, dict(zip(ports, local)), found, count)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--instance", required=True,
                        help="the bench's instance line, e.g. 'xdut vcc 0 inp ... leira_drive'")
    parser.add_argument("--kind", choices=["npn", "rppd"], default="npn",
                        help="npn13G2 and lv MOS devices, or rppd resistors")
    parser.add_argument("--save", type=Path, required=True)
    parser.add_argument("--list", type=Path, required=True)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    subckts = read_subckts(args.netlists)
    words = args.instance.lower().split()
    top, nodes, cell = words[0], words[1:-1], words[-1]
    if cell not in subckts:
        print(f"probes: no subcircuit {cell}", file=sys.stderr)
        return 1
    ports = subckts[cell]["ports"]
    if len(ports) != len(nodes):
        print(f"probes: {cell} has {len(ports)} ports, the instance gives {len(nodes)}",
              file=sys.stderr)
        return 1
    found = []
    flatten(subckts, cell, top, dict(zip(ports, nodes)), found)
    kinds = ("npn", "mos") if args.kind == "npn" else ("rppd",)
    found = [device for device in found if device[0] in kinds]
    if not any(kind == args.kind for kind, _, _, _ in found):
        print(f"probes: no {'npn13G2' if args.kind == 'npn' else 'rppd'} found",
              file=sys.stderr)
        return 1

    def voltage(node):
        return "0" if node in ("0", "gnd") else f"v({node})"

    saves, rows = [], [f"# generated by tools/probes.py for '{args.instance}'"]
    for kind, full, nodes, size in found:
        if kind == "npn":
            collector, base, emitter = (voltage(node) for node in nodes[:3])
            device = f"q.{full}.qnpn13g2"
            saves.append(f".save @{device}[ic] {collector} {emitter}")
            rows.append(f"npn {full} i(@{device}[ic]) {collector} {emitter} {base}")
        elif kind == "mos":
            rows.append(f"mos {full} " + " ".join(voltage(node) for node in nodes))
        else:
            # ibody is the current of one unit, whatever the instance's m
            width, count = size
            device = f"n.{full}.nr1"
            saves.append(f".save @{device}[ibody]")
            rows.append(f"rppd {full} i(@{device}[ibody]) {voltage(nodes[0])} "
                        f"{voltage(nodes[1])} {width:.6g} {count}")
    args.save.parent.mkdir(parents=True, exist_ok=True)
    args.save.write_text("* generated by tools/probes.py\n" + "\n".join(saves) + "\n")
    args.list.write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
