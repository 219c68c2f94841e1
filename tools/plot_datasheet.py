#!/usr/bin/env python3
"""Draw the datasheet's curves from the runs that make datasheet keeps in build/datasheet."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
import plot_eye  # noqa: E402
from measure import MeasureError, ac, post, rawfile  # noqa: E402

MAKER = "make datasheet (tools/plot_datasheet.py)"
SWING_LINE = re.compile(r"^\* swing per side at (\S+) C: (\S+) V\s*$", re.M)
ISWING_LINE = re.compile(r"^\* swing per side at ISWING (\S+) mA: (\S+) V\s*$", re.M)


class RunError(Exception):
    pass


def product(config):
    """The product's name from its configuration's file name (leira_drive_hv: LEIRA-DRIVE-HV)."""
    return Path(config).stem.upper().replace("_", "-")


def netlist_label(folder):
    """What the run simulated, read from the cells that signoff handed its deck."""
    try:
        text = (folder / "cells.spice").read_text()
    except OSError:
        raise RunError(f"{folder} has no cells.spice, so the run did not start") from None
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    extracted = [cell for cell in cells
                 if re.search(rf"(?im)^\*\s*{re.escape(cell)}, extracted", text)]
    if not extracted:
        return "transistors, every block schematic"
    drawn = " and ".join(cell.replace("_", " ") for cell in extracted)
    return f"transistors, {drawn} extracted, other blocks schematic"


def checked_runs(out, bench, corners, config):
    """Run folders of one bench, each checked for a figure of every row it feeds."""
    configuration = datasheet.Configuration(ROOT / config, ROOT)
    rows = [row["name"] for row in configuration.rows
            if row["figure"].split(".")[0] == bench and not row.get("samples")]
    values = {}
    if rows:
        try:
            values = datasheet.read_values(out / "spec" / "values.csv", configuration.corners)
        except datasheet.DatasheetError as error:
            raise RunError(f"signoff sim left no figures ({error})") from None
    folders = {}
    for corner in corners:
        folder = out / "spec" / bench / corner
        if not (folder / "run.log").is_file():
            raise RunError(f"no {bench} run at {corner} in {out}")
        missing = [row for row in rows
                   if not any(where.split()[0] == corner for where in values.get(row, ({}, []))[0])]
        if missing:
            raise RunError(f"no {', '.join(missing)} from the {bench} run at {corner}, "
                           f"so it failed; see {folder / 'run.log'}")
        folders[corner] = folder
    labels = {netlist_label(folder) for folder in folders.values()}
    if len(labels) != 1:
        raise RunError(f"the {bench} runs simulated different netlists: {sorted(labels)}")
    return folders, labels.pop()


def save(figure, path, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": MAKER, "Title": title})
    plt.close(figure)


def eye(args):
    folders, label = checked_runs(args.out_dir, "prbs", [args.corner], args.config)
    title = f"{product(args.config)}, prbs bench at {args.corner}, {label}\n({MAKER})"
    code = plot_eye.main([str(folders[args.corner] / "prbs.raw"), "--out", str(args.out),
                          "--title", title])
    if code:
        raise RunError(f"plot_eye could not draw {folders[args.corner] / 'prbs.raw'}")


def small_signal(args):
    folders, label = checked_runs(args.out_dir, "ac", args.corners, args.config)
    figure, (gain_axis, loss_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    keys = []
    for corner, folder in folders.items():
        try:
            differential = rawfile.read(folder / "ac_diff.raw")
            singles = [rawfile.read(folder / f"ac_{side}.raw") for side in ("p", "n")]
            frequency = rawfile.vector(differential, "frequency").real
            gain = rawfile.vector(differential, "v(outp)") - rawfile.vector(differential, "v(outn)")
            bandwidth = ac.bandwidth(frequency, gain)
            # each source is 1 V behind 50 ohm (differential: +-0.5 V), so S11 = 2 Vport / Vsource - 1
            reflection = 2.0 * (rawfile.vector(differential, "v(sp)")
                                - rawfile.vector(differential, "v(sn)")) - 1.0
            single = np.maximum(*(np.abs(2.0 * rawfile.vector(vectors, pin) - 1.0)
                                  for vectors, pin in zip(singles, ("v(sp)", "v(sn)"))))
        except MeasureError as error:
            raise RunError(f"{folder}: {error}") from None
        line, = gain_axis.semilogx(frequency / 1e9, 20 * np.log10(np.abs(gain)),
                                   label=f"{corner}, -3 dB at {bandwidth / 1e9:.1f} GHz")
        gain_axis.axvline(bandwidth / 1e9, color=line.get_color(), linestyle=":", linewidth=0.8)
        loss_axis.semilogx(frequency / 1e9, -20 * np.log10(np.abs(reflection)),
                           color=line.get_color())
        loss_axis.semilogx(frequency / 1e9, -20 * np.log10(single), color=line.get_color(),
                           linestyle="--")
        keys.append(Line2D([], [], color=line.get_color(), label=corner))

    gain_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_ylabel("dB, per volt of differential source EMF")
    gain_axis.set_title("differential gain, OUTP - OUTN")
    gain_axis.set_xlim(0.01, 100)
    gain_axis.legend(fontsize=7, loc="lower left")
    gain_axis.grid(alpha=0.3, which="both")

    loss_axis.plot([0.01, 12.5], [10, 10], color="tab:red", linewidth=1.2)
    keys += [Line2D([], [], color="black", label="differential"),
             Line2D([], [], color="black", linestyle="--", label="worse single-ended pin"),
             Line2D([], [], color="tab:red", label="limit, to 12.5 GHz")]
    loss_axis.set_xlabel("frequency (GHz)")
    loss_axis.set_ylabel("return loss (dB)")
    loss_axis.set_title("input return loss")
    loss_axis.set_xlim(0.01, 100)
    loss_axis.set_ylim(0, 50)
    loss_axis.legend(handles=keys, fontsize=7, loc="upper right")
    loss_axis.grid(alpha=0.3, which="both")
    save(figure, args.out, f"{product(args.config)}, ac bench at {', '.join(folders)}, {label}\n({MAKER})")


def output_match(args):
    folders, label = checked_runs(args.out_dir, "s22", args.corners, args.config)
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    keys = []
    for corner, folder in folders.items():
        try:
            curves = post.output_reflection_curves(folder)
        except MeasureError as error:
            raise RunError(f"{folder}: {error}") from None
        line, = axis.semilogx(curves.frequency / 1e9, curves.sdd22_db)
        axis.semilogx(curves.frequency / 1e9, curves.scc22_db, color=line.get_color(),
                      linestyle="--")
        keys.append(Line2D([], [], color=line.get_color(), label=corner))
    axis.plot([1, 12.5], [-6, -6], color="tab:red", linewidth=1.2)
    axis.axhline(0, color="tab:red", linewidth=0.8, linestyle=":")
    keys += [Line2D([], [], color="black", label="Sdd22"),
             Line2D([], [], color="black", linestyle="--", label="Scc22"),
             Line2D([], [], color="tab:red", label="Scc22 limit, 1 to 12.5 GHz"),
             Line2D([], [], color="tab:red", linestyle=":", label="passive, to 40 GHz")]
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|S| (dB)")
    axis.set_title("output reflection, each output through 50 ohm to VCC, 50 fF pad, 100 fF "
                   "modulator", fontsize=9)
    axis.set_xlim(0.01, 40)
    axis.set_ylim(-40, 3)
    axis.legend(handles=keys, fontsize=7, loc="lower right")
    axis.grid(alpha=0.3, which="both")
    save(figure, args.out, f"{product(args.config)}, s22 bench at {', '.join(folders)}, {label}\n({MAKER})")


def swing_temperature(args):
    folders, label = checked_runs(args.out_dir, "swing_temp", args.corners, args.config)
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    curves = {}
    for corner, folder in folders.items():
        log = folder / "run.log"
        points = tuple((float(celsius), float(volts)) for celsius, volts in
                       SWING_LINE.findall(log.read_text()))
        if len(points) != 5:
            raise RunError(f"{log}: expected the swing at five temperatures, found {len(points)}")
        curves.setdefault(points, []).append(corner)

    # The deck steps the temperature itself, so corners that differ only in temperature
    # give one curve. Label it with all of them rather than hide one under the other.
    for (points, corners), marker in zip(curves.items(), "osD^v"):
        celsius, volts = zip(*points)
        axis.plot(celsius, np.array(volts) * 1e3, marker=marker, markersize=5,
                  label=" and ".join(corners))
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("swing per side, worse side (mV)")
    axis.set_title("DC swing, differential input EMF +-0.6 V, ISWING 0.52 mA", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, args.out, f"{product(args.config)}, swing_temp bench at {', '.join(folders)}\n{label}\n({MAKER})")


def swing_iswing(args):
    folders, label = checked_runs(args.out_dir, "swing_iswing", args.corners, args.config)
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    for (corner, folder), marker in zip(folders.items(), "osD^v"):
        log = folder / "run.log"
        points = [(float(milliamps), float(volts)) for milliamps, volts in
                  ISWING_LINE.findall(log.read_text())]
        if len(points) < 2:
            raise RunError(f"{log}: expected the swing at several ISWING, found {len(points)}")
        milliamps, volts = zip(*points)
        axis.plot(milliamps, np.array(volts) * 1e3, marker=marker, markersize=4, label=corner)
    axis.axvspan(0.40, 0.60, color="0.9", zorder=0, label="stated ISWING range")
    axis.set_xlabel("ISWING (mA)")
    axis.set_ylabel("swing per side, worse side (mV)")
    axis.set_title("DC swing, differential input EMF +-0.6 V", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, args.out,
         f"{product(args.config)}, swing_iswing bench at {', '.join(folders)}\n{label}\n({MAKER})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/leira_drive.toml")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("eye", "ac", "s22", "swing-temp", "swing-iswing"):
        command = commands.add_parser(name)
        command.add_argument("out_dir", type=Path, help="the --out folder of signoff sim")
        command.add_argument("--out", type=Path, required=True, help="PNG to write")
        if name == "eye":
            command.add_argument("--corner", required=True)
        else:
            command.add_argument("--corners", type=lambda text: text.split(","), required=True)
    args = parser.parse_args(argv)
    draw = {"eye": eye, "ac": small_signal, "s22": output_match,
            "swing-temp": swing_temperature, "swing-iswing": swing_iswing}[args.command]
    try:
        draw(args)
    except (RunError, datasheet.DatasheetError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
