#!/usr/bin/env python3
"""Match a redrawn cell's netlist against the netlist it replaces: netgen for the topology,
then every instance's model and parameters by name."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from probes import logical_lines

SETUP = "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"


class MatchError(Exception):
    pass


def instances(text, cell):
    """{name: (nodes, model, {parameter: value})} of one subcircuit, names in lower case."""
    result, inside = {}, False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell.lower()
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        plain = [w.lower() for w in words[1:] if "=" not in w]
        if keyword.startswith("c"):
            nodes, model = plain[:2], "capacitor " + plain[2]
        else:
            nodes, model = plain[:-1], plain[-1]
        result[keyword] = (nodes, model, params)
    if not result:
        raise MatchError(f"no instances of {cell} found")
    return result


def number(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", value)
    if not match:
        return value
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except ValueError:
        return value


def compare_instances(old, new):
    """Differences between two instance maps, as readable lines."""
    problems = []
    for name in sorted(old.keys() - new.keys()):
        problems.append(f"{name}: missing from the new netlist")
    for name in sorted(new.keys() - old.keys()):
        problems.append(f"{name}: not in the old netlist")
    for name in sorted(old.keys() & new.keys()):
        old_nodes, old_model, old_params = old[name]
        new_nodes, new_model, new_params = new[name]
        if old_nodes != new_nodes:
            problems.append(f"{name}: nodes {' '.join(old_nodes)} became {' '.join(new_nodes)}")
        if number(old_model.split()[-1]) != number(new_model.split()[-1]):
            problems.append(f"{name}: {old_model} became {new_model}")
        for key in sorted(old_params.keys() | new_params.keys()):
            before, after = old_params.get(key), new_params.get(key)
            if before is None or after is None or number(before) != number(after):
                problems.append(f"{name}: {key}={before} became {key}={after}")
    return problems


def netgen(old_path, new_path, cell, report):
    setup = Path(os.environ.get("PDK_ROOT", "")) / SETUP
    if not setup.exists():
        raise MatchError(f"netgen setup {setup} is missing")
    if shutil.which("netgen") is None:
        raise MatchError("netgen is not on PATH")
    with tempfile.TemporaryDirectory() as work:
        copies = []
        for side, path in (("old", old_path), ("new", new_path)):
            folder = Path(work) / side
            folder.mkdir()
            copies.append(folder / f"{cell}.spice")
            shutil.copy(path, copies[-1])
        run = subprocess.run(["netgen", "-batch", "lvs", f"{copies[0]} {cell}", f"{copies[1]} {cell}",
                              str(setup), str(report)], capture_output=True, text=True)
    text = report.read_text() if report.exists() else ""
    if run.returncode != 0 or not text:
        raise MatchError(f"netgen failed on {cell}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    counts = re.findall(r"Number of devices: (\d+)\s*\|Number of devices: (\d+)", text)
    final = [line for line in text.splitlines() if line.startswith("Final result")]
    if not final:
        raise MatchError(f"netgen gave no final result for {cell}, see {report}")
    verdict = "match" if "Circuits match uniquely" in final[-1] else "differ"
    if verdict == "match" and "Property errors were found" in text:
        verdict = "match with property errors"
    return verdict, counts[-1] if counts else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old", type=Path)
    parser.add_argument("new", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--report", type=Path, required=True, help="netgen's report file")
    args = parser.parse_args(argv)
    try:
        old = instances(args.old.read_text(), args.cell)
        new = instances(args.new.read_text(), args.cell)
        verdict, counts = netgen(args.old, args.new, args.cell, args.report)
    except (MatchError, OSError) as error:
        print(f"match_netlists: {error}", file=sys.stderr)
        return 2

    problems = compare_instances(old, new)
    devices = f"{counts[0]} and {counts[1]} devices after netgen's merges" if counts else "no device count"
    print(f"{args.cell}: netgen {verdict} ({devices}); {len(old)} and {len(new)} instances, "
          f"{len(problems)} differences by name")
    for line in problems:
        print(f"  {line}")
    return 0 if verdict == "match" and not problems else 1


if __name__ == "__main__":
    sys.exit(main())
