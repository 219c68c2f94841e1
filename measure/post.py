"""Print bench figures as 'name = value' from the raw files a deck wrote.

A figure whose measurement fails is not printed; the reason goes to stderr and the
exit status is 1, so its row is missed rather than judged on a made-up number.
"""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import MeasureError, ac, eye, rawfile
from .prbs import BIT_PS, PERIOD_BITS, SETTLE_BITS, prbs7, window_bits

PS = 1e-12


class Figures:
    def __init__(self):
        self.failed = False

    def put(self, name, compute):
        try:
            value = compute()
        except MeasureError as error:
            print(f"measure: {name}: {error}", file=sys.stderr)
            self.failed = True
            return None
        print(f"{name} = {value:.6g}")
        return value


def read_probes(path, kind="npn"):
    """Devices of one kind from a probe list: name and vector names for each."""
    probes = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read probe list {path}: {error.strerror}") from None
    widths = {"npn": 7, "mos": 6, "rppd": 7}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if words[0] not in widths or len(words) != widths[words[0]]:
            raise MeasureError(f"{path}:{number}: unreadable probe line")
        if words[0] == "rppd" and not _positive_size(words[5], words[6]):
            raise MeasureError(f"{path}:{number}: rppd width or unit count is not positive")
        if words[0] == "npn" and not _positive_size("1", words[6]):
            raise MeasureError(f"{path}:{number}: npn13G2 emitter count is not positive")
        if words[0] == kind:
            probes.append(words[1:])
    if not probes:
        raise MeasureError(f"{path}: no {kind} devices listed")
    return probes


def _positive_size(width, count):
    try:
        return float(width) > 0 and int(count) >= 1
    except ValueError:
        return False


def node_voltage(vectors, name, path):
    if name == "0":
        return np.zeros_like(rawfile.vector(vectors, "time" if "time" in vectors else
                                            next(iter(vectors)), path).real)
    return rawfile.vector(vectors, name, path).real


def npn_vce_max(probes, pieces):
    """Largest conducting Vce over one or more runs: pieces are (vectors, path, mask)."""
    devices = []
    for name, current, collector, emitter, *_ in probes:
        ic, vce = [], []
        for vectors, path, mask in pieces:
            ic.append(rawfile.vector(vectors, current, path).real[mask])
            vce.append((node_voltage(vectors, collector, path)
                        - node_voltage(vectors, emitter, path))[mask])
        devices.append((name, np.concatenate(ic), np.concatenate(vce)))
    return eye.vce_max(devices)


def mos_max(vectors, probes, path, mask=None):
    """Largest voltage across any terminal pair of any MOS device, and its name."""
    worst = None
    for name, *nodes in probes:
        voltages = [node_voltage(vectors, node, path) for node in nodes]
        if mask is not None:
            voltages = [v[mask] for v in voltages]
        for first in range(len(voltages)):
            for second in range(first + 1, len(voltages)):
                value = float(np.max(np.abs(voltages[first] - voltages[second])))
                if worst is None or value > worst[0]:
                    worst = (value, name)
    if worst is None:
        raise MeasureError("no MOS device to measure")
    return worst


class PrbsWave:
    """One pattern period at the outputs (PRBS7 unless told): its alignment to the pattern,
    its eye and its levels, all taken at the eye centre."""

    def __init__(self, time, outp, outn, bits=None, first=SETTLE_BITS):
        self.time = np.asarray(time, dtype=float)
        self.outp = np.asarray(outp, dtype=float)
        self.outn = np.asarray(outn, dtype=float)
        self.differential = self.outp - self.outn
        if bits is None:
            pattern = prbs7(SETTLE_BITS + PERIOD_BITS + 1)
            bits = [pattern[k] for k in window_bits()]
        self.bits = list(bits)
        self.first = first
        self.alignment = eye.align(self.time, self.differential, self.bits, self.first)
        self.delay, self.errors = self.alignment.delay, self.alignment.errors

        # window from the eye centre of the bit ahead of the period, so that every
        # crossing of the period lies half a bit inside it
        self.start = eye.sample_time(self.first - 1, self.delay)
        self.stop = self.start + len(self.bits) * BIT_PS * PS

    def window(self):
        return (self.time >= self.start) & (self.time <= self.stop)

    def side_levels(self):
        positive = eye.settled_levels(self.time, self.outp, self.bits, self.first, self.delay, 1)
        negative = eye.settled_levels(self.time, self.outn, self.bits, self.first, self.delay, 0)
        return positive, negative

    def differential_levels(self):
        return eye.settled_levels(self.time, self.differential, self.bits, self.first,
                                  self.delay, 1)

    def swing(self):
        (ph, pl), (nh, nl) = self.side_levels()
        return min(ph - pl, nh - nl)

    def edges(self):
        (ph, pl), (nh, nl) = self.side_levels()
        rise_p, fall_p = eye.edge_times(self.time, self.outp, self.bits, self.first,
                                        self.delay, ph, pl, 1)
        rise_n, fall_n = eye.edge_times(self.time, self.outn, self.bits, self.first,
                                        self.delay, nh, nl, 0)
        return max(rise_p, rise_n), max(fall_p, fall_n)

    def jitter(self):
        crossings = eye.zero_crossings(self.time, self.differential, self.start, self.stop)
        return eye.jitter_pp(crossings)

    def crossing(self):
        high, low = self.differential_levels()
        return eye.crossing_percent(self.time, self.differential, self.bits, self.first,
                                    self.delay, high, low)

    def eye_width(self):
        return self.alignment.width_ps()

    def eye_height(self):
        return eye.eye_height(self.time, self.differential, self.bits, self.first, self.delay)

    def eye_height_percent(self):
        high, low = self.differential_levels()
        if high <= low:
            raise MeasureError("differential high level is not above low level")
        return 100.0 * self.eye_height() / (high - low)

    def _side(self, side):
        signal, high_when = {"outp": (self.outp, 1), "outn": (self.outn, 0)}[side]
        high, low = eye.settled_levels(self.time, signal, self.bits, self.first, self.delay,
                                       high_when)
        return signal, high_when, high, low

    def side_crossing(self, side):
        """Single-ended crossing of one output as a share of its own settled swing."""
        signal, high_when, high, low = self._side(side)
        return eye.crossing_percent(self.time, signal, self.bits, self.first, self.delay,
                                    high, low, high_when)

    def side_jitter(self, side):
        """Spread of one output's crossings of its own mid level about the bit grid."""
        signal, _, high, low = self._side(side)
        crossings = eye.zero_crossings(self.time, signal - 0.5 * (high + low),
                                       self.start, self.stop)
        return eye.jitter_pp(crossings)


class PrbsRun(PrbsWave):
    """One PRBS7 transient of a bench, read from its raw file."""

    def __init__(self, raw_path):
        self.path = raw_path
        self.vectors = rawfile.read(raw_path)
        super().__init__(rawfile.vector(self.vectors, "time", raw_path).real,
                         rawfile.vector(self.vectors, "v(outp)", raw_path).real,
                         rawfile.vector(self.vectors, "v(outn)", raw_path).real)

    def vce(self, probes):
        value, name = npn_vce_max(probes, [(self.vectors, self.path, self.window())])
        print(f"* worst Vce in {name}")
        return value

    def power_mw(self):
        return supply_power_mw(self.vectors, self.path, self.time, self.window())


SUPPLIES = ("vcc", "vcco")


def supply_power_mw(vectors, path, time, mask):
    """Mean power drawn from every supply in the run over the masked window, in mW.

    VCC must be there. VCCO counts when the run saved both its voltage and its current,
    and a run with only one of the two is refused rather than read as a one-supply run.
    """
    total = 0.0
    for supply in SUPPLIES:
        names = (f"v({supply})", f"i({supply})")
        present = [name in vectors for name in names]
        if supply != "vcc" and not any(present):
            continue
        if not all(present) and any(present):
            raise MeasureError(f"{path}: {supply} has only one of {names[0]} and {names[1]}")
        voltage = rawfile.vector(vectors, names[0], path).real[mask]
        current = -rawfile.vector(vectors, names[1], path).real[mask]
        total += float(np.trapezoid(voltage * current, time[mask]))
    window = time[mask]
    return total / (window[-1] - window[0]) * 1e3


def prbs(folder, probes_path):
    figures = Figures()
    try:
        run = PrbsRun(folder / "prbs.raw")
    except MeasureError as error:
        print(f"measure: prbs: {error}", file=sys.stderr)
        return 1
    figures.put("bit_errors", lambda: run.errors)
    figures.put("swing_vpp", run.swing)
    edges = figures.put("rise_ps", lambda: run.edges()[0])
    if edges is not None:
        figures.put("fall_ps", lambda: run.edges()[1])
    figures.put("dj_ps", run.jitter)
    figures.put("crossing_pct", run.crossing)
    figures.put("vce_max_v", lambda: run.vce(read_probes(probes_path)))
    figures.put("power_mw", run.power_mw)

    figures.put("eye_width_ps", run.eye_width)
    figures.put("eye_height_v", run.eye_height)
    figures.put("eye_height_pct", run.eye_height_percent)

    # each side's own eye, as a modulator arm sees it
    crossings = [figures.put(f"{side}_crossing_pct", lambda side=side: run.side_crossing(side))
                 for side in ("outp", "outn")]
    if None not in crossings:
        figures.put("side_crossing_pct", lambda: farthest_from_middle(crossings))
    jitters = [figures.put(f"{side}_dj_ps", lambda side=side: run.side_jitter(side))
               for side in ("outp", "outn")]
    if None not in jitters:
        figures.put("side_dj_ps", lambda: max(jitters))
    return 1 if figures.failed else 0


def farthest_from_middle(percents):
    """The crossing, in percent, that lies farther from 50."""
    return max(percents, key=lambda percent: abs(percent - 50.0))


def swing_change(neutral, extremes):
    """Largest change of the swing at a control extreme from the neutral swing, in %."""
    if neutral <= 0:
        raise MeasureError(f"neutral swing {neutral:.4g} V is not positive")
    return max(abs(100.0 * (swing / neutral - 1.0)) for swing in extremes)


def crossing(folder, probes_path):
    figures = Figures()
    runs = {}
    for setting in ("low", "neutral", "high"):
        try:
            runs[setting] = PrbsRun(folder / f"crossing_{setting}.raw")
        except MeasureError as error:
            print(f"measure: crossing_{setting}: {error}", file=sys.stderr)
            return 1
    percents, swings = {}, {}
    for setting, run in runs.items():
        percents[setting] = figures.put(f"control_{setting}_crossing_pct", run.crossing)
        swings[setting] = figures.put(f"control_{setting}_swing_vpp", run.swing)
        figures.put(f"control_{setting}_bit_errors", lambda run=run: run.errors)
    extremes = [percents["low"], percents["high"]]
    if None not in extremes:
        figures.put("low_pct", lambda: min(extremes))
        figures.put("high_pct", lambda: max(extremes))
    if None not in swings.values():
        figures.put("swing_change_pct",
                    lambda: swing_change(swings["neutral"], [swings["low"], swings["high"]]))

    def worst_vce():
        probes = read_probes(probes_path)
        return max(run.vce(probes) for run in runs.values())
    figures.put("vce_max_v", worst_vce)
    return 1 if figures.failed else 0


def small_signal(folder):
    figures = Figures()
    try:
        differential = rawfile.read(folder / "ac_diff.raw")
        single = [rawfile.read(folder / f"ac_{side}.raw") for side in ("p", "n")]
    except MeasureError as error:
        print(f"measure: ac: {error}", file=sys.stderr)
        return 1

    def gain_bw():
        frequency = rawfile.vector(differential, "frequency").real
        gain = (rawfile.vector(differential, "v(outp)")
                - rawfile.vector(differential, "v(outn)"))
        return ac.bandwidth(frequency, gain) / 1e9

    def worst_rl():
        stop = 12.5e9
        frequency = rawfile.vector(differential, "frequency").real
        # each source is 1 V (differential: +-0.5 V) behind 50 ohm, so S11 = 2 Vport / Vsource - 1
        s_dd = (rawfile.vector(differential, "v(sp)")
                - rawfile.vector(differential, "v(sn)")) * 2.0 - 1.0
        losses = [ac.return_loss(frequency, s_dd, stop)]
        for vectors, pin in zip(single, ("v(sp)", "v(sn)")):
            s11 = rawfile.vector(vectors, pin) * 2.0 - 1.0
            losses.append(ac.return_loss(rawfile.vector(vectors, "frequency").real, s11, stop))
        print(f"* return loss: differential {losses[0]:.2f} dB, single-ended "
              f"{losses[1]:.2f} and {losses[2]:.2f} dB")
        return min(losses)

    figures.put("bw_ghz", gain_bw)
    figures.put("rl_db", worst_rl)
    return 1 if figures.failed else 0


class OutputReflection(NamedTuple):
    frequency: np.ndarray
    sdd22_db: np.ndarray
    scc22_db: np.ndarray


def output_reflections(folder):
    """Sdd22 and Scc22 of the outputs from the s22 bench's raw files, as complex arrays.

    Each output is driven through 50 ohm from 0.5 V, in antiphase in s22_diff.raw and in
    phase in s22_common.raw. A matched port sits at half its source, so
    Sdd22 = 2 (v(outp) - v(outn)) - 1 and Scc22 = 2 (v(outp) + v(outn)) - 1.
    """
    curves = {}
    for mode, sign in (("diff", -1.0), ("common", 1.0)):
        path = Path(folder) / f"s22_{mode}.raw"
        vectors = rawfile.read(path)
        frequency = rawfile.vector(vectors, "frequency", path).real
        reflection = 2.0 * (rawfile.vector(vectors, "v(outp)", path)
                            + sign * rawfile.vector(vectors, "v(outn)", path)) - 1.0
        if not np.iscomplexobj(reflection):
            raise MeasureError(f"{path}: not an AC sweep")
        curves[mode] = (frequency, reflection)
    return curves["diff"], curves["common"]


def output_reflection_curves(folder):
    """Frequency and |Sdd22|, |Scc22| in dB from one s22 run, for a datasheet plot."""
    (frequency, s_dd), (common_frequency, s_cc) = output_reflections(folder)
    if frequency.shape != common_frequency.shape or not np.allclose(frequency,
                                                                    common_frequency):
        raise MeasureError("the two s22 sweeps have different frequencies")
    return OutputReflection(frequency, ac.decibels(s_dd), ac.decibels(s_cc))


def s22(folder):
    figures = Figures()
    try:
        (dd_frequency, s_dd), (cc_frequency, s_cc) = output_reflections(folder)
    except MeasureError as error:
        print(f"measure: s22: {error}", file=sys.stderr)
        return 1

    def worst(frequency, reflection, start, stop):
        ac.check_band(frequency, start, stop)
        return ac.return_loss(frequency, reflection, stop, start_hz=start)

    figures.put("cm_rl_db", lambda: worst(cc_frequency, s_cc, 1e9, 12.5e9))
    figures.put("dd_rl_db", lambda: worst(dd_frequency, s_dd, 10e6, 12.5e9))

    def passive():
        both = [worst(dd_frequency, s_dd, 10e6, 40e9), worst(cc_frequency, s_cc, 10e6, 40e9)]
        print(f"* return loss to 40 GHz: differential {both[0]:.2f} dB, "
              f"common mode {both[1]:.2f} dB")
        return min(both)
    figures.put("passive_rl_db", passive)
    return 1 if figures.failed else 0


RATINGS_RAWS = ("ratings_one_low.raw", "ratings_zero_low.raw", "ratings_one_high.raw",
                "ratings_zero_high.raw")
BACK_TERMINATION = "v(xdut.vbt)"
OUTPUTS = ("v(outp)", "v(outn)")


def rppd_density(probes, runs):
    """Largest |ibody| / w in mA/um over every rppd and run: (density, name, run)."""
    worst = None
    for name, current, _, _, width, _ in probes:
        for vectors, path in runs:
            ibody = np.abs(rawfile.vector(vectors, current, path).real).max()
            density = 1e3 * ibody / float(width)
            if worst is None or density > worst[0]:
                worst = (float(density), name, Path(path).name)
    if worst is None:
        raise MeasureError("no rppd to measure")
    return worst


def back_termination_current(probes, runs, node=BACK_TERMINATION):
    """Largest current through either back-termination in mA: (current, output, run).

    The rppd units between the back-termination node and one output are summed with their
    orientation, because ibody flows from the second terminal to the first.
    """
    worst = None
    for output in OUTPUTS:
        units = [probe for probe in probes if {probe[2], probe[3]} == {node, output}]
        if not units:
            raise MeasureError(f"no rppd between {node} and {output}")
        for vectors, path in runs:
            total = 0.0
            for _, current, first, _, _, count in units:
                ibody = rawfile.vector(vectors, current, path).real
                total = total + (-1.0 if first == node else 1.0) * int(count) * ibody
            value = 1e3 * float(np.abs(total).max())
            if worst is None or value > worst[0]:
                worst = (value, output, Path(path).name)
    return worst


def output_stack(probes):
    """The npn13G2 units stacked under the outputs: those with their collector on an output,
    then those with their collector on the emitter of a unit already taken, and so on
    (the variant's cascodes and the pair units beneath them)."""
    stack, nodes = [], set(OUTPUTS)
    while True:
        taken = [probe for probe in probes if probe[2] in nodes and probe not in stack]
        if not taken:
            return stack
        stack += taken
        nodes = {probe[3] for probe in taken} - set(OUTPUTS)


def output_pair_settled(probes, runs):
    """Smallest Vce and largest Vbc of the output stack's units where each carries at least
    half of its own largest current over the runs: ((vce, name, run), (vbc, name, run))."""
    lowest_vce, highest_vbc = None, None
    units = output_stack(probes)
    if not units:
        raise MeasureError("no npn13G2 with its collector on outp or outn")
    for name, current, collector, emitter, base, _ in units:
        pieces = []
        for vectors, path in runs:
            ic = rawfile.vector(vectors, current, path).real
            vc = node_voltage(vectors, collector, path)
            pieces.append((Path(path).name, ic, vc - node_voltage(vectors, emitter, path),
                           node_voltage(vectors, base, path) - vc))
        peak = max(ic.max() for _, ic, _, _ in pieces)
        if peak <= 0:
            raise MeasureError(f"{name} carries no current in any run")
        for run, ic, vce, vbc in pieces:
            settled = ic >= 0.5 * peak
            if not np.any(settled):
                continue
            value = float(vce[settled].min())
            if lowest_vce is None or value < lowest_vce[0]:
                lowest_vce = (value, name, run)
            value = float(vbc[settled].max())
            if highest_vbc is None or value > highest_vbc[0]:
                highest_vbc = (value, name, run)
    return lowest_vce, highest_vbc


def ratings(folder, probes_path, rppd_path, back_termination_node=BACK_TERMINATION):
    """Device ratings from the DC operating points in both data states at both ends of
    ISWING."""
    figures = Figures()
    runs = []
    try:
        for name in RATINGS_RAWS:
            runs.append((rawfile.read(Path(folder) / name), Path(folder) / name))
    except MeasureError as error:
        print(f"measure: ratings: {error}", file=sys.stderr)
        return 1

    def density():
        value, name, run = rppd_density(read_probes(rppd_path, "rppd"), runs)
        print(f"* largest rppd current density in {name} ({run})")
        return value

    def back_termination():
        value, output, run = back_termination_current(read_probes(rppd_path, "rppd"), runs,
                                                      back_termination_node)
        print(f"* largest back-termination current to {output} ({run})")
        return value

    def settled(index, what):
        value, name, run = output_pair_settled(read_probes(probes_path), runs)[index]
        print(f"* {what} of the output pair in {name} ({run})")
        return value

    def vce():
        value, name = npn_vce_max(read_probes(probes_path),
                                  [(vectors, path, slice(None)) for vectors, path in runs])
        print(f"* worst Vce in {name}")
        return value

    figures.put("rppd_density_ma_um", density)
    figures.put("bt_current_ma", back_termination)
    figures.put("settled_vce_v", lambda: settled(0, "smallest settled Vce"))
    figures.put("settled_vbc_v", lambda: settled(1, "largest settled Vbc"))
    figures.put("vce_max_v", vce)
    figures.put("mos_max_v", lambda: worst_mos(probes_path, runs))
    return 1 if figures.failed else 0


def unit_current_max(probes, runs):
    """Largest collector current per emitter unit of any npn13G2 over whole runs, in mA,
    either sign: (current, name, run)."""
    worst = None
    for name, current, *_, units in probes:
        for vectors, path in runs:
            ic = rawfile.vector(vectors, current, path).real
            if not np.all(np.isfinite(ic)):
                raise MeasureError(f"{name}: a non-finite current in {Path(path).name}")
            value = 1e3 * float(np.abs(ic).max()) / int(units)
            if worst is None or value > worst[0]:
                worst = (value, name, Path(path).name)
    if worst is None:
        raise MeasureError("no npn13G2 to measure")
    return worst


def ramp(folder, probes_path, nominal_raw, ramp_raws):
    """Ratings through supply ramps with a bias or a supply missing: the largest Vce of any
    npn13G2 while it carries over 10% of its nominal current (the last point of a ramp with
    every bias present), the largest current per emitter unit over the whole of each ramp,
    and the largest voltage across any lv device."""
    figures = Figures()

    def worst_vce():
        nominal = rawfile.read(folder / nominal_raw)
        ramps = [(rawfile.read(folder / raw), folder / raw) for raw in ramp_raws]
        devices = []
        for name, current, collector, emitter, *_ in read_probes(probes_path):
            limit = 0.1 * abs(float(rawfile.vector(nominal, current,
                                                     folder / nominal_raw).real[-1]))
            for vectors, path in ramps:
                vce = (node_voltage(vectors, collector, path)
                       - node_voltage(vectors, emitter, path))
                devices.append((name, rawfile.vector(vectors, current, path).real, vce, limit))
        value, name = eye.vce_above(devices)
        print(f"* worst Vce above 10% of nominal current in {name or 'no device'}")
        return value

    def unit_current():
        runs = [(rawfile.read(folder / raw), folder / raw) for raw in ramp_raws]
        value, name, run = unit_current_max(read_probes(probes_path), runs)
        print(f"* largest current per emitter unit in {name} ({run})")
        return value

    figures.put("vce_max_v", worst_vce)
    figures.put("unit_current_ma", unit_current)
    figures.put("mos_max_v", lambda: stress_worst(folder, probes_path, ramp_raws))
    return 1 if figures.failed else 0


def worst_mos(probes_path, runs):
    """Largest lv device voltage over runs given as (vectors, path), naming the device."""
    probes = read_probes(probes_path, "mos")
    value, name = max(mos_max(vectors, probes, path) for vectors, path in runs)
    print(f"* largest lv device voltage in {name}")
    return value


def stress_worst(folder, probes_path, raws):
    return worst_mos(probes_path, [(rawfile.read(folder / raw), folder / raw) for raw in raws])


def stress(folder, probes_path, raws):
    """mos_max_v over every raw file named, each a DC point or a transient."""
    figures = Figures()

    figures.put("mos_max_v", lambda: stress_worst(folder, probes_path, raws))
    return 1 if figures.failed else 0


def dc_vce(folder, probes_path, groups):
    """Largest conducting Vce over each group of DC sweeps, one figure a group."""
    figures = Figures()
    for figure, raws in groups:
        def worst(raws=raws):
            probes = read_probes(probes_path)
            names = []
            for pattern in raws:
                matches = sorted(path.name for path in folder.glob(pattern))
                if not matches:
                    raise MeasureError(f"no raw file matches {pattern}")
                names.extend(matches)
            pieces = [(rawfile.read(folder / raw), raw, slice(None)) for raw in names]
            value, name = npn_vce_max(probes, pieces)
            print(f"* worst Vce for {figure} in {name}")
            return value
        figures.put(figure, worst)
    return 1 if figures.failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["prbs", "crossing", "ac", "s22", "ratings", "stress",
                                          "ramp", "vce"])
    parser.add_argument("raws", nargs="*",
                        help="raw files for stress; for ramp the nominal run, then the ramps; "
                             "FIGURE=RAW[,RAW...] groups for vce, where a RAW may be a glob")
    parser.add_argument("--dir", type=Path, default=None,
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--probes", default="build/probes/leira_drive_npn.txt")
    parser.add_argument("--rppd", default="build/probes/leira_drive_rppd.txt",
                        help="rppd probe list for ratings")
    parser.add_argument("--back-termination", default=BACK_TERMINATION,
                        help="vector of the node that both back-terminations return to")
    args = parser.parse_args(argv)
    folder = args.dir or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ
                          else None)
    if folder is None:
        print("measure: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    if args.bench == "prbs":
        return prbs(folder, args.probes)
    if args.bench == "crossing":
        return crossing(folder, args.probes)
    if args.bench == "s22":
        return s22(folder)
    if args.bench == "ratings":
        return ratings(folder, args.probes, args.rppd, args.back_termination)
    if args.bench == "stress":
        if not args.raws:
            print("measure: stress needs at least one raw file", file=sys.stderr)
            return 2
        return stress(folder, args.probes, args.raws)
    if args.bench == "ramp":
        if len(args.raws) < 2:
            print("measure: ramp needs the nominal run and at least one ramp", file=sys.stderr)
            return 2
        return ramp(folder, args.probes, args.raws[0], args.raws[1:])
    if args.bench == "vce":
        groups = []
        for word in args.raws:
            figure, _, raws = word.partition("=")
            if not figure or not raws:
                print(f"measure: vce takes FIGURE=RAW[,RAW...], not {word}", file=sys.stderr)
                return 2
            groups.append((figure, raws.split(",")))
        if not groups:
            print("measure: vce needs at least one FIGURE=RAW group", file=sys.stderr)
            return 2
        return dc_vce(folder, args.probes, groups)
    return small_signal(folder)


if __name__ == "__main__":
    sys.exit(main())
