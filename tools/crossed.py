"""Run a product's benches at the crossed corners and write a record of them."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "tools/crossed_corners.toml"


def corners_and_benches(config):
    """The crossed corners, the configuration they cross, its bench names, and whether any
    of its cells is simulated as an extraction."""
    text = tomllib.loads(Path(config).read_text())
    main = tomllib.loads(Path(text["include"]).read_text())
    extracted = any("extracted" in cell for cell in main.get("cell", []))
    return text["corner"], text["include"], [bench["name"] for bench in main["bench"]], extracted


def run(config, benches, corners, cores, out):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", out]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines(), done.stderr


def figures_by_run(lines, benches, corners):
    """The figures lines of each bench and corner, one for each setting that its rows run
    (iref_scale=1.1), keyed by the setting; a bench and corner that printed none is missing."""
    found = {}
    for line in lines:
        head, _, figures = line.partition(": ")
        words = head.split()
        if len(words) >= 2 and words[0] in benches and words[1] in corners:
            found.setdefault((words[0], words[1]), {})[" ".join(words[2:])] = figures
    return found


FIGURE = re.compile(r"^\w+=[-+0-9.eE]+$")


def failed(text):
    """A run that printed anything but name=value figures gave no result."""
    return not all(FIGURE.match(part.strip()) for part in text.split(","))


def write_report(path, corners, benches, found, rows, status, config=CONFIG,
                 product="signoff/leira_drive.toml", every_bench=True, extracted=True):
    vcco = any("vcco" in corner.get("params", {}) for corner in corners)
    lines = [
        "# Crossed corners",
        "",
        "The locked corners pair slow devices with slow passives, low supply and the cold or",
        "hot end, and fast with fast. These runs cross them: process against supply and",
        "temperature, and transistors against passives. They are not part of CI, and the",
        "locked corners stay as they are.",
        "",
        "| Corner | MOS | npn13G2 | rppd, cap_cmim | VCC | " + ("VCCO | " if vcco else "")
        + "Temperature |",
        "|---|---|---|---|---|" + ("---|" if vcco else "") + "---|",
    ]
    for corner in corners:
        supply = f"{corner['params']['vcco']} V | " if vcco else ""
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['hbt']} | "
                     f"{corner['res']}, {corner['cap']} | {corner['vdd']} V | {supply}"
                     f"{corner['temp']} C |")
    which = "every bench" if every_bench else "the benches below"
    if extracted:
        netlists = ("The output stage is its extracted layout (parallel MOS fingers merged) and "
                    "every other block its schematic with estimated wire loads, as in `signoff run`.")
    else:
        netlists = ("Every block is its schematic with estimated wire loads, as in `signoff run`.")
    lines += [
        "",
        f"The figures come from `make crossed`, which runs `signoff sim {config}` on {which} of",
        f"`{product}` at these corners, without mismatch. {netlists}",
    ]
    if "vce_dc" in benches:
        lines += [
            "The vce_dc bench sweeps the temperature half nearest the corner's own (-40 to",
            "20 C at a cold corner, 35 to 105 C at a hot one), as it does at the locked corners.",
        ]
    lines.append("")
    names = [corner["name"] for corner in corners]
    for bench in benches:
        lines += [f"## {bench}", "", "| Corner | Figures |", "|---|---|"]
        for name in names:
            for setting, text in found.get((bench, name), {"": "no figures"}).items():
                label = f"{name} {setting}".strip()
                lines.append(f"| {label} | {'run failed: ' + text if failed(text) else text} |")
        lines.append("")
    lines += ["## Rows", "",
              "Each row as `signoff sim` judged it against its limit over these corners, worst first.",
              ""]
    lines += [f"- {row.removeprefix('row ')}" for row in rows]
    lines += ["", f"`signoff sim` exited with {status}.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG,
                        help="crossed corners, including the configuration whose benches run")
    parser.add_argument("--out", default="doc/crossed_corners.md")
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--benches", nargs="+", help="these benches only (default: every bench)")
    args = parser.parse_args(argv)
    corners, product, benches, extracted = corners_and_benches(args.config)
    every_bench = not args.benches
    if args.benches:
        unknown = sorted(set(args.benches) - set(benches))
        if unknown:
            parser.error(f"no such bench: {', '.join(unknown)}")
        benches = args.benches
    names = [corner["name"] for corner in corners]
    status, lines, errors = run(args.config, benches, names, args.cores,
                                f"build/crossed/{Path(args.config).stem}")
    found = figures_by_run(lines, benches, names)
    rows = [line for line in lines if line.startswith("row ")]
    write_report(args.out, corners, benches, found, rows, status, args.config, product,
                 every_bench, extracted)
    missing = [(bench, name) for bench in benches for name in names
               if (bench, name) not in found
               or any(failed(text) for text in found[(bench, name)].values())]
    for bench, name in missing:
        print(f"crossed: {bench} gave no figures at {name}", file=sys.stderr)
    if status != 0:
        print(errors, file=sys.stderr)
    return 1 if missing or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
