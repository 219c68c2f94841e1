#!/usr/bin/env python3
"""Long records on the real-number model: PRBS15 eyes over the crossing control's range and
swing against ISWING, with the parameters that the model bench fitted at one corner."""

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.post import PrbsWave  # noqa: E402
from measure.prbs import BIT_PS, prbs  # noqa: E402
from model.bench import BenchError, model_wave, run_model  # noqa: E402

PS = 1e-12
SETTLE_BITS = 100
LONG_ORDER = 15
CONTROLS_V = [round(value, 3) + 0.0 for value in np.arange(-0.2, 0.2001, 0.05)]
ISWINGS_MA = [round(value, 3) for value in np.arange(0.30, 0.7001, 0.05)]
STATED_ISWING_MA = (0.40, 0.60)
# a 1 ps step keeps a PRBS15 run near two minutes; the poles are discretised exactly for a
# held input, and the 20 ps input edges span twenty steps
STEP_FS = 1000.0
SAMPLE_FS = 2000.0


def long_wave(path, order):
    period = (1 << order) - 1
    pattern = prbs(order, SETTLE_BITS + period + 1)
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3:
        raise MeasureError(f"{path}: expected time, outp and outn")
    return PrbsWave(table[:, 0], table[:, 1], table[:, 2], bits=pattern[SETTLE_BITS:SETTLE_BITS + period],
                    first=SETTLE_BITS)


def run_case(work, parameters, name, settings):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(parameters, folder / "model_parameters.svh")
    return run_model(folder, "out.txt", step_fs=STEP_FS, sample_fs=SAMPLE_FS, **settings)


def long_case(work, parameters, vcc, temperature, control):
    bits = SETTLE_BITS + (1 << LONG_ORDER) - 1 + 20
    path = run_case(work, parameters, f"prbs15_control_{control:+.2f}".replace("-0.00", "+0.00"),
                    dict(vcc=vcc, temperature=temperature, order=LONG_ORDER, bits=bits, control=control))
    wave = long_wave(path, LONG_ORDER)
    return {"control": control, "errors": wave.errors, "swing": wave.swing(), "dj": wave.jitter(),
            "crossing": wave.crossing(), "wave": wave}


def swing_case(work, parameters, vcc, temperature, iswing):
    path = run_case(work, parameters, f"prbs7_iswing_{iswing:.2f}",
                    dict(vcc=vcc, temperature=temperature, iswing=iswing))
    wave = model_wave(path)
    return {"iswing": iswing, "errors": wave.errors, "swing": wave.swing()}


def eye_traces(wave, count=600):
    period = 2 * BIT_PS * PS
    grid = np.arange(0.0, period, 2.0 * PS)
    starts = wave.start + np.arange(len(wave.bits) // 2) * period
    chosen = starts[:: max(1, starts.size // count)]
    return grid / PS, [np.interp(start + grid, wave.time, wave.differential) for start in chosen]


def plot_eyes(cases, run_name, path):
    picked = [cases[0], cases[len(cases) // 2], cases[-1]]
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80, sharey=True)
    for axis, case in zip(axes, picked):
        grid, traces = eye_traces(case["wave"])
        for trace in traces:
            axis.plot(grid, trace, color="tab:blue", linewidth=0.4, alpha=0.15)
        axis.set_title(f"XCP - XCN = {case['control']:+.2f} V, crossing {case['crossing']:.1f} %",
                       fontsize=9)
        axis.set_xlabel("time (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("OUTP - OUTN (V)")
    figure.suptitle(f"Model, PRBS15 eyes at 25 Gb/s, {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_crossing(cases, run_name, path):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    controls = [case["control"] for case in cases]
    axis.plot(controls, [case["crossing"] for case in cases], "o-", color="tab:blue")
    axis.set_xlabel("XCP - XCN (V)")
    axis.set_ylabel("eye crossing (%)", color="tab:blue")
    axis.grid(alpha=0.3)
    jitter = axis.twinx()
    jitter.plot(controls, [case["dj"] for case in cases], "s--", color="tab:orange")
    jitter.set_ylabel("DJ, peak to peak (ps)", color="tab:orange")
    axis.set_title(f"Model, PRBS15: crossing and DJ against the control\n{run_name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_swing(cases, run_name, path):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axis.plot([case["iswing"] for case in cases], [case["swing"] for case in cases], "o-")
    axis.axvspan(*STATED_ISWING_MA, color="tab:green", alpha=0.1, label="stated ISWING range")
    axis.axhline(0.5, color="tab:red", linestyle=":", label="0.5 V limit")
    axis.set_xlabel("ISWING (mA)")
    axis.set_ylabel("swing per side (V)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model, PRBS7: swing per side against ISWING\n{run_name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(long_cases, swing_cases, run_name, plots):
    lines = [
        "# Model records",
        "",
        "<!-- generated by tools/model_records.py (make model-records); do not edit -->",
        "",
        f"These records come from the real-number model (model/leira_drive.sv) with the parameters "
        f"that {run_name} fitted from its block runs (schematic blocks, extracted output stage). "
        "They are model figures, not transistor figures. The chain's own swing at that corner is "
        "compared with the model's in the model_swing row of the sign-off table. The swing line "
        "is fitted from output stage runs at 0.40, 0.52 and 0.60 mA, so the points outside that "
        "range are extrapolated. The model's output stage is a symmetric tanh with two poles, so "
        "its crossing at neutral is 50% and it carries none of the output stage's asymmetry "
        "between rise and fall; the crossing bench on transistors holds the crossing rows.",
        "",
        f"## PRBS15 over the crossing control (2^15 - 1 bits after {SETTLE_BITS} settling bits, "
        "VCC and temperature of the fitted corner, ISWING 0.52 mA)",
        "",
        "| XCP - XCN (V) | Bit errors | Swing per side (V) | DJ (ps) | Crossing (%) |",
        "|---|---|---|---|---|",
    ]
    for case in long_cases:
        lines.append(f"| {case['control']:+.2f} | {case['errors']} | {case['swing']:.4f} | "
                     f"{case['dj']:.2f} | {case['crossing']:.1f} |")
    lines += [
        "",
        "## Swing against ISWING (PRBS7, control at neutral)",
        "",
        "| ISWING (mA) | Bit errors | Swing per side (V) |",
        "|---|---|---|",
    ]
    for case in swing_cases:
        lines.append(f"| {case['iswing']:.2f} | {case['errors']} | {case['swing']:.4f} |")
    lines += ["", "## Plots", ""]
    lines += [f"![{caption}]({path.name})" for caption, path in plots]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", type=Path, required=True,
                        help="run folder of the model bench, holding model_parameters.svh")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vcc", type=float, default=2.5)
    parser.add_argument("--temperature", type=float, default=27.0)
    parser.add_argument("--work", type=Path, default=ROOT / "build/model_records/runs")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    parameters = args.fit / "model_parameters.svh"
    if not parameters.exists():
        print(f"model_records: {parameters} is missing; run the model bench first", file=sys.stderr)
        return 1
    run_name = f"model bench at {args.corner} (signoff sim signoff/leira_drive.toml model)"
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            long_jobs = [pool.submit(long_case, args.work, parameters, args.vcc, args.temperature, control)
                         for control in CONTROLS_V]
            swing_jobs = [pool.submit(swing_case, args.work, parameters, args.vcc, args.temperature, iswing)
                          for iswing in ISWINGS_MA]
            long_cases = [job.result() for job in long_jobs]
            swing_cases = [job.result() for job in swing_jobs]
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    plots = [("Model, PRBS15 eyes at the control's extremes and at neutral", args.doc / "model_eye_prbs15.png"),
             ("Model, crossing and DJ against the crossing control", args.doc / "model_crossing_control.png"),
             ("Model, swing per side against ISWING", args.doc / "model_swing_iswing.png")]
    plot_eyes(long_cases, run_name, plots[0][1])
    plot_crossing(long_cases, run_name, plots[1][1])
    plot_swing(swing_cases, run_name, plots[2][1])
    (args.doc / "model_records.md").write_text(report(long_cases, swing_cases, run_name, plots))
    for case in long_cases:
        print(f"control {case['control']:+.2f} V: errors {case['errors']}, swing {case['swing']:.4f} V, "
              f"dj {case['dj']:.2f} ps, crossing {case['crossing']:.1f} %")
    for case in swing_cases:
        print(f"ISWING {case['iswing']:.2f} mA: errors {case['errors']}, swing {case['swing']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
