#!/usr/bin/env python3
"""Write the datasheet's figure table and the README's results table from a sign-off run."""

import argparse
import csv
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

# a table's kind is "datasheet" or "results", after the product's prefix for the variant
MARKER = re.compile(r"(<!-- ((?:[\w-]+ )?(?:datasheet|results)) table, generated [^\n]*?-->\n)(.*?)"
                    r"(<!-- end of \2 table -->)", re.S)


class DatasheetError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


class Configuration:
    """The rows, corners and benches of one signoff configuration and the file it includes."""

    def __init__(self, path, root, limits=None):
        self.path = Path(path)
        self.root = Path(root)
        own = load_toml(self.path)
        self.name = own.get("name", self.path.stem)
        included = limits or (self.root / own["include"] if "include" in own else None)
        locked = load_toml(included) if included else {}
        self.limits_path = included
        self.corners = [corner["name"] for corner in locked.get("corner", []) + own.get("corner", [])]
        if not self.corners:
            raise DatasheetError(f"{self.path}: no corners, in it or in what it includes")
        self.rows = locked.get("spec", []) + own.get("spec", [])
        names = [row["name"] for row in self.rows]
        if len(set(names)) != len(names):
            raise DatasheetError(f"{self.path}: a row name is used twice")
        self.benches = {bench["name"]: bench for bench in own.get("bench", [])}
        self.library = own.get("library", {}).get("cells", [])
        self.extracted = [cell["name"] for cell in own.get("cell", []) if "extracted" in cell]

    def bench_cells(self, bench):
        """Library cells that a bench's deck instantiates, itself or through its includes."""
        if bench not in self.benches or "deck" not in self.benches[bench]:
            raise DatasheetError(f"{self.path}: no deck for the bench {bench}")
        found, seen = set(), set()
        decks = [self.root / self.benches[bench]["deck"]]
        while decks:
            deck = decks.pop()
            if deck in seen:
                continue
            seen.add(deck)
            try:
                lines = deck.read_text().splitlines()
            except OSError as error:
                raise DatasheetError(f"cannot read {deck}: {error.strerror}") from None
            for line in lines:
                words = line.split()
                if not words:
                    continue
                if words[0].lower() == ".include" and len(words) > 1:
                    included = Path(words[1].replace("$ROOT", str(self.root)))
                    if included.exists():
                        decks.append(included)
                elif words[0][0] in "xX" and words[-1] in self.library:
                    found.add(words[-1])
        return found

    def source(self, row):
        bench = row["figure"].split(".")[0]
        if bench == "model":
            return "model"
        cells = self.bench_cells(bench)
        drawn = [cell for cell in self.extracted if cell in cells]
        if not drawn:
            return "transistors, schematic"
        return "transistors, " + " and ".join(cell.replace("_", " ") for cell in drawn) + " extracted"


def read_values(path, corners):
    """{row: ({corner: value}, [(sample label, value)])} from a values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: not a values.csv from signoff (header {lines[:1]})")
    names = '|'.join(map(re.escape, corners))
    sample = re.compile(rf"^({names})( [A-Za-z_]\w*=\S+)* sample (\d+)$")
    # a row with `at` gives one value for each setting at each corner, as "tt iref_scale=0.9"
    setting = re.compile(rf"^({names})( [A-Za-z_]\w*=\S+)+$")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5:
            raise DatasheetError(f"{path}:{number}: expected 5 fields, found {len(line)}")
        row, where, text = line[:3]
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        at_corners, samples = values.setdefault(row, ({}, []))
        if where in corners or setting.match(where):
            if where in at_corners:
                raise DatasheetError(f"{path}:{number}: {row} at {where} appears twice")
            at_corners[where] = value
        elif sample.match(where):
            samples.append((where, value))
        else:
            raise DatasheetError(f"{path}:{number}: unknown corner {where!r}")
    if not values:
        raise DatasheetError(f"{path}: holds no figures")
    return values


def read_pending(path, name):
    """{row name pattern: first sentence of its reason} for NAME:spec:ROW lines."""
    reasons = {}
    if path is None or not Path(path).exists():
        return reasons
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(name, parts[0]):
            sentence = re.match(r"(.+?\.)(?=\s|$)", reason.strip())
            reasons[parts[2]] = (sentence.group(1) if sentence else reason.strip())
    return reasons


def number(value):
    text = f"{value:.4g}"
    return "0" if text in ("0", "-0") else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


def within(row, value):
    low, high = row.get("min"), row.get("max")
    # signoff fails a figure that meets a lone max only by being negative
    if high is not None and low is None and value < 0:
        return False
    return (low is None or value >= low) and (high is None or value <= high)


def margin(row, value):
    low, high = row.get("min"), row.get("max")
    margins = [value - low] if low is not None else []
    margins += [high - value] if high is not None else []
    return min(margins, default=0.0)


class Row:
    def __init__(self, spec, configuration, values, pending):
        if "statistic" in spec:
            raise DatasheetError(f"row {spec['name']}: statistic rows are not summarised here")
        self.spec = spec
        self.name = spec["name"]
        self.about = spec.get("about", self.name)
        self.unit = spec.get("unit", "")
        self.stretch = spec.get("stretch", False)
        self.source = configuration.source(spec)
        self.bench = spec["figure"].split(".")[0]
        at_corners, self.samples = values.get(self.name, ({}, []))
        self.samples = sorted(self.samples, key=lambda item: int(item[0].split()[-1]))
        wanted = [] if spec.get("samples") else spec.get("corners", configuration.corners)
        self.at_corners = {where: value for where, value in at_corners.items()
                           if where.split()[0] in configuration.corners}
        reached = {where.split()[0] for where in self.at_corners}
        self.missing = [corner for corner in wanted if corner not in reached]
        if spec.get("samples"):
            expected = spec["samples"] * len(spec.get("corners", [configuration.corners[0]]))
            for setting in spec.get("at", {}).values():
                expected *= len(setting) if isinstance(setting, list) else 1
            if len(self.samples) < expected:
                self.missing.append(f"{expected - len(self.samples)} of {expected} samples")
        self.pending = pending.get(self.name) or next(
            (reason for pattern, reason in pending.items() if fnmatch.fnmatch(self.name, pattern)), None)

    def every_value(self):
        return list(self.at_corners.items()) + self.samples

    def ran(self):
        return bool(self.every_value())

    def met(self):
        return self.ran() and not self.missing and all(within(self.spec, value)
                                                       for _, value in self.every_value())

    def worst(self):
        """The value with the least margin, and every place where it occurs."""
        everything = self.every_value()
        least = min(margin(self.spec, value) for _, value in everything)
        places = [where for where, value in everything if margin(self.spec, value) == least]
        value = next(value for where, value in everything if where == places[0])
        if len(places) == len(everything) > 1:
            return ("every corner and sample" if self.samples and self.at_corners
                    else "every sample" if self.samples else "every corner"), value
        return " and ".join(places), value

    def status(self):
        if not self.ran():
            text = "not run"
        elif self.missing:
            text = "not run at " + ", ".join(self.missing)
        else:
            text = "met" if self.met() else "missed"
        if self.stretch:
            text += " (stretch)"
        if self.pending and not self.met():
            text += f", pending: {self.pending}"
        return text

    def corner_cells(self, typical):
        if not self.at_corners:
            return ["–", "–", "–"]
        numbers = list(self.at_corners.values())
        typical_values = [value for where, value in self.at_corners.items()
                          if where.split()[0] == typical]
        if not typical_values:
            typ = "–"
        elif len(typical_values) == 1:
            typ = number(typical_values[0])
        else:
            typ = f"{number(min(typical_values))} to {number(max(typical_values))}"
        return [number(min(numbers)), typ, number(max(numbers))]

    def sample_cell(self):
        if not self.samples:
            return "–"
        numbers = [value for _, value in self.samples]
        return f"{number(min(numbers))} to {number(max(numbers))} ({len(numbers)} samples)"


def escape(text):
    return str(text).replace("|", r"\|")


def datasheet_table(rows, typical, run):
    lines = [f"Every figure is from `{run}`, in the bench named on its line.", "",
             f"| Row | What it is | Limit | Min | Typ ({typical}) | Max | Mismatch samples | Unit | Met | Source | Bench |",
             "|---" * 11 + "|"]
    for row in rows:
        cells = [f"`{row.name}`", row.about, limit_text(row.spec), *row.corner_cells(typical),
                 row.sample_cell(), row.unit, row.status(), row.source, row.bench]
        lines.append("| " + " | ".join(escape(cell) for cell in cells) + " |")
    return lines


def results_table(rows):
    lines = ["| Row | Limit | Worst | Corner | Status |", "|---" * 5 + "|"]
    for row in rows:
        unit = f" {row.unit}" if row.unit else ""
        if row.ran():
            where, value = row.worst()
            worst = f"{number(value)}{unit}"
        else:
            where, worst = "–", "not run"
        cells = [row.about, limit_text(row.spec) + unit, worst, where, row.status()]
        lines.append("| " + " | ".join(escape(cell) for cell in cells) + " |")
    return lines


def replace_block(path, kind, lines, sources, text=None):
    """The text of a file (read from path unless given) with one generated table replaced."""
    if text is None:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    blocks = [match for match in MARKER.finditer(text) if match.group(2) == kind]
    if len(blocks) != 1:
        raise DatasheetError(f"{path}: expected one '{kind} table' pair of markers, found {len(blocks)}")
    match = blocks[0]
    begin = (f"<!-- {kind} table, generated by tools/datasheet.py from {sources}; "
             "edit the tool, not this table -->\n")
    body = "\n".join(lines) + "\n"
    return text[:match.start()] + begin + body + match.group(4) + text[match.end():]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/leira_drive/spec/values.csv")
    parser.add_argument("--config", default="signoff/leira_drive.toml")
    parser.add_argument("--limits", help="locked limits (default: the file that the configuration includes)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=".", help="project root, for the decks and the include")
    parser.add_argument("--typical", default="tt")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--product", default="",
                        help="prefix of the tables' markers, for a second product in the same files")
    args = parser.parse_args(argv)
    prefix = f"{args.product} " if args.product else ""
    try:
        configuration = Configuration(args.config, args.root, args.limits)
        values = read_values(args.values, configuration.corners)
        pending = read_pending(args.pending, configuration.name)
        rows = [Row(spec, configuration, values, pending) for spec in configuration.rows]
        for name in sorted(set(values) - {row.name for row in rows}):
            print(f"datasheet: {args.values} has a row {name} that no configuration row names",
                  file=sys.stderr)
        if args.typical not in configuration.corners:
            raise DatasheetError(f"{args.config}: no corner {args.typical}")
        sources = f"{args.values}, {configuration.limits_path} and {args.config}"
        table = datasheet_table(rows, args.typical, f"signoff run {args.config}")
        texts = {args.datasheet: replace_block(args.datasheet, f"{prefix}datasheet", table, sources)}
        readme = texts[args.datasheet] if args.readme == args.datasheet else None
        texts[args.readme] = replace_block(args.readme, f"{prefix}results", results_table(rows), sources,
                                           text=readme)
        for path, text in texts.items():
            Path(path).write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
