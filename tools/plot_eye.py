#!/usr/bin/env python3
"""Draw the differential eye and the single-ended outputs of one prbs run as a PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.post import PrbsRun  # noqa: E402
from measure.prbs import BIT_PS, PERIOD_BITS  # noqa: E402

PS = 1e-12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", type=Path, help="prbs.raw from a prbs bench run")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        run = PrbsRun(args.raw)
    except MeasureError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1

    figure, (eye_axis, wave_axis) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    period = 2 * BIT_PS * PS
    grid = np.arange(0.0, period, 0.25 * PS)
    for start in run.start + np.arange(PERIOD_BITS // 2) * period:
        trace = np.interp(start + grid, run.time, run.differential)
        eye_axis.plot(grid / PS, trace, color="tab:blue", linewidth=0.5, alpha=0.4)
    eye_axis.set_xlabel("time in two unit intervals (ps)")
    eye_axis.set_ylabel("OUTP - OUTN (V)")
    eye_axis.set_title("differential eye, one PRBS7 period")
    eye_axis.grid(alpha=0.3)

    window = (run.time >= run.start) & (run.time <= run.start + 1e-9)
    wave_axis.plot((run.time[window] - run.start) / PS, run.outp[window], label="OUTP")
    wave_axis.plot((run.time[window] - run.start) / PS, run.outn[window], label="OUTN")
    wave_axis.set_xlabel("time (ps)")
    wave_axis.set_ylabel("V")
    wave_axis.set_title("outputs, first 1 ns of the period")
    wave_axis.legend(loc="lower right", fontsize=8)
    wave_axis.grid(alpha=0.3)
    if args.title:
        figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
