"""Run every bench of the driver at the crossed corners and write doc/crossed_corners.md."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "tools/crossed_corners.toml"


def corners_and_benches(config):
    text = tomllib.loads(Path(config).read_text())
    main = tomllib.loads(Path(text["include"]).read_text())
    return text["corner"], [bench["name"] for bench in main["bench"]]


def run(benches, corners, cores, out):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", out]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines(), done.stderr


def figures_by_run(lines, benches, corners):
    """The figures line of each bench and corner; a run that printed none is missing."""
    found = {}
    for line in lines:
        head, _, figures = line.partition(": ")
        words = head.split()
        if len(words) == 2 and words[0] in benches and words[1] in corners:
            found[(words[0], words[1])] = figures
    return found


FIGURE = re.compile(r"^\w+=[-+0-9.eE]+$")


def failed(text):
    """A run that printed anything but name=value figures gave no result."""
    return not all(FIGURE.match(part.strip()) for part in text.split(","))


def write_report(path, corners, benches, found, rows, status):
    lines = [
        "# Crossed corners",
        "",
        "The locked corners pair slow devices with slow passives, low supply and the cold or",
        "hot end, and fast with fast. These runs cross them: process against supply and",
        "temperature, and transistors against passives. They are not part of CI, and the",
        "locked corners stay as they are.",
        "",
        "| Corner | MOS | npn13G2 | rppd, cap_cmim | VCC | Temperature |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['hbt']} | "
                     f"{corner['res']}, {corner['cap']} | {corner['vdd']} V | {corner['temp']} C |")
    lines += [
        "",
        "The figures come from `make crossed`, which runs `signoff sim tools/crossed_corners.toml`",
        "on every bench of `signoff/leira_drive.toml` at these corners, without mismatch. The",
        "output stage is its extracted layout (parallel MOS fingers merged) and every other block its schematic with",
        "estimated wire loads, as in `signoff run`. The vce_dc bench sweeps the temperature",
        "half nearest the corner's own (-40 to 20 C at a cold corner, 35 to 105 C at a hot",
        "one), as it does at the locked corners.",
        "",
    ]
    names = [corner["name"] for corner in corners]
    for bench in benches:
        lines += [f"## {bench}", "", "| Corner | Figures |", "|---|---|"]
        for name in names:
            text = found.get((bench, name), "no figures")
            lines.append(f"| {name} | {'run failed: ' + text if failed(text) else text} |")
        lines.append("")
    lines += ["## Rows", "",
              "Each row as `signoff sim` judged it against its limit over these corners, worst first.",
              ""]
    lines += [f"- {row.removeprefix('row ')}" for row in rows]
    lines += ["", f"`signoff sim` exited with {status}.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossed_corners.md")
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--benches", nargs="+", help="these benches only (default: every bench)")
    args = parser.parse_args(argv)
    corners, benches = corners_and_benches(CONFIG)
    if args.benches:
        unknown = sorted(set(args.benches) - set(benches))
        if unknown:
            parser.error(f"no such bench: {', '.join(unknown)}")
        benches = args.benches
    names = [corner["name"] for corner in corners]
    status, lines, errors = run(benches, names, args.cores, "build/crossed")
    found = figures_by_run(lines, benches, names)
    rows = [line for line in lines if line.startswith("row ")]
    write_report(args.out, corners, benches, found, rows, status)
    missing = [(bench, name) for bench in benches for name in names
               if (bench, name) not in found or failed(found[(bench, name)])]
    for bench, name in missing:
        print(f"crossed: {bench} gave no figures at {name}", file=sys.stderr)
    if status != 0:
        print(errors, file=sys.stderr)
    return 1 if missing or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
